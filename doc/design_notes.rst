Design notes
============

Each design failure met while building the circuits is kept here with its cause
and its fix. Figures name the run that made them, and all come from the schematic
unless a note says otherwise.

Upper cascode device near 1.6 V at compression
----------------------------------------------

With the cascode base held 0.12 V under VCC, a scratch run of the output array
alone (typical corner, ideal base drive, feed held at 0.89 V for 24 mA) showed the
upper devices at 1.52 V collector-emitter with the stage still 0.6 dB short of
compression. The stage compresses softly, because its average current rises with
drive, so the swing kept growing past the planned +6 dBm. The cause was the upper
devices' idle Vce of about 0.94 V. The fix raises the cascode base to about 50 mV
under VCC (R_top of 140 ohm in place of 370 ohm), which brings the idle Vce to about
0.88 V. The same run then read 1.53 V at the 1 dB point, at +11.3 dBm out.

Inductor model defined twice
----------------------------

Three block files include the inductor model, so the top cell defines it three
times. While the model computed its loss in a ``.param`` inside the subcircuit,
ngspice 45 stopped on the repeated definition with "Undefined parameter [rloss]".
The fix writes the loss expressions inline in the element values. ngspice then
warns of the redefinition and keeps the first, which is the same text.

Input match centred near 3 GHz
------------------------------

The first input match (R_in 86 ohm, L_in 6 nH, C_in 1.8 pF) was centred near
3 GHz, and S11 read -11.5 dB at 2.4 GHz at fast_cold in a scratch sp run of the
chain with an ideal feed. The driver input is about 195 ohm, lower than assumed,
so the base node sat near 56 ohm. R_in of 109 ohm with L_in of 5.8 nH and C_in of
2.4 pF bring the base node to about 67 ohm and centre the match.

Driver idle Vce below 1.0 V at the slow corners
-----------------------------------------------

IDRV is fixed, while R_drop is an rppd that follows the resistor corner and drops
0.8 V from a supply that moves by 0.1 V. In scratch runs with an ideal IDRV the
driver idled at 1.19 V at the fast corners and 0.83 V at the slow corners, below
the planned 1.0 V. With the whole chain (``signoff sim`` of the quiescent bench at
every corner) the driver read 0.83 to 1.18 V. R_drop then went from 214 to 185 ohm,
which centres the spread on 1.1 V, and the same bench read 0.95 to 1.28 V. The
supply alone moves the drop by 0.2 V, the width of the window, so a resistive drop
fed by a fixed IDRV cannot hold 1.0 to 1.2 V. An IDRV that follows (VCC - VBE)/R of
an rppd matched to R_drop would cancel both the supply and the resistor corner.
IDRV now comes from VCC through 17 copies of the R_drop unit, in place of the
PMOS branch on VBIAS. The same bench then read 1.045 to 1.095 V at the five
corners, and the driver current 3.0 mA at slow_cold to 4.6 mA at fast_hot, so the
current now follows the supply and the resistor corner in place of the idle
point.

Trim mirror unit without headroom
---------------------------------

The first hv PMOS mirror unit, 8/4 um, needed 1.7 V of gate-source voltage at
30 uA in a scratch DC run at typical, which leaves no headroom on a 2.7 V bias
rail. Units of 40/2 um need 0.97 V and saturate at 0.15 V, and the same kind of
run then left about 0.5 V of headroom at slow_cold and code 15.

Bleed sink out of saturation
----------------------------

A 40/1 um hv NMOS needed 0.47 V to reach 95 % of its current at 400 uA in a
scratch DC run, while the follower's emitter falls to 0.81 V at fast_hot. Sink
units of 160/2 um need 0.29 V, so the 1:4 ratio holds without a cascode.

Bias power over its budget
--------------------------

The bias block as planned draws 9.96 mW at typical and code 8 in a scratch
transient run, against the plan's 8 mW: 6.83 mW from VBIAS and 3.13 mW for the
follower's bleed from VCC. A scratch variant with a single follower device and a
1:1 sink gave 7.66 mW, but 5.3 % mismatch spread and 1 % drift, so the planned
block was kept. The whole circuit draws 64.1 mW at typical in the signoff run,
within the 66 mW that 6 % PAE needs.

First trim code read before the bias settled
--------------------------------------------

The first staircase read code 0 at 7.45 mA in place of about 17 mA, in the
function bench at typical. The reference mirror's gate line carries about 14 pF
of PMOS gates and charges from 120 uA, so the bias was still starting 50 ns after
the supply ramp. The first code is now held until 500 ns, and the same bench then
read 16.8 mA.

Staircase run too slow for CI
-----------------------------

The staircase took 115 s at typical with the corner's reltol of 1e-4, most of it
in loading the 196 PSP devices at about 3,000 time points per 600 ns. The DC
records now run with reltol of 1e-3 and trtol of 20. A scratch rerun of the same
deck gave readings within 0.01 % in 20 s.

Idle output that could not show an oscillation
----------------------------------------------

The first powerup bench read the output with no input from the DC start-up
record, whose 2 ns time steps cannot show a 2.45 GHz oscillation, and the peak
fell under the 1e-12 V floor that the bench then applied. The bench now kicks
VCCPA by 20 mV from the operating point and reads the output over 30 ns at 10 ps
steps. At fast_cold it read 3.5 mV after the kick and 0.34 uV at the end.

Damping element modelled as a large resistor
--------------------------------------------

In a scratch run, removing the interstage damping by making it a 1 Mohm rppd added
about 35 pF of resistor body capacitance and made the collector node look like
5 ohm. The element must be taken out instead. Without damping the chain has 38 dB
of gain and K of only 1.5. The 55 ohm damping resistor burns about 18 dB and the
driver's emitter resistors about 12 dB.

Upper cascode device past 1.6 V at fast_cold
--------------------------------------------

The first whole-chain compression runs (``signoff sim`` of the compression bench,
schematic) read the highest Vce at 1.560 V at typical and 1.647 V at fast_cold,
where the vce_max row failed. OP1dB was +9.6 and +10.3 dBm, twice the margin that
its row asks for. The output match presented about 28.5 ohm, and the stage's
average current rises from 24 to about 27 mA at the 1 dB point, so the collector
swung further than the plan's 0.55 V. Two changes followed, each checked by the
same bench:

- The output match now presents about 23 ohm (C_out 2.6 pF, L_out 3.0 nH). This
  moved fast_cold to 1.575 V, OP1dB to +9.9 dBm there and +8.3 dBm at slow_hot,
  and S21 at typical from 19.7 to 19.0 dB.
- The cascode base is fed from VCC through 33 ohm alone, without the divider that
  held it 50 mV lower, so the upper devices idle at one VBE. The highest Vce then
  read 1.450 V at typical, 1.502 V at fast_cold and 1.343 V at slow_hot, with OP1dB
  of +9.1, +9.6 and +8.3 dBm.

Output array on while VBIAS is down
-----------------------------------

With VCC up first and VBIAS still at 0 V, the powerup bench read the VCCPA current
during the wait at 16 mA at typical and 33 mA at fast_cold (schematic, ``signoff
sim`` of the powerup bench at every corner). A scratch trace showed a transient
that peaks at the end of the 200 ns VCC ramp and decays to 0.3 mA by 500 ns. With
the bias off, the array bases have no DC path, and the ramp of the driver
collector couples about 20 uA through C_is into bases with a current gain near
750. The fix is a 20 kohm rppd from the follower's emitter to ground in the bias
block, which costs QF about 45 uA and moves Iq by about 1 %, within reach of trim.

Upper devices at their knee at compression
------------------------------------------

An independent reading of the changed plan found that the upper cascode devices
swing down to 0.15 to 0.21 V collector-emitter at the 1 dB point, under the 0.3 V
knee of the plan and the 0.4 to 2.0 V collector-emitter range that the header of
the kit's npn13G2 model card ("SPICE-Parameter HBT-Transistor (nom.)", its "Valid
range for model") gives.
It proposed a lower load line and a cascode base held about 0.17 V under VCC. A
run with 20 ohm and the base 0.1 V under VCC (``signoff sim`` of the compression
bench at every corner) read the highest Vce at 1.605 V at fast_cold, where the
vce_max row failed, and the lowest at 0.12 to 0.23 V. The stage compresses on
voltage, because its average current rises with drive, so the upper devices reach
their knee at the 1 dB point whatever the load line, and their highest Vce follows
their idle point. The cascode base went back to VCC through 33 ohm.

