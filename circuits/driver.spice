* Driver

.subckt driver in out vbd idrv gnd

* Each Nx = 4 cell runs at 4 times the Nx = 1 mirror current, so the four
* cells draw 3.7 mA from the 230 uA IDRV at typical. The 150 ohm emitter
* resistors burn about 12 dB of gain and drop 0.14 V.

* cell 1
xcell1 out in emitter1 gnd npn13G2 Nx=4 le=0.9u we=0.07u
xdegen1 emitter1 gnd gnd rppd w=10u l=5.5u

* cell 2
xcell2 out in emitter2 gnd npn13G2 Nx=4 le=0.9u we=0.07u
xdegen2 emitter2 gnd gnd rppd w=10u l=5.5u

* cell 3
xcell3 out in emitter3 gnd npn13G2 Nx=4 le=0.9u we=0.07u
xdegen3 emitter3 gnd gnd rppd w=10u l=5.5u

* cell 4
xcell4 out in emitter4 gnd npn13G2 Nx=4 le=0.9u we=0.07u
xdegen4 emitter4 gnd gnd rppd w=10u l=5.5u

* 1 kohm keeps the bias wire capacitance off VBD
xisolation idrv vbd gnd rppd w=1u l=3.6u

* diode-connected mirror device at 240 uA
xmirror vbd mirror_base mirror_emitter gnd npn13G2 Nx=1 le=0.9u we=0.07u

* 132 ohm, 16 times the 8.3 ohm DC feed of the driver bases (L_in parallel
* with R_in), so that both base-current drops match at about 40 uV
xmirror_base vbd mirror_base gnd rppd w=2u l=0.75u

* 600 ohm, four times one cell's emitter resistor at a quarter of its width
xmirror_emitter mirror_emitter gnd gnd rppd w=2.5u l=5.5u

* 4 pF VBD bypass, 16 ohm at 2.45 GHz
xbypass vbd gnd cap_cmim w=51.6u l=51.6u

* estimated wire load
xwire_out out gnd cparasitic c=20f
.ends driver
