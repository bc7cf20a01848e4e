"""Shared testbench parts."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from lahar import MeasurementError, rf, trim, waves

ROOT = Path(__file__).resolve().parents[2]
FREQUENCY = 2.45e9
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
RAMP = 200e-9
# Read code 0 only once the power-up with EN high has sequenced the output stage and the
# driver on. At code 0, where the sequencing currents are lowest, the output current comes
# within 0.1 % of its final value about 1.0 us after the start.
CODE_START = 1.2e-6
CODE_HOLD = 150e-9
CODE_WINDOW = 50e-9
RAILS = {"vcc": "icc", "vccpa": "iccpa", "vbias": "ibias"}
INDUCTOR_CELLS = ("lumped_inductor", "lumped_choke")
RF_STEP = 1 / FREQUENCY / 64
# Loosen the step control for DC records alone. Against the corner's reltol of 1e-4 the
# staircase readings moved by under 0.01 % and the run took a fifth of the time.
DC_OPTIONS = ".option reltol=1e-3 trtol=20"
# Rerun a DC record that stops on a time step with ngspice's own trtol of 7. One mismatch
# sample of the quiescent bench stopped on QF as the rails came up with trtol=20, and ran
# with 7, which takes about ten times as long, so only a failed record pays for it.
DC_RETRY_OPTIONS = ".option reltol=1e-3 trtol=7"
TIME_STEP = re.compile(r"timestep too small", re.I)
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"no such vector|unable to open|undefined parameter|could not find", re.I | re.M)


class BenchError(RuntimeError):
    """A simulation that failed or gave nothing to measure."""


@dataclass(frozen=True)
class Band:
    """One of the macro's two bands: the BAND pin's level, its centre and its edges."""

    name: str
    level: int
    frequency: float
    low: float
    high: float

    @property
    def step(self):
        """The transient step of an RF record, 64 points a cycle."""
        return 1 / self.frequency / 64

    def seconds(self, cycles):
        """The length of a record of this many cycles of the band centre."""
        return cycles / self.frequency


BANDS = {"2g45": Band("2g45", 0, 2.45e9, 2.4e9, 2.5e9), "5g4": Band("5g4", 1, 5.4e9, 5.3e9, 5.5e9)}


@dataclass
class Corner:
    name: str
    vdd: float
    vbias: float
    header: Path
    netlist: Path
    folder: Path
    top: str = ""
    band: Band = BANDS["2g45"]


def say(text):
    print(text, file=sys.stderr, flush=True)


def corner(band="2g45"):
    """Read the corner that signoff sets in the environment, in one band.

    A corner with the parameter inductor_scale, which only the crossings set, simulates
    a copy of the netlist whose lumped inductors and choke are scaled by it.
    """
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VBIAS")
    if missing := [name for name in needed if not os.environ.get(name)]:
        raise BenchError(f"run this bench through signoff; {', '.join(missing)} not set")
    name = os.environ.get("SIGNOFF_CORNER", "unnamed")
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    scale = inductor_scale(os.environ.get("SIGNOFF_INDUCTOR_SCALE"))
    if scale != 1.0:
        scaled = folder / "cells_inductors_scaled.spice"
        scaled.write_text(scale_inductors(netlist.read_text(), scale))
        say(f"{name}: inductors at {scale:g} times their values, in {scaled.name}")
        netlist = scaled
    return Corner(name, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VBIAS"]),
                  Path(os.environ["SIGNOFF_HEADER"]), netlist, folder, top_cell(), BANDS[band])


def inductor_scale(text):
    """The inductor scale of a corner from its parameter's text, 1 where it has none."""
    if text is None:
        return 1.0
    try:
        scale = float(text)
    except ValueError:
        raise BenchError(f"inductor_scale = {text!r} is not a number") from None
    if not 0.5 <= scale <= 1.5:
        raise BenchError(f"inductor_scale = {scale:g} lies outside 0.5 to 1.5")
    return scale


