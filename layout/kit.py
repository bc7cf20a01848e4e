"""Drawing helpers for the output core"""

import os
import sys
import tempfile

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# Via size, spacing and metal enclosure in um, by the via's upper metal. The spacing is
# the one for large arrays and the enclosure the end-of-line one on every side, so that
# one rule serves every array.
VIA_RULES = {
    "Metal2": (0.19, 0.29, 0.06),
    "Metal3": (0.19, 0.29, 0.06),
    "Metal4": (0.19, 0.29, 0.06),
    "Metal5": (0.19, 0.29, 0.06),
    "TopMetal1": (0.42, 0.42, 0.42),
}
GRID = 0.005
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

_library = None


def library():
    """Load IHP's SG13_dev PCell library once."""
    global _library
    if _library is None:
        python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
        sys.path += [python, os.path.join(python, "pycell4klayout-api", "source", "python")]

        # Give the PCell library a temp folder of its own. It writes each preprocessed
        # module under a fixed name in the temp folder and then deletes it, so two
        # drawings that start together, as in the faults check, break each other.
        with tempfile.TemporaryDirectory(prefix="pcells-") as folder:
            shared, tempfile.tempdir = tempfile.tempdir, folder
            try:
                import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
            finally:
                tempfile.tempdir = shared
        _library = db.Library.library_by_name("SG13_dev")
    return _library


def snap(value):
    """Round down to the 5 nm manufacturing grid."""
    return round(int(round(value / GRID, 6)) * GRID, 3)


def new_layout():
    library()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name, datatype=None):
    number, default = LAYERS[name]
    return layout.layer(number, default if datatype is None else datatype)


def device(layout, parent, pcell, parameters, x, y, rotation=0, mirror=False):
    """Place one PCell of SG13_dev at (x, y) in um. Parameters are strings such as '2u'."""
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        raise RuntimeError(f"SG13_dev has no PCell {pcell}")
    transform = db.DCplxTrans(1.0, rotation, mirror, db.DVector(x, y))
    return parent.insert(db.DCellInstArray(variant.cell_index(), transform))


def rectangle(layout, cell, name, x1, y1, x2, y2):
    cell.shapes(layer(layout, name)).insert(db.DBox(x1, y1, x2, y2))


def via_array(layout, cell, upper, x1, y1, x2, y2):
    """Fill a box with the largest legal array of the vias below metal upper."""
    size, space, enclosure = VIA_RULES[upper]
    via = VIAS[METALS.index(upper) - 1]
    pitch = size + space
    # Round before flooring, so that a box of exactly the least size holds one via
    columns = int(round((x2 - x1 - 2 * enclosure - size) / pitch, 6) // 1) + 1
    rows = int(round((y2 - y1 - 2 * enclosure - size) / pitch, 6) // 1) + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"box {x1},{y1} {x2},{y2} is too small for {via}")
    left = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
    shapes = cell.shapes(layer(layout, via))
    for column in range(columns):
        for row in range(rows):
            x = round(left + column * pitch, 3)
            y = round(bottom + row * pitch, 3)
            shapes.insert(db.DBox(x, y, x + size, y + size))


def via_stack(layout, cell, bottom, top, x1, y1, x2, y2):
    """Join metal bottom to metal top over one box, drawing every metal and via between."""
    first, last = METALS.index(bottom), METALS.index(top)
    for index in range(first, last + 1):
        rectangle(layout, cell, METALS[index], x1, y1, x2, y2)
    for index in range(first + 1, last + 1):
        via_array(layout, cell, METALS[index], x1, y1, x2, y2)


def label(layout, cell, name, text, x1, y1, x2, y2):
    """Mark a pin on metal name: a pin box and its text at the box's centre."""
    cell.shapes(layer(layout, name, PIN_DATATYPE)).insert(db.DBox(x1, y1, x2, y2))
    centre = db.DVector((x1 + x2) / 2, (y1 + y2) / 2)
    cell.shapes(layer(layout, name, TEXT_DATATYPE)).insert(db.DText(text, db.DTrans(centre)))


def pin_boxes(layout, cell, name):
    """The pin boxes that a PCell drew on metal name, in the cell's own um."""
    return [shape.dbox for shape in cell.shapes(layer(layout, name, PIN_DATATYPE)).each()]
