"""Power-down testbench"""

import re

from lahar import MeasurementError, enable, netlist, rf
from lahar.benches import common

EDGE = 10e-9

# Wake-up runs without RF, one from a short sleep and one after power-up asleep. The part
# must run settled before EN falls, and a power-up with EN high takes some 0.5 us after the
# rails to sequence the output stage and the driver on.
RUNNING = 1.1e-6
SLEEP = 0.5e-6
ASLEEP = 0.8e-6
TAIL = 1.5e-6
FINAL = 200e-9
WAKE_STEP = 2e-9

# RF windows round each edge, from the operating point with the tone running. The tone starts
# LEAD before the edge, so that its own onset is over first. The fall window lasts as long
# as the run without RF takes to turn every npn13G2 off after EN falls, and the rise window
# as long as it takes to wake within 1 %, each with a margin more. The fall window must then
# end with every device off and the output stage under a share of its trimmed current, and
# the rise window with the output current back within a share of its value under the tone.
INPUT_DBM = -5.0
LEAD = 20e-9
MARGIN = 10e-9
CYCLES = 8
ASLEEP_SHARE = 0.01
AWAKE_SHARE = 0.15
# Run a window again, longer by EXTENSION and at most EXTENSIONS times, where it ends
# before the output current has settled. Under the tone at VBIAS 2.7 V, the turn-off and
# the wake-up's overshoot outlasted the timing of the runs without RF at some crossings.
EXTENSION = 50e-9
EXTENSIONS = 2
# Step the windows at 1/32 of a cycle, half the RF step of the other benches, to keep the
# bench within its CPU time. A sine's peak read at 32 points a cycle is at most 0.5 % of
# its swing low, about 4 mV of Vce at the collectors' 0.7 V swing.
WINDOW_STEP = 2 * common.RF_STEP
# Try these solver settings in turn on a deck that starts asleep. With EN at 0 the
# driver's terminals all sit at ground, and the operating point stops on it under one
# setting or another at some corners and codes. Of 30 sleeping operating points (five
# corners, both netlists, three codes), KLU missed six and Sparse one, and Sparse with a
# gmin of 1e-11 none.
ASLEEP_SOLVERS = (".option sparse", ".option sparse gmin=1e-11", "", ".option gmin=1e-11")
OPERATING_POINT = re.compile(r"initial timepoint|DC solution failed|operating point failed|"
                             r"op simulation\(s\) aborted", re.I)


def enable_wave(points):
    """A PWL wave of the EN driver from (time, level) pairs, the level as a share of VBIAS."""
    return "pwl(" + " ".join(f"{time:.4e} {{{level}*vbias}}" for time, level in points) + ")"


def simulate_asleep(at, name, title, body, control):
    """Run a deck that starts asleep under each solver setting in turn until its operating point converges."""
    for solver in ASLEEP_SOLVERS:
        try:
            return common.simulate(at, name, common.deck(at, title, body + "\n" + solver, control))
        except common.BenchError as error:
            log = (at.folder / f"{name}.log").read_text(errors="replace")
            if not OPERATING_POINT.search(log):
                raise
            failed = error
            common.say(f"{at.name}: {name} found no operating point with '{solver or 'the configured solver'}'")
    raise failed


def carrying_vectors(at, body):
    """The npn13G2 terminals below the top cell and the collector current vector of each."""
    terminals = netlist.npn_terminals(common.flat_text(at, body), "xdut")
    return terminals, {path: f"@q.{path}.qnpn13g2[ic]" for path, _, _ in terminals}


def wake(at, result, name, wave, stop):
    """Run one wake-up without RF and measure it from the VCCPA current.

    The record also holds every npn13G2's collector current, for timing the turn-off, and
    the mapping of each device to its vector comes back with it.
    """
    body = common.fixture(at, code=result.code, waves={"en": wave})
    _, carrying = carrying_vectors(at, body)
    saved = ["v(en)", "i(vmeter_vccpa)", *carrying.values()]
    body += "\n" + "\n".join(f".save {vector}" for vector in saved)
    control = [f"tran 1n {stop:.4e} 0 {WAKE_STEP:.4e}", f"wrdata {name}.dat {' '.join(saved)}"]
    common.simulate(at, name, common.deck(at, f"{name} at {at.name}", body, "\n".join(control)))
    record = common.read_record(at, f"{name}.dat")
    measured = enable.wake_up(record["time"], record["v(en)"], record["i(vmeter_vccpa)"], FINAL)
    common.check_bias(result, measured.final, tolerance=0.01)
    common.say(f"{at.name}: {name} settles {measured.time * 1e9:.1f} ns after EN rises, "
               f"peak {measured.peak * 1e3:.2f} mA against {measured.final * 1e3:.3f} mA")
    return record, measured, carrying


