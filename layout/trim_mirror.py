"""Trim mirror of the output core"""

import klayout.db as db

import kit

THICK_OXIDE = (44, 0)
GRID = 0.005

# Unit arrays
INNER_ROWS = 7
INNER_COLUMNS = 11
UNIT_GAP = 1.0
ROW_PITCH = 12.8
TRACK_CENTRE = 0.95
TRACK_PITCH = 1.6
TRACK_HALF = 0.4
GATE_TRACK = (-0.64, -0.22)
TAP_BELOW = -2.0
SOURCE_REACH = 11.0

# Gate bar below every transistor, relative to the bottom of its Activ
BAR = (-0.62, -0.18)
CONTACT_BOTTOM = -0.51
STRAP = (-0.60, -0.26)

# Source bar above every transistor of the device row, relative to the top of its Activ
SOURCE_BAR = (0.40, 0.74)

DEVICE_GAP = 1.0
DROP_WIDTH = 0.5
METAL3_GAP = 0.6
WELL_MARGIN = 1.2

STACK_UNIT = {"w": "40u", "l": "2u", "ng": "4"}
BLEED_UNIT = {"w": "10u", "l": "2u", "ng": "1"}
STACK_TRACKS = ["vbias", "top", "stack_bit0", "stack_bit1", "stack_bit2", "stack_bit3"]
BLEED_TRACKS = ["vbias", "bleed_gate", "bleed_bit0", "bleed_bit1", "bleed_bit2", "bleed_bit3"]
CHANNEL = [
    ("top", 1.5), ("stack_bit3", 0.8), ("stack_bit2", 0.8), ("stack_bit1", 0.8), ("stack_bit0", 0.8),
    ("vbias", 2.0), ("iref", 0.8),
    ("bleed_gate", 1.0), ("bleed_bit3", 0.8), ("bleed_bit2", 0.8), ("bleed_bit1", 0.8), ("bleed_bit0", 0.8),
]
OUTER_BUS = 2.0

# Rails of Metal4 below the device row, from the top down
RAILS = (
    [("gnd", 1.5), ("vbias", 1.5)]
    + [(f"stack_bit{bit}", 0.6) for bit in range(4)]
    + [(f"bleed_bit{bit}", 0.6) for bit in range(4)]
    + [(f"bit{bit}_n", 0.6) for bit in range(4)]
    + [(f"trim{bit}", 0.6) for bit in range(4)]
    + [("top", 1.5), ("bleed_gate", 1.0), ("iref", 0.6)]
)
RAIL_GAP = 0.6
RAIL_BASE = 3.5

PIN_SIZE = 2.0
PIN_RISER = 1.0
PINS = ["gnd", "trim0", "trim1", "trim2", "trim3", "vbias", "iref", "top", "bleed_gate"]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rectangle(layout, cell, name, x1, y1, x2, y2):
    kit.rectangle(layout, cell, name, snap(x1), snap(y1), snap(x2), snap(y2))


def via_stack(layout, cell, bottom, top, x1, y1, x2, y2):
    kit.via_stack(layout, cell, bottom, top, snap(x1), snap(y1), snap(x2), snap(y2))


def via_array(layout, cell, upper, x1, y1, x2, y2):
    kit.via_array(layout, cell, upper, snap(x1), snap(y1), snap(x2), snap(y2))


def outline(layout, cell, number, x1, y1, x2, y2):
    cell.shapes(layout.layer(*number)).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


class Transistor:
    """One PCell transistor, with the places of its Activ, fingers and contact strips."""

    def __init__(self, layout, cell, pcell, parameters, x, y):
        instance = kit.device(layout, cell, pcell, parameters, x, y)
        variant = instance.cell
        activ = db.Region(variant.begin_shapes_rec(kit.layer(layout, "Activ"))).bbox().to_dtype(layout.dbu)
        self.left = x + activ.left
        self.right = x + activ.right
        self.bottom = y + activ.bottom
        self.top = y + activ.top
        strips = [shape.dbox for shape in variant.shapes(kit.layer(layout, "Metal1")).each()]
        self.strips = sorted(snap(x + (box.left + box.right) / 2) for box in strips)
        fingers = [shape.dbox for shape in variant.shapes(kit.layer(layout, "GatPoly")).each()]
        self.fingers = sorted((snap(x + box.left), snap(x + box.right)) for box in fingers)

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]


