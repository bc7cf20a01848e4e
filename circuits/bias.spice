* Bias

.subckt bias feed idrv vcc vbias iref trim0 trim1 trim2 trim3 gnd

* Trim inputs
* Tie each pull-down gate to vbias so that an open pin reads 0. At 0.5/20 um
* it draws at most 10 uA, a 10 mV drop across the bench's 1 kohm.
xpull0 trim0 vbias gnd gnd sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvert_p0 bit0_n trim0 vbias vbias sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvert_n0 bit0_n trim0 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xpull1 trim1 vbias gnd gnd sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvert_p1 bit1_n trim1 vbias vbias sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvert_n1 bit1_n trim1 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xpull2 trim2 vbias gnd gnd sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvert_p2 bit2_n trim2 vbias vbias sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvert_n2 bit2_n trim2 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xpull3 trim3 vbias gnd gnd sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvert_p3 bit3_n trim3 vbias vbias sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvert_n3 bit3_n trim3 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Reference diode, 4 units
* Every mirror unit is 40/2 um in four fingers. L = 2 um gives about
* 5 Mohm and 0.5 mV sigma VT per unit, and the unit saturates at 0.15 V,
* so 0.5 V of headroom is left at 2.7 V and 0 C.
xreference1 iref iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xreference2 iref iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xreference3 iref iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xreference4 iref iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* Stack mirror, 35 fixed units
xstack1 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack2 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack3 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack4 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack5 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack6 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack7 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack8 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack9 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack10 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack11 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack12 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack13 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack14 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack15 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack16 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack17 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack18 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack19 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack20 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack21 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack22 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack23 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack24 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack25 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack26 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack27 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack28 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack29 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack30 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack31 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack32 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack33 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack34 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack35 top iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* Give each switch 10 um of width per unit it carries, which keeps its drop
* under 70 mV. The switches sit in the drain path, so the shared gate line
* never sees the code.

* Stack mirror bit 0, 2 units
xstack_bit0_1 stack_bit0 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_bit0_2 stack_bit0 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_switch0 top bit0_n stack_bit0 vbias sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* Stack mirror bit 1, 4 units
xstack_bit1_1 stack_bit1 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_bit1_2 stack_bit1 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_bit1_3 stack_bit1 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_bit1_4 stack_bit1 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_switch1 top bit1_n stack_bit1 vbias sg13_hv_pmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* Stack mirror bit 2, 8 units
xstack_bit2_1 stack_bit2 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_bit2_2 stack_bit2 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_bit2_3 stack_bit2 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_bit2_4 stack_bit2 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_bit2_5 stack_bit2 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_bit2_6 stack_bit2 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_bit2_7 stack_bit2 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_bit2_8 stack_bit2 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_switch2 top bit2_n stack_bit2 vbias sg13_hv_pmos w=80u l=0.45u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u

* Stack mirror bit 3, 16 units
xstack_bit3_1 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_bit3_2 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_bit3_3 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_bit3_4 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_bit3_5 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_bit3_6 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_bit3_7 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_bit3_8 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_bit3_9 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_bit3_10 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_bit3_11 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_bit3_12 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_bit3_13 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_bit3_14 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_bit3_15 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_bit3_16 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xstack_switch3 top bit3_n stack_bit3 vbias sg13_hv_pmos w=160u l=0.45u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u

* Diode stack
* D1 and D2 have four Nx = 1 devices each, the emitter area of one output
* cell. Each of the twelve devices of D1, D2 and QF has its own 100 ohm
* emitter resistor, a quarter-width copy of the cell's 25 ohm ballast.
* Extraction would otherwise merge each group of four into one device with
* one mismatch draw. D2's four in parallel repeat the cell's ballast, D1's
* and QF's drops cancel, and D2's base runs through 16 copies of R_B so that
* its base drop equals the array's.

