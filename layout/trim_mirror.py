"""Trim mirror of the output core"""

import klayout.db as db

import kit

THICK_OXIDE = (44, 0)
GRID = 0.005

# Unit arrays
UNIT_GAP = 1.0
TRACK_CENTRE = 0.95
GATE_TRACK = (-0.64, -0.22)
TAP_BELOW = -2.0

# Keep the well's edge 6 um from every unit. With no ring of dummy units the edge rows
# would otherwise sit within reach of the well proximity effect.
WELL_EDGE = 6.0

# Gate bar below every transistor, relative to the bottom of its Activ
BAR = (-0.62, -0.18)
CONTACT_BOTTOM = -0.51
STRAP = (-0.60, -0.26)

# Source bar above every transistor of the device row, relative to the top of its Activ
SOURCE_BAR = (0.40, 1.30)
DRAIN_HALF = 0.45

DEVICE_GAP = 1.0
DROP_WIDTH = 0.5
METAL3_GAP = 0.6
WELL_MARGIN = 1.2
ROW_GAP = 6.0

# Well ties of the device row, a row under it and columns between its tall switches. No P+
# Activ may lie more than 20 um from a tie (LU.a), and the switches are up to 45 um high.
WELL_TIE = "well tie"
TIE_HEIGHT = 45.0
TIE_ROW = -2.6
WELL_ENCLOSURE = 0.62

# Least PWell between the vbias wells and the vcc well (NW.b1)
ISLAND_SPACE = 1.8

STACK = {
    "unit": {"w": "40u", "l": "2u", "ng": "2"},
    "rows": 3, "columns": 23, "row_pitch": 22.8, "track_pitch": 3.2, "track_half": 0.6,
    "tracks": ["vbias", "stack_out", "stack_bit0", "stack_bit1", "stack_bit2", "stack_bit3"],
}
BLEED = {
    "unit": {"w": "10u", "l": "2u", "ng": "1"},
    "rows": 5, "columns": 13, "row_pitch": 12.8, "track_pitch": 1.6, "track_half": 0.4,
    "tracks": ["vbias", "bleed_out", "bleed_bit0", "bleed_bit1", "bleed_bit2", "bleed_bit3"],
}

# Metal3 buses between the arrays, left to right, with iref shared
STACK_BUSES = [
    ("stack_out", 1.5), ("stack_bit3", 0.8), ("stack_bit2", 0.8), ("stack_bit1", 0.8), ("stack_bit0", 0.8),
    ("vbias", 2.0), ("iref", 0.8),
]
BLEED_BUSES = [
    ("iref", 0.8), ("vbias", 2.0),
    ("bleed_out", 1.0), ("bleed_bit3", 0.8), ("bleed_bit2", 0.8), ("bleed_bit1", 0.8), ("bleed_bit0", 0.8),
]
OUTER_BUS = 2.0

# Drain switches as (source, drain, width, fingers, gate). The bits join the fixed units'
# drains, and one enable switch per mirror passes the sum on.
STACK_SWITCHES = [
    ("stack_out", "top", "360u", "8", "mirror_off"),
    ("stack_bit3", "stack_out", "160u", "4", "bit3_n"),
    ("stack_bit2", "stack_out", "80u", "2", "bit2_n"),
    ("stack_bit1", "stack_out", "40u", "1", "bit1_n"),
    ("stack_bit0", "stack_out", "20u", "1", "bit0_n"),
]
BLEED_SWITCHES = [
    ("bleed_out", "bleed_gate", "88u", "2", "bleed_off"),
    ("bleed_bit3", "bleed_out", "40u", "1", "bit3_n"),
    ("bleed_bit2", "bleed_out", "20u", "1", "bit2_n"),
    ("bleed_bit1", "bleed_out", "10u", "1", "bit1_n"),
    ("bleed_bit0", "bleed_out", "5u", "1", "bit0_n"),
]

