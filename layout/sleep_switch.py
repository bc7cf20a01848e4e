"""Sleep switch of the output core"""

import klayout.db as db

import kit

NAME = "sleep_switch"
SWITCH = {"w": "2000u", "l": "0.45u", "ng": "20"}
THICK_OXIDE = (44, 0)
BURIED_LAYER = (32, 0)
MIM = (36, 0)

# Device corner, with the fingers turned to run along x
ORIGIN = (6.0, 7.0)

# Rings round the device, as distances outward from its Activ
WELL_TAP = 1.2
WELL_EDGE = 0.7
GUARD_GAP = 1.2
TAP = 1.0
OXIDE_EDGE = 0.3
POLY_BAR = (-1.1, -0.1)
GATE_STRIP = (-0.85, -0.35)

# Source and drain bars of Metal3 across the strips, alternating
BAR_WIDTH = 2.0
BAR_GAP = 0.8
STRIP_HALF = 0.155

# Collectors of Metal3 and Metal4, vcc above the device and vcc_switched below it
COLLECTOR = 6.0
COLLECTOR_GAP = 0.4
COLUMN = (106.0, 114.0)

# Miller capacitor over the gate end of the device, top plate on sleep_gate and bottom plate
# on vcc_switched. Keep its Metal5 below the pin band, where the top script lands its stubs.
MILLER = {"w": "36.5u", "l": "36.5u"}
MILLER_LEFT = 2.0
MILLER_CLEARANCE = 1.0
PLATE_STRAP = 2.0
PLATE_TAB = 3.0

# Pins on the top edge, x relative to the device's left end
PIN_BAND = 3.2
PIN_GAP = 0.5
VCC_PIN = (45.0, 55.0)
GROUND_PIN = (20.0, 23.0)
GATE_PIN = (-2.35, -0.35)


def box(layout, cell, name, x1, y1, x2, y2):
    kit.rectangle(layout, cell, name, kit.snap(x1), kit.snap(y1), kit.snap(x2), kit.snap(y2))


def stack(layout, cell, bottom, top, x1, y1, x2, y2):
    kit.via_stack(layout, cell, bottom, top, kit.snap(x1), kit.snap(y1), kit.snap(x2), kit.snap(y2))


def vias(layout, cell, upper, x1, y1, x2, y2):
    kit.via_array(layout, cell, upper, kit.snap(x1), kit.snap(y1), kit.snap(x2), kit.snap(y2))


def ring(layout, cell, pcell, x1, y1, x2, y2):
    """A 1 um wide tap ring whose outer edge is the box. The sides stop short and meet on Metal1.

    The well taps' buried layer is filled in along each side, since the gaps at the corners
    would break its spacing (NBL.b).
    """
    for y in (y1, y2 - TAP):
        kit.device(layout, cell, pcell, {"w": "1u", "l": f"{kit.snap(x2 - x1):.3f}u"}, x2, y, rotation=90)
    for x in (x1, x2 - TAP):
        kit.device(layout, cell, pcell, {"w": "1u", "l": f"{kit.snap(y2 - y1 - 3.2):.3f}u"}, x, y1 + 1.6)
        box(layout, cell, "Metal1", x + 0.08, y1 + 0.5, x + TAP - 0.08, y2 - 0.5)
        if pcell == "ntap1":
            cell.shapes(layout.layer(*BURIED_LAYER)).insert(db.DBox(x - 0.24, y1 - 0.24, x + TAP + 0.24, y2 + 0.24))


