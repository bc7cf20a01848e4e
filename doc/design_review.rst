Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. They worked concrete cases through it by hand
arithmetic against the npn13G2 model card and its mismatch card, with no circuit
simulation. Each finding below shows the failing case, its severity, the fix that
is built into the circuits, and the row, bench or test that covers it. No limit of
the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The driver collector was fed from VCC through L_is, so the driver idled at
       1.9 to 2.1 V collector-emitter, above the 1.6 V that the npn13G2 card
       allows, at every corner.
     - Serious
     - L_is returns to VCD, fed from VCC through R_drop and bypassed, so the driver
       idles near 1.1 V. IDRV comes from VCC through 17 copies of the R_drop unit
       (change C3 below). The Vce figure covers every npn13G2 instance.
     - Row vce_max at every corner, and the project's row driver_idle_vce.
   * - R2
     - With D1, D2 and QF single instances, each with 10 % sigma area mismatch, the
       untrimmed spread was 11 to 15 % sigma and a 20-sample run had a 14 to 44 %
       chance of a part that trim cannot reach.
     - Serious
     - D1, D2 and QF are each four separate Nx = 1 instances, and every output cell
       has its own 25 ohm ballast.
     - Rows iq_trimmed_mismatch and iq_untrimmed_spread, 20 samples.
   * - R3
     - Nx = 1 output cells have 132 ohm of internal resistance and saturate at the
       2.8 mA peak of the swing, which put OP1dB near +3.7 dBm at slow_hot.
     - Serious
     - Each output transistor is one npn13G2 with Nx = 4.
     - Rows op1db and model_op1db_error at every corner.
   * - R4
     - A shunt inductor at RFIN cannot match a driver base of 11 - j33 to 76 - j514
       ohm within the loss budget. S11 reached only -0.2 to -11.6 dB.
     - Serious
     - C_in is in series at RFIN and L_in is the shunt element at the driver base,
       returned to the bypassed node VBD. An rppd across the base sets the Q.
     - Row s11 at every corner.
   * - R5
     - A fixed QF bleed against a code-dependent D1 current bends the trim line to
       steps of 6 to 7 %.
     - Minor
     - The bleed is a quarter-size copy of the switched mirror, scaled up 1:4, so
       QF tracks D1 at every code.
     - The quiescent bench prints largest_step_pct.
   * - R6
     - The trim procedure could step from code 15 to 16, which wraps to 0, and
       divided by zero with IREF missing.
     - Minor
     - Codes are clamped to 0 to 15, a slope outside 0.5 to 2 times the nominal
       step is refused, and a step is re-read and the better code kept.
     - The trim procedure's tests.
   * - R7
     - A 100 uA reference against a 30 uA unit is 3.33 units, and rounding moved
       the stack current by +11 or -17 %.
     - Minor
     - IREF is 120 uA into a PMOS diode of four units.
     - iq_untrimmed near 24.5 mA at typical.
   * - R8
     - An open TRIM pin could leave a bit half on.
     - Minor
     - Each TRIM pin has a weak pull-down, so an open pin reads 0.
     - Row powerup_trim_open.
   * - R9
     - The gain budget was about 30 dB low, so the planned -20 dBm function tone
       would read a compressed gain.
     - Minor
     - The budget names the raw gain and the damping that burns it. The function
       tone is -40 dBm.
     - Rows function and rollett_k at fast_cold.
   * - R10
     - The driver's diode mirror ignored the base-current drop across its feed,
       leaving about 6 mA for a planned 8 mA.
     - Minor
     - The reference diode's base is tied through the matching resistor ratio.
     - The quiescent bench prints driver_ma at every corner.
   * - R11
     - 6 % PAE at +6 dBm needs at most 66 mW of DC power, and the plan had 75 mW.
     - Minor
     - The driver runs at 3 to 4 mA and the bleed copy is quarter size.
     - Stretch row pae and row dc_power.

Second review
-------------