# Sequencing devices and the sleep clamp as (width, length, fingers). These follow
# circuits/bias.spice while its sequencing is tuned, so keep each size here and nowhere else.
SEQUENCING = {
    "stack_release": ("0.5u", "2u", "1"),
    "stack_ramp": ("0.5u", "5u", "1"),
    "stack_hold": ("1u", "0.45u", "1"),
    "stack_on_p": ("8u", "0.45u", "1"),
    "stack_on_n": ("2u", "4u", "1"),
    "follower_gate_p": ("2u", "0.45u", "1"),
    "follower_gate_n": ("1u", "0.45u", "1"),
    "follower_delay": ("1u", "2u", "1"),
    "follower_switch": ("360u", "0.45u", "8"),
    "follower_clamp": ("0.5u", "5u", "1"),
    "follower_low_p": ("1u", "0.45u", "1"),
    "follower_low_n": ("0.5u", "4u", "1"),
    "follower_up_p": ("1u", "0.45u", "1"),
    "follower_up_n": ("1u", "0.45u", "1"),
    "sleep_gate_p": ("2u", "0.45u", "1"),
    "sleep_gate_n": ("1u", "0.45u", "1"),
    "sleep_start": ("1u", "0.45u", "1"),
    "sleep_start_ramp": ("24u", "2u", "4"),
    "sleep_finish": ("1u", "0.45u", "1"),
    "sleep_ramp": ("6u", "2u", "1"),
    "supply_low_p": ("0.5u", "0.45u", "1"),
    "supply_low_n": ("2u", "0.45u", "1"),
    "ready_p": ("1u", "0.45u", "1"),
    "ready_n": ("1u", "0.45u", "1"),
    "sleep_clamp": ("1u", "1u", "1"),
}


def sequencing(name):
    width, length, fingers = SEQUENCING[name]
    return {"w": width, "l": length, "ng": fingers}


def short_channel(width, fingers):
    return {"w": width, "l": "0.45u", "ng": fingers}


# Long NMOS as (parameters, source, drain, gate), stacked in a staggered column: the input
# pull-downs, the trim keepers, then the starved sequencing devices
PULL_DOWN = {"w": "0.5u", "l": "20u", "ng": "1"}
KEEPER = {"w": "0.5u", "l": "20u", "ng": "1"}
LONG_NMOS = (
    [(PULL_DOWN, "gnd", "en", "vbias")] + [(PULL_DOWN, "gnd", f"trim{bit}", "enable") for bit in range(4)]
    + [(KEEPER, "gnd", f"trim{bit}", f"bit{bit}_n") for bit in range(4)]
    + [(sequencing("stack_ramp"), "gnd", "mirror_off", "enable"),
       (sequencing("stack_on_n"), "gnd", "stack_on", "mirror_off"),
       (sequencing("follower_clamp"), "gnd", "follower_supply", "follower_gate"),
       (sequencing("follower_low_n"), "gnd", "follower_low", "follower_supply")]
)
PULL_STEP = (1.2, 3.2)

# Clearance of the substrate tie column beside the long NMOS
TIE_CLEARANCE = 1.0

# NMOS row right of the column as (parameters, source, drain, gate): the enable and trim
# inverters, the sequencing devices with each series pair side by side, the sleep clamp,
# the bleed switch inverter and the hold switch
LOGIC_NMOS = (
    [(short_channel("2u", "1"), "gnd", "enable_n", "en"), (short_channel("2u", "1"), "gnd", "enable", "enable_n")]
    + [(short_channel("1u", "1"), "gnd", f"bit{bit}_n", f"trim{bit}") for bit in range(4)]
    + [(sequencing("stack_hold"), "gnd", "mirror_off", "ready")]
    + [(sequencing("follower_delay"), "gnd", "follower_delay", "sink_gate"),
       (sequencing("follower_gate_n"), "follower_delay", "follower_gate", "enable"),
       (sequencing("follower_up_n"), "gnd", "follower_up", "follower_low")]
    + [(sequencing("sleep_start_ramp"), "gnd", "sleep_start_ramp", "sink_gate"),
       (sequencing("sleep_start"), "sleep_start_ramp", "sleep_wait", "supply_low"),
       (sequencing("sleep_gate_n"), "sleep_wait", "sleep_gate", "enable"),
       (sequencing("sleep_finish"), "sleep_ramp", "sleep_wait", "follower_up"),
       (sequencing("sleep_ramp"), "gnd", "sleep_ramp", "sink_gate")]
    + [(sequencing("supply_low_n"), "gnd", "supply_low", "vcc_switched"),
       (sequencing("ready_n"), "gnd", "ready", "supply_low"),
       (sequencing("sleep_clamp"), "gnd", "vcc_switched", "sleep_gate")]
    + [(short_channel("1u", "1"), "gnd", "bleed_off", "enable"), (short_channel("1u", "1"), "gnd", "bleed_off", "stack_on")]
    + [(short_channel("4u", "1"), "bleed_gate", "sink_gate", "enable"), (short_channel("4u", "1"), "bleed_gate", "sink_gate", "stack_on")]
)

