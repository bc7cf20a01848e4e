"""Compression testbench"""

import math

import numpy

from lahar import netlist, rf
from lahar.benches import common

# Step the 2.45 GHz band finely through compression, which lies between -9.2 and -8.1 dBm
# in at the five corners. The first FIRST_POINTS run in one deck.
TABLES = {"2g45": [-30.0, -12, -11, -10, -9, -8, -7, -6, -5]}
FIRST_POINTS = 6
# A band without a table reads its small-signal gain first, then runs BATCH steps from where
# the output should lie near +6 dBm, as the 2.45 GHz table does from -12 dBm, since the
# output stage compresses on its current in either band. The batch then holds an OP1dB
# of about +7 to +10 dBm.
SMALL_DBM = -30.0
START_OUTPUT_DBM = 6.0
BATCH = 6
# Step 1 dB past the table or batch until the chain compresses, and fail at the ceiling or
# the count. A compressed point with no point 1 dB under it gets one added below.
STEP_DB = 1.0
CEILING_DBM = 10.0
MOST_POINTS = 16
CYCLES = 8
# Run 22.05 cycles, the 9 ns that the record of the 2.45 GHz band has always had
STOP_CYCLES = 22.05


def next_power(powers, outputs, planned=()):
    """The next input power of a sweep, or None once the 1 dB point is bracketed.

    powers and outputs are the points run so far, in any order, the lowest power being
    the small-signal point. planned holds the table's powers not yet run, ascending. The
    1 dB point counts as bracketed where the first compressed point has a point at most
    STEP_DB under it.
    """
    powers = numpy.asarray(powers, dtype=float)
    outputs = numpy.asarray(outputs, dtype=float)
    if powers.ndim != 1 or len(powers) < 1 or powers.shape != outputs.shape:
        raise common.BenchError(f"a sweep of {powers.size} powers and {outputs.size} outputs cannot be judged")
    if not (numpy.all(numpy.isfinite(powers)) and numpy.all(numpy.isfinite(outputs))):
        raise common.BenchError("the sweep holds a power that is not a finite number")
    if len(numpy.unique(powers)) != len(powers):
        raise common.BenchError(f"the sweep ran one input power twice: {sorted(powers)}")
    if len(powers) >= MOST_POINTS:
        raise common.BenchError(f"the sweep ran {len(powers)} points without bracketing the 1 dB point")
    order = numpy.argsort(powers)
    powers, gain = powers[order], outputs[order] - powers[order]

    # Go on up until the gain falls 1 dB, and fail at the ceiling
    below = numpy.nonzero(gain <= gain[0] - 1.0)[0]
    if len(below) == 0:
        following = planned[0] if len(planned) else powers[-1] + STEP_DB
        if following > CEILING_DBM:
            raise common.BenchError(
                f"the sweep reached {powers[-1]:+.1f} dBm in without compressing by 1 dB (gain "
                f"{gain.min() - gain[0]:+.2f} dB from small signal), and the next step would pass the "
                f"{CEILING_DBM:+.0f} dBm ceiling")
        return float(following)

    # Fill in under the first compressed point
    first = below[0]
    if powers[first] - powers[first - 1] > STEP_DB + 1e-9:
        return float(powers[first] - STEP_DB)
    return None


def sweep(at, body, saved, measure):
    """Run the band's sweep until the 1 dB point is bracketed. Returns the powers and outputs, ascending."""
    stop = at.band.seconds(STOP_CYCLES)
    powers, outputs = [], []

    def run(points, label):
        start = len(powers)
        common.sweep_deck(at, "point", label, body, saved, list(enumerate(points, start)), stop)
        for index, power in enumerate(points, start):
            powers.append(power)
            outputs.append(measure(index, power))

    # Run the table's first points, or the small-signal point and a batch placed by its gain
    planned = list(TABLES.get(at.band.name, []))
    if planned:
        run(planned[:FIRST_POINTS], "point")
        planned = planned[FIRST_POINTS:]
    else:
        run([SMALL_DBM], "point")
        gain = outputs[0] - SMALL_DBM
        start = max(math.floor(START_OUTPUT_DBM - gain), SMALL_DBM + STEP_DB)
        common.say(f"{at.name}: small-signal gain {gain:.2f} dB, so the sweep goes on from {start:+.0f} dBm")
        run([start + STEP_DB * step for step in range(BATCH)], "point_batch")

    # Add single points until the 1 dB point is bracketed
    while (power := next_power(powers, outputs, planned)) is not None:
        if planned and power == planned[0]:
            planned.pop(0)
        run([power], f"point{len(powers)}")
    order = numpy.argsort(powers)
    return numpy.array(powers)[order], numpy.array(outputs)[order], order


