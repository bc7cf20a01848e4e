"""Crossings of process, supply, bias rail and temperature"""

import argparse
import itertools
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FOLDER = Path("build/crossings")
CONFIG = FOLDER / "lahar_drive_crossings.toml"
REPORT = Path("doc/crossings.rst")
# Leave out the powerdown bench, which takes about ten times as long as any other at
# a crossing, so that the campaign of both bands fits one working session
BENCHES = ["quiescent", "compression", "sparam", "sleep", "compression_5g4", "sparam_5g4"]
TRIAL = FOLDER / "trial"

# Transistor process against res, cap and hbt, named by both
PROCESSES = [("tt", None), ("ss", "wcs"), ("ff", "bcs"), ("ss", "bcs"), ("ff", "wcs")]
SUPPLIES = [1.9, 2.1]
BIAS_RAILS = [2.7, 3.3]
TEMPERATURES = [0, 70]
# The lumped inductors and the choke sit off the core, so they also run at -10 % and +10 %,
# with the RF benches of both bands, against each process pair at the low supply and bias
# rail when hot and at the high ones when cold
INDUCTOR_SCALES = [0.9, 1.1]
INDUCTOR_BENCHES = ["compression", "sparam", "compression_5g4", "sparam_5g4"]
INDUCTOR_ENDS = [(1.9, 2.7, 70), (2.1, 3.3, 0)]

ROW = re.compile(r"^row (\S+), (met|missed|measured|not measured)", re.M)
FIGURES = re.compile(r"^(\w+) [\w.-]+: (\w+=.*)$", re.M)


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    passives: str
    vdd: float
    vbias: float
    temperature: int
    inductor_scale: float = 1.0
    benches: tuple = tuple(BENCHES)


def crossings():
    for (process, passives), vdd, vbias, temperature in itertools.product(PROCESSES, SUPPLIES, BIAS_RAILS, TEMPERATURES):
        name = f"{process}_{passives or 'typ'}_vcc{vdd:.1f}_vbias{vbias:.1f}_{temperature}c".replace(".", "v")
        yield Crossing(name, process, passives, vdd, vbias, temperature)
    for (process, passives), (vdd, vbias, temperature), scale in itertools.product(PROCESSES, INDUCTOR_ENDS,
                                                                                    INDUCTOR_SCALES):
        name = f"{process}_{passives or 'typ'}_vcc{vdd:.1f}_vbias{vbias:.1f}_{temperature}c_l{scale:.1f}".replace(".", "v")
        yield Crossing(name, process, passives, vdd, vbias, temperature, scale, tuple(INDUCTOR_BENCHES))


def write_config():
    lines = ["# Crossings outside CI, written by lahar/crossings.py", 'include = "signoff/lahar_drive.toml"',
             'name = "lahar_drive_crossings"', ""]
    for crossing in crossings():
        lines += ["[[corner]]", f'name = "{crossing.name}"', f'process = "{crossing.process}"', f"vdd = {crossing.vdd}",
                  f"temp = {crossing.temperature}"]
        if crossing.passives:
            lines += [f'res = "{crossing.passives}"', f'cap = "{crossing.passives}"', f'hbt = "{crossing.passives}"']
        # The benches read inductor_scale from the environment and scale the netlist's inductors
        scale = f", inductor_scale = {crossing.inductor_scale}" if crossing.inductor_scale != 1.0 else ""
        lines += [f"params = {{vbias = {crossing.vbias}{scale}}}", ""]
    (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)
    (ROOT / CONFIG).write_text("\n".join(lines))


def command(crossing, benches=None, folder=FOLDER):
    # Simulate the schematics of the five blocks
    return ["signoff", "sim", str(CONFIG), *(benches or crossing.benches), "--corner", crossing.name, "--samples", "0",
            "-j", "1", "--schematic", "--out", str(folder / crossing.name)]


def run_one(crossing, source, benches=None):
    """Run one crossing. With benches, only those run, and the logs go to the trial folder."""
    name = crossing.name
    folder = TRIAL if benches else FOLDER
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    print(f"crossing {name}: started", flush=True)
    done = subprocess.run(command(crossing, benches, folder), cwd=ROOT, capture_output=True, text=True)
    (ROOT / folder / f"{name}.log").write_text(done.stdout + done.stderr)
    (ROOT / folder / f"{name}.exit").write_text(f"{done.returncode}\n")
    (ROOT / folder / f"{name}.commit").write_text(source + "\n")
    figures, missed, unmeasured = read_figures(done.stdout)
    state = "failed to run" if done.returncode and not figures else f"{len(missed)} rows missed"
    if unmeasured:
        state += f", {len(unmeasured)} not measured"
    print(f"crossing {name}: {state}", flush=True)
    return crossing, done.returncode, figures, missed, unmeasured, source


