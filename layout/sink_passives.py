"""Bleed sink and passives"""

import klayout.db as db

import kit

NAME = "sink_passives"

# Outline, ground spines and pin band
WIDTH = 110.0
SPINE = 3.4
PIN_TOP = 3.2
TAP_INSET = 0.08

# Capacitors
CAPACITOR = {"w": "30u", "l": "30u"}
MIM_LEFT = 5.1
MIM_BOTTOM = 4.8
MIM_PITCH = 31.2
MIM_SIZE = 30.0
PLATE_INSET = 0.51

# Base feed and pull-down
BASE_FEED = {"w": "10u", "l": "1u"}
PULL_DOWN = {"w": "0.5u", "l": "39u"}
SIDE_CENTRE = 70.0
BASE_FEED_BOTTOM = 1.0
PULL_DOWN_BOTTOM = 12.5

# Drive chain
DRIVE = {"w": "10u", "l": "7.47u"}
CHAIN_LEFT = 74.0
CHAIN_BOTTOM = 3.5
CHAIN_TAP = 72.3
COLUMN_PITCH = 11.0
# Abut the rows, so that their pSD and EXTBlock merge and a single Metal1 block joins two heads.
ROW_PITCH = 8.69
# Rows of each column in chain order
CHAIN_ROWS = [range(0, 6), range(5, -1, -1), range(0, 5)]

# Bleed sink row, a dummy of gate poly alone at each end
UNIT = {"w": "160u", "l": "2u", "ng": "4"}
ROLES = ["dummy", "sink", "sink", "diode", "sink", "sink", "dummy"]
ROW_LEFT = 5.7
ROW_BOTTOM = 74.0
UNIT_PITCH = 14.8
TAP_OFFSET = -2.99
TOP_TAPS = ROW_BOTTOM + 41.2
HEIGHT = TOP_TAPS + 1.0

# Gate bar below each unit, drain bar and buses further down, relative to ROW_BOTTOM
BAR = (-0.62, -0.18)
STRAP = (-0.60, -0.26)
DRAIN_BAR = (-2.0, -1.4)
DRAIN_VIAS = (0.2, 6.0)
SINK_GATE_BUS = (-3.4, -2.6)
FEED_BUS = (-4.8, -4.0)
BLEED_GATE_BUS = (-6.2, -5.4)
STUB_HALF = 0.3

# Buses and pin columns
VCC_COLUMN = (71.4, 73.6)
SWITCHED_COLUMN = (74.5, 77.5)
FEED_COLUMN = (79.0, 82.0)
BLEED_GATE_COLUMN = (85.5, 88.5)
SINK_GATE_COLUMN = (92.0, 95.0)
IDRV_COLUMN = (99.0, 102.0)


def box(layout, cell, name, area):
    cell.shapes(kit.layer(layout, name)).insert(area)


def stack(layout, cell, bottom, top, area):
    kit.via_stack(layout, cell, bottom, top, area.left, area.bottom, area.right, area.top)


def vias(layout, cell, upper, area):
    kit.via_array(layout, cell, upper, area.left, area.bottom, area.right, area.top)


def taps(layout, cell, x, y, width, height):
    kit.device(layout, cell, "ptap1", {"w": f"{width:.2f}u", "l": f"{height:.2f}u"}, x, y)


def heads(layout, device, transform):
    """The two Metal1 heads of a resistor PCell, the lower one in the PCell's frame first."""
    shapes = device.shapes(kit.layer(layout, "Metal1")).each()
    ordered = sorted((shape.dbox for shape in shapes), key=lambda head: head.bottom)
    return [transform * head for head in ordered]


def unit_shapes(layout):
    """The fingers and contact strips of one 160/2 um unit, in its own frame."""
    sample = layout.create_cell("nmosHV", "SG13_dev", UNIT)
    fingers = sorted((shape.dbox for shape in sample.shapes(kit.layer(layout, "GatPoly")).each()),
                     key=lambda finger: finger.left)
    strips = sorted((shape.dbox for shape in sample.shapes(kit.layer(layout, "Metal1")).each()),
                    key=lambda strip: strip.left)
    activ = sample.dbbox_per_layer(kit.layer(layout, "Activ"))
    return fingers, strips, activ


