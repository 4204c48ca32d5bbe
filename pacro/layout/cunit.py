"""Unit cell of the ramp's cap bank: one MIM inside a grounded ptap ring."""

from pacro.layout.cmim import cmim
from pacro.layout.draw import METALS, VIAS, box, cut_row, pin, size, snap
from pacro.layout.layers import METAL5, RULES
from pacro.layout.ring import MIN_WIDTH, ring

CELL = "ramp12_cunit"

WIDTH = 74.5
LENGTH = 74.5
RING_WIDTH = 1.0


def frame(cell, layer, inner, width):
    """Closed frame of one layer whose inner edge is the box inner."""
    x1, y1, x2, y2 = inner
    box(cell, layer, x1 - width, y1 - width, x2 + width, y1)
    box(cell, layer, x1 - width, y2, x2 + width, y2 + width)
    box(cell, layer, x1 - width, y1, x1, y2)
    box(cell, layer, x2, y1, x2 + width, y2)


def frame_cuts(cell, layer, inner, width):
    """Via rows along a frame, the side rows kept clear of the corner rows by Vn.b1."""
    x1, y1, x2, y2 = inner
    cut, space, enclosure = RULES["Vn.a"], RULES["Vn.b1"], RULES["Vn.c1"]
    clear = space - enclosure
    count = 0
    for bottom, top in ((y1 - width, y1), (y2, y2 + width)):
        count += cut_row(cell, layer, x1 - width, bottom, x2 + width, top, cut, space, enclosure)
    for left, right in ((x1 - width, x1), (x2, x2 + width)):
        count += cut_row(cell, layer, left, y1, right, y2, cut, space, enclosure, clear)
    return count


def draw(layout, width=WIDTH, length=LENGTH, ring_width=RING_WIDTH):
    cell = layout.create_cell(CELL)
    narrowest = max(MIN_WIDTH, RULES["Vn.a"] + 2 * RULES["Vn.c1"])
    ring_width = snap(size(ring_width, "ring width", minimum=narrowest))

    corner = snap(RULES["MIM.c"] + ring_width)
    plates = cmim(cell, width, length, x=corner, y=corner)

    # The ring hugs the Metal5 plate, and the plate grows over it to become the top of the
    # tie-down stack. The grounded plate and ring then shield the ramp from everything below.
    inner = plates.metal5
    outer = ring(cell, "ptap", *inner, width=ring_width)
    box(cell, METAL5, *outer)
    for level in range(2, 5):
        frame(cell, METALS[level - 1], inner, ring_width)
    for via in VIAS:
        frame_cuts(cell, via, inner, ring_width)

    # ports
    pin(cell, "ramp", "TopMetal1", *plates.topmetal1)
    x1, y1, x2, y2 = outer
    middle = (x1 + x2) / 2
    pin(cell, "vss", "Metal1", middle - 2 * ring_width, y1, middle + 2 * ring_width, y1 + ring_width)
    return cell