def window(at, result, name, levels, stop):
    """Run one RF window round an EN edge and return the highest Vce of a carrying npn13G2 after the edge."""
    amplitude = rf.source_peak(INPUT_DBM, common.SOURCE_OHMS)
    wave = enable_wave([(0, levels[0]), (LEAD, levels[0]), (LEAD + EDGE, levels[1])])
    body = common.fixture(at, code=result.code, rf=common.sine(amplitude, common.FREQUENCY), ramp=False, waves={"en": wave})

    # Save every npn13G2's collector, emitter and collector current
    terminals, carrying = carrying_vectors(at, body)
    nodes = sorted({node for _, *pair in terminals for node in pair if node})
    saved = ["v(en)", "i(vmeter_vccpa)", *nodes, *carrying.values()]
    body += "\n" + "\n".join(f".save {vector}" for vector in saved)
    control = "\n".join([f"tran {WINDOW_STEP:.4e} {stop:.4e} 0 {WINDOW_STEP:.4e}", f"wrdata {name}.dat {' '.join(saved)}"])
    if levels[0]:
        common.simulate(at, name, common.deck(at, f"{name} at {at.name}", body, control))
    else:
        simulate_asleep(at, name, f"{name} at {at.name}", body, control)

    record = common.read_record(at, f"{name}.dat")
    try:
        vce, path, time = enable.highest_vce(record, terminals, start=LEAD, carrying=carrying)
    except MeasurementError as error:
        raise common.BenchError(f"{name} holds no carrying device after the edge: {error}") from None
    common.say(f"{at.name}: {name} highest Vce {vce:.3f} V at {path}, "
               f"{(time - LEAD) * 1e9:.2f} ns after the edge starts")
    return vce, record, carrying


def collector_currents(record, carrying):
    """Every npn13G2's collector current in a record, by device."""
    return {path: common.read_vector(record, vector) for path, vector in carrying.items()}


def ended(at, name, record, expected, tolerance, carrying=None):
    """Check that a window ends with the output current settled where it should be.

    With carrying, which maps each npn13G2 to its collector current vector, every device
    must also have turned off after EN fell.
    """
    current = rf.mean(record["time"], record["i(vmeter_vccpa)"], common.FREQUENCY, CYCLES)
    common.say(f"{at.name}: {name} ends at {current * 1e3:.3f} mA")
    try:
        enable.settled(expected, current, tolerance)
        if carrying is not None:
            off = enable.devices_off(record["time"], record["v(en)"], collector_currents(record, carrying))
            common.say(f"{at.name}: {name} has every npn13G2 off {off * 1e9:.1f} ns after EN falls")
    except MeasurementError as error:
        raise common.BenchError(f"{name} is too short to hold the whole change: {error}") from None


def settled_window(at, result, name, levels, stop, expected, tolerance, every_device_off=False):
    """Run one RF window, longer each time that it ends before the change is over."""
    for extension in range(EXTENSIONS + 1):
        vce, record, carrying = window(at, result, name, levels, stop)
        try:
            ended(at, name, record, expected, tolerance, carrying if every_device_off else None)
            return vce, record
        except common.BenchError as error:
            if extension == EXTENSIONS:
                raise
            stop += EXTENSION
            common.say(f"{at.name}: {error}, so it runs again to {stop * 1e9:.1f} ns")


def run(at):
    result, readings = common.trimmed(at)

    # Sleep briefly from the trimmed, running state, then wake
    rise = RUNNING + SLEEP
    short = enable_wave([(0, 0), (common.RAMP, 1), (RUNNING, 1), (RUNNING + EDGE, 0), (rise, 0), (rise + EDGE, 1)])
    record, brief, carrying = wake(at, result, "wake_short", short, rise + TAIL)
    running = common.window_mean(record["time"], record["i(vmeter_vccpa)"], RUNNING - FINAL, RUNNING)
    common.check_bias(result, running, tolerance=0.01)

    # Power up asleep, so that the held sink gate starts uncharged, then wake
    asleep = enable_wave([(0, 0), (ASLEEP, 0), (ASLEEP + EDGE, 1)])
    _, cold, _ = wake(at, result, "wake_long", asleep, ASLEEP + TAIL)

    # Time the windows from the runs without RF
    off = enable.devices_off(record["time"], record["v(en)"], collector_currents(record, carrying))
    back = cold.time
    common.say(f"{at.name}: without RF every npn13G2 is off {off * 1e9:.1f} ns after EN falls, "
               f"and the output is back within 1 % {back * 1e9:.1f} ns after EN rises")

    # Watch the devices under a tone while EN falls, until every device is off
    falling, fall = settled_window(at, result, "window_fall", (1, 0), LEAD + EDGE / 2 + off + MARGIN,
                                   0.0, ASLEEP_SHARE * result.current, every_device_off=True)

    # Watch them while EN rises, until the wake-up is over
    toned = common.window_mean(fall["time"], fall["i(vmeter_vccpa)"], LEAD - CYCLES / common.FREQUENCY, LEAD)
    rising, rise = settled_window(at, result, "window_rise", (0, 1), LEAD + EDGE / 2 + back + MARGIN,
                                  toned, AWAKE_SHARE * toned)

    # Give the worse of each pair of cases, and both
    times = {"short": brief.time, "long": cold.time}
    overshoots = {"short": brief.overshoot_pct, "long": cold.overshoot_pct}
    vces = {"fall": falling, "rise": rising}
    for figures, what in ((times, "wake time"), (overshoots, "overshoot"), (vces, "Vce")):
        common.say(f"{at.name}: worst {what} in the {enable.worst(figures)[0]} case")
    common.show("wake_time_us", enable.worst(times)[1] * 1e6)
    common.show("wake_time_short_us", brief.time * 1e6)
    common.show("wake_time_long_us", cold.time * 1e6)
    common.show("wake_overshoot_pct", enable.worst(overshoots)[1])
    common.show("wake_overshoot_short_pct", brief.overshoot_pct)
    common.show("wake_overshoot_long_pct", cold.overshoot_pct)
    common.show("vce_max_v", enable.worst(vces)[1])
    common.show("vce_fall_v", falling)
    common.show("vce_rise_v", rising)
    common.show("code", result.code)


if __name__ == "__main__":
    common.main(run)
