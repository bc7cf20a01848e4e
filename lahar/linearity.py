"""AM-AM curves of the model at every corner"""

import argparse
import re
import sys
from pathlib import Path

import numpy

from lahar import MeasurementError, amam, rf

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
POWERS = numpy.arange(-40.0, 5.01, 0.25)


def say(text):
    print(text, file=sys.stderr, flush=True)


def figure(log, name):
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", log)
    if len(found) != 1:
        raise MeasurementError(f"the model bench's log holds {len(found)} lines for {name}, not one")
    return float(found[0])


def parameters(folder):
    """The model's parameters and supply that the model bench took at one corner."""
    log_path, header_path = folder / "command.log", folder / "header.spice"
    for path in (log_path, header_path):
        if not path.is_file():
            raise MeasurementError(f"{path} is missing; run the model bench first")
    log = log_path.read_text(errors="replace")
    supply = re.search(r"(?m)^\.param vdd=(\S+)$", header_path.read_text())
    if not supply:
        raise MeasurementError(f"{header_path} gives no vdd")
    given = amam.Parameters(gain_db=figure(log, "gain_db"), iq=figure(log, "iq_ma") * 1e-3,
                            knee=figure(log, "knee_v"), load=figure(log, "load_ohm"))
    return given, float(supply.group(1))


def plot(curves, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    axes = pyplot.figure(figsize=(6.4, 4.0), dpi=80).add_subplot()
    axes.set_title("AM-AM model at each corner", fontsize=11)
    axes.grid(True, alpha=0.3)
    for corner, (outputs, point) in curves.items():
        axes.plot(POWERS, outputs - POWERS, label=f"{corner}, OP1dB {point.op1db_dbm:+.1f} dBm")
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("gain (dB)")
    axes.legend(loc="lower left", fontsize=8)
    axes.figure.text(0.01, 0.01, "AM-AM model, parameters from the model bench of signoff run signoff/lahar_drive.toml",
                     fontsize=7, color="gray")
    axes.figure.tight_layout(rect=(0, 0.03, 1, 1))
    axes.figure.savefig(path)
    pyplot.close(axes.figure)
    say(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the spec folder of a signoff run")
    parser.add_argument("library", type=Path, help="the compiled model")
    parser.add_argument("out", type=Path, help="the folder for the curves")
    parser.add_argument("picture", type=Path, help="the PNG file to write")
    arguments = parser.parse_args()
    library = arguments.library.resolve()
    if not library.is_file():
        raise SystemExit(f"{library} is missing; run make first")

    # Sweep each corner, and write its curve
    curves = {}
    try:
        for corner in CORNERS:
            given, supply = parameters(arguments.run / "model" / corner)
            say(f"{corner}: sweeping the model with {given.instance()} at {supply} V")
            outputs = amam.sweep(given, supply, POWERS, arguments.out / corner, library)
            point = rf.op1db(POWERS, outputs)
            curves[corner] = (outputs, point)
            rows = ["input_dbm,output_dbm"] + [f"{power:.2f},{output:.4f}" for power, output in zip(POWERS, outputs)]
            (arguments.out / f"{corner}.csv").write_text("\n".join(rows) + "\n")
            say(f"{corner}: OP1dB {point.op1db_dbm:+.2f} dBm, closed form {amam.op1db_dbm(given, supply):+.2f} dBm")
    except MeasurementError as error:
        raise SystemExit(f"linearity: {error}") from None
    plot(curves, arguments.picture)


if __name__ == "__main__":
    main()
