LAHAR-DRIVE datasheet
=====================

LAHAR-DRIVE is a 2.45 GHz class-A driver amplifier hard macro on IHP SG13G2 for a
wearable medical patch radio. A common-emitter driver feeds a sixteen-cell cascode
output stage into a lumped output match. The output stage runs backed off, with a
quiescent current of 24 mA that is trimmed in production. A temperature-compensated
diode-stack mirror sets that current, and a 4-bit PMOS mirror on a separate bias rail
trims it from 70 to 130 % of nominal in 4 % steps. The BAND pin moves the macro to a
second band from 5.3 to 5.5 GHz, and the EN pin puts it to sleep.

This guide gives you the pins, the operating conditions, the figures that sign-off
measured, the trim, the curves, the layout and the behaviour at start-up. Every
figure names its source and the run that made it. Unless a figure says otherwise,
it comes from one whole ``signoff run signoff/lahar_drive.toml``, as ``make check``
runs it on a clean clone, in which the output core is extracted from its layout
(capacitance only) and the input match, driver, interstage and output match are at
schematic. Each bench trims first at its own corner. Figures of a transient come
from the last eight cycles of each record, the steady state, except where they say
that they come from the onset of the tone.

Block diagram
-------------

::

          input_match         driver            interstage          output_core            output_match
  RFIN ── C_in ──┬── 4 x npn13G2 CE ──┬── C_is ──┬── 16 cascode cells ──┬── C_out ──┬── RFOUT
                 L_in, R_in           L_is       │   + diode-stack bias  L_ch        L_out
                 │                    │          │   + trim mirror       │           │
              VBD (bypassed)      VCD (bypassed) │                     VCCPA        GND
                 ▲                    ▲          │
           diode mirror        R_drop from VCC   └── R_B from QF ◄── bias ◄── IREF, TRIM[3:0], VBIAS
                 ▲
                 └──────────── IDRV ◄── 17 x R_drop from VCC

The driver runs four Nx = 6 npn13G2 cells in common emitter with 150 ohm emitter
resistors, mirrored from IDRV. The interstage tunes the driver's collector with L_is
and feeds the output bases through C_is. Each output cell is an Nx = 4 common-emitter
device with a 25 ohm ballast under an Nx = 4 common-base device. The output match
presents about 21 ohm to the collectors, which sets the load line. The inductors are
lumped models with a Q of 10 at 2.45 and at 5.4 GHz and lie outside the drawn core.
With BAND at 1, one switch in the input match and one in the output match retune
their networks to the 5.4 GHz band (see The 5.4 GHz band).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Use
   * - RFIN
     - input
     - AC, 50 ohm
     - RF input, DC-blocked by C_in
   * - RFOUT
     - output
     - AC
     - RF output, DC-grounded by L_out. See Output impedance.
   * - VCC
     - supply
     - 1.9 to 2.1 V
     - driver feed, emitter follower, cascode base network
   * - VCCPA
     - supply
     - same rail as VCC
     - output choke only, so that trim reads the output current alone
   * - VBIAS
     - supply
     - 2.7 to 3.3 V
     - trim mirror and diode stack
   * - IREF
     - input
     - about VBIAS minus 1 V
     - 120 uA sunk by the test system from a PMOS diode
   * - TRIM0 to TRIM3
     - input
     - 0 V or VBIAS, static
     - trim code, TRIM3 the most significant bit. An open pin reads 0.
   * - EN
     - input
     - 0 V or VBIAS, edges down to 10 ns
     - 1 runs the macro, 0 puts it to sleep. An open pin reads 0, so an
       unconnected macro sleeps.
   * - BAND
     - input
     - 0 V or VBIAS, changed only while EN is 0
     - 0 selects 2.4 to 2.5 GHz, 1 selects 5.3 to 5.5 GHz. An open pin reads 0.
   * - GND
     - ground
     -
     - one ground for RF and DC

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Frequency
     - 2.4 to 2.5 GHz with BAND at 0, 5.3 to 5.5 GHz with BAND at 1
   * - VCC and VCCPA
     - 1.9 to 2.1 V
   * - VBIAS
     - 2.7 to 3.3 V
   * - IREF
     - 120 uA
   * - Temperature
     - 0 to 70 C
   * - Source and load
     - 50 ohm
   * - Ground return of the RF source
     - the macro's ground (see Ground return)
   * - EN held at 0 before it rises again
     - at least 0.3 us
   * - EN held at 0 before VBIAS leaves its range
     - at least 1 us

