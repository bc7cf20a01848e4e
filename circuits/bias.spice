* Bias

.subckt bias feed idrv vcc_switched vcc vbias iref trim0 trim1 trim2 trim3 en gnd

* Enable input
* Tie the pull-down gate to vbias so that an open EN reads 0 and the macro
* sleeps. EN is at 0 then, so this one draws nothing in sleep.
xpull_enable en vbias gnd gnd sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenable_p1 enable_n en vbias vbias sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xenable_n1 enable_n en gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xenable_p2 enable enable_n vbias vbias sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xenable_n2 enable enable_n gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Sequencing
* Wake-up brings the stack up first, with QF's collector held low, so that
* the gate line's kick (some 40 mV as the units leave triode) recovers while
* the array is off. QF's collector then rises under its emitter, and only
* then does the sleep switch finish raising VCD, so that the driver's gain
* and VCD's step through C_is both come after the array is biased. The
* switch first lifts vcc_switched to about 0.8 V, where VBD is below the
* driver's turn-on, and waits there. Turn-off runs the other way: the
* sleep switch drops the driver's supply, ready falls, the stack ramps the
* array down, and QF's collector is cut as the stack current ends. Every
* timing current comes from the sink's gate line, so it follows IREF and
* the code rather than the process.

* Stack enable
xstack_release mirror_off enable vbias vbias sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xstack_ramp mirror_off enable gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Hold the stack on at turn-off until ready falls, against xstack_release
xstack_hold mirror_off ready gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Stack detector
* Its PMOS turns off where the stack's enable switch does, so stack_on
* falls as the stack current ends, at every VBIAS and corner. Four times
* the least sizes drive its six gates fast enough to cut QF's collector
* before feed falls, since the held sink keeps pulling QF once the stack
* is off. At 2/0.45 and 0.5/4 um QF reached 1.615 V at fast_hot.
xstack_on_p stack_on mirror_off vbias vbias sg13_hv_pmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xstack_on_n stack_on mirror_off gnd gnd sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Follower supply
* 1/2 um on the sink gate sinks about 2.3 uA, so follower_gate takes some
* 150 ns to reach the switch's threshold, about four time constants of the
* gate line's recovery from the stack's kick (some 40 ns at fast_cold).
xfollower_gate_p follower_gate stack_on vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfollower_gate_n follower_gate enable follower_delay gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfollower_delay follower_delay sink_gate gnd gnd sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 360/0.45 um drops about 40 mV at QF's 1.6 mA
xfollower_switch follower_supply follower_gate vcc vcc sg13_hv_pmos w=360u l=0.45u ng=8 as=81.9p ad=68.4p ps=453.6u pd=363u
xfollower_clamp follower_supply follower_gate gnd gnd sg13_hv_nmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Follower supply detector
* follower_up rises once QF's collector is above about VCC - 0.7 V
xfollower_low_p follower_low follower_supply vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfollower_low_n follower_low follower_supply gnd gnd sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfollower_up_p follower_up follower_low vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfollower_up_n follower_up follower_low gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Sleep switch gate
* The Miller capacitor sets vcc_switched's slew to the ramp current over
* 2.6 pF. The first ramp (about 60 uA) stops once supply_low falls near
* 0.8 V, and the second (about 15 uA) lifts VCD its last 0.5 V over some
* 200 ns after the array is biased, which moves the array current by under 3 %.
xsleep_gate_p sleep_gate enable vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsleep_gate_n sleep_gate enable sleep_wait gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsleep_start sleep_wait supply_low sleep_start_ramp gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsleep_start_ramp sleep_start_ramp sink_gate gnd gnd sg13_hv_nmos w=24u l=2u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xsleep_finish sleep_wait follower_up sleep_ramp gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsleep_ramp sleep_ramp sink_gate gnd gnd sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xsleep_miller sleep_gate vcc_switched cap_cmim w=36.5u l=36.5u

