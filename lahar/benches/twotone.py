"""Two-tone testbench"""

from lahar import rf
from lahar.benches import common

SPACING = 24.5e6
TONE_DBM = -25.0
SETTLE = 10e-9


def run(at):
    result, readings = common.trimmed(at)

    # Place both tones and their third-order products on one 12.25 MHz grid
    base = SPACING / 2
    low, high = common.FREQUENCY - base, common.FREQUENCY + base
    harmonics = {"low": 199, "high": 201, "im3_low": 197, "im3_high": 203}
    period = 1 / base
    amplitude = rf.source_peak(TONE_DBM, common.SOURCE_OHMS)
    tones = "\n".join([f"vsource source between 0 sin(0 {amplitude:.6e} {low:.6e})",
                       f"vsecond between 0 0 sin(0 {amplitude:.6e} {high:.6e})"])
    body = common.fixture(at, code=result.code, rf=tones, ramp=False)
    step = 1 / (high * 48)
    control = [f"tran {step:.4e} {SETTLE + period:.4e} 0 {step:.4e}", "wrdata twotone.dat v(rfout)"]
    common.simulate(at, "twotone", common.deck(at, f"twotone at {at.name}", body, "\n".join(control)))

    # Measure each tone and product over one whole period of the grid
    record = common.read_record(at, "twotone.dat")
    power = {name: rf.dbm(abs(rf.phasor(record["time"], record["v(rfout)"], count * base, count)), common.LOAD_OHMS)
             for name, count in harmonics.items()}
    common.say(f"{at.name}: " + ", ".join(f"{name} {value:.2f} dBm" for name, value in power.items()))
    common.show("oip3_dbm", rf.oip3_dbm((power["low"], power["high"]), (power["im3_low"], power["im3_high"])))
    common.show("tone_out_dbm", min(power["low"], power["high"]))
    common.show("code", result.code)


if __name__ == "__main__":
    common.main(run)
