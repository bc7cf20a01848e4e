"""Datasheet plots from a signoff run."""

import argparse
import csv
import math
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lahar import MeasurementError, real_number, rf, stability, waves
from lahar.benches import common, compression, sparam
from lahar.trimtable import run_source, shown, staircase

SWEEP_COLUMNS = ["input_dbm", "transistors_dbm", "model_dbm"]


class PlotError(MeasurementError):
    """Raised when a run lacks a record that a plot needs."""


def figure(title):
    axes = pyplot.figure(figsize=(6.4, 4.0), dpi=80).add_subplot()
    axes.set_title(title, fontsize=11)
    axes.grid(True, alpha=0.3)
    return axes


def save(axes, path, source):
    footnote = textwrap.wrap(source, 115)
    axes.figure.text(0.01, 0.01, "\n".join(footnote), fontsize=7, color="gray")
    axes.figure.tight_layout(rect=(0, 0.03 * len(footnote), 1, 1))
    axes.figure.savefig(path)
    pyplot.close(axes.figure)
    print(f"wrote {path}", file=sys.stderr)


def sparameters(folder, out, source, band="2g45"):
    bench, suffix = bench_of(band)
    record = waves.read_wrdata(folder / f"sparam{suffix}" / "typical" / "wide.dat")
    frequency, s = record["frequency"], sparam.matrix(record)
    k, _ = stability.rollett(frequency, s)
    axes = figure(f"S-parameters and Rollett K, BAND at {common.BANDS[band].level}")
    for (row, column), name in {(1, 0): "S21", (0, 0): "S11", (1, 1): "S22"}.items():
        axes.semilogx(frequency / 1e9, stability.s_db(s[:, row, column]), label=name)
    axes.axvline(common.BANDS[band].frequency / 1e9, color="gray", linestyle=":")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB")
    axes.legend(loc="lower left")
    right = axes.twinx()
    right.semilogx(frequency / 1e9, k, color="black", linestyle="--", label="K")
    right.set_yscale("log")
    right.set_ylabel("Rollett K")
    save(axes, out / f"sparameters{suffix}.png", source)


def bench_of(band):
    """The suffix of a band's benches and their files, empty for 2.45 GHz."""
    if band not in common.BANDS:
        raise PlotError(f"no band named {band}")
    suffix = "" if band == "2g45" else f"_{band}"
    return band, suffix


def swept_powers(corner):
    """The available input power of each point of a compression sweep, from its decks.

    Each point's deck sets the source's amplitude and then writes pointN.dat.
    """
    powers = {}
    for deck in sorted(corner.glob("point*.sp")):
        amplitude = None
        for line in deck.read_text().splitlines():
            if found := re.match(r"alterparam amplitude = (\S+)$", line.strip()):
                amplitude = float(found.group(1))
            elif found := re.match(r"wrdata point(\d+)\.dat ", line.strip()):
                if amplitude is None:
                    raise PlotError(f"{deck}: point {found.group(1)} has no amplitude before it")
                powers[int(found.group(1))] = 10 * math.log10(amplitude ** 2 / (8 * common.SOURCE_OHMS) / 1e-3)
    if not powers or sorted(powers) != list(range(len(powers))):
        raise PlotError(f"the sweep decks in {corner} give points {sorted(powers)}, not 0 onward")
    return [powers[index] for index in range(len(powers))]


