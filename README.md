# LAHAR-DRIVE

LAHAR-DRIVE is a 2.45 GHz class-A driver amplifier hard macro on IHP SG13G2 for a
wearable medical patch radio. A common-emitter driver feeds a sixteen-cell cascode
output stage, and both run from the 1.9 to 2.1 V main supply. The output stage runs
backed off, with a quiescent current that is trimmed in production. A diode-stack
mirror sets that current, so that it holds over temperature, and a 4-bit PMOS mirror
on a separate 2.7 to 3.3 V bias rail trims it from 70 to 130 % of nominal in 4 %
steps. A static pin, BAND, moves the macro to a second band from 5.3 to 5.5 GHz, and
EN puts it to sleep.

```
        input_match         driver            interstage          output_core            output_match
RFIN ── C_in ──┬── 4 x npn13G2 CE ──┬── C_is ──┬── 16 cascode cells ──┬── C_out ──┬── RFOUT
               L_in, R_in           L_is       │   + diode-stack bias  L_ch        L_out
               │                    │          │   + trim mirror       │           │
            VBD (bypassed)      VCD (bypassed) │                     VCCPA        GND
               ▲                    ▲          │
         diode mirror        R_drop            └── R_B from QF ◄── bias ◄── IREF, TRIM[3:0], EN, VBIAS
               ▲                    ▲
               └──────────── IDRV ◄─┴─ 17 x R_drop ◄── sleep switch ◄── VCC
```

## Results

The user guide, with pins, operating conditions, every row with its margin, the
trim table, the AM-AM model and the curves, is the datasheet, `doc/datasheet.rst`.

Every figure below comes from one `.ci/run` of commit 5826266 on a clean clone with an
empty HOME, which runs `make check`, with the output core extracted from its layout
(capacitance only) and the input match, driver, interstage and output match at
schematic. signoff's own table marks these rows "on the schematic", because four of
the five blocks stay at schematic. The netlist that it simulates for output_core is
the one that Magic extracted, with its parallel MOS fingers merged
(`build/extracted/output_core_merged.spice`, see Layout). Each bench trims first at
its own corner and sample. The worst value over the five corners is given, with the
corner where it lies and its margin to the limit. Rows of the 5.4 GHz band end in
_5g4. That run ended in `SIGNOFF OPEN` on `signoff/lahar_drive.toml`, where every
failing item is on the list in `signoff/pending`, and in `SIGNOFF PASS` on
`signoff/output_core.toml`.

| Row | Limit | Worst | Where | Margin | Status |
|---|---|---|---|---|---|
| function_typical, gain of a -40 dBm tone at 2.45 GHz | at least 14 dB | 18.87 dB | typical | +4.87 dB | met |
| function, the same at every corner | at least 14 dB | 17.8 dB | slow_hot | +3.8 dB | met |
| s21 at 2.45 GHz | at least 14 dB | 17.78 dB | slow_hot | +3.78 dB | met |
| op1db at 2.45 GHz | at least 5 dBm | 8.081 dBm | slow_hot | +3.08 dBm | met |
| vce_max, every npn13G2 up to compression | at most 1.6 V | 1.535 V | fast_cold | +0.0653 V | met |
| s11 from 2.4 to 2.5 GHz | at most -10 dB | -19.39 dB | slow_hot | +9.39 dB | met |
| rollett_k from 0.1 to 10 GHz | at least 1 | 22.25 | slow_cold | +21.2 | met |
| rollett_delta from 0.1 to 10 GHz | at most 1 | 0.8805 | slow_hot | +0.12 | met |
| dc_power, no RF | at most 130 mW | 67.48 mW | typical | +62.5 mW | met |
| iq_trimmed | at least 22.8, at most 25.2 mA | 23.83 to 24.49 mA | fast_cold | +0.711 mA | met |
| iq_trimmed_mismatch, 20 samples | at least 22.8, at most 25.2 mA | 23.56 to 24.48 mA | typical sample 19 | +0.725 mA | met |
| iq_drift, 0 to 70 C at a fixed code | at most 8 % | 0.8741 % | fast_cold | +7.13 % | met |
| model_op1db_error at 2.45 GHz | at most 1 dB | 0.9135 dB | slow_hot | +0.0865 dB | met |
| iq_untrimmed, code 8 | reported | 23.26 to 24.77 mA | typical |  | measured |
| iq_untrimmed_spread | reported | 0.03266 | typical, sigma/mean of 20 samples |  | measured |
| pae at OP1dB, 2.45 GHz (stretch) | at least 6 % | 10.63 % | typical | +4.63 % | met |
| oip3 at 2.45 GHz (stretch) | at least 14 dBm | 19.32 dBm | typical | +5.32 dBm | met |
| sleep_current, every pin with EN at 0, BAND at 0 and 1 | at most 1 uA | 0.01553 uA | fast_hot | +0.984 uA | met |
| wake_time, to within 1 % | at most 1 us | 0.4509 us | fast_hot | +0.549 us | met |
| mode_change_vce, while EN falls and rises under a -5 dBm tone at 2.45 GHz | at most 1.6 V | 1.54 V | slow_cold | +0.0597 V | met |
| sleep_isolation, S21 at 2.45 GHz with EN at 0 | at most -25 dB | -70.82 dB | slow_hot | +45.8 dB | met |
| function_5g4, gain of a -40 dBm tone at 5.4 GHz | at least 14 dB | 15.16 dB | fast_hot | +1.16 dB | met |
| s21_5g4 at 5.4 GHz | at least 14 dB | 15.04 dB | fast_hot | +1.04 dB | met |
| s11_5g4 from 5.3 to 5.5 GHz | at most -10 dB | -19.58 dB | slow_hot | +9.58 dB | met |
| rollett_k_5g4 from 0.1 to 10 GHz | at least 1 | 39.54 | fast_cold | +38.5 | met |
| rollett_delta_5g4 from 0.1 to 10 GHz | at most 1 | 0.8874 | slow_cold | +0.113 | met |
| sleep_isolation_5g4, S21 at 5.4 GHz with EN at 0 | at most -25 dB | -58 dB | slow_hot | +33 dB | met |
| op1db_5g4 at 5.4 GHz | at least 5 dBm | 6.201 dBm | fast_hot | +1.2 dBm | met |
| vce_max_5g4, every npn13G2 up to compression | at most 1.6 V | 1.434 V | slow_cold | +0.166 V | met |
| model_op1db_error_5g4 at 5.4 GHz | at most 1 dB | 1.998 dB | slow_hot | -0.998 dB | missed, in signoff/pending |
| pae_5g4 at OP1dB, 5.4 GHz (stretch) | at least 6 % | 6.832 % | typical | +0.832 % | met |
| oip3_5g4 at 5.4 GHz (stretch) | at least 14 dBm | 17.5 dBm | typical | +3.5 dBm | met |

