"""Substrate tie reach check"""

import json
import math
import os
import sys
from pathlib import Path

import klayout.db as db

RULES = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# Points of the circle that stands for the reach. The polygon lies inside the circle, so the
# check is stricter than the rule by at most reach * (1 - cos(pi / CIRCLE_POINTS)).
CIRCLE_POINTS = 256


def rule_reach():
    """LU.b's reach in um, from the kit's rule values."""
    path = Path(os.environ["PDK_ROOT"], RULES)
    return float(json.loads(path.read_text())["drc_rules"]["LU_b"])


def region(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def far_parts(layout, cell, reach):
    """The parts of N+ Activ outside NWell that lie more than reach from every substrate tie."""
    activ = region(layout, cell, ACTIV)
    p_plus = region(layout, cell, PSD)
    well = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    outside = db.Region(cell.bbox().enlarged(1, 1)) - well

    n_active = (activ - p_plus - region(layout, cell, NSD_BLOCK)) & outside
    ties = (activ & p_plus) & outside

    # Grow the ties by a circle of the reach
    radius = int(round(reach / layout.dbu))
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    covered = db.Region()
    for tie in ties.merged().each():
        covered.insert(tie.minkowski_sum(circle, False))
    return n_active.merged(), ties.merged(), n_active - covered


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: latchup.py LAYOUT.gds")
    layout = db.Layout()
    layout.read(argv[1])
    cell = layout.top_cell()
    reach = rule_reach()
    print(f"latchup: {cell.name}: reach of a substrate tie {reach:.1f} um (LU.b)", flush=True)

    # Refuse a layout with nothing to check, since that hides a read or layer error
    n_active, ties, far = far_parts(layout, cell, reach)
    print(f"latchup: {cell.name}: {n_active.count()} N+ Activ shapes outside NWell, {ties.count()} substrate ties")
    if n_active.count() == 0 or ties.count() == 0:
        print(f"latchup: FAIL {cell.name}: no N+ Activ or no substrate tie found")
        return 1

    # Report each far part at its box
    dbu = layout.dbu
    for part in far.merged().each():
        box = part.bbox()
        print(f"latchup: {cell.name}: N+ Activ beyond {reach:.1f} um of a substrate tie, "
              f"({box.left * dbu:.2f}, {box.bottom * dbu:.2f}) to ({box.right * dbu:.2f}, {box.top * dbu:.2f}), "
              f"{part.area() * dbu * dbu:.3f} um2")
    if not far.is_empty():
        print(f"latchup: FAIL {cell.name}: {far.merged().count()} parts of N+ Activ beyond the reach")
        return 1
    print(f"latchup: PASS {cell.name}: every part of N+ Activ outside NWell within {reach:.1f} um of a substrate tie "
          f"(stricter by at most {reach * (1 - math.cos(math.pi / CIRCLE_POINTS)) * 1000:.1f} nm)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
