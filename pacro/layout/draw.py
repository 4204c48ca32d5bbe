"""Small drawing helpers on klayout.db shared by the primitives."""

import math
import numbers

import klayout.db as db

from pacro.layout.layers import (CONT, DBU, METAL1, METAL2, METAL3, METAL4, METAL5, PIN_LAYERS, RULES,
                                 VIA1, VIA2, VIA3, VIA4)

GRID = 0.005


class LayoutError(ValueError):
    pass


def size(value, name, minimum=None, maximum=None, integer=False):
    """Check one size argument and return it as a float (or int)."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise LayoutError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise LayoutError(f"{name} must be positive, got {value!r}")
    if integer and int(value) != value:
        raise LayoutError(f"{name} must be a whole number, got {value!r}")
    # limits summed from rules carry float noise, so messages round to well below the grid
    if minimum is not None and value < minimum - 1e-9:
        raise LayoutError(f"{name} = {round(value, 6)} is below the minimum of {round(minimum, 6)}")
    if maximum is not None and value > maximum + 1e-9:
        raise LayoutError(f"{name} = {round(value, 6)} is above the maximum of {round(maximum, 6)}")
    return int(value) if integer else float(value)


def is_on_grid(value):
    return abs(value / GRID - round(value / GRID)) <= 1e-6


def on_grid(value, name):
    """Refuse a size off the grid, because snapping it would part the layout from its schematic."""
    if not is_on_grid(value):
        raise LayoutError(f"{name} = {value} um is off the {GRID * 1000:.0f} nm grid")
    return snap(value)


def coordinate(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise LayoutError(f"{name} must be a number, got {value!r}")
    return on_grid(float(value), name)


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def snap_down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 6)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 6)


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def box(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    index = layout.layer(*layer)
    shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(index).insert(shape)
    return shape


def cut_count(length, cut, space, enclosure):
    """How many cuts of width cut fit in length with the given space and enclosure at both ends."""
    room = length - 2 * enclosure
    if room < cut - 1e-9:
        return 0
    return int(math.floor((room - cut) / (cut + space) + 1e-6)) + 1


def cut_row(cell, layer, x1, y1, x2, y2, cut, space, enclosure, enclosure_y=None):
    """Fill the box x1..x2, y1..y2 with a centred array of square cuts, returning the cut count."""
    if enclosure_y is None:
        enclosure_y = enclosure
    columns = cut_count(x2 - x1, cut, space, enclosure)
    rows = cut_count(y2 - y1, cut, space, enclosure_y)
    if columns == 0 or rows == 0:
        return 0
    pitch = cut + space
    width = columns * cut + (columns - 1) * space
    height = rows * cut + (rows - 1) * space
    left = snap_down((x1 + x2 - width) / 2)
    bottom = snap_down((y1 + y2 - height) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            box(cell, layer, x, y, x + cut, y + cut)
    return columns * rows


def contacts(cell, x1, y1, x2, y2, enclosure=None, enclosure_y=None):
    """Contacts in a diffusion or poly box, spaced by Cnt.b1 where the array passes four by four."""
    if enclosure is None:
        enclosure = RULES["Cnt.c"]
    if enclosure_y is None:
        enclosure_y = enclosure
    cut, space = RULES["Cnt.a"], RULES["Cnt.b"]
    if cut_count(x2 - x1, cut, space, enclosure) > 4 and cut_count(y2 - y1, cut, space, enclosure_y) > 4:
        space = RULES["Cnt.b1"]
    return cut_row(cell, CONT, x1, y1, x2, y2, cut, space, enclosure, enclosure_y)


def frame_sides(x1, y1, x2, y2, width):
    """The four sides of a closed frame whose inner edge is the box, bottom, top, left, right.

    The bottom and top sides run the full outer width, and the left and right sides fill between them.
    """
    return [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    ]


METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]


def via_stack(cell, x1, y1, x2, y2, bottom=1, top=2):
    """Vias and metal plates joining Metal(bottom) to Metal(top) over the box, which must fit one via."""
    if not 1 <= bottom < top <= 5:
        raise LayoutError(f"via stack from Metal{bottom} to Metal{top} is not drawn by via_stack")
    for level in range(bottom, top + 1):
        box(cell, METALS[level - 1], x1, y1, x2, y2)
    total = 0
    for level in range(bottom, top):
        count = cut_row(cell, VIAS[level - 1], x1, y1, x2, y2, RULES["Vn.a"],
                        RULES["Vn.b1"], RULES["Vn.c1"])
        if count == 0:
            raise LayoutError(f"no via fits in {x2 - x1:.3f} x {y2 - y1:.3f} um")
        total += count
    return total


def pin(cell, name, metal, x1, y1, x2, y2):
    """Drawn metal, pin shape and text label of one port."""
    drawing, pin_layer, text_layer = PIN_LAYERS[metal]
    box(cell, drawing, x1, y1, x2, y2)
    box(cell, pin_layer, x1, y1, x2, y2)
    layout = cell.layout()
    text = db.DText(name, db.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
    cell.shapes(layout.layer(*text_layer)).insert(text)


def region(cell, layer):
    """Merged region of one layer of a cell, hierarchy flattened, in database units."""
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def pins(cell):
    """The labelled pin shapes of a cell by port name, as (metal, DBox)."""
    layout = cell.layout()
    found = {}
    for metal, (_, pin_layer, text_layer) in PIN_LAYERS.items():
        shapes = [shape.dbox for shape in cell.shapes(layout.layer(*pin_layer)).each() if shape.is_box()]
        for text in cell.shapes(layout.layer(*text_layer)).each():
            if not text.is_text():
                continue
            point = db.DPoint(text.dtext.x, text.dtext.y)
            holders = [shape for shape in shapes if shape.contains(point)]
            if len(holders) != 1:
                raise LayoutError(f"{cell.name}: label {text.text_string} on {metal} lies on {len(holders)} pin shapes")
            if text.text_string in found:
                raise LayoutError(f"{cell.name}: port {text.text_string} is labelled twice")
            found[text.text_string] = (metal, holders[0])
    return found
