"""Network efficiency and impedances"""

import argparse
import math
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from lahar import MeasurementError, waves

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "lahar_drive.limits.toml"
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
OPTIONS = ".option method=gear reltol=1e-4 klu pivrel=1e-2"
NETLISTS = {"extracted": ROOT / "build" / "extracted" / "output_core_merged.spice",
            "schematic": ROOT / "circuits" / "output_core.spice"}
BLOCKS = ("input_match", "driver", "interstage", "output_match")
FREQUENCIES = (2.45e9, 5.4e9)
# Sweep in 50 MHz steps, so that both band centres are points of the sweep
SWEEP = (60, 2.45e9, 5.4e9)
# The top cell's network instances, each with its input and output port first
NETWORKS = {"input": "xinput", "interstage": "xinterstage", "output": "xoutput"}


@dataclass(frozen=True)
class Port:
    """What one network does at one frequency."""

    efficiency: float
    input_ohms: complex
    load_ohms: complex
    input_w: float
    output_w: float


def power(volts, amperes):
    """The real power of peak phasors, flowing in the direction of the current."""
    volts, amperes = complex(volts), complex(amperes)
    if not (math.isfinite(abs(volts)) and math.isfinite(abs(amperes))):
        raise MeasurementError(f"port phasors {volts!r} and {amperes!r} are not finite")
    return 0.5 * (volts * amperes.conjugate()).real


def impedance(volts, amperes):
    """V / I at a port, with I flowing into the impedance."""
    volts, amperes = complex(volts), complex(amperes)
    if not (math.isfinite(abs(volts)) and math.isfinite(abs(amperes))):
        raise MeasurementError(f"port phasors {volts!r} and {amperes!r} are not finite")
    if abs(amperes) == 0.0:
        raise MeasurementError("no current flows at the port, so it has no impedance")
    return volts / amperes


def port(input_v, input_i, output_v, output_i):
    """Efficiency and impedances of a two-port from its port phasors.

    input_i flows into the network at its input, output_i out of the network into its
    load. The input impedance is what the source or transistor sees, the load impedance
    what the network drives.
    """
    delivered, taken = power(output_v, output_i), power(input_v, input_i)
    if taken <= 0.0:
        raise MeasurementError(f"the network takes {taken:.3e} W at its input, so it has no efficiency")
    return Port(delivered / taken, impedance(input_v, input_i), impedance(output_v, output_i), taken, delivered)


def measure(record, network, frequency):
    """Read one network's ports at one frequency from a wrdata record of the meters."""
    scale = record.get("frequency")
    if scale is None:
        raise MeasurementError("the record has no frequency scale")
    index = int(numpy.argmin(abs(scale - frequency)))
    if abs(scale[index] - frequency) > 1e6:
        raise MeasurementError(f"the record has no point at {frequency / 1e9:g} GHz")

    def vector(name):
        if name not in record:
            raise MeasurementError(f"the record has no vector {name}")
        return record[name][index]

    return port(vector(f"v(xdut.{network}_in_port)"), vector(f"i(v.xdut.vmeter_{network}_in)"),
                vector(f"v(xdut.{network}_out_port)"), vector(f"i(v.xdut.vmeter_{network}_out)"))


def metered_top(text):
    """The top cell with a zero-volt meter in series with each network's input and output port."""
    lines, found = [], set()
    for line in text.splitlines():
        fields = line.split()
        network = next((name for name, instance in NETWORKS.items() if fields and fields[0].lower() == instance), None)
        if network is None:
            lines.append(line)
            continue
        if len(fields) < 4:
            raise MeasurementError(f"the instance line of {fields[0]} has too few nodes: {line}")
        outer_in, outer_out = fields[1], fields[2]
        fields[1:3] = [f"{network}_in_port", f"{network}_out_port"]
        lines += [f"vmeter_{network}_in {outer_in} {network}_in_port 0", " ".join(fields),
                  f"vmeter_{network}_out {network}_out_port {outer_out} 0"]
        found.add(network)
    if missing := sorted(set(NETWORKS) - found):
        raise MeasurementError(f"the top cell has no instance of {', '.join(missing)}")
    return "\n".join(lines)


def corner_header(name, limits=LIMITS):
    """The model library calls, options and levels of one corner of the locked limits."""
    corners = {item["name"]: item for item in tomllib.loads(Path(limits).read_text()).get("corner", [])}
    if name not in corners:
        raise MeasurementError(f"{limits} has no corner {name}; it has {', '.join(corners)}")
    item = corners[name]
    process = item["process"]
    libraries = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
                 ("cornerRES.lib", f"res_{item.get('res', 'typ')}"), ("cornerCAP.lib", f"cap_{item.get('cap', 'typ')}"),
                 ("cornerHBT.lib", f"hbt_{item.get('hbt', 'typ')}"), ("cornerDIO.lib", f"dio_{process}")]
    models = MODELS.replace("$PDK_ROOT", _pdk_root())
    lines = [f"* {name}"] + [f".lib {models}/{library} {section}" for library, section in libraries]
    lines += [f".include {models}/sg13g2_bondpad.lib", OPTIONS, f".temp {item['temp']}",
              f".param vdd={item['vdd']}", f".param vbias={item['params']['vbias']}"]
    return "\n".join(lines) + "\n", float(item["vdd"]), float(item["params"]["vbias"])