Two scratch copies then compared the load line with the cascode base back at VCC
(compression bench at typical, fast_cold and slow_hot). At 23 ohm the highest Vce
read 1.520 V at fast_cold and OP1dB was at least +8.3 dBm. At 20 ohm the highest
Vce read 1.474 V and OP1dB was at least +7.6 dBm, so 20 ohm was kept. The lowest
Vce stayed at 0.09 to 0.16 V in both, so the knee at the 1 dB point is still under
the card's valid range. This stays open in signoff/pending.

Vce read at the onset of the tone
---------------------------------

The compression bench took vce_max_v over the whole 9 ns record of each power
step, and the highest value comes from the first cycle after the tone starts.
After the onset, the choke rings with C_out near 0.8 GHz for several nanoseconds.
vce_max_v is kept as it is, since a burst starts the same way. The bench now also
prints vce_steady_max_v and vce_steady_min_v, read from the last eight cycles that
the output phasor is measured over. In ``signoff sim signoff/lahar_drive.toml
compression --corner typical`` (schematic) the onset read 1.414 V and the steady
state 1.278 V at the highest, and 0.126 V against 0.183 V at the lowest.

Record length of the compression sweep
--------------------------------------

A rerun of the compression bench at slow_hot with records of 30 ns in place of
9 ns, made for the review of the first circuit (schematic), moved OP1dB from
+7.153 to +7.202 dBm and PAE from 8.04 to 8.11 %. The 9 ns records were kept.

Output current at the first compression step
--------------------------------------------

The review of the first circuit read the output current at the first compression
step (-30 dBm) 1.5 % under the trim reading at typical (23.24 mA against 23.58 mA at
code 7). Both candidate causes were run on the decks of ``signoff sim`` of the
compression bench at typical, at the landed design and after the change that gives
D1, D2 and QF their own emitter resistors (schematic). The staircase with its
loosened step control and the same staircase at the corner's reltol of 1e-4 agree
within 0.006 % at every code. At the landed design the operating point read
23.583 mA, the trim reading 23.597 mA at code 7, and the -30 dBm record 23.604 mA
over the eight measured cycles and 23.41 mA over its first nanosecond, which is the
tone's onset. A 30 ns record read 23.602 mA over its last 10 ns. With the emitter
resistors the same readings are 23.983, 23.983 and 24.003 mA. Neither reading is
off, and the 1.5 % was not reproduced. The check against the trim reading stays
at 3 %.

Instability through the ground return
-------------------------------------

