"""One row of sg13_lv_nmos or sg13_lv_pmos fingers sharing their diffusions, with strapped gates."""

import numbers
from dataclasses import dataclass, field

import klayout.db as db

from pacro.layout.draw import (LayoutError, box, contacts, coordinate, cut_count, on_grid, region, size, snap,
                               snap_down, snap_up)
from pacro.layout.layers import ACTIV, GATPOLY, MAX_FINGER_WIDTH, METAL1, NWELL, PSD, RULES

KINDS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIDES = ("top", "bottom", "both")

# narrowest finger that still holds one contact in its strips, because we draw no dog-bone
MIN_WIDTH = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]
MIN_LENGTH = RULES["Gat.a"]

# strip sizes
END_STRIP = RULES["Cnt.c"] + RULES["Cnt.a"] + RULES["Cnt.f"]
INNER_STRIP = RULES["Cnt.a"] + 2 * RULES["Cnt.f"]
PAD = RULES["Cnt.a"] + 2 * RULES["Cnt.d"]

# strip metal takes a Via1 with its end-cap enclosure all round and stays under the wide-line width
STRIP_METAL = RULES["V1.a"] + 2 * RULES["V1.c1"]

# guard ring clearances, counted from the ring's inner edge
RING_CLEARANCE = {
    "active": RULES["Act.b"],
    "poly": RULES["Gat.d"],
    "metal1": RULES["M1.e"],
    "psd": RULES["pSD.d1"],
    "nmos_gate": RULES["pSD.j"] + RULES["pSD.c1"],
}


@dataclass
class Mos:
    kind: str
    width: float
    length: float
    fingers: int
    left_dummies: int
    right_dummies: int
    active: db.DBox
    # box a guard ring's inner edge may sit on
    outer: db.DBox
    # diffusion x spans and their Metal1, left to right, dummy strips included
    strips: list = field(default_factory=list)
    strip_metal: list = field(default_factory=list)
    gates: list = field(default_factory=list)
    dummy_gates: list = field(default_factory=list)
    # Metal1 over the gate straps, keyed "top" or "bottom", and over the dummy pads, keyed "left" or "right"
    straps: dict = field(default_factory=dict)
    dummy_pads: dict = field(default_factory=dict)

    @property
    def strap(self):
        return self.straps["top"] if "top" in self.straps else self.straps["bottom"]

    @property
    def device_strips(self):
        """Indices of the strips of the real fingers, source side first."""
        return list(range(self.left_dummies, self.left_dummies + self.fingers + 1))

    @property
    def sources(self):
        return self.device_strips[0::2]

    @property
    def drains(self):
        return self.device_strips[1::2]


def dummy_count(dummies):
    if isinstance(dummies, (tuple, list)):
        if len(dummies) != 2:
            raise LayoutError(f"dummies must be a count or a (left, right) pair, got {dummies!r}")
        pair = dummies
    else:
        pair = (dummies, dummies)
    counts = []
    for value in pair:
        if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 0:
            raise LayoutError(f"dummies must be whole numbers from 0, got {dummies!r}")
        counts.append(int(value))
    return counts


def clearance_box(bounds):
    """Grow the bounding box of each group by its guard ring clearance and join them."""
    joined = None
    for key, found in bounds.items():
        if found is None or found.empty():
            continue
        grown = found.enlarged(RING_CLEARANCE[key], RING_CLEARANCE[key])
        joined = grown if joined is None else joined + grown
    return db.DBox(snap_down(joined.left), snap_down(joined.bottom), snap_up(joined.right), snap_up(joined.top))


def ring_opening(cell):
    """Smallest inner box of a guard ring around everything drawn so far in cell."""
    dbu = cell.layout().dbu
    active = region(cell, ACTIV)
    poly = region(cell, GATPOLY)
    psd = region(cell, PSD)
    groups = {
        "active": active,
        "poly": poly,
        "metal1": region(cell, METAL1),
        "psd": psd,
        "nmos_gate": (poly & active) - psd,
    }
    bounds = {key: None if found.is_empty() else found.bbox().to_dtype(dbu) for key, found in groups.items()}
    if all(found is None for found in bounds.values()):
        raise LayoutError(f"cell {cell.name} is empty, so no ring opening can be found")
    return clearance_box(bounds)


