"""Function testbench"""

from lahar import rf
from lahar.benches import common

INPUT_DBM = -40.0
CYCLES = 12
# Run 36.75 cycles, the 15 ns that the record of the 2.45 GHz band has always had
STOP_CYCLES = 36.75


def run(at):
    result, readings = common.trimmed(at)

    # Drive a small tone at the trimmed code
    amplitude = rf.source_peak(INPUT_DBM, common.SOURCE_OHMS)
    body = common.fixture(at, code=result.code, rf=common.sine(amplitude, at.band.frequency), ramp=False)
    control = [f"tran {at.band.step:.4e} {at.band.seconds(STOP_CYCLES):.4e} 0 {at.band.step:.4e}",
               "wrdata function.dat v(rfout) i(vmeter_vccpa)"]
    common.simulate(at, "function", common.deck(at, f"function at {at.name}", body, "\n".join(control)))

    # Measure gain and check the bias against the trim reading
    record = common.read_record(at, "function.dat")
    time = record["time"]
    output = abs(rf.phasor(time, record["v(rfout)"], at.band.frequency, CYCLES))
    current = rf.mean(time, record["i(vmeter_vccpa)"], at.band.frequency, CYCLES)
    common.check_bias(result, current)
    common.show("gain_db", rf.transducer_gain_db(amplitude, output, common.SOURCE_OHMS, common.LOAD_OHMS))
    common.show("code", result.code)
    common.show("iq_ma", current * 1e3)


if __name__ == "__main__":
    common.main(run)