The sparam bench now sweeps to 30 GHz and prints the mu factor twice, with the
fixture's ideal ground and with an estimated 0.2 nH between the macro's ground
and the board. The first version returned every source, the RF source included,
to the board. In ``signoff sim signoff/lahar_drive.toml sparam --corner typical``
(schematic) mu then read 1.074 at 29.5 GHz with the ideal ground, and -0.71 at
7.2 GHz with the return inductance, with S11 at +17 dB near 10 GHz. Scratch runs
of the same deck put mu under 1 for any return inductance from 25 pH up (0.97 at
25 pH, 0.72 at 50 pH, 0.13 at 100 pH). The output current returns to the load
through that inductance, and with the RF source on the board side the bounce of
the macro's ground drives the input of a chain with about 20 dB of gain out to
10 GHz. RFIN is driven by the transmitter on the same die, whose ground is the
macro's, so the bench now returns the RF source to the macro's ground and the
supplies, trim drivers, reference and load to the board. The same scratch deck
then read mu at 1.084 with 50 pH, 1.063 with 200 pH (lowest at 0.98 GHz, the
choke's resonance with C_out) and 0.996 with 500 pH. A part driven at RFIN from
the board, as on a probe station, must have a ground return well under 25 pH.

Overlapping vias where two ground stubs meet
--------------------------------------------

The first assembly of the core dropped a TopVia1 array at every stub's crossing
with its track. Where the array's wide ground pin and a ground pin of a part above
overlapped in x, two arrays overlapped, and the kit's DRC deck reported TopVia1
spacing errors (rule TV1.a) in a scratch run of the drc check. The top script now
merges the stubs of each net along its track and draws one array over each merged
run. The same script placed each track's port label at the channel's left end,
off the track's own metal, which broke rule Pin.g. The label now sits at the left
end of its own track.

Simulation time of the extracted core
-------------------------------------

The extracted core holds 860 devices where the schematic holds about 270, because
each finger of a MOS unit is extracted as its own device and the dummy units round
the mirror arrays and the sink row stay in the netlist (244 PMOS and 32 NMOS
fingers with every terminal on one net). In ``signoff sim`` at typical, one trim
staircase took about 75 s on the extracted core against 16 s on the schematic,
and one compression step about 50 s. The dummies are kept, since the arrays need
them for matching, and the whole signoff run takes correspondingly longer. A first
crossings campaign on the extracted core took about 30 minutes for each group of
eight crossings on 8 cores, and was stopped after the eight crossings of the tt
process, which met every row (mu_min_30ghz 1.021 to 1.024, mu_min_30ghz_return
1.069 to 1.079, OP1dB +7.69 to +8.73 dBm). ``make crossings`` now simulates the
schematics, and doc/crossings.rst says so.

Lowest Vce taken from a dummy
-----------------------------

On the extracted core the compression bench printed vce_min_v and
vce_steady_min_v as 0 V at typical (``signoff sim`` of the compression bench).
Extraction merges the four shorted dummies at the row ends of the cascode array
into one npn13G2 with every terminal on ground, and its Vce is always zero. The
bench's device list now leaves out every npn13G2 whose collector and emitter share
one node.

Whole signoff run over its time
-------------------------------

The first whole run with the extracted core (``.ci/run`` on a clean clone) took
31 minutes on 8 cores, over the 30 minutes that CI aims at. The compression bench
at fast_cold and fast_hot was the longest path, at about 23 minutes each, and its
last three steps (-4, -2 and 0 dBm in, 3 to 9 dB past compression) took about
100 s each. The input compression point lay between -9.1 and -7.9 dBm at the five
corners. The sweep now ends at -5 dBm, and two steps of the linear region (-24 and
-17 dBm) are gone. The steps through compression and the rows that they give are
unchanged. The next whole run took 20 minutes and gave the same figures.

AM-AM model against the transistors
-----------------------------------

The model bench takes the model's four parameters from block simulations at its
own corner and sweeps the model and the whole chain from the same source into the
same load. Its first runs, ``signoff sim signoff/lahar_drive.toml model --corner C
--schematic`` at each corner with the four-cell driver, gave these figures.

=========== ================ ====================== ========
Corner      Model OP1dB      Transistor OP1dB       Error
=========== ================ ====================== ========
typical     +8.69 dBm        +8.48 dBm              0.21 dB
slow_cold   +8.83 dBm        +7.84 dBm              0.99 dB
slow_hot    +8.80 dBm        +7.25 dBm              1.55 dB
fast_cold   +8.67 dBm        +9.44 dBm              0.77 dB
fast_hot    +8.78 dBm        +9.14 dBm              0.36 dB
=========== ================ ====================== ========

The model gives nearly the same OP1dB at every corner, because trim holds the
quiescent current at 24 mA, the load line moves by 0.5 ohm, and the knee read at the
peak current (0.99 to 1.21 V) leaves more swing than a clip at twice the quiescent
current uses. The transistors spread over 2.2 dB. The crossings campaign shows that
this spread follows the HBT and passive corner and hardly the MOS process. Two
causes were found in the compression records.

- At the 1 dB point the emitters of the four-cell driver, at 120 to 160 mV at idle,
  swung down to 20 to 65 mV, lowest at the slow corners where the driver's current
  is lowest (3.0 mA at slow_cold). The driver compressed together with the output
  stage.
- At the fast corners the output stage's average current rose by 17 % under drive,
  and its fundamental reached 1.31 times the quiescent current at the 1 dB point,
  more than the 1.12 times that a clip at zero and at twice the quiescent current
  allows.

The driver's four cells are now Nx = 6 devices in place of Nx = 4, with the same
150 ohm emitter resistors, and R_drop scales with the current, so that the driver
still idles near 1.1 V. The first version of this change had six Nx = 4 cells with
225 ohm. The review of the change found the same figures to four digits with four
Nx = 6 cells at 150 ohm, and the driver was rewritten that way, because the
specification names a stage of four cells. The same review found that the smaller
R_drop against the 4 pF VCD bypass let VCC couple into the driver's collector near
0.9 GHz, where mu with 0.2 nH of ground return fell from 1.044 to 1.013 at
fast_cold (extracted core). The VCD bypass is now 6.6 pF.

More driver current moves the model's error from slow_hot to fast_cold, since the
transistors' OP1dB rises at every corner while the model's stays put. The runs
below are ``signoff sim signoff/lahar_drive.toml model --corner C`` on the
extracted core, with the driver current read by the quiescent bench at typical.

======================================= ============== =============== ===============
Driver                                  Current        slow_hot error  fast_cold error
======================================= ============== =============== ===============
four Nx = 4 cells, 4 pF VCD bypass       3.71 mA        1.66 dB         0.50 dB
four Nx = 5 cells, 4 pF (review)         about 4.6 mA   1.04 dB         0.84 dB
four Nx = 6 cells, 807 ohm mirror        4.85 mA        0.85 dB         0.94 dB
four Nx = 6 cells, 846 ohm mirror        about 5.0 mA   0.80 dB         0.97 dB
four Nx = 6 cells, area ratio, 6.6 pF    5.22 mA        0.73 dB         1.02 dB
six Nx = 4 cells, 4 pF                   5.22 mA        0.80 dB         0.99 dB
======================================= ============== =============== ===============

The driver keeps four Nx = 6 cells, and its mirror's emitter resistor of 807 ohm
sets its current about 7 % under the area ratio, at 3.9 to 6.0 mA over the corners
and 4.85 mA at typical. The lowest OP1dB rose from +7.14 to +7.95 dBm (slow_hot,
extracted core), and S21 by about 0.5 dB. The project's driver_current row moved
with the design from 2.9 to 4.8 mA to 3.8 to 6.2 mA.

The remaining spread comes from the rising average current at the fast corners,
which the model leaves out. The model also leaves out the 0.58 dB that the output
match loses in its inductors (the match delivers 87.6 % of the power at the
collectors to the load in a scratch AC run of the output match at typical), which
none of its four parameters carries.


Upper devices at the 1 dB point, three attempts
-----------------------------------------------

In the whole signoff run with the extracted core and the four-cell driver, the
upper cascode devices reached 0.14 to 0.30 V collector-emitter at the 1 dB point
in the steady state, under the 0.3 V knee of the plan (see "Upper devices at their
knee at compression"). Three changes were tried, each on top of the one before,
on the design with the four-cell driver, before the driver change in "AM-AM model
against the transistors". Every
figure in this section comes from the schematic, from ``signoff sim
signoff/lahar_drive.toml compression --corner CORNER --schematic --samples 0`` and
the same command for the sparam bench, at each of the five corners. The steady
columns are read from the last eight cycles. The onset columns are vce_max_v and
vce_min_v, which are read over the whole record, so their extremes come from the
onset of the tone.

Note that the bench reads Vce at the first power step at or past the 1 dB point,
and the steps are 1 dB apart. Near compression the steady trough falls by 0.05 to
0.06 V for each dB of drive, so it moves by that much when the 1 dB point crosses a
step.

The design before the attempts gave these figures, with PAE at 9.80 % at typical.

.. list-table::
   :header-rows: 1

   * - Corner
     - OP1dB (dBm)
     - Highest Vce, onset (V)
     - Lowest Vce, onset (V)
     - Highest Vce, steady (V)
     - Lowest Vce, steady (V)
     - S21 (dB)
     - S11 (dB)
     - K
     - mu
     - mu, return
   * - typical
     - +8.48
     - 1.414
     - 0.126
     - 1.278
     - 0.183
     - 18.41
     - -29.39
     - 29.6
     - 1.074
     - 1.063
   * - slow_cold
     - +7.84
     - 1.393
     - 0.191
     - 1.266
     - 0.286
     - 18.17
     - -19.34
     - 28.3
     - 1.072
     - 1.068
   * - slow_hot
     - +7.25
     - 1.310
     - 0.182
     - 1.236
     - 0.255
     - 17.04
     - -19.15
     - 31.7
     - 1.070
     - 1.069
   * - fast_cold
     - +9.44
     - 1.464
     - 0.100
     - 1.368
     - 0.151
     - 19.51
     - -21.91
     - 29.5
     - 1.082
     - 1.053
   * - fast_hot
     - +9.14
     - 1.413
     - 0.095
     - 1.405
     - 0.143
     - 18.40
     - -22.18
     - 32.6
     - 1.077
     - 1.056

Damped choke
~~~~~~~~~~~~

After the onset, the choke and the 1 nH supply feed (about 11 nH) ring with about
3.4 pF at the collectors near 0.82 GHz, where sqrt(L/C) is about 57 ohm. A 150 ohm
rppd in series with 10 pF of cap_cmim across the choke holds that ring to a Q near
2.6. At the 1 dB step at typical, the cycle mean of the collector voltage then
moved by 1 mV over the last eight cycles in place of 30 mV, and its first dip after
the onset fell from 171 to 119 mV. At 2.45 GHz the 150 ohm shunts the line, which
cost 0.9 to 1.0 dB of S21 and OP1dB. The 1 dB point stayed at the same input power,
so the collectors swing less at the 1 dB point (0.559 V in place of 0.623 V at
typical).

.. list-table::
   :header-rows: 1

   * - Corner
     - OP1dB (dBm)
     - Highest Vce, onset (V)
     - Lowest Vce, onset (V)
     - Highest Vce, steady (V)
     - Lowest Vce, steady (V)
     - S21 (dB)
     - S11 (dB)
     - K
     - mu
     - mu, return
   * - typical
     - +7.54
     - 1.310
     - 0.165
     - 1.278
     - 0.253
     - 17.47
     - -29.38
     - 94.5
     - 1.134
     - 1.175
   * - slow_cold
     - +6.97
     - 1.308
     - 0.280
     - 1.266
     - 0.362
     - 17.31
     - -19.33
     - 83.0
     - 1.123
     - 1.175
   * - slow_hot
     - +6.38
     - 1.242
     - 0.254
     - 1.236
     - 0.325
     - 16.18
     - -19.15
     - 94.7
     - 1.120
     - 1.175
   * - fast_cold
     - +8.47
     - 1.344
     - 0.130
     - 1.332
     - 0.220
     - 18.49
     - -21.91
     - 101.7
     - 1.153
     - 1.175
   * - fast_hot
     - +8.25
     - 1.410
     - 0.122
     - 1.404
     - 0.189
     - 17.37
     - -22.18
     - 114.8
     - 1.146
     - 1.172

Every row held at the five corners, and PAE fell to 7.86 % at typical. The steady
trough rose by 0.05 to 0.08 V, to 0.189 V at fast_hot, and the highest onset Vce
fell by up to 0.12 V. mu with the ground return rose to 1.17, because its dip at the
choke's resonance is gone.

Cascode base under VCC
~~~~~~~~~~~~~~~~~~~~~~

The cascode base feed became a divider of 66 ohm from VCC and 1.3 kohm to ground,
both rppd, which holds the base about 0.1 V under VCC and draws about 1.5 mA. The
upper devices then idle 0.10 V higher (0.931 V in place of 0.827 V at fast_cold)
and the lower devices 0.10 V lower. The quiescent bench read 67.96 mW at typical in
place of 65.25 mW, and every quiescent row held.

.. list-table::
   :header-rows: 1

   * - Corner
     - OP1dB (dBm)
     - Highest Vce, onset (V)
     - Lowest Vce, onset (V)
     - Highest Vce, steady (V)
     - Lowest Vce, steady (V)
     - S21 (dB)
     - S11 (dB)
     - K
     - mu
     - mu, return
   * - typical
     - +7.51
     - 1.406
     - 0.234
     - 1.291
     - 0.349
     - 17.46
     - -29.38
     - 95.4
     - 1.135
     - 1.175
   * - slow_cold
     - +6.95
     - 1.400
     - 0.374
     - 1.281
     - 0.456
     - 17.30
     - -19.33
     - 83.9
     - 1.125
     - 1.175
   * - slow_hot
     - +6.36
     - 1.320
     - 0.347
     - 1.236
     - 0.418
     - 16.17
     - -19.15
     - 96.0
     - 1.121
     - 1.175
   * - fast_cold
     - +8.67
     - 1.483
     - 0.144
     - 1.427
     - 0.252
     - 18.60
     - -21.91
     - 100.6
     - 1.154
     - 1.175
   * - fast_hot
     - +8.26
     - 1.362
     - 0.165
     - 1.300
     - 0.277
     - 17.35
     - -22.18
     - 115.9
     - 1.147
     - 1.175

Every row held at the five corners, and PAE was 7.52 % at typical. At the same
power step the steady trough rose by about 0.1 V. Where the upper devices set the
highest onset Vce, it rose by 0.08 to 0.14 V, to 1.483 V at fast_cold. At fast_hot,
where the lower devices had set it, it fell to 1.362 V, since they now idle 0.1 V
lower. The steady trough at fast_cold read only 0.252 V, because the 1 dB point
there moved past the -9 dBm step (0.315 V at that step). This change is inside the
drawn core, so the core must be drawn again before it can be extracted.

Two scratch copies of this attempt cut the cascode base bypass from 5.4 pF to
2.7 pF and 1.35 pF, so that the base follows the collectors and the lower devices
take a share of the swing. At typical and fast_cold they raised the steady trough
by only 0.02 to 0.04 V, so that path was not taken further.

Second-harmonic trap
~~~~~~~~~~~~~~~~~~~~

In the records of the first two attempts, the collectors carried 0.07 to 0.16 V at
4.9 GHz at the 1 dB step, in phase with the trough to within about 25 degrees, so
the second harmonic deepened the trough by nearly its full amplitude. A series
2 nH lumped inductor and 0.53 pF of cap_cmim from the collectors to ground resonate
at 4.9 GHz. At 2.45 GHz the trap looks like 0.7 pF, which C_out of 3.5 pF and L_out
of 2.55 nH tune out, so that the line stays at about 18 ohm. The trap held the
second harmonic at the collectors to 0.016 to 0.023 V at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - OP1dB (dBm)
     - Highest Vce, onset (V)
     - Lowest Vce, onset (V)
     - Highest Vce, steady (V)
     - Lowest Vce, steady (V)
     - S21 (dB)
     - S11 (dB)
     - K
     - mu
     - mu, return
   * - typical
     - +7.47
     - 1.379
     - 0.317
     - 1.336
     - 0.431
     - 17.41
     - -29.38
     - 99.9
     - 1.157
     - 1.172
   * - slow_cold
     - +7.04
     - 1.354
     - 0.438
     - 1.339
     - 0.503
     - 17.38
     - -19.33
     - 87.7
     - 1.143
     - 1.172
   * - slow_hot
     - +6.45
     - 1.274
     - 0.409
     - 1.258
     - 0.468
     - 16.25
     - -19.15
     - 100.5
     - 1.139
     - 1.172
   * - fast_cold
     - +8.50
     - 1.485
     - 0.174
     - 1.404
     - 0.356
     - 18.43
     - -21.91
     - 105.6
     - 1.158
     - 1.171
   * - fast_hot
     - +8.10
     - 1.350
     - 0.211
     - 1.302
     - 0.370
     - 17.17
     - -22.19
     - 121.8
     - 1.158
     - 1.171

Every row held at the five corners, and PAE was 7.46 % at typical. The steady
trough lies at 0.356 to 0.503 V, and the highest onset Vce reaches 1.485 V at
fast_cold. Against attempt 2 the trap raised the steady trough by 0.05 V at the slow
corners and by 0.08 to 0.10 V at the others, and left the highest onset Vce the
same or lower. The function, quiescent, drift and powerup benches at the five
corners and the twotone bench at typical (``signoff sim`` of each, schematic) held
every row. OIP3 fell from 18.76 to 17.73 dBm at typical, with the 1 dB of gain. The
model bench (``signoff sim`` of the model bench, schematic) read an OP1dB error of
0.61 dB at typical and 0.38 dB at fast_cold, in place of 0.21 and 0.77 dB.

The trap alone on top of the damped choke, without the cascode base divider, needs
no change inside the drawn core. It gave these figures, with PAE at 7.80 % at
typical.

.. list-table::
   :header-rows: 1

   * - Corner
     - OP1dB (dBm)
     - Highest Vce, onset (V)
     - Lowest Vce, onset (V)
     - Highest Vce, steady (V)
     - Lowest Vce, steady (V)
     - S21 (dB)
     - S11 (dB)
     - K
     - mu
     - mu, return
   * - typical
     - +7.50
     - 1.283
     - 0.219
     - 1.279
     - 0.331
     - 17.42
     - -29.38
     - 99.0
     - 1.155
     - 1.172
   * - slow_cold
     - +7.06
     - 1.269
     - 0.343
     - 1.266
     - 0.409
     - 17.39
     - -19.33
     - 86.9
     - 1.142
     - 1.172
   * - slow_hot
     - +6.45
     - 1.242
     - 0.314
     - 1.236
     - 0.373
     - 16.26
     - -19.15
     - 99.1
     - 1.138
     - 1.172
   * - fast_cold
     - +8.27
     - 1.339
     - 0.152
     - 1.334
     - 0.312
     - 18.31
     - -21.91
     - 106.7
     - 1.158
     - 1.171
   * - fast_hot
     - +8.12
     - 1.411
     - 0.137
     - 1.405
     - 0.266
     - 17.20
     - -22.18
     - 120.6
     - 1.158
     - 1.171

Outcome
~~~~~~~

Attempt 3 holds every row at the five corners on the schematic and lifts the
steady trough above 0.3 V at every corner, but it was not kept. It costs 0.8 to
0.9 dB of OP1dB and S21, 2.3 points of PAE at typical and 1 dB of OIP3, mostly in
the damper's 150 ohm, which shunts the load line at 2.45 GHz. The steady trough at
the fast corners (0.356 and 0.370 V) and the onset trough (0.174 V at fast_cold)
stay under the 0.4 V at which the card's valid range begins, so the case would stay
open with it. The variant without the divider leaves the core as drawn and lifts
the steady trough only to 0.266 V at fast_hot. None of these figures comes from the
extracted core.

Note that the bench reads the first 1 dB step at or past the 1 dB point. Where the
1 dB point lies above -8 dBm in, it reads the -7 dBm step, at which attempt 3 read a
steady trough of 0.299 V and an onset high of 1.525 V at fast_cold (schematic).

The case stays open in signoff/pending, with attempt 3 as its best figures.

A load-line slip that no short row catches
------------------------------------------

A swapped digit in the output match raises the gain rather than lowering it, so no
row of the sparam bench catches it. With L_out typed as 6.2 nH, S21 rose by 2.7 dB
(sparam bench, extracted core, at typical, slow_hot and fast_cold), and with one
side of C_out typed as 4.3 um it rose by 4.7 to 7.1 dB (schematic, slow_hot and
fast_cold). The cascode drives its load line as a current source, so S21 follows
the load-line resistance, which of these slips only a smaller L_out lowers. The
planted load-line fault is therefore a decimal slip on both sides of C_out, which
s21 catches by 15 to 18 dB. A raised load line is left to the compression rows,
which were not run with these slips.

Knee sweep that failed at fast_hot
----------------------------------

The model bench first swept the output cell's collector from 0 V up to the supply
with the cascode base held at the supply. In ``signoff sim signoff/lahar_drive.toml
model --corner fast_hot --schematic`` ngspice stopped in that sweep, because at 0 V
the upper device's base-collector junction carries a large forward current and the
ballast left its model's voltage range. The sweep now runs down from the supply to
1.2 V under it, so that each point starts from the one before, and the knee lies
well inside it (0.99 to 1.21 V over the corners).

Sign-off over its CPU time
--------------------------

A ``.ci/run`` on a clean clone of a408634 took 36.7 minutes of wall time on 8 cores
and 244 minutes of CPU, so a 2-core machine would need about 122 minutes, over CI's
limit of 120. Device evaluation of the extracted core dominated. Three steps bring
the cost down before sleep adds its benches.

The benches now run with KLU (``klu`` in ``[spice] options``). No bench runs a
``.noise`` analysis, which KLU would break. On the old extracted core, all eight
benches of ``make typical`` (``signoff sim signoff/lahar_drive.toml function sparam
compression quiescent drift twotone model powerup --corner typical --samples 0``)
took 62 CPU-minutes with Sparse 1.3 and 44 with KLU, run side by side in two copies.
Every printed figure agreed to its last printed digit but three. iq_code15_ma moved
by one in its last digit (30.604 against 30.605 mA). op1db_error_db read 0.23126
against 0.2313 dB, the difference of two powers that agree in every printed digit.
settle_error_pct read 0.012261 against 0.012553 %, a difference of about 70 nA in
24 mA, inside the 1e-3 reltol of the powerup bench's DC records. The sparam bench
gave the same figures to every printed digit.

On the redrawn core, KLU's default pivot threshold stopped the operating point of
the sparam bench's run with the ground return at typical ("singular matrix" at a
PMOS internal node, then every gmin and source step failed). Sparse found it. With
``pivrel=1e-2`` KLU converged, and its S-parameters matched those of Sparse within
1e-8, so the option is set in both configurations.

The mirror units now have two fingers of 20 um in place of four of 10 um, the sink
units four of 40 um in place of sixteen of 10 um, and the switches 40 to 100 um
fingers. Each unit keeps its gate area, so its mismatch is unchanged, since the kit
scales each device's mismatch with its area. The mirror arrays' dummies are gate poly
alone beside the edge units, and the cascode array's end dummies are npn13G2
outlines without an emitter window, so neither extracts as a device. The extracted
core fell from 860 devices (627 PMOS, 120 NMOS, 45 npn13G2, 277 of them shorted
dummies) to 405 (256, 37 and 44, none shorted) with the first EN logic and the
sleep switch, and to 409 (255, 42 and 44) with the soft switching below. The
untrimmed spread at code 8 (quiescent bench, 20 samples at typical, extracted core
of the first redraw) was 2.60 % sigma/mean before and 3.53 % after with the fixed
seeds of signoff, and 3.41 % before and 3.50 % after with ``--seed 2``. The spread
moves as much between draws as between the two layouts, because the npn13G2 area
mismatch dominates and the changed device count hands each device another draw.
The trimmed current stayed within 23.54 to 24.45 mA in all four sets.

With the redrawn core, all nine benches of the typical corner (the eight above and
sleep) took 19.3 CPU-minutes in one ``signoff sim`` with ``-j 6`` on the extracted
core, against 44 with KLU and 62 with Sparse on the old core. The whole ``.ci/run`` of commit 3960657,
with the powerdown bench added, still took 54.5 minutes of wall time and 210
CPU-minutes, and was stopped in its faults check (README, Getting started), so
neither target of the sign-off's time is met yet. In that run the untrimmed spread
was 3.94 % sigma/mean over the 19 mismatch samples that ran.

The power sweeps of the compression and model benches stop at the first step past
the 1 dB point, since later steps bear on no row. The compression bench lost its
-20, -15 and -13.5 dBm steps, which bore on no row either, and runs -7 to -5 dBm
only if -8 dBm has not reached the 1 dB point.

Extracted fingers simulated one by one
--------------------------------------

After the redraw, Magic's netlist of the core still lists each MOS finger as its own
instance, 297 of them (255 PMOS and 42 NMOS), and ngspice evaluates each as a PSP
device. The staircase deck of the function bench at typical, taken from the run
folder of 3960657 and run alone, took 42.2 s, of which 31.9 s was matrix load, that
is device evaluation. The powerdown bench took 22 minutes a corner in that run, and
the whole signoff run about 210 CPU-minutes.

``make extracted`` now runs ``signoff extract`` and then ``lahar/parallel.py``,
which merges the fingers of each group that shares all four nets and every size
into one instance with ``m`` set to the group's count, and gives it the mean
junction areas and perimeters of its fingers. The core then holds 56 MOS
instances. Both configurations name this netlist as the core's ``extracted``
netlist, and signoff's pex check compares it with the schematic and with Magic's
capacitance, which it keeps whole. The same staircase deck took 16.7 s, and its 16
readings moved by at most 0.002 %.

The table compares single benches at typical. The before column comes from the run
folders of 3960657, and the after column from ``signoff sim signoff/lahar_drive.toml
BENCH --corner typical`` on the tree of 4572892, both on the extracted core.

=========================== =============== ================ ==============================================
Bench at typical            Before          After            Figures
=========================== =============== ================ ==============================================
sleep                       98 s            32 s             current_ua 0.01260 against 0.01257
compression                 279 s           99 s             every printed figure to its last digit
quiescent, 20 samples       28 CPU-minutes  7.8 CPU-minutes  iq_ma 23.8912 against 23.8912
powerdown                   1351 s          420 s            vce_rise_v 1.9541 against 1.9533 V
=========================== =============== ================ ==============================================

The kit draws each instance's threshold and mobility mismatch with a sigma that
falls as the square root of m times its area, so a merged group keeps the spread of
its whole area. Its 3 nm width and length offsets are drawn once for the group in
place of once for each finger, which overstates the length part of a group's spread
(3 nm in 2 um, 0.15 % of its current). The untrimmed spread at typical over 20
samples read 3.86 % sigma/mean finger by finger (the project's CI run of 8b01177)
and 3.50 % merged (the quiescent bench above). The draws differ between the two
netlists, since each holds another number of instances, and the trimmed current
stayed within 23.52 to 24.44 mA merged.

The whole ``.ci/run`` of 58ad337 on a clean clone then took 17.2 minutes of wall
time on 8 cores and 84.0 CPU-minutes, within both targets. Of the 134 row figures
that both runs gave, all moved by under 0.12 % against 3960657 but the sleep
currents, by up to 0.5 %, and the powerup bench's settling and TRIM-open errors.
Those are differences of 0.01 to 0.09 %, near the 1e-3 reltol of its DC records, and
moved by up to a tenth of themselves.

Sleep switch drop and the driver current
----------------------------------------

The sleep switch, 2000/0.45 um of sg13_hv PMOS, drops about 30 mV at every corner
(4.9 to 5.5 ohm at the slow corners, 3.2 to 3.7 ohm at the fast ones, at 7 mA). It
feeds the IDRV chain too, so the driver's current fell from 4.850 to 4.742 mA at
typical (quiescent bench, schematic), which would have moved the model's error at
slow_hot towards its limit and the driver_current row at slow_cold towards 3.8 mA.
The driver mirror's emitter resistor went from 807 to 834 ohm, which gives 4.841,
3.908 and 6.006 mA at typical, slow_cold and fast_hot against 4.850, 3.929 and
6.009 mA before the switch. The driver's idle Vce fell by about 25 mV (1.085 V at
typical), because VCD follows the switched node.

Array current stepped at sleep and wake-up
------------------------------------------

The first EN design switched everything at the edge of EN: the mirror's drain
switches and the sleep switch from enable_n, the sink hold from enable. The
powerdown bench (``signoff sim signoff/lahar_drive.toml powerdown``, schematic, five
corners) read a wake-up peak of 138 to 248 mA against a final 24 mA, and a Vce of
1.88 to 3.38 V in the window after EN rose and 1.50 to 1.89 V in the window after
it fell. A run of the wake-up at typical with the inner nodes saved showed the
cause. The sleep switch raised the switched node from 0 to 2 V in about 3 ns, so
VCD and the driver's collector followed, and C_is pushed the array bases to 1.2 V
against 0.87 V at the operating point. The array current stepped, and the choke
rang. The held sink gate also read 0.78 V against 0.91 V at the operating point,
because the bleed copy stopped before the hold opened.

The fix has three parts, reached in two steps.

1. The bits now join the fixed units behind one enable switch for each mirror, and
   follow their TRIM pins alone, so the bit switches no longer move at an EN edge.
   A keeper on each TRIM pin holds an open pin at 0 in sleep, where EN has turned
   the pull-down off. Starved devices drive the stack's enable switch (mirror_off),
   so the stack current ramps over some 30 ns. The bleed copy is switched one gate
   after the sink hold. The sleep switch opens through 0.5/20 um, about 1 us after
   EN falls, long after the stack is off. After this step, a wake-up from a short
   sleep peaked at 27.9 mA at typical, but a wake-up after power-up asleep still
   peaked at 170 mA, since the sleep switch still closed in a few ns and a sleep of
   0.5 us had not yet opened it.
2. The sleep switch now closes through 0.5/4 um with its gate swinging to VCC, so
   the switched node rises over some 10 to 20 ns, and an inverter on its gate
   (ready) lets the stack ramp up only once it conducts. The wake-up after power-up
   asleep then peaked at 33.0, 30.2 and 28.7 mA at fast_cold, typical and slow_hot,
   against 24.5, 23.9 and 24.2 mA final, and came within 1 % in 254, 294 and 371 ns
   (schematic). Between the two steps, a 0.5/2 um pull-down still let the switched
   node step at fast_cold, with a 63 mA peak.

In the same runs the window after EN fell read 1.689 V at fast_cold 9 ns after the
edge began, before the output current had moved at all. The -5 dBm tone alone, 3.5
dB past the 1 dB point there, puts the upper cascode devices over 1.6 V at the fast
corners, whatever sleep and wake-up do.

The whole signoff run on the extracted core (commit 3960657) read 1.424 to 1.637 V in
the window after EN fell and 1.844 to 2.053 V in the window after EN rose, so the
row mode_change_vce stays open in signoff/pending. After wake-up under the tone the
output current overshoots to 31 to 36 mA, against about 24 mA, before it settles,
and the upper devices swing further with it. At slow_cold the driver reached
1.855 V, since VCD reaches VCC before the driver's current builds up. These three
attempts are the ones that the pending row names, and the last is the best.

Mismatch sample stopped on a time step
--------------------------------------

In the whole run of commit 3960657, the trim staircase of mismatch sample 4 stopped
at 238 ns, as the rails came up, with "timestep too small" on one device of the
follower QF, so iq_trimmed_mismatch had only 19 of its 20 values. The staircase runs
with a loose step control (reltol 1e-3 and trtol 20), which the power-up of the soft
switching and the sleep switch had made fragile. The same deck ran with ngspice's own
trtol of 7, in about ten times the CPU time, and with a largest step of 2 ns in about
six times. A DC record that stops on a time step now runs once more with trtol 7,
so only a record that fails pays for it. Sample 4 then trimmed to 24.44 mA in
``signoff sim signoff/lahar_drive.toml quiescent --corner typical --samples 4``
(extracted core).

A planted sleep fault that the bench could not finish
-----------------------------------------------------

The sleep-leak fault first tied the gate of the stack mirror's enable switch to
ground, so that the mirror ran in sleep. In the faults check of the whole run of
commit 3960657, the sleep bench on that faulted copy made no progress for more than
13 minutes on its first case at typical and at slow_cold, where the clean bench
takes under a minute for each. With the sleep switch open and its node clamped, the
stack current drives the follower's base-collector junction forward, and ngspice
crawls through that state. A fault whose run cannot finish is no catch. A slip on the
bleed copy's enable switch was tried next on a scratch copy. It passed DRC and LVS,
but the sleep bench read 0.0127 uA at typical, because a part powered up asleep has
an uncharged sink gate, so the copy's current finds no path. The planted fault is now
the slip of finding E5 of the review: the TRIM pull-downs' gates tied to VBIAS, ungated,
in the schematic and the drawing script.

Fault builds that broke each other
----------------------------------

The faults check builds the layout of each planted fault in its own copy, and the
copies build at the same time. In the project's CI run of 8b01177 the reference_ratio
build failed, and in a ``.ci/run`` of ff78887 on this machine the sleep_leak build
failed, each with "make: build/layout/output_core.gds Error 1", while the same builds
passed when run alone. The log of the second showed the cause. When the kit's PCell
library loads, it writes each preprocessed PCell module to a fixed name in the temp
folder (``via_stack_code_pre.py``) and deletes it again, so one build deleted the
other's file. ``layout/kit.py`` now loads the library with a temp folder of its own.
Four drawings started together, three times over, failed once in twelve before the
fix and never after it.

Powerdown windows too short at VBIAS 2.7 V
------------------------------------------

The powerdown bench times each RF window from its runs without RF, plus 10 ns, and
refuses a window that ends before the output current has settled. In the crossings
campaign on 58ad337 (schematics), it refused a window at ten of the 40 crossings, all
with VBIAS at 2.7 V and nine of them at 70 C, so those crossings gave no wake time
and no mode-change Vce. Six rise windows ended with the current still 15 to 16 % over
its value under the tone, in the wake-up's overshoot, where 15 % is allowed. Four fall
windows ended with 0.25 to 0.27 mA left, where 1 % of the trimmed current (about
0.24 mA) is allowed. Under the tone at the low bias rail, the turn-off and the
overshoot outlast the timing of the runs without RF. A window that ends unsettled now
runs again 50 ns longer, at most twice. In the rerun of the ten crossings on 0d1757d,
twelve windows ran again, the fall and then the rise window at two of the crossings,
and each settled at its second try. At the five sign-off corners every window settles at
its first try, so the sign-off's figures and time are unchanged (powerdown bench at
typical on 0d1757d, and the whole run of 58ad337).