def draw_gate(layout, cell, transistor, strap_left, strap_right):
    """Join the fingers with a poly bar below the Activ and contact it to a Metal1 strap."""
    y = transistor.bottom
    rectangle(layout, cell, "GatPoly", transistor.fingers[0][0], y + BAR[0], transistor.fingers[-1][1], y + BAR[1])
    for left, right in transistor.fingers:
        centre = snap((left + right) / 2)
        rectangle(layout, cell, "Cont", centre - 0.08, y + CONTACT_BOTTOM, centre + 0.08, y + CONTACT_BOTTOM + 0.16)
    rectangle(layout, cell, "Metal1", strap_left, y + STRAP[0], strap_right, y + STRAP[1])


def strip(layout, cell, centre, y1, y2):
    rectangle(layout, cell, "Metal1", centre - 0.08, y1, centre + 0.08, y2)


def strip_via(layout, cell, centre, y):
    via_stack(layout, cell, "Metal1", "Metal2", centre - 0.16, y - 0.17, centre + 0.16, y + 0.17)


def track_centre(index):
    return TRACK_CENTRE + index * TRACK_PITCH


# Common-centroid plans

def centroid_plan(centre_net, cross_net, pair_quota, dummy_cells):
    """Fill the inner grid so that every net is point-symmetric about the centre cell.

    The centre cell and the four cells beside it are fixed, the dummy cells are mirrored,
    and the remaining cell pairs are dealt out in row order so that each net spreads evenly.
    """
    rows, columns = INNER_ROWS, INNER_COLUMNS
    middle_row, middle_column = rows // 2, columns // 2
    grid = [[None] * columns for _ in range(rows)]

    def mirror(row, column):
        return rows - 1 - row, columns - 1 - column

    grid[middle_row][middle_column] = centre_net
    for row, column in [(middle_row - 1, middle_column), (middle_row + 1, middle_column),
                        (middle_row, middle_column - 1), (middle_row, middle_column + 1)]:
        grid[row][column] = cross_net
    for row, column in dummy_cells:
        partner = mirror(row, column)
        grid[row][column] = "dummy"
        grid[partner[0]][partner[1]] = "dummy"

    # Deal the free pairs by largest remainder
    slots = [(row, column) for row in range(rows) for column in range(columns)
             if row * columns + column < middle_row * columns + middle_column and grid[row][column] is None]
    total = sum(pair_quota.values())
    if total != len(slots):
        raise ValueError(f"{total} pairs for {len(slots)} free slots")
    dealt = {net: 0 for net in pair_quota}
    for index, (row, column) in enumerate(slots):
        net = max(pair_quota, key=lambda name: (pair_quota[name] * (index + 1) / total - dealt[name], pair_quota[name]))
        dealt[net] += 1
        partner = mirror(row, column)
        grid[row][column] = net
        grid[partner[0]][partner[1]] = net

    # Add the ring of dummies
    ring = [[None] * (columns + 2)]
    for row in grid:
        ring.append([None] + [None if net == "dummy" else net for net in row] + [None])
    ring.append([None] * (columns + 2))
    return ring


def stack_plan():
    quota = {"top": 17, "stack_bit0": 1, "stack_bit1": 2, "stack_bit2": 4, "stack_bit3": 8}
    return centroid_plan("top", "iref", quota, [(0, 0), (0, 10), (0, 1), (0, 9)])


def bleed_plan():
    quota = {"bleed_gate": 15, "bleed_bit0": 1, "bleed_bit1": 2, "bleed_bit2": 4, "bleed_bit3": 8}
    return centroid_plan("bleed_gate", "bleed_gate", quota, [(0, 0), (0, 10), (0, 1), (0, 9), (1, 0), (1, 10)])


# Unit arrays

def unit_width(layout, parameters):
    """The Activ width of one mirror unit."""
    variant = layout.create_cell("pmosHV", "SG13_dev", parameters)
    return db.Region(variant.begin_shapes_rec(kit.layer(layout, "Activ"))).bbox().to_dtype(layout.dbu).width()


