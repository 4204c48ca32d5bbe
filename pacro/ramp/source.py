"""ramp12_source: M1 and its reference, the regulated cascode M2, its amplifier and the steering twin."""

import math
from dataclasses import dataclass, field, replace

import numpy as np

from pacro import kit, tables
from pacro.ramp import budget
from pacro.ramp.devices import UNIT_LENGTH, SizingError, Stack, at_current, at_gate, diode, \
    pmos_drain_junction, thermal_voltage

ITERATIONS = 40
STACK_TOLERANCE = 5e-4     # V, on the drop of a unit of a stack
# the mirror's pole comes with a zero near twice its frequency, so it costs about half its phase
PHASE_WEIGHTS = (1.0, 1.0, 0.5)


@dataclass(frozen=True)
class Mos:
    """A device of w/l with ng fingers. A length above the tables' reach is drawn as that many units of
    10 um in series, and is simulated in the tables as one 10 um device of w / series."""

    w: float
    l: float
    ng: int = 1

    @property
    def finger(self):
        return self.w / self.ng

    @property
    def series(self):
        if self.l <= UNIT_LENGTH + 1e-9:
            return 1
        count = round(self.l / UNIT_LENGTH)
        if abs(count * UNIT_LENGTH - self.l) > 1e-9:
            raise SizingError(f"a length of {self.l} um above {UNIT_LENGTH} um must be a multiple of it")
        return count

    @property
    def unit_length(self):
        return self.l / self.series

    @property
    def table_width(self):
        return self.w / self.series


def _series(point, mos):
    point.noise_flicker /= mos.series ** 2
    for quantity in ("cgg", "cgs", "cgd", "cgb"):
        setattr(point, quantity, getattr(point, quantity) * mos.series ** 2)
    return point


def mos_gate(device, corner, mos, vgs, vds, vsb=0.0):
    return _series(at_gate(device, corner, mos.unit_length, mos.table_width, vgs, vds, vsb, finger=mos.finger),
                   mos)


def mos_current(device, corner, mos, current, vds, vsb=0.0):
    return _series(at_current(device, corner, mos.unit_length, mos.table_width, current, vds, vsb,
                              finger=mos.finger), mos)


def mos_diode(device, corner, mos, current, vsb=0.0):
    return _series(diode(device, corner, mos.unit_length, mos.table_width, current, vsb, finger=mos.finger), mos)


def leak(point):
    """Drain conductance that reaches neither source nor junction: avalanche and gate-drain current."""
    return point.gavl + point.ggd


def unit_drop(device, corner, mos, vgs, room, vsb, current):
    """Drain voltage at which one unit of a stack carries the stack's current, at most room."""
    low, high = 0.0, room
    if at_gate(device, corner, mos.unit_length, mos.w, vgs, high, vsb, finger=mos.finger).ids <= current:
        return room
    while high - low > STACK_TOLERANCE:
        middle = 0.5 * (low + high)
        if at_gate(device, corner, mos.unit_length, mos.w, vgs, middle, vsb, finger=mos.finger).ids < current:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def stacked(device, corner, mos, point, vsb=0.0):
    """The point of a stack of 10 um units with the stack's own output conductance.

    The stack is looked up as one 10 um device of its W/L, which holds its current and gm, but that device
    has the channel-length modulation of one unit. Each unit is found at the drop that carries the stack's
    current, from the bottom up, and the units below degenerate the one above them.
    """
    if mos.series == 1:
        return point
    source, conductance = 0.0, math.inf
    for index in range(mos.series):
        vgs, bulk = point.vgs - source, min(vsb + source, tables.VSB[-1])
        room = max(point.vds - source, 0.0)
        drop = room if index == mos.series - 1 else unit_drop(device, corner, mos, vgs, room, bulk, point.ids)
        unit = at_gate(device, corner, mos.unit_length, mos.w, vgs, drop, bulk, finger=mos.finger)
        channel = unit.gds - leak(unit)
        if math.isinf(conductance):
            conductance = channel
        else:
            conductance = channel * conductance / (conductance + unit.gm + unit.gmb + channel)
        conductance += leak(unit)
        source += drop
    point.gds, point.gavl, point.ggd = conductance, unit.gavl, unit.ggd
    return point


@dataclass(frozen=True)
class Amplifier:
    """Level-shifted PMOS-input amplifier: NMOS followers move m1d and vref down to where a PMOS pair
    with a PMOS tail still has room, and an NMOS mirror loads the pair."""

    shifter: Mos = Mos(1.0, 2.0)
    sink: Mos = Mos(0.5, 10.0)
    pair: Mos = Mos(4.0, 1.0)
    mirror: Mos = Mos(1.0, 10.0)
    tail: Mos = Mos(1.0, 10.0)
    tails: int = 1


