"""S-parameter testbench"""

import numpy

from lahar import stability
from lahar.benches import common, powerdown

WIDE = (1e8, 1e10)
HIGHEST = 3e10
VECTORS = "s_1_1 s_2_1 s_1_2 s_2_2"

# The macro's ground reaches the board through its package. Take 0.2 nH, about four
# parallel 1 mm bond wires to an exposed paddle, since a common-base array usually
# oscillates through its ground return and the fixture's ground is ideal.
RETURN_HENRY = 0.2e-9

# Search 1 pH to 2 nH of ground return for the largest that keeps mu above 1 to 30 GHz, in
# ten geometric bisections, which bracket it within 0.75 %
SEARCH_HENRY = (1e-12, 2e-9)
SEARCH_STEPS = 10

# Start every deck after the first from the first deck's operating point. The whole chain's
# operating point found no solution in some decks with the ground return once the band
# switches' drivers were added, although the same circuit at DC had converged in the first.
# KLU takes a .nodeset only on a node that has its own diagonal element, so every node also
# gets 1 Tohm to ground, whose 1 pS moves no S-parameter.
OPERATING_POINT = "operating_point.txt"
SHUNT_OPTION = ".option rshunt=1e12"


def matrix(record):
    return numpy.stack([numpy.stack([record["s_1_1"], record["s_1_2"]], axis=-1),
                        numpy.stack([record["s_2_1"], record["s_2_2"]], axis=-1)], axis=-2)


def lowest_mu(at, record, label):
    """The lowest mu of a sweep and the frequency in GHz where it lies."""
    values = stability.mu(record["frequency"], matrix(record))
    lowest, at_ghz = float(numpy.min(values)), float(record["frequency"][numpy.argmin(values)] / 1e9)
    common.say(f"{at.name}: lowest mu {label} is {lowest:.3f} at {at_ghz:.2f} GHz")
    return lowest, at_ghz


def rollett_wide(record):
    """The lowest K with its frequency in GHz, and the highest delta, over a whole sweep."""
    k, delta = stability.rollett(record["frequency"], matrix(record))
    lowest = int(numpy.argmin(k))
    return float(k[lowest]), float(record["frequency"][lowest] / 1e9), float(numpy.max(delta))


def port_fixture(at, code, start="", **options):
    """The fixture with RFIN and RFOUT as ports, started from the given .nodeset lines."""
    return "\n".join(filter(None, [common.fixture(at, code=code, ramp=False, ports=True, **options), SHUNT_OPTION,
                                    start]))


def nodeset(path):
    """The node voltages that `print all` wrote after an operating point, as .nodeset lines.

    Branch currents and the devices' own internal nodes, whose names hold '#', are left out.
    """
    try:
        text = path.read_text()
    except OSError as error:
        raise common.BenchError(f"cannot read the operating point {path}: {error}") from None
    lines = []
    for line in text.splitlines():
        if not line.strip():
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or not name or " " in name:
            raise common.BenchError(f"{path}: the line '{line.strip()}' is not 'name = value'")
        try:
            volts = float(value)
        except ValueError:
            raise common.BenchError(f"{path}: {value} is not a number") from None
        if "#" not in name:
            lines.append(f".nodeset v({name})={volts:.9e}")
    if not lines:
        raise common.BenchError(f"{path} holds no node voltage")
    return "\n".join(lines)


def returned_sweep(at, code, henry, source_return, name, start):
    """Sweep to 30 GHz with this much ground return, the RF source returned to the macro or the board."""
    body = port_fixture(at, code, start, return_henry=henry, source_return=source_return)
    control = [f"sp dec 100 {WIDE[0]:.4e} {HIGHEST:.4e}", f"wrdata {name}.dat {VECTORS}"]
    common.simulate(at, name, common.deck(at, f"{name} at {at.name}, {henry * 1e9:.4g} nH of ground return", body,
                                          "\n".join(control)))
    return common.read_record(at, f"{name}.dat")


def largest_return(at, code, source_return, start):
    """The largest ground return in nH that keeps mu above 1 from 0.1 to 30 GHz."""
    tried = []

    def passes(henry):
        record = returned_sweep(at, code, henry, source_return, f"search_{source_return}{len(tried)}", start)
        tried.append(henry)
        lowest, _ = lowest_mu(at, record, f"with {henry * 1e9:.4g} nH, source to the {source_return}")
        return lowest > 1

    found = stability.largest_passing(passes, *SEARCH_HENRY, SEARCH_STEPS)
    if not found.low_passes:
        common.say(f"{at.name}: mu falls under 1 already with {SEARCH_HENRY[0] * 1e9:g} nH, source to the {source_return}")
    elif found.high_passes:
        common.say(f"{at.name}: mu stays above 1 up to {SEARCH_HENRY[1] * 1e9:g} nH, source to the {source_return}, "
                   "so the figure is the top of the search")
    else:
        common.say(f"{at.name}: source to the {source_return}, mu stays above 1 up to {found.value * 1e9:.4g} nH "
                   f"and not at {found.value * found.ratio * 1e9:.4g} nH")
    return found.value * 1e9