Follower and driver switched on with VCC across them
----------------------------------------------------

The review of the built sleep mode (finding W1) showed that QF and the driver turned
on with VCC across them. ``signoff sim signoff/lahar_drive.toml powerdown`` on commit
16c8250, with the core extracted, read 1.953 V at typical and 2.053 V at fast_cold in
the window after EN rose, and the wake-ups without RF overshot by 42.8 and 54.6 %. A
scratch run of the wake-up at fast_cold with the inner nodes saved (schematic) showed
QF carrying 89 uA at 1.99 V and the driver 57 uA at 1.97 V while the switched node
rose 20 ns ahead of VBD, and a 45 mV dip of the trim mirror's gate line as the stack
came on, which set the overshoot.

The bias now orders both edges. QF's collectors have a switch of their own, and the
stack comes up while that switch is still off, so QF works as a base-emitter diode
into the sink and the array stays off. The follower switch closes some 150 to 200 ns
later, once the gate line has recovered, and QF's collector rises under its emitter.
The sleep switch lifts vcc_switched to about 0.8 V at once, where VBD is under the
driver's turn-on, and lifts it the rest of the way only once QF's collector is up,
through a Miller capacitor that sets the slew. Turn-off runs the other way. The sleep
switch drops the driver's supply first, the stack then ramps the array down, and a
detector on the stack's enable gate cuts QF's collector as the stack current ends.
Every timing current comes from the sink's gate line. The failures below led to this
order. Each was found in scratch runs of the whole chain on the schematic at code 8,
unless its paragraph names another run.

