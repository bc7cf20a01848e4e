"""S-parameter testbench"""

import numpy

from lahar import stability
from lahar.benches import common

BAND = (2.4e9, 2.5e9)
WIDE = (1e8, 1e10)


def matrix(record):
    return numpy.stack([numpy.stack([record["s_1_1"], record["s_1_2"]], axis=-1),
                        numpy.stack([record["s_2_1"], record["s_2_2"]], axis=-1)], axis=-2)


def run(at):
    result, readings = common.trimmed(at)

    # Check the operating point, then sweep the band and the wide range
    body = common.fixture(at, code=result.code, ramp=False, ports=True)
    vectors = "s_1_1 s_2_1 s_1_2 s_2_2"
    control = ["op", "print i(vmeter_vccpa)",
               f"sp lin 21 {BAND[0]:.4e} {BAND[1]:.4e}", f"wrdata band.dat {vectors}",
               f"sp dec 100 {WIDE[0]:.4e} {WIDE[1]:.4e}", f"wrdata wide.dat {vectors}"]
    log = common.simulate(at, "sparam", common.deck(at, f"sparam at {at.name}", body, "\n".join(control)))
    common.check_bias(result, common.printed(log, "i(vmeter_vccpa)"))

    # Judge match and gain in the band, stability over the wide range
    band = common.read_record(at, "band.dat")
    s = matrix(band)
    frequency = band["frequency"]
    centre = int(numpy.argmin(abs(frequency - common.FREQUENCY)))
    if abs(frequency[centre] - common.FREQUENCY) > 1e6:
        raise common.BenchError("the band sweep has no point at 2.45 GHz")
    wide = common.read_record(at, "wide.dat")
    k, delta = stability.rollett(wide["frequency"], matrix(wide))
    common.show("s21_db", float(stability.s_db(s[centre, 1, 0])))
    common.show("s11_db", float(numpy.max(stability.s_db(s[:, 0, 0]))))
    common.show("s22_db", float(stability.s_db(s[centre, 1, 1])))
    common.show("k_min", float(numpy.min(k)))
    common.show("k_min_ghz", float(wide["frequency"][numpy.argmin(k)] / 1e9))
    common.show("delta_max", float(numpy.max(delta)))
    common.show("code", result.code)


if __name__ == "__main__":
    common.main(run)
