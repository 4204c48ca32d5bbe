"""Unit cell of the ramp's cap bank: one MIM inside a grounded ptap ring."""

import klayout.db as db

from pacro.layout.cmim import cmim
from pacro.layout.draw import METALS, VIAS, box, cut_row, frame_sides, pin, size, snap
from pacro.layout.layers import METAL5, RULES
from pacro.layout.ring import MIN_WIDTH, declared, ring

CELL = "ramp12_cunit"

WIDTH = 74.5
LENGTH = 74.5
RING_WIDTH = 1.0

# the ring carries the via rows of the tie-down stack as well as its contacts
NARROWEST_RING = max(MIN_WIDTH, RULES["Vn.a"] + 2 * RULES["Vn.c1"])


def frame(cell, layer, inner, width):
    """Closed frame of one layer whose inner edge is the box inner."""
    for side in frame_sides(*inner, width):
        box(cell, layer, *side)


def frame_cuts(cell, layer, inner, width):
    """Via rows along a frame, the side rows kept clear of the corner rows by Vn.b1."""
    cut, space, enclosure = RULES["Vn.a"], RULES["Vn.b1"], RULES["Vn.c1"]
    sides = frame_sides(*inner, width)
    count = 0
    for side in sides[:2]:
        count += cut_row(cell, layer, *side, cut, space, enclosure)
    for side in sides[2:]:
        count += cut_row(cell, layer, *side, cut, space, enclosure, space - enclosure)
    return count


def draw(layout, width=WIDTH, length=LENGTH, ring_width=RING_WIDTH, rings=None):
    cell = layout.create_cell(CELL)
    ring_width = snap(size(ring_width, "ring width", minimum=NARROWEST_RING))

    corner = snap(RULES["MIM.c"] + ring_width)
    plates = cmim(cell, width, length, x=corner, y=corner)

    # The ring hugs the Metal5 plate, and the plate grows over it to become the top of the
    # tie-down stack. The grounded plate and ring then shield the ramp from everything below.
    inner = plates.metal5
    if rings is not None:
        rings.append(declared("unit", db.DBox(*inner), ring_width))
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
