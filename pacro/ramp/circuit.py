"""Netlist-level description of a cell: kit devices and instances of our own cells."""

from dataclasses import dataclass, field

KIT_DEVICES = {
    "nmos": ("sg13_lv_nmos", ("d", "g", "s", "b")),
    "pmos": ("sg13_lv_pmos", ("d", "g", "s", "b")),
    "cmim": ("cap_cmim", ("plus", "minus")),
    "dantenna": ("dantenna", ("anode", "cathode")),
    "dpantenna": ("dpantenna", ("anode", "cathode")),
}
DIODES = ("dantenna", "dpantenna")


class CircuitError(RuntimeError):
    pass


@dataclass
class Device:
    """One kit device. Sizes in um. pins maps the kit symbol's pin names to nets."""

    name: str
    kind: str
    pins: dict
    w: float
    l: float
    ng: int = 1

    def __post_init__(self):
        if self.kind not in KIT_DEVICES:
            raise CircuitError(f"{self.name}: unknown device kind {self.kind!r}")
        expected = KIT_DEVICES[self.kind][1]
        if tuple(self.pins) != expected:
            raise CircuitError(f"{self.name}: pins {tuple(self.pins)} are not {expected}")
        if self.w <= 0 or self.l <= 0 or self.ng < 1:
            raise CircuitError(f"{self.name}: sizes must be positive")

    @property
    def model(self):
        return KIT_DEVICES[self.kind][0]


@dataclass
class Instance:
    """One instance of a cell of our own, pins in the order of that cell's ports."""

    name: str
    cell: str
    pins: dict


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def add(self, name, kind, w, l, ng=1, **pins):
        device = Device(name, kind, dict(pins), w, l, ng)
        if name in self.names():
            raise CircuitError(f"{self.name}: {name} is drawn twice")
        self.devices.append(device)
        return device

    def place(self, name, cell, **pins):
        if name in self.names():
            raise CircuitError(f"{self.name}: {name} is drawn twice")
        instance = Instance(name, cell, dict(pins))
        self.instances.append(instance)
        return instance

    def names(self):
        return [each.name for each in self.devices + self.instances]

    def nets(self):
        found = set(self.ports)
        for each in self.devices + self.instances:
            found.update(each.pins.values())
        return sorted(found)

    def count(self):
        """Instances that a netlist of this cell must hold, devices and own cells together."""
        return len(self.devices) + len(self.instances)

    def spice(self):
        """A plain SPICE subcircuit of the cell, as a reference for the xschem netlist."""
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for device in self.devices:
            nets = " ".join(device.pins.values())
            if device.kind == "cmim":
                lines.append(f"XC{device.name} {nets} {device.model} w={device.w:g}u l={device.l:g}u")
            elif device.kind in DIODES:
                lines.append(f"XD{device.name} {nets} {device.model} l={device.l:g}u w={device.w:g}u")
            else:
                lines.append(f"XM{device.name} {nets} {device.model} w={device.w:g}u l={device.l:g}u "
                             f"ng={device.ng}")
        for instance in self.instances:
            lines.append(f"X{instance.name} {' '.join(instance.pins.values())} {instance.cell}")
        lines.append(".ends")
        return "\n".join(lines) + "\n"


def write_description(cells, path, command):
    """Write the cells as JSON, the description that the layout is drawn from."""
    import json

    found = {"generator": f"written by {command}; the layout of each drawn cell is drawn from this file",
             "cells": {}}
    for cell in cells:
        found["cells"][cell.name] = {
            "ports": list(cell.ports),
            "devices": [{"name": device.name, "kind": device.kind, "w": device.w, "l": device.l,
                         "ng": device.ng, "pins": dict(device.pins)} for device in cell.devices],
            "instances": [{"name": each.name, "cell": each.cell, "pins": dict(each.pins)}
                          for each in cell.instances],
        }
    path.write_text(json.dumps(found, indent=1) + "\n")
    return path