def read_figures(text):
    """The figures that signoff printed for each bench, and the rows that it marked missed or not measured."""
    figures = {}
    for bench, pairs in FIGURES.findall(text):
        for pair in pairs.split(", "):
            figure, _, value = pair.partition("=")
            figures[f"{bench}.{figure}"] = value
    found = ROW.findall(text)
    missed = sorted(row for row, status in found if status == "missed")
    unmeasured = sorted(row for row, status in found if status == "not measured")
    return figures, missed, unmeasured


def read_logs(default_source, partial=False):
    """Read back the last campaign from its logs in build/crossings.

    With partial, a crossing without a log is left out, and the names of those left out
    are returned beside the results. Without it, a missing log stops the report.
    """
    results, missing = [], []
    for crossing in crossings():
        log = ROOT / FOLDER / f"{crossing.name}.log"
        if not log.exists() and partial:
            missing.append(crossing.name)
            continue
        if not log.exists():
            raise SystemExit(f"crossings: {log} is missing, so the campaign has not run in full")
        figures, missed, unmeasured = read_figures(log.read_text())
        exit_file = log.with_suffix(".exit")
        if exit_file.exists():
            code = int(exit_file.read_text())
        elif figures:
            code = 0
        else:
            raise SystemExit(f"crossings: {log} holds no figure and no exit code")
        commit_file = log.with_suffix(".commit")
        source = commit_file.read_text().strip() if commit_file.exists() else default_source
        if source is None:
            raise SystemExit(f"crossings: no commit is recorded for {log}; give it with --commit")
        results.append((crossing, code, figures, missed, unmeasured, source))
    if partial:
        return results, missing
    return results


