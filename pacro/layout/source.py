"""The charging source of a ramp design, drawn from its cell description.

The mirror array sits at the bottom, the device groups above it, each in its own ring with a routing
channel over it, and the nets run up Metal4 spines on the right. The compensation cap sits over the
array. An antenna diode sits beside the last island with a gate on its net, in a ring of its own kind.
"""

from dataclasses import dataclass, field

import klayout.db as db

from pacro.layout import description
from pacro.layout.cmim import cmim
from pacro.layout.diode import diode
from pacro.layout.draw import LayoutError, box, contacts, cut_row, pin, snap, snap_up
from pacro.layout.layers import (ACTIV, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD, RULES, TOPMETAL1,
                                 TOPVIA1, VIA1, VIA2, VIA3, VIA4)
from pacro.layout.mos import STRIP_METAL, contacted_pad, pad_rows, ring_opening, strip_columns
from pacro.layout.ring import ring
from pacro.layout.row import STUB_OVER_GATE, island, runs, stub_x

PORTS = ("vdd", "vss", "iref", "rst", "out")
# port spines left to right, rst beyond a supply from the bias and the output
SPINE_PORTS = ("rst", "vdd", "vss", "iref", "out")
RING_WIDTH = 0.36

# routing pitches in um
WIRE = STRIP_METAL
PLATE = 0.5             # long side of a via's landing plate, for the metal area rule
STUB_SPACE = 0.5        # least centre distance of two Metal2 stubs
TRACK_PITCH = 0.6
SPINE_PITCH = 0.8
CHANNEL_MARGIN = 0.6
GROUP_SPACE = 2.0
ISLAND_GAP = 1.5
STACK_GAP = 0.6
STACKS_PER_TAP = 2      # columns of the array between two ntap stripes
TAP_WIDTH = 0.36
EXTENSION = 0.55        # from an island's right edge to the stub of a strap over short gates
PIN_LENGTH = 2.0
SHIELD_LANES = 2        # empty tracks and spines between quiet nets and those that switch with rst

# the mirror array: charging device, reference and replica, in that order, and the dummy columns at its
# bottom and top
ARRAY = ("M1", "MR", "MC")
DUMMY_COLUMNS = ("MDA", "MDB")

# device groups above the array, bottom up: name, ring, dummy gates at island ends, islands. An island
# is one device group of the description, two that are interdigitated, or a prefix ending in * for
# every device named prefix and a number.
#
# The gates of M2 and the twin sit at vdd while their device is off, and their pass gate shares that charge
# with ga when it closes, which kicks m1d at every edge of rst. Their pass gates and pull-ups are therefore
# placed right above the cascode, each at the right end of its group next to the spines, to keep g2 and gt
# short.
GROUPS = (
    ("cascode", "ntap", True, (("MT",), ("M2",))),
    ("logic", "ptap", False, (("MIN",), ("MGT",), ("MG2",))),
    ("pullups", "ntap", False, (("MIP",), ("MUT",), ("MU",))),
    ("pair", "ntap", True, (("MPA", "MPB"),)),
    ("pmos", "ntap", False, (("MTL*",), ("MF",))),
    ("mirror", "ptap", False, (("MNA",), ("MNB",), ("MKA",), ("MKB",))),
    ("shifters", "ptap", False, (("MSA",), ("MSB",), ("MB",))),
)
RAILS = {"ntap": "vdd", "ptap": "vss"}
# antenna diodes: the ring each sits in, its terminal on that ring's rail and its terminal on the gates
DIODE_RINGS = {"dantenna": ("ptap", "anode", "cathode"), "dpantenna": ("ntap", "cathode", "anode")}
MODELS = {"pmos": "sg13_lv_pmos", "nmos": "sg13_lv_nmos"}


@dataclass
class Terminal:
    """A Via1 from a net's Metal1 to a Metal2 stub that runs up to the net's track."""

    net: str
    x: float
    y: float


@dataclass
class Exit:
    """A Metal2 line at y from x to the net's spine."""

    net: str
    x: float
    y: float


@dataclass
class Stack:
    label: str          # group of the description, or None for a dummy column
    drain: str
    active: db.DBox
    gates: list = field(default_factory=list)
    columns: object = None