@dataclass(frozen=True)
class SourceSizes:
    m1: Stack
    reference: Stack
    replica: Stack
    m2: Mos
    twin: Mos
    follower: Mos          # PMOS that lifts vref above vg1
    bias: Mos              # NMOS diode under the replica
    amplifier: Amplifier
    pullup: Mos
    pass_gate: Mos
    inverter_n: Mos
    inverter_p: Mos
    compensation_side: float   # um of the square cap_cmim on the gate of M2, 0 for none
    iref: float                # A, drawn out of the iref pin
    m1_gds: tuple = ()         # (corner, gds of M1 from an ngspice run of its stack), where known


@dataclass
class SourceCorner:
    corner: str
    vsg_reference: float
    vsd1: float
    current: float
    replica_current: float
    levels: list
    rout: list
    rout_cascode: list
    junction: list
    leak: list                 # Ohm of M2's avalanche and gate-drain current
    gain: list
    input_margin: dict
    headroom: dict
    headroom_device: dict
    vg2: dict
    phase_margin: float
    gbw_hz: float
    noise: dict
    supply_charge: float
    supply_reset: float
    points: dict = field(default_factory=dict)
    gate_capacitance: float = 0.0
    poles: tuple = ()          # rad/s of m1d, the level shifter output and the mirror, with their weights

    @property
    def rout_min(self):
        return min(self.rout)


def cmim_capacitance(side, corner):
    """cap_cmim of side x side um at a corner, with the kit's area and edge terms."""
    area, edge = kit.cmim_density(kit.corner(corner).cap)
    return area * side * side + edge * 4 * side


def output_resistance(ro1, m2, gain, junction, where=""):
    """The cascode's own resistance and Rout. M2's junction, avalanche and gate-drain current leave the output
    without passing its source, so the loop does not multiply them."""
    channel = m2.gds - leak(m2)
    if not channel > 0:
        raise SizingError(f"M2's channel gds is lost under its avalanche and gate current{where}")
    ro2 = 1 / channel
    cascode = ro1 + ro2 + ro1 * ro2 * (m2.gm * (1 + gain) + m2.gmb)
    return cascode, 1 / (1 / cascode + junction + leak(m2))


def bias_point(sizes, corner):
    """The reference diode, M1 at the drop that the replica gives it, the replica's NMOS diode and the
    PMOS that lifts vref above vg1."""
    vdd = kit.corner(corner).vdd
    reference = sizes.reference.diode(corner, sizes.iref)
    vsg = reference.vgs
    vsd1 = 0.18
    for _ in range(ITERATIONS):
        m1 = sizes.m1.at_gate(corner, vsg, vsd1)
        replica_current = m1.ids / sizes.m1.parallel
        bias = mos_diode("nmos", corner, sizes.bias, replica_current)
        follower = mos_current("pmos", corner, sizes.follower, replica_current, vdd - vsd1 - bias.vgs, vsb=vsd1)
        new = vsg - follower.vgs
        if new <= 0.02:
            raise SizingError(f"the replica puts M1 at {new * 1e3:.0f} mV at {corner}")
        if abs(new - vsd1) < 5e-4:
            vsd1 = new
            break
        vsd1 = 0.5 * (vsd1 + new)
    else:
        raise SizingError(f"the replica's drop across M1 does not settle at {corner}")
    m1 = sizes.m1.at_gate(corner, vsg, vsd1)
    simulated = dict(sizes.m1_gds)
    if corner in simulated:
        m1.gds = simulated[corner]
    return reference, m1, vsd1, bias, follower


