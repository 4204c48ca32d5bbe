"""The cells of a ramp design as kit devices, from its sizing. Every cell is named after the design."""

from pacro.layout.layers import DIODE_MIN
from pacro.ramp.circuit import Cell
from pacro.ramp.source import Mos

SOURCE_PORTS = ["vdd", "vss", "iref", "rst", "out"]
SWITCH_PORTS = ["ramp", "mid", "vstart", "rst", "vss"]
RAMP_PORTS = ["vdd", "vss", "iref", "vstart", "rst", "ramp"]
UNIT_PORTS = ["ramp", "vss"]

# instance of the source in the ramp cell, through which the benches probe its inner nets
SOURCE_INSTANCE = "source"


def add_mos(cell, name, kind, mos, d, g, s, b):
    """One device, or a column of units in series where its length is beyond one unit."""
    series = mos.series
    if series == 1:
        cell.add(name, kind, mos.w, mos.l, mos.ng, d=d, g=g, s=s, b=b)
        return
    # units run from the source to the drain
    nets = [s] + [f"{name}_mid{index}" for index in range(1, series)] + [d]
    for index in range(series):
        cell.add(f"{name}_{index + 1}", kind, mos.w, mos.unit_length, mos.ng, d=nets[index + 1], g=g,
                 s=nets[index], b=b)


def add_stack(cell, name, stack, d, g, s, b):
    for column in range(1, stack.parallel + 1):
        add_mos(cell, f"{name}_{column}", stack.device,
                Mos(stack.unit_width, stack.unit_length * stack.series), d, g, s, b)


# Dummies that the layout draws beside its devices. A dummy whose terminals all sit on one net is left
# out, because LVS drops it; every other one is a device of the cell, in its schematic as in its layout.

def add_stack_dummies(cell, name, stack, d, rail):
    """The unit at the drain end of each column of a stack, off, with both its strips on the drain."""
    for column in range(1, stack.parallel + 1):
        cell.add(f"{name}_{column}_D", stack.device, stack.unit_width, stack.unit_length, 1, d=d, g=rail, s=d,
                 b=rail)


def add_dummy_column(cell, name, stack, g, rail):
    """A column at an end of the array: units with their strips on the rail, their gates on the bars
    that they share with the column beside them."""
    for unit in range(1, stack.series + 1):
        cell.add(f"{name}_{unit}", stack.device, stack.unit_width, stack.unit_length, 1, d=rail, g=g, s=rail,
                 b=rail)


def add_end_dummies(cell, name, kind, mos, left, right, rail):
    """One finger at each end of a device's island, off, with both its strips on the net of the strip
    inside it."""
    width = mos.w / mos.ng
    for side, net in (("L", left), ("R", right)):
        if net != rail:
            cell.add(f"{name}_D{side}", kind, width, mos.l, 1, d=net, g=rail, s=net, b=rail)


def gate_only_nets(cell):
    """Nets that reach gates and nothing else in the cell."""
    reached = {}
    for device in cell.devices:
        for pin, net in device.pins.items():
            reached.setdefault(net, set()).add(pin if device.kind in ("nmos", "pmos") else device.kind)
    return sorted(net for net, pins in reached.items() if pins == {"g"})


def add_antenna_diodes(cell, kind, rail):
    """A diode of the kit's smallest size between rail and every net that reaches only gates, since the
    antenna deck finds no other protection diode on such a net. A dantenna has its anode on a low rail and
    a dpantenna its cathode on a high one, so either is reverse biased while the net stays between the
    rails."""
    for net in gate_only_nets(cell):
        pins = {"anode": rail, "cathode": net} if kind == "dantenna" else {"anode": net, "cathode": rail}
        cell.add(f"D{net.upper()}", kind, DIODE_MIN, DIODE_MIN, **pins)


def pair_ends(first, second, fingers):
    """Nets at the two ends of an interdigitated pair that is drawn drain strips first, alternating: the
    first device's drain at the left, and at the right the first's for an even finger count."""
    return first, first if fingers % 2 == 0 else second