def scale_inductors(text, scale):
    """A netlist whose lumped_inductor and lumped_choke present scale times their inductance.

    Each definition is renamed with _nominal, and a wrapper of the old name passes l times
    scale and every other parameter on, so the Q and the choke's DC resistance stay.
    """
    wrappers = ["* Inductors scaled for a crossing"]
    for cell in INDUCTOR_CELLS:
        definition = re.compile(rf"^(\s*\.subckt\s+){cell}(\s.*)$", re.I | re.M)
        found = definition.findall(text)
        if not found:
            raise BenchError(f"the netlist defines no {cell}, so its inductors cannot be scaled")
        text = definition.sub(rf"\g<1>{cell}_nominal\g<2>", text)
        text = re.sub(rf"^(\s*\.ends\s+){cell}\b", rf"\g<1>{cell}_nominal", text, flags=re.I | re.M)
        words = found[0][1].split()
        parameters = [word.split("=")[0] for word in words if "=" in word]
        ports = [word for word in words if "=" not in word]
        if "l" not in [parameter.lower() for parameter in parameters]:
            raise BenchError(f"{cell} takes no parameter l, so it cannot be scaled")
        passed = [f"l={{l*{scale:.6g}}}" if parameter.lower() == "l" else f"{parameter}={{{parameter}}}"
                  for parameter in parameters]
        wrappers += [f".subckt {cell}{found[0][1]}", f"xnominal {' '.join(ports)} {cell}_nominal {' '.join(passed)}",
                     f".ends {cell}"]
    return text + "\n" + "\n".join(wrappers) + "\n"


def top_cell(neighbours=()):
    """The top cell's own text, without the includes that signoff's netlist replaces.

    neighbours names blocks that signoff's netlist lacks, whose files in circuits/ are
    included here instead.
    """
    text = (ROOT / "circuits" / "lahar_drive.spice").read_text()
    own = [f'.include "{ROOT / "circuits" / f"{name}.spice"}"' for name in neighbours]
    return "\n".join(own + [line for line in text.splitlines() if not line.lower().startswith(".include")])


def bits(code):
    if not 0 <= code <= 15:
        raise BenchError(f"trim code {code} is outside 0 to 15")
    return [(code >> bit) & 1 for bit in range(4)]


def fixture(at, code=None, staircase=False, rf="", ramp=True, ports=False, waves=None, trim_open=False,
            return_henry=None, enable_open=False, band_open=False, source_return="macro"):
    """The circuit around the top cell: supplies, reference, trim pins, source and load.

    Supplies ramp over RAMP, or start at their level where ramp is false so that an RF
    transient starts from the operating point. They reach the pins through 1 nH and
    0.5 ohm, and a zero-volt meter in each supply reads its current. With staircase,
    TRIM steps through codes 0 to 15, one every CODE_HOLD after CODE_START, with 2 ns
    edges. EN is driven to VBIAS through 1 kohm, as TRIM is, and BAND to the corner's band
    level, 0 or VBIAS, the same way. With ports, RFIN and RFOUT
    are the S-parameter ports of an sp analysis. waves replaces the wave of a supply, of
    IREF or of the EN or BAND driver by name (vcc, vccpa, vbias, iref, en, band), trim_open
    leaves the TRIM pins unconnected, enable_open leaves EN unconnected and band_open BAND. With return_henry, the macro's ground
    reaches the board ground through that inductance. The supplies, the reference, the
    trim drivers and the load return to the board, and the RF source to the macro's
    ground, as the transmitter that drives RFIN on the same die does. With source_return
    "board", port 1 of an sp analysis returns to the board instead, as a source off the
    die does. The levels vdd and vbias come from the corner's header.
    """
    if source_return not in ("macro", "board"):
        raise BenchError(f"the RF source returns to the macro or the board, not {source_return!r}")
    if source_return == "board" and not ports:
        raise BenchError("the RF source can return to the board only as port 1 of an sp analysis")

    def level(value):
        return f"pwl(0 0 {RAMP} {{{value}}})" if ramp else f"dc {{{value}}}"

    given = {"vcc": level("vdd"), "vccpa": level("vdd"), "vbias": level("vbias"), "iref": level("120u"),
             "en": level("vbias"), "band": level(f"{at.band.level}*vbias")} | (waves or {})
    # Return the supplies, reference, trim drivers and load to the board, which is node 0 unless a
    # return inductance is given. The macro's own ground stays node 0, because ngspice joins every
    # node named gnd to it.
    board = "board" if return_henry else "0"
    source_ground = board if source_return == "board" else "0"
    lines = ["* supplies"] + [f"vsupply_{rail} supply_{rail} {board} {given[rail]}" for rail in RAILS]
    for rail in RAILS:
        lines += [f"vmeter_{rail} supply_{rail} fed_{rail} 0",
                  f"rfeed_{rail} fed_{rail} wire_{rail} 0.5",
                  f"lfeed_{rail} wire_{rail} {rail} 1n"]
    lines += ["* reference", f"iref iref {board} {given['iref']}", "* trim pins"]
    for bit in range(4 * (not trim_open)):
        if staircase:
            points = ["0 0"]
            for step in range(1, 16):
                edge = CODE_START + (step - 1) * CODE_HOLD
                before, after = ((step - 1) >> bit) & 1, (step >> bit) & 1
                if before != after:
                    points += [f"{edge:.4e} {{{before}*vbias}}", f"{edge + 2e-9:.4e} {{{after}*vbias}}"]
            lines.append(f"vdrive_trim{bit} drive_trim{bit} {board} pwl(" + " ".join(points) + ")")
        else:
            lines.append(f"vdrive_trim{bit} drive_trim{bit} {board} {level(f'{bits(code)[bit]}*vbias')}")
        lines.append(f"rtrim{bit} drive_trim{bit} trim{bit} 1k")
    if not enable_open:
        lines += ["* enable pin", f"vdrive_en drive_en {board} {given['en']}", "ren drive_en en 1k"]
    if not band_open:
        lines += ["* band pin", f"vdrive_band drive_band {board} {given['band']}", "rband drive_band band 1k"]
    if ports:
        lines += ["* ports", f"vport1 rfin {source_ground} dc 0 ac 1 portnum 1 z0 {SOURCE_OHMS}",
                  f"vport2 rfout {board} dc 0 ac 0 portnum 2 z0 {LOAD_OHMS}"]
    else:
        lines += ["* source and load", rf or "vsource source 0 0", f"rsource source rfin {SOURCE_OHMS}",
                  f"rload rfout {board} {LOAD_OHMS}"]
    if return_henry:
        lines += ["* ground return", f"lreturn 0 board {return_henry:.4e}"]
    lines += ["xdut rfin rfout vcc vccpa vbias iref trim0 trim1 trim2 trim3 en band 0 lahar_drive"]
    return "\n".join(lines)


