"""Closed ptap or ntap guard ring."""

from pacro.layout.draw import LayoutError, box, contacts, size, snap
from pacro.layout.layers import ACTIV, METAL1, NWELL, PSD, RULES

KINDS = ("ptap", "ntap")

# narrowest ring that holds a contact with its Activ enclosure on both sides
MIN_WIDTH = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]


def ring(cell, kind, x1, y1, x2, y2, width=0.36):
    """Draw a closed guard ring whose inner edge is the box x1..x2, y1..y2.

    Returns the outer box of the ring's Activ. An ntap ring also draws the NWell over the box and the
    ring, so the devices inside sit in one well with the ring as its tie.
    """
    if kind not in KINDS:
        raise LayoutError(f"ring kind must be one of {KINDS}, got {kind!r}")
    width = snap(size(width, "ring width", minimum=MIN_WIDTH))
    for name, value in (("x1", x1), ("y1", y1), ("x2", x2), ("y2", y2)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise LayoutError(f"ring {name} must be a number, got {value!r}")
    if x2 - x1 < RULES["Act.b"] or y2 - y1 < RULES["Act.b"]:
        raise LayoutError(f"ring opening {x2 - x1:.3f} x {y2 - y1:.3f} um is narrower than Act.b")
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    sides = [
        (outer[0], outer[1], outer[2], y1),
        (outer[0], y2, outer[2], outer[3]),
        (outer[0], y1, x1, y2),
        (x2, y1, outer[2], y2),
    ]
    for side in sides:
        box(cell, ACTIV, *side)
        box(cell, METAL1, *side)

    # a wide ring makes contact arrays of more than four rows, so every ring contact keeps Cnt.b1,
    # and the left and right sides keep it from the corner contacts of the top and bottom sides
    enclosure = RULES["Cnt.c"]
    space = RULES["Cnt.b1"]
    along = space - enclosure
    count = 0
    for side in sides[:2]:
        count += contacts(cell, *side, enclosure=enclosure, space=space)
    for side in sides[2:]:
        count += contacts(cell, *side, enclosure=enclosure, enclosure_y=along, space=space)
    if count == 0:
        raise LayoutError("ring holds no contact")

    if kind == "ptap":
        grow = RULES["pSD.c1"]
        box(cell, PSD, outer[0] - grow, outer[1] - grow, outer[2] + grow, y1 + grow)
        box(cell, PSD, outer[0] - grow, y2 - grow, outer[2] + grow, outer[3] + grow)
        box(cell, PSD, outer[0] - grow, y1, x1 + grow, y2)
        box(cell, PSD, x2 - grow, y1, outer[2] + grow, y2)
    else:
        grow = RULES["NW.e"]
        box(cell, NWELL, outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    return outer