def run(at):
    result, readings = common.trimmed(at)

    # Check the operating point, then sweep the band and up to 30 GHz
    body = port_fixture(at, result.code)
    control = ["op", f"print all > {OPERATING_POINT}", "print i(vmeter_vccpa)",
               f"sp lin 21 {at.band.low:.4e} {at.band.high:.4e}", f"wrdata band.dat {VECTORS}",
               f"sp dec 100 {WIDE[0]:.4e} {HIGHEST:.4e}", f"wrdata wide.dat {VECTORS}"]
    log = common.simulate(at, "sparam", common.deck(at, f"sparam at {at.name}", body, "\n".join(control)))
    common.check_bias(result, common.printed(log, "i(vmeter_vccpa)"))

    # Sweep again with the ground return inductance
    start = nodeset(at.folder / OPERATING_POINT)
    body = port_fixture(at, result.code, start, return_henry=RETURN_HENRY)
    control = [f"sp dec 100 {WIDE[0]:.4e} {HIGHEST:.4e}", f"wrdata returned.dat {VECTORS}"]
    common.simulate(at, "sparam_return", common.deck(at, f"sparam with ground return at {at.name}", body,
                                                      "\n".join(control)))

    # Search for the largest ground return with the source returned to either ground
    largest = {place: largest_return(at, result.code, place, start) for place in ("macro", "board")}

    # Sweep the band again with EN at 0
    body = port_fixture(at, result.code, waves={"en": "dc 0"})
    control = ["op", "print i(vmeter_vccpa)", f"sp lin 21 {at.band.low:.4e} {at.band.high:.4e}", f"wrdata asleep.dat {VECTORS}"]
    log = powerdown.simulate_asleep(at, "sparam_asleep", f"sparam asleep at {at.name}", body, "\n".join(control))
    common.say(f"{at.name}: asleep, the output draws {common.printed(log, 'i(vmeter_vccpa)') * 1e6:.4f} uA")

    # Judge match and gain in the band, K to 10 GHz and mu to 30 GHz
    band = common.read_record(at, "band.dat")
    s = matrix(band)
    frequency = band["frequency"]
    centre = int(numpy.argmin(abs(frequency - at.band.frequency)))
    if abs(frequency[centre] - at.band.frequency) > 1e6:
        raise common.BenchError(f"the band sweep has no point at {at.band.frequency / 1e9:g} GHz")
    wide = common.read_record(at, "wide.dat")
    k, delta = stability.rollett(wide["frequency"], matrix(wide))
    k = stability.in_band(wide["frequency"], k, *WIDE)
    delta = stability.in_band(wide["frequency"], delta, *WIDE)
    k_frequency = stability.in_band(wide["frequency"], wide["frequency"], *WIDE)
    mu, mu_ghz = lowest_mu(at, wide, "as fixtured")
    returned = common.read_record(at, "returned.dat")
    returned_mu, returned_ghz = lowest_mu(at, returned, "with the ground return")
    asleep = common.read_record(at, "asleep.dat")
    asleep_centre = int(numpy.argmin(abs(asleep["frequency"] - at.band.frequency)))
    if abs(asleep["frequency"][asleep_centre] - at.band.frequency) > 1e6:
        raise common.BenchError(f"the sweep with EN at 0 has no point at {at.band.frequency / 1e9:g} GHz")

    common.show("s21_db", float(stability.s_db(s[centre, 1, 0])))
    common.show("s11_db", float(numpy.max(stability.s_db(s[:, 0, 0]))))
    common.show("s22_db", float(stability.s_db(s[centre, 1, 1])))
    common.show("k_min", float(numpy.min(k)))
    common.show("k_min_ghz", float(k_frequency[numpy.argmin(k)] / 1e9))
    common.show("delta_max", float(numpy.max(delta)))
    common.show("isolation_db", float(stability.s_db(asleep["s_2_1"][asleep_centre])))
    common.show("mu_min_30ghz", mu)
    common.show("mu_min_30ghz_at_ghz", mu_ghz)
    common.show("mu_min_30ghz_return", returned_mu)
    common.show("mu_min_30ghz_return_at_ghz", returned_ghz)
    for suffix, record in (("", wide), ("_return", returned)):
        lowest_k, k_ghz, highest_delta = rollett_wide(record)
        common.show(f"k_min_30ghz{suffix}", lowest_k)
        common.show(f"k_min_30ghz{suffix}_at_ghz", k_ghz)
        common.show(f"delta_max_30ghz{suffix}", highest_delta)
    common.show("ground_return_max_nh", largest["macro"])
    common.show("ground_return_max_board_nh", largest["board"])

    # Give the impedance that RFOUT presents, since the output is a load line and not a conjugate match
    output = common.LOAD_OHMS * (1 + s[centre, 1, 1]) / (1 - s[centre, 1, 1])
    common.show("zout_real_ohm", float(output.real))
    common.show("zout_imag_ohm", float(output.imag))
    common.show("code", result.code)


if __name__ == "__main__":
    common.main(run)
