"""The reset T-switch of a ramp design and the follower that drives its middle node, together in one ptap ring.

The switch cell sits at the bottom and the follower's groups above it, each with a routing channel over
it, wired to Metal4 spines on the right as in the charging source.
"""

import klayout.db as db

from pacro.layout.draw import LayoutError, pins, snap, snap_up
from pacro.layout.layers import NWELL, RULES
from pacro.layout.mos import ring_opening
from pacro.layout.ring import declared, moved, ring
from pacro.layout.source import (GROUP_SPACE, RING_WIDTH, WIRE, Exit, Placed, Terminal, draw_group, draw_spines,
                                 plate_via, route, spine_places, stack, via)

PORTS = ("vdd", "vss", "iref", "rst", "vstart", "ramp")
SWITCH_PORTS = ("ramp", "mid", "vstart", "rst", "vss")

# bottom up, as in the source's GROUPS; the pair's well is tied to its common source
FOLLOWER = (
    ("follower_load", "ptap", False, (("MFLA",), ("MFLB",), ("MFS",), ("MFH",), ("MFIN",))),
    ("follower_bias", "ntap", False, (("MFT",), ("MFE",), ("MFIP",))),
    ("follower_pair", "ntap", False, (("MFA", "MFB"),), "fcs"),
)

# from the parts to the outer ring, from the last spine to it, and from the ring to the port pins below it
RING_SPACE = 1.0
RING_MARGIN = 2.0
PIN_DROP = 2.0


def switch_part(layout, name, switch):
    """The switch cell as a part of the stack: a Metal2 stub up from each of its nets but vss, which
    leaves on Metal2 from its ring to the spine."""
    found = pins(switch)
    missing = set(SWITCH_PORTS) - set(found)
    if missing:
        raise LayoutError(f"{switch.name} has no pin {', '.join(sorted(missing))}")
    part = layout.create_cell(f"{name}_switch")
    part.insert(db.DCellInstArray(switch.cell_index(), db.DTrans()))
    terminals = []
    for net in ("ramp", "vstart"):
        metal, shape = found[net]
        if metal != "Metal2":
            raise LayoutError(f"{switch.name}: {net} is on {metal}, not Metal2")
        terminals.append(Terminal(net, snap(shape.center().x), snap(shape.top - WIRE / 2)))

    # mid from the left end of its bus, rst from the middle of its strap, each through a Via1
    _, bus = found["mid"]
    _, strap = found["rst"]
    for net, x, y in (("mid", bus.left + WIRE / 2, bus.center().y), ("rst", strap.center().x, strap.center().y)):
        x, y = snap(x), snap(y)
        via(part, 1, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
        terminals.append(Terminal(net, x, y))
    ordered = sorted(terminals, key=lambda each: each.x)
    for left, right in zip(ordered, ordered[1:]):
        if right.x - left.x < WIRE + RULES["M2.b"] - 1e-9:
            raise LayoutError(f"{switch.name}: the stubs of {left.net} and {right.net} are too close")

    # vss from the ring's right side
    outer = switch.dbbox()
    x = snap(outer.right - RING_WIDTH / 2)
    y = snap(outer.center().y)
    via(part, 1, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
    exits = [Exit("vss", x, y)]
    return Placed("switch", part, (outer.left, outer.bottom, outer.right, outer.top), terminals=terminals, exits=exits)


def draw(layout, ramp, switch, name, switch_rings=()):
    """Draw the reset block of the ramp cell's description (its follower devices) around the switch cell.
    Returns the cell and the guard rings it names, those of switch_rings included, in its own coordinates."""
    for port in PORTS:
        if port not in ramp.ports:
            raise LayoutError(f"{ramp.name} has no port {port}")
    top = layout.create_cell(name)
    used = set()
    placed = [switch_part(layout, name, switch)]
    placed += [draw_group(layout, name, ramp, group, used) for group in FOLLOWER]
    channels, _ = stack(placed, 0.0)
    left = [device.name for device in ramp.devices if device.kind != "cmim" and device.name not in used]
    if left:
        raise LayoutError(f"{ramp.name}: the reset block has no place for {', '.join(sorted(left))}")

    spines = spine_places(placed, PORTS)
    reach = route(top, placed, channels, spines)
    for part in placed:
        top.insert(db.DCellInstArray(part.cell.cell_index(), db.DTrans()))
    top.flatten(1, True)

    # The outer ring clears every well by a group space and passes right of the spines.
    opening = ring_opening(top).enlarged(RING_SPACE, RING_SPACE)
    wells = db.Region(top.begin_shapes_rec(layout.layer(*NWELL))).bbox().to_dtype(layout.dbu)
    opening = opening + wells.enlarged(GROUP_SPACE, GROUP_SPACE)
    opening = db.DBox(snap(opening.left), snap(opening.bottom),
                      snap_up(max(opening.right, max(spines.values()) + RING_MARGIN)), snap_up(opening.top))
    named = [declared("reset", opening, RING_WIDTH)]
    outer = ring(top, "ptap", opening.left, opening.bottom, opening.right, opening.top, width=RING_WIDTH)

    # The ports leave under the ring, and vss takes the ring where its spine crosses it.
    floor = snap(outer[1] - PIN_DROP - 2.0)
    reach["vss"].append(outer[1] + WIRE)
    x, y = spines["vss"], snap((outer[1] + opening.bottom) / 2)
    for level in (1, 2, 3):
        plate_via(top, level, x, y)
    draw_spines(top, name, spines, reach, PORTS, floor)

    # rings named in the parts, here and in the switch cell where the stack moved it
    for part in placed[1:]:
        named.append(dict(name=part.name, outer=[snap(value) for value in part.ring], width=RING_WIDTH))
    where, = [instance.dcplx_trans.disp for instance in top.each_inst()
              if instance.cell_index == switch.cell_index()]
    named += [moved(each, where.x, where.y) for each in switch_rings]
    return top, named
