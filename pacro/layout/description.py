"""Read a cell from the description that pacro size writes beside the schematics (cells.json)."""

import json
import math
import numbers
import re
from pathlib import Path

from pacro.layout.draw import LayoutError
from pacro.ramp.circuit import DIODES, KIT_DEVICES, Cell, CircuitError, Device


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise LayoutError(f"{what} is not a number: {value!r}")
    return float(value)


def device(entry, cell_name):
    if not isinstance(entry, dict):
        raise LayoutError(f"{cell_name}: a device entry is not a table: {entry!r}")
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise LayoutError(f"{cell_name}: a device has no name: {entry!r}")
    for key in ("kind", "w", "l", "ng", "pins"):
        if key not in entry:
            raise LayoutError(f"{cell_name}: device {name} has no {key}")
    kind = entry["kind"]
    if kind not in KIT_DEVICES:
        raise LayoutError(f"{cell_name}: device {name} is of unknown kind {kind!r}")
    width = number(entry["w"], f"{cell_name}: width of {name}")
    length = number(entry["l"], f"{cell_name}: length of {name}")
    fingers = entry["ng"]
    if isinstance(fingers, bool) or not isinstance(fingers, int):
        raise LayoutError(f"{cell_name}: finger count of {name} is not a whole number: {fingers!r}")
    if kind in DIODES and fingers != 1:
        raise LayoutError(f"{cell_name}: diode {name} has ng = {fingers}, a diode is drawn whole")
    pins = entry["pins"]
    if not isinstance(pins, dict) or not all(isinstance(net, str) and net for net in pins.values()):
        raise LayoutError(f"{cell_name}: pins of {name} are not a table of net names: {pins!r}")
    try:
        return Device(name, kind, dict(pins), width, length, fingers)
    except CircuitError as error:
        raise LayoutError(f"{cell_name}: {error}") from None


def load(path, name):
    """The cell called name from the description at path."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no cell description at {path}; run pacro size first")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LayoutError(f"{path} is not JSON ({error})") from None
    cells = found.get("cells") if isinstance(found, dict) else None
    if not isinstance(cells, dict):
        raise LayoutError(f"{path} holds no table of cells")
    if name not in cells:
        raise LayoutError(f"{path} describes no cell {name}")
    entry = cells[name]
    if not isinstance(entry, dict) or not isinstance(entry.get("ports"), list) \
            or not isinstance(entry.get("devices"), list):
        raise LayoutError(f"{path}: {name} has no list of ports and devices")
    cell = Cell(name, [str(port) for port in entry["ports"]])
    for each in entry["devices"]:
        made = device(each, name)
        if made.name in cell.names():
            raise LayoutError(f"{path}: {name} holds {made.name} twice")
        cell.devices.append(made)
    return cell


def group(cell, prefix):
    """Devices of one group that the cell description drew: the device prefix, or the units and
    columns named prefix_N or prefix_N_M."""
    pattern = re.compile(rf"{re.escape(prefix)}(_\d+)*")
    found = [each for each in cell.devices if pattern.fullmatch(each.name)]
    if not found:
        raise LayoutError(f"{cell.name}: the description has no device {prefix}")
    return found


def columns(cell, prefix):
    """The columns of a group, each a list of devices in series from its source to its drain.

    A net joins two units of a column where it is the drain of one and the source of the other and
    reaches nothing else in the cell.
    """
    devices = group(cell, prefix)
    uses = {}
    for each in cell.devices:
        for net in each.pins.values():
            uses[net] = uses.get(net, 0) + 1
    by_source = {}
    for each in devices:
        by_source.setdefault(each.pins["s"], []).append(each)
    inner = {each.pins["d"] for each in devices
             if uses[each.pins["d"]] == 2 and len(by_source.get(each.pins["d"], [])) == 1
             and each.pins["d"] not in cell.ports}
    found = []
    for start in devices:
        if start.pins["s"] in inner:
            continue
        column = [start]
        while column[-1].pins["d"] in inner:
            column.append(by_source[column[-1].pins["d"]][0])
        found.append(column)
    if sum(len(column) for column in found) != len(devices):
        raise LayoutError(f"{cell.name}: the units of {prefix} do not form columns in series")
    for column in found:
        first = column[0]
        for unit in column[1:]:
            if (unit.kind, unit.w, unit.l, unit.ng, unit.pins["g"], unit.pins["b"]) != \
                    (first.kind, first.w, first.l, first.ng, first.pins["g"], first.pins["b"]):
                raise LayoutError(f"{cell.name}: {unit.name} differs from {first.name} in its column")
        if len(column) > 1 and first.ng != 1:
            raise LayoutError(f"{cell.name}: {first.name} is a column of units with {first.ng} fingers each, "
                              f"which no island draws")
    return found