def commit():
    """The commit that the campaign runs on, marked where circuits or benches differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        raise SystemExit(f"crossings: git rev-parse failed: {head.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--", "circuits", "lahar", "layout", "signoff"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


def row_figures():
    """Map each row of the configuration to the figure it judges."""
    rows = {}
    for path in ("signoff/lahar_drive.limits.toml", "signoff/lahar_drive.toml"):
        for spec in tomllib.loads((ROOT / path).read_text()).get("spec", []):
            rows[spec["name"]] = spec["figure"]
    return rows


COLUMNS = ["sparam.s21_db", "sparam.s11_db", "sparam.k_min", "sparam.delta_max", "sparam.mu_min_30ghz",
           "sparam.mu_min_30ghz_return", "compression.op1db_dbm", "compression.vce_max_v",
           "compression.vce_steady_max_v", "compression.vce_steady_min_v", "compression.switch_vmax_v",
           "compression.switch_junction_min_v", "sparam_5g4.s21_db", "sparam_5g4.s11_db", "sparam_5g4.k_min",
           "sparam_5g4.delta_max", "sparam_5g4.mu_min_30ghz", "sparam_5g4.mu_min_30ghz_return",
           "compression_5g4.op1db_dbm", "compression_5g4.vce_max_v", "compression_5g4.switch_vmax_v",
           "compression_5g4.switch_junction_min_v", "quiescent.iq_ma", "quiescent.pdc_mw", "quiescent.driver_vce_v",
           "quiescent.driver_ma", "sleep.current_ua", "sleep.vce_max_v"]


def sources(results):
    """Name the commits that the crossings ran on, the most common first."""
    by_commit = {}
    for crossing, *_, source in results:
        by_commit.setdefault(source, []).append(crossing.name)
    ordered = sorted(by_commit.items(), key=lambda item: -len(item[1]))
    text = f"commit {ordered[0][0]}"
    for source, names in ordered[1:]:
        text += f", and those of {', '.join(names)} on commit {source}"
    return text


def write_report(results, missing=()):
    rows = row_figures()
    lines = [".. Written by lahar/crossings.py (make crossings). Do not edit by hand.", "",
             "Crossings", "=========", "",
             "The five sign-off corners move process, passives, supply, bias rail and temperature together.",
             f"This campaign runs the {', '.join(BENCHES[:-1])} and {BENCHES[-1]} benches at every other crossing",
             "that the specification's ranges allow, on the schematics of the five blocks of",
             "``signoff/lahar_drive.toml``. The transistor process runs with its own passives and",
             "against the other extreme of res, cap and hbt. Because the lumped inductors and the choke",
             f"sit off the core, the {', '.join(INDUCTOR_BENCHES[:-1])} and {INDUCTOR_BENCHES[-1]} benches also run with every",
             "inductor at 0.9 and 1.1 times its value, against each process pair at VCC 1.9 V, VBIAS 2.7 V",
             "and 70 C and at VCC 2.1 V, VBIAS 3.3 V and 0 C (the crossings whose names end in l0v9 and l1v1).",
             "Each crossing trims first, as every bench does. The campaign is not part of CI.", "",
             f"The figures below come from its run on {sources(results)}.", "",
             "You rerun it with ``make crossings``, which runs every crossing as",
             "``" + " ".join(command(Crossing("NAME", "", "", 0, 0, 0))) + "``,",
             "with the inductor crossings running their own benches alone.", "",
             "A figure in bold missed a row of the configuration at that crossing, and a bench that a",
             "crossing does not run reads \"not run\". The last column names every row missed there, and",
             "every row that got no figure because its bench failed.", ""]
    if missing:
        lines += [f"The campaign was stopped before {len(missing)} of its {len(results) + len(missing)} crossings ran, so",
                  "these have no figures and no row of theirs was judged: " + ", ".join(missing) + ".", ""]
    # Name a figure by its bench too where two benches print the same name
    short = [column.split(".")[1] for column in COLUMNS]
    header = ["Crossing"] + [column if short.count(name) > 1 else name for column, name in zip(COLUMNS, short)]
    header += ["Rows missed or not measured"]
    table = []
    for crossing, code, figures, missed, unmeasured, _ in results:
        if code and not figures:
            table.append([crossing.name] + ["not run"] * len(COLUMNS) + [f"run failed, exit {code}"])
            continue
        bold = {rows.get(row) for row in missed}
        cells = []
        for column in COLUMNS:
            if column.split(".")[0] not in crossing.benches:
                cells.append("not run")
                continue
            text = f"{float(figures[column]):.4g}" if column in figures else "no figure"
            cells.append(f"**{text}**" if column in bold else text)
        table.append([crossing.name] + cells
                     + [", ".join(missed + [f"{row} not measured" for row in unmeasured]) or "none"])
    widths = [max(len(row[index]) for row in [header] + table) for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines += [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)), rule]
    lines += [" ".join(text.ljust(width) for text, width in zip(row, widths)) for row in table]
    lines += [rule, ""]
    (ROOT / REPORT).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--only", nargs="*", help="crossing names to run")
    parser.add_argument("--report", action="store_true",
                        help="write the report again from the last campaign's logs, without running")
    parser.add_argument("--commit", help="with --report, the commit of any crossing whose log has none recorded")
    parser.add_argument("--partial", action="store_true",
                        help="with --report, report the crossings that have logs and name those that have none")
    parser.add_argument("--benches", nargs="+", help="run only these benches, into build/crossings/trial, without a report")
    options = parser.parse_args()
    if options.report:
        results, missing = read_logs(options.commit, partial=True) if options.partial else (read_logs(options.commit), [])
        write_report(results, missing)
        print(f"crossings: wrote {REPORT} from the logs of {len(results)} crossings"
              + (f", {len(missing)} without a log named as not run" if missing else ""))
        return 0

    # Take the commit first, since the tree may move on while the campaign runs
    source = commit()
    write_config()
    known = {crossing.name for crossing in crossings()}
    if unknown := sorted(set(options.only or []) - known):
        raise SystemExit(f"crossings: no crossing is named {', '.join(unknown)}")
    if unknown := sorted(set(options.benches or []) - set(BENCHES)):
        raise SystemExit(f"crossings: the campaign runs no bench named {', '.join(unknown)}")
    chosen = [crossing for crossing in crossings() if not options.only or crossing.name in options.only]
    with ThreadPoolExecutor(options.workers) as pool:
        results = list(pool.map(run_one, chosen, [source] * len(chosen), [options.benches] * len(chosen)))
    failed = [crossing.name for crossing, code, figures, *_ in results if code and not figures]
    if options.benches:
        print(f"crossings: {len(results)} run with {', '.join(options.benches)} alone, {len(failed)} failed to run; "
              f"logs in {TRIAL}, and no report written")
        return 1 if failed else 0

    # Report every crossing where all have logs, so that a rerun with --only joins the rest
    complete = all((ROOT / FOLDER / f"{crossing.name}.log").exists() for crossing in crossings())
    write_report(read_logs(source) if complete else results)
    print(f"crossings: {len(results)} run, {len(failed)} failed to run; see {REPORT}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