The sign-off corners combine these ranges as follows. Each corner runs at the code
that trim picks there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Passives and HBT
     - VCC
     - VBIAS
     - Temperature
   * - typical
     - tt
     - typical
     - 2.0 V
     - 3.0 V
     - 27 C
   * - slow_cold
     - ss
     - wcs
     - 1.9 V
     - 2.7 V
     - 0 C
   * - slow_hot
     - ss
     - wcs
     - 1.9 V
     - 2.7 V
     - 70 C
   * - fast_cold
     - ff
     - bcs
     - 2.1 V
     - 3.3 V
     - 0 C
   * - fast_hot
     - ff
     - bcs
     - 2.1 V
     - 3.3 V
     - 70 C

Results
-------

The generated tables of this datasheet (Results, Trim and the AM-AM model's
parameters) and every other figure of this guide come from one ``.ci/run`` of commit
5826266 on a clean clone, unless a section names another run. The output core in
that run is extracted from its layout, with its parallel MOS fingers merged, and the
other blocks are at schematic.

.. begin generated results_table

.. Generated by lahar/results.py with 'python3 -m lahar.results /tmp/ci6/build/signoff/lahar_drive/spec build/datasheet/results_table.rst' from signoff's table.md. Do not edit by hand.
.. Run folder /tmp/ci6/build/signoff/lahar_drive/spec, from a whole signoff run, with output_core extracted from its layout and the other blocks at schematic.

The rows, limits, worst figures, corners and verdicts are signoff's own, from the table that it
writes. The margin is the distance from the worst figure to the nearest limit, in the row's unit,
and is negative where the row is missed.

Every figure comes from a whole signoff run, with output_core extracted from its layout and the
other blocks at schematic.