@dataclass
class Placed:
    name: str
    cell: object
    ring: tuple
    terminals: list = field(default_factory=list)
    exits: list = field(default_factory=list)
    stacks: list = field(default_factory=list)
    islands: list = field(default_factory=list)


# common centroid

def interleave(counts):
    """Labels spread in proportion to their counts, the largest share first at each tie."""
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    order = []
    for position in range(total):
        def lag(name):
            return (position + 1) * counts[name] / total - placed[name]
        name = max((name for name in counts if placed[name] < counts[name]), key=lambda name: (lag(name), counts[name]))
        placed[name] += 1
        order.append(name)
    return order


def centroid_order(counts):
    """Column labels, mirrored about the middle, so that every label's centroid lies within a column of
    the array's centre. An odd count leaves one column of its label in the middle."""
    for name, count in counts.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise LayoutError(f"{name} needs a whole number of columns from 1, got {count!r}")
    half = interleave({name: count // 2 for name, count in counts.items() if count // 2})
    middle = [name for name, count in counts.items() if count % 2]
    # the outer columns take the commonest label
    half = half[::-1]
    return half + middle + half[::-1]


# islands from the description

def single(column):
    """Gate nets, strip nets, contacted strips, finger width and length of one device or a series column."""
    first = column[0]
    if len(column) == 1:
        fingers = first.ng
        nets = [first.pins["s"] if index % 2 == 0 else first.pins["d"] for index in range(fingers + 1)]
        return [first.pins["g"]] * fingers, nets, set(range(fingers + 1)), first.w / fingers, first.l
    nets = [first.pins["s"]] + [unit.pins["d"] for unit in column]
    return [first.pins["g"]] * len(column), nets, {0, len(column)}, first.w, first.l


def interdigitated(first, second):
    """Two devices on one island, drain strips first and alternating between them, sharing their sources.

    The outer drain strips hold one gate each and the inner ones two, so each device gets its finger
    count whether that is odd or even.
    """
    if (first.kind, first.w, first.l, first.ng, first.pins["s"]) != \
            (second.kind, second.w, second.l, second.ng, second.pins["s"]):
        raise LayoutError(f"{first.name} and {second.name} differ in size or source, so they are not one pair")
    fingers = first.ng
    owners = [first if index % 2 == 0 else second for index in range(fingers + 1)]
    nets = []
    for index in range(2 * fingers + 1):
        nets.append(owners[index // 2].pins["d"] if index % 2 == 0 else first.pins["s"])
    gates = [owners[(index + 1) // 2].pins["g"] for index in range(2 * fingers)]
    for device in (first, second):
        if gates.count(device.pins["g"]) != fingers:
            raise LayoutError(f"the interdigitated island gives {device.name} {gates.count(device.pins['g'])} "
                              f"fingers, not {fingers}")
    return gates, nets, set(range(2 * fingers + 1)), first.w / fingers, first.l


def with_dummies(gates, nets, contacted):
    """A dummy gate at each end, its outer strip on the net of the strip inside it."""
    shifted = {index + 1 for index in contacted} | {0, len(nets) + 1}
    return [None] + gates + [None], [nets[0]] + nets + [nets[-1]], shifted


def island_specs(cell, spec, used):
    """The islands of one entry of GROUPS, as (name, kind, gates, nets, contacted, width, length)."""
    if len(spec) == 2:
        first, second = (description.columns(cell, name) for name in spec)
        if len(first) != 1 or len(first[0]) != 1 or len(second) != 1 or len(second[0]) != 1:
            raise LayoutError(f"{spec[0]} and {spec[1]} must each be one device to be interdigitated")
        used.update(spec)
        return [(spec[0], first[0][0].kind, *interdigitated(first[0][0], second[0][0]))]
    name, = spec
    if name.endswith("*"):
        prefix = name[:-1]
        names = sorted(device.name for device in cell.devices
                       if device.name.startswith(prefix) and device.name[len(prefix):].isdigit())
        if not names:
            raise LayoutError(f"{cell.name}: the description has no device {prefix}1")
    else:
        names = [name]
    found = []
    for each in names:
        for column in description.columns(cell, each):
            used.update(device.name for device in column)
            found.append((column_name(column), column[0].kind, *single(column)))
    return found


# dummies of the description

def dummy(cell, name, kind, width, length, net, rail, used):
    """Check the description's dummy called name: off on the rail, both strips on net. A dummy whose
    strips sit on the rail as well is left out of the description, since LVS drops it."""
    found = {device.name: device for device in cell.devices}.get(name)
    if net == rail:
        if found is not None:
            raise LayoutError(f"{cell.name}: {name} has every terminal on {rail}, so the description should leave "
                              f"it out")
        return
    if found is None:
        raise LayoutError(f"{cell.name}: the description has no dummy {name}, which the layout draws with its "
                          f"strips on {net}")
    wanted = (kind, snap(width), length, 1, {"d": net, "g": rail, "s": net, "b": rail})
    have = (found.kind, snap(found.w), found.l, found.ng, found.pins)
    if have != wanted:
        raise LayoutError(f"{cell.name}: dummy {name} is {have}, the layout draws {wanted}")
    used.add(name)


def column_name(column):
    first = column[0].name
    return first if len(column) == 1 else first.rsplit("_", 1)[0]


# the array

def array_columns(cell):
    groups = {name: description.columns(cell, name) for name in ARRAY}
    first = groups[ARRAY[0]][0][0]
    units = len(groups[ARRAY[0]][0])
    for name, found in groups.items():
        for column in found:
            for unit in column:
                if (unit.kind, unit.w, unit.l, unit.ng) != (first.kind, first.w, first.l, first.ng):
                    raise LayoutError(f"{unit.name} is not a unit of {first.name}'s size, so it has no place in "
                                      f"the array")
            if len(column) != units:
                raise LayoutError(f"{name} has a column of {len(column)} units against {units} in "
                                  f"{ARRAY[0]}, so the array would not be square")
            if column[0].pins["s"] != column[-1].pins["b"]:
                raise LayoutError(f"{column[0].name} has its source off its bulk, which the array does not draw")
    if first.ng != 1:
        raise LayoutError(f"the array draws units of one finger, {first.name} has {first.ng}")
    return groups, first, units


def tap(cell, x1, y1, x2, y2):
    """An ntap stripe: Activ outside pSD, its contacts and Metal1."""
    box(cell, ACTIV, x1, y1, x2, y2)
    contacts(cell, x1, y1, x2, y2, enclosure=RULES["Cnt.c"])
    return box(cell, METAL1, x1, y1, x2, y2)


def draw_array(layout, name, cell, used):
    """The columns of the array in pairs, each pair on its own gate bars between ntap stripes, so that no
    P+ lies farther than LU.a from a tie."""
    groups, unit, units = array_columns(cell)
    for found in groups.values():
        used.update(device.name for column in found for device in column)
    for label in DUMMY_COLUMNS:
        column = [device for device in cell.devices if device.name.startswith(label + "_")]
        names = sorted(device.name for device in column)
        if names != sorted(f"{label}_{index}" for index in range(1, units + 1)):
            raise LayoutError(f"{cell.name}: the dummy column {label} should hold {units} units, the description "
                              f"has {', '.join(names) or 'none'}")
        for device in column:
            wanted = {"d": unit.pins["s"], "g": unit.pins["g"], "s": unit.pins["s"], "b": unit.pins["b"]}
            if (device.kind, device.w, device.l, device.ng, device.pins) != (unit.kind, unit.w, unit.l, 1, wanted):
                raise LayoutError(f"{cell.name}: {device.name} is not a unit of {unit.name}'s size on the rail")
        used.update(names)
    part = layout.create_cell(f"{name}_array")
    counts = {label: len(found) for label, found in groups.items()}
    order = [None] + centroid_order(counts) + [None]
    remaining = {label: list(found) for label, found in groups.items()}
    gate = unit.pins["g"]
    rail = unit.pins["s"]
    gates = units + 2
    last = gates

    stacks, exits, drops, taps = [], [], [], []
    y = 0.0
    for first in range(0, len(order), STACKS_PER_TAP):
        chunk = []
        for offset, label in enumerate(order[first:first + STACKS_PER_TAP]):
            bottom = snap(y + offset * (unit.w + STACK_GAP))
            if label is None:
                contacted = set(range(gates + 1))
                drain = rail
            else:
                column = remaining[label].pop(0)
                contacted = {0, 1, last - 1, last}
                drain = column[-1].pins["d"]
                dummy(cell, f"{column_name(column)}_D", unit.kind, unit.w, unit.l, drain, rail, used)
            columns = strip_columns(part, 0.0, bottom, unit.w, unit.l, gates, contacted)
            stack = Stack(label, drain, columns.active,
                          [db.DBox(left, bottom, snap(left + unit.l), columns.active.top) for left in columns.gate_left],
                          columns)
            chunk.append(stack)
            metals = columns.strip_metal
            middle = snap((columns.active.bottom + columns.active.top) / 2)
            if label is None:
                present = [metal for metal in metals if metal is not None]
                box(part, METAL1, present[0].left, columns.metal_bottom, present[-1].right, columns.metal_top)
            else:
                # the outer strip on the source side joins the source over the dummy gate
                box(part, METAL1, metals[0].left, middle - WIRE / 2, metals[1].right, middle + WIRE / 2)
                for index in (last - 1, last):
                    via(part, 1, metals[index].left, middle - WIRE / 2, metals[index].right, middle + WIRE / 2)
                exits.append(Exit(drain, metals[last - 1].left, middle))
        stacks.extend(chunk)

        # gate bars of the pair: the units on the gate, strapped above, the end dummies on the rail below
        low, high = chunk[0], chunk[-1]
        above = pad_rows(high.active.bottom, high.active.top, high.columns.metal_bottom, high.columns.metal_top)
        below = pad_rows(low.active.bottom, low.active.top, low.columns.metal_bottom, low.columns.metal_top)
        bars = low.gates
        poly = []
        for index, bar in enumerate(bars):
            if index in (0, last - 1):
                poly.append(box(part, GATPOLY, bar.left, below["bottom"][1], bar.right, high.active.top + RULES["Gat.c"]))
            else:
                poly.append(box(part, GATPOLY, bar.left, low.active.bottom - RULES["Gat.c"], bar.right, above["top"][0]))
        shape, strap = contacted_pad(part, bars[1].left, bars[last - 2].right, above["top"])
        poly.append(shape)
        centre = snap((strap.top + strap.bottom) / 2)
        via(part, 1, strap.right - WIRE - 0.1, centre - WIRE / 2, strap.right - 0.1, centre + WIRE / 2)
        exits.append(Exit(gate, strap.right - WIRE - 0.1, centre))
        for index in (0, last - 1):
            shape, metal = contacted_pad(part, bars[index].left, bars[index].right, below["bottom"])
            poly.append(shape)
            drops.append(metal)

        # implant of the pair
        active = db.DBox(0, low.active.bottom, high.active.right, high.active.top)
        implant = active.enlarged(RULES["pSD.c"], RULES["pSD.i"])
        for shape in poly:
            implant = implant + shape
        box(part, PSD, implant.left, implant.bottom, implant.right, implant.top)

        # a tie stripe above every pair but the last, which the ring ties
        if first + STACKS_PER_TAP < len(order):
            tap_bottom = snap_up(max(implant.top + RULES["pSD.d"], strap.top + RULES["M1.e"]))
            tap_top = snap(tap_bottom + TAP_WIDTH)
            taps.append(tap(part, -RULES["Act.b"] - RULES["pSD.c"], tap_bottom,
                            high.active.right + RULES["pSD.c"] + RULES["Act.b"], tap_top))
            gap_below = snap(below["bottom"][1] - below["bottom"][0] + (low.active.bottom - below["bottom"][1]))
            y = snap_up(tap_top + RULES["pSD.d"] + RULES["pSD.i"] + gap_below)

    bottom, top = stacks[0], stacks[-1]
    area = db.DBox(0, bottom.active.bottom, top.active.right, top.active.top)
    well = area.enlarged(RULES["NW.c"], RULES["NW.c"])
    box(part, NWELL, well.left, well.bottom, well.right, well.top)

    opening = ring_opening(part)
    outer = ring(part, "ntap", opening.left, opening.bottom, opening.right, opening.top, width=RING_WIDTH)

    # the rail runs up the outer strip through every pair and tie stripe, and each dummy pad drops to the
    # stripe or ring below it
    strip = bottom.columns.strip_metal[0]
    box(part, METAL1, strip.left, opening.bottom, strip.right, opening.top)
    floors = [opening.bottom] + [each.top for each in taps]
    for pad in drops:
        floor = max(level for level in floors if level <= pad.bottom + 1e-9)
        box(part, METAL1, pad.left, floor, pad.right, pad.top)
        if pad.left - strip.right < RULES["M1.b"]:
            box(part, METAL1, strip.left, floor, pad.right, pad.top)

    middle = snap((bottom.active.bottom + bottom.active.top) / 2)
    via(part, 1, opening.right, middle - WIRE / 2, outer[2], middle + WIRE / 2)
    exits.append(Exit(rail, opening.right, middle))
    return Placed("array", part, outer, exits=exits, stacks=stacks)


# groups of islands

def pieces(gates, nets, contacted, length):
    """An island as drawn: whole, or cut between its runs of gates where its gates are too short to carry
    the stub of every strap above them, so that each piece's strap can reach past its right end."""
    real = [(net, indices) for net, indices in runs(gates)]
    if len(real) < 2 or length >= STUB_OVER_GATE:
        return [(gates, nets, contacted)]
    cuts = [indices[0] for _, indices in real[1:]]
    found = []
    for start, end in zip([0] + cuts, cuts + [len(gates)]):
        found.append((gates[start:end], nets[start:end + 1],
                      {index - start for index in contacted if start <= index <= end}))
    for _, piece_nets, piece_contacted in found:
        if {0, len(piece_nets) - 1} - piece_contacted:
            raise LayoutError("an island cut between its runs needs contacts at every cut")
    return found


def draw_piece(part, model, width, length, gates, nets, contacted, x, islands, terminals, drops):
    """Draw one island at x with its Via1 terminals and return where the next one may start."""
    drawn = island(part, model, width, length, gates, nets, contacted, x=x, y=0.0)
    islands.append(drawn)
    for metal, net in zip(drawn.strip_metal, drawn.nets):
        if metal is not None:
            terminals.append(Terminal(net, snap((metal.left + metal.right) / 2),
                                      snap(metal.top - RULES["V1.c1"] - RULES["V1.a"] / 2)))
    extension = snap(drawn.active.right + EXTENSION)
    extended = False
    for strap in drawn.straps:
        try:
            where = stub_x(strap)
        except LayoutError:
            if extended or strap is not drawn.straps[-1]:
                raise
            where = extension
            extended = True
            box(part, METAL1, strap.metal.right - 0.01, strap.metal.bottom, where + WIRE / 2, strap.metal.top)
        terminals.append(Terminal(strap.net, where, snap((strap.metal.bottom + strap.metal.top) / 2)))
    drops.extend(drawn.dummy_pads)
    return snap(drawn.active.right + ISLAND_GAP + (EXTENSION if extended else 0.0))


def antenna_places(cell, kind, rail, planned, used):
    """Diodes of the description that this group draws, by the index of the piece they follow: each
    beside the last piece with a gate on its net, a dantenna in a ptap ring and a dpantenna in an ntap
    ring, with its other terminal on the ring's rail."""
    places = {}
    for device in cell.devices:
        if device.kind not in DIODE_RINGS or device.name in used:
            continue
        ring_kind, terminal, gate_terminal = DIODE_RINGS[device.kind]
        net = device.pins[gate_terminal]
        gated = [index for index, piece in enumerate(planned) if net in piece[3]]
        if ring_kind != kind or not gated:
            continue
        if device.pins[terminal] != rail:
            raise LayoutError(f"{cell.name}: {device.name} has its {terminal} on {device.pins[terminal]}, the "
                              f"{kind} ring around it is on {rail}")
        places.setdefault(gated[-1], []).append(device)
        used.add(device.name)
    return places


def draw_antenna(part, device, beside, x):
    """Draw a diode at x, level with the strap of its net on the island beside it, and join the two on
    Metal1. Return where the next island may start."""
    net = device.pins[DIODE_RINGS[device.kind][2]]
    strap = beside.straps[-1]
    if strap.net != net:
        raise LayoutError(f"{device.name} needs the strap of {net} at the right end of its island, which ends "
                          f"with the strap of {strap.net}")
    middle = (strap.metal.bottom + strap.metal.top) / 2
    drawn = diode(part, device.kind, device.w, device.l, x=x, y=snap(middle - device.l / 2))
    box(part, METAL1, strap.metal.right - 0.01, strap.metal.bottom, drawn.metal.left + 0.01, strap.metal.top)
    return snap(drawn.active.right + ISLAND_GAP)


def draw_group(layout, name, cell, group, used):
    """One entry of GROUPS in its ring. A fifth field names the ring's net where it is not the kind's rail."""
    title, kind, dummies, specs = group[:4]
    part = layout.create_cell(f"{name}_{title}")
    rail = group[4] if len(group) > 4 else RAILS[kind]
    islands, terminals, drops = [], [], []
    planned = []
    for spec in specs:
        for label, model, gates, nets, contacted, width, length in island_specs(cell, spec, used):
            if MODELS[model] != ("sg13_lv_pmos" if kind == "ntap" else "sg13_lv_nmos"):
                raise LayoutError(f"{spec[0]} is an {model} and cannot sit in the {kind} ring of {title}")
            if dummies:
                gates, nets, contacted = with_dummies(gates, nets, contacted)
                for side, net in (("L", nets[0]), ("R", nets[-1])):
                    dummy(cell, f"{label}_D{side}", model, width, length, net, rail, used)
            if abs(snap(width) - width) > 1e-9:
                raise LayoutError(f"{spec[0]}: finger width {width:.6g} um is off the 5 nm grid")
            for piece in pieces(gates, nets, contacted, length):
                planned.append((MODELS[model], snap(width), length, *piece))

    places = antenna_places(cell, kind, rail, planned, used)
    x = 0.0
    for index, piece in enumerate(planned):
        x = draw_piece(part, *piece, x, islands, terminals, drops)
        for device in places.get(index, []):
            x = draw_antenna(part, device, islands[-1], x)

    opening = ring_opening(part)
    outer = ring(part, kind, opening.left, opening.bottom, opening.right, opening.top, width=RING_WIDTH)
    for pad in drops:
        centre = (pad.left + pad.right) / 2
        box(part, METAL1, snap(centre - WIRE / 2), opening.bottom, snap(centre + WIRE / 2), pad.top)
    terminals.append(Terminal(rail, snap(outer[0] + RING_WIDTH / 2), snap(opening.top + RING_WIDTH / 2)))

    for terminal in terminals:
        via(part, 1, terminal.x - WIRE / 2, terminal.y - WIRE / 2, terminal.x + WIRE / 2, terminal.y + WIRE / 2)
    ordered = sorted(terminals, key=lambda each: each.x)
    for left, right in zip(ordered, ordered[1:]):
        if right.x - left.x < STUB_SPACE - 1e-9:
            raise LayoutError(f"{title}: the stubs of {left.net} and {right.net} are {right.x - left.x:.3f} um "
                              f"apart, under {STUB_SPACE} um")
    return Placed(title, part, outer, terminals=terminals, islands=islands)


# wiring

def via(cell, bottom, x1, y1, x2, y2):
    """One via from Metal(bottom) up a level, with its landing on both metals."""
    metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
    vias = [VIA1, VIA2, VIA3, VIA4]
    box(cell, metals[bottom - 1], x1, y1, x2, y2)
    box(cell, metals[bottom], x1, y1, x2, y2)
    count = cut_row(cell, vias[bottom - 1], x1, y1, x2, y2, RULES["Vn.a"], RULES["Vn.b1"], RULES["Vn.c1"])
    if count == 0:
        raise LayoutError(f"no via fits in {x2 - x1:.3f} x {y2 - y1:.3f} um")


def plate_via(cell, bottom, x, y):
    """A via at (x, y) whose landings are long enough along y for the metal area rule."""
    via(cell, bottom, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
    for level in (bottom, bottom + 1):
        metal = [METAL1, METAL2, METAL3, METAL4, METAL5][level - 1]
        box(cell, metal, x - WIRE / 2, y - PLATE / 2, x + WIRE / 2, y + PLATE / 2)


def shift(placed, dy, dx=0.0):
    placed.cell.transform(db.DTrans(db.DVector(dx, dy)))
    placed.ring = (placed.ring[0] + dx, placed.ring[1] + dy, placed.ring[2] + dx, placed.ring[3] + dy)
    for each in placed.terminals + placed.exits:
        each.x = snap(each.x + dx)
        each.y = snap(each.y + dy)
    for stack in placed.stacks:
        stack.active = stack.active.moved(dx, dy)
        stack.gates = [gate.moved(dx, dy) for gate in stack.gates]
    for drawn in placed.islands:
        drawn.active = drawn.active.moved(dx, dy)
        drawn.gates = [gate.moved(dx, dy) for gate in drawn.gates]


def draw(layout, source):
    """Draw the source cell from its description (a pacro.ramp.circuit.Cell) and return it."""
    for port in PORTS:
        if port not in source.ports:
            raise LayoutError(f"{source.name} has no port {port}")
    top = layout.create_cell(source.name)

    used = set()
    placed = [draw_array(layout, source.name, source, used)]
    parts = [draw_group(layout, source.name, source, group, used) for group in GROUPS]
    loud = switching(source)
    channels, _ = stack(parts, snap_up(placed[0].ring[3] + GROUP_SPACE), loud, placed[0].ring[2])
    placed += parts

    # The compensation cap sits over the array, which is wired on Metal1 and Metal2 alone, so it costs no
    # area. Its bottom plate on vss shields the array from the plate above.
    caps = [device for device in source.devices if device.kind == "cmim"]
    used.update(device.name for device in caps)
    left = [device.name for device in source.devices if device.name not in used]
    if left:
        raise LayoutError(f"{source.name}: the layout has no place for {', '.join(sorted(left))}")
    cap_plates = []
    level = placed[0].ring[1]
    for device in caps:
        plates = cmim(top, device.w, device.l, x=RULES["MIM.c"], y=snap_up(level + RULES["MIM.c"]))
        cap_plates.append((device, plates))
        level = snap_up(plates.metal5[3] + GROUP_SPACE)

    # spines right of everything
    right = max(part.ring[2] for part in placed)
    for _, plates in cap_plates:
        right = max(right, plates.metal5[2])
    nets = set()
    for device, _ in cap_plates:
        nets |= set(device.pins.values())
    spines = spine_places(placed, SPINE_PORTS, nets, loud, right)
    reach = route(top, placed, channels, spines)

    # cap plates: Metal5 straight to its spine, the top plate on TopMetal1 over to a via stack on its spine
    for device, plates in cap_plates:
        bottom_net, top_net = device.pins["minus"], device.pins["plus"]
        x1, y1, x2, y2 = plates.metal5
        band = (x2 - 0.01, y1, spines[bottom_net] + 1.0, snap(y1 + 2.0))
        box(top, METAL5, *band)
        cut_row(top, VIA4, spines[bottom_net] - WIRE / 2, band[1], spines[bottom_net] + WIRE / 2, band[3],
                RULES["Vn.a"], RULES["Vn.b1"], RULES["Vn.c1"])
        reach[bottom_net] += [band[1] + WIRE, band[3] - WIRE]
        mx1, my1, mx2, my2 = plates.topmetal1
        height = RULES["TM1.a"] + 0.4
        band = (mx2 - 0.01, snap(my2 - height), spines[top_net] + 1.5, my2)
        box(top, TOPMETAL1, *band)
        landing = (spines[top_net] - 0.8, band[1], spines[top_net] + 0.8, band[3])
        box(top, METAL5, *landing)
        cut_row(top, TOPVIA1, *landing, RULES["TV1.a"], RULES["TV1.b"], RULES["TV1.d"])
        cut_row(top, VIA4, spines[top_net] - WIRE / 2, landing[1], spines[top_net] + WIRE / 2, landing[3],
                RULES["Vn.a"], RULES["Vn.b1"], RULES["Vn.c1"])
        reach[top_net] += [landing[1] + WIRE, landing[3] - WIRE]

    draw_spines(top, source.name, spines, reach, PORTS, min(part.ring[1] for part in placed))
    for part in placed:
        top.insert(db.DCellInstArray(part.cell.cell_index(), db.DTrans()))
    top.flatten(-1, True)
    return top, placed


def switching(cell, start=("rst",)):
    """Nets that swing rail to rail at the edges of rst: rst itself, and the drains of every device that one
    of them gates, leaving out the supplies and the other ports."""
    found = set(start)
    grown = True
    while grown:
        grown = False
        for device in cell.devices:
            drain = device.pins.get("d")
            if device.pins.get("g") in found and drain not in found and drain not in cell.ports \
                    and drain not in RAILS.values():
                found.add(drain)
                grown = True
    return found


def lanes(nets, loud):
    """Quiet nets, then empty lanes, then the nets that switch with an empty lane between each two, each group
    in name order; None marks a lane left empty so that the switching nets couple less into the quiet ones
    and into each other."""
    quiet = sorted(net for net in nets if net not in loud)
    found = list(quiet)
    for net in sorted(net for net in nets if net in loud):
        if found:
            found += [None] * (SHIELD_LANES if len(found) == len(quiet) else 1)
        found.append(net)
    return found


def stack(parts, level, loud=(), right=None):
    """Shift the parts up one above the other from level, each with a channel of Metal3 tracks over it
    for the nets of its terminals, and their right edges to right (by default the rightmost part's), so that
    the tracks to the spines stay short. Returns the tracks of each part by net, and the next free level."""
    channels = {}
    if right is None:
        right = max(part.ring[2] for part in parts)
    right = max([right] + [part.ring[2] for part in parts])
    for part in parts:
        shift(part, snap(level - part.ring[1]), snap(right - part.ring[2]))
        nets = lanes({terminal.net for terminal in part.terminals}, set(loud))
        base = snap(part.ring[3] + CHANNEL_MARGIN)
        channels[part.name] = {net: snap(base + (index + 0.5) * TRACK_PITCH) for index, net in enumerate(nets)
                               if net is not None}
        level = snap_up(base + len(nets) * TRACK_PITCH + GROUP_SPACE)
    return channels, level


def spine_places(placed, ports, nets=(), loud=(), right=None):
    """The x of every net's Metal4 spine, 2 um right of right (by default the rightmost part): the ports
    in their order, then the other nets of the parts' terminals and exits and of nets in lanes."""
    if right is None:
        right = max(part.ring[2] for part in placed)
    found = set(nets)
    for part in placed:
        found |= {each.net for each in part.terminals + part.exits}
    order = list(ports) + lanes(found - set(ports), set(loud))
    first = snap_up(right + 2.0)
    return {net: snap(first + index * SPINE_PITCH) for index, net in enumerate(order) if net is not None}


def route(top, placed, channels, spines):
    """Exits on Metal2 and terminals through their channel's tracks to the spines; returns where each
    net's spine must reach."""
    reach = {net: [] for net in spines}
    for part in placed:
        for exit_ in part.exits:
            x = spines[exit_.net]
            box(top, METAL2, exit_.x, exit_.y - WIRE / 2, x + WIRE / 2, exit_.y + WIRE / 2)
            plate_via(top, 2, x, exit_.y)
            plate_via(top, 3, x, exit_.y)
            reach[exit_.net].append(exit_.y)
        tracks = channels.get(part.name, {})
        for terminal in part.terminals:
            y = tracks[terminal.net]
            box(top, METAL2, terminal.x - WIRE / 2, terminal.y - WIRE / 2, terminal.x + WIRE / 2, y + WIRE / 2)
            via(top, 2, terminal.x - WIRE / 2, y - WIRE / 2, terminal.x + WIRE / 2, y + WIRE / 2)
        for net, y in tracks.items():
            start = min(terminal.x for terminal in part.terminals if terminal.net == net)
            x = spines[net]
            box(top, METAL3, start - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
            via(top, 3, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
            reach[net].append(y)
    return reach


def draw_spines(top, title, spines, reach, ports, floor):
    """The Metal4 spines, each port's run down to the floor and labelled there."""
    for net, x in spines.items():
        if not reach[net]:
            raise LayoutError(f"{title}: net {net} reaches no device")
        low, high = min(reach[net]) - WIRE, max(reach[net]) + WIRE
        if net in ports:
            low = min(low, floor)
            high = max(high, floor + PIN_LENGTH)
        box(top, METAL4, x - WIRE / 2, low, x + WIRE / 2, high)
    for net in ports:
        x = spines[net]
        pin(top, net, "Metal4", x - WIRE / 2, floor, x + WIRE / 2, floor + PIN_LENGTH)


def draw_from(layout, path, name, rings=None):
    """Draw the source cell called name from the description at path."""
    cell, placed = draw(layout, description.load(path, name))
    if rings is not None:
        rings += [dict(name=part.name, outer=[snap(value) for value in part.ring], width=RING_WIDTH)
                  for part in placed]
    return cell
