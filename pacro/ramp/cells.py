"""The cells of a ramp design as kit devices, from its sizing. Every cell is named after the design."""

from pacro.ramp.circuit import Cell
from pacro.ramp.source import Mos

SOURCE_PORTS = ["vdd", "vss", "iref", "rst", "out"]
SWITCH_PORTS = ["ramp", "mid", "vstart", "rst", "vss"]
RAMP_PORTS = ["vdd", "vss", "iref", "vstart", "rst", "ramp"]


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
    add_mos(cell, "MF", "pmos", sizes.follower, d="vbn", g="iref", s="vref", b="vdd")
    add_mos(cell, "MB", "nmos", sizes.bias, d="vbn", g="vbn", s="vss", b="vss")

    # regulated cascode and the steering twin; the amplifier's output ga drives M2 during the ramp and the
    # twin during reset, so m1d stays regulated through the reset and M1 never leaves its bias
    add_mos(cell, "M2", "pmos", sizes.m2, d="out", g="g2", s="m1d", b="vdd")
    add_mos(cell, "MT", "pmos", sizes.twin, d="vss", g="gt", s="m1d", b="vdd")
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
    add_mos(cell, "MNA", "nmos", amp.mirror, d="na", g="na", s="vss", b="vss")
    add_mos(cell, "MNB", "nmos", amp.mirror, d="ga", g="na", s="vss", b="vss")
    for index in range(1, amp.tails + 1):
        add_mos(cell, f"MTL{index}", "pmos", amp.tail, d="cs", g="iref", s="vdd", b="vdd")
    if sizes.compensation_side:
        side = sizes.compensation_side
        cell.add("CC", "cmim", side, side, plus="ga", minus="vss")
    return cell


def switch_cell(sizing):
    """The reset T-switch alone, with the ramp on the shared inner drain of MS1."""
    from pacro.ramp.switch import LENGTH

    cell = Cell(f"{sizing.design.name}_tswitch", list(SWITCH_PORTS))
    width, fingers = sizing.switch.width, sizing.switch.fingers
    cell.add("MS1", "nmos", width, LENGTH, fingers, d="ramp", g="rst", s="mid", b="vss")
    cell.add("MS2", "nmos", width, LENGTH, fingers, d="mid", g="rst", s="vstart", b="vss")
    return cell


def ramp_cell(sizing):
    name = sizing.design.name
    cell = Cell(name, list(RAMP_PORTS))
    cell.place("source", f"{name}_source", vdd="vdd", vss="vss", iref="iref", rst="rst", out="ramp")
    cell.place("switch", f"{name}_tswitch", ramp="ramp", mid="mid", vstart="vstart", rst="rst", vss="vss")

    # follower of the ramp on the middle node, off while rst is asserted
    follower = sizing.follower
    pair, load = fingered(follower.pair), fingered(follower.load)
    add_mos(cell, "MFA", "pmos", pair, d="fa", g="ramp", s="fcs", b="fcs")
    add_mos(cell, "MFB", "pmos", pair, d="mid", g="mid", s="fcs", b="fcs")
    add_mos(cell, "MFLA", "nmos", load, d="fa", g="fa", s="vss", b="vss")
    add_mos(cell, "MFLB", "nmos", load, d="mid", g="fa", s="vss", b="vss")
    add_mos(cell, "MFE", "pmos", fingered(follower.enable), d="fen", g="rst", s="vdd", b="vdd")
    add_mos(cell, "MFT", "pmos", fingered(follower.tail), d="fcs", g="iref", s="fen", b="vdd")

    # bank, top plate on the ramp
    for index in range(1, sizing.units + 1):
        cell.add(f"CB{index}", "cmim", sizing.side, sizing.side, plus="ramp", minus="vss")
    return cell


def cells(sizing):
    from pacro.ramp import load

    return [source_cell(sizing), switch_cell(sizing), ramp_cell(sizing),
            load.stage_cell(sizing.load.sizes, sizing.design.name)]