=============================================================================================================================== =========================== ============= ================================= ======= ==================
Row                                                                                                                             Limit                       Worst         Corner                            Margin  Verdict
=============================================================================================================================== =========================== ============= ================================= ======= ==================
Transient gain of the whole chain at 2.45 GHz, small signal, trimmed                                                            at least 14                 18.87 dB      typical                           +4.87   met
Transient gain of the whole chain at 2.45 GHz, small signal, trimmed                                                            at least 14                 17.799 dB     slow_hot                          +3.8    met
S21 at 2.45 GHz                                                                                                                 at least 14                 17.779 dB     slow_hot                          +3.78   met
Output 1 dB compression point at 2.45 GHz                                                                                       at least 5                  8.0809 dBm    slow_hot                          +3.08   met
Highest collector-emitter voltage of any npn13G2 at compression                                                                 at most 1.6                 1.5347 V      fast_cold                         +0.0653 met
S11, worst from 2.4 to 2.5 GHz                                                                                                  at most -10                 -19.386 dB    slow_hot                          +9.39   met
Rollett K, lowest from 0.1 to 10 GHz                                                                                            at least 1                  22.248        slow_cold                         +21.2   met
Magnitude of delta, highest from 0.1 to 10 GHz                                                                                  at most 1                   0.88047       slow_hot                          +0.12   met
DC power of both rails, no RF                                                                                                   at most 130                 67.485 mW     typical                           +62.5   met
Output quiescent current after trim                                                                                             at least 22.8, at most 25.2 24.489 mA     fast_cold                         +0.711  met
Output quiescent current after trim, 20 mismatch samples at 27 C                                                                at least 22.8, at most 25.2 24.475 mA     typical sample 19                 +0.725  met
Quiescent current drift from its 27 C value over 0 to 70 C, at a fixed code                                                     at most 8                   0.87407 %     fast_cold                         +7.13   met
AM-AM model OP1dB against the transistors, magnitude of the difference                                                          at most 1                   0.91346 dB    slow_hot                          +0.0865 met
Output quiescent current at the mid code, before trim                                                                           no limit                    23.879 mA     typical                           none    measured (stretch)
Relative spread of the untrimmed quiescent current, 20 mismatch samples                                                         no limit                    0.032656      typical, sigma/mean of 20 samples none    measured (stretch)
Power-added efficiency at OP1dB                                                                                                 at least 6                  10.634 %      typical                           +4.63   met (stretch)
Output third-order intercept, two tones 24.5 MHz apart                                                                          at least 14                 19.32 dBm     typical                           +5.32   met (stretch)
The macro's own current from every pin with EN at 0, IREF on (less IREF) and off, BAND at 0 and 1, TRIM at code 15, the highest at most 1                   0.015527 uA   fast_hot                          +0.984  met
From EN rising to the output quiescent current within 1 % of its final value, IREF running                                      at most 1                   0.45088 us    fast_hot                          +0.549  met
Highest collector-emitter voltage of any npn13G2 carrying at least 10 uA while EN falls and rises under a -5 dBm tone           at most 1.6                 1.5403 V      slow_cold                         +0.0597 met
S21 at 2.45 GHz with EN at 0                                                                                                    at most -25                 -70.818 dB    slow_hot                          +45.8   met
Transient gain of the whole chain at 5.4 GHz, small signal, trimmed                                                             at least 14                 15.161 dB     fast_hot                          +1.16   met
S21 at 5.4 GHz                                                                                                                  at least 14                 15.038 dB     fast_hot                          +1.04   met
S11, worst from 5.3 to 5.5 GHz                                                                                                  at most -10                 -19.576 dB    slow_hot                          +9.58   met
Rollett K in the 5.4 GHz mode, lowest from 0.1 to 10 GHz                                                                        at least 1                  39.54         fast_cold                         +38.5   met
Magnitude of delta in the 5.4 GHz mode, highest from 0.1 to 10 GHz                                                              at most 1                   0.88742       slow_cold                         +0.113  met
S21 at 5.4 GHz with EN at 0                                                                                                     at most -25                 -57.997 dB    slow_hot                          +33     met
Output 1 dB compression point at 5.4 GHz                                                                                        at least 5                  6.2012 dBm    fast_hot                          +1.2    met
Highest collector-emitter voltage of any npn13G2 at compression at 5.4 GHz                                                      at most 1.6                 1.4344 V      slow_cold                         +0.166  met
AM-AM model OP1dB against the transistors at 5.4 GHz, magnitude of the difference                                               at most 1                   1.9985 dB     slow_hot                          -0.998  missed
Power-added efficiency at OP1dB at 5.4 GHz                                                                                      at least 6                  6.8319 %      typical                           +0.832  met (stretch)
Output third-order intercept at 5.4 GHz, two tones 24.5 MHz apart                                                               at least 14                 17.505 dBm    typical                           +3.5    met (stretch)
Output current after either rail order, from its trimmed value                                                                  at most 1                   0.090048 %    fast_hot                          +0.91   met
Output current with IREF missing                                                                                                at most 0.5                 1.0601e-05 mA slow_hot                          +0.5    met
Output current with the TRIM pins open, from its value at code 0                                                                at most 1                   0.048973 %    slow_cold                         +0.951  met
Output with no input after start-up, peak                                                                                       at most -60                 -107.15 dBm   fast_cold                         +47.2   met
Highest gate voltage of the band switches with the BAND pin open, after start-up                                                at most 0.1                 4.1229e-08 V  fast_hot                          +0.1    met
Current pushed back into the main rail while VBIAS is up first                                                                  at most 2                   0.018701 mA   slow_cold                         +1.98   met
Output current while VCC is up and VBIAS is still down                                                                          at most 0.5                 0.034651 mA   typical                           +0.465  met
Output current with both rails up and EN at 0                                                                                   at most 1                   0.0096373 uA  slow_hot                          +0.99   met
Output current with both rails up and EN left open                                                                              at most 1                   0.0096095 uA  slow_hot                          +0.99   met
Peak output current above its final value while waking without RF, after a short sleep or a power-up asleep                     at most 10                  4.2982 %      slow_cold                         +5.7    met
Edwards-Sinsky mu, lowest from 0.1 to 30 GHz, fixture as it is                                                                  at least 1                  1.0188        slow_hot                          +0.0188 met
Edwards-Sinsky mu, lowest from 0.1 to 30 GHz, with the estimated inductance of the macro's ground return                        at least 1                  1.0783        fast_cold                         +0.0783 met
Edwards-Sinsky mu in the 5.4 GHz mode, lowest from 0.1 to 30 GHz, fixture as it is                                              at least 1                  1.0376        fast_cold                         +0.0376 met
Edwards-Sinsky mu in the 5.4 GHz mode, lowest from 0.1 to 30 GHz, with the estimated inductance of the macro's ground return    at least 1                  1.0832        fast_cold                         +0.0832 met
Highest voltage across any pair of a band switch's terminals up to compression at 2.45 GHz, switches off                        at most 3.3                 2.3721 V      fast_cold                         +0.928  met
Highest voltage across any pair of a band switch's terminals up to compression at 5.4 GHz, switches on                          at most 3.3                 3.2381 V      fast_cold                         +0.0619 met
Lowest drain-body or source-body voltage of a band switch up to compression at 2.45 GHz, switches off                           at least -0.1               0 V           typical                           +0.1    met
Lowest drain-body or source-body voltage of a band switch up to compression at 5.4 GHz, switches on                             at least -0.1               -0.077517 V   fast_hot                          +0.0225 met
AM-AM model OP1dB against the transistors at 2.45 GHz, magnitude of the difference, held tighter than the specification's 1 dB  at most 0.5                 0.91346 dB    slow_hot                          -0.413  missed
Driver collector-emitter voltage at idle, trimmed                                                                               at least 1, at most 1.2     1.0474 V      slow_hot                          +0.0474 met
Driver current at idle, which follows VCC and the rppd corner                                                                   at least 3.8, at most 6.2   6.0389 mA     fast_hot                          +0.161  met
=============================================================================================================================== =========================== ============= ================================= ======= ==================

