"""One diffusion island of gates in a row, with a net on every strip and a gate strap for each run of gates."""

from dataclasses import dataclass, field

import klayout.db as db

from pacro.layout.draw import LayoutError, box, coordinate, on_grid, size, snap
from pacro.layout.layers import GATPOLY, MAX_FINGER_WIDTH, NWELL, PSD, RULES
from pacro.layout.mos import (INNER_STRIP, KINDS, MIN_LENGTH, MIN_WIDTH, STRIP_METAL, clearance_box,
                              contacted_pad, pad_rows, strip_columns)

# a strap's Via1 stub may sit over its gate where the gate leaves Metal2 spacing to the strip stubs beside it
STUB_OVER_GATE = 2 * (STRIP_METAL + RULES["M2.b"] + 0.01 - INNER_STRIP / 2)


@dataclass
class Strap:
    net: str
    metal: db.DBox
    # gates of the run, left to right
    gates: list


@dataclass
class Island:
    kind: str
    width: float
    length: float
    active: db.DBox
    outer: db.DBox
    # strip x spans, strip nets and the Metal1 of contacted strips (None where a strip is left bare)
    strips: list = field(default_factory=list)
    nets: list = field(default_factory=list)
    strip_metal: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    gate_nets: list = field(default_factory=list)
    straps: list = field(default_factory=list)
    # Metal1 pads of the dummy gates at each end, for the cell to tie to its rail
    dummy_pads: list = field(default_factory=list)


def runs(labels):
    """Index runs of equal labels, left to right, skipping None."""
    found = []
    for index, label in enumerate(labels):
        if label is None:
            continue
        if found and found[-1][0] == label and found[-1][1][-1] == index - 1:
            found[-1][1].append(index)
        else:
            found.append((label, [index]))
    return found


def island(cell, kind, width, length, gate_nets, nets, contacted=None, x=0, y=0):
    """Draw one island with (x, y) at the lower left of its Activ and return its geometry.

    gate_nets holds a net for every gate left to right, None for a dummy. nets holds one net for every
    strip (one more than the gates). contacted lists the strips that get contacts and Metal1, by
    default all. Each run of adjacent gates on one net gets its own contacted strap above the island,
    and each run of dummy gates a pad below it.
    """
    if kind not in KINDS:
        raise LayoutError(f"kind must be one of {KINDS}, got {kind!r}")
    width = on_grid(size(width, "width", minimum=MIN_WIDTH, maximum=MAX_FINGER_WIDTH), "width")
    length = on_grid(size(length, "length", minimum=MIN_LENGTH), "length")
    gate_nets = list(gate_nets)
    nets = list(nets)
    if not gate_nets:
        raise LayoutError("an island needs at least one gate")
    if len(nets) != len(gate_nets) + 1:
        raise LayoutError(f"{len(gate_nets)} gates need {len(gate_nets) + 1} strip nets, got {len(nets)}")
    if all(net is None for net in gate_nets):
        raise LayoutError("an island of dummies alone has no device")
    if contacted is None:
        contacted = range(len(nets))
    contacted = set(contacted)
    if not contacted <= set(range(len(nets))):
        raise LayoutError(f"contacted strips {sorted(contacted)} are not all among the {len(nets)} strips")
    for end in (0, len(nets) - 1):
        if end not in contacted:
            raise LayoutError("both end strips of an island must be contacted")
    x = coordinate(x, "x")
    y = coordinate(y, "y")

    total = len(gate_nets)
    columns = strip_columns(cell, x, y, width, length, total, contacted)
    active, strips, strip_metal, gate_left = columns.active, columns.strips, columns.strip_metal, columns.gate_left
    top = active.top
    metal_bottom, metal_top = columns.metal_bottom, columns.metal_top
    metal1 = [metal for metal in strip_metal if metal is not None]

    rows = pad_rows(active.bottom, active.top, metal_bottom, metal_top)
    poly = []

    def pad(x1, x2, side):
        shape, metal = contacted_pad(cell, x1, x2, rows[side])
        poly.append(shape)
        metal1.append(metal)
        return metal

    gates = []
    for index, left in enumerate(gate_left):
        dummy = gate_nets[index] is None
        y1 = rows["bottom"][1] if dummy else y - RULES["Gat.c"]
        y2 = top + RULES["Gat.c"] if dummy else rows["top"][0]
        poly.append(box(cell, GATPOLY, left, y1, left + length, y2))
        gates.append(db.DBox(left, y, snap(left + length), top))

    straps = []
    for net, indices in runs(gate_nets):
        metal = pad(gates[indices[0]].left, gates[indices[-1]].right, "top")
        straps.append(Strap(net, metal, [gates[index] for index in indices]))
    for left, right in zip(straps, straps[1:]):
        if right.metal.left - left.metal.right < RULES["M1.b"] - 1e-9:
            raise LayoutError(f"the straps of {left.net} and {right.net} come closer than M1.b, because their "
                              f"gates are {length} um long")
    dummy_pads = []
    for _, indices in runs(["dummy" if net is None else None for net in gate_nets]):
        dummy_pads.append(pad(gates[indices[0]].left, gates[indices[-1]].right, "bottom"))

    # implants and well
    poly_bounds = poly[0]
    for shape in poly[1:]:
        poly_bounds = poly_bounds + shape
    metal_bounds = metal1[0]
    for shape in metal1[1:]:
        metal_bounds = metal_bounds + shape
    bounds = {"active": active, "poly": poly_bounds, "metal1": metal_bounds, "psd": None, "nmos_gate": None}
    if kind == "sg13_lv_pmos":
        implant = active.enlarged(RULES["pSD.c"], RULES["pSD.i"]) + poly_bounds
        bounds["psd"] = box(cell, PSD, implant.left, implant.bottom, implant.right, implant.top)
        well = active.enlarged(RULES["NW.c"], RULES["NW.c"])
        box(cell, NWELL, well.left, well.bottom, well.right, well.top)
    else:
        bounds["nmos_gate"] = db.DBox(gate_left[0], y, snap(gate_left[-1] + length), top)

    return Island(kind, width, length, active, clearance_box(bounds), strips, nets, strip_metal, gates,
                  gate_nets, straps, dummy_pads)


def stub_x(strap, extension=None):
    """Where the Via1 stub of a strap goes up: over the middle gate of its run where that gate is long
    enough, else at extension, which the caller reaches by drawing the strap on."""
    gate = strap.gates[len(strap.gates) // 2]
    if gate.width() >= STUB_OVER_GATE:
        return snap((gate.left + gate.right) / 2)
    if extension is None:
        raise LayoutError(f"the strap of {strap.net} is over gates {gate.width():.3f} um long, too short for a "
                          f"stub, and has no extension")
    return extension