def operate(sizes, corner, levels, bank_capacitance=None, follower_tail=0.0, timing=None):
    """Bias and small-signal figures of ramp12_source at one corner, with the ramp at each level."""
    vdd = kit.corner(corner).vdd
    ut = thermal_voltage(corner)
    reference, m1, vsd1, bias, follower = bias_point(sizes, corner)
    vsg = reference.vgs
    current = m1.ids
    replica_current = current / sizes.m1.parallel
    m1d = vdd - vsd1
    ro1 = 1 / m1.gds

    amp = sizes.amplifier
    results = dict(rout=[], rout_cascode=[], junction=[], leak=[], gain=[])
    margins, headrooms, worst_device, vg2s = {}, {}, {}, {}
    points = {}
    for level in levels:
        m2 = mos_current("pmos", corner, sizes.m2, current, m1d - level, vsb=vsd1)
        vg2 = m1d - m2.vgs
        stage = amplifier_point(amp, corner, vdd, m1d, vg2, bias.vgs, vsg)
        gain = stage["gain"]
        junction, _ = pmos_drain_junction(corner, sizes.m2.w, sizes.m2.ng, vdd - level)
        cascode, rout = output_resistance(ro1, m2, gain, junction, f" at {corner} with the ramp at {level:.3f} V")
        results["rout"].append(rout)
        results["rout_cascode"].append(cascode)
        results["junction"].append(1 / junction)
        results["leak"].append(1 / leak(m2))
        results["gain"].append(gain)
        margins[level] = stage["input_margin"] - 4 * ut
        name, room = min(stage["headroom"].items(), key=lambda item: item[1])
        headrooms[level], worst_device[level] = room, name
        vg2s[level] = vg2
        points[level] = dict(m2=m2, **stage["points"])

    # loop at the top of the span, where M2 has least room
    top = levels[-1]
    m2 = points[top]["m2"]
    stage = amplifier_point(amp, corner, vdd, m1d, vg2s[top], bias.vgs, vsg)
    unit = at_gate("pmos", corner, sizes.m1.unit_length, sizes.m1.unit_width * sizes.m1.parallel, vsg, vsd1,
                   finger=sizes.m1.unit_width)
    _, twin_junction = pmos_drain_junction(corner, sizes.twin.w, sizes.twin.ng, vsd1)
    c_m1d = m2.cgs + m2.cgb + unit.cgd + unit.cdd + twin_junction + stage["shifter_m1d"].cgg
    c_gate = (m2.cgg + stage["pair_out"].cdd + stage["mirror_out"].cdd + 1e-15
              + (cmim_capacitance(sizes.compensation_side, corner) if sizes.compensation_side else 0.0))
    shift_gain = stage["shift_gain"]
    unity = shift_gain * stage["pair_out"].gm / c_gate
    poles = [(m2.gm + m2.gmb + m1.gds) / c_m1d,
             stage["shifter_m1d"].gm / (stage["pair_out"].cgg + stage["sink_m1d"].cdd),
             stage["mirror_in"].gm / (stage["mirror_in"].cgg + stage["mirror_out"].cgg + stage["pair_in"].cdd)]
    phase = 90 - sum(math.degrees(math.atan(unity / pole)) * weight for pole, weight in zip(poles, PHASE_WEIGHTS))

    # while rst is asserted M1's current goes through the twin to vss and the follower is off
    supply = (sizes.iref + current + replica_current + stage["sink_m1d"].ids + stage["sink_vref"].ids
              + stage["tail"].ids + follower_tail)

    noise = {}
    if bank_capacitance:
        noise = budget.noise_shares(sizes, corner, m1, reference, stage, follower, bank_capacitance, current,
                                    ro1, timing)
    return SourceCorner(corner=corner, vsg_reference=vsg, vsd1=vsd1, current=current,
                        replica_current=replica_current, levels=list(levels), input_margin=margins,
                        headroom=headrooms, headroom_device=worst_device, vg2=vg2s, phase_margin=phase,
                        gbw_hz=unity / (2 * math.pi), noise=noise, supply_charge=supply,
                        supply_reset=supply - follower_tail, points=points, gate_capacitance=c_gate,
                        poles=tuple(zip(poles, PHASE_WEIGHTS)), **results)


def scaled(point, count):
    """count identical devices in parallel."""
    for quantity in ("ids", "gm", "gds", "gavl", "ggd", "gmb", "cgg", "cgs", "cgd", "cgb", "cdd", "cjd", "cjs"):
        setattr(point, quantity, getattr(point, quantity) * count)
    point.scale_noise(white=count, flicker=count)
    point.width *= count
    return point


# the replica's follower and iref

FOLLOWER_LENGTH = 2.0
FOLLOWER_WIDTHS = tuple(np.round(np.arange(1.0, 80.01, 0.5), 3))


def follower_mos(width):
    fingers = max(1, math.ceil(width / 10.0 - 1e-9))
    return Mos(width, FOLLOWER_LENGTH, fingers)


