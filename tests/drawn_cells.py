"""Checks shared by the tests of drawn cells."""

import klayout.db as db

from pacro.layout.draw import new_layout, region
from pacro.layout.layers import ACTIV, GATPOLY, PIN_LAYERS


def drawn(module, **sizes):
    layout = new_layout()
    cell = module.draw(layout, **sizes)
    return layout, cell


def gates(cell):
    """Gate boxes in um, left to right."""
    found = (region(cell, GATPOLY) & region(cell, ACTIV)).each()
    return sorted((polygon.bbox().to_dtype(cell.layout().dbu) for polygon in found), key=lambda gate: gate.left)


def pins(cell):
    """Pin shapes of the top cell under each port label, as a region per port name, in database units."""
    layout = cell.layout()
    found = {}
    for drawing, pin, text in PIN_LAYERS.values():
        shapes = db.Region(cell.shapes(layout.layer(*pin)))
        for shape in cell.shapes(layout.layer(*text)).each():
            if not shape.is_text():
                continue
            spot = db.Region(db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1))
            under = shapes.interacting(spot)
            if not under.is_empty():
                found[shape.text.string] = found.get(shape.text.string, db.Region()) + under
    return found


def labels(cell):
    """Port names of the texts in the top cell that sit on a pin shape of their own metal."""
    return set(pins(cell))