A second reading of the plan and the specification, again with no simulation,
found the case below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The RF rows (s21, op1db, s11, rollett_k, rollett_delta) sit only in the
       configuration of kind models, which judges schematics. The drawn core's own
       configuration has one DC row. A core with excess emitter or cascode-base
       wiring, or collector-to-base coupling, could drop extracted K below 1 or
       OP1dB below +5 dBm with DRC, LVS and every schematic row clean.
     - Serious
     - The core is drawn, and signoff/lahar_drive.toml gives output_core its
       layout, so every row there, the RF rows included, runs on the whole chain
       with the extracted core and the other blocks at schematic, at all five
       corners and with the specification's limits.
     - Rows s21, op1db, s11, rollett_k and rollett_delta in the whole signoff
       run, on the extracted core.

Review of the changes
---------------------

The first whole-chain runs moved three things away from the plan. The output match
presents about 20 ohm in place of 25 to 30 ohm, the cascode base is fed from VCC
through 33 ohm in place of a divider, and the bias block draws about 10 mW in place
of under 8 mW. A reviewer who had no part in the design read the specification,
the plan, the first review and these changes, and worked cases by hand against the
kit's model cards with no simulation. Its findings were then run on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At the 1 dB point the upper cascode devices swing down to 0.15 to 0.21 V
       collector-emitter at the current peak, under the plan's 0.3 V knee and the
       0.4 to 2.0 V collector-emitter range that the header of the kit's npn13G2
       model card ("SPICE-Parameter HBT-Transistor (nom.)", its "Valid range for
       model") gives, so OP1dB rests on the card outside that range.
     - Serious
     - The proposed fix (a lower load line and the cascode base 0.17 V under VCC)
       was simulated and raised the highest Vce at fast_cold to 1.605 V. The stage
       compresses on voltage, so no bias point keeps the upper devices inside the
       card's valid range up to the 1 dB point. The load line went to 20 ohm and the
       cascode base back to VCC. Still open.
     - The compression bench prints vce_min_v. The case stands in
       signoff/pending.
   * - C2
     - With the bias off, the array bases float. At fast_hot the reviewer
       expected an avalanche latch near 1.9 mA. The powerup bench then read 16 to
       33 mA during the VCC ramp with VBIAS down, from the ramp coupled through
       C_is into the floating bases.
     - Minor
     - A 20 kohm pull-down from the follower's emitter to ground. The same case
       then read 0.03 mA.
     - Row powerup_unbiased at every corner.

The reviewer found the load line itself, the stability of the cascode base through
33 ohm and the 1 nH supply feed (a Q of 0.41 at its 2.17 GHz resonance), the
16:1 mirror ratio, the rail order with VBIAS first, and the DC power holding.

A later change feeds IDRV from VCC through 17 copies of the R_drop unit in place of
the PMOS branch on VBIAS, because with a fixed IDRV the supply alone moved the
driver's idle point across the whole 1.0 to 1.2 V window (finding R1). A second
reviewer with no part in the design read it the same way.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C3
     - The driver current now follows the supply and the rppd corner, from
       3.0 mA at slow_cold to 4.6 mA at fast_hot in the quiescent bench
       (schematic), outside the plan's 3 to 4 mA.
       No row of the specification fails, since DC power and PAE are judged at
       typical, where it is 3.7 mA.
     - Minor
     - The driver's budget is 3.7 mA at typical and 2.9 to 4.8 mA over the
       corners. No choice of resistor brings this bias inside 3 to 4 mA.
     - Row driver_current at every corner.
   * - C4
     - With IREF missing, or with VCC up and VBIAS down, the driver stays at its
       idle point and draws about 4 mA from VCC while the output stage is off.
     - Minor
     - Accepted. The output stage, which the trim and the rows judge, stays off.
       A power-down will need a switch at the top of the IDRV string.
     - Rows powerup_no_iref and powerup_unbiased, on VCCPA.

The reviewer found the driver's Vce under its swing (at most 1.16 V), its gain
spread (1.7 dB), the supply ripple that reaches the driver bias, the mismatch of
the 17-unit ratio and the 16:1 mirror, and both rail orders holding.

Review of the first circuit
---------------------------

A review read every circuit and bench, the configuration, signoff/pending and the
CI script, read the compression records at typical and fast_cold cycle by cycle,
and reran compression at slow_hot with 30 ns records. Its cases and what was done
with each are below. doc/design_notes.rst keeps the runs behind each answer.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The Vce figures come from the first cycle after the tone starts, where the
       upper devices read 1.402 V at typical against 1.24 V in steady state, and
       a ring near 0.8 GHz lasts for several nanoseconds.
     - Minor
     - vce_max_v is kept, since a burst starts the same way. The compression bench
       also prints vce_steady_max_v and vce_steady_min_v from the measured window.
     - Row vce_max, and the compression bench's steady figures. The case
       upper_device_knee in signoff/pending gives the steady figures.
   * - F2
     - Whether 9 ns records are long enough for OP1dB and PAE.
     - Minor
     - None. Records of 30 ns moved OP1dB at slow_hot by 0.05 dB and PAE by
       0.07 points.
     - doc/design_notes.rst.
   * - F3
     - The docs said that the npn13G2 card was fitted over 0.4 to 2.0 V, with no
       source.
     - Minor
     - The docs cite the valid range in the header of the kit's npn13G2 model
       card.
     - doc/design_notes.rst and signoff/pending.
   * - F4
     - K is lowest at the 10 GHz end of its sweep at every corner and falls with
       frequency, so the sweep may stop short of the weakest point.
     - Serious
     - The sparam bench sweeps to 30 GHz and prints mu twice, with the fixture's
       ideal ground and with an estimated ground return inductance. With the RF
       source on the board side, mu fell under 1 for any return over 25 pH. RFIN
       is driven on the same die, so the RF source now returns to the macro's
       ground.
     - Project rows mu_30ghz and mu_30ghz_return at every corner, on the
       extracted core.
   * - F5
     - At typical the first compression step read the output current 1.5 % under
       the trim reading.
     - Minor
     - Not reproduced. The staircase agrees with a run at the corner's reltol
       within 0.006 %, and the -30 dBm record with the trim reading within 0.03 %.
     - check_bias in every RF bench, at 3 %.

Review of the plan for drawing the core
---------------------------------------

One reviewer read the specification, the plan, the built circuits and benches,
and the plan for drawing and signing off output_core, and worked each case against
signoff's documented behaviour and the kit, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A core_trim bench that lists the neighbours as cells finds them without
       layout in a configuration of kind analog, and one that reuses the
       whole-chain fixture instantiates blocks that the core's netlist lacks.
     - Serious
     - core_trim lists only output_core and includes the neighbours' files from
       circuits/ in its own decks.
     - Row core_iq_trimmed at every corner, in signoff/output_core.toml.
   * - D2
     - signoff's extraction merges npn13G2 devices whose emitters share a net, so
       D1, D2 and QF would each come out as one Nx = 4 device with one mismatch
       draw where the design has four.
     - Serious
     - Each of the twelve devices has its own 100 ohm emitter resistor, a
       quarter-width copy of the cell's 25 ohm ballast. The extracted netlist of
       the whole signoff run holds the twelve as separate devices.
     - Rows iq_trimmed_mismatch and iq_untrimmed_spread, on the extracted core.
   * - D3
     - ``--at`` moves only supply, temperature and parameters, so the crossings
       cannot cross passives against transistors, and parallel runs of one bench
       share one output folder.
     - Minor
     - ``make crossings`` writes its own configuration outside signoff/ with
       explicit corners, and runs each crossing with its own ``--out`` and one
       job.
     - doc/crossings.rst.
   * - D4
     - A capacitance-only extraction with lumped inductors and an ideal ground
       leaves out the loop that a common-base array usually oscillates through.
     - Serious
     - The sparam bench computes mu to 30 GHz with and without an estimated
       inductance in the macro's ground return, and the README says that the
       figures come from a capacitance-only extraction.
     - Project rows mu_30ghz and mu_30ghz_return.
   * - D5
     - A layout slip inside the trim range, such as one cascode base left open,
       is absorbed by trim, so core_iq_trimmed cannot catch it.
     - Minor
     - The planted layout fault leaves the cascode bases of two cells open, and
       LVS must catch it.
     - The fault cascode_base_open in signoff/output_core.toml.

Review of the driver change
---------------------------

The AM-AM model bench showed the driver compressing together with the output stage
(doc/design_notes.rst, "AM-AM model against the transistors"), and the driver's
current was raised by half, and later set back to about 1.3 times its first value. One reviewer with no part in the change read the
specification, the plan and the change, worked its budgets by hand, and checked
its cases in ``signoff sim`` runs on the schematic and the extracted core, against
an unchanged copy at the same corners. The change then under review had six Nx = 4
cells with 225 ohm emitter resistors.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - R_drop fell to 122 ohm against the same 4 pF VCD bypass, so VCC coupled
       into the driver's collector near 0.9 GHz. mu with 0.2 nH of ground return
       fell from 1.044 to 1.013 at fast_cold (extracted core), and to 0.983 with
       0.25 nH.
     - Serious
     - The VCD bypass is 6.6 pF.
     - Project row mu_30ghz_return at every corner.
   * - V2
     - The model's error rose from 0.51 to 0.99 dB at fast_cold (extracted core)
       while it fell from 1.66 to 0.80 dB at slow_hot. No driver size brings
       both far under 1 dB, since the model's OP1dB moves by 0.1 dB over the
       corners and the transistors' by 1.7 dB.
     - Serious
     - The driver's current is set about 7 % under its area ratio, where the
       error balances (0.85 dB at slow_hot, 0.94 dB at fast_cold, extracted
       core). The model's limits are stated in the datasheet.
     - Row model_op1db_error at every corner.
   * - V3
     - The specification names a common-emitter stage of four npn13G2 cells, and
       the change had six.
     - Serious
     - Four Nx = 6 cells with 150 ohm emitter resistors, which gave the same
       figures to four digits.
     - The driver's schematic, read against the specification.
   * - V4
     - vce_max rose from 1.486 to 1.574 V at fast_cold (extracted core), and the
       next step of the sweep read 1.653 V.
     - Minor
     - Accepted and recorded. The row holds at every corner.
     - Row vce_max at every corner.
   * - V5
     - The change claimed an unchanged transconductance, but S21 rose by 0.58 to
       0.64 dB at every corner.
     - Minor
     - The comment and doc/design_notes.rst give the rise.
     - Row s21 at every corner.
   * - V6
     - The README's driver row, the results and change C3 still gave the old
       2.9 to 4.8 mA.
     - Minor
     - The README and the datasheet take their figures from the next whole run,
       and C3 stands as the record of the earlier design.
     - README and doc/datasheet.rst.

The reviewer found no fault in the driver's idle Vce (1.087 to 1.130 V at the
corners), its Vce under the swing (at most 1.36 V), the mirror's tracking of VCC and
the rppd corner, the input match (S11 at worst -19.8 dB), the interstage tuning (the
gain peak stays at 3.98 GHz), Rollett K and delta, start-up with either rail order, and DC
power (68.2 mW at typical).

