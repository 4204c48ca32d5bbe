"""One cap_cmim unit drawn from the layout rules."""

from typing import NamedTuple

from pacro.layout.draw import LayoutError, box, coordinate, cut_row, on_grid, size, snap
from pacro.layout.layers import METAL5, MIM, RULES, TOPMETAL1, TOPVIA1


class Plates(NamedTuple):
    mim: tuple
    metal5: tuple
    topmetal1: tuple
    vias: int


def cmim_size(width, length):
    """Check a MIM width and length against the rules and return them snapped."""
    width = on_grid(size(width, "width"), "width")
    length = on_grid(size(length, "length"), "length")
    for name, value in (("width", width), ("length", length)):
        if value < RULES["MIM.a"] - 1e-9:
            raise LayoutError(f"{name} = {value} um is under the MIM.a minimum of {RULES['MIM.a']} um")
    area = width * length
    if area < RULES["MIM.f"] - 1e-9:
        raise LayoutError(f"area {area:.4f} um2 is under the MIM.f minimum of {RULES['MIM.f']} um2")
    if area > RULES["MIM.g"] + 1e-9:
        raise LayoutError(f"area {area:.4f} um2 is over the MIM.g maximum of {RULES['MIM.g']} um2")
    return width, length


def cmim(cell, width, length, x=0, y=0):
    """Draw one MIM unit with its lower left MIM corner at x, y."""
    width, length = cmim_size(width, length)
    x, y = coordinate(x, "cmim x"), coordinate(y, "cmim y")
    mim = (x, y, snap(x + width), snap(y + length))
    box(cell, MIM, *mim)

    # bottom plate
    grow = RULES["MIM.c"]
    metal5 = (snap(mim[0] - grow), snap(mim[1] - grow), snap(mim[2] + grow), snap(mim[3] + grow))
    box(cell, METAL5, *metal5)

    # The top plate covers the MIM and no more, so the vias keep TV1.d from its edge, which is
    # more than MIM.d. Only a MIM narrower than TM1.a has its plate pass the MIM edge.
    top = list(mim)
    for low, high in ((0, 2), (1, 3)):
        short = RULES["TM1.a"] - (top[high] - top[low])
        if short > 0:
            top[low] = snap(top[low] - short / 2)
            top[high] = top[low] + RULES["TM1.a"]
    topmetal1 = tuple(snap(value) for value in top)
    box(cell, TOPMETAL1, *topmetal1)

    # a MIM too short for TV1.d on its own plate gets a wider plate and vias at MIM.d
    enclosures = []
    for span in (width, length):
        enclosure = max(RULES["MIM.d"], RULES["TV1.d"])
        if span < RULES["TV1.a"] + 2 * enclosure:
            enclosure = RULES["MIM.d"]
        enclosures.append(enclosure)
    vias = cut_row(cell, TOPVIA1, *mim, RULES["TV1.a"], RULES["TV1.b"], *enclosures)
    if vias == 0:
        raise LayoutError(f"no TopVia1 fits in a {width} x {length} um MIM")
    return Plates(mim, metal5, topmetal1, vias)
