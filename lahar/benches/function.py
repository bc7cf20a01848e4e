"""Function testbench"""

from lahar import rf
from lahar.benches import common

INPUT_DBM = -40.0
CYCLES = 12
STOP = 15e-9


def run(at):
    result, readings = common.trimmed(at)

    # Drive a small tone at the trimmed code
    amplitude = rf.source_peak(INPUT_DBM, common.SOURCE_OHMS)
    body = common.fixture(at, code=result.code, rf=common.sine(amplitude), ramp=False)
    control = [f"tran {common.RF_STEP:.4e} {STOP:.4e} 0 {common.RF_STEP:.4e}",
               "wrdata function.dat v(rfout) i(vmeter_vccpa)"]
    common.simulate(at, "function", common.deck(at, f"function at {at.name}", body, "\n".join(control)))

    # Measure gain and check the bias against the trim reading
    record = common.read_record(at, "function.dat")
    time = record["time"]
    output = abs(rf.phasor(time, record["v(rfout)"], common.FREQUENCY, CYCLES))
    current = rf.mean(time, record["i(vmeter_vccpa)"], common.FREQUENCY, CYCLES)
    common.check_bias(result, current)
    common.show("gain_db", rf.transducer_gain_db(amplitude, output, common.SOURCE_OHMS, common.LOAD_OHMS))
    common.show("code", result.code)
    common.show("iq_ma", current * 1e3)


if __name__ == "__main__":
    common.main(run)