* D1
xupper1 top top upper_emitter1 gnd npn13G2 Nx=1 le=0.9u we=0.07u
xupper2 top top upper_emitter2 gnd npn13G2 Nx=1 le=0.9u we=0.07u
xupper3 top top upper_emitter3 gnd npn13G2 Nx=1 le=0.9u we=0.07u
xupper4 top top upper_emitter4 gnd npn13G2 Nx=1 le=0.9u we=0.07u
xupper_resistor1 upper_emitter1 middle gnd rppd w=2.5u l=0.7u
xupper_resistor2 upper_emitter2 middle gnd rppd w=2.5u l=0.7u
xupper_resistor3 upper_emitter3 middle gnd rppd w=2.5u l=0.7u
xupper_resistor4 upper_emitter4 middle gnd rppd w=2.5u l=0.7u

* D2 and its ballast
xlower1 middle lower_base lower_emitter1 gnd npn13G2 Nx=1 le=0.9u we=0.07u
xlower2 middle lower_base lower_emitter2 gnd npn13G2 Nx=1 le=0.9u we=0.07u
xlower3 middle lower_base lower_emitter3 gnd npn13G2 Nx=1 le=0.9u we=0.07u
xlower4 middle lower_base lower_emitter4 gnd npn13G2 Nx=1 le=0.9u we=0.07u
xballast1 lower_emitter1 gnd gnd rppd w=2.5u l=0.7u
xballast2 lower_emitter2 gnd gnd rppd w=2.5u l=0.7u
xballast3 lower_emitter3 gnd gnd rppd w=2.5u l=0.7u
xballast4 lower_emitter4 gnd gnd rppd w=2.5u l=0.7u

* D2 base feed, 16 x R_B
xbase1 middle base_tap1 gnd rppd w=1u l=2.2u
xbase2 base_tap1 base_tap2 gnd rppd w=1u l=2.2u
xbase3 base_tap2 base_tap3 gnd rppd w=1u l=2.2u
xbase4 base_tap3 base_tap4 gnd rppd w=1u l=2.2u
xbase5 base_tap4 base_tap5 gnd rppd w=1u l=2.2u
xbase6 base_tap5 base_tap6 gnd rppd w=1u l=2.2u
xbase7 base_tap6 base_tap7 gnd rppd w=1u l=2.2u
xbase8 base_tap7 base_tap8 gnd rppd w=1u l=2.2u
xbase9 base_tap8 base_tap9 gnd rppd w=1u l=2.2u
xbase10 base_tap9 base_tap10 gnd rppd w=1u l=2.2u
xbase11 base_tap10 base_tap11 gnd rppd w=1u l=2.2u
xbase12 base_tap11 base_tap12 gnd rppd w=1u l=2.2u
xbase13 base_tap12 base_tap13 gnd rppd w=1u l=2.2u
xbase14 base_tap13 base_tap14 gnd rppd w=1u l=2.2u
xbase15 base_tap14 base_tap15 gnd rppd w=1u l=2.2u
xbase16 base_tap15 lower_base gnd rppd w=1u l=2.2u

* Follower
* Four Nx = 1 devices and a bleed equal to the stack current hold QF at
* D1's current density, so VBE(QF) cancels VBE(D1) over code and
* temperature.
xfollower1 vcc top follower_emitter1 gnd npn13G2 Nx=1 le=0.9u we=0.07u
xfollower2 vcc top follower_emitter2 gnd npn13G2 Nx=1 le=0.9u we=0.07u
xfollower3 vcc top follower_emitter3 gnd npn13G2 Nx=1 le=0.9u we=0.07u
xfollower4 vcc top follower_emitter4 gnd npn13G2 Nx=1 le=0.9u we=0.07u
xfollower_resistor1 follower_emitter1 feed gnd rppd w=2.5u l=0.7u
xfollower_resistor2 follower_emitter2 feed gnd rppd w=2.5u l=0.7u
xfollower_resistor3 follower_emitter3 feed gnd rppd w=2.5u l=0.7u
xfollower_resistor4 follower_emitter4 feed gnd rppd w=2.5u l=0.7u

* Feed pull-down
* Give the array bases a DC path while VBIAS is down. Without it a 10 V/us
* VCC ramp couples about 20 uA through C_is into floating bases and the
* array draws up to 33 mA. 20 kohm takes 45 uA from QF, about 1 % of Iq.
xfeed_pulldown feed gnd gnd rppd w=0.5u l=39u