def array_width(layout, parameters):
    return snap((INNER_COLUMNS + 1) * (unit_width(layout, parameters) + UNIT_GAP) + unit_width(layout, parameters))


def draw_array(layout, cell, plan, parameters, tracks, x0, y0):
    """Place one array of mirror units. Every row has the same gate strap and drain tracks."""
    pitch = snap(unit_width(layout, parameters) + UNIT_GAP)
    for row, nets in enumerate(plan):
        y = y0 + row * ROW_PITCH
        for column, drain in enumerate(nets):
            unit = Transistor(layout, cell, "pmosHV", parameters, snap(x0 + column * pitch), y)

            # Tie a dummy's gate, drain and source to vbias on Metal1
            if drain is None:
                draw_gate(layout, cell, unit, unit.left, unit.right)
                for centre in unit.strips:
                    strip(layout, cell, centre, y + STRAP[1], y)
                    strip(layout, cell, centre, unit.top, y + SOURCE_REACH)
                continue

            # Join the gate to the row's gate track
            draw_gate(layout, cell, unit, unit.left - UNIT_GAP / 2, unit.right + UNIT_GAP / 2)
            via_stack(layout, cell, "Metal1", "Metal2",
                      unit.strips[0] - 0.16, y + STRAP[0], unit.strips[0] + 0.16, y + STRAP[1])

            # Take the sources to the tap above and to the vbias track
            for centre in unit.sources:
                strip(layout, cell, centre, unit.top, y + SOURCE_REACH)
                strip_via(layout, cell, centre, y + track_centre(0))

            # Take the drains to their track, or to the gate for a reference unit
            for centre in unit.drains:
                if drain == "iref":
                    strip(layout, cell, centre, y + STRAP[1], y)
                else:
                    strip_via(layout, cell, centre, y + track_centre(tracks.index(drain)))


def horizontal_tap(layout, cell, pcell, x1, x2, y):
    """Lay a 1 um wide tap along x, Activ from x1 to x2 and y to y + 1."""
    length = snap(x2 - x1)
    kit.device(layout, cell, pcell, {"w": "1u", "l": f"{length:.3f}u"}, snap(x1 + length), snap(y), rotation=90)


def vertical_tap(layout, cell, pcell, x, y1, y2):
    length = snap(y2 - y1)
    kit.device(layout, cell, pcell, {"w": "1u", "l": f"{length:.3f}u"}, snap(x), snap(y1))


# Device row

def wire_device(layout, cell, transistor, source, drain, gate, drops):
    """Bring gate, source and drain of one transistor to Metal3 drops. Returns its right edge."""
    y, top = transistor.bottom, transistor.top
    strips = transistor.strips

    # Choose a place for the gate drop clear of the source and drain drops
    if len(strips) >= 4:
        gate_x = strips[-1]
    elif strips[1] - strips[0] >= 2.0:
        gate_x = snap((strips[0] + strips[1]) / 2)
    else:
        gate_x = snap(transistor.right + 0.7)
    half = DROP_WIDTH / 2

    # Gate
    draw_gate(layout, cell, transistor, transistor.fingers[0][0], max(transistor.fingers[-1][1], gate_x + half))
    via_stack(layout, cell, "Metal1", "Metal3", gate_x - half, y + STRAP[0], gate_x + half, y + STRAP[1])
    drops.append((gate, gate_x - half, gate_x + half, y + STRAP[1]))

    # Source bar above the Activ
    sources = transistor.sources
    for centre in sources:
        strip(layout, cell, centre, top, top + SOURCE_BAR[1])
    rectangle(layout, cell, "Metal1", sources[0] - half, top + SOURCE_BAR[0], sources[-1] + 0.08, top + SOURCE_BAR[1])
    via_stack(layout, cell, "Metal1", "Metal3", sources[0] - half, top + SOURCE_BAR[0], sources[0] + half, top + SOURCE_BAR[1])
    drops.append((source, sources[0] - half, sources[0] + half, top + SOURCE_BAR[1]))

    # Drain strap across the middle
    drains = transistor.drains
    middle = snap((y + top) / 2)
    for centre in drains:
        strip_via(layout, cell, centre, middle)
    rectangle(layout, cell, "Metal2", drains[0] - half, middle - 0.2, max(drains[-1] + 0.16, drains[0] + half), middle + 0.2)
    via_array(layout, cell, "Metal3", drains[0] - half, middle - 0.2, drains[0] + half, middle + 0.2)
    rectangle(layout, cell, "Metal3", drains[0] - half, middle - 0.2, drains[0] + half, middle + 0.2)
    drops.append((drain, drains[0] - half, drains[0] + half, middle + 0.2))

    return max(transistor.right, gate_x + half)