# PMOS in the vbias well left of the channel, after the stack switches: the enable and trim
# inverters, the stack's enable gate and detector, and the stack's half of the bleed switch gate
LOGIC_PMOS = (
    [(short_channel("4u", "1"), "vbias", "enable_n", "en"), (short_channel("4u", "1"), "vbias", "enable", "enable_n")]
    + [(short_channel("1u", "1"), "vbias", f"bit{bit}_n", f"trim{bit}") for bit in range(4)]
    + [(sequencing("stack_release"), "vbias", "mirror_off", "enable"),
       (sequencing("stack_on_p"), "vbias", "stack_on", "mirror_off"),
       (short_channel("2u", "1"), "vbias", "bleed_off_series", "stack_on")]
)

# PMOS in the well on vcc, the follower switch first beside the well's tie column
VCC_PMOS = [
    (sequencing("follower_switch"), "vcc", "follower_supply", "follower_gate"),
    (sequencing("follower_gate_p"), "vcc", "follower_gate", "stack_on"),
    (sequencing("follower_low_p"), "vcc", "follower_low", "follower_supply"),
    (sequencing("follower_up_p"), "vcc", "follower_up", "follower_low"),
    (sequencing("sleep_gate_p"), "vcc", "sleep_gate", "enable"),
    (sequencing("supply_low_p"), "vcc", "supply_low", "vcc_switched"),
    (sequencing("ready_p"), "vcc", "ready", "supply_low"),
]

# Rails of Metal4 below the device row, from the top down
RAILS = (
    [("gnd", 1.5), ("vbias", 1.5)]
    + [(f"stack_bit{bit}", 0.6) for bit in range(4)] + [("stack_out", 1.0)]
    + [(f"bleed_bit{bit}", 0.6) for bit in range(4)] + [("bleed_out", 0.6)]
    + [(f"bit{bit}_n", 0.6) for bit in range(4)]
    + [(f"trim{bit}", 0.6) for bit in range(4)]
    + [("en", 0.6), ("enable", 0.6), ("enable_n", 0.6), ("mirror_off", 0.6), ("bleed_off", 0.6), ("bleed_off_series", 0.6)]
    + [("stack_on", 0.6), ("follower_gate", 0.6), ("follower_delay", 0.6), ("follower_low", 0.6), ("follower_up", 0.6)]
    + [("sleep_start_ramp", 0.6), ("sleep_ramp", 0.6), ("sleep_wait", 0.6), ("supply_low", 0.6), ("ready", 0.6)]
    + [("sleep_gate", 0.6), ("sink_gate", 0.6), ("vcc_switched", 0.6), ("vcc", 1.5), ("follower_supply", 1.5)]
    + [("top", 1.5), ("bleed_gate", 1.0), ("iref", 0.6)]
)
RAIL_GAP = 0.6
RAIL_BASE = 3.5

PIN_SIZE = 2.0
PIN_RISER = 1.0
PINS = ["gnd", "en", "trim0", "trim1", "trim2", "trim3", "vbias", "iref",
        "vcc_switched", "vcc", "sleep_gate", "top", "follower_supply", "sink_gate", "bleed_gate"]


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


def strip_via(layout, cell, centre, y, half=0.17):
    via_stack(layout, cell, "Metal1", "Metal2", centre - 0.16, y - half, centre + 0.16, y + half)


# Common-centroid plans

def centroid_plan(rows, columns, centre_net, cross_net, pair_quota):
    """Fill a grid so that every net is point-symmetric about the centre cell.

    The centre cell and the four cells beside it are fixed, and the remaining cell pairs
    are dealt out in row order so that each net spreads evenly.
    """
    middle_row, middle_column = rows // 2, columns // 2
    grid = [[None] * columns for _ in range(rows)]

    def mirror(row, column):
        return rows - 1 - row, columns - 1 - column

    grid[middle_row][middle_column] = centre_net
    for row, column in [(middle_row - 1, middle_column), (middle_row + 1, middle_column),
                        (middle_row, middle_column - 1), (middle_row, middle_column + 1)]:
        grid[row][column] = cross_net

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
    return grid