@dataclass
class Columns:
    active: db.DBox
    strips: list
    strip_metal: list
    gate_left: list
    metal_bottom: float
    metal_top: float


def strip_columns(cell, x, y, width, length, gates, contacted):
    """Activ of a row of gates with the contact column and Metal1 of every contacted strip."""
    pitch = snap(length + INNER_STRIP)
    gate_left = [snap(x + END_STRIP + index * pitch) for index in range(gates)]
    right = snap(gate_left[-1] + length + END_STRIP)
    top = snap(y + width)
    active = box(cell, ACTIV, x, y, right, top)

    rows = cut_count(width, RULES["Cnt.a"], RULES["Cnt.b"], RULES["Cnt.c"])
    column = rows * RULES["Cnt.a"] + (rows - 1) * RULES["Cnt.b"]
    cut_bottom = snap_down(y + (width - column) / 2)
    cut_top = snap(cut_bottom + column)
    metal_bottom = cut_bottom - RULES["M1.c1"]
    metal_top = cut_top + RULES["M1.c1"]
    shortfall = RULES["M1.d"] / STRIP_METAL - (metal_top - metal_bottom)
    if shortfall > 0:
        metal_bottom = snap_down(metal_bottom - shortfall / 2)
        metal_top = snap_up(metal_top + shortfall / 2)

    strips, strip_metal = [], []
    edges = [x] + [edge for left in gate_left for edge in (left, snap(left + length))] + [right]
    for index in range(gates + 1):
        x1, x2 = edges[2 * index], edges[2 * index + 1]
        strips.append((x1, x2))
        if index not in contacted:
            strip_metal.append(None)
            continue
        if index == 0:
            cut_left = snap(x2 - RULES["Cnt.f"] - RULES["Cnt.a"])
        else:
            cut_left = snap(x1 + RULES["Cnt.f"])
        contacts(cell, cut_left, cut_bottom, cut_left + RULES["Cnt.a"], cut_top, enclosure=0.0)
        centre = cut_left + RULES["Cnt.a"] / 2
        strip_metal.append(box(cell, METAL1, centre - STRIP_METAL / 2, metal_bottom, centre + STRIP_METAL / 2,
                               metal_top))
    return Columns(active, strips, strip_metal, gate_left, metal_bottom, metal_top)


def pad_rows(bottom, top, metal_bottom, metal_top):
    """Rows above and below a strip of Activ for contacted poly pads, clear of the strips' contacts and metal."""
    gap_top = snap_up(max(RULES["Cnt.e"] - RULES["Cnt.d"], metal_top - top + RULES["M1.e"]))
    gap_bottom = snap_up(max(RULES["Cnt.e"] - RULES["Cnt.d"], bottom - metal_bottom + RULES["M1.e"]))
    return {
        "top": (snap(top + gap_top), snap(top + gap_top + PAD)),
        "bottom": (snap(bottom - gap_bottom - PAD), snap(bottom - gap_bottom)),
    }


def contacted_pad(cell, x1, x2, row):
    """A poly pad over x1..x2 in a pad row, at least PAD wide, with its contacts and Metal1."""
    middle = (x1 + x2) / 2
    if x2 - x1 < PAD:
        x1, x2 = snap_down(middle - PAD / 2), snap_up(middle + PAD / 2)
    y1, y2 = row
    poly = box(cell, GATPOLY, x1, y1, x2, y2)
    contacts(cell, x1, y1, x2, y2, enclosure=RULES["Cnt.d"])
    return poly, box(cell, METAL1, x1, y1, x2, y2)