def place_devices(layout, cell, devices, x, y, drops):
    """Place a run of transistors left to right from x, Activ bottoms on y."""
    for pcell, parameters, source, drain, gate in devices:
        transistor = Transistor(layout, cell, pcell, parameters, snap(x + 0.1), y)
        right = wire_device(layout, cell, transistor, source, drain, gate, drops)
        x = snap(right + DEVICE_GAP)
    return x - DEVICE_GAP


def free_place(desired, width, taken):
    """The centre nearest desired for a Metal3 line of width that keeps clear of taken."""
    for step in range(4000):
        for centre in (desired + step * 0.1, desired - step * 0.1):
            centre = snap(centre)
            left, right = centre - width / 2 - METAL3_GAP, centre + width / 2 + METAL3_GAP
            if all(right <= x1 or left >= x2 for x1, x2 in taken):
                return centre
    raise ValueError(f"no room for a Metal3 line near x = {desired}")


def draw(layout):
    cell = layout.create_cell("trim_mirror")
    drops = []

    # Rail field
    rails = {}
    y = RAIL_BASE
    for net, width in reversed(RAILS):
        rails[net] = (y, snap(y + width))
        y = snap(y + width + RAIL_GAP)
    substrate_row = snap(y + 0.4)
    device_bottom = snap(substrate_row + 1.0 + 2.0)
    array_bottom = snap(device_bottom + 14.0)

    # Plan x across the arrays and the channel between them
    left_bus = (0.0, OUTER_BUS)
    stack_left = snap(left_bus[1] + 2.0)
    stack_right = snap(stack_left + array_width(layout, STACK_UNIT))
    buses = {}
    x = snap(stack_right + 1.5)
    for net, width in CHANNEL:
        buses[net] = (x, snap(x + width))
        x = snap(x + width + METAL3_GAP)
    bleed_left = snap(x - METAL3_GAP + 1.5)
    bleed_right = snap(bleed_left + array_width(layout, BLEED_UNIT))
    right_bus = (snap(bleed_right + 2.0), snap(bleed_right + 2.0 + OUTER_BUS))
    vbias_buses = [left_bus, buses["vbias"], right_bus]

    # Draw the two common-centroid arrays
    stack = stack_plan()
    bleed = bleed_plan()
    draw_array(layout, cell, stack, STACK_UNIT, STACK_TRACKS, stack_left, array_bottom)
    draw_array(layout, cell, bleed, BLEED_UNIT, BLEED_TRACKS, bleed_left, array_bottom)
    print(f"trim_mirror: stack array {len(stack)} x {len(stack[0])}, bleed array {len(bleed)} x {len(bleed[0])} units")

    # Well taps between the rows, each joined to the three vbias buses
    rows = len(stack)
    tap_left, tap_right = snap(stack_left - 0.6), snap(bleed_right + 0.6)
    for row in range(rows + 1):
        y = snap(array_bottom + row * ROW_PITCH + TAP_BELOW)
        horizontal_tap(layout, cell, "ntap1", tap_left, tap_right, y)
        rectangle(layout, cell, "Metal1", left_bus[0], y + 0.08, tap_left + 0.5, y + 0.92)
        rectangle(layout, cell, "Metal1", tap_right - 0.5, y + 0.08, right_bus[1], y + 0.92)
        for x1, x2 in vbias_buses:
            via_stack(layout, cell, "Metal1", "Metal3", x1, y + 0.08, x2, y + 0.92)

    # Run the same tracks over every row, so that each unit sees the same metal above it
    for row in range(rows):
        y = snap(array_bottom + row * ROW_PITCH)
        low, high = y + GATE_TRACK[0], y + GATE_TRACK[1]
        rectangle(layout, cell, "Metal2", stack_left - 0.5, low, bleed_right + 0.5, high)
        via_array(layout, cell, "Metal3", buses["iref"][0], low, buses["iref"][1], high)
        low, high = y + track_centre(0) - TRACK_HALF, y + track_centre(0) + TRACK_HALF
        rectangle(layout, cell, "Metal2", left_bus[0], low, right_bus[1], high)
        for x1, x2 in vbias_buses:
            via_array(layout, cell, "Metal3", x1, low, x2, high)
        for index in range(1, len(STACK_TRACKS)):
            low, high = y + track_centre(index) - TRACK_HALF, y + track_centre(index) + TRACK_HALF
            stack_bus = buses[STACK_TRACKS[index]]
            bleed_bus = buses[BLEED_TRACKS[index]]
            rectangle(layout, cell, "Metal2", stack_left - 0.5, low, stack_bus[1], high)
            via_array(layout, cell, "Metal3", stack_bus[0], low, stack_bus[1], high)
            rectangle(layout, cell, "Metal2", bleed_bus[0], low, bleed_right + 0.5, high)
            via_array(layout, cell, "Metal3", bleed_bus[0], low, bleed_bus[1], high)

    # Drop every bus to its rail
    array_top = snap(array_bottom + (rows - 1) * ROW_PITCH + ROW_PITCH + TAP_BELOW + 1.0)
    for net, (x1, x2) in list(buses.items()) + [("vbias", left_bus), ("vbias", right_bus)]:
        top = array_top - 0.08 if net == "vbias" else array_bottom + (rows - 1) * ROW_PITCH + track_centre(5) + TRACK_HALF
        drops.append((net, x1, x2, snap(top)))

    # Device row, NMOS on the left
    nmos_devices = []
    for bit in range(4):
        nmos_devices.append(("nmosHV", {"w": "0.5u", "l": "20u", "ng": "1"}, "gnd", f"trim{bit}", "vbias"))
        nmos_devices.append(("nmosHV", {"w": "1u", "l": "0.45u", "ng": "1"}, "gnd", f"bit{bit}_n", f"trim{bit}"))
    nmos_column = stack_left - 1.0
    nmos_right = place_devices(layout, cell, nmos_devices, nmos_column + 2.0, device_bottom, drops)
    nmos_end = snap(nmos_right + 1.0)

    # Stack switches left of the channel
    switch_sizes = [("20u", "2"), ("40u", "4"), ("80u", "8"), ("160u", "16")]
    switches = [("pmosHV", {"w": width, "l": "0.45u", "ng": fingers}, f"stack_bit{bit}", "top", f"bit{bit}_n")
                for bit, (width, fingers) in enumerate(switch_sizes)]
    well_left = snap(nmos_end + 1.0 + 1.2)
    switch_right = place_devices(layout, cell, switches, well_left + WELL_MARGIN, device_bottom, drops)
    if switch_right > buses["top"][0] - METAL3_GAP:
        raise ValueError(f"stack switches end at {switch_right}, past the channel at {buses['top'][0]}")

    # Bleed switches and inverter PMOS right of the channel
    bleed_sizes = [("5u", "1"), ("10u", "1"), ("20u", "2"), ("40u", "4")]
    right_devices = [("pmosHV", {"w": width, "l": "0.45u", "ng": fingers}, f"bleed_bit{bit}", "bleed_gate", f"bit{bit}_n")
                     for bit, (width, fingers) in enumerate(bleed_sizes)]
    right_devices += [("pmosHV", {"w": "1u", "l": "0.45u", "ng": "1"}, "vbias", f"bit{bit}_n", f"trim{bit}")
                      for bit in range(4)]
    well_right = snap(bleed_right + 1.6)
    devices_right = place_devices(layout, cell, right_devices, bleed_left, device_bottom, drops)
    if devices_right > well_right - WELL_MARGIN:
        raise ValueError(f"right devices end at {devices_right}, past the well at {well_right - WELL_MARGIN}")
    print(f"trim_mirror: device row from {nmos_column:.2f} to {devices_right:.2f} um")

    # Wells and thick oxide
    well_bottom = snap(array_bottom + TAP_BELOW - 1.0)
    well_top = snap(array_top + 1.0)
    outline(layout, cell, kit.LAYERS["NWell"], stack_left - 1.6, well_bottom, well_right, well_top)
    outline(layout, cell, kit.LAYERS["NWell"], well_left, device_bottom - WELL_MARGIN, well_right, well_bottom + 0.5)
    outline(layout, cell, THICK_OXIDE, nmos_column - 0.6, device_bottom - 1.3, well_right, well_top)

    # Substrate ties round the NMOS, and a row under the whole device row
    # The ring's taps stop short of each other and meet on Metal1 only, because overlapping
    # tap cells merge their contacts into bars that the deck refuses.
    ring_top = snap(device_bottom + 2.5)
    horizontal_tap(layout, cell, "ptap1", nmos_column, nmos_end + 1.0, ring_top)
    for column in (nmos_column, nmos_end):
        vertical_tap(layout, cell, "ptap1", column, device_bottom - 0.9, ring_top - 0.6)
        rectangle(layout, cell, "Metal1", column + 0.08, substrate_row + 0.5, column + 0.92, ring_top + 0.5)
    horizontal_tap(layout, cell, "ptap1", nmos_column, well_right, substrate_row)

    # Tie the substrate row to gnd at free places
    taken = [(x1, x2) for _, x1, x2, _ in drops]
    for desired in range(int(nmos_column) + 10, int(well_right), 25):
        centre = free_place(desired, 1.0, taken)
        taken.append((centre - 0.5, centre + 0.5))
        via_stack(layout, cell, "Metal1", "Metal3", centre - 0.5, substrate_row + 0.08, centre + 0.5, substrate_row + 0.92)
        drops.append(("gnd", centre - 0.5, centre + 0.5, substrate_row + 0.92))

    # Pins on the bottom edge, each on a riser to its rail
    pins = {}
    risers = []
    spacing = (right_bus[1] - 2 * PIN_SIZE) / (len(PINS) - 1)
    for index, net in enumerate(PINS):
        centre = free_place(PIN_SIZE + index * spacing, PIN_SIZE, taken)
        taken.append((centre - PIN_SIZE / 2, centre + PIN_SIZE / 2))
        x1, x2 = centre - PIN_SIZE / 2, centre + PIN_SIZE / 2
        via_stack(layout, cell, "Metal3", "Metal4", x1, 0.0, x2, PIN_SIZE)
        kit.label(layout, cell, "Metal3", net, snap(x1), 0.0, snap(x2), PIN_SIZE)
        kit.label(layout, cell, "Metal4", net, snap(x1), 0.0, snap(x2), PIN_SIZE)
        pins[net] = db.DBox(snap(x1), 0.0, snap(x2), PIN_SIZE)
        risers.append((net, centre - PIN_RISER / 2, centre + PIN_RISER / 2))

    # Run every drop and riser to its rail, then draw the rails
    reach = {}
    for net, x1, x2, top in drops:
        low, high = rails[net]
        rectangle(layout, cell, "Metal3", x1, low, x2, top)
        via_array(layout, cell, "Metal4", x1, low, x2, high)
        reach.setdefault(net, []).extend([x1, x2])
    for net, x1, x2 in risers:
        low, high = rails[net]
        rectangle(layout, cell, "Metal3", x1, PIN_SIZE, x2, high)
        via_array(layout, cell, "Metal4", x1, low, x2, high)
        reach.setdefault(net, []).extend([x1, x2])
    for net, (low, high) in rails.items():
        rectangle(layout, cell, "Metal4", min(reach[net]), low, max(reach[net]), high)

    # Move the cell's corner to the origin
    box = cell.dbbox()
    shift = db.DTrans(db.DVector(-box.left, -box.bottom))
    cell.transform(shift)
    pins = {net: pin.transformed(shift) for net, pin in pins.items()}
    size = cell.dbbox()
    print(f"trim_mirror: {size.width():.2f} x {size.height():.2f} um, {len(drops)} drops to {len(rails)} rails")
    return cell, pins