* Bleed switch
* Keep the bleed and the sink hold on while EN or the stack is, so that the
* hold's charge lands on the sink gate only once the array is off, and an EN
* pulse that the stack rides through moves nothing on the gate line. Switch
* the bleed copy one gate after the sink hold, so that the hold opens while
* the bleed still flows.
xbleed_off_p bleed_off enable bleed_off_series vbias sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbleed_off_stack_p bleed_off_series stack_on vbias vbias sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbleed_off_n bleed_off enable gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbleed_off_stack_n bleed_off stack_on gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Supply detector
* supply_low falls once vcc_switched passes about 0.8 V, and ready follows
xsupply_low_p supply_low vcc_switched vcc vcc sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsupply_low_n supply_low vcc_switched gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xready_p ready supply_low vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xready_n ready supply_low gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Trim inputs
* EN gates each pull-down, so a TRIM pin held at VBIAS draws nothing in
* sleep. A keeper of 0.5/20 um then holds a pin that reads 0 at 0, so an
* open pin neither floats nor draws crowbar current in its inverter. At
* 0.5/20 um a pull-down or keeper draws at most 10 uA, a 10 mV drop across
* the bench's 1 kohm. The bits follow TRIM alone, since the enable switches
* behind them do the gating.
xpull0 trim0 enable gnd gnd sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkeep0 trim0 bit0_n gnd gnd sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvert_p0 bit0_n trim0 vbias vbias sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvert_n0 bit0_n trim0 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xpull1 trim1 enable gnd gnd sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkeep1 trim1 bit1_n gnd gnd sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvert_p1 bit1_n trim1 vbias vbias sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvert_n1 bit1_n trim1 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xpull2 trim2 enable gnd gnd sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkeep2 trim2 bit2_n gnd gnd sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvert_p2 bit2_n trim2 vbias vbias sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvert_n2 bit2_n trim2 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xpull3 trim3 enable gnd gnd sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkeep3 trim3 bit3_n gnd gnd sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvert_p3 bit3_n trim3 vbias vbias sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvert_n3 bit3_n trim3 gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Reference diode, 4 units
* Every mirror unit is 40/2 um in two fingers. L = 2 um gives about
* 5 Mohm and 0.5 mV sigma VT per unit, and the unit saturates at 0.15 V,
* so 0.5 V of headroom is left at 2.7 V and 0 C. Two fingers of 20 um keep
* the unit's area, and so its mismatch, and halve the devices to simulate.
xreference1 iref iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xreference2 iref iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xreference3 iref iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xreference4 iref iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u

* Stack mirror, 35 fixed units
xstack1 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack2 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack3 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack4 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack5 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack6 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack7 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack8 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack9 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack10 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack11 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack12 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack13 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack14 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack15 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack16 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack17 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack18 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack19 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack20 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack21 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack22 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack23 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack24 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack25 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack26 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack27 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack28 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack29 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack30 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack31 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack32 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack33 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack34 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack35 stack_out iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u

* Give each bit switch 10 um of width per unit it carries, which keeps its
* drop under 70 mV. The bits join the fixed units at stack_out, and the enable
* switch passes the sum to top, 126 mV at code 15. The switches sit in the
* drain path, so the shared gate line never sees the code, and stays at its
* operating point in sleep while IREF flows.
xstack_switch_enable top mirror_off stack_out vbias sg13_hv_pmos w=360u l=0.45u ng=8 as=81.9p ad=68.4p ps=453.6u pd=363u

* Stack mirror bit 0, 2 units
xstack_bit0_1 stack_bit0 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_bit0_2 stack_bit0 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_switch0 stack_out bit0_n stack_bit0 vbias sg13_hv_pmos w=20u l=0.45u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* Stack mirror bit 1, 4 units
xstack_bit1_1 stack_bit1 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_bit1_2 stack_bit1 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_bit1_3 stack_bit1 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_bit1_4 stack_bit1 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_switch1 stack_out bit1_n stack_bit1 vbias sg13_hv_pmos w=40u l=0.45u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u

* Stack mirror bit 2, 8 units
xstack_bit2_1 stack_bit2 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_bit2_2 stack_bit2 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_bit2_3 stack_bit2 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_bit2_4 stack_bit2 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_bit2_5 stack_bit2 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_bit2_6 stack_bit2 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_bit2_7 stack_bit2 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_bit2_8 stack_bit2 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_switch2 stack_out bit2_n stack_bit2 vbias sg13_hv_pmos w=80u l=0.45u ng=2 as=27.2p ad=15.2p ps=161.4u pd=80.76u

