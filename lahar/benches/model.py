"""AM-AM model testbench"""

import re

import numpy

from lahar import amam, rf
from lahar.benches import common

SMALL_DBM = -40.0
# Step through compression, which lies between -9.2 and -8.1 dBm in at the five corners of
# the 2.45 GHz band. Each point past the first five runs alone, and only until the sweep has
# reached the 1 dB point, so the steps up to 0 dBm cost nothing in a band that compresses
# there and reach compression in a band with less gain.
TRANSISTOR_DBM = numpy.array([-30.0, -11, -10, -9, -8, -7, -6, -5, -4, -3, -2, -1, 0])
FIRST_POINTS = 5
MODEL_DBM = numpy.arange(-30.0, 5.01, 0.5)
CYCLES = 8
# Run 22.05 cycles, the 9 ns that the record of the 2.45 GHz band has always had
STOP_CYCLES = 22.05
CELLS = 16
KNEE_SHARE = 0.9
SWEEP_DEPTH = 1.2


def block_deck(at, title, body, control):
    """A deck of a block alone: the corner's header, the cells and the block's own circuit."""
    return "\n".join([f"* {title}", f'.include "{at.header}"', f'.include "{at.netlist}"', body, ".control",
                      "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end", ""])


def small_signal_gain(at, result):
    """Transducer gain of the whole chain at the trimmed code, from a small tone."""
    amplitude = rf.source_peak(SMALL_DBM, common.SOURCE_OHMS)
    body = common.fixture(at, code=result.code, rf=common.sine(amplitude, at.band.frequency), ramp=False)
    control = [transient(at), "wrdata gain.dat v(rfout)"]
    common.simulate(at, "gain", common.deck(at, f"small-signal gain at {at.name}", body, "\n".join(control)))
    record = common.read_record(at, "gain.dat")
    output = abs(rf.phasor(record["time"], record["v(rfout)"], at.band.frequency, CYCLES))
    return rf.transducer_gain_db(amplitude, output, common.SOURCE_OHMS, common.LOAD_OHMS)


def transient(at):
    return f"tran {at.band.step:.4e} {at.band.seconds(STOP_CYCLES):.4e} 0 {at.band.step:.4e}"


def load_line(at):
    """The load-line figure: the parallel resistance at the collectors and the match's efficiency.

    The output match, loaded by 50 ohm, is driven at the collectors by a 1 A AC current at the
    band centre, with BAND at the band's level. Its switch hold runs from the supply, as it runs
    from the switched supply in the chain.
    """
    body = "\n".join(["vsupply vccpa 0 {vdd}", "vbias vbias 0 {vbias}", f"vband band 0 {{{at.band.level}*vbias}}",
                      "iprobe 0 collectors dc 0 ac 1", "xmatch collectors rfout vccpa band vbias vbias vccpa 0 output_match",
                      f"rload rfout 0 {common.LOAD_OHMS}"])
    control = [f"ac lin 1 {at.band.frequency:.6e} {at.band.frequency:.6e}",
               "let collector_real = real(v(collectors))", "let collector_imaginary = imag(v(collectors))",
               "let output_real = real(v(rfout))", "let output_imaginary = imag(v(rfout))",
               "print collector_real", "print collector_imaginary", "print output_real", "print output_imaginary"]
    log = common.simulate(at, "load", block_deck(at, f"load line at {at.name}", body, control))
    value = {name: common.printed(log, name) for name in
             ("collector_real", "collector_imaginary", "output_real", "output_imaginary")}
    return amam.load_figure(complex(value["collector_real"], value["collector_imaginary"]),
                            complex(value["output_real"], value["output_imaginary"]), common.LOAD_OHMS)


def cell_text():
    """One output cell from its schematic, renamed so that it cannot clash with the netlist."""
    text = (common.ROOT / "circuits" / "output_array.spice").read_text()
    found = re.search(r"(?ms)^\.subckt output_cell\b.*?^\.ends\b[^\n]*", text)
    if not found:
        raise common.BenchError("circuits/output_array.spice holds no output_cell")
    return found.group(0).replace("output_cell", "knee_cell")


