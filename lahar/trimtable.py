"""Trim table of the datasheet"""

import argparse
import json
import os
import re
import sys
import textwrap
import tomllib
from pathlib import Path

from lahar import MeasurementError, trim
from lahar.benches import common

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/lahar_drive.toml")
RUN = Path("build/signoff/lahar_drive/spec")
OUT = Path("build/datasheet/trim_table.rst")


class TableError(MeasurementError):
    """Raised when a run lacks what a datasheet table needs."""


def configuration(path):
    """The corners and rows of a signoff configuration and its includes.

    Returns (corners, rows), where each row carries the key 'origin' with the file that
    holds it. Paths in include are relative to the project's root, as signoff reads them.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"cannot read the configuration {path}: {error}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path} is not valid TOML: {error}") from None

    # Read the included files first, as signoff adds them up
    corners, rows = [], []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = configuration(_project_path(name))
        corners += more_corners
        rows += more_rows
    corners += [corner["name"] for corner in data.get("corner", [])]
    rows += [dict(row, origin=str(path)) for row in data.get("spec", [])]
    return corners, rows


def _project_path(name):
    path = Path(name)
    return path if path.is_absolute() else ROOT / path


def shown(path):
    """A path as the reader would type it, from the project's root where it lies inside."""
    path = Path(os.path.abspath(path))
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run_source(run):
    """Say which command made a spec folder, and which blocks were extracted.

    signoff leaves the netlists it simulated beside the spec folder, named NAME.spice when
    extracted and NAME.schematic.spice when not, and report.json only after signoff run.
    """
    top = Path(run).parent
    netlists = sorted((top / "netlists").glob("*.spice"))
    if not netlists:
        raise TableError(f"{top / 'netlists'} holds no netlist, so the source of the figures is unknown")

    # Name the command
    report = top / "report.json"
    if report.is_file():
        try:
            verdict = json.loads(report.read_text()).get("verdict")
        except (OSError, ValueError, AttributeError) as error:
            raise TableError(f"cannot read {report}: {error}") from None
        command = "a partial signoff run (--only)" if verdict == "PARTIAL" else "a whole signoff run"
    else:
        command = "a signoff sim run, not a sign-off"

    # Name the extracted blocks
    extracted = [path.name.removesuffix(".spice") for path in netlists if not path.name.endswith(".schematic.spice")]
    if extracted:
        blocks = f"{', '.join(extracted)} extracted from its layout and the other blocks at schematic"
    else:
        blocks = "every block at schematic"
    return f"{command}, with {blocks}"


def command_line(target, module, arguments, run, out):
    """The command that wrote a table, as its make target where the arguments are the defaults."""
    if (arguments.run, arguments.out, arguments.config) == (run, out, CONFIG):
        return target
    words = ["python3 -m", module, str(arguments.run), str(arguments.out)]
    return " ".join(words + (["--config", str(arguments.config)] if arguments.config != CONFIG else []))


def paragraph(text):
    return textwrap.wrap(text, 100, break_on_hyphens=False) + [""]