.. end generated results_table

Output impedance
----------------

The output is a load line, not a conjugate match. The output match turns the 50 ohm
load into about 21 ohm at the collectors, which keeps the collector swing inside the
npn13G2's voltage limit at the 1 dB point. Seen from RFOUT, the macro is therefore
far from 50 ohm. The sparam bench of the same run gives these figures at 2.45 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - S22
     - Impedance at RFOUT
     - Load line at the collectors
   * - typical
     - -1.76 dB
     - 9.7 + j47.4 ohm
     - 21.44 ohm
   * - slow_cold
     - -1.74 dB
     - 9.8 + j48.3 ohm
     - 21.65 ohm
   * - slow_hot
     - -1.72 dB
     - 9.6 + j48.3 ohm
     - 21.65 ohm
   * - fast_cold
     - -1.83 dB
     - 9.9 + j46.7 ohm
     - 21.76 ohm
   * - fast_hot
     - -1.78 dB
     - 9.7 + j46.7 ohm
     - 21.75 ohm

The load line is the parallel resistance that the output match, loaded by 50 ohm,
presents at the collectors, from the model bench's AC run of the output match
(schematic), with the band switch open. Do not match RFOUT conjugately. The next stage must present 50 ohm.

Trim
----

The trim procedure reads the VCCPA current with no RF at codes 4 and 11, fits a line,
and reads the code nearest 24 mA on it. Where that reading lies more than half a
fitted step from 24 mA, it reads the next code toward 24 mA and keeps the better of
the two. A part whose best code still misses 24 mA by more than 5 % is reported as
out of range. You drive TRIM0 to TRIM3 statically, at 0 V or VBIAS.

.. begin generated trim_table

.. Generated by lahar/trimtable.py with 'python3 -m lahar.trimtable /tmp/ci6/build/signoff/lahar_drive/spec build/datasheet/trim_table.rst'. Do not edit by hand.
.. Run folder /tmp/ci6/build/signoff/lahar_drive/spec, from a whole signoff run, with output_core extracted from its layout and the other blocks at schematic.

The table gives the output stage's quiescent current, read at the VCCPA pin with no RF, at every
trim code and corner. The quiescent testbench steps TRIM through codes 0 to 15 in one transient,
holding each code for 150 ns, and each figure is the mean over the last 50 ns of its step, after the
current has settled. The trim procedure reads the codes that it needs from that record, and the code
that it picks at each corner is in bold. It aims at 24 mA, and a trimmed current more than 5 % away
is marked out of range.

Every figure comes from a whole signoff run, with output_core extracted from its layout and the
other blocks at schematic, in ``/tmp/ci6/build/signoff/lahar_drive/spec``.