def stack_plan():
    quota = {"stack_out": 17, "stack_bit0": 1, "stack_bit1": 2, "stack_bit2": 4, "stack_bit3": 8}
    return centroid_plan(STACK["rows"], STACK["columns"], "stack_out", "iref", quota)


def bleed_plan():
    quota = {"bleed_out": 15, "bleed_bit0": 1, "bleed_bit1": 2, "bleed_bit2": 4, "bleed_bit3": 8}
    return centroid_plan(BLEED["rows"], BLEED["columns"], "bleed_out", "bleed_out", quota)


# Unit arrays

class MirrorArray:
    """One common-centroid array of mirror units, a tap row below and above every row.

    Each row ends in a dummy of gate poly alone on either side, drawn where a further unit's
    fingers would be. The edge units then see the same poly as the inner ones, and the dummy
    adds no device to the netlist.
    """

    def __init__(self, layout, spec, plan):
        self.layout = layout
        self.spec = spec
        self.plan = plan
        self.parameters = spec["unit"]
        sample = layout.create_cell("pmosHV", "SG13_dev", self.parameters)
        activ = db.Region(sample.begin_shapes_rec(kit.layer(layout, "Activ"))).bbox().to_dtype(layout.dbu)
        self.unit_width, self.unit_height = activ.width(), activ.height()
        self.fingers = sorted((shape.dbox.left, shape.dbox.right)
                              for shape in sample.shapes(kit.layer(layout, "GatPoly")).each())
        self.strips = sorted((shape.dbox.left + shape.dbox.right) / 2
                             for shape in sample.shapes(kit.layer(layout, "Metal1")).each())
        self.pitch = snap(self.unit_width + UNIT_GAP)
        self.width = snap((spec["columns"] + 2) * self.pitch - UNIT_GAP)
        self.rows = spec["rows"]
        self.row_pitch = spec["row_pitch"]

    def track(self, index):
        return TRACK_CENTRE + index * self.spec["track_pitch"]

    def row_y(self, row):
        return snap(self.y0 + row * self.row_pitch)

    @property
    def top(self):
        """The top of the highest tap row."""
        return snap(self.y0 + self.rows * self.row_pitch + TAP_BELOW + 1.0)

    @property
    def unit_top(self):
        return snap(self.y0 + (self.rows - 1) * self.row_pitch + self.unit_height)

    def draw(self, cell, x0, y0):
        layout = self.layout
        self.x0, self.y0 = x0, y0
        tracks = self.spec["tracks"]
        for row, nets in enumerate(self.plan):
            y = self.row_y(row)
            reach = snap(y + self.row_pitch + TAP_BELOW + 0.2)
            for column, drain in enumerate(nets):
                unit = Transistor(layout, cell, "pmosHV", self.parameters, snap(x0 + (column + 1) * self.pitch), y)

                # Join the gate to the row's gate track
                draw_gate(layout, cell, unit, unit.left - UNIT_GAP / 2, unit.right + UNIT_GAP / 2)
                via_stack(layout, cell, "Metal1", "Metal2",
                          unit.strips[0] - 0.16, y + STRAP[0], unit.strips[0] + 0.16, y + STRAP[1])

                # Take the sources to the tap above and to the vbias track
                for centre in unit.sources:
                    strip(layout, cell, centre, unit.top, reach)
                    strip_via(layout, cell, centre, y + self.track(0))

                # Take the drains to their track, or to the gate for a reference unit
                for centre in unit.drains:
                    if drain == "iref":
                        strip(layout, cell, centre, y + STRAP[1], y)
                    else:
                        strip_via(layout, cell, centre, y + self.track(tracks.index(drain)))

            # Close the row with a poly dummy at each end
            for x in (x0, snap(x0 + (len(nets) + 1) * self.pitch)):
                self.draw_dummy(cell, x, y)

    def draw_dummy(self, cell, x, y):
        """Draw a unit's fingers over field, joined by a poly bar and tied to the vbias track."""
        layout = self.layout
        for left, right in self.fingers:
            rectangle(layout, cell, "GatPoly", x + left, y - 0.18, x + right, y + self.unit_height + 0.18)
            centre = x + (left + right) / 2
            rectangle(layout, cell, "Cont", centre - 0.08, y + CONTACT_BOTTOM, centre + 0.08, y + CONTACT_BOTTOM + 0.16)
        rectangle(layout, cell, "GatPoly", x + self.fingers[0][0], y + BAR[0], x + self.fingers[-1][1], y + BAR[1])
        tie = x + self.strips[0]
        rectangle(layout, cell, "Metal1", min(tie - 0.16, x + self.fingers[0][0]), y + STRAP[0],
                  x + self.fingers[-1][1], y + STRAP[1])
        rectangle(layout, cell, "Metal1", tie - 0.08, y + STRAP[0], tie + 0.08, y + self.track(0))
        strip_via(layout, cell, tie, y + self.track(0))

    def draw_rows(self, cell, outer, buses, tap_span):
        """Run the gate and drain tracks of every row to their buses, and tie the tap rows.

        outer is the outer vbias bus, buses the channel buses of this array, and tap_span the
        x range of the tap rows.
        """
        layout = self.layout
        left, right = self.x0 - 0.5, snap(self.x0 + self.width + 0.5)
        outer_left = outer[0] < self.x0
        for row in range(self.rows + 1):
            y = snap(self.y0 + row * self.row_pitch + TAP_BELOW)
            horizontal_tap(layout, cell, "ntap1", tap_span[0], tap_span[1], y)
            if outer_left:
                rectangle(layout, cell, "Metal1", outer[0], y + 0.08, tap_span[0] + 0.5, y + 0.92)
            else:
                rectangle(layout, cell, "Metal1", tap_span[1] - 0.5, y + 0.08, outer[1], y + 0.92)
            for x1, x2 in (outer, buses["vbias"]):
                via_stack(layout, cell, "Metal1", "Metal3", x1, y + 0.08, x2, y + 0.92)

        # Run the same tracks over every row, so that each unit sees the same metal above it
        half = self.spec["track_half"]
        for row in range(self.rows):
            y = self.row_y(row)
            for index, net in enumerate(["iref"] + self.spec["tracks"]):
                if net == "iref":
                    low, high = y + GATE_TRACK[0], y + GATE_TRACK[1]
                else:
                    low, high = y + self.track(index - 1) - half, y + self.track(index - 1) + half
                bus = buses[net]
                ends = [bus[0], bus[1]] + ([outer[0], outer[1]] if net == "vbias" else [left, right])
                rectangle(layout, cell, "Metal2", min(ends), low, max(ends), high)
                via_array(layout, cell, "Metal3", bus[0], low, bus[1], high)
                if net == "vbias":
                    via_array(layout, cell, "Metal3", outer[0], low, outer[1], high)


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

    # Drain strap across the middle, kept clear of the gate strap on a narrow device
    drains = transistor.drains
    low = max(snap((y + top) / 2 - DRAIN_HALF), y)
    middle, high = low + DRAIN_HALF, low + 2 * DRAIN_HALF
    for centre in drains:
        strip_via(layout, cell, centre, middle, DRAIN_HALF)
    rectangle(layout, cell, "Metal2", drains[0] - half, low, max(drains[-1] + 0.16, drains[0] + half), high)
    via_array(layout, cell, "Metal3", drains[0] - half, low, drains[0] + half, high)
    rectangle(layout, cell, "Metal3", drains[0] - half, low, drains[0] + half, high)
    drops.append((drain, drains[0] - half, drains[0] + half, high))

    return max(transistor.right, gate_x + half)