* Bleed copy, 35 fixed quarter units
* A quarter unit is one finger of a mirror unit, 10/2 um and 7.5 uA.
xbleed1 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed2 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed3 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed4 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed5 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed6 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed7 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed8 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed9 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed10 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed11 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed12 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed13 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed14 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed15 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed16 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed17 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed18 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed19 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed20 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed21 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed22 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed23 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed24 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed25 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed26 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed27 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed28 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed29 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed30 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed31 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed32 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed33 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed34 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed35 bleed_gate iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Bleed copy bit 0, 2 quarter units
xbleed_bit0_1 bleed_bit0 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit0_2 bleed_bit0 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_switch0 bleed_gate bit0_n bleed_bit0 vbias sg13_hv_pmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Bleed copy bit 1, 4 quarter units
xbleed_bit1_1 bleed_bit1 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit1_2 bleed_bit1 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit1_3 bleed_bit1 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit1_4 bleed_bit1 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_switch1 bleed_gate bit1_n bleed_bit1 vbias sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Bleed copy bit 2, 8 quarter units
xbleed_bit2_1 bleed_bit2 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit2_2 bleed_bit2 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit2_3 bleed_bit2 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit2_4 bleed_bit2 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit2_5 bleed_bit2 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit2_6 bleed_bit2 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit2_7 bleed_bit2 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit2_8 bleed_bit2 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_switch2 bleed_gate bit2_n bleed_bit2 vbias sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* Bleed copy bit 3, 16 quarter units
xbleed_bit3_1 bleed_bit3 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit3_2 bleed_bit3 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit3_3 bleed_bit3 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit3_4 bleed_bit3 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit3_5 bleed_bit3 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit3_6 bleed_bit3 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit3_7 bleed_bit3 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit3_8 bleed_bit3 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit3_9 bleed_bit3 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit3_10 bleed_bit3 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit3_11 bleed_bit3 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit3_12 bleed_bit3 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit3_13 bleed_bit3 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit3_14 bleed_bit3 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit3_15 bleed_bit3 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit3_16 bleed_bit3 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_switch3 bleed_gate bit3_n bleed_bit3 vbias sg13_hv_pmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* Bleed sink, 1 to 4
* Units of 160/2 um stay saturated down to 0.3 V at 400 uA. The diode
* voltage stays within 50 mV of feed at every corner, so the ratio holds
* without a cascode.
xbleed_diode bleed_gate bleed_gate gnd gnd sg13_hv_nmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u
xbleed_sink1 feed bleed_gate gnd gnd sg13_hv_nmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u
xbleed_sink2 feed bleed_gate gnd gnd sg13_hv_nmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u
xbleed_sink3 feed bleed_gate gnd gnd sg13_hv_nmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u
xbleed_sink4 feed bleed_gate gnd gnd sg13_hv_nmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u

* Driver reference
* Feed IDRV from VCC through 17 copies of the R_drop unit, so that the
* drop across R_drop follows (VCC - VBE) and the rppd corner cancels. The
* driver then idles near 1.1 V whatever the supply.
xdrive1 vcc drive1 gnd rppd w=10u l=7.47u
xdrive2 drive1 drive2 gnd rppd w=10u l=7.47u
xdrive3 drive2 drive3 gnd rppd w=10u l=7.47u
xdrive4 drive3 drive4 gnd rppd w=10u l=7.47u
xdrive5 drive4 drive5 gnd rppd w=10u l=7.47u
xdrive6 drive5 drive6 gnd rppd w=10u l=7.47u
xdrive7 drive6 drive7 gnd rppd w=10u l=7.47u
xdrive8 drive7 drive8 gnd rppd w=10u l=7.47u
xdrive9 drive8 drive9 gnd rppd w=10u l=7.47u
xdrive10 drive9 drive10 gnd rppd w=10u l=7.47u
xdrive11 drive10 drive11 gnd rppd w=10u l=7.47u
xdrive12 drive11 drive12 gnd rppd w=10u l=7.47u
xdrive13 drive12 drive13 gnd rppd w=10u l=7.47u
xdrive14 drive13 drive14 gnd rppd w=10u l=7.47u
xdrive15 drive14 drive15 gnd rppd w=10u l=7.47u
xdrive16 drive15 drive16 gnd rppd w=10u l=7.47u
xdrive17 drive16 idrv gnd rppd w=10u l=7.47u

.ends bias