def gate_bar(layout, cell, fingers, x, y):
    """Join the fingers with a contacted poly bar below them and a Metal1 strap over it."""
    box(layout, cell, "GatPoly", db.DBox(x + fingers[0].left, y + BAR[0], x + fingers[-1].right, y + BAR[1]))
    for finger in fingers:
        centre = x + (finger.left + finger.right) / 2
        box(layout, cell, "Cont", db.DBox(centre - 0.08, y - 0.48, centre + 0.08, y - 0.32))


def bleed_unit(layout, cell, x, y, role):
    """Draw one 160/2 um unit with its fingers upright, sources into the tap row above.

    Returns the gate and drain stubs on Metal2, which end on the buses below.
    """
    kit.device(layout, cell, "nmosHV", UNIT, x, y)
    fingers, strips, activ = unit_shapes(layout)
    sources, drains = strips[0::2], strips[1::2]

    # Gate bar and its stub at the left end
    gate_bar(layout, cell, fingers, x, y)
    box(layout, cell, "Metal1", db.DBox(x - STUB_HALF, y + STRAP[0], x + fingers[-1].right, y + STRAP[1]))
    stack(layout, cell, "Metal1", "Metal2", db.DBox(x - STUB_HALF, y + STRAP[0], x + STUB_HALF, y + STRAP[1]))
    gate = db.DBox(x - STUB_HALF, y + SINK_GATE_BUS[0], x + STUB_HALF, y + STRAP[1])
    box(layout, cell, "Metal2", gate)

    # Sources up into the tap row
    for strip in sources:
        box(layout, cell, "Metal1", db.DBox(x + strip.left, y + activ.top, x + strip.right, TOP_TAPS + 0.5))

    # Drains down past the gate bar to a drain bar and its stub in the middle
    for strip in drains:
        middle = x + (strip.left + strip.right) / 2
        stack(layout, cell, "Metal1", "Metal2",
              db.DBox(middle - 0.16, y + DRAIN_VIAS[0], middle + 0.16, y + DRAIN_VIAS[1]))
        box(layout, cell, "Metal2", db.DBox(middle - 0.16, y + DRAIN_BAR[0], middle + 0.16, y + DRAIN_VIAS[0]))
    left = x + (drains[0].left + drains[0].right) / 2 - 0.16
    right = x + (drains[-1].left + drains[-1].right) / 2 + 0.16
    box(layout, cell, "Metal2", db.DBox(left, y + DRAIN_BAR[0], right, y + DRAIN_BAR[1]))
    centre = (left + right) / 2
    bus = FEED_BUS if role == "sink" else BLEED_GATE_BUS
    drain = db.DBox(centre - 0.25, y + bus[0], centre + 0.25, y + DRAIN_BAR[1])
    box(layout, cell, "Metal2", drain)
    return gate, drain


def poly_dummy(layout, cell, x, y, tap_edge):
    """Draw a unit's fingers over field, their bar strapped on Metal1 to the tap at x = tap_edge."""
    fingers, _, _ = unit_shapes(layout)
    for finger in fingers:
        box(layout, cell, "GatPoly", db.DBox(x + finger.left, y + finger.bottom, x + finger.right, y + finger.top))
    gate_bar(layout, cell, fingers, x, y)
    box(layout, cell, "Metal1", db.DBox(min(x + fingers[0].left, tap_edge), y + STRAP[0],
                                        max(x + fingers[-1].right, tap_edge), y + STRAP[1]))