A cascode on the stack's enable switch cut stack_out's step at wake-up from 1.3 to
0.35 V at fast_cold, yet the gate line still dipped by 40 mV. The kick comes from the
units' channel charge as they go from triode to saturation, whatever their drains do.
The array is therefore kept off until the line has recovered, and the cascode was
dropped.

A 0.5/20 um NMOS gated by enable delayed the follower switch by about 170 ns at
fast_cold but by more than 500 ns at slow_hot, where its gate drive is weakest, and
the wake-up missed 1 us. The delay and both ramps of the sleep switch now take their
currents from the sink's gate line, which IREF sets, so they follow the code rather
than the process.

Cutting QF's collector at the falling edge stopped about 35 mA in a few nanoseconds,
and the choke's kick put the upper cascode devices at 1.78 V under the tone at
fast_cold. The stack now ramps the array down over some 20 ns, and QF is cut only as
the stack current ends.

With the driver's supply first and the array after it, the tone's peaks reached an
array whose bias was still rising. The lower devices then conducted 10 uA at 1.609 V
at fast_hot, because their collectors still stood near their sleep level. The array
is now biased before the driver has gain.

With the array first and the whole ramp of the sleep switch after it, VCD's rise
coupled through C_is into the array bases, and the output current overshot by 25 to
40 %. The two-step ramp moves VCD only its last 0.5 V with the array on, which raises
the output current by 2 to 3 % while it lasts.