* Stack mirror bit 3, 16 units
xstack_bit3_1 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_bit3_2 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_bit3_3 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_bit3_4 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_bit3_5 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_bit3_6 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_bit3_7 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_bit3_8 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_bit3_9 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_bit3_10 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_bit3_11 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_bit3_12 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_bit3_13 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_bit3_14 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_bit3_15 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_bit3_16 stack_bit3 iref vbias vbias sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
xstack_switch3 stack_out bit3_n stack_bit3 vbias sg13_hv_pmos w=160u l=0.45u ng=4 as=42.4p ad=30.4p ps=242.1u pd=161.5u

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
* temperature. The collectors have a supply of their own, which the
* sequencing raises only after the stack.
xfollower1 follower_supply top follower_emitter1 gnd npn13G2 Nx=1 le=0.9u we=0.07u
xfollower2 follower_supply top follower_emitter2 gnd npn13G2 Nx=1 le=0.9u we=0.07u
xfollower3 follower_supply top follower_emitter3 gnd npn13G2 Nx=1 le=0.9u we=0.07u
xfollower4 follower_supply top follower_emitter4 gnd npn13G2 Nx=1 le=0.9u we=0.07u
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
* A quarter unit is one finger of 10/2 um, 7.5 uA.
xbleed1 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed2 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed3 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed4 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed5 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed6 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed7 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed8 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed9 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed10 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed11 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed12 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed13 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed14 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed15 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed16 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed17 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed18 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed19 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed20 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed21 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed22 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed23 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed24 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed25 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed26 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed27 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed28 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed29 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed30 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed31 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed32 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed33 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed34 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed35 bleed_out iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_switch_enable bleed_gate bleed_off bleed_out vbias sg13_hv_pmos w=88u l=0.45u ng=2 as=29.92p ad=16.72p ps=177.4u pd=88.76u

* Bleed copy bit 0, 2 quarter units
xbleed_bit0_1 bleed_bit0 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit0_2 bleed_bit0 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_switch0 bleed_out bit0_n bleed_bit0 vbias sg13_hv_pmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Bleed copy bit 1, 4 quarter units
xbleed_bit1_1 bleed_bit1 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit1_2 bleed_bit1 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit1_3 bleed_bit1 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit1_4 bleed_bit1 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_switch1 bleed_out bit1_n bleed_bit1 vbias sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Bleed copy bit 2, 8 quarter units
xbleed_bit2_1 bleed_bit2 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit2_2 bleed_bit2 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit2_3 bleed_bit2 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit2_4 bleed_bit2 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit2_5 bleed_bit2 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit2_6 bleed_bit2 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit2_7 bleed_bit2 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_bit2_8 bleed_bit2 iref vbias vbias sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbleed_switch2 bleed_out bit2_n bleed_bit2 vbias sg13_hv_pmos w=20u l=0.45u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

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
xbleed_switch3 bleed_out bit3_n bleed_bit3 vbias sg13_hv_pmos w=40u l=0.45u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u

* Bleed sink, 1 to 4
* Units of 160/2 um stay saturated down to 0.3 V at 400 uA. The diode
* voltage stays within 50 mV of feed at every corner, so the ratio holds
* without a cascode.
xbleed_diode bleed_gate sink_gate gnd gnd sg13_hv_nmos w=160u l=2u ng=4 as=42.4p ad=30.4p ps=242.1u pd=161.5u
xbleed_sink1 feed sink_gate gnd gnd sg13_hv_nmos w=160u l=2u ng=4 as=42.4p ad=30.4p ps=242.1u pd=161.5u
xbleed_sink2 feed sink_gate gnd gnd sg13_hv_nmos w=160u l=2u ng=4 as=42.4p ad=30.4p ps=242.1u pd=161.5u
xbleed_sink3 feed sink_gate gnd gnd sg13_hv_nmos w=160u l=2u ng=4 as=42.4p ad=30.4p ps=242.1u pd=161.5u
xbleed_sink4 feed sink_gate gnd gnd sg13_hv_nmos w=160u l=2u ng=4 as=42.4p ad=30.4p ps=242.1u pd=161.5u
* Open the diode's gate in sleep, so that the 7 pF sink gate holds its
* operating point and the timing currents start at once after a short sleep
xbleed_hold bleed_gate enable sink_gate gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbleed_hold_stack bleed_gate stack_on sink_gate gnd sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Sleep switch
* One switch feeds R_drop and the IDRV chain, so that in sleep the driver
* does not hold VCC across it. 2000/0.45 um drops about 25 mV at every
* corner, which the driver mirror's emitter resistor makes up.
xsleep_switch vcc_switched sleep_gate vcc vcc sg13_hv_pmos w=2000u l=0.45u ng=20 as=410p ad=380p ps=2208u pd=2008u
* Hold the switched node at ground in sleep, so that VCD does not float up
* on the switch's leakage and ready stays low
xsleep_clamp vcc_switched sleep_gate gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Driver reference
* Feed IDRV from VCC through 17 copies of the R_drop unit, so that the
* drop across R_drop follows (VCC - VBE) and the rppd corner cancels. The
* driver then idles near 1.1 V whatever the supply.
xdrive1 vcc_switched drive1 gnd rppd w=10u l=7.47u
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