def draw_miller(layout, cell, x, top, gate_left, gate_right, collector):
    """Place the Miller capacitor with its MIM's left edge on x and its bottom plate's top on top.

    The top plate runs on TopMetal1 to a landing on the gate strip between gate_left and
    gate_right, and the bottom plate reaches beside the MIM onto the vcc_switched collector,
    whose y range is collector, so that no Via4 lies under the MIM.
    """
    variant = layout.create_cell("cmim", "SG13_dev", MILLER)
    mim = variant.dbbox_per_layer(layout.layer(*MIM))
    bottom_plate = variant.dbbox_per_layer(kit.layer(layout, "Metal5"))
    y = kit.snap(top - bottom_plate.top)
    kit.device(layout, cell, "cmim", MILLER, kit.snap(x), y)
    shift = db.DVector(kit.snap(x), y)
    mim, bottom_plate = mim.moved(shift), bottom_plate.moved(shift)
    plate = variant.dbbox_per_layer(kit.layer(layout, "TopMetal1")).moved(shift)

    # Join the top plate to the gate strip
    landing = (plate.top - PLATE_STRAP, plate.top)
    box(layout, cell, "TopMetal1", gate_left, landing[0], plate.left + PLATE_STRAP, landing[1])
    stack(layout, cell, "Metal2", "TopMetal1", gate_left, landing[0], gate_right, landing[1])

    # Join the bottom plate to the vcc_switched collector
    box(layout, cell, "Metal5", bottom_plate.right - 1.0, collector[0], bottom_plate.right + PLATE_TAB, collector[1])
    vias(layout, cell, "Metal5", bottom_plate.right, collector[0], bottom_plate.right + PLATE_TAB, collector[1])
    print(f"sleep_switch: Miller capacitor of {mim.width():.1f} x {mim.height():.1f} um over the gate end")


