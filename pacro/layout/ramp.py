"""The whole ramp generator: the charging source and the reset block side by side, the cap bank over them."""

from dataclasses import dataclass

import klayout.db as db

from pacro.layout import description, reset, source, tswitch
from pacro.layout.cmim import cmim
from pacro.layout.draw import LayoutError, box, cut_row, pin, pins, region, snap, snap_down
from pacro.layout.layers import METAL3, METAL4, METAL5, RULES, TOPMETAL1, TOPVIA1, VIA4
from pacro.layout.ring import moved
from pacro.layout.source import PIN_LENGTH, TRACK_PITCH, WIRE, via

PORTS = ("vdd", "vss", "iref", "vstart", "rst", "ramp")
# the source's pins by the net of the ramp cell they carry
SOURCE_NETS = {"vdd": "vdd", "vss": "vss", "iref": "iref", "rst": "rst", "out": "ramp"}

# between the top plates of two units; the bottom plates then keep 2 um apart
UNIT_GAP = 3.2
STRAP = 10.0
# from the source's plates to a unit of the bank, and from a slot's edge to the reset block
KEEP_OUT = 2.0
SLOT_MARGIN = 1.0
# from the lowest pin of the cells to the first track below them
TRACK_DROP = 2.0
LANDING = 2.0


@dataclass
class Bank:
    pitch: float
    columns: int
    rows: int
    units: list          # (column, row) of every unit
    reset: tuple         # (column, row) of the slot that holds the reset block


def plan_for(columns, count, side, source_box, keep_out):
    """Slots of count units of the given side in the given number of columns over the source, whose lower
    left MIM corner is at the source's origin, or None where no slot of the bottom row clears the source.
    Slots that touch keep_out (the source's own plates) stay empty, as does the first slot of the bottom
    row clear of the source, which takes the reset block."""
    pitch = snap(side + UNIT_GAP)
    reset_slot = None
    for column in range(columns):
        if column * pitch - RULES["MIM.c"] > source_box.right + KEEP_OUT:
            reset_slot = (column, 0)
            break
    if reset_slot is None:
        return None
    units = []
    row = 0
    while len(units) < count:
        if row > count + len(keep_out) + 1:
            return None
        for column in sorted(range(columns), key=lambda each: abs(each - reset_slot[0])):
            if (column, row) == reset_slot or len(units) == count:
                continue
            plate = db.DBox(column * pitch, row * pitch, column * pitch + side, row * pitch + side)
            plate = plate.enlarged(RULES["MIM.c"] + KEEP_OUT, RULES["MIM.c"] + KEEP_OUT)
            if not any(plate.overlaps(each) for each in keep_out):
                units.append((column, row))
        row += 1
    column = reset_slot[0]
    if not {(column, 1), (column + 1, 0), (column - 1, 0)} & set(units):
        return None
    return Bank(pitch, columns, row, units, reset_slot)


def extent(plan, source_box):
    """Width and height of the bank's slots and the source together."""
    width = max(plan.columns * plan.pitch, source_box.right) - min(0.0, source_box.left)
    height = max(plan.rows * plan.pitch, source_box.top) - min(0.0, source_box.bottom)
    return width, height


