"""Checks shared by the tests of drawn cells."""

import re
from pathlib import Path

import klayout.db as db

from pacro.layout.draw import new_layout, region
from pacro.layout.layers import ACTIV, GATPOLY, PIN_LAYERS

CELLS = Path(__file__).resolve().parents[1] / "cells"
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


def schematic(cell_name):
    """Ports and devices of a cell's SPICE subcircuit, sizes in um."""
    ports, devices = None, []
    for line in (CELLS / f"{cell_name}.spice").read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "xX":
            values = {}
            for word in words:
                found = re.fullmatch(r"(\w+)=([\d.]+)([unm]?)", word)
                if found:
                    values[found.group(1)] = float(found.group(2)) * SCALE[found.group(3)]
            nodes = [word for word in words if "=" not in word]
            devices.append((words[0], nodes[-1], values))
    return ports, devices


def schematic_fingers(cell_name):
    """Sorted (finger width, length) of every finger of the schematic's devices, in um."""
    _, devices = schematic(cell_name)
    return sorted((values["w"] / values["ng"], values["l"])
                  for _, _, values in devices for _ in range(int(values["ng"])))


def drawn(module, **sizes):
    layout = new_layout()
    cell = module.draw(layout, **sizes)
    return layout, cell


def gates(cell):
    """Gate boxes in um, left to right."""
    found = (region(cell, GATPOLY) & region(cell, ACTIV)).each()
    return sorted((polygon.bbox().to_dtype(cell.layout().dbu) for polygon in found), key=lambda gate: gate.left)


def labels(cell):
    """Port names of the texts in the top cell that sit on a pin shape of their own metal."""
    layout = cell.layout()
    names = set()
    for drawing, pin, text in PIN_LAYERS.values():
        pins = db.Region(cell.shapes(layout.layer(*pin)))
        for shape in cell.shapes(layout.layer(*text)).each():
            if not shape.is_text():
                continue
            spot = db.Region(db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1))
            if not pins.interacting(spot).is_empty():
                names.add(shape.text.string)
    return names


def ring_is_closed(cell):
    """True when one Activ polygon has exactly one hole and every other Activ lies inside it."""
    polygons = list(region(cell, ACTIV).each())
    rings = [polygon for polygon in polygons if polygon.holes() > 0]
    if len(rings) != 1 or rings[0].holes() != 1:
        return False
    hole = db.Region(db.Polygon(list(rings[0].each_point_hole(0))))
    inside = db.Region([polygon for polygon in polygons if polygon is not rings[0]])
    return (inside - hole).is_empty() and not inside.is_empty()