model_op1db_error_5g4 is missed at two corners and stands in `signoff/pending` with
its three recorded attempts (see The 5.4 GHz band, and `doc/design_notes.rst`).

The drawn core passes the kit's DRC deck with no violation and matches its
schematic in LVS (315 devices and 13 ports), and LVS catches the planted layout fault. Its area is
124,430 um2 (412.7 x 301.5 um), as signoff's lvs gives it. The band did not change
the core. The planted circuit faults are caught too (see Planted faults).

The project adds rows of its own for stability, start-up, the driver's idle point,
the wake-up's overshoot, the band switches' voltages and a tighter hold on the
AM-AM model.

| Row | Limit | Worst | Where | Margin | Status |
|---|---|---|---|---|---|
| powerup_settle, after either rail order | at most 1 % | 0.09005 % | fast_hot | +0.91 % | met |
| powerup_no_iref | at most 0.5 mA | 1.06e-05 mA | slow_hot | +0.5 mA | met |
| powerup_trim_open, against code 0 | at most 1 % | 0.04897 % | slow_cold | +0.951 % | met |
| powerup_idle_output, after a 20 mV VCCPA step | at most -60 dBm | -107.2 dBm | fast_cold | +47.2 dBm | met |
| powerup_band_open, band switches' gates with BAND open | at most 0.1 V | 4.123e-08 V | fast_hot | +0.1 V | met |
| powerup_vcc_reverse, VBIAS up first | at most 2 mA | 0.0187 mA | slow_cold | +1.98 mA | met |
| powerup_unbiased, VCC up and VBIAS down | at most 0.5 mA | 0.03465 mA | typical | +0.465 mA | met |
| powerup_sleep, output current with EN at 0 | at most 1 uA | 0.009637 uA | slow_hot | +0.99 uA | met |
| powerup_enable_open, output current with EN open | at most 1 uA | 0.009609 uA | slow_hot | +0.99 uA | met |
| wake_overshoot, without RF | at most 10 % | 4.298 % | slow_cold | +5.7 % | met |
| mu_30ghz, 0.1 to 30 GHz, ideal ground | at least 1 | 1.019 | slow_hot | +0.0188 | met |
| mu_30ghz_return, 0.1 to 30 GHz, 0.2 nH ground return | at least 1 | 1.078 | fast_cold | +0.0783 | met |
| mu_30ghz_5g4, the same with BAND at 1 | at least 1 | 1.038 | fast_cold | +0.0376 | met |
| mu_30ghz_return_5g4, the same with BAND at 1 | at least 1 | 1.083 | fast_cold | +0.0832 | met |
| switch_voltage, band switches open, up to compression at 2.45 GHz | at most 3.3 V | 2.372 V | fast_cold | +0.928 V | met |
| switch_voltage_5g4, band switches closed, up to compression at 5.4 GHz | at most 3.3 V | 3.238 V | fast_cold | +0.0619 V | met |
| switch_junction, band switches open, at 2.45 GHz | at least -0.1 V | 0 V | typical | +0.1 V | met |
| switch_junction_5g4, band switches closed, at 5.4 GHz | at least -0.1 V | -0.07752 V | fast_hot | +0.0225 V | met |
| model_op1db_error_tight at 2.45 GHz | at most 0.5 dB | 0.9135 dB | slow_hot | -0.413 dB | missed, in signoff/pending |
| driver_idle_vce | at least 1, at most 1.2 V | 1.047 to 1.111 V | slow_hot | +0.0474 V | met |
| driver_current | at least 3.8, at most 6.2 mA | 3.971 to 6.039 mA | fast_hot | +0.161 mA | met |

mu is lowest at the top of its sweep near 29.5 GHz with the ideal ground in both
modes. The same run prints the lowest Vce, which no row limits. In the steady state
the upper cascode devices reach 0.119 to 0.199 V collector-emitter at the 1 dB point at
2.45 GHz (0.085 to 0.146 V at the onset of the tone), which is under the 0.4 to 2.0 V
valid range in the header of the kit's npn13G2 model card, so this case is listed as
open in `signoff/pending`. The highest Vce in the steady state is 1.30 to 1.41 V.

![S-parameters](doc/figures/sparameters.png)
![S-parameters in the 5.4 GHz band](doc/figures/sparameters_5g4.png)
![Compression](doc/figures/compression.png)
![Compression in the 5.4 GHz band](doc/figures/compression_5g4.png)
![Trim line](doc/figures/trim.png)
![AM-AM model against the transistors](doc/figures/model.png)

`doc/plots.py` makes these plots from the typical corner's records of a signoff run
(`make plots` after `make check`), the S-parameter and compression plots once for
each band. The ones here come from the run above. The
compression plot also gives PAE at each point, from the supply currents over the
same last eight cycles as the output power. `make plots` also draws
`doc/figures/model.png`, the AM-AM model's output power against the transistors'
with each one's OP1dB, from the model bench's sweep. It stops with an error where
a record is missing, so until the model bench has run you name the other plots,
for example `python3 doc/plots.py build/signoff/lahar_drive/spec doc/figures sparameters compression trim`.

Four more targets write the datasheet's tables and the model's curves from the same run. Each table's first
lines name the command, the run folder and the netlists that the run simulated.