def place_devices(layout, cell, devices, x, y, drops, well="vbias"):
    """Place a run of transistors left to right from x, Activ bottoms on y.

    An entry of WELL_TIE stands for a column of well taps as high as the tallest device,
    tied at its foot to the well's net.
    """
    for device in devices:
        if device == WELL_TIE:
            vertical_tap(layout, cell, "ntap1", x + 0.1, y, y + TIE_HEIGHT)
            via_stack(layout, cell, "Metal1", "Metal3", x + 0.18, y, x + 1.02, y + 1.0)
            drops.append((well, snap(x + 0.18), snap(x + 1.02), snap(y + 1.0)))
            x = snap(x + 1.1 + DEVICE_GAP)
            continue
        pcell, parameters, source, drain, gate = device
        transistor = Transistor(layout, cell, pcell, parameters, snap(x + 0.1), y)
        right = wire_device(layout, cell, transistor, source, drain, gate, drops)
        x = snap(right + DEVICE_GAP)
    return x - DEVICE_GAP


def drop_places(layout, pcell, parameters):
    """The x ranges of a device's gate, source and drain drops, relative to the x it is placed at."""
    scratch = layout.create_cell("scratch")
    found = []
    wire_device(layout, scratch, Transistor(layout, scratch, pcell, parameters, 0.0, 0.0), "source", "drain", "gate", found)
    layout.delete_cell(scratch.cell_index())
    return [(role, x1, x2) for role, x1, x2, _ in found]


