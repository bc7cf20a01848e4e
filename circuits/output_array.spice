* Output array

* One cascode cell. Nx = 4 keeps the internal emitter and collector
* resistance near 33 ohm, so the knee stays near 0.3 V at the 2.8 mA peak.
.subckt output_cell in out casb gnd
* common-emitter device, same area as D2
xlower mid in emitter gnd npn13G2 Nx=4 le=0.9u we=0.07u
* 25 ohm ballast, equal to D2's, sets the 16:1 ratio with the stack
xballast emitter gnd gnd rppd w=10u l=0.7u
* common-base device
xupper out casb mid gnd npn13G2 Nx=4 le=0.9u we=0.07u
.ends output_cell

.subckt output_array in out feed vcc gnd

* 625 ohm base feed from QF, 12.5 times 50 ohm, blocks RF
xfeed feed in gnd rppd w=1u l=2.2u

* sixteen cells, separate instances
xcell1 in out casb gnd output_cell
xcell2 in out casb gnd output_cell
xcell3 in out casb gnd output_cell
xcell4 in out casb gnd output_cell
xcell5 in out casb gnd output_cell
xcell6 in out casb gnd output_cell
xcell7 in out casb gnd output_cell
xcell8 in out casb gnd output_cell
xcell9 in out casb gnd output_cell
xcell10 in out casb gnd output_cell
xcell11 in out casb gnd output_cell
xcell12 in out casb gnd output_cell
xcell13 in out casb gnd output_cell
xcell14 in out casb gnd output_cell
xcell15 in out casb gnd output_cell
xcell16 in out casb gnd output_cell

* Feed the cascode base from VCC through 33 ohm alone, so that the upper
* devices idle at one VBE whatever the supply. They reach their knee at the
* 1 dB point, so their highest Vce follows this idle point.
xbase_feed vcc casb gnd rppd w=10u l=1u
* cascode base bypass, 4 x 1.35 pF
xbypass1 casb gnd cap_cmim w=30u l=30u
xbypass2 casb gnd cap_cmim w=30u l=30u
xbypass3 casb gnd cap_cmim w=30u l=30u
xbypass4 casb gnd cap_cmim w=30u l=30u

.ends output_array
