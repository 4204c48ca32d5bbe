"""Closed ptap or ntap guard ring."""

from pacro.layout.draw import LayoutError, box, contacts, coordinate, frame_sides, size, snap
from pacro.layout.layers import ACTIV, METAL1, NWELL, PSD, RULES

KINDS = ("ptap", "ntap")

# narrowest ring that holds a contact with its Activ enclosure on both sides
MIN_WIDTH = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]


def declared(name, opening, width):
    """A guard ring that the layout code names, by the box its Activ must cover: the opening (a DBox)
    grown by the ring's width. It is kept apart from ring() so that a ring left out still has its place."""
    return dict(name=name, outer=[snap(opening.left - width), snap(opening.bottom - width),
                                  snap(opening.right + width), snap(opening.top + width)], width=width)


def moved(named, dx, dy):
    x1, y1, x2, y2 = named["outer"]
    return dict(named, outer=[snap(x1 + dx), snap(y1 + dy), snap(x2 + dx), snap(y2 + dy)])


def ring(cell, kind, x1, y1, x2, y2, width=0.36):
    """Draw a closed guard ring whose inner edge is the box x1..x2, y1..y2.

    Returns the outer box of the ring's Activ. An ntap ring also draws the NWell over the box and the
    ring, so the devices inside sit in one well with the ring as its tie.
    """
    if kind not in KINDS:
        raise LayoutError(f"ring kind must be one of {KINDS}, got {kind!r}")
    width = snap(size(width, "ring width", minimum=MIN_WIDTH))
    x1, y1, x2, y2 = (coordinate(value, f"ring {name}") for name, value in
                      (("x1", x1), ("y1", y1), ("x2", x2), ("y2", y2)))
    if x2 - x1 < RULES["Act.b"] or y2 - y1 < RULES["Act.b"]:
        raise LayoutError(f"ring opening {x2 - x1:.3f} x {y2 - y1:.3f} um is narrower than Act.b")
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    sides = frame_sides(x1, y1, x2, y2, width)
    for side in sides:
        box(cell, ACTIV, *side)
        box(cell, METAL1, *side)

    # the left and right sides keep Cnt.b1 from the corner contacts of the bottom and top sides,
    # which holds whether or not a wide ring makes those arrays larger than four by four
    enclosure = RULES["Cnt.c"]
    along = RULES["Cnt.b1"] - enclosure
    count = 0
    for side in sides[:2]:
        count += contacts(cell, *side, enclosure=enclosure)
    for side in sides[2:]:
        count += contacts(cell, *side, enclosure=enclosure, enclosure_y=along)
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
