"""Our own layout checks on drawn cells."""

import klayout.db as db

from pacro.layout.draw import region
from pacro.layout.layers import ACTIV
from pacro.layout.ring import MIN_WIDTH


def ring_is_closed(cell, min_width=MIN_WIDTH):
    """True when one Activ polygon has exactly one hole, is min_width wide all round, and holds all other Activ.

    A cell with no Activ inside its ring has nothing guarded, so it fails too.
    """
    if not isinstance(cell, db.Cell):
        raise TypeError(f"ring_is_closed needs a klayout.db.Cell, got {type(cell).__name__}")
    activ = region(cell, ACTIV)
    rings = [polygon for polygon in activ.each() if polygon.holes() > 0]
    if len(rings) != 1 or rings[0].holes() != 1:
        return False

    # width_check reports only what is narrower than its limit, so a ring exactly at min_width passes
    limit = round(min_width / cell.layout().dbu)
    if not db.Region(rings[0]).width_check(limit).is_empty():
        return False

    hole = db.Region(db.Polygon(list(rings[0].each_point_hole(0))))
    inside = db.Region([polygon for polygon in activ.each() if polygon != rings[0]])
    return not inside.is_empty() and (inside - hole).is_empty()