Review of the plan for sleep, the second band and every block drawn
-------------------------------------------------------------------

One reviewer read the specification, the plan's part on sleep, the 5.4 GHz band and
the drawing of the remaining blocks, the built circuits, benches and design notes,
and worked each case by hand against the kit's model cards, with no simulation.
Sleep, wake-up and the 5.4 GHz band are built, and each finding below names the row
or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With EN at 0, R_drop carries no current, so VCD and, through L_is, the
       driver's collectors sit at VCC over grounded emitters. QF's emitter is
       pulled to ground with its collector on VCC, and the driver's base hangs on
       an unbiased diode mirror.
     - Serious
     - One sg13_hv PMOS sleep switch (2000/0.45 um) feeds R_drop, the IDRV chain
       and QF's collector, and opens in sleep. An NMOS clamp holds the switched
       node at ground in sleep. The lower array devices, which sit above 1.6 V in
       sleep, keep their bases at the emitter level through R_B and the 20 kohm
       feed pull-down.
     - Row mode_change_vce, and vce_max_v of the sleep bench.
   * - E2
     - Keeping C_out and switching only the shunt inductors costs the 2.45 GHz
       band 0.8 to 1.9 dB.
     - Serious
     - The networks keep their 2.45 GHz sizes. The input and output networks split
       their series capacitor, and one grounded switch a network turns the split
       branch into a shunt capacitor and a parallel inductor at 5.4 GHz, both arms
       at once. The switches are open at 2.45 GHz. The interstage is not switched.
       The AM-AM model carries the output match's loss, whose share of the
       collectors' power comes with the load line.
     - Rows s21, op1db and model_op1db_error at 2.45 GHz, their _5g4 twins, and
       the ``make networks`` check of each network's efficiency in both states.
       model_op1db_error_5g4 is not met and stands in ``signoff/pending``.
   * - E3
     - A band switch whose source sits on VCCPA cannot turn on at slow_hot.
     - Serious
     - Every band switch is an sg13_hv NMOS with its source at GND, its gate at
       0 or 0.96 of VBIAS, sized for its on resistance at VBIAS 2.7 V and
       slow_hot (100/0.45 um in the input match, 300/0.45 um in the output match).
     - Rows s21, op1db, s21_5g4 and op1db_5g4 at slow_hot.
   * - E4
     - A mode-change bench through a whole sleep and wake cycle under RF needs
       37 minutes to 3.4 hours a corner on the extracted core.
     - Serious
     - The powerdown bench records short RF windows round each EN edge, and takes
       the 1 % return from wake-up runs without RF at 2 ns steps. Each new bench
       was timed at one corner before it joined CI.
     - The run time in the README.
   * - E5
     - Each TRIM pull-down draws up to 10 uA from a pin held at VBIAS, so TRIM at
       code 15 in sleep draws up to 40 uA against 1 uA.
     - Serious
     - EN gates the TRIM and BAND pull-downs. A keeper of 0.5/20 um on each pin
       holds a pin that reads 0 at 0, so an open pin does not float in sleep. The
       band switches' gate dividers run only while EN is 1.
     - Row sleep_current, with TRIM at code 15 and BAND at 0 and at 1, and the
       project's row powerup_band_open, the band switches' gates with BAND open.
   * - E6
     - At wake-up QF turns on within about 2 ns, but the bleed sink's 7 pF gate
       charges in about 20 ns, so the array overshoots to about 45 mA.
     - Minor
     - A switch opens the sink diode's gate in sleep, so that the sink gate
       holds its operating point, and the bleed copy is switched one gate later.
       At wake-up the bleed copy starts at once and charges the sink gate, and the
       array stays off until QF's collector switch closes, some 150 to 200 ns
       after the edge (W1 below).
     - The project's row wake_overshoot, from a short sleep and from a power-up
       asleep, and row mode_change_vce.
   * - E7
     - The inductor models' Q at 5.4 GHz is 4.5 for the choke and 22 for the
       others, not 10.
     - Minor
     - Both models hold a Q of 10 at 2.45 and 5.4 GHz. The series-loss inductor
       gets a parallel resistor, and the choke a resistor that a fifth of its coil
       shunts, so that its DC resistance stays at 0.5 ohm.
     - tests/test_inductor.py, which checks each model's Q at both frequencies,
       its inductance at 2.45 GHz and the choke's DC resistance.
   * - E8
     - A collector swing of 1.2 V would put the band switches' upper terminals at
       2.05 V.
     - Minor
     - Each switch's drain is held at a DC level, 0.77 of the switched supply in
       the output match and the switched supply in the input match, so that the
       open switch's drain stays between about 0.2 and 3.0 V over RFOUT's swing.
     - The project's rows switch_voltage and switch_junction in both bands, from
       the highest terminal-pair voltage and the lowest junction voltage of every
       band switch that the compression benches print.

