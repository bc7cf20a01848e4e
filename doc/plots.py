"""Datasheet plots from a signoff run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lahar import rf, stability, trim, waves
from lahar.benches import common, compression, sparam

SOURCE = "extracted output core, other blocks at schematic, typical corner, records of signoff run signoff/lahar_drive.toml"


def figure(title):
    axes = pyplot.figure(figsize=(6.4, 4.0), dpi=80).add_subplot()
    axes.set_title(title, fontsize=11)
    axes.grid(True, alpha=0.3)
    return axes


def save(axes, path):
    axes.figure.text(0.01, 0.01, SOURCE, fontsize=7, color="gray")
    axes.figure.tight_layout(rect=(0, 0.03, 1, 1))
    axes.figure.savefig(path)
    pyplot.close(axes.figure)
    print(f"wrote {path}", file=sys.stderr)


def sparameters(folder, out):
    record = waves.read_wrdata(folder / "sparam" / "typical" / "wide.dat")
    frequency, s = record["frequency"], sparam.matrix(record)
    k, _ = stability.rollett(frequency, s)
    axes = figure("S-parameters and Rollett K")
    for (row, column), name in {(1, 0): "S21", (0, 0): "S11", (1, 1): "S22"}.items():
        axes.semilogx(frequency / 1e9, stability.s_db(s[:, row, column]), label=name)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB")
    axes.legend(loc="lower left")
    right = axes.twinx()
    right.semilogx(frequency / 1e9, k, color="black", linestyle="--", label="K")
    right.set_yscale("log")
    right.set_ylabel("Rollett K")
    save(axes, out / "sparameters.png")


def compression_curve(folder, out):
    outputs = []
    for index, _ in enumerate(compression.INPUT_DBM):
        record = waves.read_wrdata(folder / "compression" / "typical" / f"point{index}.dat")
        peak = abs(rf.phasor(record["time"], record["v(rfout)"], common.FREQUENCY, compression.CYCLES))
        outputs.append(rf.dbm(peak, common.LOAD_OHMS))
    outputs = numpy.array(outputs)
    point = rf.op1db(compression.INPUT_DBM, outputs)
    axes = figure(f"Compression, OP1dB {point.op1db_dbm:+.1f} dBm")
    axes.plot(compression.INPUT_DBM, outputs, marker="o", label="output power (dBm)")
    axes.plot(compression.INPUT_DBM, outputs - compression.INPUT_DBM, marker="s", label="gain (dB)")
    axes.axvline(point.ip1db_dbm, color="gray", linestyle=":")
    axes.set_xlabel("available input power (dBm)")
    axes.legend(loc="center left")
    save(axes, out / "compression.png")


def trim_line(folder, out):
    log = (folder / "quiescent" / "typical" / "staircase.log").read_text()
    chunks = {int(label): text for label, text in common.split_readings(log).items()}
    codes = numpy.arange(16)
    currents = numpy.array([trim.parse_reading(chunks[code]) for code in codes]) * 1e3
    axes = figure("Output quiescent current against trim code")
    axes.plot(codes, currents, marker="o", label="simulated")
    axes.plot(codes, 16 * 1.5 * (0.70 + 0.04 * codes), linestyle="--", label="16 x 1.5 mA x (0.70 + 0.04 code)")
    axes.axhspan(22.8, 25.2, color="green", alpha=0.1, label="24 mA +-5 %")
    axes.set_xlabel("code")
    axes.set_ylabel("VCCPA current (mA)")
    axes.legend(loc="upper left")
    save(axes, out / "trim.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the spec folder of a signoff run")
    parser.add_argument("out", type=Path, help="the folder for the PNG files")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    for make in (sparameters, compression_curve, trim_line):
        make(arguments.run, arguments.out)


if __name__ == "__main__":
    main()
