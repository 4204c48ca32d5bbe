"""Antenna protection diodes of the kit: dantenna (n+ in the p substrate) and dpantenna (p+ in an NWell)."""

from dataclasses import dataclass

import klayout.db as db

from pacro.layout.draw import LayoutError, box, contacts, coordinate, on_grid, size, snap
from pacro.layout.layers import ACTIV, DIODE_MARKER, DIODE_MIN, METAL1, NWELL, PSD, RECOG_DIODE, RULES
from pacro.ramp.circuit import DIODES


@dataclass
class Diode:
    kind: str
    active: db.DBox
    metal: db.DBox
    contacts: int

    @property
    def area(self):
        return self.active.area()


def diode(cell, kind, width, length, x=0, y=0):
    """Draw one diode with its Activ's lower left at (x, y), width along x and length along y.

    Metal1 covers the whole Activ, which keeps the contacts' end-cap enclosure (M1.c1) and the Metal1
    area rule without a second look. A dpantenna draws its own NWell, which must meet a tied well.
    """
    if kind not in DIODES:
        raise LayoutError(f"diode kind must be one of {DIODES}, got {kind!r}")
    width = on_grid(size(width, "diode width", minimum=DIODE_MIN), "diode width")
    length = on_grid(size(length, "diode length", minimum=DIODE_MIN), "diode length")
    x = coordinate(x, "x")
    y = coordinate(y, "y")
    right, top = snap(x + width), snap(y + length)

    active = box(cell, ACTIV, x, y, right, top)
    marker = active.enlarged(DIODE_MARKER, DIODE_MARKER)
    box(cell, RECOG_DIODE, marker.left, marker.bottom, marker.right, marker.top)
    if kind == "dpantenna":
        implant = active.enlarged(RULES["pSD.c"], RULES["pSD.c"])
        box(cell, PSD, implant.left, implant.bottom, implant.right, implant.top)
        well = active.enlarged(RULES["NW.c"], RULES["NW.c"])
        box(cell, NWELL, well.left, well.bottom, well.right, well.top)
    count = contacts(cell, x, y, right, top)
    metal = box(cell, METAL1, x, y, right, top)
    return Diode(kind, active, metal, count)
