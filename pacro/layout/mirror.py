"""Charging-current mirror: M1 and its reference device in one common-centroid row, in an ntap ring on vdd."""

import klayout.db as db

from pacro.layout.draw import LayoutError, box, pin, size, snap, via_stack
from pacro.layout.layers import METAL1, RULES
from pacro.layout.mos import STRIP_METAL, mos, ring_opening
from pacro.layout.ring import ring

CELL = "ramp12_mirror"
PORTS = ("vdd", "iref", "m1d")
RING_WIDTH = 0.36


def strip_nets(island, drain, from_right=False):
    """Net of every strip of an island, supply and drain alternating from its dummy end.

    A dummy's outer strip takes the net of the strip inside it, so no dummy has a channel path.
    """
    device = island.device_strips
    order = device[::-1] if from_right else device
    nets = {}
    for position, index in enumerate(order):
        nets[index] = "vdd" if position % 2 == 0 else drain
    for index in range(island.left_dummies):
        nets[index] = nets[device[0]]
    for index in range(device[-1] + 1, len(island.strips)):
        nets[index] = nets[device[-1]]
    return [nets[index] for index in range(len(island.strips))]


def draw(layout, width=4.0, length=20.0, ratio=4):
    """Draw the cell and return it. M1 is one finger of width and the reference has ratio of them.

    The row is [D R R D] [D M D] [D R R D], so every real finger has a gate beyond each of its
    strips and M1 sees the same diffusion as a reference finger. The dummy on M1's drain side has
    both its strips on m1d. Where each half of the reference has an odd finger count, the inner
    dummies of its islands sit on iref in the same way.
    """
    width = size(width, "width")
    ratio = size(ratio, "ratio", minimum=2, integer=True)
    if ratio % 2:
        raise LayoutError(f"ratio must be even to split the reference evenly about M1, got {ratio}")
    cell = layout.create_cell(CELL)

    # islands
    left = mos(cell, "sg13_lv_pmos", width, length, ratio // 2, dummies=1)
    x = snap(left.active.right + RULES["Act.b"])
    middle = mos(cell, "sg13_lv_pmos", width, length, 1, x=x, dummies=1)
    x = snap(middle.active.right + RULES["Act.b"])
    right = mos(cell, "sg13_lv_pmos", width, length, ratio // 2, x=x, dummies=1)
    middle_nets = strip_nets(middle, "m1d")
    islands = [
        (left, strip_nets(left, "iref")),
        (middle, middle_nets),
        (right, strip_nets(right, "iref", from_right=True)),
    ]

    # gate strap across the row, joined to the reference drains
    strap = db.DBox(left.strap.left, left.strap.bottom, right.strap.right, left.strap.top)
    box(cell, METAL1, strap.left, strap.bottom, strap.right, strap.top)
    for island, nets in islands:
        for metal, net in zip(island.strip_metal, nets):
            if net == "iref":
                box(cell, METAL1, metal.left, metal.top, metal.right, strap.bottom)

    # ring on vdd, which also ties the well
    opening = ring_opening(cell)
    outer = ring(cell, "ntap", opening.left, opening.bottom, opening.right, opening.top, width=RING_WIDTH)

    # supply strips down to the ring
    for island, nets in islands:
        for metal, net in zip(island.strip_metal, nets):
            if net == "vdd":
                box(cell, METAL1, metal.left, opening.bottom, metal.right, metal.top)

        # dummy gates to vdd, bridged to their strips where those are on vdd, else straight down
        last = len(island.strips) - 1
        for side, pad in island.dummy_pads.items():
            if side == "left":
                span = range(island.left_dummies + 1)
            else:
                span = range(last - island.right_dummies, last + 1)
            if all(nets[index] == "vdd" for index in span):
                first, final = island.strip_metal[span[0]], island.strip_metal[span[-1]]
                box(cell, METAL1, first.left, pad.bottom, final.right, pad.top)
            else:
                centre = (pad.left + pad.right) / 2
                box(cell, METAL1, snap(centre - STRIP_METAL / 2), opening.bottom, snap(centre + STRIP_METAL / 2),
                    pad.top)

    # m1d on Metal2 over its strips
    drains = [metal for metal, net in zip(middle.strip_metal, middle_nets) if net == "m1d"]
    for metal in drains:
        via_stack(cell, metal.left, metal.bottom, metal.right, metal.top)
    top = drains[0].top
    pin(cell, "m1d", "Metal2", drains[0].left, top - STRIP_METAL, drains[-1].right, top)

    pin(cell, "iref", "Metal1", strap.left, strap.bottom, strap.right, strap.top)
    pin(cell, "vdd", "Metal1", outer[0], outer[1], outer[2], opening.bottom)

    corner = cell.dbbox().p1
    cell.transform(db.DTrans(-corner.x, -corner.y))
    return cell