def bank_plan(count, side, source_box, keep_out):
    """The plan of plan_for whose column count gives the smallest bounding box, the squarer one on a tie."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise LayoutError(f"a bank needs a whole number of units from 1, got {count!r}")
    best = None
    beside = int(max(source_box.right, 0.0) // snap(side + UNIT_GAP)) + 2
    for columns in range(1, beside + count + 2):
        plan = plan_for(columns, count, side, source_box, keep_out)
        if plan is None:
            continue
        width, height = extent(plan, source_box)
        score = (width * height, abs(width - height))
        if best is None or score < best[0]:
            best = (score, plan)
    if best is None:
        raise LayoutError("no column count leaves a slot of the bank beside the source")
    return best[1]


def spine_of(cell, pin_box):
    """The Metal4 shape of a cell that holds a pin, as a DBox."""
    layout = cell.layout()
    for polygon in region(cell, METAL4).each():
        found = polygon.bbox().to_dtype(layout.dbu)
        if found.contains(pin_box.center()):
            return found
    raise LayoutError(f"{cell.name}: no Metal4 under the pin at {pin_box}")


def draw(layout, description_path, name, switch_width, switch_fingers, side, units, rings=None):
    """Draw the ramp cell called name and return it, naming its guard rings into rings."""
    ramp = description.load(description_path, name)
    for port in PORTS:
        if port not in ramp.ports:
            raise LayoutError(f"{name} has no port {port}")
    caps = [device for device in ramp.devices if device.kind == "cmim"]
    if len(caps) != units or any((device.w, device.l) != (side, side) for device in caps):
        raise LayoutError(f"{name}: the description holds {len(caps)} bank units, the sizing {units} of {side} um")
    if any(device.pins != {"plus": "ramp", "minus": "vss"} for device in caps):
        raise LayoutError(f"{name}: a bank unit is not between the ramp and vss")

    source_rings, switch_rings = [], []
    source_cell = source.draw_from(layout, description_path, f"{name}_source", rings=source_rings)
    switch_cell = tswitch.draw(layout, width=switch_width, fingers=switch_fingers, rings=switch_rings,
                               name=f"{name}_tswitch")
    reset_cell, reset_rings = reset.draw(layout, ramp, switch_cell, f"{name}_reset", switch_rings)
    top = layout.create_cell(name)

    # bank plan around the source's own plates
    dbu = layout.dbu
    source_box = source_cell.dbbox()
    keep_out = []
    for layer in (METAL5, TOPMETAL1):
        for polygon in region(source_cell, layer).each():
            keep_out.append(polygon.bbox().to_dtype(dbu))
    plan = bank_plan(units, side, source_box, keep_out)
    top.insert(db.DCellInstArray(source_cell.cell_index(), db.DTrans()))

    # reset block in its slot, level with the source's bottom
    reset_box = reset_cell.dbbox()
    column, row = plan.reset
    slot = db.DBox(column * plan.pitch - RULES["MIM.c"], row * plan.pitch - RULES["MIM.c"],
                   column * plan.pitch + side + RULES["MIM.c"], row * plan.pitch + side + RULES["MIM.c"])
    dx = snap(slot.left + SLOT_MARGIN - reset_box.left)
    dy = snap(source_box.bottom - reset_box.bottom)
    placed = reset_box.moved(dx, dy)
    if placed.right > slot.right - SLOT_MARGIN or placed.top > slot.top - SLOT_MARGIN:
        raise LayoutError(f"the reset block ({reset_box.width():.1f} x {reset_box.height():.1f} um) does not fit in "
                          f"a slot of the bank ({slot.width():.1f} um)")
    top.insert(db.DCellInstArray(reset_cell.cell_index(), db.DTrans(db.DVector(dx, dy))))

    # bank
    plates = {}
    for column, row in plan.units:
        plates[(column, row)] = cmim(top, side, side, x=snap(column * plan.pitch), y=snap(row * plan.pitch))
    straps(top, plates)

    # nets under the cells
    source_pins = pins(source_cell)
    reset_pins = {net: (metal, shape.moved(dx, dy)) for net, (metal, shape) in pins(reset_cell).items()}
    ends = {}
    for pin_name, net in SOURCE_NETS.items():
        ends.setdefault(net, []).append(source_pins[pin_name][1])
    for net in PORTS:
        ends.setdefault(net, []).append(reset_pins[net][1])
    lowest = min(shape.bottom for shapes in ends.values() for shape in shapes)
    tracks = {net: snap(lowest - TRACK_DROP - index * TRACK_PITCH) for index, net in enumerate(PORTS)}
    floor = snap(min(tracks.values()) - TRACK_DROP - PIN_LENGTH)
    for net in PORTS:
        y = tracks[net]
        xs = [snap(shape.center().x) for shape in ends[net]]
        for shape, x in zip(ends[net], xs):
            box(top, METAL4, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, shape.bottom + WIRE)
            if len(xs) > 1:
                via(top, 3, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
        if len(xs) > 1:
            box(top, METAL3, min(xs) - WIRE / 2, y - WIRE / 2, max(xs) + WIRE / 2, y + WIRE / 2)

        # the port's pin below the first of its pins
        x = xs[0]
        box(top, METAL4, x - WIRE / 2, floor, x + WIRE / 2, y)
        pin(top, net, "Metal4", x - WIRE / 2, floor, x + WIRE / 2, floor + PIN_LENGTH)

    tie_bottom_plates(top, plates, spine_of(source_cell, source_pins["vss"][1]))
    tie_top_plates(top, plates, plan, spine_of(reset_cell, pins(reset_cell)["ramp"][1]).moved(dx, dy))

    if rings is not None:
        rings += source_rings
        rings += [moved(each, dx, dy) for each in reset_rings]
    return top


def straps(top, plates):
    """Join the bottom plates of neighbouring units on Metal5 and their top plates on TopMetal1."""
    for (column, row), plate in plates.items():
        for step in ((1, 0), (0, 1)):
            other = plates.get((column + step[0], row + step[1]))
            if other is None:
                continue
            for layer, mine, theirs in ((METAL5, plate.metal5, other.metal5),
                                        (TOPMETAL1, plate.topmetal1, other.topmetal1)):
                if step == (1, 0):
                    middle = (mine[1] + mine[3]) / 2
                    box(top, layer, mine[2] - 0.01, middle - STRAP / 2, theirs[0] + 0.01, middle + STRAP / 2)
                else:
                    middle = (mine[0] + mine[2]) / 2
                    box(top, layer, middle - STRAP / 2, mine[3] - 0.01, middle + STRAP / 2, theirs[1] + 0.01)


def tie_bottom_plates(top, plates, spine):
    """Via4 rows from every bottom plate that covers the source's vss spine down to it."""
    margin = 1.0
    count = 0
    for plate in plates.values():
        x1, y1, x2, y2 = plate.metal5
        if spine.left < x1 + margin or spine.right > x2 - margin:
            continue
        low, high = max(y1 + margin, spine.bottom), min(y2 - margin, spine.top)
        if high - low < 1.0:
            continue
        count += cut_row(top, VIA4, spine.left, low, spine.right, high, RULES["Vn.a"], RULES["Vn.b1"], RULES["Vn.c1"])
    if count == 0:
        raise LayoutError("no unit of the bank lies over the source's vss spine")


