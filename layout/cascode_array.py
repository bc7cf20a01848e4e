"""Cascode array of output_core"""

import klayout.db as db

import kit

NPN = {"le": "0.9u", "we": "0.07u"}
BALLAST = {"w": "10u", "l": "0.7u"}
EMITTER_RESISTOR = {"w": "2.5u", "l": "0.7u"}
BASE_RESISTOR = {"w": "1u", "l": "2.2u"}

# npn13G2 outlines, implants included
WIDE = 12.25
NARROW = 6.7
WIDE_CENTRE = 2.775
OUTLINE_BOTTOM = -3.33
OUTLINE_TOP = 3.78

# Gaps and strap widths
GAP = 1.2
EDGE = 0.6
SPACE = 0.6
STRAP = 2.0
WIDE_STRAP = 3.0
OUT_STRAP = 8.0

# Heights above the centre line, mirrored for the lower row
BALLAST_Y = 2.3
EMITTER_Y = 7.6
UPPER_Y = EMITTER_Y + OUTLINE_TOP - OUTLINE_BOTTOM
GROUND_HALF = 2.25
LEAF = (EMITTER_Y - 2.1, EMITTER_Y - 1.6)
BRANCH = (EMITTER_Y - 2.9, EMITTER_Y - 2.4)
ROOT = (EMITTER_Y - 3.7, EMITTER_Y - 3.2)
BASE_PAD = (EMITTER_Y - 1.75, EMITTER_Y - 1.1)
COLLECTOR_STACK = (EMITTER_Y + 2.2, EMITTER_Y + 3.2)
CASCODE_LINE = (UPPER_Y - 2.65, UPPER_Y - 1.15)
FEED_LINE = (0.8, 1.3)
MIDDLE_LINE = (-1.3, -0.8)
CHAIN_Y = 15.46
CHAIN_PITCH = 2.0
LINK_LINE = (CHAIN_Y - 1.5, CHAIN_Y - 0.9)
TAP_LINE = (CHAIN_Y + 2.33, CHAIN_Y + 2.8)
LOWER_BASE_LINK = (14.0, 14.6)
SUPPLY_LINK = (15.0, 15.6)
OUT_LOW = 19.0
OUT_HIGH = 23.0
TOP = OUT_HIGH + SPACE + 3.0

DIODES = ("lower", "upper", "follower")
BLANK_LAYERS = ["Activ", "pSD", "Metal1", "Via1", "Metal2"]