.. table:: Output quiescent current in mA

   ============ ========= ========= ========= ========= =========
   Code         typical   slow_cold slow_hot  fast_cold fast_hot
   ============ ========= ========= ========= ========= =========
   0            16.30     15.95     15.92     16.64     16.93
   1            17.27     16.88     16.85     17.63     17.93
   2            18.21     17.80     17.77     18.61     18.91
   3            19.17     18.73     18.69     19.59     19.90
   4            20.10     19.65     19.60     20.56     20.87
   5            21.06     20.58     20.53     21.55     21.87
   6            22.00     21.50     21.44     22.52     22.83
   7            22.95     22.42     22.36     23.50     **23.82**
   8            **23.88** 23.33     23.26     **24.46** 24.77
   9            24.84     **24.26** **24.19** 25.45     25.77
   10           25.77     25.17     25.10     26.41     26.73
   11           26.72     26.09     26.01     27.39     27.71
   12           27.64     27.00     26.91     28.34     28.65
   13           28.59     27.92     27.83     29.32     29.64
   14           29.52     28.83     28.73     30.27     30.59
   15           30.46     29.75     29.65     31.25     31.56
   Picked code  8         9         9         8         7
   Trimmed (mA) 23.88     24.26     24.19     24.46     23.82
   ============ ========= ========= ========= ========= =========

Before trim, at the mid code 8, the current lies between 23.26 mA (slow_hot) and 24.77 mA (fast_hot)
over the corners, a spread of 1.51 mA or 6.3 % of 24 mA.

.. end generated trim_table

.. image:: figures/trim.png
   :alt: Output quiescent current against trim code at typical

Curves
------

The plots come from the typical corner's records of the same run, drawn by
``doc/plots.py`` (``make plots``).

.. image:: figures/sparameters.png
   :alt: S-parameters and Rollett K at typical

.. image:: figures/compression.png
   :alt: Output power, gain and PAE against input power at typical

The 5.4 GHz band
----------------

BAND at VBIAS moves the macro to 5.3 to 5.5 GHz. Change BAND only while EN is 0. An
open BAND reads 0, and a BAND held at VBIAS draws nothing in sleep, because EN gates
its pull-down.

The input and output networks each split their series capacitor into C_a and a
branch of C_b, L_b and C_c, and one grounded sg13_hv NMOS switch per network closes
the branch's middle node to ground at 5.4 GHz. C_b then shunts one side of the arm
and L_b the other, so both arms of the match change. The switches are open at
2.45 GHz and in sleep, and their gates are driven to 0.96 of VBIAS. The interstage is
the same in both bands.

.. list-table::
   :header-rows: 1

   * - Switch
     - Size
     - On resistance, slow_hot, VBIAS 2.7 V
     - Off capacitance
   * - input match
     - 100/0.45 um
     - about 20 ohm
     - about 0.05 pF
   * - output match
     - 400/0.45 um
     - about 5 ohm
     - about 0.19 pF

The S-parameter and compression curves of the band come from the same run as the
2.45 GHz curves, at typical.

.. image:: figures/sparameters_5g4.png
   :alt: S-parameters and Rollett K at typical with BAND at 1

.. image:: figures/compression_5g4.png
   :alt: Output power, gain and PAE against input power at 5.4 GHz at typical

The output match presents a load line of 13.9 to 21.3 ohm at 5.4 GHz over the corners
(model_5g4 bench), against 21.4 to 21.8 ohm at 2.45 GHz.

Ground return
~~~~~~~~~~~~~

The sparam benches give the largest inductance in series with the macro's ground
that keeps mu above 1 from 0.1 to 30 GHz, at the worst corner.

.. list-table::
   :header-rows: 1

   * - Band
     - RF source returned to the macro's ground
     - RF source returned to the board
   * - 2.45 GHz
     - 0.43 nH (fast_cold)
     - 17 pH (fast_cold)
   * - 5.4 GHz
     - 0.43 nH (fast_cold)
     - 18 pH (fast_cold)

Drive RFIN from a source returned to the macro's own ground, as the transmitter on
the same die is. A source returned to the board shares the ground return with the
output current, so the return must then stay under a few tens of pH.

AM-AM model
-----------

``model/lahar_amam.va`` is a memoryless AM-AM model of the whole macro in Verilog-A,
which OpenVAF compiles (``make model`` writes ``build/model/lahar_amam.osdi``). Use
it where a record is too long for the transistors, for example a whole packet. Its
input port presents 50 ohm, and its output port drives a current into your load. The
collector current is the small-signal transconductance times the input voltage,
clipped softly at zero and at twice the quiescent current, and the collector is held
off the knee across the load-line resistance. The power in the load line reaches the
output port.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Source
   * - gain_db
     - small-signal transducer gain of the whole chain, in dB
     - a -40 dBm tone through the chain, trimmed
   * - iq
     - quiescent current of the output stage, in A
     - the trim reading at the picked code
   * - knee
     - collector voltage under which the stage cannot carry its peak current, in V
     - a DC sweep of one output cell at twice iq over sixteen, where its current
       has fallen by a tenth
   * - load
     - load-line resistance at the collectors, in ohm
     - the parallel resistance that the output match presents at the band centre,
       with BAND at the band's level
   * - supply (terminal)
     - the collectors' idle voltage, in V
     - VCCPA