| Target | Reads | Writes |
|---|---|---|
| `make trim-table` | each corner's `quiescent/CORNER/staircase.log` | `build/datasheet/trim_table.rst`, the current at every code and corner, the code that trim picks, and the spread at code 8 |
| `make results` | signoff's own `table.md` and the model benches' logs | `build/datasheet/results_table.rst`, each row's limit, worst figure, corner, margin and signoff's verdict, and `build/datasheet/model_table.rst` and `model_table_5g4.rst`, the model's parameters and OP1dB at each corner in each band |
| `make datasheet` | the three tables above | the tables spliced into `doc/datasheet.rst` between its marked lines |
| `make linearity` | the model bench's parameters at each corner | `doc/figures/linearity.png`, the model's AM-AM curve at every corner |

A missing corner or a garbled log stops the trim table with an error.

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| RFIN | input | AC, 50 ohm | RF input, DC-blocked by C_in |
| RFOUT | output | AC, 50 ohm | RF output, DC-grounded by L_out |
| VCC | supply | 1.9 to 2.1 V | driver feed, emitter follower, cascode base network |
| VCCPA | supply | same rail as VCC | output choke only, so that trim reads the output current alone |
| VBIAS | supply | 2.7 to 3.3 V | trim mirror and diode stack |
| IREF | input | about VBIAS minus 1 V | 120 uA sunk by the test system from a PMOS diode |
| TRIM0 to TRIM3 | input | 0 V or VBIAS, static | trim code, TRIM3 the most significant bit. An open pin reads 0 |
| EN | input | 0 V or VBIAS, edges down to 10 ns | 1 runs the macro, 0 puts it to sleep. An open pin reads 0, so an unconnected macro sleeps |
| BAND | input | 0 V or VBIAS, changed only while EN is 0 | 0 selects 2.4 to 2.5 GHz, 1 selects 5.3 to 5.5 GHz. An open pin reads 0 |
| GND | ground | | one ground for RF and DC |

## Blocks

Each block is one hand-written SPICE subcircuit in `circuits/`, with the reason for
each size beside the device.

| File | Contents |
|---|---|
| `input_match.spice` | C_in in series at RFIN, split into C_a and a branch that the band switch turns into a shunt capacitor and a second shunt inductor, L_in from the driver base to VBD, R_in across the base, and the BAND pin's pull-down, keeper and gate driver |
| `driver.spice` | four Nx = 6 npn13G2 cells in common emitter with 150 ohm degeneration, and the diode mirror that sets VBD from IDRV |
| `interstage.spice` | L_is to VCD with its damping resistor, R_drop from VCC, and C_is to the output bases |
| `output_array.spice` | sixteen cascode cells of Nx = 4 npn13G2 with 25 ohm ballast, the 625 ohm base feed R_B, and the cascode base network |
| `bias.spice` | the trim mirror with its EN-gated drain switches, the diode stack D1 over D2, the follower QF with its tracking bleed, held sink gate and own collector switch, the sleep switch with its Miller capacitor, the sequencing that orders both EN edges, and the IDRV resistor |
| `output_core.spice` | the output array and its bias, the drawn cell |
| `output_match.spice` | the choke L_ch from VCCPA, C_out in series, split as in the input match, L_out at RFOUT, and the band switch with its hold and gate driver |
| `inductor.spice` | the lumped inductor and the choke, each with a Q of 10 at 2.45 and at 5.4 GHz, the choke with 0.5 ohm DC resistance |
| `lahar_drive.spice` | the top cell, which only wires the blocks |

## Trim

The trim procedure in `lahar/trim.py` reads the VCCPA current at codes 4 and 11,
fits a line, and reads the code nearest 24 mA on it. Where that reading lies more
than half a fitted step from 24 mA, it reads the next code toward 24 mA and keeps
the better of the two. Codes are clamped to 0 to 15. A reading that is missing, not
a number or negative stops the trim with an error, and so does a slope outside 0.5
to 2 times the nominal 0.96 mA step, which is what a dead reference gives. A part
whose best code still misses 24 mA by more than 5 % is reported as out of range.

In simulation, each bench reads every code in one transient with no RF, stepping
TRIM through codes 0 to 15, and the trim procedure reads from that record only the
codes that it asks for.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, OpenVAF, Python 3.11 with
pip, Magic and Netgen, and a Python with the klayout module named by `$PYTHON_EXE`, which
draws the layout. You also need `signoff`, the project's sign-off command, which is a
required tool.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN`
means that every failing item is on the list in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | installs the Python packages, compiles the AM-AM model, runs the unit tests, draws and extracts the core, and runs every bench at the typical corner with its figures printed |
| `make check` | runs what CI runs: the model's compilation, the unit tests, the core's drawing and extraction, the substrate tie check, `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

On a fresh clone of 074fd03 with an empty HOME, `make` took 17.4 minutes of wall time
and 21.1 CPU-minutes, while a crossings campaign shared the machine's cores, and every
row that it printed at typical was met. Its longest bench is powerdown, at about
12 minutes, which the other benches run beside.

`make check` is the test command, and `.ci/run` calls it after installing what it
needs. CI aims at 30 minutes on 8 cores and must stay within 200 CPU-minutes, so that
a 2-core machine still finishes inside CI's 120 minutes.