class Array:
    """Two rows of eight cascode cells, with D2, D1 and QF at the centre of each row."""

    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("cascode_array")
        self.side = 1
        self.pins = {}
        self.out_holes = []
        self.ground_holes = []
        self.input_holes = []
        self.top_pins = []
        self.plan()

    # Drawing in row coordinates

    def y(self, value):
        return self.centre_y + self.side * value

    def box(self, x1, y1, x2, y2):
        a, b = self.y(y1), self.y(y2)
        return min(x1, x2), min(a, b), max(x1, x2), max(a, b)

    def rect(self, name, x1, y1, x2, y2):
        kit.rectangle(self.layout, self.cell, name, *self.box(x1, y1, x2, y2))

    def vias(self, upper, x1, y1, x2, y2):
        kit.via_array(self.layout, self.cell, upper, *self.box(x1, y1, x2, y2))

    def stack(self, bottom, top, x1, y1, x2, y2):
        kit.via_stack(self.layout, self.cell, bottom, top, *self.box(x1, y1, x2, y2))

    def place(self, pcell, parameters, x, y):
        kit.device(self.layout, self.cell, pcell, parameters, x, self.y(y), mirror=self.side < 0)

    def blank(self, parameters, x, y):
        """Copy an npn13G2's ring, implant and metal without its device, so that it extracts as none.

        The emitter window, the bar contacts, the collector diffusion and the device markers are
        left out, and the copy keeps the outline and the metal that the end cell sees.
        """
        variant = self.layout.create_cell("npn13G2", "SG13_dev", parameters)
        transform = db.DCplxTrans(1.0, 0, self.side < 0, db.DVector(x, self.y(y)))
        for name in BLANK_LAYERS:
            index = kit.layer(self.layout, name)
            shapes = [shape.dpolygon for shape in variant.shapes(index).each()]
            if name == "Activ":
                shapes = [max(shapes, key=lambda shape: shape.area())]
            for shape in shapes:
                self.cell.shapes(index).insert(shape.transformed(transform))

    def tie(self, x, y1, y2, width=1.0):
        bottom, top = sorted((self.y(y1), self.y(y2)))
        parameters = {"w": f"{round(width, 3)}u", "l": f"{round(top - bottom, 3)}u"}
        kit.device(self.layout, self.cell, "ptap1", parameters, x, bottom)

    def pin(self, net, x1, y1, x2, y2):
        kit.label(self.layout, self.cell, "Metal3", net, x1, y1, x2, y2)
        kit.label(self.layout, self.cell, "Metal4", net, x1, y1, x2, y2)
        self.pins.setdefault(net, []).append(db.DBox(x1, y1, x2, y2))

    # Floorplan

    def plan(self):
        kinds = ["dummy"] + ["cell"] * 4 + ["lower", "upper", "follower"]
        kinds += kinds[::-1]
        self.columns = []
        x = EDGE + GAP
        for index, kind in enumerate(kinds):
            width = WIDE if kind == "cell" else NARROW
            origin = x + NARROW / 2
            self.columns.append({
                "kind": kind, "origin": origin, "left": x, "right": x + width,
                "centre": origin + WIDE_CENTRE if kind == "cell" else origin,
                "hand": 1 if index < len(kinds) // 2 else -1,
            })
            x += width + GAP
        self.width = x + EDGE
        self.centre_x = self.width / 2
        self.centre_y = OUT_HIGH

        # Gaps by kind
        self.gaps = []
        for left, right in zip([None] + self.columns, self.columns + [None]):
            x = left["right"] + GAP / 2 if left else right["left"] - GAP / 2
            if left is None or right is None:
                kind, width = "edge", STRAP
            elif abs(x - self.centre_x) < 0.01:
                kind, width = "middle", 0.0
            elif left["kind"] in DIODES and right["kind"] in DIODES:
                kind, width = "centre", STRAP
            else:
                kind = "cell"
                width = STRAP if left["kind"] in DIODES or right["kind"] in DIODES else WIDE_STRAP
            self.gaps.append({"x": x, "kind": kind, "width": width})

        # Inner and outer straps over each diode
        self.cells = [c for c in self.columns if c["kind"] == "cell"]
        self.diodes = [c for c in self.columns if c["kind"] in DIODES]
        for column in self.diodes:
            centre, hand = column["centre"], column["hand"]
            column["inner"] = tuple(sorted((centre + hand * 0.35, centre + hand * 2.35)))
            column["outer"] = tuple(sorted((centre - hand * 0.35, centre - hand * 2.35)))

    def strap(self, kind, which, hand):
        return next(c[which] for c in self.diodes if c["kind"] == kind and c["hand"] == hand)

    def draw(self):
        for side in (1, -1):
            self.side = side
            print(f"cascode_array: {'upper' if side > 0 else 'lower'} row")
            self.draw_devices()
            self.draw_cells()
            self.draw_diodes()
            self.draw_dummies()
            self.draw_ties()
            self.draw_tree()
        self.side = 1
        print("cascode_array: base feed chain, straps and buses")
        self.draw_chain()
        self.draw_centre()
        self.draw_straps()
        self.draw_buses()
        self.draw_pins()
        return self.cell, self.pins

    # Both rows

    def draw_devices(self):
        for column in self.columns:
            origin, centre = column["origin"], column["centre"]
            if column["kind"] == "cell":
                self.place("npn13G2", dict(NPN, Nx=4), origin, EMITTER_Y)
                self.place("npn13G2", dict(NPN, Nx=4), origin, UPPER_Y)
                self.place("rppd", BALLAST, centre - 5.0, BALLAST_Y)
            elif column["kind"] == "dummy":
                self.blank(dict(NPN, Nx=1), origin, EMITTER_Y)
            else:
                self.place("npn13G2", dict(NPN, Nx=1), origin, EMITTER_Y)
                self.place("rppd", EMITTER_RESISTOR, centre - 1.25, BALLAST_Y)

    def draw_cells(self):
        for column in self.cells:
            origin, centre = column["origin"], column["centre"]

            # Join the ballast to ground and emitter
            self.rect("Metal1", centre - 4.98, BALLAST_Y - 0.6, centre + 4.98, BALLAST_Y - 0.13)
            self.vias("Metal2", centre - 4.98, BALLAST_Y - 0.6, centre + 4.98, BALLAST_Y - 0.13)
            self.rect("Metal1", centre - 4.98, BALLAST_Y + 0.83, centre + 4.98, BALLAST_Y + 1.3)
            self.vias("Metal2", origin + 0.6, BALLAST_Y + 0.83, origin + 4.95, BALLAST_Y + 1.3)
            self.rect("Metal2", origin + 0.6, BALLAST_Y + 0.83, origin + 4.95, EMITTER_Y - 0.5)

            # Tap the base at its centre
            self.rect("Metal1", centre - 0.2, LEAF[0], centre + 0.2, EMITTER_Y - 1.02)

            # Join the lower collector to the upper emitter
            self.vias("Metal2", origin + 0.1, EMITTER_Y + 1.02, origin + 5.45, EMITTER_Y + 1.46)
            self.rect("Metal2", origin + 0.1, EMITTER_Y + 1.08, origin + 5.45, UPPER_Y)

            # Tap the cascode base at both ends
            for x1, x2 in ((origin - 0.975, origin - 0.35), (origin + 5.9, origin + 6.525)):
                self.rect("Metal1", x1, UPPER_Y - 1.75, x2, UPPER_Y - 1.02)
                self.stack("Metal1", "Metal3", x1, UPPER_Y - 1.75, x2, UPPER_Y - 1.1)

            # Lift the upper collector to the output bus
            self.vias("Metal2", origin - 0.925, UPPER_Y + 1.02, origin + 6.475, UPPER_Y + 1.46)
            self.rect("Metal2", origin - 0.925, UPPER_Y + 1.08, origin + 6.475, OUT_LOW)

        # Cascode base line
        self.rect("Metal3", self.cells[0]["origin"] - 0.975, CASCODE_LINE[0],
                  self.cells[-1]["origin"] + 6.525, CASCODE_LINE[1])

    def draw_diodes(self):
        for column in self.diodes:
            kind, centre, hand = column["kind"], column["centre"], column["hand"]

            # Join the emitter to its resistor
            self.rect("Metal1", centre - 1.23, BALLAST_Y + 0.83, centre + 1.23, BALLAST_Y + 1.3)
            self.vias("Metal2", centre - 0.5, BALLAST_Y + 0.83, centre + 0.5, BALLAST_Y + 1.3)
            self.rect("Metal2", centre - 0.5, BALLAST_Y + 0.83, centre + 0.5, EMITTER_Y - 0.5)
            self.rect("Metal1", centre - 1.23, BALLAST_Y - 0.6, centre + 1.23, BALLAST_Y - 0.13)
            self.vias("Metal2", centre - 1.23, BALLAST_Y - 0.6, centre + 1.23, BALLAST_Y - 0.13)
            self.rect("Metal2", centre - 1.23, BALLAST_Y - 0.6, centre + 1.23, BALLAST_Y - 0.13)

            # Bring the base out
            strip = sorted((centre + hand * 0.9, centre + hand * 1.75))
            pad = sorted((centre + hand * 1.05, centre + hand * 1.75))
            self.rect("Metal1", strip[0], EMITTER_Y - 1.26, strip[1], EMITTER_Y - 1.02)
            self.rect("Metal1", pad[0], BASE_PAD[0], pad[1], EMITTER_Y - 1.02)
            top = "Metal4" if kind == "lower" else "Metal3"
            self.stack("Metal1", top, pad[0], BASE_PAD[0], pad[1], BASE_PAD[1])

            # Lift the collector to its strap
            strap = column["inner"] if kind == "upper" else column["outer"]
            self.rect("Metal1", centre - 0.925, EMITTER_Y + 1.01, centre + 0.925, EMITTER_Y + 1.5)
            self.vias("Metal2", centre - 0.925, EMITTER_Y + 1.01, centre + 0.925, EMITTER_Y + 1.5)
            self.rect("Metal2", min(strap[0], centre - 0.925), EMITTER_Y + 1.06,
                      max(strap[1], centre + 0.925), COLLECTOR_STACK[1])
            self.stack("Metal2", "Metal4", strap[0], COLLECTOR_STACK[0], strap[1], COLLECTOR_STACK[1])

        # Join the bases of D1 and QF
        upper = [c["centre"] for c in self.diodes if c["kind"] == "upper"]
        self.rect("Metal3", upper[0] + 1.05, BASE_PAD[0], upper[1] - 1.05, BASE_PAD[1])

    def draw_dummies(self):
        for column, gap in ((self.columns[0], self.gaps[0]), (self.columns[-1], self.gaps[-1])):
            origin = column["origin"]
            x1, x2 = min(gap["x"], origin - 0.975), max(gap["x"], origin + 0.975)

            # Tie every terminal to ground
            self.rect("Metal1", x1, EMITTER_Y + 1.01, x2, EMITTER_Y + 1.25)
            self.rect("Metal1", x1, EMITTER_Y - 1.26, x2, EMITTER_Y - 1.02)
            self.rect("Metal2", x1, EMITTER_Y - 0.785, x2, EMITTER_Y + 0.77)

    def draw_ties(self):
        for gap in self.gaps:
            if gap["kind"] == "middle":
                continue
            x = gap["x"]
            centre = gap["kind"] == "centre"
            bottom = EMITTER_Y - (3.0 if gap["kind"] == "edge" else 1.0)
            top = EMITTER_Y + 3.5 if centre else UPPER_Y + 3.5

            self.tie(x - 0.5, bottom, top)

            # Fill pSD across the gap. A tie's pSD closer than 0.31 um to a device's fails pSD.b.
            self.rect("pSD", x - GAP / 2, EMITTER_Y + OUTLINE_BOTTOM, x + GAP / 2,
                      (EMITTER_Y if centre else UPPER_Y) + OUTLINE_TOP)

            # Stack up to the ground strap
            if centre:
                self.stack("Metal1", "Metal4", x - 0.42, EMITTER_Y - 0.8, x + 0.42, EMITTER_Y + 3.3)
            else:
                self.stack("Metal1", "Metal4", x - 0.42, EMITTER_Y - 0.8, x + 0.42, CASCODE_LINE[0] - 0.4)
                self.stack("Metal1", "Metal4", x - 0.42, UPPER_Y - 0.5, x + 0.42, UPPER_Y + 3.3)

        # Tie row under the ground bus
        if self.side > 0:
            for x1, x2 in ((self.gaps[0]["x"] + 1.0, self.cells[3]["right"] - 1.0),
                           (self.cells[4]["left"] + 1.0, self.gaps[-1]["x"] - 1.0)):
                self.tie(x1, -1.0, 1.0, width=x2 - x1)
                self.vias("Metal2", x1 + 0.25, -0.9, x2 - 0.25, 0.9)

    def draw_tree(self):
        # Binary base tree on Metal1
        centres = [c["centre"] for c in self.cells]
        pairs = [(centres[i] + centres[i + 1]) / 2 for i in range(0, 8, 2)]
        groups = [(pairs[0] + pairs[1]) / 2, (pairs[2] + pairs[3]) / 2]
        for i in range(0, 8, 2):
            self.rect("Metal1", centres[i] - 0.25, LEAF[0], centres[i + 1] + 0.25, LEAF[1])
        for x in pairs:
            self.rect("Metal1", x - 0.25, BRANCH[0], x + 0.25, LEAF[1])
        for i in (0, 2):
            self.rect("Metal1", pairs[i] - 0.25, BRANCH[0], pairs[i + 1] + 0.25, BRANCH[1])
        for x in groups:
            self.rect("Metal1", x - 0.25, ROOT[0], x + 0.25, BRANCH[1])
        self.rect("Metal1", groups[0] - 0.25, ROOT[0], groups[1] + 0.25, ROOT[1])

    # Centre of the array

    def draw_chain(self):
        # R_B amid its sixteen copies
        xs = [self.centre_x + (index - 8) * CHAIN_PITCH - 0.5 for index in range(17)]
        for x in xs:
            self.place("rppd", BASE_RESISTOR, x, CHAIN_Y)
            self.rect("Metal1", x + 0.02, CHAIN_Y - 0.6, x + 0.98, CHAIN_Y - 0.13)
            self.rect("Metal1", x + 0.02, CHAIN_Y + 2.33, x + 0.98, CHAIN_Y + 2.8)

        # Link the copies in series. The link from copy 7 to copy 9 crosses R_B on Metal2.
        chain = [index for index in range(17) if index != 8]
        for step, (a, b) in enumerate(zip(chain, chain[1:])):
            if b - a == 2:
                for index in (a, b):
                    self.vias("Metal2", xs[index] + 0.02, CHAIN_Y - 0.6, xs[index] + 0.98, CHAIN_Y - 0.13)
                self.rect("Metal2", xs[a] + 0.02, CHAIN_Y - 0.6, xs[b] + 0.98, CHAIN_Y - 0.13)
            elif step % 2 == 0:
                self.rect("Metal1", xs[a] + 0.5, CHAIN_Y + 2.33, xs[b] + 0.5, CHAIN_Y + 2.63)
            else:
                self.rect("Metal1", xs[a] + 0.5, CHAIN_Y - 0.43, xs[b] + 0.5, CHAIN_Y - 0.13)

        # Take the chain ends down
        for index, top in ((0, "Metal3"), (16, "Metal3"), (8, "Metal4")):
            x = xs[index]
            self.rect("Metal1", x + 0.02, LINK_LINE[0], x + 0.98, CHAIN_Y - 0.13)
            self.stack("Metal1", top, x + 0.02, LINK_LINE[0], x + 0.98, LINK_LINE[1])
        middle = self.strap("lower", "outer", 1)
        lower_base = self.strap("lower", "inner", -1)
        self.rect("Metal3", middle[0], LINK_LINE[0], xs[0] + 0.98, LINK_LINE[1])
        self.vias("Metal4", middle[0], LINK_LINE[0], middle[1], LINK_LINE[1])
        self.rect("Metal3", xs[16] + 0.02, LINK_LINE[0], lower_base[1], LINK_LINE[1])
        self.vias("Metal4", lower_base[0], LINK_LINE[0], lower_base[1], LINK_LINE[1])

        # Take R_B's far end up to feed
        self.stack("Metal1", "Metal4", xs[8] + 0.02, TAP_LINE[0], xs[8] + 0.98, TAP_LINE[1])
        feed = [self.strap("follower", "inner", hand) for hand in (1, -1)]
        self.rect("Metal3", feed[0][0], TAP_LINE[0], feed[1][1], TAP_LINE[1])
        for x1, x2 in feed:
            self.vias("Metal4", x1, TAP_LINE[0], x2, TAP_LINE[1])

    def draw_centre(self):
        # Resistor far ends on the centre line
        followers = [c["centre"] for c in self.diodes if c["kind"] == "follower"]
        feed = [self.strap("follower", "inner", hand) for hand in (1, -1)]
        middle = [self.strap("lower", "outer", hand) for hand in (1, -1)]
        self.rect("Metal3", followers[0] - 0.5, FEED_LINE[0], followers[1] + 0.5, FEED_LINE[1])
        self.rect("Metal3", middle[0][0], MIDDLE_LINE[0], middle[1][1], MIDDLE_LINE[1])
        for x1, x2 in feed:
            self.vias("Metal4", x1, FEED_LINE[0], x2, FEED_LINE[1])
        for x1, x2 in middle:
            self.vias("Metal4", x1, MIDDLE_LINE[0], x2, MIDDLE_LINE[1])
        for column in self.diodes:
            if column["kind"] == "lower":
                continue
            line = FEED_LINE if column["kind"] == "follower" else MIDDLE_LINE
            x = column["centre"]
            for side in (1, -1):
                end = side * (BALLAST_Y - 0.13)
                self.rect("Metal2", x - 0.5, min(end, line[0]), x + 0.5, max(end, line[1]))
            self.vias("Metal3", x - 0.5, line[0], x + 0.5, line[1])

        # Feed the trunk at its midpoint, so that R_B and the in pin are equally far from every base
        x = self.centre_x
        self.rect("Metal1", x - 0.5, -ROOT[1], x + 0.5, ROOT[1])
        self.stack("Metal1", "Metal4", x - 0.5, -0.5, x + 0.5, 0.5)

        # Join lower_base and follower_supply across the lower row
        lower_base = [self.strap("lower", "inner", hand) for hand in (1, -1)]
        supply = [self.strap("follower", "outer", hand) for hand in (1, -1)]
        for straps, line in ((lower_base, LOWER_BASE_LINK), (supply, SUPPLY_LINK)):
            self.rect("Metal3", straps[0][0], -line[1], straps[1][1], -line[0])
            for x1, x2 in straps:
                self.vias("Metal4", x1, -line[1], x2, -line[0])

    def draw_straps(self):
        # Output and ground straps
        for column in self.cells:
            x = column["centre"]
            self.rect("Metal4", x - OUT_STRAP / 2, -OUT_HIGH, x + OUT_STRAP / 2, OUT_HIGH)
            self.ground_holes.append((x - OUT_STRAP / 2 - SPACE, x + OUT_STRAP / 2 + SPACE))
        for gap in self.gaps:
            if gap["kind"] == "middle":
                continue
            x, half = gap["x"], gap["width"] / 2
            self.rect("Metal4", x - half, -(OUT_LOW - SPACE), x + half, TOP)
            self.out_holes.append((x - half - SPACE, x + half + SPACE))

        # Centre straps, from lowest tap to highest
        spans = {
            ("lower", "outer"): ("middle", -COLLECTOR_STACK[1], LINK_LINE[1]),
            ("lower", "inner"): ("lower_base", -LOWER_BASE_LINK[1], LINK_LINE[1]),
            ("upper", "inner"): ("top", -COLLECTOR_STACK[1], TOP),
            ("upper", "outer"): ("casb", -CASCODE_LINE[1], TOP),
            ("follower", "outer"): ("follower_supply", -SUPPLY_LINK[1], TOP),
            ("follower", "inner"): ("feed", FEED_LINE[0], TAP_LINE[1]),
        }
        for column in self.diodes:
            for which in ("inner", "outer"):
                net, low, high = spans[(column["kind"], which)]
                x1, x2 = column[which]
                self.rect("Metal4", x1, low, x2, high)
                if high == TOP:
                    self.out_holes.append((x1 - SPACE, x2 + SPACE))
                    self.top_pins.append((net, x1, x2))
                if net == "top":
                    edge = column["centre"] + column["hand"] * 1.05
                    near = (max(x1, edge), x2) if column["hand"] > 0 else (x1, min(x2, edge))
                    for sign in (1, -1):
                        self.vias("Metal4", near[0], sign * BASE_PAD[0], near[1], sign * BASE_PAD[1])
                if net == "casb":
                    for sign in (1, -1):
                        self.vias("Metal4", x1, sign * CASCODE_LINE[0], x2, sign * CASCODE_LINE[1])

        # Input and feed straps
        x = self.centre_x
        self.rect("Metal4", x - STRAP / 2, -OUT_HIGH, x + STRAP / 2, LINK_LINE[1])
        self.rect("Metal4", x - STRAP / 2, TAP_LINE[0], x + STRAP / 2, TOP)
        self.out_holes.append((x - STRAP / 2 - SPACE, x + STRAP / 2 + SPACE))
        self.input_holes.append((x - STRAP / 2 - SPACE, x + STRAP / 2 + SPACE))
        self.top_pins.append(("feed", x - STRAP / 2, x + STRAP / 2))

    def pieces(self, x1, x2, holes):
        """What is left of [x1, x2] between holes."""
        result, start = [], x1
        for a, b in sorted(holes):
            if b <= start or a >= x2:
                continue
            if a > start:
                result.append((start, a))
            start = max(start, b)
        if start < x2:
            result.append((start, x2))
        return result

    def bus(self, x1, x2, y1, y2, metal3_holes, metal4_holes):
        """A bus on Metal2 to Metal4, with Metal3 and Metal4 cut where other nets cross."""
        self.rect("Metal2", x1, y1, x2, y2)
        pieces = self.pieces(x1, x2, metal3_holes)
        for a, b in pieces:
            self.rect("Metal3", a, y1, b, y2)
            self.vias("Metal3", a, y1, b, y2)
            for c, d in self.pieces(a, b, metal4_holes):
                self.rect("Metal4", c, y1, d, y2)
                self.vias("Metal4", c, y1, d, y2)
        return pieces

    def draw_buses(self):
        left, right = 0.0, self.width

        # Stop the ground bus at D2's resistors, since the centre nets cross the centre line there
        inner_left, inner_right = self.gaps[5], self.gaps[-6]
        self.rect("Metal2", left, -GROUND_HALF, self.gaps[6]["x"] - SPACE, GROUND_HALF)
        self.rect("Metal2", self.gaps[-7]["x"] + SPACE, -GROUND_HALF, right, GROUND_HALF)
        for a, b in ((left, inner_left["x"] + inner_left["width"] / 2),
                     (inner_right["x"] - inner_right["width"] / 2, right)):
            self.rect("Metal3", a, -GROUND_HALF, b, GROUND_HALF)
            self.vias("Metal3", a, -GROUND_HALF, b, GROUND_HALF)
            for c, d in self.pieces(a, b, self.ground_holes):
                self.rect("Metal4", c, -GROUND_HALF, d, GROUND_HALF)
                self.vias("Metal4", c, -GROUND_HALF, d, GROUND_HALF)

        # Output and top ground buses
        self.bus(left, right, OUT_LOW, OUT_HIGH, [], self.out_holes)
        self.out_pieces = self.bus(left, right, -OUT_HIGH, -OUT_LOW, self.input_holes, self.input_holes)
        pin_holes = [(x1 - SPACE, x2 + SPACE) for _, x1, x2 in self.top_pins]
        self.ground_pieces = self.bus(left, right, OUT_HIGH + SPACE, TOP, pin_holes, pin_holes)

    def draw_pins(self):
        bottom, top = self.y(-OUT_HIGH), self.y(TOP)
        for a, b in self.out_pieces:
            self.pin("out", a, bottom, b, self.y(-OUT_LOW))
        x = self.centre_x
        self.stack("Metal3", "Metal4", x - STRAP / 2, -OUT_HIGH, x + STRAP / 2, -OUT_LOW)
        self.pin("in", x - STRAP / 2, bottom, x + STRAP / 2, self.y(-OUT_LOW))
        for net, x1, x2 in self.top_pins:
            self.stack("Metal3", "Metal4", x1, OUT_HIGH + SPACE, x2, TOP)
            self.pin(net, x1, self.y(OUT_HIGH + SPACE), x2, top)
        for a, b in self.ground_pieces:
            if b - a >= 2.0:
                self.pin("gnd", a, self.y(OUT_HIGH + SPACE), b, top)


def draw(layout):
    """Draw the cascode array in layout; return (cell, pins), each pin a DBox or a list of them."""
    cell, pins = Array(layout).draw()
    box = cell.dbbox()
    print(f"cascode_array: {box.width():.2f} x {box.height():.2f} um, "
          f"{sum(len(boxes) for boxes in pins.values())} pin boxes")
    return cell, {net: boxes[0] if len(boxes) == 1 else boxes for net, boxes in pins.items()}
