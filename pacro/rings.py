"""Closure of every guard ring that the layout code names, on the GDS that pacro layout writes."""

import argparse
import json
import math
import sys
from pathlib import Path

import klayout.db as db

from pacro.layout.draw import region
from pacro.layout.layers import ACTIV
from pacro.rules import RuleError, on_files, top_cell


def declarations(path, cell_name):
    """The rings named beside a GDS, from NAME.rings.json."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file, so no guard ring is named")
    try:
        found = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise RuleError(f"{path}: not JSON ({error})") from None
    if not isinstance(found, dict) or found.get("cell") != cell_name or not isinstance(found.get("rings"), list):
        raise RuleError(f"{path}: needs the cell {cell_name!r} and a list of rings")
    if not found["rings"]:
        raise RuleError(f"{path}: names no guard ring")
    rings = []
    for each in found["rings"]:
        try:
            name, outer, width = each["name"], [float(value) for value in each["outer"]], float(each["width"])
        except (KeyError, TypeError, ValueError):
            raise RuleError(f"{path}: a ring needs a name, an outer box and a width, got {each!r}") from None
        if (not isinstance(name, str) or len(outer) != 4 or not all(map(math.isfinite, outer + [width]))
                or width <= 0 or outer[2] - outer[0] <= 2 * width or outer[3] - outer[1] <= 2 * width):
            raise RuleError(f"{path}: ring {each!r} has no room inside its width")
        rings.append((name, outer, width))
    return rings


def open_rings(cell, rings):
    """(name, uncovered area in um2, box of what is uncovered) of each named ring whose Activ leaves part
    of its frame bare."""
    activ = region(cell, ACTIV)
    dbu = cell.layout().dbu
    found = []
    for name, (x1, y1, x2, y2), width in rings:
        frame = (db.Region(db.DBox(x1, y1, x2, y2).to_itype(dbu))
                 - db.Region(db.DBox(x1 + width, y1 + width, x2 - width, y2 - width).to_itype(dbu)))
        bare = frame - activ
        if not bare.is_empty():
            found.append((name, bare.area() * dbu * dbu, bare.bbox().to_dtype(dbu)))
    return found


def check(path):
    """Lines of the report for one GDS and whether every named ring is closed."""
    layout, cell = top_cell(path)
    path = Path(path)
    rings = declarations(path.with_name(path.stem + ".rings.json"), cell.name)
    bare = {name: (area, where) for name, area, where in open_rings(cell, rings)}
    lines = []
    for name, _, _ in rings:
        if name in bare:
            area, where = bare[name]
            lines.append(f"{cell.name}  ring {name}  not closed: {area:.3f} um2 of its frame has no Activ, "
                         f"within ({where.left:.3f}, {where.bottom:.3f}) to ({where.right:.3f}, {where.top:.3f})")
        else:
            lines.append(f"{cell.name}  ring {name}  closed")
    return lines, not bare


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pacro rings",
                                     description="check that every guard ring named beside each GDS is closed")
    parser.add_argument("gds", nargs="+", help="GDS files written by pacro layout, each with NAME.rings.json")
    arguments = parser.parse_args(argv)
    return on_files(arguments.gds, check, "rings")


if __name__ == "__main__":
    sys.exit(main())