On the extracted core at fast_cold, the hold switch that opens the sink diode's gate at
the EN edge dropped its channel charge on the held gate. The output current rose by 5 %
for about 4 ns under the tone, and the upper devices read 1.592 V in the fall window
(``signoff sim signoff/lahar_drive.toml powerdown --corner fast_cold``). The bleed
and the hold now stay on while EN or the stack is on, so they switch only once the
array is off.

With the hold and the bleed switch added to stack_on, its 0.5/4 um pull-down took long
enough that QF still carried 0.15 mA at 1.615 V at fast_hot after the stack current had
ended (scratch run without RF on the extracted core). Both devices of the detector are
now four times wider, and in the same run QF stayed under 1.47 V.

A review of the ordered sequencing (findings O1 and O2 in the design review) found two
cases outside the normal edges. With EN low for only 60 to 90 ns, the output current
overshot by 7.5 to 21 % at typical (schematic). A first fix ran the sleep switch's fast
ramp only while QF's collector was down, and left the overshoot unchanged, since the
cause is elsewhere. The sleep switch reverses VCD's fall abruptly, and the coupling
through C_is moves the array's bias. The fast ramp was left as it was, and the
datasheet requires EN low for at least 0.3 us, longer than a whole turn-off. With EN
following VBIAS as it fell over 10 us, the held sink kept pulling QF after the stack
had starved, and QF carried 0.15 mA at 1.70 V at slow_cold (schematic). No lockout is
built, and the datasheet requires EN at 0 for at least 1 us before VBIAS leaves its
range.

