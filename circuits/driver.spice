* Driver

.subckt driver in out vbd idrv gnd

* Each Nx = 4 cell runs at 4 times the Nx = 1 mirror current, so the six
* cells draw 5.2 mA from the 220 uA IDRV at typical. Four cells at 3.7 mA
* swung to within a fifth of cut-off at the output's 1 dB point, and the
* chain compressed in the driver at low supply. The 225 ohm emitter
* resistors keep the driver's transconductance that of four cells at
* 150 ohm, and drop 0.21 V.

* cell 1
xcell1 out in emitter1 gnd npn13G2 Nx=4 le=0.9u we=0.07u
xdegen1 emitter1 gnd gnd rppd w=10u l=8.38u

* cell 2
xcell2 out in emitter2 gnd npn13G2 Nx=4 le=0.9u we=0.07u
xdegen2 emitter2 gnd gnd rppd w=10u l=8.38u

* cell 3
xcell3 out in emitter3 gnd npn13G2 Nx=4 le=0.9u we=0.07u
xdegen3 emitter3 gnd gnd rppd w=10u l=8.38u

* cell 4
xcell4 out in emitter4 gnd npn13G2 Nx=4 le=0.9u we=0.07u
xdegen4 emitter4 gnd gnd rppd w=10u l=8.38u

* cell 5
xcell5 out in emitter5 gnd npn13G2 Nx=4 le=0.9u we=0.07u
xdegen5 emitter5 gnd gnd rppd w=10u l=8.38u

* cell 6
xcell6 out in emitter6 gnd npn13G2 Nx=4 le=0.9u we=0.07u
xdegen6 emitter6 gnd gnd rppd w=10u l=8.38u

* 1 kohm keeps the bias wire capacitance off VBD
xisolation idrv vbd gnd rppd w=1u l=3.6u

* diode-connected mirror device at IDRV
xmirror vbd mirror_base mirror_emitter gnd npn13G2 Nx=1 le=0.9u we=0.07u

* 200 ohm, 24 times the 8.3 ohm DC feed of the driver bases (L_in parallel
* with R_in), so that both base-current drops match at about 40 uV
xmirror_base vbd mirror_base gnd rppd w=2u l=1.276u

* 900 ohm, four times one cell's emitter resistor at a quarter of its width
xmirror_emitter mirror_emitter gnd gnd rppd w=2.5u l=8.38u

* 4 pF VBD bypass, 16 ohm at 2.45 GHz
xbypass vbd gnd cap_cmim w=51.6u l=51.6u

* estimated wire load
xwire_out out gnd cparasitic c=20f
.ends driver