def run(at):
    result, readings = common.trimmed(at)

    # Save the output, the supplies, every npn13G2's collector and emitter and every band switch's terminals
    body = common.fixture(at, code=result.code, rf=common.sine(1e-3, at.band.frequency), ramp=False)
    flat = common.flat_text(at, body)
    terminals = netlist.npn_terminals(flat, "xdut")
    switches = netlist.switch_terminals(flat, "xdut")
    if switches:
        common.say(f"{at.name}: {len(switches)} band switches: {', '.join(path for path, _ in switches)}")
    else:
        common.say(f"{at.name}: the netlist has no band switch ({netlist.SWITCH} named {netlist.SWITCH_PREFIX}*), "
                   "so no switch figure is printed")
    nodes = {name for _, *pair in terminals for name in pair if name}
    nodes |= {name for _, pins in switches for name in pins.values() if name}
    meters = [f"i(vmeter_{rail})" for rail in common.RAILS]
    saved = ["v(rfout)", *meters, *sorted(nodes)]
    body += "\n" + "\n".join(f".save {name}" for name in saved)

    # Measure output, DC power, Vce and switch stress at each point of the sweep
    points = {}

    def measure(index, power):
        record = common.read_record(at, f"point{index}.dat")
        time = record["time"]
        output = abs(rf.phasor(time, record["v(rfout)"], at.band.frequency, CYCLES))
        currents = {label: rf.mean(time, record[f"i(vmeter_{rail})"], at.band.frequency, CYCLES)
                    for rail, label in common.RAILS.items()}
        if index == 0:
            common.check_bias(result, currents["iccpa"])
        output_dbm = rf.dbm(output, common.LOAD_OHMS)
        input_w = 10 ** (power / 10) * 1e-3
        output_w = 10 ** (output_dbm / 10) * 1e-3
        window = rf.steady(record, at.band.frequency, CYCLES)
        points[index] = {
            "pae": rf.pae_pct(output_w, input_w, common.power_mw(at, currents) * 1e-3),
            "vce": rf.highest_vce(record, terminals), "knee": rf.lowest_vce(record, terminals),
            "steady_high": rf.highest_vce(window, terminals), "steady_low": rf.lowest_vce(window, terminals),
            "switches": rf.switch_stress(record, switches) if switches else None}
        common.say(f"{at.name}: {power:+.1f} dBm in, {output_dbm:+.2f} dBm out, "
                   f"highest Vce {points[index]['vce'][0]:.3f} V at {points[index]['vce'][1]}")
        return output_dbm

    swept, output_dbm, order = sweep(at, body, saved, measure)
    ordered = [points[int(index)] for index in order]

    # Take the 1 dB point, and the voltages up to the first point past it
    point = rf.op1db(swept, output_dbm)
    past = int(numpy.argmax(swept >= point.ip1db_dbm))
    kept = ordered[:past + 1]
    highest = max(item["vce"] for item in kept)
    lowest = min(item["knee"] for item in kept)
    common.show("op1db_dbm", point.op1db_dbm)
    common.show("ip1db_dbm", point.ip1db_dbm)
    common.show("gain_db", point.small_signal_gain_db)
    common.show("pae_pct", float(numpy.interp(point.ip1db_dbm, swept, [item["pae"] for item in ordered])))
    common.show("vce_max_v", highest[0])
    common.show("vce_min_v", lowest[0])
    common.show("vce_steady_max_v", max(item["steady_high"] for item in kept)[0])
    common.show("vce_steady_min_v", min(item["steady_low"] for item in kept)[0])
    common.say(f"{at.name}: highest Vce at compression in {highest[1]}, lowest in {lowest[1]}")

    # Give each switch's stress, and the worst of them
    if switches:
        stresses = rf.combine_stress([item["switches"] for item in kept])
        for stress in stresses:
            common.say(f"{at.name}: {stress.path} up to compression: {stress.highest:.3f} V across "
                       f"{stress.highest_pair}, junction {stress.junction:+.3f} V at {stress.junction_pair}")
        high, low = rf.worst_switches(stresses)
        common.say(f"{at.name}: highest switch voltage in {high.path} ({high.highest_pair}), "
                   f"lowest junction in {low.path} ({low.junction_pair})")
        common.show("switch_vmax_v", high.highest)
        common.show("switch_junction_min_v", low.junction)
    common.show("code", result.code)


if __name__ == "__main__":
    common.main(run)