def set_drop(design, sizes):
    """Width of the replica's follower PMOS that puts M1 at its designed drop at tt."""
    def drop(width):
        return bias_point(replace(sizes, follower=follower_mos(width)), "tt")[2]

    # a wider follower needs less Vsg, so M1 gets more drop
    low, high = 0, len(FOLLOWER_WIDTHS) - 1
    if drop(FOLLOWER_WIDTHS[high]) < design.source.m1_drop:
        raise SizingError(f"design refused: no follower up to {FOLLOWER_WIDTHS[high]:g} um gives M1 its drop "
                          f"of {design.source.m1_drop:g} V at tt")
    while high - low > 1:
        middle = (low + high) // 2
        if drop(FOLLOWER_WIDTHS[middle]) < design.source.m1_drop:
            low = middle
        else:
            high = middle
    best = min((low, high), key=lambda index: abs(drop(FOLLOWER_WIDTHS[index]) - design.source.m1_drop))
    return replace(sizes, follower=follower_mos(float(FOLLOWER_WIDTHS[best])))


def set_iref(sizes, current):
    """iref that gives M1 its current at tt."""
    for _ in range(10):
        m1 = bias_point(sizes, "tt")[1]
        if abs(m1.ids / current - 1) < 1e-3:
            return sizes
        sizes = replace(sizes, iref=sizes.iref * current / m1.ids)
    raise SizingError("iref does not settle on M1's current at tt")


def settle(design, sizes, current):
    """The sizes with M1 put back at its drop and its current at tt after a change."""
    return set_iref(set_drop(design, sizes), current)


def amplifier_point(amp, corner, vdd, m1d, vg2, vbn, vsg_reference):
    """Operating point of the level-shifted amplifier with both inputs at m1d (the loop's balance)."""
    sink = mos_gate("nmos", corner, amp.sink, vbn, 0.5)
    shifted = 0.5
    for _ in range(ITERATIONS):
        sink = mos_gate("nmos", corner, amp.sink, vbn, shifted)
        shifter = mos_current("nmos", corner, amp.shifter, sink.ids, vdd - shifted, vsb=min(shifted, tables.VSB[-1]))
        new = m1d - shifter.vgs
        if abs(new - shifted) < 5e-4:
            break
        shifted = 0.5 * (shifted + new)
    else:
        raise SizingError(f"the level shifter does not settle at {corner}")
    if shifted > tables.VSB[-1]:
        raise SizingError(f"level shifter output {shifted:.3f} V is above the tables' bulk range at {corner}")

    common = min(shifted + 0.45, vdd - 0.05)
    for _ in range(ITERATIONS):
        tail = mos_gate("pmos", corner, amp.tail, vsg_reference, vdd - common)
        tail = scaled(tail, amp.tails)
        pair_out = mos_current("pmos", corner, amp.pair, tail.ids / 2, max(common - vg2, 0.0),
                               vsb=vdd - common)
        new = shifted + pair_out.vgs
        if abs(new - common) < 5e-4:
            break
        common = 0.5 * (common + min(new, vdd - 0.01))
    else:
        raise SizingError(f"the amplifier's common source does not settle below vdd at {corner}")
    mirror_in = mos_diode("nmos", corner, amp.mirror, tail.ids / 2)
    pair_in = mos_current("pmos", corner, amp.pair, tail.ids / 2, common - mirror_in.vgs, vsb=vdd - common)
    mirror_out = stacked("nmos", corner, amp.mirror, mos_gate("nmos", corner, amp.mirror, mirror_in.vgs, vg2))
    pair_out = stacked("pmos", corner, amp.pair, pair_out, vsb=vdd - common)
    sink = stacked("nmos", corner, amp.sink, sink)
    shifter = stacked("nmos", corner, amp.shifter, shifter, vsb=min(shifted, tables.VSB[-1]))
    shift_gain = shifter.gm / (shifter.gm + shifter.gmb + shifter.gds + sink.gds)
    gain = shift_gain * pair_out.gm / (pair_out.gds + mirror_out.gds)
    headroom = {
        "sink": sink.headroom, "shifter": shifter.headroom, "tail": tail.headroom,
        "pair_out": pair_out.headroom, "pair_in": pair_in.headroom, "mirror_out": mirror_out.headroom,
    }
    return dict(gain=gain, shift_gain=shift_gain, input_margin=common - vg2, headroom=headroom,
                shifter_m1d=shifter, sink_m1d=sink, sink_vref=sink, tail=tail, pair_out=pair_out,
                pair_in=pair_in, mirror_in=mirror_in, mirror_out=mirror_out, shifted=shifted, common=common,
                points=dict(sink=sink, shifter=shifter, tail=tail, pair_out=pair_out, pair_in=pair_in,
                            mirror_in=mirror_in, mirror_out=mirror_out))