def deck(at, title, body, control):
    """A whole deck: the corner's header, the cells, the top cell, the fixture and the control."""
    return "\n".join([f"* {title}", f'.include "{at.header}"', f'.include "{at.netlist}"', at.top,
                      body, ".control", "set wr_singlescale", "set wr_vecnames", control, ".endc", ".end", ""])


def simulate(at, name, text):
    """Run one deck in the corner's folder and return its log; any ngspice error raises.

    A DC record that stops on a time step runs once more with DC_RETRY_OPTIONS.
    """
    path = at.folder / f"{name}.sp"
    path.write_text(text)
    log = at.folder / f"{name}.log"
    say(f"{at.name}: running {name}")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=at.folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    if done.returncode != 0 or (found := ERRORS.search(output)):
        if DC_OPTIONS in text and TIME_STEP.search(output):
            say(f"{at.name}: {name} stopped on a time step, so it runs again with {DC_RETRY_OPTIONS}")
            return simulate(at, name, text.replace(DC_OPTIONS, DC_RETRY_OPTIONS))
        where = found.group(0).strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed in {name} ({where}); see {log}")
    return output


def code_window(code):
    start = CODE_START + (code - 1) * CODE_HOLD if code else 0.0
    end = CODE_START + code * CODE_HOLD
    return end - CODE_WINDOW, end


def staircase(at, name="staircase", temperature=None):
    """Step TRIM through every code in one transient with no RF, and read each code's VCCPA current."""
    control = [f"option temp={temperature}" if temperature is not None else "",
               f"tran 1n {CODE_START + 15 * CODE_HOLD:.4e} 0 5n"]
    body = fixture(at, staircase=True) + "\n" + DC_OPTIONS
    for code in range(16):
        start, end = code_window(code)
        control += [f"echo reading {code}", f"meas tran iccpa avg i(vmeter_vccpa) from={start:.4e} to={end:.4e}"]
    log = simulate(at, name, deck(at, f"trim staircase at {at.name}", body, "\n".join(control)))
    readings = {int(label): text for label, text in split_readings(log).items()}
    if sorted(readings) != list(range(16)):
        raise BenchError(f"the staircase log of {name} lacks some codes: {sorted(readings)}")
    return readings


def split_readings(log):
    """Cut a log at the lines 'reading LABEL' that the deck echoes, into {LABEL: the text after it}."""
    readings = {}
    for chunk in re.split(r"(?m)^reading ", log)[1:]:
        label, _, text = chunk.partition("\n")
        readings[label.strip()] = text
    return readings