def tie_top_plates(top, plates, plan, spine):
    """A via stack on the top of the reset block's ramp spine, and a TopMetal1 strap from it to the unit
    above the block, or else beside it."""
    column, row = plan.reset
    x = snap(spine.center().x)
    y2 = snap_down(spine.top)
    y1 = snap(y2 - LANDING)
    landing = (x - LANDING / 2, y1, x + LANDING / 2, y2)
    box(top, METAL4, x - WIRE / 2, y1, x + WIRE / 2, y2)
    box(top, METAL5, *landing)
    cut_row(top, VIA4, x - WIRE / 2, y1, x + WIRE / 2, y2, RULES["Vn.a"], RULES["Vn.b1"], RULES["Vn.c1"])
    cut_row(top, TOPVIA1, *landing, RULES["TV1.a"], RULES["TV1.b"], RULES["TV1.d"])
    above, right, left = (plates.get(slot) for slot in ((column, row + 1), (column + 1, row), (column - 1, row)))
    if above is not None:
        box(top, TOPMETAL1, landing[0], y1, landing[2], above.topmetal1[1] + 1.0)
    elif right is not None:
        box(top, TOPMETAL1, landing[0], y1, right.topmetal1[0] + 1.0, y2)
    elif left is not None:
        box(top, TOPMETAL1, left.topmetal1[2] - 1.0, y1, landing[2], y2)
    else:
        raise LayoutError("no unit of the bank lies above or beside the reset block")
