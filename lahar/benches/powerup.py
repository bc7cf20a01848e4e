"""Power-up testbench"""

import numpy

from lahar import netlist, rf, trim
from lahar.benches import common

EARLY = (0, 200e-9)
LATE = (400e-9, 600e-9)
# Read the current once the later rail's wake-up is over, about 0.6 us after it comes up
STOP = 1.6e-6
WINDOW = 100e-9
KICK_STEP = 10e-12
KICK_STOP = 30e-9
KICK_WINDOW = 5e-9
# Read a stage that should be off as the magnitude of its current. With IREF missing the
# switched supply creeps up on leakage and pushes a few tens of nA back into VCCPA through
# the output match's band capacitor, so a reading down to -1 uA still counts as off.
OFF_LEAST_A = -1e-6


def ramp(level, span):
    return f"pwl(0 0 {span[0]:.4e} 0 {span[1]:.4e} {{{level}}})"


def settled(at, name, code, off=False, saved=(), **options):
    """Run one start-up case and return its record and the settled output current.

    With off, the current is that of a stage that should be off, and its magnitude is returned.
    saved names more vectors for the record.
    """
    body = common.fixture(at, code=code, **options) + "\n" + common.DC_OPTIONS
    control = [f"tran 1n {STOP:.4e} 0 2n", f"wrdata {name}.dat v(rfout) i(vmeter_vcc) i(vmeter_vccpa) {' '.join(saved)}",
               f"meas tran iccpa avg i(vmeter_vccpa) from={STOP - WINDOW:.4e} to={STOP:.4e}"]
    log = common.simulate(at, name, common.deck(at, f"{name} at {at.name}", body, "\n".join(control)))
    current = trim.parse_reading(log, least=OFF_LEAST_A if off else 0.0)
    if off:
        current = abs(current)
    common.say(f"{at.name}: {name} settles at {current * 1e3:.6f} mA")
    return common.read_record(at, f"{name}.dat"), current


def run(at):
    result, readings = common.trimmed(at)
    target = result.current

    # Start the rails in both orders
    main_first = {"vcc": ramp("vdd", EARLY), "vccpa": ramp("vdd", EARLY), "vbias": ramp("vbias", LATE), "iref": ramp("120u", LATE)}
    bias_first = {"vcc": ramp("vdd", LATE), "vccpa": ramp("vdd", LATE), "vbias": ramp("vbias", EARLY), "iref": ramp("120u", EARLY)}
    early, first = settled(at, "main_first", result.code, waves=main_first)
    record, second = settled(at, "bias_first", result.code, waves=bias_first)
    errors = [abs(current - target) / target * 100 for current in (first, second)]

    # Read the output current while VBIAS is still down
    time = early["time"]
    waiting = (time > EARLY[1]) & (time < LATE[0])
    unbiased = float(numpy.max(early["i(vmeter_vccpa)"][waiting]))

    # Read the current pushed back into VCC before it is up
    time = record["time"]
    before = (time > EARLY[1]) & (time < LATE[0])
    reverse = sum(max(0.0, -float(numpy.min(record[f"i(vmeter_{rail})"][before]))) for rail in ("vcc", "vccpa"))

    # Leave IREF out, then leave the TRIM pins open
    _, missing = settled(at, "no_iref", result.code, off=True, waves={"iref": "dc 0"})
    _, opened = settled(at, "trim_open", result.code, trim_open=True)
    code_zero = trim.parse_reading(readings[0])

    # Leave BAND open and read the band switches' gates at the end
    body = common.fixture(at, code=result.code, band_open=True)
    gates = sorted({pins["g"] for _, pins in netlist.switch_terminals(common.flat_text(at, body), "xdut")})
    if not gates:
        raise common.BenchError("the netlist has no band switch whose gate BAND drives")
    band_record, _ = settled(at, "band_open", result.code, band_open=True, saved=gates)
    time = band_record["time"]
    last = time > STOP - WINDOW
    gate_high = max(float(numpy.max(common.read_vector(band_record, gate)[last])) for gate in gates)
    common.say(f"{at.name}: with BAND open the band switches' gates sit at up to {gate_high:.4f} V")

    # Hold EN at 0 with both rails up, then leave EN open
    _, asleep = settled(at, "enable_low", result.code, off=True, waves={"en": "dc 0"})
    _, floating = settled(at, "enable_open", result.code, off=True, enable_open=True)

    # Kick VCCPA by 20 mV from the operating point and watch the output ring down
    kick = {"vccpa": "pwl(0 {vdd} 1n {vdd} 1.02n {vdd+0.02})"}
    body = common.fixture(at, code=result.code, ramp=False, waves=kick)
    control = [f"tran {KICK_STEP:.4e} {KICK_STOP:.4e} 0 {KICK_STEP:.4e}", "wrdata idle.dat v(rfout)"]
    common.simulate(at, "idle", common.deck(at, f"idle at {at.name}", body, "\n".join(control)))
    idle = common.read_record(at, "idle.dat")
    time, output = idle["time"], numpy.abs(idle["v(rfout)"])
    kicked = float(numpy.max(output[(time > 1e-9) & (time < 1e-9 + KICK_WINDOW)]))
    rest = float(numpy.max(output[time > KICK_STOP - KICK_WINDOW]))
    common.say(f"{at.name}: output peak {kicked:.3e} V after the kick, {rest:.3e} V at the end")

    common.show("settle_error_pct", max(errors))
    common.show("vcc_reverse_ma", reverse * 1e3)
    common.show("iq_no_iref_ma", missing * 1e3)
    common.show("iq_unbiased_ma", unbiased * 1e3)
    common.show("trim_open_error_pct", abs(opened - code_zero) / code_zero * 100)
    common.show("iq_sleep_ua", asleep * 1e6)
    common.show("iq_enable_open_ua", floating * 1e6)
    common.show("band_open_gate_v", gate_high)
    common.show("idle_output_dbm", rf.dbm(rest, common.LOAD_OHMS))
    common.show("idle_decay_db", 20 * numpy.log10(rest / kicked))
    common.show("code", result.code)


if __name__ == "__main__":
    common.main(run)