def trimmed(at, name="staircase", temperature=None):
    """Trim one part at this corner and sample. Returns (result, readings by code)."""
    readings = staircase(at, name, temperature)
    result = trim.trim(lambda code: readings[code])
    say(f"{at.name}: trimmed to code {result.code}, {result.current * 1e3:.3f} mA"
        + ("" if result.in_range else ", out of range"))
    return result, readings


def power_mw(at, currents):
    return 1e3 * (at.vdd * (currents["icc"] + currents["iccpa"]) + at.vbias * currents["ibias"])


def sine(amplitude, frequency):
    return f"vsource source 0 sin(0 {{amplitude}} {frequency})\n.param amplitude={amplitude:.6e}"


def sweep_deck(at, name, label, body, saved, points, stop):
    """Run the sweep points [(index, input dBm)] in one deck called label.

    Each point writes NAME{index}.dat with the saved vectors.
    """
    lines = []
    for index, power in points:
        lines += [f"alterparam amplitude = {rf.source_peak(power, SOURCE_OHMS):.6e}", "reset",
                  f"tran {at.band.step:.4e} {stop:.4e} 0 {at.band.step:.4e}", f"wrdata {name}{index}.dat {' '.join(saved)}",
                  "destroy all"]
    title = f"{name} sweep at {at.name}" if len(points) > 1 else f"{name} point {points[0][0]} at {at.name}"
    simulate(at, label, deck(at, title, body, "\n".join(lines)))


def power_sweep(at, name, body, saved, powers, first, stop, measure):
    """Run a transient at each input power until the chain has compressed by 1 dB.

    The first `first` powers run in one deck. Each later power runs alone, and only while
    the points so far have not reached the 1 dB point, because points past it bear on no
    figure. Each point writes NAME{index}.dat with the saved vectors, and measure(index)
    returns its output power in dBm. Returns the output powers of the points that ran.
    """
    sweep_deck(at, name, name, body, saved, [(index, powers[index]) for index in range(first)], stop)
    outputs = [measure(index) for index in range(first)]
    for index in range(first, len(powers)):
        if compressed(powers[:index], outputs):
            break
        sweep_deck(at, name, f"{name}{index}", body, saved, [(index, powers[index])], stop)
        outputs.append(measure(index))
    return numpy.array(outputs)


def compressed(powers, outputs):
    """Whether a sweep's points already hold a gain 1 dB under that of the first point."""
    gain = numpy.asarray(outputs) - numpy.asarray(powers)
    return bool(numpy.any(gain <= gain[0] - 1.0))


def read_record(at, name):
    path = at.folder / name
    try:
        return waves.read_wrdata(path)
    except MeasurementError as error:
        raise BenchError(f"{path}: {error}") from None


def read_vector(record, name):
    """One vector of a record by name, refused where the record lacks it."""
    if name.lower() not in record:
        raise BenchError(f"the record has no vector {name}")
    return record[name.lower()]


def show(name, value):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}", flush=True)


def main(run):
    """Run a bench body and turn any failure into a non-zero exit with one clear line.

    A bench shared by both bands takes its band from the argument --band NAME (2g45 or
    5g4), which its command in the configuration gives.
    """
    arguments = sys.argv[1:]
    band = "2g45"
    if arguments[:1] == ["--band"] and len(arguments) == 2 and arguments[1] in BANDS:
        band = arguments[1]
    elif arguments:
        print(f"bench failed: arguments {' '.join(arguments)} are not --band with one of {', '.join(BANDS)}",
              file=sys.stderr)
        sys.exit(1)
    try:
        run(corner(band))
    except (BenchError, MeasurementError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def check_bias(result, current, tolerance=0.03):
    """Refuse an RF run whose output current differs from the trim reading at the same code."""
    if abs(current - result.current) > tolerance * result.current:
        raise BenchError(f"the output current under RF is {current * 1e3:.3f} mA, against {result.current * 1e3:.3f} mA "
                         f"read at code {result.code}; the operating point is not the trimmed one")


def printed(log, name):
    """The value of a line 'name = number' that ngspice's print wrote."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise BenchError(f"the log holds {len(found)} lines for {name}, not one")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{name} = {found[0]} is not a number") from None


def flat_text(at, body):
    """The cells, the top cell and the fixture as one text, for finding devices."""
    return "\n".join([at.netlist.read_text(), at.top, body])


def window_mean(time, values, start, stop):
    """The time average of a record between two instants."""
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise BenchError(f"the record holds fewer than two points between {start:.3e} and {stop:.3e} s")
    return float(numpy.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