In the scratch windows on the schematic, the -5 dBm tone alone put the upper cascode
devices at 1.66 to 1.69 V in the steady state at fast_cold, before EN moved or after
the wake-up ended, against 1.56 to 1.58 V in the powerdown bench on the extracted
core. At the fast corners the schematic therefore reads mode_change_vce over 1.6 V
whatever the sequencing does, and the extracted core is the one that the row judges.

A power-up with EN high now takes 0.6 to 0.7 us at code 8, and about 1 us at code 0,
to settle within 0.1 %. The trim staircase read code 0 at 0.45 to 0.5 us, 0.36 % high
at typical, which moved powerup_trim_open from 0.034 to 0.35 % (powerup bench at
typical, schematic). The staircase now reads code 0 at 1.15 to 1.2 us, and the powerup
bench reads its settled current at 1.5 to 1.6 us.

Inductor Q at 5.4 GHz
---------------------

The series-loss inductor model held Q = 10 at 2.45 GHz but rose to about 22 at
5.4 GHz, and the choke, whose RF loss sat in one parallel resistor, fell to about
4.5 there. The band's networks would have been designed against inductors better
and worse than the specification's Q of 10. The fix gives each model a second loss
element. The series-loss inductor gets a parallel resistor across the whole, and the
choke gets a series resistor that a fifth of its coil shunts, so that it adds loss
at RF and none at DC. Both now hold Q = 10 at 2.45 and at 5.4 GHz, and the choke's
DC resistance stays at 0.5 ohm. tests/test_inductor.py checks each model's Q at both
frequencies, its inductance at 2.45 GHz and the choke's DC resistance.

The fit moved the 2.45 GHz figures at typical only a little (``signoff sim
signoff/lahar_drive.toml sparam compression function --corner typical``, extracted
core, before any band switch, against the whole run of 0713faa).

=============== =========== ===========
Figure          Before      After
=============== =========== ===========
S21             18.733 dB   18.733 dB
S11             -30.12 dB   -30.25 dB
K, lowest       15.84       19.09
delta, highest  0.837       0.880
mu to 30 GHz    1.020       1.024
mu with return  1.081       1.097
OP1dB           +8.893 dBm  +8.876 dBm
vce_max         1.407 V     1.396 V
=============== =========== ===========

The 5.4 GHz networks
--------------------

A switch whose source is at GND cannot take series capacitance out of an arm, and
switching shunt inductance alone cannot bring the output back to about 20 ohm at
5.4 GHz. The input and output networks therefore split their series capacitor.
Beside C_a runs a branch of C_b, a split node, L_b and a DC block, and the band
switch grounds the split node. With the switch open, at 2.45 GHz, the branch acts
as the rest of the old capacitor. With it closed, C_b becomes a shunt capacitor on
the input side of the arm and L_b a shunt inductor on its output side, so one
switch changes both arms. The values were first sized in a lumped model with Q = 10
inductors and a switch of 1940 ohm um on and 0.46 fF/um off, and then checked with
``make networks``. The interstage has no 5.4 GHz state. It is damped to a Q near
0.3, the driver sees 38 - j20 ohm there against 45 - j5 ohm at 2.45 GHz, and S21 at
5.4 GHz meets its row with 1.0 dB to spare at its worst corner, fast_hot (whole run
of 7a746b7), so no switch was put on the node that sets the chain's stability.

``make networks`` (typical, extracted core, circuits of 7a746b7) gives these
efficiencies and impedances, each the impedance that the source, the driver's
collector or the output collectors see. The input and interstage networks burn most
of their power on purpose, in R_in and the 55 ohm damping.

============ ============================ ============================
Network      2.45 GHz state at 2.45 GHz   5.4 GHz state at 5.4 GHz
============ ============================ ============================
input        0.011, 53.3 + j0.8 ohm       0.066, 50.8 - j1.8 ohm
interstage   0.053, 45.0 - j5.0 ohm       0.070, 38.5 - j20.4 ohm
output       0.868, 21.4 + j1.7 ohm       0.677, 17.2 + j3.1 ohm
============ ============================ ============================

Before the switches the output network gave 0.878 and 20.5 + j1.3 ohm at 2.45 GHz.
With the branch values first chosen, the open switch's 0.14 pF raised the 2.45 GHz
load line to about 23 ohm, and the output network passed 0.838 of its power at
5.4 GHz. The values that hold the harmonics (see Harmonics at the collectors) bring
the load line back to about 21 ohm, at the cost of 0.7 dB more loss at 5.4 GHz,
where the closed switch carries the branch's resonant current.

Four failures were met on the way.

- The output split was first held at VCC through 20 kohm. At -8 dBm in (typical,
  2.45 GHz) the open switch's drain followed RFOUT's swing from 0.76 to 3.35 V. A
  divider of 30 and 100 kohm from the hold level now holds it at 0.77 of the
  switched supply, and the drain stays between 0.16 and 2.99 V (fast_cold).
- A 1.5 pF capacitor on the output switch's gate held the gate still against that
  swing, but the whole chain's operating point at fast_cold then failed to converge.
  The gate is left unbypassed. It kicks by up to 0.43 V, under its threshold.
- With the gate at VBIAS, the closed output switch's drain swings about +-55 mV
  around ground at fast_cold, which put 3.33 V across its gate and drain when VBIAS
  is 3.3 V. The gate now sits at 0.96 of VBIAS on a 0.5 and 100 kohm divider, and
  the highest pair voltage at 5.4 GHz reads 3.24 V (compression_5g4, fast_cold,
  circuits of 8f88db4). The divider is driven from the NAND of BAND and EN, so it
  draws nothing in sleep. The closed switch's drain still swings 65 to 80 mV under
  ground, a forward bias that passes no measurable current. The project's rows
  hold the junctions at -0.1 V or above.
- With the branch values that hold the harmonics (see Harmonics at the
  collectors), the closed output switch carries more of the branch's resonant
  current at 5.4 GHz, and its drain swung 0.102 V under ground at fast_hot in the
  ``.ci/run`` of 5c9d971, which missed switch_junction_5g4. The switch is now
  400/0.45 um in place of 300/0.45 um. A scratch compression_5g4 run at fast_hot
  then read -0.078 V, and the upper devices' peak Vce under the -5 dBm tone at
  2.45 GHz moved by under 3 mV at slow_cold and fast_cold.

Harmonics at the collectors
---------------------------

The first whole run with the band's networks (``.ci/run`` of ab34b3d) missed
mode_change_vce at slow_cold, 1.641 V against 1.481 V before the band, although the
compression bench's vce_max still met its row. The upper cascode devices reached it
in the steady state of the -5 dBm tone, before the turn-off began, and the collectors
then peaked at 2.78 V against 2.62 V before. The open switch was not the cause: the
same run with the switch replaced by its 0.14 pF off capacitance gave 2.82 V. An AC
run of the output match alone showed it. Its branch of C_b, L_b and the 6 pF DC
block resonated in series near 5.1 GHz, so that the second harmonic at 4.9 GHz saw
63 ohm at the collectors, where it had seen 34 + j12 ohm.

The branch's values were then searched in AC runs of the output match alone, and
each candidate was judged by the highest Vce of any npn13G2 in the first 40 ns of
the powerdown bench's fall window at slow_cold and fast_cold, the steady state of
the tone (scratch runs on the extracted core). The peak Vce moves by up to 0.25 V
between candidates whose impedances differ by a few ohm, so every candidate was run.

