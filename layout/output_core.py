"""Output core layout"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cascode_array  # noqa: E402
import kit  # noqa: E402
import sink_passives  # noqa: E402
import sleep_switch  # noqa: E402
import trim_mirror  # noqa: E402

PORTS = ["in", "out", "vcc", "vbias", "iref", "trim0", "trim1", "trim2", "trim3", "en", "idrv", "vcc_switched", "gnd"]

# Channel of TopMetal1 tracks between the lower and the upper parts
TRACK_WIDTH = {"gnd": 8.0, "vcc": 4.0, "vcc_switched": 4.0, "feed": 3.0, "casb": 4.0}
SUPPLIES = ["vcc", "vcc_switched"]
HIGHEST = ["casb"]
DEFAULT_TRACK = 2.4
TRACK_SPACE = 2.0
CHANNEL_MARGIN = 3.0
PART_GAP = 6.0
STUB_SPACE = 0.6
PIN_HEIGHT = 2.0


def boxes(pins, net):
    found = pins.get(net, [])
    return list(found) if isinstance(found, (list, tuple)) else [found]


def moved(pins, dx, dy):
    return {net: [box.moved(db.DVector(dx, dy)) for box in boxes(pins, net)] for net in pins}


def place(top, cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def plan_tracks(nets, bottom):
    """Stack one track for each net upward from the channel's bottom, in the order given."""
    tracks = {}
    y = bottom + CHANNEL_MARGIN
    for net in nets:
        width = TRACK_WIDTH.get(net, DEFAULT_TRACK)
        tracks[net] = (y, y + width)
        y += width + TRACK_SPACE
    return tracks, y - TRACK_SPACE + CHANNEL_MARGIN


def stubs(pins_below, pins_above, tracks):
    """Each pin's Metal5 stub into the channel, as (net, box) pairs."""
    found = []
    for net, (low, high) in tracks.items():
        for box in pins_below.get(net, []):
            found.append((net, db.DBox(box.left, box.bottom, box.right, high)))
        for box in pins_above.get(net, []):
            found.append((net, db.DBox(box.left, low, box.right, box.top)))
    return found


def clashes(found):
    """Pairs of stubs that would come too close on Metal5, of different nets or of one net apart."""
    bad = []
    for index, (net, box) in enumerate(found):
        for other_net, other in found[index + 1:]:
            near = box.enlarged(STUB_SPACE, STUB_SPACE).overlaps(other)
            if near and (net != other_net or not box.overlaps(other)):
                bad.append((net, other_net))
    return bad


def merged(found):
    """The x intervals covered by a set of boxes, with touching ones joined."""
    intervals = sorted((box.left, box.right) for box in found)
    runs = [list(intervals[0])]
    for start, stop in intervals[1:]:
        if start <= runs[-1][1]:
            runs[-1][1] = max(runs[-1][1], stop)
        else:
            runs.append([start, stop])
    return runs


def draw(path):
    layout = kit.new_layout()
    top = layout.create_cell("output_core")

    # Draw the four parts
    print("output_core: drawing the cascode array", flush=True)
    array, array_pins = cascode_array.draw(layout)
    print("output_core: drawing the sleep switch", flush=True)
    switch, switch_pins = sleep_switch.draw(layout)
    print("output_core: drawing the trim mirror", flush=True)
    mirror, mirror_pins = trim_mirror.draw(layout)
    print("output_core: drawing the bleed sink and passives", flush=True)
    passives, passive_pins = sink_passives.draw(layout)

    # Set the sleep switch beside the array, tops level
    switch_x = array.dbbox().right + PART_GAP
    switch_y = array.dbbox().top - switch.dbbox().height()
    below = {net: boxes(array_pins, net) for net in array_pins}
    for net, found in moved(switch_pins, switch_x, switch_y).items():
        below.setdefault(net, []).extend(found)

    # Join every net that two parts share, and ground always
    shared = {net for net in set(mirror_pins) | set(passive_pins) if net in below}
    shared |= set(mirror_pins) & set(passive_pins)

    # Lay gnd and the supplies lowest, so that the sleep switch's wide stubs stay short. Lay casb
    # highest, since its stub is as wide as the passives' capacitors and would need slits once
    # longer than 30 um (Slt.c.M5).
    supplies = [net for net in SUPPLIES if net in shared]
    highest = [net for net in HIGHEST if net in shared]
    nets = ["gnd"] + supplies + sorted(shared - {"gnd"} - set(supplies) - set(highest)) + highest
    tracks, channel_top = plan_tracks(nets, array.dbbox().top)

    # Slide the parts above along x until no two stubs touch
    mirror_width = mirror.dbbox().width()
    for shift in [step * 0.5 for step in range(200)]:
        above = {}
        for pins, x in ((mirror_pins, shift), (passive_pins, shift + mirror_width + PART_GAP)):
            for net, found in moved(pins, x, channel_top).items():
                above.setdefault(net, []).extend(found)
        found = stubs(below, above, tracks)
        if not clashes(found):
            break
    else:
        raise RuntimeError(f"no shift of the upper parts clears the stubs: {clashes(found)[:4]}")
    print(f"output_core: upper parts shifted by {shift} um, channel of {len(nets)} tracks", flush=True)

    # Place the parts
    place(top, array, 0.0, 0.0)
    place(top, switch, switch_x, switch_y)
    place(top, mirror, shift, channel_top)
    place(top, passives, shift + mirror_width + PART_GAP, channel_top)

    # Run the tracks and drop each stub onto its pin
    spans = {}
    for net, (low, high) in tracks.items():
        ends = [box for other, box in found if other == net]
        spans[net] = (min(box.left for box in ends) - 1.0, max(box.right for box in ends) + 1.0)
        kit.rectangle(layout, top, "TopMetal1", spans[net][0], low, spans[net][1], high)
    for net, box in found:
        low, high = tracks[net]
        kit.rectangle(layout, top, "Metal5", box.left, box.bottom, box.right, box.top)
        if box.bottom < low:
            kit.via_stack(layout, top, "Metal4", "Metal5", box.left, box.bottom, box.right, box.bottom + PIN_HEIGHT)
        else:
            kit.via_stack(layout, top, "Metal4", "Metal5", box.left, box.top - PIN_HEIGHT, box.right, box.top)

    # Join stubs to their track once over each run of stubs, since stubs of one net may overlap
    for net, (low, high) in tracks.items():
        for start, stop in merged(box for other, box in found if other == net):
            kit.via_array(layout, top, "TopMetal1", start, low, stop, high)

    # Label the ports in the top cell
    for net in PORTS:
        if net in tracks:
            low, high = tracks[net]
            kit.label(layout, top, "TopMetal1", net, spans[net][0], low, spans[net][0] + 2.0, high)
            continue
        found_pins = below.get(net, []) + above.get(net, [])
        if not found_pins:
            raise RuntimeError(f"port {net} has no pin in any part")
        box = found_pins[0]
        kit.label(layout, top, "Metal4", net, box.left, box.bottom, box.right, box.top)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    size = top.dbbox()
    print(f"output_core: wrote {path}, {size.width():.1f} x {size.height():.1f} um", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: output_core.py LAYOUT.gds")
    draw(sys.argv[1])
