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

# Bleed sink row
UNIT = {"w": "160u", "l": "2u", "ng": "16"}
ROLES = ["dummy", "sink", "sink", "diode", "sink", "sink", "dummy"]
ROW_LEFT = 14.8
ROW_BOTTOM = 72.5
UNIT_PITCH = 14.8
TOP_TAPS = ROW_BOTTOM + 39.1
HEIGHT = TOP_TAPS + 1.0

# Buses and pin columns
FEED_BUS = (ROW_BOTTOM - 2.3, ROW_BOTTOM - 1.3)
GATE_BUS = (ROW_BOTTOM - 3.8, ROW_BOTTOM - 2.8)
VCC_COLUMN = (74.5, 77.5)
FEED_COLUMN = (79.0, 82.0)
GATE_COLUMN = (85.5, 88.5)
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


def bleed_unit(layout, cell, x, y, role, left_tap):
    """Draw one 160/2 um unit turned by 90 degrees, its gate on the left and its source on the right.

    Shapes are given in the PCell's own frame, where the fingers run along y. left_tap is the
    right edge of the tap metal to the unit's left, which a dummy's gate joins.
    """
    turn = db.DCplxTrans(1.0, 90, False, db.DVector(x, y))
    device = kit.device(layout, cell, "nmosHV", UNIT, x, y, rotation=90).cell

    def local(name, x1, y1, x2, y2):
        box(layout, cell, name, turn * db.DBox(x1, y1, x2, y2))

    def local_vias(upper, x1, y1, x2, y2):
        vias(layout, cell, upper, turn * db.DBox(x1, y1, x2, y2))

    active = device.dbbox_per_layer(kit.layer(layout, "Activ"))
    poly = device.dbbox_per_layer(kit.layer(layout, "GatPoly"))
    strips = sorted((shape.dbox for shape in device.shapes(kit.layer(layout, "Metal1")).each()),
                    key=lambda strip: strip.left)
    sources, drains = strips[0::2], strips[1::2]
    top = active.top

    # The PCell leaves its gates open, so join the fingers with a contacted poly bar beyond their
    # far ends.
    local("GatPoly", poly.left, top + 0.1, poly.right, top + 0.8)
    local("Metal1", poly.left, top + 0.25, poly.right, top + 0.65)
    contact = poly.left + 0.2
    while contact + 0.36 <= poly.right:
        local("Cont", contact, top + 0.37, contact + 0.16, top + 0.53)
        contact += 0.4
    local_vias("Metal2", poly.left, top + 0.25, poly.right, top + 0.65)

    # Source bus into the tap
    for strip in sources:
        local("Metal1", strip.left, -0.5, strip.right, strip.bottom + 0.05)
    local("Metal1", sources[0].left, -1.3, sources[-1].right, -0.5)

    # Drain strap
    for strip in drains:
        middle = (strip.left + strip.right) / 2
        local("Metal1", middle - 0.17, 3.5, middle + 0.17, 6.5)
        local_vias("Metal2", middle - 0.17, 3.5, middle + 0.17, 6.5)

    # Stubs down to the buses
    drain_end = {"sink": FEED_BUS[0], "diode": GATE_BUS[0], "dummy": y - 1.0}[role] - y
    gate_end = (y - 1.0 if role == "dummy" else GATE_BUS[0]) - y
    local("Metal2", drain_end, 3.5, drains[-1].right + 0.2, 6.5)
    local("Metal2", gate_end, top + 0.2, active.right + 0.2, top + 0.7)
    if role == "sink":
        local_vias("Metal3", FEED_BUS[0] - y, 3.5, FEED_BUS[1] - y, 6.5)
    elif role == "diode":
        local_vias("Metal3", GATE_BUS[0] - y, 3.5, GATE_BUS[1] - y, 6.5)
    if role != "dummy":
        local_vias("Metal3", GATE_BUS[0] - y, top + 0.2, GATE_BUS[1] - y, top + 0.7)

    # Tie every terminal of a dummy to the tap on its left
    if role == "dummy":
        local("Metal2", -1.0, 3.5, -0.4, top + 0.7)
        local("Metal1", active.left, top + 0.25, active.right, x - left_tap + 0.3)

    return turn * db.DBox(gate_end, top + 0.2, 0.0, top + 0.7), turn * db.DBox(drain_end, 3.5, 0.0, 6.5)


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

    # Join vcc of the base feed and the chain at its pin
    stack(layout, cell, "Metal1", "Metal4", db.DBox(VCC_COLUMN[0], 0.0, VCC_COLUMN[1], chain_vcc.top))
    link = db.DBox(base_vcc.left, base_vcc.bottom, VCC_COLUMN[0] + 0.5, 2.0)
    box(layout, cell, "Metal1", link)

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

    # Bleed sink row
    stubs = []
    left_tap = SPINE
    for index, role in enumerate(ROLES):
        x = ROW_LEFT + index * UNIT_PITCH
        gate, drain = bleed_unit(layout, cell, x, ROW_BOTTOM, role, left_tap)
        if role != "dummy":
            stubs.append((gate, drain))
        taps(layout, cell, x + 1.1, ROW_BOTTOM - 0.6, 1.0, 39.1)
        riser = db.DBox(x + 1.1 + TAP_INSET, ROW_BOTTOM + 38.3, x + 2.1 - TAP_INSET, TOP_TAPS + 0.5)
        box(layout, cell, "Metal1", riser)
        left_tap = x + 2.1 - TAP_INSET

    # Buses under the row
    for index, bus, column in [(0, GATE_BUS, GATE_COLUMN), (1, FEED_BUS, FEED_COLUMN)]:
        left = min(stub[index].left for stub in stubs)
        right = max(column[1], *(stub[index].right for stub in stubs))
        box(layout, cell, "Metal3", db.DBox(left, bus[0], right, bus[1]))

    # Columns from the buses down to the pins
    for column, bus in [(FEED_COLUMN, FEED_BUS), (GATE_COLUMN, GATE_BUS)]:
        box(layout, cell, "Metal4", db.DBox(column[0], 0.0, column[1], bus[1]))
        vias(layout, cell, "Metal4", db.DBox(column[0], bus[0], column[1], bus[1]))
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
        "bleed_gate": db.DBox(GATE_COLUMN[0], 0.0, GATE_COLUMN[1], PIN_TOP),
        "feed": db.DBox(FEED_COLUMN[0], 0.0, FEED_COLUMN[1], PIN_TOP),
        "casb": band,
        "vcc": db.DBox(VCC_COLUMN[0], 0.0, VCC_COLUMN[1], PIN_TOP),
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