def mos(cell, kind, width, length, fingers, x=0, y=0, dummies=0, strap="top", dummy_pad=None):
    """Draw one transistor row with (x, y) at the lower left of its Activ and return its geometry.

    width is the width of one finger. dummies is a count for both ends or a (left, right) pair.
    The gates are joined by a contacted poly strap on the strap side. The dummy gates of each end
    share a contacted pad, by default on the other side, for the cell to tie off.
    """
    if kind not in KINDS:
        raise LayoutError(f"kind must be one of {KINDS}, got {kind!r}")
    width = on_grid(size(width, "width", minimum=MIN_WIDTH, maximum=MAX_FINGER_WIDTH), "width")
    length = on_grid(size(length, "length", minimum=MIN_LENGTH), "length")
    fingers = size(fingers, "fingers", minimum=1, integer=True)
    left_dummies, right_dummies = dummy_count(dummies)
    x = coordinate(x, "x")
    y = coordinate(y, "y")
    if strap not in SIDES:
        raise LayoutError(f"strap must be one of {SIDES}, got {strap!r}")
    if dummy_pad is None:
        dummy_pad = {"top": "bottom", "bottom": "top", "both": "bottom"}[strap]
    if dummy_pad not in ("top", "bottom"):
        raise LayoutError(f"dummy_pad must be 'top' or 'bottom', got {dummy_pad!r}")

    bounds = {"active": None, "poly": None, "metal1": None, "psd": None, "nmos_gate": None}

    def draw(layer, key, x1, y1, x2, y2):
        shape = box(cell, layer, x1, y1, x2, y2)
        if key:
            bounds[key] = shape if bounds[key] is None else bounds[key] + shape
        return shape

    total = left_dummies + fingers + right_dummies
    columns = strip_columns(cell, x, y, width, length, total, range(total + 1))
    active, strips, strip_metal, gate_left = columns.active, columns.strips, columns.strip_metal, columns.gate_left
    top = active.top
    bounds["active"] = active
    for metal in strip_metal:
        bounds["metal1"] = metal if bounds["metal1"] is None else bounds["metal1"] + metal
    rows = pad_rows(y, top, columns.metal_bottom, columns.metal_top)
    cap = RULES["Gat.c"]

    def pad(x1, x2, side):
        poly, metal = contacted_pad(cell, x1, x2, rows[side])
        for key, shape in (("poly", poly), ("metal1", metal)):
            bounds[key] = shape if bounds[key] is None else bounds[key] + shape
        return metal

    def finger(left, sides):
        y1 = rows["bottom"][1] if "bottom" in sides else y - cap
        y2 = rows["top"][0] if "top" in sides else top + cap
        draw(GATPOLY, "poly", left, y1, left + length, y2)
        return db.DBox(left, y, snap(left + length), top)

    strap_sides = ("top", "bottom") if strap == "both" else (strap,)
    gates, dummy_gates = [], []
    for index, left in enumerate(gate_left):
        dummy = index < left_dummies or index >= left_dummies + fingers
        gate = finger(left, (dummy_pad,) if dummy else strap_sides)
        (dummy_gates if dummy else gates).append(gate)

    straps = {}
    for side in strap_sides:
        straps[side] = pad(gates[0].left, gates[-1].right, side)
    dummy_pads = {}
    for group, name in ((dummy_gates[:left_dummies], "left"), (dummy_gates[left_dummies:], "right")):
        if group:
            dummy_pads[name] = pad(group[0].left, group[-1].right, dummy_pad)

    # implants and well
    poly_bounds = bounds["poly"]
    if kind == "sg13_lv_pmos":
        implant = active.enlarged(RULES["pSD.c"], RULES["pSD.i"]) + poly_bounds
        draw(PSD, "psd", implant.left, implant.bottom, implant.right, implant.top)
        well = active.enlarged(RULES["NW.c"], RULES["NW.c"])
        draw(NWELL, None, well.left, well.bottom, well.right, well.top)
    else:
        bounds["nmos_gate"] = db.DBox(gate_left[0], y, snap(gate_left[-1] + length), top)

    return Mos(kind, width, length, fingers, left_dummies, right_dummies, active, clearance_box(bounds),
               strips, strip_metal, gates, dummy_gates, straps, dummy_pads)