def corner_levels(folder):
    """The supply and bias rail levels that signoff's header gives a corner."""
    path = folder / "header.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    levels = {}
    for name in ("vdd", "vbias"):
        found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise PlotError(f"{path} gives {name} {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            raise PlotError(f"{path}: {name} = {found[0]} is not a number") from None
        levels[name] = real_number(value, f"{path}: {name}")
    return levels


def compression_curve(folder, out, source, band="2g45"):
    bench, suffix = bench_of(band)
    frequency = common.BANDS[band].frequency
    corner = folder / f"compression{suffix}" / "typical"
    levels = corner_levels(corner)
    at = common.Corner("typical", levels["vdd"], levels["vbias"], corner / "header.spice", corner / "cells.spice",
                       corner)

    # Measure output power and PAE at each point that the bench ran, as it does
    outputs, pae = [], []
    powers = swept_powers(corner)
    order = numpy.argsort(powers)
    swept = numpy.array(powers)[order]
    for index in order:
        power = powers[index]
        record = waves.read_wrdata(corner / f"point{index}.dat")
        time = record["time"]
        peak = abs(rf.phasor(time, record["v(rfout)"], frequency, compression.CYCLES))
        outputs.append(rf.dbm(peak, common.LOAD_OHMS))
        currents = {label: rf.mean(time, record[f"i(vmeter_{rail})"], frequency, compression.CYCLES)
                    for rail, label in common.RAILS.items()}
        input_w = 10 ** (power / 10) * 1e-3
        output_w = 10 ** (outputs[-1] / 10) * 1e-3
        pae.append(rf.pae_pct(output_w, input_w, common.power_mw(at, currents) * 1e-3))
    outputs = numpy.array(outputs)
    point = rf.op1db(swept, outputs)
    pae_there = float(numpy.interp(point.ip1db_dbm, swept, pae))

    axes = figure(f"Compression at {frequency / 1e9:g} GHz, OP1dB {point.op1db_dbm:+.1f} dBm, PAE {pae_there:.1f} % there")
    axes.plot(swept, outputs, marker="o", label="output power (dBm)")
    axes.plot(swept, outputs - swept, marker="s", label="gain (dB)")
    axes.axvline(point.ip1db_dbm, color="gray", linestyle=":")
    axes.set_xlabel("available input power (dBm)")
    right = axes.twinx()
    right.plot(swept, pae, marker="^", color="tab:green", label="PAE (%)")
    right.plot([point.ip1db_dbm], [pae_there], marker="*", markersize=12, color="tab:green", linestyle="none")
    right.set_ylabel("PAE, all three rails (%)")
    lines, labels = axes.get_legend_handles_labels()
    more_lines, more_labels = right.get_legend_handles_labels()
    axes.legend(lines + more_lines, labels + more_labels, loc="center left")
    save(axes, out / f"compression{suffix}.png", f"steady state, last {compression.CYCLES} cycles of each point, {source}")
    return point, pae_there


def read_sweep(path):
    """The model bench's power sweep, as arrays of input, transistor and model power in dBm."""
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read the model sweep {path}: {error}") from None
    lines = [cells for cells in csv.reader(text.splitlines()) if cells]
    if not lines or [name.strip() for name in lines[0]] != SWEEP_COLUMNS:
        raise PlotError(f"{path}: the header is not {','.join(SWEEP_COLUMNS)}")
    if len(lines) < 2:
        raise PlotError(f"{path} has a header but no points")
    columns = [[] for _ in SWEEP_COLUMNS]
    for number, cells in enumerate(lines[1:], 2):
        if len(cells) != len(SWEEP_COLUMNS):
            raise PlotError(f"{path} line {number}: {len(cells)} fields, expected {len(SWEEP_COLUMNS)}")
        for column, cell, name in zip(columns, cells, SWEEP_COLUMNS):
            what = f"{path} line {number}, {name}"
            try:
                value = float(cell)
            except ValueError:
                raise PlotError(f"{what} '{cell.strip()}' is not a number") from None
            column.append(real_number(value, what))
    return [numpy.array(column) for column in columns]


def model_curve(folder, out, source):
    """Plot the AM-AM model's output power against the transistors', each with its OP1dB."""
    path = folder / "model" / "typical" / "sweep.csv"
    inputs, transistors, model = read_sweep(path)
    points = {name: rf.op1db(inputs, outputs) for name, outputs in (("transistors", transistors), ("model", model))}
    difference = points["model"].op1db_dbm - points["transistors"].op1db_dbm

    axes = figure(f"AM-AM model against the transistors, OP1dB differs by {difference:+.2f} dB")
    for (name, outputs), style in zip((("transistors", transistors), ("model", model)), ("-o", "--s")):
        point = points[name]
        line, = axes.plot(inputs, outputs, style, label=f"{name}, OP1dB {point.op1db_dbm:+.2f} dBm")
        axes.plot([point.ip1db_dbm], [point.op1db_dbm], marker="*", markersize=14, color=line.get_color(),
                  linestyle="none")
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("output power (dBm)")
    axes.legend(loc="upper left")
    save(axes, out / "model.png", f"AM-AM model and transistors, {source}")
    return points


def trim_line(folder, out, source):
    readings, _ = staircase(folder / "quiescent" / "typical" / "staircase.log")
    codes = numpy.arange(16)
    currents = numpy.array([readings[code] for code in codes]) * 1e3
    axes = figure("Output quiescent current against trim code")
    axes.plot(codes, currents, marker="o", label="simulated")
    axes.plot(codes, 16 * 1.5 * (0.70 + 0.04 * codes), linestyle="--", label="16 x 1.5 mA x (0.70 + 0.04 code)")
    axes.axhspan(22.8, 25.2, color="green", alpha=0.1, label="24 mA +-5 %")
    axes.set_xlabel("code")
    axes.set_ylabel("VCCPA current (mA)")
    axes.legend(loc="upper left")
    save(axes, out / "trim.png", source)


def slowest_wake(folder):
    """The corner whose wake_time row is the longest in a run's values.csv."""
    path = folder / "values.csv"
    try:
        rows = list(csv.DictReader(path.read_text().splitlines()))
    except (OSError, csv.Error) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    times = {}
    for row in rows:
        if row.get("row") != "wake_time":
            continue
        try:
            times[row["where"]] = real_number(float(row["value"]), f"{path}: wake_time at {row['where']}")
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{path}: a wake_time line is garbled: {row}") from None
    if not times:
        raise PlotError(f"{path} holds no wake_time row")
    return max(times, key=times.get)


def wake_up(folder, out, source):
    """Plot the output current after EN rises, for a part powered up asleep, at typical and the slowest corner."""
    slowest = slowest_wake(folder)
    axes = figure(f"Wake-up after a power-up asleep, typical and {slowest}")
    for corner in dict.fromkeys(["typical", slowest]):
        record = waves.read_wrdata(folder / "powerdown" / corner / "wake_long.dat")
        time, enable, current = record["time"], record["v(en)"], record["i(vmeter_vccpa)"]
        rising = numpy.nonzero(enable > enable.max() / 2)[0]
        if len(rising) == 0:
            raise PlotError(f"EN never rises in the {corner} wake-up record")
        start = time[rising[0]]
        shown_part = (time >= start - 50e-9) & (time <= start + 800e-9)
        axes.plot((time[shown_part] - start) * 1e9, current[shown_part] * 1e3, label=corner)
    axes.set_xlabel("time after EN crosses half of VBIAS (ns)")
    axes.set_ylabel("VCCPA current (mA)")
    axes.legend(loc="lower right")
    save(axes, out / "wakeup.png", source.replace("typical corner", f"typical and {slowest} corners"))


PLOTS = {"sparameters": sparameters, "sparameters_5g4": lambda *given: sparameters(*given, band="5g4"),
         "compression": compression_curve, "compression_5g4": lambda *given: compression_curve(*given, band="5g4"),
         "trim": trim_line, "model": model_curve, "wakeup": wake_up}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the spec folder of a signoff run")
    parser.add_argument("out", type=Path, help="the folder for the PNG files")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"the plots to draw, of {', '.join(PLOTS)}; all by default")
    arguments = parser.parse_args()
    if unknown := [name for name in arguments.plots if name not in PLOTS]:
        parser.error(f"no plot named {', '.join(unknown)}")
    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        source = f"{run_source(arguments.run)}, typical corner, {shown(arguments.run)}"
        for name in arguments.plots or PLOTS:
            PLOTS[name](arguments.run, arguments.out, source)
    except MeasurementError as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
