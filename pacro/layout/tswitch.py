"""Reset T-switch of the ramp: two sg13_lv_nmos in series in one row, inside a ptap ring on vss."""

import klayout.db as db

from pacro.layout.draw import GRID, LayoutError, box, is_on_grid, pin, size, snap, via_stack
from pacro.layout.layers import MAX_FINGER_WIDTH, METAL1, RULES
from pacro.layout.mos import MIN_WIDTH, STRIP_METAL, mos, ring_opening
from pacro.layout.ring import declared, moved, ring

CELL = "ramp12_tswitch"
PORTS = ("ramp", "mid", "vstart", "rst", "vss")
RING_WIDTH = 0.36


def draw(layout, width=5.0, length=0.13, fingers=2, rings=None, name=CELL):
    """Draw the cell with width and fingers per device and return it.

    The row is [mid] A [ramp] A [mid] B [vstart] B [mid] for two fingers each, so the ramp sees
    one inner drain strip only. Every device must have an even finger count to keep mid at both
    ends of it.
    """
    width = size(width, "width")
    fingers = size(fingers, "fingers", integer=True)
    if fingers % 2:
        raise LayoutError(f"fingers must be even to keep mid on both ends of each device, got {fingers}")

    # width is per device, so its limits are those of one finger times the finger count
    most, least = snap(fingers * MAX_FINGER_WIDTH), snap(fingers * MIN_WIDTH)
    if width > most + 1e-9:
        raise LayoutError(f"width = {round(width, 6)} um is above the maximum of {most} um for {fingers} fingers, "
                          f"because no finger may be wider than {MAX_FINGER_WIDTH} um")
    if width < least - 1e-9:
        raise LayoutError(f"width = {round(width, 6)} um is below the minimum of {least} um for {fingers} fingers, "
                          f"because every finger must hold a contact (Cnt.a + 2 Cnt.c = {snap(MIN_WIDTH)} um)")
    if not is_on_grid(width / fingers):
        raise LayoutError(f"width = {round(width, 6)} um does not split into {fingers} fingers on the "
                          f"{GRID * 1000:.0f} nm grid")
    cell = layout.create_cell(name)
    row = mos(cell, "sg13_lv_nmos", width / fingers, length, 2 * fingers)

    # strip nets, left to right
    nets = []
    for index in range(2 * fingers + 1):
        if index % 2 == 0:
            nets.append("mid")
        else:
            nets.append("ramp" if index < fingers else "vstart")

    # mid bus under the row
    metal = row.strip_metal
    bus_top = metal[1].bottom - RULES["M1.e"]
    bus_bottom = bus_top - STRIP_METAL
    box(cell, METAL1, metal[0].left, bus_bottom, metal[-1].right, bus_top)
    for net, strip in zip(nets, metal):
        if net == "mid":
            box(cell, METAL1, strip.left, bus_bottom, strip.right, strip.top)

    # ramp and vstart on Metal2 over their strips, joined along the top
    for net in ("ramp", "vstart"):
        strips = [strip for name, strip in zip(nets, metal) if name == net]
        for strip in strips:
            via_stack(cell, strip.left, strip.bottom, strip.right, strip.top)
        first, last = strips[0], strips[-1]
        pin(cell, net, "Metal2", first.left, first.top - STRIP_METAL, last.right, first.top)
    pin(cell, "mid", "Metal1", metal[0].left, bus_bottom, metal[-1].right, bus_top)
    strap = row.strap
    pin(cell, "rst", "Metal1", strap.left, strap.bottom, strap.right, strap.top)

    # ptap ring on vss
    opening = ring_opening(cell)
    named = declared("switch", opening, RING_WIDTH)
    outer = ring(cell, "ptap", opening.left, opening.bottom, opening.right, opening.top, width=RING_WIDTH)
    pin(cell, "vss", "Metal1", outer[0], outer[1], outer[2], opening.bottom)

    corner = cell.dbbox().p1
    cell.transform(db.DTrans(-corner.x, -corner.y))
    if rings is not None:
        rings.append(moved(named, -corner.x, -corner.y))
    return cell