The model bench takes all four parameters from these block simulations at its own
corner, never from a compression figure, and then sweeps the model and the
transistors from the same source into the same load. The row model_op1db_error holds
their OP1dB within 1 dB at every corner at 2.45 GHz. The same bench with BAND at 1,
model_5g4, takes the gain and the load line at 5.4 GHz. From the same AC run as the
load line it also prints the output match's efficiency, the share of the
collectors' power that reaches RFOUT, which the model does not carry (see Known
limits).

.. begin generated model_table

.. Generated by lahar/results.py with 'python3 -m lahar.results /tmp/ci6/build/signoff/lahar_drive/spec build/datasheet/results_table.rst' from the model bench's logs. Do not edit by hand.
.. Run folder /tmp/ci6/build/signoff/lahar_drive/spec, from a whole signoff run, with output_core extracted from its layout and the other blocks at schematic.

The model's parameters and both OP1dB figures come from the model bench in a whole signoff run, with
output_core extracted from its layout and the other blocks at schematic.

========= ========= ======= ======== ========== ========== ================= ====================== ==========
Corner    Gain (dB) Iq (mA) Knee (V) Load (ohm) Efficiency Model OP1dB (dBm) Transistor OP1dB (dBm) Error (dB)
========= ========= ======= ======== ========== ========== ================= ====================== ==========
typical   18.87     23.88   1.095    21.44      0.8664     8.844             8.989                  0.1454
slow_cold 18.87     24.26   0.9887   21.65      0.8654     9.02              8.672                  0.3478
slow_hot  17.8      24.19   1.042    21.65      0.8655     8.994             8.081                  0.9135
fast_cold 19.71     24.46   1.162    21.76      0.867      9.112             9.808                  0.6961
fast_hot  18.55     23.82   1.214    21.75      0.8671     8.881             9.337                  0.4558
========= ========= ======= ======== ========== ========== ================= ====================== ==========

.. end generated model_table

.. begin generated model_table_5g4

.. Generated by lahar/results.py with 'python3 -m lahar.results /tmp/ci6/build/signoff/lahar_drive/spec build/datasheet/results_table.rst' from the model_5g4 bench's logs. Do not edit by hand.
.. Run folder /tmp/ci6/build/signoff/lahar_drive/spec, from a whole signoff run, with output_core extracted from its layout and the other blocks at schematic.

The model's parameters and both OP1dB figures come from the model_5g4 bench in a whole signoff run,
with output_core extracted from its layout and the other blocks at schematic.

========= ========= ======= ======== ========== ========== ================= ====================== ==========
Corner    Gain (dB) Iq (mA) Knee (V) Load (ohm) Efficiency Model OP1dB (dBm) Transistor OP1dB (dBm) Error (dB)
========= ========= ======= ======== ========== ========== ================= ====================== ==========
typical   16.73     23.88   1.095    17.72      0.6765     8.011             7.085                  0.9258
slow_cold 17.25     24.26   0.9887   21.13      0.7363     8.915             7.521                  1.394
slow_hot  16.07     24.19   1.042    21.26      0.7339     8.915             6.916                  1.999
fast_cold 16.42     24.46   1.162    13.92      0.5811     7.171             6.517                  0.654
fast_hot  15.16     23.82   1.214    14.16      0.5769     7.016             6.201                  0.8153
========= ========= ======= ======== ========== ========== ================= ====================== ==========

.. end generated model_table_5g4

.. image:: figures/model.png
   :alt: Output power of the model against the transistors at typical

To use the model, compile it, load ``build/model/lahar_amam.osdi`` in your
``.spiceinit`` (``osdi`` line), and give it the parameters of your corner and band from the
tables above, for example at typical at 2.45 GHz::

  .model lahar lahar_amam gain_db=18.87 iq=23.88m knee=1.095 load=21.44
  nlahar rfin rfout vccpa lahar