def start_up():
    """The ngspice start-up file: one thread and the kit's compiled device models."""
    osdi = sorted((Path(_pdk_root()) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise MeasurementError("the kit's compiled device models are missing")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi '{path}'" for path in osdi]
    return "\n".join(lines) + "\n"


def _pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasurementError("PDK_ROOT is not set")
    return root


def cells(core):
    """The blocks' text: the output core as given, the others from circuits/."""
    texts = [f'.include "{core}"']
    texts += [f'.include "{ROOT / "circuits" / f"{block}.spice"}"' for block in BLOCKS]
    return "\n".join(texts) + "\n"


def run_state(at, band, code, out):
    """One AC run of the whole chain at its bias in one band, read at each network's ports."""
    from lahar.benches import common

    at = common.Corner(at.name, at.vdd, at.vbias, at.header, at.netlist, out, at.top, common.BANDS[band])
    body = common.fixture(at, code=code, ramp=False, rf="vsource source 0 dc 0 ac 1")
    vectors = []
    for network in NETWORKS:
        vectors += [f"v(xdut.{network}_in_port)", f"i(v.xdut.vmeter_{network}_in)",
                    f"v(xdut.{network}_out_port)", f"i(v.xdut.vmeter_{network}_out)"]
    control = ["op", "print i(vmeter_vccpa)", f"ac lin {SWEEP[0]} {SWEEP[1]:.4e} {SWEEP[2]:.4e}",
               f"wrdata networks_{band}.dat {' '.join(vectors)}"]
    log = common.simulate(at, f"networks_{band}", common.deck(at, f"networks in band {band} at {at.name}", body,
                                                              "\n".join(control)))
    common.say(f"{at.name}: band {band}, the output draws {common.printed(log, 'i(vmeter_vccpa)') * 1e3:.3f} mA")
    return waves.read_wrdata(out / f"networks_{band}.dat")


def table(results):
    """The figures as text, one line a network, band and frequency."""
    lines = [f"{'network':<11} {'band':<5} {'GHz':>5} {'efficiency':>10} {'loss dB':>8} "
             f"{'input ohm':>20} {'load ohm':>20}"]
    for (network, band, frequency), item in results.items():
        loss = -10 * math.log10(item.efficiency) if item.efficiency > 0 else math.inf
        lines.append(f"{network:<11} {band:<5} {frequency / 1e9:>5.2f} {item.efficiency:>10.3f} {loss:>8.2f} "
                     f"{_ohms(item.input_ohms):>20} {_ohms(item.load_ohms):>20}")
    return "\n".join(lines) + "\n"


def _ohms(value):
    return f"{value.real:.1f} {'+' if value.imag >= 0 else '-'} j{abs(value.imag):.1f}"


def main(arguments=None):
    from lahar.benches import common

    parser = argparse.ArgumentParser(description="AC check of the networks in both bands")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--netlist", choices=sorted(NETLISTS), default="extracted")
    parser.add_argument("--code", type=int, help="trim code; by default the code that trim picks at the corner")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "networks")
    options = parser.parse_args(arguments)

    try:
        core = NETLISTS[options.netlist]
        if not core.exists():
            raise MeasurementError(f"{core} is missing; run make extracted first")
        folder = (options.out / options.corner).resolve()
        folder.mkdir(parents=True, exist_ok=True)

        # Write the corner's header and the cells
        header, vdd, vbias = corner_header(options.corner)
        (folder / "header.spice").write_text(header)
        (folder / "cells.spice").write_text(cells(core))
        (folder / ".spiceinit").write_text(start_up())
        top = metered_top(common.top_cell())
        at = common.Corner(options.corner, vdd, vbias, folder / "header.spice", folder / "cells.spice", folder, top)

        # Trim first, so that the chain runs at the code that trim picks at the corner
        code = options.code
        if code is None:
            code = common.trimmed(at)[0].code
        common.bits(code)

        # Run both bands and read every network at both centres
        results = {}
        for band in common.BANDS:
            record = run_state(at, band, code, folder)
            for network in NETWORKS:
                for frequency in FREQUENCIES:
                    results[(network, band, frequency)] = measure(record, network, frequency)
    except (MeasurementError, common.BenchError) as error:
        print(f"networks failed: {error}", file=sys.stderr)
        return 1

    text = (f"# networks at {options.corner}, {options.netlist} core, trim code {code}, AC from a 50 ohm source\n"
            + table(results))
    (folder / "networks.txt").write_text(text)
    print(text, end="", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
