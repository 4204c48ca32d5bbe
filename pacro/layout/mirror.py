"""Charging-current mirror: M1 and its reference device in one common-centroid row, in an ntap ring on vdd."""

import klayout.db as db

from pacro.layout.draw import LayoutError, box, pin, size, snap, via_stack
from pacro.layout.layers import METAL1, RULES
from pacro.layout.mos import mos, ring_opening
from pacro.layout.ring import ring

CELL = "ramp12_mirror"
PORTS = ("vdd", "iref", "m1d")
RING_WIDTH = 0.36


def split(island, from_right=False):
    """Supply and drain strips of an island, alternating from its dummy end."""
    strips = island.device_strips[::-1] if from_right else island.device_strips
    return strips[0::2], strips[1::2]


def draw(layout, width=4.0, length=20.0, ratio=4):
    """Draw the cell and return it. M1 is one finger of width and the reference has ratio of them.

    The row is D R R | M | R R D. M1's single finger cannot share a diffusion on both sides
    without putting m1d next to a reference drain, so it sits on its own island with the same
    break on either side and the reference centroid stays on M1.
    """
    width = size(width, "width")
    ratio = size(ratio, "ratio", minimum=2, integer=True)
    if ratio % 2:
        raise LayoutError(f"ratio must be even to split the reference evenly about M1, got {ratio}")
    cell = layout.create_cell(CELL)

    # islands
    left = mos(cell, "sg13_lv_pmos", width, length, ratio // 2, dummies=(1, 0))
    x = snap(left.active.right + RULES["Act.b"])
    middle = mos(cell, "sg13_lv_pmos", width, length, 1, x=x)
    x = snap(middle.active.right + RULES["Act.b"])
    right = mos(cell, "sg13_lv_pmos", width, length, ratio // 2, x=x, dummies=(0, 1))
    left_supply, left_drains = split(left)
    right_supply, right_drains = split(right, from_right=True)

    # gate strap across the row, joined to the reference drains
    strap = db.DBox(left.strap.left, left.strap.bottom, right.strap.right, left.strap.top)
    box(cell, METAL1, strap.left, strap.bottom, strap.right, strap.top)
    for island, drains in ((left, left_drains), (right, right_drains)):
        for index in drains:
            metal = island.strip_metal[index]
            box(cell, METAL1, metal.left, metal.top, metal.right, strap.bottom)

    # ring on vdd, which also ties the well
    opening = ring_opening(cell)
    outer = ring(cell, "ntap", opening.left, opening.bottom, opening.right, opening.top, width=RING_WIDTH)

    # supply strips and dummies down to the ring
    for island, supply in ((left, left_supply), (middle, middle.sources), (right, right_supply)):
        last = len(island.strips) - 1
        dummy_strips = list(range(island.left_dummies)) + list(range(last - island.right_dummies + 1, last + 1))
        tied = set(supply) | set(dummy_strips)
        for index in sorted(tied):
            metal = island.strip_metal[index]
            box(cell, METAL1, metal.left, opening.bottom, metal.right, metal.top)

        # the pad bridges the strip metal on both sides of its dummy gates
        for side, pad in island.dummy_pads.items():
            if side == "left":
                span = island.strip_metal[:island.left_dummies + 1]
            else:
                span = island.strip_metal[last - island.right_dummies:]
            box(cell, METAL1, span[0].left, pad.bottom, span[-1].right, pad.top)

    # m1d on Metal2 over M1's drain
    drain = middle.strip_metal[middle.drains[0]]
    via_stack(cell, drain.left, drain.bottom, drain.right, drain.top)
    pin(cell, "m1d", "Metal2", drain.left, drain.bottom, drain.right, drain.top)

    pin(cell, "iref", "Metal1", strap.left, strap.bottom, strap.right, strap.top)
    pin(cell, "vdd", "Metal1", outer[0], outer[1], outer[2], opening.bottom)

    corner = cell.dbbox().p1
    cell.transform(db.DTrans(-corner.x, -corner.y))
    return cell