def clear_of(lines, taken):
    """Whether each Metal3 line keeps its gap from the taken ones, or lies on one of its own net.

    Lines of one net that only partly overlap are refused too, since their via arrays at the
    rail would then sit too close.
    """
    for net, x1, x2 in lines:
        for other, left, right in taken:
            apart = x2 + METAL3_GAP <= left or x1 >= right + METAL3_GAP
            if not apart and not (net == other and x1 == left and x2 == right):
                return False
    return True


def place_column(layout, cell, x, y, drops):
    """Stack the long NMOS one step up each, and each at least one step right of the one below.

    A device moves further right until its drops pass those of every device below it. Returns
    the column's right edge, its top and its transistors from the bottom up.
    """
    taken = []
    transistors = []
    right = x
    left = snap(x - PULL_STEP[0])
    for index, (parameters, source, drain, gate) in enumerate(LONG_NMOS):
        nets = {"gate": gate, "source": source, "drain": drain}
        places = drop_places(layout, "nmosHV", parameters)
        left = snap(left + PULL_STEP[0])
        while not clear_of([(nets[role], left + x1, left + x2) for role, x1, x2 in places], taken):
            left = snap(left + 0.1)
        transistor = Transistor(layout, cell, "nmosHV", parameters, left, snap(y + index * PULL_STEP[1]))
        transistors.append(transistor)
        found = []
        right = max(right, wire_device(layout, cell, transistor, source, drain, gate, found))
        taken += [(net, x1, x2) for net, x1, x2, _ in found]
        drops += found
    return right, snap(transistor.top + SOURCE_BAR[1]), transistors


def inner_tie(transistors):
    """The x and the top of a substrate tie column right of the column's lower devices.

    The lower devices are those up to the first that starts right of all below it. The column
    stands TIE_CLEARANCE right of them and stops TIE_CLEARANCE under that device's gate bar.
    """
    reach = transistors[0].right
    for transistor in transistors[1:]:
        if transistor.left > reach:
            return snap(reach + TIE_CLEARANCE), snap(transistor.bottom + BAR[0] - TIE_CLEARANCE)
        reach = max(reach, transistor.right)
    raise ValueError("the long NMOS column has no step to stand a tie column under")


def free_place(desired, width, taken):
    """The centre nearest desired for a Metal3 line of width that keeps clear of taken."""
    for step in range(4000):
        for centre in (desired + step * 0.1, desired - step * 0.1):
            centre = snap(centre)
            left, right = centre - width / 2 - METAL3_GAP, centre + width / 2 + METAL3_GAP
            if all(right <= x1 or left >= x2 for x1, x2 in taken):
                return centre
    raise ValueError(f"no room for a Metal3 line near x = {desired}")