``make linearity`` sweeps the model's AM-AM curve at every corner from -40 to
+5 dBm in 0.25 dB steps, with the parameters that the model bench took in the last
whole run at 2.45 GHz. The model's OP1dB there is +8.85 to +9.11 dBm, within 0.03 dB
of its closed form.

.. image:: figures/linearity.png
   :alt: Gain of the AM-AM model against input power at every corner

Layout and area
---------------

The output array and its bias form one drawn core, output_core, which
``layout/output_core.py`` draws with the kit's PCells. In the ``.ci/run`` of 5826266,
``signoff run signoff/output_core.toml`` found that the core passed the kit's KLayout DRC
deck with no violation and matched its schematic in LVS (315 devices and 13 ports),
and its trimmed current held at every corner (23.82 to 24.46 mA). The 5.4 GHz band
did not change the core. Its area is
124,430 um2 (412.7 x 301.5 um), as signoff's LVS gives it. The inductors lie outside
the core, and the input match, driver and interstage are not drawn.

In the ``.ci/run`` of d6721fe, the core with the trim mirror's substrate tie column
again passed DRC and LVS (315 devices and 13 ports) with the same area, and
``make latchup`` found every part of its N+ Activ outside NWell within LU.b's reach
of a substrate tie. The figures of the other sections still come from the run of 5826266,
before the tie column. In the run of d6721fe the worst figure of each row differs
from that of 5826266 by less than 0.6 %, and every row keeps its verdict.

.. image:: figures/output_core.png
   :alt: Layout of the output core

Start-up
--------

The macro needs no power-up sequence. The powerup bench of the same run gives these
figures, which are in the Results table. After either rail order the output current
settles within 1 % of its trimmed value. While VCC is up and VBIAS is still down the
output stage stays off, and with VBIAS up first the main rail takes back under
1 uA. With IREF missing the output
stage stays off, and with the TRIM pins open the part runs at code 0. With no input
the output stays under -60 dBm after a supply step.

Sleep and wake-up
-----------------

EN at VBIAS runs the macro, and EN at 0 V puts it to sleep. An open EN reads 0. In
sleep every current that the macro sets is off, and the trim mirror's gate line
stays at its operating point while IREF flows, so you may keep the reference running.

Both edges are sequenced so that no npn13G2 conducts while its collector is up and
its base or emitter is not yet at its operating level. When EN rises, the stack comes
up with the follower's collector still held low, and the driver's supply rises to
about 0.8 V, below the driver's turn-on. Some 150 to 200 ns after the edge the
follower's collector switch closes and the output stage comes up to its trimmed
current. The driver's supply then rises the rest of the way, so the driver's gain
comes last. When EN falls, the driver's supply goes down first, the output stage
ramps down next, and the follower's collector is cut last. The levels and times in
this paragraph come from scratch runs of the whole chain on the schematic at code 8.

Hold EN at 0 for at least 0.3 us before it rises again, and take EN to 0 at least
1 us before VBIAS leaves its range (see Operating conditions). A shorter EN pulse
makes the output current overshoot by up to 21 % for some nanoseconds, and with EN
following a falling VBIAS the follower can conduct above 1.6 V (scratch runs on the
schematic, design review findings O1 and O2).

The table gives the figures of the sleep, powerdown and sparam benches of the whole
run of commit 5826266, with the output core extracted. The sleep current is the
highest of IREF on (less IREF) or off and BAND at 0 or 1, at TRIM code 15, from every pin. The
wake time runs from EN crossing half of VBIAS to the output current within 1 % of
its final value, the longer of a wake-up after a short sleep and one after a power-up
asleep, and the overshoot is the peak output current above its final value. The Vce
in sleep is the highest of any npn13G2, reached by the output array's lower devices,
whose bases are held at their emitters' level through R_B and the 20 kohm feed
pull-down. The mode-change Vce is the highest Vce of any npn13G2 carrying at least
10 uA while EN falls or rises under a -5 dBm tone that starts 20 ns before the edge.
The tone is at 2.45 GHz, with BAND at 0. At four corners the mode-change Vce is
reached by the upper cascode devices in the tone's steady state, before the turn-off
starts or as the wake-up ends. At fast_hot it is reached by the output array's lower
devices during the change, 135 ns after EN starts to fall (1.476 V) and 158 ns after
it starts to rise (1.515 V), as the array's current goes and comes while their
collectors are still high.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sleep current
     - Wake time
     - Overshoot
     - Isolation, 2.45 GHz
     - Isolation, 5.4 GHz
     - Vce in sleep
     - Mode-change Vce, fall and rise
   * - typical
     - 0.0064 uA
     - 0.433 us
     - 4.2 %
     - -72.8 dB
     - -58.5 dB
     - 1.59 V
     - 1.470 V, 1.456 V
   * - slow_cold
     - 0.0065 uA
     - 0.413 us
     - 4.3 %
     - -71.1 dB
     - -58.2 dB
     - 1.42 V
     - 1.540 V, 1.525 V
   * - slow_hot
     - 0.0074 uA
     - 0.433 us
     - 3.5 %
     - -70.8 dB
     - -58.0 dB
     - 1.57 V
     - 1.384 V, 1.368 V
   * - fast_cold
     - 0.0054 uA
     - 0.419 us
     - 4.1 %
     - -74.8 dB
     - -59.5 dB
     - 1.64 V
     - 1.508 V, 1.495 V
   * - fast_hot
     - 0.0155 uA
     - 0.451 us
     - 3.5 %
     - -74.6 dB
     - -59.3 dB
     - 1.80 V
     - 1.476 V, 1.515 V