Review of the built sleep mode
------------------------------

The built sleep mode was reviewed from a clean-clone run of the whole sign-off, its
circuits, its benches and the powerdown bench's records, read device by device. One
finding was serious.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - At wake-up the sleep switch raised QF's collector to VCC some 50 ns before
       the stack, so QF conducted 0.57 mA at 2.053 V at fast_cold. At turn-off the
       held sink pulled the feed down while the stack's top decayed, and QF carried
       about 0.27 mA at 1.64 V with the output already off. At slow_cold the
       driver conducted on the tone's peaks with VCD at VCC before VBD was up. The
       wake-up overshot by 32 to 55 %.
     - Serious
     - Both edges are ordered. QF's collectors have a switch of their own, which
       closes after the stack and the gate line's recovery, so the collector rises
       under the emitter. The sleep switch lifts vcc_switched to about 0.8 V first
       and the rest of the way once the array is biased, so VBD leads VCD and the
       driver's gain comes last. Turn-off runs in reverse, and QF is cut as the
       stack current ends. The tone starts 20 ns before each EN edge, and the fall
       window lasts until every npn13G2 is off. The design notes give the steps.
     - Row mode_change_vce, and the project's row wake_overshoot (at most 10 %).

Review of the ordered sleep sequencing
--------------------------------------

