* Driver

.subckt driver in out vbd idrv gnd

* Each Nx = 6 cell runs at about 5.6 times the Nx = 1 mirror current, so the
* four cells draw 4.8 mA from the 220 uA IDRV at typical. At Nx = 4 and 3.7 mA the
* driver's emitters swung to within a fifth of cut-off at the output's 1 dB
* point, and the chain compressed in the driver at low supply. The 150 ohm
* emitter resistors burn about 12 dB of gain and drop about 0.2 V.

* cell 1
xcell1 out in emitter1 gnd npn13G2 Nx=6 le=0.9u we=0.07u
xdegen1 emitter1 gnd gnd rppd w=10u l=5.5u

* cell 2
xcell2 out in emitter2 gnd npn13G2 Nx=6 le=0.9u we=0.07u
xdegen2 emitter2 gnd gnd rppd w=10u l=5.5u

* cell 3
xcell3 out in emitter3 gnd npn13G2 Nx=6 le=0.9u we=0.07u
xdegen3 emitter3 gnd gnd rppd w=10u l=5.5u

* cell 4
xcell4 out in emitter4 gnd npn13G2 Nx=6 le=0.9u we=0.07u
xdegen4 emitter4 gnd gnd rppd w=10u l=5.5u

* 1 kohm keeps the bias wire capacitance off VBD
xisolation idrv vbd gnd rppd w=1u l=3.6u

* diode-connected mirror device at IDRV
xmirror vbd mirror_base mirror_emitter gnd npn13G2 Nx=1 le=0.9u we=0.07u

* 200 ohm, 24 times the 8.3 ohm DC feed of the driver bases (L_in parallel
* with R_in), so that both base-current drops match at about 40 uV
xmirror_base vbd mirror_base gnd rppd w=2u l=1.276u

* 850 ohm, 5.67 times one cell's emitter resistor, sets the driver's current
* about 5 % under the area ratio of 6. More current keeps the emitters further
* from cut-off at the output's 1 dB point, worst at slow_cold (trough 0.360 of
* idle against 0.355 at 834 ohm), and lifts PAE at typical from 10.38 to
* 10.43 %. Go no higher, so that fast_hot (6.03 mA) stays 2.7 % under the
* 6.2 mA top of the project's driver_current row.
xmirror_emitter mirror_emitter gnd gnd rppd w=2.5u l=7.89u

* 4 pF VBD bypass, 16 ohm at 2.45 GHz
xbypass vbd gnd cap_cmim w=51.6u l=51.6u

* estimated wire load
xwire_out out gnd cparasitic c=20f
.ends driver