Each limit is met at every corner: sleep current at most 1 uA, wake time at most
1 us, isolation at most -25 dB, and a Vce of at most 1.6 V for every conducting
npn13G2 while EN falls and rises under a -5 dBm tone.

.. image:: figures/wakeup.png
   :alt: Output current after EN rises, at typical and the slowest corner

Known limits
------------

The stability sweep stops at 30 GHz, where mu is still falling. A scratch run of the
sparam bench with its top moved to 100 GHz (``HIGHEST = 1e11`` in
``lahar/benches/sparam.py``, then ``signoff sim signoff/lahar_drive.toml sparam
--corner typical,fast_cold``, on the core as first redrawn for sleep) gave a lowest mu
of 1.0017 at typical and 1.0013 at fast_cold, both at 100 GHz, and it never crossed
1. With lumped inductors and a capacitance-only extraction the ports turn reactive
there, so treat these figures as an estimate.


The upper cascode devices reach their knee at the 1 dB point. Their lowest
collector-emitter voltage there is 0.119 to 0.199 V in the steady state and 0.085 to
0.146 V at the onset of the tone over the five corners at 2.45 GHz, and 0.177 to
0.247 V and 0.110 to 0.214 V at 5.4 GHz (compression benches of the same run). This is under the 0.4 to 2.0 V valid range that the header of the kit's
npn13G2 card gives, so OP1dB rests on the card outside that range. Three design attempts lifted the trough at a cost in OP1dB and efficiency
and were not kept (see the design notes, "Upper devices at the 1 dB point, three
attempts"). The case is listed in ``signoff/pending``.

The AM-AM model leaves out the output match's loss and the rise of the output
stage's average current under drive. The transistors compress at nearly the same
input power at every corner in both bands, so their OP1dB follows the chain's gain,
which spreads with the HBT process. The model's four figures do not carry that
spread, so its OP1dB stays nearly still over the corners. Its error reaches
0.91 dB at slow_hot at 2.45 GHz, within the 1 dB row, and 2.00 dB at slow_hot at 5.4 GHz, which
misses the row there. Carrying the match's loss, or a mean current that rises as the
bottom of the swing clips, moved every corner alike and missed the 1 dB row at
2.45 GHz (see the design notes, "AM-AM model at both bands, three attempts"). Use
the model at 5.4 GHz only with that error in mind. The model is memoryless, so it
gives no AM-PM conversion, no memory effects and no harmonics that you can rely on.

The stability figures come from a capacitance-only extraction with lumped
inductors, and leave out the inductance of the core's own wiring. mu has little
margin near 30 GHz (1.019 at slow_hot). Drive RFIN from the macro's own ground, as the transmitter on the
same die does (see Ground return).

The crossings of process, passives, supply, bias rail and temperature beyond the
five corners were run on the schematics, not on the extracted core. The hbt corner
moved together with res and cap there, so the HBTs were not crossed against the
passives. At those crossings with every inductor 10 % under its value and the
passives at bcs, the 5.4 GHz band misses its S21 and OP1dB rows (12.6 dB and
+3.50 dBm at worst). The 5.4 GHz band also fails its S21 and OP1dB rows where slow
HBTs (hbt wcs) meet fast passives (res and cap bcs), with every inductor at its
value, so holding the band's inductors closer than 10 % does not keep the band
within its rows.