def knee(at, iq):
    """Collector voltage at which one cell at the swing's peak current has lost a tenth of it.

    The peak current of a class-A swing is twice iq, shared by the cells. The base
    is first set to carry it with the collector at the supply, and the collector
    is then swept down. The cascode base sits at the supply, as its bypass holds
    it at 2.45 GHz.
    """
    peak = 2 * iq / CELLS
    body = "\n".join([cell_text(), "vcascode casb 0 {vdd}", "vcollector out 0 {vdd}", "vbase in 0 0.9",
                      "xcell in out casb 0 knee_cell"])
    control = ["dc vbase 0.6 1.2 1m", "let current = -i(vcollector)",
               "wrdata base.dat current", "destroy all"]
    common.simulate(at, "base", block_deck(at, f"base for the peak current at {at.name}", body, control))
    base = common.read_record(at, "base.dat")
    voltage, current = base[next(iter(base))], base["current"]
    if not (current.min() < peak < current.max()) or numpy.any(numpy.diff(current) <= 0):
        raise common.BenchError(f"the base sweep does not pass {peak * 1e3:.3f} mA monotonically")
    drive = float(numpy.interp(peak, current, voltage))

    # Sweep the collector down from the supply, which keeps each point near the last
    body = body.replace("vbase in 0 0.9", f"vbase in 0 {drive:.6f}")
    control = [f"dc vcollector {at.vdd:.4f} {at.vdd - SWEEP_DEPTH:.4f} -1m", "let current = -i(vcollector)",
               "wrdata collector.dat current"]
    common.simulate(at, "knee", block_deck(at, f"knee at {at.name}", body, control))
    sweep = common.read_record(at, "collector.dat")
    return amam.knee_voltage(sweep[next(iter(sweep))], sweep["current"], KNEE_SHARE)


def transistor_sweep(at, result):
    """Output power of the whole chain at each input power, one transient each."""
    body = common.fixture(at, code=result.code, rf=common.sine(1e-3, at.band.frequency), ramp=False)
    body += "\n.save v(rfout)"
    return common.power_sweep(at, "transistors", body, ["v(rfout)"], TRANSISTOR_DBM, FIRST_POINTS,
                              at.band.seconds(STOP_CYCLES),
                              lambda index: output_dbm(at, f"transistors{index}.dat"))


def model_sweep(at, parameters):
    """Output power of the model alone at each input power, between the same source and load."""
    body = "\n".join([f".model amam lahar_amam {parameters.instance()}", "vsupply supply 0 {vdd}",
                      common.sine(1e-3, at.band.frequency), f"rsource source in {common.SOURCE_OHMS}",
                      "nmodel in out supply amam", f"rload out 0 {common.LOAD_OHMS}"])
    control = []
    for index, power in enumerate(MODEL_DBM):
        control += [f"alterparam amplitude = {rf.source_peak(power, common.SOURCE_OHMS):.6e}", "reset",
                    transient(at), f"wrdata model{index}.dat v(out)", "destroy all"]
    common.simulate(at, "model", block_deck(at, f"model sweep at {at.name}", body, control))
    return numpy.array([output_dbm(at, f"model{index}.dat", "v(out)") for index in range(len(MODEL_DBM))])


def output_dbm(at, name, node="v(rfout)"):
    record = common.read_record(at, name)
    return rf.dbm(abs(rf.phasor(record["time"], record[node], at.band.frequency, CYCLES)), common.LOAD_OHMS)


def write_sweeps(at, transistors, model):
    """Write both curves for the datasheet plot, the transistors' at their own points."""
    lines = ["input_dbm,transistors_dbm,model_dbm"]
    swept = TRANSISTOR_DBM[:len(transistors)]
    model_at = numpy.interp(swept, MODEL_DBM, model)
    lines += [f"{power:.2f},{ours:.4f},{theirs:.4f}" for power, ours, theirs in zip(swept, transistors, model_at)]
    (at.folder / "sweep.csv").write_text("\n".join(lines) + "\n")


def run(at):
    result, _ = common.trimmed(at)

    # Take the four parameters from block simulations
    load, efficiency = load_line(at)
    parameters = amam.Parameters(gain_db=small_signal_gain(at, result), iq=result.current,
                                 knee=knee(at, result.current), load=load)
    common.say(f"{at.name}: model parameters {parameters.instance()}")
    common.say(f"{at.name}: the output match delivers {efficiency:.1%} of the collectors' power to RFOUT")

    # Sweep the model and the transistors
    model = model_sweep(at, parameters)
    transistors = transistor_sweep(at, result)
    write_sweeps(at, transistors, model)
    model_point = rf.op1db(MODEL_DBM, model)
    transistor_point = rf.op1db(TRANSISTOR_DBM[:len(transistors)], transistors)
    common.say(f"{at.name}: closed form of the model {amam.op1db_dbm(parameters, at.vdd):+.2f} dBm")

    common.show("op1db_model_dbm", model_point.op1db_dbm)
    common.show("op1db_transistors_dbm", transistor_point.op1db_dbm)
    common.show("gain_db", parameters.gain_db)
    common.show("iq_ma", parameters.iq * 1e3)
    common.show("knee_v", parameters.knee)
    common.show("load_ohm", parameters.load)
    common.show("efficiency", efficiency)
    common.show("op1db_error_db", abs(model_point.op1db_dbm - transistor_point.op1db_dbm))
    common.show("code", result.code)


if __name__ == "__main__":
    common.main(run)