One reviewer read the specification, the plan, finding W1, a written plan of the
ordered sequencing and its circuits, and worked each case by hand against the kit's
model cards, with no simulation. Each finding below was then run as a scratch
simulation of the whole chain, whose results the table gives.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - VBIAS falls first while VCC stays up and EN follows VBIAS. The stack
       starves, the held sink keeps pulling QF, and QF's collector is cut only
       once VBIAS is near 1 V. A scratch run with VBIAS and EN falling together
       over 10 us read QF at 1.699 V and 0.15 mA at slow_cold, 1.616 V at typical
       and 1.611 V at fast_cold (schematic).
     - Serious
     - No lockout is built. The datasheet requires EN at 0 for at least 1 us
       before VBIAS leaves 2.7 to 3.3 V, which runs the normal turn-off first.
     - No bench ramps VBIAS down, so the required order is not simulated in CI.
   * - O2
     - EN rising again during a turn-off, before QF is cut. The reviewer expected
       both ramps of the sleep switch to step VCD. A scratch run at typical with
       EN low for 60, 75 and 90 ns found the output current overshooting by 7.5,
       21 and 20 %, from another cause. The sleep switch reverses VCD's fall
       abruptly, and the coupling through C_is moves the array bias. EN low for
       150 and 300 ns gave 2.5 % (schematic).
     - Minor
     - The datasheet requires EN to stay low for at least 0.3 us, longer than a
       whole turn-off (at most 212 ns to every npn13G2 off at the five corners).
     - Not covered by a bench.
   * - O3
     - The follower delay scales with the code, and is shortest at code 15, where
       the gate line's kick is largest.
     - Minor
     - None needed. Scratch wake-ups at code 15 overshot by 2.4 to 2.9 % and took
       354 to 384 ns at fast_cold, fast_hot and slow_hot, against 2.3 to 2.7 % at
       code 8. At code 0 the wake-up took 666 ns at fast_hot.
     - The powerdown bench at the trimmed code only.
   * - O4
     - With IREF missing and EN high, the sleep switch's gate and the follower's
       gate have no driver, since every timing current is zero, and leakage may
       close both switches over milliseconds.
     - Minor
     - None. The array has no base current without IREF, so the output stays
       off, and a driver powered this way runs at its normal operating point.
     - Row powerup_no_iref, over 1.6 us only.

The reviewer found no fault in the sleep state and its currents, the normal order of
either edge, EN pulses of 10 ns, EN falling during a wake-up, both rail orders at
power-up, and the fights between the hold devices and the pull-ups.
