"""Two-tone testbench"""

from lahar import rf
from lahar.benches import common

SPACING = 24.5e6
TONE_DBM = -25.0
# Settle for 24.5 cycles of the band centre, the 10 ns that the 2.45 GHz record has always had
SETTLE_CYCLES = 24.5
POINTS_PER_CYCLE = 48
# Place both tones and their third-order products on one grid of half the spacing, about
# a grid point near each band centre: 200 x 12.25 MHz is 2.45 GHz, and 441 x 12.25 MHz
# is 5.40225 GHz, the nearest to 5.4 GHz.
CENTRES = {"2g45": 200, "5g4": 441}


def grid(band):
    """The grid step and the grid index of each tone and product in a band."""
    if band.name not in CENTRES:
        raise common.BenchError(f"the two-tone bench has no grid point for band {band.name}")
    base = SPACING / 2
    centre = CENTRES[band.name]
    if abs(centre * base - band.frequency) > base / 2:
        raise common.BenchError(f"grid point {centre} at {centre * base / 1e9:.5f} GHz is not the nearest "
                                f"to the band centre {band.frequency / 1e9:g} GHz")
    return base, {"low": centre - 1, "high": centre + 1, "im3_low": centre - 3, "im3_high": centre + 3}


def run(at):
    result, readings = common.trimmed(at)

    # Drive both tones for the settling cycles and one whole period of the grid
    base, harmonics = grid(at.band)
    low, high = harmonics["low"] * base, harmonics["high"] * base
    period = 1 / base
    amplitude = rf.source_peak(TONE_DBM, common.SOURCE_OHMS)
    tones = "\n".join([f"vsource source between 0 sin(0 {amplitude:.6e} {low:.6e})",
                       f"vsecond between 0 0 sin(0 {amplitude:.6e} {high:.6e})"])
    body = common.fixture(at, code=result.code, rf=tones, ramp=False)
    step = 1 / (high * POINTS_PER_CYCLE)
    stop = at.band.seconds(SETTLE_CYCLES) + period
    control = [f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", "wrdata twotone.dat v(rfout)"]
    common.simulate(at, "twotone", common.deck(at, f"twotone at {at.name}", body, "\n".join(control)))

    # Measure each tone and product over one whole period of the grid
    record = common.read_record(at, "twotone.dat")
    power = {name: rf.dbm(abs(rf.phasor(record["time"], record["v(rfout)"], count * base, count)), common.LOAD_OHMS)
             for name, count in harmonics.items()}
    common.say(f"{at.name}: tones at {low / 1e9:.5f} and {high / 1e9:.5f} GHz, "
               + ", ".join(f"{name} {value:.2f} dBm" for name, value in power.items()))
    common.show("oip3_dbm", rf.oip3_dbm((power["low"], power["high"]), (power["im3_low"], power["im3_high"])))
    common.show("tone_out_dbm", min(power["low"], power["high"]))
    common.show("code", result.code)


if __name__ == "__main__":
    common.main(run)