def fingered(size):
    """A (width, length) of the follower with the finger count that its benches used."""
    from pacro.ramp.switch import device_fingers

    width, length = size
    return Mos(width, length, device_fingers(width))


def source_cell(sizing):
    sizes = sizing.source
    amp = sizes.amplifier
    cell = Cell(f"{sizing.design.name}_source", list(SOURCE_PORTS))

    # M1, its reference and the replica column
    add_stack(cell, "M1", sizes.m1, d="m1d", g="iref", s="vdd", b="vdd")
    add_stack(cell, "MR", sizes.reference, d="iref", g="iref", s="vdd", b="vdd")
    add_stack(cell, "MC", sizes.replica, d="vref", g="iref", s="vdd", b="vdd")
    add_stack_dummies(cell, "M1", sizes.m1, "m1d", "vdd")
    add_stack_dummies(cell, "MR", sizes.reference, "iref", "vdd")
    add_stack_dummies(cell, "MC", sizes.replica, "vref", "vdd")
    add_dummy_column(cell, "MDA", sizes.m1, "iref", "vdd")
    add_dummy_column(cell, "MDB", sizes.m1, "iref", "vdd")
    add_mos(cell, "MF", "pmos", sizes.follower, d="vbn", g="iref", s="vref", b="vdd")
    add_mos(cell, "MB", "nmos", sizes.bias, d="vbn", g="vbn", s="vss", b="vss")

    # regulated cascode and the steering twin; the amplifier's output ga drives M2 during the ramp and the
    # twin during reset, so m1d stays regulated through the reset and M1 never leaves its bias
    add_mos(cell, "M2", "pmos", sizes.m2, d="out", g="g2", s="m1d", b="vdd")
    add_mos(cell, "MT", "pmos", sizes.twin, d="vss", g="gt", s="m1d", b="vdd")
    add_end_dummies(cell, "M2", "pmos", sizes.m2, "m1d", "m1d" if sizes.m2.ng % 2 == 0 else "out", "vdd")
    add_end_dummies(cell, "MT", "pmos", sizes.twin, "m1d", "m1d" if sizes.twin.ng % 2 == 0 else "vss", "vdd")
    add_mos(cell, "MG2", "nmos", sizes.pass_gate, d="g2", g="rstb", s="ga", b="vss")
    add_mos(cell, "MGT", "nmos", sizes.pass_gate, d="gt", g="rst", s="ga", b="vss")
    add_mos(cell, "MU", "pmos", sizes.pullup, d="g2", g="rstb", s="vdd", b="vdd")
    add_mos(cell, "MUT", "pmos", sizes.pullup, d="gt", g="rst", s="vdd", b="vdd")
    add_mos(cell, "MIP", "pmos", sizes.inverter_p, d="rstb", g="rst", s="vdd", b="vdd")
    add_mos(cell, "MIN", "nmos", sizes.inverter_n, d="rstb", g="rst", s="vss", b="vss")

    # regulation amplifier
    add_mos(cell, "MSA", "nmos", amp.shifter, d="vdd", g="m1d", s="lsm", b="vss")
    add_mos(cell, "MSB", "nmos", amp.shifter, d="vdd", g="vref", s="lsr", b="vss")
    add_mos(cell, "MKA", "nmos", amp.sink, d="lsm", g="vbn", s="vss", b="vss")
    add_mos(cell, "MKB", "nmos", amp.sink, d="lsr", g="vbn", s="vss", b="vss")
    add_mos(cell, "MPA", "pmos", amp.pair, d="na", g="lsr", s="cs", b="vdd")
    add_mos(cell, "MPB", "pmos", amp.pair, d="ga", g="lsm", s="cs", b="vdd")
    add_end_dummies(cell, "MPA", "pmos", amp.pair, *pair_ends("na", "ga", amp.pair.ng), "vdd")
    add_mos(cell, "MNA", "nmos", amp.mirror, d="na", g="na", s="vss", b="vss")
    add_mos(cell, "MNB", "nmos", amp.mirror, d="ga", g="na", s="vss", b="vss")
    for index in range(1, amp.tails + 1):
        add_mos(cell, f"MTL{index}", "pmos", amp.tail, d="cs", g="iref", s="vdd", b="vdd")
    if sizes.compensation_side:
        side = sizes.compensation_side
        cell.add("CC", "cmim", side, side, plus="ga", minus="vss")

    # Magic's resistance extraction, which the source is signed off with, crashes on a dantenna, whose
    # second terminal is the substrate. A dpantenna in the NWell of the pmos ring extracts cleanly.
    add_antenna_diodes(cell, "dpantenna", "vdd")
    return cell