def rst_table(header, rows):
    """A reStructuredText simple table."""
    widths = [max(len(row[index]) for row in [header] + rows) for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def staircase(path):
    """The VCCPA current in amps at every code 0 to 15 of one staircase log, and its chunks."""
    try:
        log = Path(path).read_text(errors="replace")
    except OSError as error:
        raise TableError(f"cannot read the staircase log {path}: {error}") from None

    # Check the labels before cutting, since a repeated label would overwrite its first chunk
    labels = re.findall(r"(?m)^reading (.*)$", log)
    repeated = sorted({label.strip() for label in labels if labels.count(label) > 1})
    if repeated:
        raise TableError(f"{path}: code {', '.join(repeated)} is read more than once")
    chunks = common.split_readings(log)
    wanted = {str(code) for code in trim.CODES}
    if set(chunks) != wanted:
        missing = sorted(wanted - set(chunks), key=int)
        strange = sorted(set(chunks) - wanted)
        raise TableError(f"{path}: " + "; ".join(
            ([f"code {', '.join(missing)} missing"] if missing else [])
            + ([f"unknown label {', '.join(repr(label) for label in strange)}"] if strange else [])))

    # Read each code as the trim reads it
    readings = {}
    for code in trim.CODES:
        try:
            readings[code] = trim.parse_reading(chunks[str(code)])
        except trim.TrimError as error:
            raise TableError(f"{path}: code {code}: {error}") from None
    return readings, {code: chunks[str(code)] for code in trim.CODES}


def trim_corners(run, corners):
    """Read each corner's staircase and trim it. Returns {corner: (currents by code, TrimResult)}."""
    if not corners:
        raise TableError("no corner to tabulate")
    results = {}
    for corner in corners:
        folder = Path(run) / "quiescent" / corner
        if not folder.is_dir():
            raise TableError(f"the run has no quiescent bench at corner {corner} ({folder} is missing)")
        path = folder / "staircase.log"
        currents, chunks = staircase(path)
        common.say(f"trim table: {corner}: read codes 0 to 15 from {shown(path)}")
        try:
            result = trim.trim(lambda code: chunks[code])
        except trim.TrimError as error:
            raise TableError(f"{path}: the trim stops: {error}") from None
        common.say(f"trim table: {corner}: trim picks code {result.code}, {result.current * 1e3:.3f} mA")
        results[corner] = (currents, result)
    return results


def untrimmed_spread(results, code=trim.UNTRIMMED_CODE):
    """The lowest and highest current over the corners at one code, as ((corner, A), (corner, A))."""
    currents = [(corner, readings[code]) for corner, (readings, _) in results.items()]
    return min(currents, key=lambda pair: pair[1]), max(currents, key=lambda pair: pair[1])


def trim_table(run, corners, command):
    """The text of doc/trim_table.rst for one run."""
    run = Path(run)
    source = run_source(run)
    results = trim_corners(run, corners)

    # Tabulate every code, with the picked one in bold
    header = ["Code"] + list(corners)
    rows = []
    for code in trim.CODES:
        cells = [str(code)]
        for corner in corners:
            currents, result = results[corner]
            text = f"{currents[code] * 1e3:.2f}"
            cells.append(f"**{text}**" if code == result.code else text)
        rows.append(cells)
    picked = [results[corner][1] for corner in corners]
    rows.append(["Picked code"] + [str(result.code) for result in picked])
    rows.append(["Trimmed (mA)"] + [f"{result.current * 1e3:.2f}" + ("" if result.in_range else " out of range")
                                    for result in picked])

    # Give the spread at the mid code
    (low_corner, low), (high_corner, high) = untrimmed_spread(results)
    low_ma, high_ma = low * 1e3, high * 1e3
    first, last = common.code_window(0)
    hold_ns = common.CODE_HOLD * 1e9
    window_ns = (last - first) * 1e9
    target_ma = trim.TARGET_A * 1e3

    lines = [f".. Generated by lahar/trimtable.py with '{command}'. Do not edit by hand.",
             f".. Run folder {shown(run)}, from {source}.",
             ""]
    lines += paragraph(
        "The table gives the output stage's quiescent current, read at the VCCPA pin with no RF, at every trim "
        "code and corner. The quiescent testbench steps TRIM through codes 0 to 15 in one transient, holding "
        f"each code for {hold_ns:.0f} ns, and each figure is the mean over the last {window_ns:.0f} ns of its "
        "step, after the current has settled. The trim procedure reads the codes that it needs from that "
        f"record, and the code that it picks at each corner is in bold. It aims at {target_ma:g} mA, and a "
        f"trimmed current more than {trim.TOLERANCE * 100:g} % away is marked out of range.")
    lines += paragraph(f"Every figure comes from {source}, in ``{shown(run)}``.")
    lines += [".. table:: Output quiescent current in mA", ""]
    lines += ["   " + line for line in rst_table(header, rows)] + [""]
    lines += paragraph(
        f"Before trim, at the mid code {trim.UNTRIMMED_CODE}, the current lies between {low_ma:.2f} mA "
        f"({low_corner}) and {high_ma:.2f} mA ({high_corner}) over the corners, a spread of "
        f"{high_ma - low_ma:.2f} mA or {100 * (high_ma - low_ma) / target_ma:.1f} % of {target_ma:g} mA.")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, nargs="?", default=RUN, help="the spec folder of a signoff run")
    parser.add_argument("out", type=Path, nargs="?", default=OUT, help="the reStructuredText file to write")
    parser.add_argument("--config", type=Path, default=CONFIG, help="the configuration that names the corners")
    arguments = parser.parse_args()
    command = command_line("make trim-table", "lahar.trimtable", arguments, RUN, OUT)
    try:
        corners, _ = configuration(arguments.config)
        text = trim_table(arguments.run, corners, command)
    except MeasurementError as error:
        print(f"trim table failed: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    common.say(f"trim table: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