def draw(layout):
    """Draw the sleep switch and return it with its pin boxes on Metal3 and Metal4."""
    cell = layout.create_cell(NAME)
    x0, y0 = ORIGIN

    # Turn the device so that its fingers run along x
    device = kit.device(layout, cell, "pmosHV", SWITCH, x0 + 100.0, y0, rotation=90)
    turn = device.dcplx_trans
    variant = device.cell
    activ = turn * variant.dbbox_per_layer(kit.layer(layout, "Activ"))
    fingers = sorted((turn * shape.dbox for shape in variant.shapes(kit.layer(layout, "GatPoly")).each()),
                     key=lambda finger: finger.bottom)
    strips = sorted(kit.snap((turn * shape.dbox).center().y)
                    for shape in variant.shapes(kit.layer(layout, "Metal1")).each())
    sources, drains = strips[0::2], strips[1::2]
    left, right, bottom, top = activ.left, activ.right, activ.bottom, activ.top
    print(f"sleep_switch: {len(fingers)} fingers of {activ.width():.1f} um, "
          f"{len(sources)} source and {len(drains)} drain strips")

    # Gate bar at the left end, contacted at every finger
    box(layout, cell, "GatPoly", left + POLY_BAR[0], fingers[0].bottom, left + POLY_BAR[1], fingers[-1].top)
    for finger in fingers:
        centre = (finger.bottom + finger.top) / 2
        box(layout, cell, "Cont", left - 0.68, centre - 0.08, left - 0.52, centre + 0.08)
    box(layout, cell, "Metal1", left + GATE_STRIP[0], fingers[0].bottom, left + GATE_STRIP[1], fingers[-1].top)

    # Strips of Metal1 and Metal2 over every source and drain
    for centre in strips:
        box(layout, cell, "Metal1", left, centre - STRIP_HALF, right, centre + STRIP_HALF)
        stack(layout, cell, "Metal1", "Metal2", left, centre - STRIP_HALF, right, centre + STRIP_HALF)

    # Alternate source and drain bars, sources up to the vcc collector and drains down to vcc_switched
    period = 2 * (BAR_WIDTH + BAR_GAP)
    count = int((right - left - BAR_WIDTH) // period)
    start = left + (right - left - count * period - BAR_WIDTH) / 2
    upper = (kit.snap(drains[-1] + STRIP_HALF + COLLECTOR_GAP), 0.0)
    upper = (upper[0], upper[0] + COLLECTOR)
    lower = (kit.snap(sources[0] - STRIP_HALF - COLLECTOR_GAP - COLLECTOR), 0.0)
    lower = (lower[0], lower[0] + COLLECTOR)
    for index in range(count + 1):
        x = start + index * period
        box(layout, cell, "Metal3", x, sources[0] - STRIP_HALF, x + BAR_WIDTH, upper[1])
        for centre in sources:
            vias(layout, cell, "Metal3", x, centre - STRIP_HALF, x + BAR_WIDTH, centre + STRIP_HALF)
        if index == count:
            break
        x += BAR_WIDTH + BAR_GAP
        box(layout, cell, "Metal3", x, lower[0], x + BAR_WIDTH, drains[-1] + STRIP_HALF)
        for centre in drains:
            vias(layout, cell, "Metal3", x, centre - STRIP_HALF, x + BAR_WIDTH, centre + STRIP_HALF)
    print(f"sleep_switch: {count + 1} source bars and {count} drain bars")

    # Collectors, and the vcc_switched column up the right side
    column = (x0 + COLUMN[0], x0 + COLUMN[1])
    stack(layout, cell, "Metal3", "Metal4", left, upper[0], right, upper[1])
    stack(layout, cell, "Metal3", "Metal4", left, lower[0], column[1], lower[1])

    # Well tap ring, tied to the vcc collector along its top side
    well = (left + POLY_BAR[0] - WELL_TAP - TAP, bottom - WELL_TAP - TAP, right + 0.18 + WELL_TAP + TAP, top + WELL_TAP + TAP)
    ring(layout, cell, "ntap1", *well)
    step = 10.0
    x = left + 2.0
    while x + 2.0 <= right:
        stack(layout, cell, "Metal1", "Metal3", x, well[3] - TAP + 0.08, x + 2.0, well[3] - 0.08)
        x += step
    nwell = (well[0] - WELL_EDGE, well[1] - WELL_EDGE, well[2] + WELL_EDGE, well[3] + WELL_EDGE)
    box(layout, cell, "NWell", *nwell)

    # Substrate guard ring
    guard = (nwell[0] - GUARD_GAP - TAP, nwell[1] - GUARD_GAP - TAP, nwell[2] + GUARD_GAP + TAP, nwell[3] + GUARD_GAP + TAP)
    ring(layout, cell, "ptap1", *guard)
    band = (max(guard[3], upper[1]) + PIN_GAP, max(guard[3], upper[1]) + PIN_GAP + PIN_BAND)
    oxide = db.DBox(guard[0], guard[1], guard[2], guard[3]).enlarged(OXIDE_EDGE, OXIDE_EDGE)
    cell.shapes(layout.layer(*THICK_OXIDE)).insert(oxide)

    # Pins on the top edge
    pins = {
        "vcc": db.DBox(left + VCC_PIN[0], band[0], left + VCC_PIN[1], band[1]),
        "vcc_switched": db.DBox(column[0], band[0], column[1], band[1]),
        "gnd": db.DBox(left + GROUND_PIN[0], band[0], left + GROUND_PIN[1], band[1]),
        "sleep_gate": db.DBox(left + GATE_PIN[0], band[0], left + GATE_PIN[1], band[1]),
    }
    # Join the vcc pin and the column in metal alone, so that their vias keep clear of the collectors'
    vcc = pins["vcc"]
    for x1, x2, y1 in ((vcc.left, vcc.right, upper[0]), (column[0], column[1], lower[0])):
        for metal in ["Metal3", "Metal4"]:
            box(layout, cell, metal, x1, y1, x2, band[1])
        vias(layout, cell, "Metal4", x1, band[0], x2, band[1])
    vias(layout, cell, "Metal4", column[0], lower[1] + PIN_GAP, column[1], band[0] - PIN_GAP)
    ground = pins["gnd"]
    box(layout, cell, "Metal1", ground.left, guard[3] - TAP + 0.08, ground.right, band[1])
    stack(layout, cell, "Metal1", "Metal4", ground.left, band[0], ground.right, band[1])
    gate = pins["sleep_gate"]
    gate_top = fingers[-1].top
    stack(layout, cell, "Metal1", "Metal2", left + GATE_STRIP[0], gate_top - 1.0, left + GATE_STRIP[1], gate_top)
    box(layout, cell, "Metal2", left + GATE_STRIP[0], gate_top - 1.0, left + GATE_STRIP[1], band[1])
    stack(layout, cell, "Metal2", "Metal4", gate.left, band[0], gate.right, band[1])
    for net, area in pins.items():
        for metal in ["Metal3", "Metal4"]:
            kit.label(layout, cell, metal, net, area.left, area.bottom, area.right, area.top)

    # Miller capacitor
    draw_miller(layout, cell, left + MILLER_LEFT, band[0] - MILLER_CLEARANCE, left + GATE_PIN[0], left + GATE_PIN[1], lower)

    # Move the cell's corner to the origin
    outline = cell.dbbox()
    shift = db.DTrans(db.DVector(-outline.left, -outline.bottom))
    cell.transform(shift)
    pins = {net: area.transformed(shift) for net, area in pins.items()}
    size = cell.dbbox()
    print(f"sleep_switch: {size.width():.2f} x {size.height():.2f} um")
    return cell, pins