def switch_cell(sizing):
    """The reset T-switch alone, with the ramp on the shared inner drain of MS1."""
    from pacro.ramp.switch import LENGTH

    cell = Cell(f"{sizing.design.name}_tswitch", list(SWITCH_PORTS))
    width, fingers = sizing.switch.width, sizing.switch.fingers
    cell.add("MS1", "nmos", width, LENGTH, fingers, d="ramp", g="rst", s="mid", b="vss")
    cell.add("MS2", "nmos", width, LENGTH, fingers, d="mid", g="rst", s="vstart", b="vss")
    return cell


def unit_cell(sizing):
    """One unit of the bank, top plate on the ramp."""
    cell = Cell(f"{sizing.design.name}_cunit", list(UNIT_PORTS))
    cell.add("CU", "cmim", sizing.side, sizing.side, plus="ramp", minus="vss")
    return cell


def ramp_cell(sizing):
    name = sizing.design.name
    cell = Cell(name, list(RAMP_PORTS))
    cell.place(SOURCE_INSTANCE, f"{name}_source", vdd="vdd", vss="vss", iref="iref", rst="rst", out="ramp")
    cell.place("switch", f"{name}_tswitch", ramp="ramp", mid="mid", vstart="vstart", rst="rst", vss="vss")

    # follower of the ramp on the middle node, off while rst is asserted
    follower = sizing.follower
    pair, load = fingered(follower.pair), fingered(follower.load)
    add_mos(cell, "MFA", "pmos", pair, d="fa", g="ramp", s="fcs", b="fcs")
    add_mos(cell, "MFB", "pmos", pair, d="mid", g="mid", s="fcs", b="fcs")
    add_mos(cell, "MFLA", "nmos", load, d="fa", g="fa", s="fls", b="vss")
    add_mos(cell, "MFLB", "nmos", load, d="mid", g="fa", s="fls", b="vss")
    add_mos(cell, "MFE", "pmos", fingered(follower.enable), d="fen", g="rst", s="vdd", b="vdd")
    add_mos(cell, "MFT", "pmos", fingered(follower.tail), d="fcs", g="iref", s="fen", b="vdd")

    # The load's sources are cut from vss while rst is asserted, and MFH ties its gate to those sources.
    # Holding the gate at vss instead would let MFLA conduct backwards from fls into fa.
    add_mos(cell, "MFS", "nmos", fingered(follower.source_switch), d="fls", g="rstb", s="vss", b="vss")
    add_mos(cell, "MFH", "nmos", fingered(follower.hold), d="fa", g="rst", s="fls", b="vss")
    add_mos(cell, "MFIP", "pmos", fingered(follower.inverter), d="rstb", g="rst", s="vdd", b="vdd")
    add_mos(cell, "MFIN", "nmos", fingered(follower.inverter), d="rstb", g="rst", s="vss", b="vss")

    # bank, top plate on the ramp
    for index in range(1, sizing.units + 1):
        cell.add(f"CB{index}", "cmim", sizing.side, sizing.side, plus="ramp", minus="vss")
    return cell


def cells(sizing):
    from pacro.ramp import load

    return [source_cell(sizing), switch_cell(sizing), unit_cell(sizing), ramp_cell(sizing),
            load.stage_cell(sizing.load.sizes, sizing.design.name)]