def bus_places(buses, x):
    """Lay buses left to right from x. Returns their x ranges by net and the right end."""
    places = {}
    for net, width in buses:
        places[net] = (x, snap(x + width))
        x = snap(x + width + METAL3_GAP)
    return places, snap(x - METAL3_GAP)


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
    device_bottom = snap(substrate_row + 1.0 + 0.8 + WELL_ENCLOSURE - TIE_ROW)

    # Plan x across the arrays
    stack = MirrorArray(layout, STACK, stack_plan())
    bleed = MirrorArray(layout, BLEED, bleed_plan())
    left_bus = (0.0, OUTER_BUS)
    stack_left = snap(left_bus[1] + 2.0)
    stack_right = snap(stack_left + stack.width)

    # Device row, NMOS on the left
    nmos_column = snap(stack_left - 1.0)
    pull_right, pull_top, pulls = place_column(layout, cell, nmos_column + 2.0, device_bottom, drops)
    logic_nmos = [("nmosHV", parameters, source, drain, gate) for parameters, source, drain, gate in LOGIC_NMOS]
    nmos_right = place_devices(layout, cell, logic_nmos, pull_right + DEVICE_GAP, device_bottom, drops)
    nmos_end = snap(nmos_right + 1.0)

    # Stack switches and logic PMOS left of the channel
    devices = [WELL_TIE]
    devices += [("pmosHV", short_channel(width, fingers), source, drain, gate)
                for source, drain, width, fingers, gate in STACK_SWITCHES]
    devices += [WELL_TIE]
    devices += [("pmosHV", parameters, source, drain, gate) for parameters, source, drain, gate in LOGIC_PMOS]
    well_left = snap(nmos_end + 1.0 + 1.2)
    left_end = place_devices(layout, cell, devices, well_left + WELL_MARGIN, device_bottom, drops)

    # Start the channel past the stack array, or past the left devices where they reach further
    channel = snap(max(stack_right + 1.5, left_end + METAL3_GAP))
    stack_buses, x = bus_places(STACK_BUSES, channel)
    bleed_buses, x = bus_places(BLEED_BUSES, stack_buses["iref"][0])
    bleed_left = snap(x + 1.5)
    bleed_right = snap(bleed_left + bleed.width)
    right_bus = (snap(bleed_right + 2.0), snap(bleed_right + 2.0 + OUTER_BUS))
    print(f"trim_mirror: channel at {channel:.2f} um, {channel - stack_right:.2f} um past the stack array")

    # Bleed switches and the enable half of their gate's pull-up right of the channel
    devices = [WELL_TIE]
    devices += [("pmosHV", short_channel(width, fingers), source, drain, gate)
                for source, drain, width, fingers, gate in BLEED_SWITCHES]
    devices += [("pmosHV", short_channel("2u", "1"), "bleed_off_series", "bleed_off", "enable")]
    well_right = snap(max(bleed_right + 1.6, right_bus[1]))
    right_end = place_devices(layout, cell, devices, bleed_left, device_bottom, drops)
    device_well_right = snap(right_end + WELL_MARGIN)

    # PMOS on vcc in a well of their own
    island_left = snap(device_well_right + ISLAND_SPACE)
    count = len(drops)
    devices = [WELL_TIE] + [("pmosHV", parameters, source, drain, gate) for parameters, source, drain, gate in VCC_PMOS]
    island_end = place_devices(layout, cell, devices, island_left + WELL_MARGIN, device_bottom, drops, well="vcc")
    island_top = snap(max(box[3] for box in drops[count:]))
    island_right = snap(island_end + WELL_MARGIN)
    if island_end + METAL3_GAP > right_bus[0]:
        raise ValueError(f"the vcc well's devices end at {island_end}, past the outer bus at {right_bus[0]}")

    # Tie the vcc well's tap row between the devices' drops
    island_drops = [(x1, x2) for _, x1, x2, _ in drops[count:]]
    island_tie = snap(free_place((island_left + island_end) / 2, 0.84, island_drops) - 0.42)
    if island_tie < island_left + 1.0 or island_tie + 0.84 > island_right - 1.0:
        raise ValueError(f"no room for the vcc well's tie between the drops from {island_left} to {island_right}")
    device_top = max(box[3] for box in drops)
    print(f"trim_mirror: device row from {nmos_column:.2f} to {island_right:.2f} um, {device_top - device_bottom:.2f} um high")

    # Draw the two common-centroid arrays
    array_bottom = snap(device_top + ROW_GAP - TAP_BELOW)
    stack.draw(cell, stack_left, array_bottom)
    bleed.draw(cell, bleed_left, array_bottom)
    stack.draw_rows(cell, left_bus, stack_buses, (snap(stack_left - 0.6), stack_buses["vbias"][1]))
    bleed.draw_rows(cell, right_bus, bleed_buses, (bleed_buses["vbias"][0], snap(bleed_right + 0.6)))
    print(f"trim_mirror: stack array {stack.rows} x {STACK['columns']}, bleed array {bleed.rows} x {BLEED['columns']} units")
    for name, plan in (("stack", stack.plan), ("bleed", bleed.plan)):
        for row in plan:
            print(f"trim_mirror: {name} row " + " ".join(net.split("_")[-1][:5].rjust(5) for net in row))

    # Drop every bus to its rail
    array_top = max(stack.top, bleed.top)
    for array, buses in ((stack, stack_buses), (bleed, bleed_buses)):
        for net, (x1, x2) in buses.items():
            drops.append((net, x1, x2, snap((array_top if net == "iref" else array.top) - 0.08)))
    for x1, x2 in (left_bus, right_bus):
        drops.append(("vbias", x1, x2, snap(array_top - 0.08)))

    # Wells and thick oxide, the array well kept clear of every unit
    well_bottom = snap(array_bottom - WELL_EDGE)
    well_top = snap(max(stack.unit_top, bleed.unit_top) + WELL_EDGE)
    outline(layout, cell, kit.LAYERS["NWell"], stack_left - 1.6, well_bottom, well_right, well_top)
    outline(layout, cell, kit.LAYERS["NWell"], well_left, device_bottom + TIE_ROW - WELL_ENCLOSURE, device_well_right, well_bottom + 0.5)
    if island_top + ISLAND_SPACE > well_bottom:
        raise ValueError(f"the vcc well reaches {island_top}, too close to the array well at {well_bottom}")
    outline(layout, cell, kit.LAYERS["NWell"], island_left, device_bottom + TIE_ROW - WELL_ENCLOSURE, island_right, island_top)

    # Well tie rows under the device row, tied to the channel's vbias buses and to vcc
    tie_row = snap(device_bottom + TIE_ROW)
    horizontal_tap(layout, cell, "ntap1", well_left + 1.0, device_well_right - 1.0, tie_row)
    horizontal_tap(layout, cell, "ntap1", island_left + 1.0, island_right - 1.0, tie_row)
    via_stack(layout, cell, "Metal1", "Metal3", island_tie, tie_row + 0.08, island_tie + 0.84, tie_row + 0.92)
    drops.append(("vcc", island_tie, snap(island_tie + 0.84), snap(tie_row + 0.92)))
    for net, x1, x2, _ in drops:
        if net == "vbias" and x1 in (stack_buses["vbias"][0], bleed_buses["vbias"][0]):
            via_stack(layout, cell, "Metal1", "Metal3", x1, tie_row + 0.08, x2, tie_row + 0.92)
    outline(layout, cell, THICK_OXIDE, nmos_column - 0.6, substrate_row - 0.3, well_right + 0.3, well_top)

    # Substrate ties round the NMOS, and a row under the whole device row
    # The ring's taps stop short of each other and meet on Metal1 only, because overlapping
    # tap cells merge their contacts into bars that the deck refuses.
    ring_top = snap(max(pull_top, device_bottom + 11.5) + 1.0)
    horizontal_tap(layout, cell, "ptap1", nmos_column, nmos_end + 1.0, ring_top)
    for column in (nmos_column, nmos_end):
        vertical_tap(layout, cell, "ptap1", column, device_bottom - 0.9, ring_top - 0.6)
        rectangle(layout, cell, "Metal1", column + 0.08, substrate_row + 0.5, column + 0.92, ring_top + 0.5)
    horizontal_tap(layout, cell, "ptap1", nmos_column, well_right, substrate_row)

    # Tie column inside the ring, which brings the long NMOS column's middle within LU.b's reach
    tie_x, tie_top = inner_tie(pulls)
    vertical_tap(layout, cell, "ptap1", tie_x, device_bottom - 0.9, tie_top)
    rectangle(layout, cell, "Metal1", tie_x + 0.08, substrate_row + 0.5, tie_x + 0.92, tie_top)

    # Tie the substrate row to gnd at free places
    taken = [(x1, x2) for _, x1, x2, _ in drops]
    for desired in range(int(nmos_column) + 10, int(well_right), 25):
        centre = free_place(desired, 1.0, taken)
        taken.append((centre - 0.5, centre + 0.5))
        via_stack(layout, cell, "Metal1", "Metal3", centre - 0.5, substrate_row + 0.08, centre + 0.5, substrate_row + 0.92)
        drops.append(("gnd", centre - 0.5, centre + 0.5, substrate_row + 0.92))

    # Pins on the bottom edge, each on a riser to its rail. A riser stops at its own rail, so a
    # pin may sit below the drops to every higher rail.
    pins = {}
    risers = []
    columns = []
    spacing = (right_bus[1] - 2 * PIN_SIZE) / (len(PINS) - 1)
    for index, net in enumerate(PINS):
        riser_top = snap(rails[net][1] + METAL3_GAP)
        crossed = [(x1, x2) for other, x1, x2, _ in drops if rails[other][0] < riser_top]
        centre = free_place(PIN_SIZE + index * spacing, PIN_SIZE, crossed + columns)
        columns.append((centre - PIN_SIZE / 2, centre + PIN_SIZE / 2))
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