def draw_capacitors(layout, cell):
    """Four MIM capacitors in a square, their top plates merged into one casb plate."""
    for row in range(2):
        for column in range(2):
            kit.device(layout, cell, "cmim", CAPACITOR,
                       MIM_LEFT + column * MIM_PITCH, MIM_BOTTOM + row * MIM_PITCH)
    span = MIM_PITCH + MIM_SIZE

    # Merge the top plates
    plate = db.DBox(MIM_LEFT + PLATE_INSET, MIM_BOTTOM + PLATE_INSET,
                    MIM_LEFT + span - PLATE_INSET, MIM_BOTTOM + span - PLATE_INSET)
    box(layout, cell, "TopMetal1", plate)

    # Drop casb over the full plate width onto a Metal5 island clear of the bottom plates
    drop = db.DBox(plate.left, 0.2, plate.right, plate.bottom)
    box(layout, cell, "TopMetal1", drop)
    island = db.DBox(MIM_LEFT, 0.0, MIM_LEFT + span + 0.9, PIN_TOP)
    box(layout, cell, "Metal5", island)
    vias(layout, cell, "TopMetal1", db.DBox(drop.left, drop.bottom, drop.right, PIN_TOP))
    band = db.DBox(MIM_LEFT, 0.0, MIM_LEFT + span + 2.9, PIN_TOP)
    box(layout, cell, "Metal3", band)
    box(layout, cell, "Metal4", band)
    vias(layout, cell, "Metal4", band)

    # Keep the island's own Via4 row in the lowest 1.1 um. The top script lands its Metal5 stubs
    # with Via4 arrays of their own on the upper 2 um of every pin, and two arrays would clash.
    vias(layout, cell, "Metal5", db.DBox(island.left, 0.0, island.right, 1.1))

    # Bring the bottom plates out to the left spine
    bottom_plates = db.DBox(0.3, MIM_BOTTOM - 0.6, MIM_LEFT - 0.5, MIM_BOTTOM + span + 0.6)
    box(layout, cell, "Metal5", bottom_plates)
    vias(layout, cell, "Metal5", db.DBox(0.3, bottom_plates.bottom, SPINE, bottom_plates.top))
    return band


def draw_chain(layout, cell):
    """Seventeen drive resistors in three columns, run up, down and up again."""
    chain = []
    for column, rows in enumerate(CHAIN_ROWS):
        for row in rows:
            x = CHAIN_LEFT + column * COLUMN_PITCH
            y = CHAIN_BOTTOM + row * ROW_PITCH
            instance = kit.device(layout, cell, "rppd", DRIVE, x, y)
            chain.append((column, row, *heads(layout, instance.cell, db.DCplxTrans(x, y))))

    # Link each resistor to the next, in its column or across at the column's end
    for (column, row, lower, upper), (_, after_row, after_lower, after_upper) in zip(chain, chain[1:]):
        rows = CHAIN_ROWS[column]
        if after_row == row + 1:
            link = upper + after_lower
        elif after_row == row - 1:
            link = lower + after_upper
        elif rows[-1] > rows[0]:
            link = db.DBox(upper.right - 1.0, upper.bottom, after_upper.left + 1.0, upper.top)
        else:
            link = db.DBox(lower.right - 1.0, lower.bottom, after_lower.left + 1.0, lower.top)
        box(layout, cell, "Metal1", link)
    return chain[0][2], chain[-1][3]