| Run | Wall time on 8 cores | CPU time | Notes |
|---|---|---|---|
| `.ci/run` of a408634, before sleep | 36.7 min | 244 min | both configurations signed off |
| `.ci/run` of 3960657, with sleep | 54.5 min | 210 min | stopped in the faults check of `signoff/lahar_drive.toml` |
| `.ci/run` of 58ad337, with the core's fingers merged | 17.2 min | 84.0 min | `SIGNOFF OPEN` on `signoff/lahar_drive.toml`, `SIGNOFF PASS` on `signoff/output_core.toml` |
| `.ci/run` of 56abdc0, with the powerdown windows' extension | 13.1 min | 64.9 min | the same verdicts, and the same 160 figures in signoff's `values.csv` |
| `.ci/run` of 94c8411, with the ordered sleep sequencing | 24.1 min | 100.9 min | `SIGNOFF OPEN` on `signoff/lahar_drive.toml`, `SIGNOFF PASS` on `signoff/output_core.toml` |
| `.ci/run` of 0713faa, the same circuits with comments and docs mended | 24.1 min | not recorded | the same verdicts, and every figure in signoff's `values.csv` equal to that of 94c8411. Its wall time comes from file times, since its `time` report was lost |
| `.ci/run` of ab34b3d, with the 5.4 GHz band | 17.6 min | 88.0 min | `SIGNOFF FAIL` on `signoff/lahar_drive.toml`: mode_change_vce missed at slow_cold, the powerup bench stopped on a negative off-state reading, and the load_line fault's patch no longer applied |
| `.ci/run` of 5c9d971, with the band branch retuned | 18.2 min | 97.1 min | `SIGNOFF FAIL` on `signoff/lahar_drive.toml`: switch_junction_5g4 missed at fast_hot (-0.102 V) |
| `.ci/run` of 7a746b7, with the output band switch widened | 17.9 min | 94.1 min | `SIGNOFF OPEN` on `signoff/lahar_drive.toml`, `SIGNOFF PASS` on `signoff/output_core.toml` |
| `.ci/run` of 5826266, with the powerup bench's BAND-open case | 17.4 min | 92.2 min | `SIGNOFF OPEN` on `signoff/lahar_drive.toml`, `SIGNOFF PASS` on `signoff/output_core.toml`, and every figure in signoff's `values.csv` equal to that of 7a746b7 but the new row powerup_band_open |
| `.ci/run` of 032719f, with the crossings report and documents | 18.0 min | 94.0 min | `SIGNOFF OPEN` on `signoff/lahar_drive.toml`, `SIGNOFF PASS` on `signoff/output_core.toml`, and every figure in signoff's `values.csv` equal to that of 5826266 |
| `.ci/run` of 5f3f257, with the band's crossings documented | 32.2 min | 187.5 min | `SIGNOFF OPEN` on `signoff/lahar_drive.toml`, `SIGNOFF PASS` on `signoff/output_core.toml`. The worst figure of each row in the result tables above agrees with that of 5826266 within its last printed digit |
| `.ci/run` of d6721fe, with the trim mirror's substrate tie column | 22.7 min | 116.6 min | `SIGNOFF OPEN` on `signoff/lahar_drive.toml`, `SIGNOFF PASS` on `signoff/output_core.toml` with both of its planted faults caught, and `make latchup` passed. The verdict of each row in the result tables above is unchanged |