=============================== ======================= ========= =========
C_a, C_b, L_b, C_c (um, nH)     At 2.45 GHz, parallel   slow_cold fast_cold
=============================== ======================= ========= =========
36.6, 20.6, 1.68, 63 (first)    23.2 ohm                1.641 V   1.555 V
34, 20.6, 2.8, 34               23.3 ohm                1.509 V   1.620 V
36.6, 14, 3.26, 16              22.7 ohm                1.495 V   1.767 V
39.9, 17, 3.26, 16              21.4 ohm                1.475 V   1.596 V
42, 17, 3.26, 20                22.0 ohm                1.588 V   1.549 V
42, 17, 3.26, 16 (built)        21.5 ohm                1.539 V   1.511 V
=============================== ======================= ========= =========

The sides are those of the square cap_cmim devices, and L_b is in nH. The built
network puts 40.5 + j8.8 ohm on the second harmonic and 41.9 + j0.7 ohm on the
third, close to the 34.3 + j12.3 and 41.9 + j9.7 ohm before the split, and
presents 20.3 + j4.5 ohm at 5.4 GHz with the switch closed. Every candidate with a
load line near 23 ohm at 2.45 GHz, where the AM-AM model with the match's loss
would meet its row (next note), put one of the two corners at or over 1.6 V.

Off-state reading that turned negative
--------------------------------------

In the same run of ab34b3d the powerup bench stopped at three corners, because its
reading of the output current with IREF missing was -20 nA, and the trim reader
refuses a negative supply current. With IREF missing the switched VCC creeps up on
leakage, and the output match's band capacitor now couples that creep from the
switch's held drain into the collectors, so a few tens of nA flow back into VCCPA.
The bench now reads the cases whose stage should be off (IREF missing, EN at 0 or
open) as the magnitude of their current, and still stops on a reading under -1 uA,
which a reversed meter would give.

The band at the crossings
-------------------------

The crossings campaign of the band (``make crossings`` on the circuits of 7a746b7,
schematics) found the 5.4 GHz band sensitive to its off-core inductors. With every
inductor at 0.9 of its value and the passives at bcs, S21 at 5.4 GHz fell to 12.6 to
13.9 dB and OP1dB to +3.50 to +3.88 dBm at four crossings, where the five corners
give at least 15.0 dB and +6.2 dBm. The switched networks tune more sharply at
5.4 GHz, since the split branch resonates near the band and the closed switch
carries its current. The same campaign put the closed output switch's drain at
-0.100 to -0.114 V at three ss_bcs crossings. These cases are listed in
``signoff/pending`` as band_crossings and not mended yet. A mend would widen the
band's networks (a lower Q in the branch, or the branch's resonance further from
5.4 GHz) and must be checked again against the harmonics at the collectors at
2.45 GHz (see Harmonics at the collectors).

Operating point of the S-parameter decks
----------------------------------------

Once the band switches' drivers were added, the whole chain's operating point found
no solution in several of the sparam bench's later decks (the one with 0.2 nH of
ground return at typical, slow_cold and fast_cold, and the first deck of the search
at slow_cold), although the same circuit at DC had converged in the first deck.
Dynamic and true gmin stepping, source stepping and the transient operating point all
failed, with singular-matrix warnings on the output array's emitters and on the
drivers' nodes. More iterations (itl1 of 300 to 500) did not help. The fix starts
every later deck from the first deck's operating point with a .nodeset of each node.
KLU takes a .nodeset only on a node that has its own diagonal element, so the decks
also give every node 1 Tohm to ground (rshunt), which moves no S-parameter. Both
sparam benches then ran at every corner.

Driver current
--------------

The driver's mirror emitter resistor had been set where the AM-AM model's error at
the slow and the fast corners balanced. It is now 850 ohm, chosen for the driver's
own headroom and the PAE. At the output's 1 dB point the driver's emitters come
closest to cut-off at slow_cold, where their trough is 0.360 of the idle level
against 0.355 at 834 ohm, and PAE at typical rises from 10.38 to 10.43 %
(compression bench, extracted core, before the band's switches). The value stops
there so that the driver current at fast_hot (6.03 mA) stays 2.7 % under the top of
the project's driver_current row.

AM-AM model at both bands, three attempts
-----------------------------------------

The band's switches first raised the 2.45 GHz load line from 20.5 to 23 ohm. The
model, whose clip sits at the quiescent current, then put OP1dB 0.5 dB higher,
while the transistors moved by -0.14 to +0.30 dB, and the locked 1 dB row failed at
slow_hot (1.08 dB, model bench on the circuits of 8f88db4). Carrying the output
match's loss brought every corner within 1 dB there (0.19 to 0.99 dB). The branch
values that hold the harmonics at the collectors (see Harmonics at the collectors)
then brought the load line back to about 21.5 ohm, and with it the model that
carries the loss missed the row at fast_cold (attempt 1 below). The model as built therefore
keeps its clip without the match's loss.

The table gives the error of each form, the model's OP1dB less the transistors', at
every corner of the whole run of 7a746b7 (extracted core). The model as built is
that run's model and model_5g4 benches. Attempt 1 carries the match's loss, which
the load-line run gives as the share of the collectors' power that reaches RFOUT
(0.87 to 0.87 at 2.45 GHz and 0.58 to 0.74 at 5.4 GHz). It lowers the model's OP1dB by
exactly 10 log of that share, so its figures are computed from the run's own.
Attempt 2 also frees the top of the swing up to the knee and the load line, so that
the mean current rises as the bottom clips, as the transistors' does by 6 % at
slow_hot and 17 % at fast_cold. Its figures come from a scratch build of that form
of the model, swept at the run's parameters.

====================================== ======= ======= ======= ======= =======
Form, band                             typ     s_cold  s_hot   f_cold  f_hot  
====================================== ======= ======= ======= ======= =======
as built, 2.45 GHz                     -0.15   +0.35   +0.91   -0.70   -0.46  
1, with the loss, 2.45 GHz             -0.77   -0.28   +0.29   -1.32   -1.08  
2, loss and rising current, 2.45 GHz   +0.74   +1.23   +1.79   +0.19   +0.43  
as built, 5.4 GHz                      +0.93   +1.39   +2.00   +0.65   +0.82  
1, with the loss, 5.4 GHz              -0.77   +0.06   +0.65   -1.70   -1.57  
2, loss and rising current, 5.4 GHz    +0.74   +1.57   +2.16   -0.19   -0.07  
====================================== ======= ======= ======= ======= =======

Before the band's switches, three forms were tried at 2.45 GHz in the same way (the
clip with the match's loss, the free top, and the free top with the bottom following
the output junction and its 25 ohm ballast at the corner's temperature). Their errors
spread over -1.39 to +0.25, +0.11 to +1.75 and -3.28 to -1.82 dB.

The transistors compress at nearly the same input power at every corner (IP1dB of
-9.2 to -8.2 dBm at 2.45 GHz and -8.9 to -8.0 dBm at 5.4 GHz), so their OP1dB follows
the chain's gain, which spreads with the HBT process. The compression records put
nearly all of the compression in the output stage, which reaches 1 dB at about the
same base drive at every corner. None of the four figures carries the output
stage's own gain apart from the chain's, and a transfer whose shape is fixed in the
current swing over Iq moves every corner by the same amount. At 5.4 GHz the model
also leaves out a larger match loss (0.58 to 0.74 of the collectors' power reaches
RFOUT, where the closed switch carries the branch's resonant current), so it lies
above the transistors at every corner, most at the slow corners, where its load line
is highest (21.1 to 21.3 ohm against 13.9 to 14.2 ohm at the fast ones). The locked 1 dB row holds at
2.45 GHz with the model as built. The 5.4 GHz row and the project's 0.5 dB row stay
in ``signoff/pending`` with these figures.

Long NMOS beyond the substrate ties' reach
------------------------------------------

The trim mirror's long NMOS (0.5/20 um, drawn along x) stand in a staggered column
inside a ring of substrate ties. In the core drawn from 2cccb31, the far ends of the
two NMOS at the column's middle, 3.8 and 4.4 um2 of N+ Activ, lay beyond LU.b's
reach of every tie. The kit's KLayout deck passed them, because it flags an N+ Activ
shape only when no part of it comes within reach. The fix adds a column of substrate
ties right of the column's lower devices, up to the step where the upper devices
move right. ``make latchup`` checks every part of N+ Activ outside NWell against the
ties and reports none beyond reach, and the planted fault substrate_tie_column
removes the column and fails that check with the same two parts.