def draw(layout):
    """Draw the subcell and return it with its pin boxes on Metal3 and Metal4."""
    cell = layout.create_cell(NAME)

    # Capacitors
    band = draw_capacitors(layout, cell)

    # Base feed, turned so that casb is on its left
    x = SIDE_CENTRE + 0.5
    turn = db.DCplxTrans(1.0, 90, False, db.DVector(x, BASE_FEED_BOTTOM))
    base_feed = kit.device(layout, cell, "rppd", BASE_FEED, x, BASE_FEED_BOTTOM, rotation=90).cell
    base_vcc, base_casb = heads(layout, base_feed, turn)
    landing = db.DBox(band.right - 1.0, base_casb.bottom, base_casb.right, band.top)
    stack(layout, cell, "Metal1", "Metal3", landing)

    # Pull-down, feed at its top
    x = SIDE_CENTRE - 0.25
    pull_down = kit.device(layout, cell, "rppd", PULL_DOWN, x, PULL_DOWN_BOTTOM).cell
    pull_gnd, pull_feed = heads(layout, pull_down, db.DCplxTrans(x, PULL_DOWN_BOTTOM))

    # Drive chain
    chain_vcc, chain_idrv = draw_chain(layout, cell)
    chain_top = CHAIN_BOTTOM + len(CHAIN_ROWS[0]) * ROW_PITCH

    # Take the base feed to vcc and the head of the chain to vcc_switched, each at its pin
    stack(layout, cell, "Metal1", "Metal4", db.DBox(VCC_COLUMN[0], 0.0, VCC_COLUMN[1], PIN_TOP))
    box(layout, cell, "Metal1", db.DBox(base_vcc.left, base_vcc.bottom, VCC_COLUMN[0] + 0.5, 2.0))
    stack(layout, cell, "Metal1", "Metal4", db.DBox(SWITCHED_COLUMN[0], 0.0, SWITCHED_COLUMN[1], chain_vcc.top))

    # Run idrv down over the last column
    landing = db.DBox(IDRV_COLUMN[0], chain_idrv.bottom, IDRV_COLUMN[1], chain_idrv.top + 0.5)
    stack(layout, cell, "Metal1", "Metal3", landing)
    box(layout, cell, "Metal3", db.DBox(IDRV_COLUMN[0], 0.0, IDRV_COLUMN[1], landing.top))
    stack(layout, cell, "Metal3", "Metal4", db.DBox(IDRV_COLUMN[0], 0.0, IDRV_COLUMN[1], PIN_TOP))

    # Chain taps on the left and along the top
    row = chain_top + 0.1
    taps(layout, cell, CHAIN_TAP, 4.5, 1.0, row - 0.5 - 4.5)
    taps(layout, cell, CHAIN_TAP, row, WIDTH - SPINE - 0.6 - CHAIN_TAP, 1.0)
    corner = db.DBox(CHAIN_TAP + TAP_INSET, row - 0.7, CHAIN_TAP + 1.0 - TAP_INSET, row + 0.4)
    box(layout, cell, "Metal1", corner)
    reach = db.DBox(WIDTH - SPINE - 1.0, row + TAP_INSET, WIDTH - SPINE, row + 1.0 - TAP_INSET)
    box(layout, cell, "Metal1", reach)

    # Tie the foot of the pull-down to the chain taps
    box(layout, cell, "Metal1", db.DBox(pull_gnd.left, pull_gnd.bottom, CHAIN_TAP + 0.3, pull_gnd.top))

    # Join the top of the pull-down to the feed column
    landing = db.DBox(pull_feed.left, pull_feed.bottom, pull_feed.right, pull_feed.top + 0.5)
    stack(layout, cell, "Metal1", "Metal3", landing)
    box(layout, cell, "Metal3", db.DBox(landing.left, landing.bottom, FEED_COLUMN[1], landing.top))
    vias(layout, cell, "Metal4", db.DBox(FEED_COLUMN[0], landing.bottom, FEED_COLUMN[1], landing.top))

    # Taps between the slots of the bleed sink row, each joined to the tap row above
    tap_edges = []
    for index in range(1, len(ROLES)):
        x = ROW_LEFT + index * UNIT_PITCH + TAP_OFFSET
        taps(layout, cell, x, ROW_BOTTOM - 0.6, 1.0, TOP_TAPS - ROW_BOTTOM)
        box(layout, cell, "Metal1", db.DBox(x + TAP_INSET, TOP_TAPS - 1.4, x + 1.0 - TAP_INSET, TOP_TAPS + 0.5))
        tap_edges.append((x + TAP_INSET, x + 1.0 - TAP_INSET))

    # Bleed sink row, each stub to its bus
    buses = {"sink_gate": SINK_GATE_BUS, "feed": FEED_BUS, "bleed_gate": BLEED_GATE_BUS}
    stubs = {net: [] for net in buses}
    for index, role in enumerate(ROLES):
        x = ROW_LEFT + index * UNIT_PITCH
        if role == "dummy":
            edge = tap_edges[0][1] if index == 0 else tap_edges[-1][0]
            poly_dummy(layout, cell, x, ROW_BOTTOM, edge)
            continue
        gate, drain = bleed_unit(layout, cell, x, ROW_BOTTOM, role)
        stubs["sink_gate"].append(gate)
        stubs["feed" if role == "sink" else "bleed_gate"].append(drain)

    # Buses under the row, and columns from the buses down to the pins
    columns = {"sink_gate": SINK_GATE_COLUMN, "feed": FEED_COLUMN, "bleed_gate": BLEED_GATE_COLUMN}
    for net, (low, high) in buses.items():
        low, high = ROW_BOTTOM + low, ROW_BOTTOM + high
        column = columns[net]
        left = min(stub.left for stub in stubs[net])
        right = max(column[1], *(stub.right for stub in stubs[net]))
        box(layout, cell, "Metal3", db.DBox(left, low, right, high))
        for stub in stubs[net]:
            vias(layout, cell, "Metal3", db.DBox(stub.left, low, stub.right, high))
        box(layout, cell, "Metal4", db.DBox(column[0], 0.0, column[1], high))
        vias(layout, cell, "Metal4", db.DBox(column[0], low, column[1], high))
        stack(layout, cell, "Metal3", "Metal4", db.DBox(column[0], 0.0, column[1], PIN_TOP))

    # Ground spines and the tap row along the top
    for left in [0.0, WIDTH - SPINE]:
        taps(layout, cell, left + 1.0, 0.5, 1.0, TOP_TAPS - 0.6 - 0.5)
        stack(layout, cell, "Metal1", "Metal4", db.DBox(left, 0.0, left + SPINE, HEIGHT))
    taps(layout, cell, 1.0, TOP_TAPS, WIDTH - 2.0, 1.0)
    for metal in ["Metal1", "Metal2"]:
        box(layout, cell, metal, db.DBox(0.0, TOP_TAPS, WIDTH, HEIGHT))

    # Keep these vias 0.2 um off the spines, whose own arrays would otherwise break the via spacing.
    vias(layout, cell, "Metal2", db.DBox(SPINE + 0.2, TOP_TAPS, WIDTH - SPINE - 0.2, HEIGHT))

    # Pins
    pins = {
        "bleed_gate": db.DBox(BLEED_GATE_COLUMN[0], 0.0, BLEED_GATE_COLUMN[1], PIN_TOP),
        "sink_gate": db.DBox(SINK_GATE_COLUMN[0], 0.0, SINK_GATE_COLUMN[1], PIN_TOP),
        "feed": db.DBox(FEED_COLUMN[0], 0.0, FEED_COLUMN[1], PIN_TOP),
        "casb": band,
        "vcc": db.DBox(VCC_COLUMN[0], 0.0, VCC_COLUMN[1], PIN_TOP),
        "vcc_switched": db.DBox(SWITCHED_COLUMN[0], 0.0, SWITCHED_COLUMN[1], PIN_TOP),
        "idrv": db.DBox(IDRV_COLUMN[0], 0.0, IDRV_COLUMN[1], PIN_TOP),
        "gnd": [db.DBox(0.0, 0.0, SPINE, PIN_TOP), db.DBox(WIDTH - SPINE, 0.0, WIDTH, PIN_TOP)],
    }
    for net, areas in pins.items():
        for area in areas if isinstance(areas, list) else [areas]:
            for metal in ["Metal3", "Metal4"]:
                kit.label(layout, cell, metal, net, area.left, area.bottom, area.right, area.top)
    return cell, pins


def capacitor_area(layout, cell):
    """The box that the capacitors take on Metal5 and TopMetal1, for straps above to keep clear of."""
    area = db.DBox()
    for name in ["Metal5", "TopMetal1"]:
        area += db.Region(cell.begin_shapes_rec(kit.layer(layout, name))).bbox().to_dtype(layout.dbu)
    return area
