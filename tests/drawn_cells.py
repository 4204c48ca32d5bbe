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
