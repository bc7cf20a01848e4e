"""Sleep testbench"""

from lahar import enable, netlist
from lahar.benches import common

# Run long enough for the sleep switch's gate to charge after a power-up asleep. At
# fast_hot the VCC current still fell from 5.6 to 0.8 uA between 0.4 and 1.2 us.
STOP = 3e-6
WINDOW = 100e-9
STEP = 20e-9
# The fixture's ideal reference sinks exactly this once its ramp is over
IREF_A = 120e-6
# Hold TRIM at code 15, where every TRIM pin sits at VBIAS on its pull-down, and BAND at
# either level, since BAND at 1 holds its pin and the band switches' gates at VBIAS
CODE = 15
BAND_LEVELS = (0, 1)
# A reading counts as settled when it moves by less than this between the last two windows
SETTLE_A = 10e-9
SETTLE_FRACTION = 0.05

# The current that each pin's source delivers into the macro: the meters read it as it
# flows in, the TRIM and EN drivers as it flows out
METERS = {rail: (f"i(vmeter_{rail})", 1) for rail in common.RAILS}
METERS |= {f"trim{bit}": (f"i(vdrive_trim{bit})", -1) for bit in range(4)}
METERS |= {"en": ("i(vdrive_en)", -1), "band": ("i(vdrive_band)", -1)}


def case(at, name, band, reference):
    """Power up asleep with BAND at one level, with or without IREF, and read the settled pin currents and Vce."""
    waves = {"en": "dc 0", "band": f"pwl(0 0 {common.RAMP} {{{band}*vbias}})"} | ({} if reference else {"iref": "dc 0"})
    body = common.fixture(at, code=CODE, waves=waves)
    terminals = netlist.npn_terminals(common.flat_text(at, body), "xdut")
    nodes = sorted({node for _, *pair in terminals for node in pair if node})
    vectors = [vector for vector, _ in METERS.values()] + nodes
    control = [f"tran 1n {STOP:.4e} 0 {STEP:.4e}", f"wrdata {name}.dat {' '.join(vectors)}"]
    common.simulate(at, name, common.deck(at, f"{name} at {at.name}", body, "\n".join(control)))
    record = common.read_record(at, f"{name}.dat")

    # Read the macro's own current over the last window and the one before
    def own(start):
        currents = {pin: sign * common.window_mean(record["time"], common.read_vector(record, vector), start, start + WINDOW)
                    for pin, (vector, sign) in METERS.items()}
        return enable.own_current(currents, IREF_A if reference else 0.0)

    early, late = own(STOP - 2 * WINDOW), own(STOP - WINDOW)
    current = enable.settled(early, late, max(SETTLE_A, SETTLE_FRACTION * late))
    vce = enable.highest_vce(record, terminals, start=STOP - WINDOW)
    common.say(f"{at.name}: {name} draws {current * 1e6:.4f} uA, highest Vce {vce[0]:.3f} V at {vce[1]}")
    return current, vce


def run(at):
    currents, vces = {}, {}
    for reference in (True, False):
        for band in BAND_LEVELS:
            name = f"sleep_{'iref' if reference else 'no_iref'}_band{band}"
            currents[name], vces[name] = case(at, name, band, reference)

    # Take the highest current and Vce of the four cases
    worst, current = enable.worst(currents)
    highest = max(vces.values())
    common.say(f"{at.name}: highest sleep current in {worst}, highest Vce {highest[0]:.3f} V at {highest[1]}")
    common.show("current_ua", current * 1e6)
    for name, value in currents.items():
        common.show(f"{name.removeprefix('sleep_')}_ua", value * 1e6)
    common.show("vce_max_v", highest[0])


if __name__ == "__main__":
    common.main(run)
