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

* 834 ohm, 5.56 times one cell's emitter resistor, which sets the driver's
* current about 6 % under the area ratio of 6. There the AM-AM model's error at
* the slow and the fast corners balances (doc/design_notes.rst). It was 807 ohm
* before the sleep switch, whose 30 mV drop lowers IDRV by about 2 %.
xmirror_emitter mirror_emitter gnd gnd rppd w=2.5u l=7.74u

* 4 pF VBD bypass, 16 ohm at 2.45 GHz
xbypass vbd gnd cap_cmim w=51.6u l=51.6u

* estimated wire load
xwire_out out gnd cparasitic c=20f
.ends driver