The CPU time is the user and system time of `.ci/run` and everything it started. The
figures of this README come from the run of 5826266. In the run of 7a746b7 the rows
of `signoff/lahar_drive.toml` took 15.3 minutes, its faults check 1.9 and
`signoff/output_core.toml` about 1 minute. The powerdown bench is the longest path,
at 11 to 12 minutes a corner, and took about 58 of the run's CPU-minutes. The five
benches of the 5.4 GHz band took about 10.5 CPU-minutes over the five corners, each
under 40 s a corner (times from the benches' file times). At 94 CPU-minutes, a
2-core machine needs roughly 50 minutes. The run of 5f3f257 took twice that CPU time
on a slower machine (2.0 GHz) with no circuit or bench changed, which leaves 12.5 of
the 200 CPU-minutes and misses the 30-minute aim.

The run of d6721fe adds a column of substrate ties to the drawn core, which moves
the extracted core's capacitance a little. Its worst figures agree with the result
tables above within one unit of the last printed digit, except powerup_settle
(0.0898 % at fast_hot), powerup_trim_open (0.04872 % at slow_cold),
powerup_band_open (4.133e-08 V at fast_hot) and model_op1db_error and
model_op1db_error_tight (0.9130 dB at slow_hot). The tables keep the run of
5826266.

The earlier runs above show how
the time grew: a408634 before sleep, 58ad337 after the core's fingers were merged,
94c8411 with the ordered sleep sequencing, which lengthened the powerdown bench.
Expect the time to move by about a quarter between runs on the same machine.
While you work on one bench,
run it alone at one corner, for example
`signoff sim signoff/lahar_drive.toml function --corner typical`.

## Sleep and wake-up

EN at VBIAS runs the macro, and EN at 0 V puts it to sleep. An open EN reads 0, so
an unconnected macro sleeps. In sleep every current that the macro sets is off: the
trim mirror's stack and bleed outputs, IDRV and so the driver, the follower and the
output array. The reference diode stays as IREF leaves it, so you may keep the
reference running or stop it.

The mirrors' bit switches follow the TRIM pins alone, and one enable switch for
each mirror passes the sum of its units on. The gate line of the trim mirror stays
at its operating point while IREF flows, because only the drains are switched. A
PMOS sleep switch of 2000/0.45 um feeds R_drop and the IDRV chain from VCC, and a
PMOS follower switch of 360/0.45 um feeds QF's collectors. A clamp holds each
switched node at ground in sleep, so no npn13G2 holds VCC across it. The output
array's lower devices, which sit near 1.6 to 1.8 V in sleep, keep their bases at
their emitters' level through R_B and the 20 kohm feed pull-down. EN also turns the
TRIM pull-downs off, and a keeper on each TRIM pin holds a pin that reads 0 at 0.

The order of events keeps every npn13G2 off while its collector is up and its base
or emitter is not yet at its operating level, as a PA's supplies are usually
sequenced. When EN rises, the bleed starts and the stack ramps up with the follower
switch still open, so QF works as a base-emitter diode into the sink and the array
stays off while the trim mirror's gate line recovers from the stack's kick. At the
same time the sleep switch lifts vcc_switched to about 0.8 V, where VBD is below the
driver's turn-on, and holds it there. Some 150 to 200 ns after the edge the follower
switch closes, QF's collector rises under its emitter and the array comes up to its
trimmed current. Only then does the sleep switch lift vcc_switched the rest of the
way, slowly, so that VCD moves its last 0.5 V with VBD ahead of it and the driver's
gain comes last. When EN falls, the same steps run in reverse. The sleep switch drops
the driver's supply first, the stack ramps the array down once that supply is under
about 0.8 V, and QF's collector is cut as the stack current ends. Every timing
current comes from the sink's gate line, so the timing follows IREF and the trim code
rather than the process. The levels and times in this paragraph come from scratch runs
of the whole chain on the schematic at code 8.

Two operating conditions keep this order whole. Hold EN at 0 for at least 0.3 us
before it rises again, since a pulse shorter than a whole turn-off reverses VCD's
fall and the output current overshoots by up to 21 % for some nanoseconds (scratch
runs at typical, schematic). Take EN
to 0 at least 1 us before VBIAS leaves 2.7 to 3.3 V, since with EN following a
falling VBIAS the held sink keeps pulling QF, which reached 1.70 V at slow_cold in a
scratch run (schematic). The design review keeps both cases (O1 and O2).

The figures below come from the powerdown, sleep and sparam benches of the whole run
that the results come from, with the output core extracted. The wake time runs from
EN crossing half of VBIAS to where the output current stays within 1 % of its final
value, and is the longer of a wake-up after a short sleep and one after a power-up
asleep. The overshoot is the peak output current during wake-up, above its final
value.

| Corner | Sleep current | Wake time | Overshoot | Isolation, 2.45 GHz | Isolation, 5.4 GHz | Vce in sleep | Mode-change Vce, fall and rise |
|---|---|---|---|---|---|---|---|
| typical | 0.0064 uA | 0.433 us | 4.2 % | -72.8 dB | -58.5 dB | 1.59 V | 1.470 V, 1.456 V |
| slow_cold | 0.0065 uA | 0.413 us | 4.3 % | -71.1 dB | -58.2 dB | 1.42 V | 1.540 V, 1.525 V |
| slow_hot | 0.0074 uA | 0.433 us | 3.5 % | -70.8 dB | -58.0 dB | 1.57 V | 1.384 V, 1.368 V |
| fast_cold | 0.0054 uA | 0.419 us | 4.1 % | -74.8 dB | -59.5 dB | 1.64 V | 1.508 V, 1.495 V |
| fast_hot | 0.0155 uA | 0.451 us | 3.5 % | -74.6 dB | -59.3 dB | 1.80 V | 1.476 V, 1.515 V |

The limits are 1 uA, 1 us, 10 % for the project's overshoot row, -25 dB and 1.6 V,
each met at every corner. The sleep current is the highest of IREF on (less IREF)
or off and BAND at 0 or 1, at TRIM code 15. The Vce in sleep is reached by the
output array's lower devices, whose bases are held as above. At four corners the
mode-change Vce is reached in the tone's steady state at 2.45 GHz by the upper
cascode devices, 9 to 10 ns after EN starts to fall and as the wake-up ends. At
fast_hot the output array's lower devices reach it during the change, 135 ns into the
turn-off and 158 ns into the wake-up, as the array current goes and comes while their
collectors are still high.

![Wake-up](doc/figures/wakeup.png)

`make plots` draws this plot from the powerdown bench's records of a power-up asleep,
at typical and at the corner with the longest wake time.

## The 5.4 GHz band

BAND at 0 keeps the macro in the 2.4 to 2.5 GHz band, and BAND at VBIAS moves it to
5.3 to 5.5 GHz. Change BAND only while EN is 0. An open BAND reads 0. Its pull-down
is gated by EN and a keeper holds a pin that reads 0 at 0, as on the TRIM pins, so a
BAND held at VBIAS draws nothing in sleep.

The networks keep their 2.45 GHz sizes. A switch with its source at ground cannot
take series capacitance out of an arm, so the input and output networks split their
series capacitor. Beside C_a runs a branch of C_b, a split node, L_b and C_c, and one
band switch grounds the split node. With the switch open, at 2.45 GHz, the branch
acts as the rest of the 2.45 GHz capacitor. With it closed, C_b becomes a shunt
capacitor on one side of the arm and L_b a second shunt inductor on the other, so
one switch changes both arms of the match. The interstage is damped to a Q near 0.3
and has no 5.4 GHz state, so no switch sits on the node that sets the chain's
stability. The switches are open at 2.45 GHz and in sleep.

| Switch | Block | Size | On, slow_hot, VBIAS 2.7 V | Off | Drain held at |
|---|---|---|---|---|---|
| xswitch_input | input_match | 100/0.45 um | about 20 ohm | about 0.05 pF | the switched VCC through 20 kohm |
| xswitch_output | output_match | 400/0.45 um | about 5 ohm | about 0.19 pF | 0.77 of the switched VCC through 30 and 100 kohm |

Each switch is an sg13_hv NMOS with its source at ground. Its gate driver sits in
its own block and drives the gate from the NAND of BAND and EN to 0.96 of VBIAS
through a divider, so that the closed switch's drain swing keeps the gate-drain
voltage under 3.3 V at VBIAS 3.3 V, and the divider draws nothing in sleep. The drain
holds come from the switched VCC, so they draw nothing from VCCPA, which trim reads,
and nothing in sleep. Over the compression sweep up to the 1 dB point, the highest
voltage across any pair of a switch's terminals is 2.37 V at 2.45 GHz and 3.24 V at
5.4 GHz, and the lowest junction voltage is 0.000 V and -0.078 V (rows switch_voltage
and switch_junction, a negative figure being forward bias).

`make networks` runs an AC check of each network in both states at its real bias,
with the switches as the kit's devices. It prints each network's efficiency and the
impedance that its source sees at 2.45 and at 5.4 GHz (`make networks
CORNER=slow_hot` at another corner). `doc/design_notes.rst` keeps its figures.

The 2.45 GHz band lost little to the switches. Against the whole run of 0713faa
before the band, at the same corners:

| Corner | S21 before | S21 now | OP1dB before | OP1dB now |
|---|---|---|---|---|
| typical | 18.73 dB | 18.85 dB | +8.89 dBm | +8.99 dBm |
| slow_cold | 18.71 dB | 18.85 dB | +8.50 dBm | +8.67 dBm |
| slow_hot | 17.64 dB | 17.78 dB | +7.92 dBm | +8.08 dBm |
| fast_cold | 19.60 dB | 19.69 dB | +9.80 dBm | +9.81 dBm |
| fast_hot | 18.43 dB | 18.52 dB | +9.37 dBm | +9.34 dBm |

S21 moved by +0.09 to +0.14 dB and OP1dB by -0.03 to +0.17 dB over the corners,
so the band cost at most 0.03 dB of OP1dB (fast_hot), within the 0.5 dB that it may
cost. These differences also hold the inductor models, now fitted to a Q of 10 at
both band centres, which moved S21 at typical by under 0.001 dB and OP1dB by
-0.017 dB, and the driver's mirror resistor, now 850 ohm (`doc/design_notes.rst`).

The sparam benches search for the largest ground return that keeps mu above 1 to
30 GHz. With the RF source returned to the macro's ground, as the transmitter on the
same die does, the return may be up to 0.43 nH at 2.45 GHz and 0.43 nH
at 5.4 GHz at the worst corner. With the RF source returned to the board, as on a
probe station, it must stay under 17 pH and 18 pH, because the return is then
common to the input loop and the output current.

| Band | Source returned to | Largest ground return, worst corner |
|---|---|---|
| 2.45 GHz | the macro's ground | 0.43 nH at fast_cold |
| 2.45 GHz | the board | 17 pH at fast_cold |
| 5.4 GHz | the macro's ground | 0.43 nH at fast_cold |
| 5.4 GHz | the board | 18 pH at fast_cold |

The AM-AM model meets its 1 dB row at 2.45 GHz, with its worst error 0.91 dB at
slow_hot, but not at 5.4 GHz, where it lies 0.65 to 2.00 dB from the transistors. The transistors
compress at nearly the same input power at every corner in both bands, so their
OP1dB follows the chain's gain, which spreads with the HBT process by 2 dB and more.
The model's four figures do not carry that spread. Carrying the output match's loss,
which the load-line run now also gives, or letting the mean current rise under
drive, moved every corner alike and missed the 1 dB row at 2.45 GHz. Both rows on
the model stand in `signoff/pending` with their three recorded attempts.

The model benches of the same run took these parameters, and the error is the
model's OP1dB less the transistors'. Iq and the knee are the same in both bands.

| Corner | Iq | Knee | Gain, 2.45 GHz | Load, 2.45 GHz | Error, 2.45 GHz | Gain, 5.4 GHz | Load, 5.4 GHz | Error, 5.4 GHz |
|---|---|---|---|---|---|---|---|---|
| typical | 23.88 mA | 1.095 V | 18.87 dB | 21.4 ohm | -0.15 dB | 16.73 dB | 17.7 ohm | +0.93 dB |
| slow_cold | 24.26 mA | 0.989 V | 18.87 dB | 21.6 ohm | +0.35 dB | 17.25 dB | 21.1 ohm | +1.39 dB |
| slow_hot | 24.19 mA | 1.042 V | 17.80 dB | 21.6 ohm | +0.91 dB | 16.07 dB | 21.3 ohm | +2.00 dB |
| fast_cold | 24.46 mA | 1.162 V | 19.71 dB | 21.8 ohm | -0.70 dB | 16.42 dB | 13.9 ohm | +0.65 dB |
| fast_hot | 23.82 mA | 1.214 V | 18.55 dB | 21.8 ohm | -0.46 dB | 15.16 dB | 14.2 ohm | +0.82 dB |

## Testbenches

Every bench drives RFIN from a 50 ohm sine source and loads RFOUT with 50 ohm. The
supplies reach the pins through 1 nH and 0.5 ohm, and TRIM, EN and BAND are driven
through 1 kohm, EN to VBIAS unless a case puts the macro to sleep. Each bench but
sleep trims first at its own corner and mismatch sample. A bench whose name ends in
_5g4 is its 2.45 GHz twin, the same file run with `--band 5g4`, so BAND is at VBIAS
and its frequencies move to the 5.4 GHz band. Its records are set by cycle count, so
they hold as many cycles as its twin's.

| Bench | Prints | Rows |
|---|---|---|
| function | gain_db of a -40 dBm tone in transient | function_typical, function |
| sparam | s21_db, s11_db, s22_db, k_min and delta_max from ngspice's sp analysis, K, delta and mu to 30 GHz with and without the ground return, ground_return_max_nh and ground_return_max_board_nh, the largest ground return that keeps mu above 1 with the RF source returned to the macro's ground and to the board, and isolation_db, S21 at the band centre with EN at 0 | s21, s11, rollett_k, rollett_delta, mu_30ghz, mu_30ghz_return, sleep_isolation |
| sparam_5g4 | the same with BAND at 1, from 5.3 to 5.5 GHz | s21_5g4, s11_5g4, rollett_k_5g4, rollett_delta_5g4, mu_30ghz_5g4, mu_30ghz_return_5g4, sleep_isolation_5g4 |
| compression | op1db_dbm, pae_pct, vce_max_v and the steady vce_steady_max_v and vce_steady_min_v from a power sweep in transient, and switch_vmax_v and switch_junction_min_v, the highest voltage across any pair of a band switch's terminals and its lowest junction voltage | op1db, vce_max, pae, switch_voltage, switch_junction |
| compression_5g4 | the same with BAND at 1, swept from where the output nears +6 dBm until the gain has fallen 1 dB | op1db_5g4, vce_max_5g4, pae_5g4, switch_voltage_5g4, switch_junction_5g4 |
| function_5g4 | gain_db of a -40 dBm tone at 5.4 GHz | function_5g4 |
| quiescent | iq_ma, iq_untrimmed_ma, pdc_mw, driver_ma, driver_vce_v and largest_step_pct | iq_trimmed, iq_trimmed_mismatch, dc_power, iq_untrimmed, iq_untrimmed_spread |
| drift | drift_pct with the code trimmed at 27 C held at 0 and 70 C | iq_drift |
| twotone, twotone_5g4 | oip3_dbm from two tones 24.5 MHz apart, on one 12.25 MHz grid (centred on 2.45 GHz, and on 5.40225 GHz in the 5.4 GHz band) | oip3, oip3_5g4 |
| model, model_5g4 | the AM-AM model's four parameters from block simulations, the load line with its efficiency, op1db_model_dbm and op1db_transistors_dbm from two power sweeps, and op1db_error_db | model_op1db_error, model_op1db_error_tight, model_op1db_error_5g4 |
| powerup | settling after both rail orders, IREF missing, TRIM open, EN at 0 or open with both rails up, the band switches' gates with BAND open, and output with no input. A stage that should be off is read as the magnitude of its current, and a reading under -1 uA stops the bench | powerup rows of the project |
| sleep | current_ua, the macro's own current from every pin with EN at 0 and TRIM at code 15, the highest of IREF on (less IREF) or off and BAND at 0 or 1, each read 3 us after the rails ramp up, and vce_max_v, the highest Vce of any npn13G2 in sleep. It does not trim | sleep_current |
| powerdown | wake_time_us and wake_overshoot_pct from two wake-ups without RF at 2 ns steps, one after a short sleep and one after a power-up asleep, and vce_max_v of every npn13G2 carrying at least 10 uA in RF windows round EN falling and EN rising under a -5 dBm tone | wake_time, mode_change_vce, wake_overshoot |
| core_trim | iq_ma of the extracted core, trimmed, in `signoff/output_core.toml` | core_iq_trimmed |

The sparam bench prints mu twice. mu_min_30ghz uses the fixture as it is, with an
ideal ground. mu_min_30ghz_return puts 0.2 nH between the macro's ground and the
board ground, to which the supplies, the trim drivers, the reference and the load
return. The RF source returns to the macro's ground, as the transmitter that drives
RFIN on the same die does. The bench also searches, in ten geometric bisections from
1 pH to 2 nH, for the largest ground return that keeps mu above 1 to 30 GHz, once
with the RF source returned to the macro's ground and once with it returned to the
board. The S-parameter decks after the first start from the first deck's operating
point (see `doc/design_notes.rst`).

The measurements that the benches use are in `lahar/`, with unit tests in `tests/`.
vce_max_v is the highest collector-emitter voltage of every npn13G2 instance in the
circuit, driver and bias included, over the sweep up to the first point at or past
the 1 dB compression point. It is read over the whole record of each step, and so
comes from the onset of the tone. vce_steady_max_v and vce_steady_min_v are read
from the last eight cycles, the steady state that the output power is measured
over. PAE counts the DC power of all three rails and the
available input power.

The powerdown bench takes the wake time from EN crossing half of VBIAS to where the
VCCPA current last enters 1 % of its final value, the average of the last 200 ns of
the record. Each RF window starts from the operating point with the tone running and
EN at its level before the edge, and the tone starts 20 ns before the edge, so that
its own onset is over first. The window after EN falls lasts as long as the run
without RF takes to turn every npn13G2 off, and the window after EN rises as long as
that run takes to wake within 1 %, each plus 10 ns. The bench refuses a fall window
that ends before every npn13G2 is off and the output current is under 1 % of its
trimmed value, and a rise window that ends with the current more than 15 % from its
value under the tone. The windows step at 1/32 of a cycle, half the RF step
of the other benches, to keep the bench within its CPU time, which reads a sine's
peak at most 0.5 % of its swing low.

## Layout

The output array and its bias form one drawn core, output_core. `layout/output_core.py`
is a klayout.db script that draws it with the kit's PCells, one device at a time,
and writes `build/layout/output_core.gds` (`make layout`). The GDS is never committed.
Four parts are drawn as subcells and joined by the top script.

| File | Subcell | Contents |
|---|---|---|
| `layout/cascode_array.py` | cascode_array | the sixteen cascode cells in two rows of eight, D2, D1 and QF at the centre of the common-emitter rows, a dummy outline without an emitter window at each row end, R_B and its sixteen copies side by side, and the ballasts at one orientation |
| `layout/trim_mirror.py` | trim_mirror | the stack mirror (3 x 23 units) and the bleed copy (5 x 13 quarter units) as two common-centroid arrays with the reference at the centre and a dummy of gate poly alone at each row end, the bit and enable switches, the enable inverters, the sequencing devices (those on VCC, with the follower switch, in a well of their own), the TRIM inverters with their keepers, and the pull-downs |
| `layout/sink_passives.py` | sink_passives | the 1 to 4 bleed sink with the diode at its centre and a poly dummy at each end, the IDRV string, the feed pull-down, the cascode base feed and the four bypass capacitors |
| `layout/sleep_switch.py` | sleep_switch | the 2000/0.45 um PMOS sleep switch with its well ties and wide source and drain bars, and its 2 pF Miller capacitor over the gate end |
| `layout/output_core.py` | output_core | the four parts, a channel of TopMetal1 tracks that joins the nets they share, and the port labels |
| `layout/kit.py` | | PCell placement, vias and labels |

Each part keeps to Metal1 to Metal4 outside its MIM capacitors, and the top
script joins the parts on Metal5 and TopMetal1. The core has one ground, which
ties the substrate.

Every part of N+ Activ outside NWell must lie within 20 um of a substrate tie
(LU.b). The kit's KLayout deck flags an N+ Activ shape only when no part of it comes
within that reach, so the far end of a long device can pass it. `make latchup`, part
of `make check`, runs `layout/latchup.py` on the GDS. It grows every substrate tie by
the reach that it reads from the kit's rule values and fails on any part of N+ Activ
left outside. The trim mirror has a column of substrate ties beside its long NMOS for
this rule.

![Layout](doc/figures/output_core.png)

`make picture` redraws this picture from the GDS with `layout/picture.py`.

The core has its own configuration, `signoff/output_core.toml`, of kind analog. It
requires zero DRC errors in the kit's KLayout deck and an LVS match, and holds the
core's trimmed DC current (row core_iq_trimmed) at every corner. Its bench,
core_trim, trims the extracted core with the input match, driver, interstage and
output match included from `circuits/` in its own decks, since they are not cells
of that configuration. A planted layout fault, `tests/faults/cascode_base_open.patch`,
leaves two cascode bases open, and LVS must catch it, because trim would absorb it.

In `signoff/lahar_drive.toml`, output_core has its layout, so every row there runs on
the whole chain with the extracted core and the other four blocks at schematic.
`make extracted` writes the core's netlist that both configurations simulate. It
runs `signoff extract` on the GDS, and then `lahar/parallel.py` merges each group of
MOS fingers that share all four nets and every size into one instance with `m` set,
which takes the core from 297 MOS instances to 56 and each bench to about a third of
its time (single benches at typical on the extracted core, against the run of 3960657,
in `doc/design_notes.rst`). signoff's pex check compares the merged netlist with the schematic and with
Magic's capacitance.
Extraction gives capacitance only, and the inductors are lumped models outside the
core, so the stability figures come from a capacitance-only extraction with lumped
inductors and leave out the inductance of the core's own wiring.

## Planted faults

Each planted fault is a patch in `tests/faults/`, a slip that a designer could
make. The faults check of `signoff run` applies it to a copy of the project,
rebuilds what it names, and reruns the check or row it names, which must then
fail. For substrate_tie_column it runs `make latchup`, which must fail, since the
kit's deck passes that slip.

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| cascode_base_open | output_core | the cascode base taps of the first cell of each row left out of the drawing | lvs |
| substrate_tie_column | output_core | the substrate tie column beside the trim mirror's long NMOS left out of the drawing | `make latchup` |
| reference_ratio | lahar_drive | D2's four emitter resistors given the cell's 25 ohm ballast in the schematic and the drawing script, where each should be 100 ohm | iq_trimmed |
| load_line | lahar_drive | C_a of the split C_out given a side of 4.2 um in place of 42 um, about 30 fF in place of 2.6 pF | s21 |
| sleep_leak | lahar_drive | the TRIM pull-downs' gates tied to VBIAS in place of the EN-gated enable, in the schematic and the drawing script, so a TRIM pin held at VBIAS draws current in sleep | sleep_current |
| band_select | lahar_drive | the band switches driven from the inverted BAND, in the input match's gate driver and at the output match's switch | s11_5g4 |

In the faults check of the run that the results come from, every planted fault was
caught. reference_ratio put iq_trimmed at 20.35 to 23.33 mA, outside the band at four
of the five corners, against 23.83 to 24.49 mA on the clean design. sleep_leak drew
15.4 to 39.9 uA in sleep at the five corners, against 0.005 to 0.016 uA. load_line put
s21 at 13.23 to 14.52 dB, under 14 dB at two corners, against 17.77 to 19.68 dB. Since
C_out is split, the band branch still passes part of the load when C_a is lost, so S21
falls by about 4.5 dB rather than by 15 dB as it did before the band. band_select put
s11_5g4 at -9.82 to -7.97 dB at the five corners, against -27.3 to -19.6 dB. With the
switches open the chain still has gain to spare at 5.4 GHz, and S21 there stays over
14 dB (16.8 dB at slow_hot in a scratch run of the fault), so S11 is the row that
catches the inverted BAND. LVS
found cascode_base_open's open bases as three nets of the layout where the schematic
has one. A first sleep_leak slip, on the stack mirror's enable switch, is no longer
planted, because its faulted sleep bench made no progress (see `doc/design_notes.rst`).

## Crossings

The five corners move process, passives, supply, bias rail and temperature together.
`make crossings` runs the quiescent, compression, sparam, sleep, compression_5g4 and
sparam_5g4 benches at the other 40 crossings that the specification's ranges allow,
each MOS process with its own passives and against the other extreme, on the
schematics, and writes `doc/crossings.rst`. The hbt corner moves together with res
and cap, so the campaign does not cross the HBTs against the passives. Because the
lumped inductors and the choke sit off the core, 20 more crossings run the
compression and sparam benches of both bands with every inductor at 0.9 and 1.1
times its value, against each process pair when hot at the low supply and bias rail
and when cold at the high ones. The campaign leaves out the powerdown bench, which
takes about ten times as long as any other bench at a crossing. It is not part of
CI. `python3 -m lahar.crossings --only NAME ...` reruns some crossings and joins
them to the rest of the last campaign, `--report` writes the report again from the
campaign's logs, and `--report --partial` writes it from a campaign that was
stopped, naming the crossings that it did not reach.

The campaign in `doc/crossings.rst` ran the first 11 crossings on 42e74b3 (with the
powerdown bench already left out of the working tree) and the other 49 on bc4c05b,
both with the circuits of 7a746b7, in about 20 and 48 minutes of wall time with 8
workers. Every crossing ran. At 10 of them a bench stopped on a convergence failure
of ngspice (sparam at 6, compression_5g4 at 5, compression at 4, quiescent at 1), so
its rows have no figure there, and the report names them.

Over the crossings that ran, the 2.45 GHz band kept every row: S21 17.2 to 21.0 dB,
OP1dB +7.59 to +10.2 dBm, S11 at most -17.3 dB, vce_max at most 1.55 V, mu at least
1.05 and 1.08 with the return, and the sleep current 0.005 to 0.016 uA. The 5.4 GHz
band did not. With every inductor at 0.9 of its value and the passives at bcs, at
four of the crossings, S21 at 5.4 GHz fell to 12.6 to 13.9 dB and OP1dB to +3.50 to
+3.88 dBm, under the rows' 14 dB and +5 dBm. The 5.4 GHz band also fails its S21 and
OP1dB rows at a crossing outside the campaign, where slow HBTs (hbt wcs) meet fast
passives (res and cap bcs), with every inductor at its value. The closed output
switch's drain went to -0.100 to -0.114 V at three ss_bcs crossings, just past the
project's -0.1 V, the driver idled at 0.9995 V at ss_bcs_vcc1v9_vbias2v7_70c against
the project's 1.0 V, and the stretch row pae_5g4 read 5.1 to 5.8 % at 25 crossings.
These cases are not mended, and `signoff/pending` lists them as band_crossings.

The powerdown bench's crossings were last run on commits 58ad337 and 0d1757d, before
the ordered sleep sequencing and the band, and are not repeated here. On the
schematics the -5 dBm tone alone put the upper cascode devices at 1.66 to 1.69 V in
the steady state at fast_cold, against 1.56 to 1.58 V on the extracted core at that
time, so a campaign of the powerdown bench on the schematics reads mode_change_vce
above 1.6 V at the fast crossings whatever the sequencing does (see
`doc/design_notes.rst`).

## Design documents

- `doc/datasheet.rst` is the user guide to the macro.
- `doc/design_review.rst` keeps the findings of the design review and the row,
  bench or test that covers each one.
- `doc/design_notes.rst` keeps each design failure met while building, with its
  cause and fix.
- `doc/crossings.rst` keeps the figures of the last crossings campaign.
