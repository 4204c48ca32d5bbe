"""Sizing of ramp12 from the design file and the gm/ID tables, with its predictions at every corner."""

import math
from dataclasses import dataclass, field, replace

import numpy as np

from pacro import kit
from pacro.ramp import amplifier, budget
from pacro.ramp.budget import NOISE_RESERVE, corner_capacitance
from pacro.ramp.devices import UNIT_LENGTH, SizingError, Stack, at_current
from pacro.ramp.source import FOLLOWER_LENGTH, Amplifier, Mos, SourceSizes, bias_point, cmim_capacitance, \
    operate, set_iref, settle

LEVELS = 15
UNIT_SIDE_MAX = 75.0       # um, one cap_cmim of at most 5625 um2 (MIM.g)
SIDE_STEP = 0.1
PROVISIONAL_C = 100e-12
PROVISIONAL_AREA = 1000.0  # um2 of M1 gate while the amplifier is chosen
BANK_PASSES = 3
BANK_RESERVE = 0.005
# the output resistance must also hold with the ramp this far above the span, which is what M2 loses
# when mismatch or extraction move the drop across M1
ROUT_REACH = 0.02


class Refused(SizingError):
    """The design breaks one or more margins of the plan."""

    def __init__(self, failures):
        self.failures = failures
        super().__init__("design refused: " + "; ".join(failures))


@dataclass
class Margin:
    name: str
    value: float
    limit: float
    sense: str        # "min": the value must be at least the limit, "max": at most
    unit: str
    corner: str = ""
    level: float = None   # V of the ramp where the worst corner is worst, where the margin has one
    cure: str = ""        # the input that would move it

    @property
    def met(self):
        return self.value >= self.limit if self.sense == "min" else self.value <= self.limit

    @property
    def slack(self):
        return self.value - self.limit if self.sense == "min" else self.limit - self.value

    def text(self):
        where = f" at {self.corner}" if self.corner else ""
        if self.level is not None:
            where += f" with the ramp at {self.level:.3f} V"
        bound = "at least" if self.sense == "min" else "at most"
        line = f"{self.name} is {self.value:.4g} {self.unit}{where}, {bound} {self.limit:.4g} {self.unit} needed"
        if not self.met:
            line += f", {-self.slack:.3g} {self.unit} short"
            if self.cure:
                line += f" ({self.cure})"
        return line


def worst(values, sense):
    """The worst (key, value) of a mapping: the least for a "min" margin, the greatest for a "max" one."""
    if not values:
        raise SizingError("no corner to pick the worst from")
    if sense not in ("min", "max"):
        raise SizingError(f"unknown sense {sense!r}")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"the figure at {key or 'the design'} is {value!r}, not a finite number")
    pick = min if sense == "min" else max
    return pick(values.items(), key=lambda item: item[1])


def margin(name, values, limit, sense, unit, levels=None, cure=""):
    corner, value = worst(values, sense)
    return Margin(name, value, limit, sense, unit, corner, (levels or {}).get(corner), cure)


def check(margins):
    failures = [each.text() for each in margins if not each.met]
    if failures:
        raise Refused(failures)
    return margins


def span_levels(design):
    return [float(level) for level in np.linspace(design.ramp.span_low, design.ramp.span_high, LEVELS)]


def timing(design):
    return budget.Timing(vstart=design.ramp.vstart, span_low=design.ramp.span_low,
                         span_high=design.ramp.span_high, slope=design.slope_v_per_s,
                         interval=design.noise.calibration_interval_s)


def bank_for(capacitance):
    """Fewest equal square cap_cmim units, at most UNIT_SIDE_MAX on a side, that reach a capacitance at tt."""
    if not capacitance > 0:
        raise SizingError("the bank needs a positive capacitance")
    units = math.ceil(capacitance / cmim_capacitance(UNIT_SIDE_MAX, "tt") - 1e-9)
    side = UNIT_SIDE_MAX
    while side - SIDE_STEP > 0 and units * cmim_capacitance(side - SIDE_STEP, "tt") >= capacitance:
        side = round(side - SIDE_STEP, 6)
    return units, side


def stack_for(ratio, area, widest=10.0):
    """Series-parallel stack of 10 um units with a given W/L and at least a given gate area."""
    series = max(1, math.ceil(math.sqrt(area / ratio) / UNIT_LENGTH - 1e-9))
    width = ratio * series * UNIT_LENGTH
    parallel = max(1, math.ceil(width / widest - 1e-9))
    return Stack("pmos", round(width / parallel, 2), series, parallel)


def equivalent(corner, ratio, current, vds):
    width = ratio * UNIT_LENGTH
    return at_current("pmos", corner, UNIT_LENGTH, width, current, vds, finger=min(max(width, 0.5), 10.0))


def m1_ratio(design, current):
    """W/L of M1 at which its vdsat at tt lies 20 mV under the drop that the replica gives it."""
    target = design.source.m1_drop - 0.02
    low, high = 0.01, 10.0
    while high / low > 1.002:
        middle = math.sqrt(low * high)
        if equivalent("tt", middle, current, design.source.m1_drop).vdsat > target:
            low = middle
        else:
            high = middle
    return high


def charging_variance(design, corner, ratio, current, capacitance):
    """White noise of M1 and its reference with kT/C, at the drop M1 is designed for (V2)."""
    ratio_ref = design.source.mirror_ratio
    m1 = equivalent(corner, ratio, current, design.source.m1_drop)
    reference = equivalent(corner, ratio * ratio_ref, current * ratio_ref, 0.5)
    ramp_time = design.integrated_span_v * capacitance / current
    return budget.charging_variance(m1, reference, ramp_time, capacitance, corner)


def charging_share(design, sizes, capacitance, corner):
    """White noise of M1 and its reference with kT/C (V rms) at one corner, on the stacks as drawn."""
    reference, m1, _, _, _ = bias_point(sizes, corner)
    bank = corner_capacitance(capacitance, corner)
    ramp_time = design.integrated_span_v * bank / m1.ids
    return math.sqrt(budget.charging_variance(m1, reference, ramp_time, bank, corner))


def sources(design, ratio, area, current, **parts):
    m1 = stack_for(ratio, area)
    reference = Stack("pmos", m1.unit_width, m1.series, m1.parallel * design.source.mirror_ratio)
    replica = Stack("pmos", m1.unit_width, m1.series, 1)
    m2 = Mos(design.source.m2_width, parts.pop("m2_length", 1.0), design.source.m2_fingers)
    defaults = dict(
        m1=m1, reference=reference, replica=replica, m2=m2, twin=m2, follower=Mos(10.0, FOLLOWER_LENGTH),
        bias=Mos(0.5, 10.0), amplifier=Amplifier(), pullup=Mos(0.5, 0.5), pass_gate=Mos(0.5, 0.5),
        inverter_n=Mos(0.5, 0.13),
        inverter_p=Mos(1.0, 0.13), compensation_side=0.0, iref=current * design.source.mirror_ratio)
    defaults.update(parts)
    return SourceSizes(**defaults)


@dataclass
class Sizing:
    design: object
    capacitance: float
    units: int
    side: float
    current: float
    ratio: float
    source: SourceSizes
    corners: dict
    follower: object = None
    follower_tail: object = None
    switch: object = None
    leakage: dict = field(default_factory=dict)
    reach: dict = field(default_factory=dict)
    load: object = None
    margins: list = field(default_factory=list)
    choice: object = None      # the amplifier search's choice


def flicker_scale(design, sizes, capacitance, corners):
    """Factor on M1's gate area that brings the total noise to its target at the worst corner."""
    scale = 0.0
    ramp_timing = timing(design)
    for corner in corners:
        state = operate(sizes, corner, [design.ramp.span_high],
                        bank_capacitance=corner_capacitance(capacitance, corner), timing=ramp_timing)
        noise = state.noise
        flicker = noise["m1_flicker"] ** 2 + noise["reference_flicker"] ** 2
        rest = noise["total"] ** 2 - flicker
        allowance = (design.noise.target_uv * 1e-6 * (1 - NOISE_RESERVE)) ** 2 - rest
        if allowance <= 0:
            raise Refused([f"noise without flicker is {math.sqrt(rest) * 1e6:.1f} uV at {corner}, "
                           f"above the target of {design.noise.target_uv:g} uV"])
        scale = max(scale, flicker / allowance)
    return scale


def provisional(design, capacitance, area=PROVISIONAL_AREA):
    """The source on a provisional M1 for a bank, as the amplifier search first sees it (M1 at its current,
    not yet at its drop)."""
    first = PROVISIONAL_C * design.slope_v_per_s
    density = first / m1_ratio(design, first)
    current = capacitance * design.slope_v_per_s
    return set_iref(sources(design, current / density, area, current), current)


DROP_STEP = 0.01           # V between the drops across M1 that a ranged source.m1_drop is tried at


def drops(design):
    """The drops across M1 to size at, from the high end of a ranged source.m1_drop down, because a larger
    drop puts M1 in stronger inversion, where it is quieter for its current."""
    if not design.source.m1_drop_bounds:
        return [design.source.m1_drop]
    low, high = design.source.m1_drop_bounds
    count = int(math.floor((high - low) / DROP_STEP + 1e-9))
    found = [round(high - index * DROP_STEP, 6) for index in range(count + 1)]
    return found if found[-1] <= low + 1e-9 else found + [low]


def at_drop(design, drop):
    return replace(design, source=replace(design.source, m1_drop=drop))


def size_source(design, progress=None, workers=None):
    """C, the bank, M1 and its reference, M2, the replica and the amplifier, from the tables, at the first
    drop across M1 of the design's range at which the amplifier keeps every margin."""
    say = progress or (lambda text: None)
    refusals = []
    for drop in drops(design):
        if design.source.m1_drop_bounds:
            say(f"source.m1_drop {drop:g} V")
        try:
            return size_at_drop(at_drop(design, drop), say, workers)
        except amplifier.AmplifierRefused as refusal:
            if not design.source.m1_drop_bounds:
                raise
            say(f"refused at source.m1_drop {drop:g} V: {refusal}")
            refusals.append((drop, refusal))
    raise best_refusal(refusals, design.source.m1_drop_bounds)


def best_refusal(refusals, bounds):
    """One refusal for a ranged source.m1_drop: the drop whose best attempt fell least short, with the
    attempts of every drop counted and the range of drops tried added to the choices' ranges."""
    if not refusals:
        raise SizingError("no refusal to pick from")
    drop, refusal = max(refusals, key=lambda pair: pair[1].check.score)
    tried = sum(each.tried for _, each in refusals)
    low, high = bounds
    ranges = (f"{refusal.ranges}, " if refusal.ranges else "") + \
        f"source.m1_drop {low:g} to {high:g} V at {len(refusals)} drops (best at {drop:g} V)"
    return amplifier.AmplifierRefused(refusal.check, tried, ranges)


def size_at_drop(design, say, workers=None):
    corners = [corner.name for corner in design.corners]
    slope = design.slope_v_per_s

    # current density of M1 from its headroom
    current = PROVISIONAL_C * slope
    ratio = m1_ratio(design, current)
    density = current / ratio
    say(f"M1 at W/L {ratio:.3f} for {current * 1e6:.3f} uA, vdsat {design.source.m1_drop - 0.02:.3f} V at tt")

    # bank from the charging share, which scales as 1/C at a fixed current density. The estimate on one
    # long device is corrected on the stack that M1 is drawn as, which the flicker share sets last
    variances = {corner: charging_variance(design, corner, ratio, current,
                                           corner_capacitance(PROVISIONAL_C, corner)) for corner in corners}
    allowed = design.noise.charging_uv * 1e-6
    needed = PROVISIONAL_C * max(variances.values()) / allowed ** 2
    area, start = PROVISIONAL_AREA, None
    for _ in range(BANK_PASSES):
        units, side = bank_for(needed)
        capacitance = units * cmim_capacitance(side, "tt")
        current = capacitance * slope
        ratio = current / density
        say(f"bank of {units} units of {side:g} um, {capacitance * 1e12:.2f} pF, charging {current * 1e6:.3f} uA")

        # amplifier and M2 on a provisional M1, then M1's gate area from what the flicker share may take,
        # and both once more on the M1 found
        sizes = provisional(design, capacitance, area)
        for _ in range(2):
            sizes, _, start = amplifier.size_amplifier(design, sizes, corners, capacitance, timing(design),
                                                       ROUT_REACH, say, start=start, workers=workers)
            area = sizes.m1.area * flicker_scale(design, sizes, capacitance, corners)
            m1 = stack_for(ratio, area)
            sizes = replace(sizes, m1=m1,
                            reference=Stack("pmos", m1.unit_width, m1.series,
                                            m1.parallel * design.source.mirror_ratio),
                            replica=Stack("pmos", m1.unit_width, m1.series, 1))
            sizes = settle(design, sizes, current)
            say(f"M1 {m1} ({m1.area:.0f} um2), reference {sizes.reference}")

        share = max(charging_share(design, sizes, capacitance, corner) for corner in corners)
        say(f"charging share {share * 1e6:.2f} uV")
        if share <= allowed:
            break
        needed = capacitance * (share / allowed) ** 2 * (1 + BANK_RESERVE)
    return Sizing(design=design, capacitance=capacitance, units=units, side=side, current=current, ratio=ratio,
                  source=sizes, corners={}, choice=start)


GDS_STEP = 0.005


def column_deck(sizes, corner):
    """One column of M1's stack at its bias, with its drain stepped by GDS_STEP."""
    reference, _, vsd1, _, _ = bias_point(sizes, corner)
    vdd = kit.corner(corner).vdd
    stack = sizes.m1
    nets = ["vdd"] + [f"n{index}" for index in range(1, stack.series)] + ["d"]
    body = [f"vdd vdd 0 {vdd:g}", f"vg g 0 {vdd - reference.vgs:.6f}", f"vd d 0 {vdd - vsd1:.6f}"]
    for index in range(stack.series):
        body.append(f"xm{index} {nets[index + 1]} g {nets[index]} vdd sg13_lv_pmos w={stack.unit_width:g}u "
                    f"l={stack.unit_length:g}u ng=1")
    control = ["op", 'echo "ids = $&i(vd)"', f"alter vd dc = {vdd - vsd1 - GDS_STEP:.6f}", "op",
               'echo "ids_more = $&i(vd)"']
    lines = [f"pacro column of M1 at {corner}"] + kit.corner(corner).header() + body + [
        ".control", "set num_threads=1"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate_m1(sizes, corners, workers=None):
    """gds of M1 from ngspice runs of one column of its stack, at every corner. A long stack of 10 um
    units is not quite one long device in gds, so the tables' figure is replaced."""
    from pacro import spice

    runs = [spice.Run(f"size/m1_column_{corner}", column_deck(sizes, corner), measures=("ids", "ids_more"))
            for corner in corners]
    found = {}
    for corner, result in zip(corners, spice.run_all(runs, workers=workers)):
        column = abs(result.measures["ids_more"] - result.measures["ids"]) / GDS_STEP
        if not column > 0:
            raise SizingError(f"the column of M1 shows no output conductance at {corner}")
        found[corner] = column * sizes.m1.parallel
    return replace(sizes, m1_gds=tuple(found.items()))


def predict(sizing, progress=None, follower_tail=0.0, workers=None):
    """Every figure of ramp12_source at every corner over the span."""
    design = sizing.design
    say = progress or (lambda text: None)
    levels = span_levels(design)
    say("gds of M1 from its stack in ngspice")
    sizing.source = simulate_m1(sizing.source, [corner.name for corner in design.corners], workers)
    for corner in design.corners:
        say(f"predicting {corner.name}")
        sizing.corners[corner.name] = operate(
            sizing.source, corner.name, levels, bank_capacitance=corner_capacitance(sizing.capacitance, corner.name),
            follower_tail=follower_tail, timing=timing(design))
        sizing.reach[corner.name] = operate(sizing.source, corner.name, [levels[-1] + ROUT_REACH]).rout[0]
    return sizing


# reset switch, follower and load

FOLLOWER_TAIL = 1e-6
ENABLE = Mos(1.0, 0.13)


def follower_tail(sizes, current=FOLLOWER_TAIL):
    """PMOS under the gate of the reference that gives the follower its tail current at tt."""
    from pacro.ramp.devices import at_gate

    vsg = sizes.reference.diode("tt", sizes.iref).vgs
    for length in (UNIT_LENGTH, 5.0, 2.0):
        density = at_gate("pmos", "tt", length, 1.0, vsg, 0.3, finger=1.0).ids
        width = round(current / density, 1)
        if width <= 10:
            return Mos(max(width, 0.5), length)
    raise SizingError(f"the follower tail needs {width:g} um at {length:g} um, wider than one 10 um finger")


def end_levels(sizing, design):
    """Ramp level at the end of the count window at each corner, at most vdd."""
    levels = {}
    for name, state in sizing.corners.items():
        slope = state.current / corner_capacitance(sizing.capacitance, name)
        levels[name] = min(kit.corner(name).vdd, design.ramp.vstart + slope * design.window_s)
    return levels


def size_periphery(sizing, progress=None, workers=None):
    from pacro.ramp import load as load_stand_in
    from pacro.ramp import switch

    design = sizing.design
    say = progress or (lambda text: None)
    starts = end_levels(sizing, design)
    say("reset switch from discharge runs at ss_hot and ff_cold")
    sizing.switch = switch.size_switch(design, sizing.units, sizing.side, starts, corners=("ss_hot", "ff_cold"),
                                       workers=workers, target_uv=design.spec.reset_max_uv / 2)
    say(f"reset switch {sizing.switch.width:g}/0.13 um")
    tail = sizing.follower_tail
    sizing.follower = switch.size_follower(design, FOLLOWER_TAIL, [corner.name for corner in design.corners],
                                           tail=(tail.w, tail.l), enable=(ENABLE.w, ENABLE.l), strict=False)
    say("leakage of the ramp-side switch")
    sizing.leakage = switch.predict_leakage(sizing.switch.width, sizing.follower, design,
                                            capacitance=sizing.capacitance, workers=workers)
    say("load stand-in")
    try:
        sizing.load = load_stand_in.size(sizing.capacitance, load_stand_in.read_inputs(design.path))
    except load_stand_in.LoadError as error:
        raise Refused([str(error)]) from None
    return sizing


def size(design, progress=None, workers=None):
    sizing = size_source(design, progress, workers)
    sizing.follower_tail = follower_tail(sizing.source)
    predict(sizing, progress, follower_tail=FOLLOWER_TAIL, workers=workers)
    size_periphery(sizing, progress, workers)
    sizing.margins = margins(sizing)
    check(sizing.margins)
    return sizing


# margins of the plan

def unit_area(side):
    return side * side


def margins(sizing):
    design = sizing.design
    corners = sizing.corners
    spec, plan = design.spec, design.margins
    found = []

    def add(name, values, limit, sense, unit, levels=None, cure=""):
        found.append(margin(name, values, limit, sense, unit, levels, cure))

    def per_level(figures):
        worsts = {c: worst(figures(s), "min") for c, s in corners.items()}
        return {c: value for c, (_, value) in worsts.items()}, {c: level for c, (level, _) in worsts.items()}

    values, levels = per_level(lambda s: dict(zip(s.levels, (r / 1e9 for r in s.rout))))
    add("output resistance", values, spec.output_resistance_min_gohm, "min", "GOhm", levels,
        "source.m2_width sets the drain junction of M2, which bounds it at the hot corners")
    values, levels = per_level(lambda s: {level: value * 1e3 for level, value in s.input_margin.items()})
    add("amplifier input margin", values, plan.amp_input_mv, "min", "mV", levels,
        "the pair and the tail share the drop across M1 with the level shift; source.m1_drop sets it")
    values, levels = per_level(lambda s: {level: value * 1e3 for level, value in s.headroom.items()})
    add("amplifier headroom", values, plan.amp_headroom_mv, "min", "mV", levels,
        "the pair and the tail share the drop across M1 with the level shift; source.m1_drop sets it")
    top = design.ramp.span_high
    add("M2 headroom", {c: s.points[top]["m2"].headroom * 1e3 for c, s in corners.items()},
        amplifier.M2_HEADROOM * 1e3, "min", "mV", {c: top for c in corners},
        "ramp.span_high is too close to vdd for the drop across M1 plus the Vdsat of M2")
    add("phase margin", {c: s.phase_margin for c, s in corners.items()}, plan.phase_margin_deg, "min", "deg")
    add("loop unity frequency", {c: s.gbw_hz / 1e3 for c, s in corners.items()},
        amplifier.unity_target(design) / 1e3, "min", "kHz", cure="the loop must recover from reset in the time "
        "the ramp takes from ramp.vstart to ramp.span_low")
    add("charging share of the noise", {c: s.noise["charging"] * 1e6 for c, s in corners.items()},
        design.noise.charging_uv, "max", "uV", cure="noise.charging_uv sets the bank")
    add("noise at the crossing", {c: s.noise["total"] * 1e6 for c, s in corners.items()},
        design.noise.target_uv, "max", "uV")
    add("supply current", {c: max(supply(s)) * 1e6 for c, s in corners.items()}, spec.supply_current_max_ua, "max",
        "uA")
    errors = {c: slope_error(sizing, c) for c in corners}
    add("slope error, low", errors, spec.slope_min_pct, "min", "%")
    add("slope error, high", errors, spec.slope_max_pct, "max", "%")
    bows = {c: bow(sizing, c) * 1e6 for c in corners}
    add("bow from the output resistance", bows, plan.rout_share_uv, "max", "uV")
    leakage = {c: leakage_residual(sizing, c) for c in corners}
    add("leakage of the reset switch", leakage, plan.leakage_share_uv, "max", "uV")
    load = sizing.load
    steps = {c: load_steps(sizing, c) for c in corners}
    add("load step and follower input step", steps, plan.load_share_uv, "max", "uV")
    add("full-scale shift between load patterns", {load.step_corner: load.shift * 1e6}, design.lsb_v * 1e6,
        "max", "uV")
    add("vstart below its bound", {load.sigma_corner: (load.vstart_bound - design.ramp.vstart) * 1e3}, 0.0,
        "min", "mV")
    add("reset settling", {c: f["settle_uv"] for c, f in sizing.switch.figures.items()}, spec.reset_max_uv,
        "max", "uV")
    add(f"output resistance {ROUT_REACH * 1e3:.0f} mV above the span", {c: r / 1e9 for c, r in sizing.reach.items()},
        spec.output_resistance_min_gohm, "min", "GOhm")
    add("count window", {load.sigma_corner: window_needed(sizing)}, design.ramp.window_counts, "max", "counts")
    total = {c: nonlinearity(sizing, c) for c in corners}
    add("nonlinearity with the recovery share", total, spec.nonlinearity_max_uv, "max", "uV")
    add("bank unit area", {"": unit_area(sizing.side)}, UNIT_SIDE_MAX ** 2, "max", "um2")
    return found


def load_steps(sizing, corner):
    """Residual (uV) of the load step with the follower's input step."""
    return sizing.load.residual * 1e6 + follower_step(sizing, corner)


def nonlinearity(sizing, corner):
    """Nonlinearity (uV) that the sizing holds against the limit: bow, switch leakage and the load steps as
    predicted, with the recovery share of the design file, which is not predicted."""
    return (bow(sizing, corner) * 1e6 + leakage_residual(sizing, corner) + load_steps(sizing, corner)
            + sizing.design.margins.recovery_share_uv)


def supply(state):
    """Charge-phase and reset-phase supply current (A) at one corner. While rst is asserted the follower
    is off and the twin takes M1's current to vss."""
    return state.supply_charge, state.supply_reset


def leakage_residual(sizing, corner):
    """Largest residual (uV) of the ramp-side switch's leakage: with the follower's error from the tables
    plus or minus three sigma of offset, from its simulated error, and with a large error above the level
    where its tail leaves saturation."""
    if corner not in sizing.leakage:
        raise SizingError(f"no leakage prediction of the reset switch at {corner}")
    figures = sizing.leakage[corner]
    return max(figures["residual_uv"], figures["residual_simulated_offset_uv"], figures["residual_beyond_tail_uv"])


def follower_step(sizing, corner):
    """Residual (uV) of the step of the follower's input capacitance where its tail leaves saturation,
    taken as the whole cgg of its ramp-side input device."""
    from pacro.ramp.load import residual_coefficient

    design = sizing.design
    figures = sizing.follower.figures[corner]
    level = figures["tail_level"]
    if not figures["tail_leaves"] or not design.ramp.span_low <= level <= design.ramp.span_high:
        return 0.0
    fraction = (level - design.ramp.span_low) / design.span_v
    capacitance = corner_capacitance(sizing.capacitance, corner)
    return residual_coefficient([fraction]) * design.span_v * figures["cgg"] / capacitance * 1e6


def window_needed(sizing):
    """Counts from vstart to three sigma of load offset above span_high, at the slowest slope allowed."""
    design = sizing.design
    slowest = design.slope_v_per_s * (1 + design.spec.slope_min_pct / 100)
    reach = design.ramp.span_high + 3 * sizing.load.sigma - design.ramp.vstart
    return reach / slowest * design.clock_hz


def slope_error(sizing, corner):
    state = sizing.corners[corner]
    slope = state.current / corner_capacitance(sizing.capacitance, corner)
    return (slope / sizing.design.slope_v_per_s - 1) * 100


def bow(sizing, corner):
    design, state = sizing.design, sizing.corners[corner]
    return budget.bow(state.levels, state.rout, state.current, corner_capacitance(sizing.capacitance, corner),
                      design.ramp.span_low, design.ramp.span_high, design.ramp.vstart)


# command

def main(argv):
    import argparse
    import json
    from pathlib import Path

    from pacro.ramp import benches
    from pacro.ramp import cells as ramp_cells
    from pacro.ramp import design as design_file
    from pacro.ramp import report, schematic
    from pacro.ramp.circuit import write_description

    parser = argparse.ArgumentParser(prog="pacro size", description="size a ramp design from its design file")
    parser.add_argument("design", help="design file, for example designs/ramp12/design.toml")
    parser.add_argument("--out", help="folder for the tables and schematics (default build/NAME, NAME being "
                                      "the folder of the design file)")
    arguments = parser.parse_args(argv)
    command = f"pacro size {arguments.design}"

    def say(text):
        print(f"  {text}", flush=True)

    try:
        design = design_file.load(arguments.design)
        sizing = size(design, say)
    except (design_file.DesignError, SizingError) as error:
        print(f"pacro size: {error}", flush=True)
        return 1

    out = Path(arguments.out or f"build/{design.name}")
    out.mkdir(parents=True, exist_ok=True)
    text = report.report(sizing, command)
    print("\n" + text)
    (out / "sizing.md").write_text(text)
    (out / "sizing.json").write_text(json.dumps(summary(sizing), indent=1) + "\n")
    cell_list = ramp_cells.cells(sizing)
    write_description(cell_list, out / "cells.json", command)
    netlists = schematic.write_netlists(cell_list, out / "xschem", command=command)
    for name, path in netlists.items():
        print(f"  {name}: {path}")
    written = benches.write(design, sizing, cell_list, netlists, out / "benches", command)
    print(f"  benches: {len(written)} decks in {out / 'benches'}")
    return 0


def summary(sizing):
    """The predictions that the benches are compared with, per corner."""
    return {
        "capacitance_pf": sizing.capacitance * 1e12, "units": sizing.units, "side_um": sizing.side,
        "iref_ua": sizing.source.iref * 1e6,
        "switch": {"width_um": sizing.switch.width, "fingers": sizing.switch.fingers,
                   "corners": sizing.switch.figures},
        "follower_hold": {"width_um": sizing.follower.hold[0], "length_um": sizing.follower.hold[1],
                          "corners": sizing.follower.hold_figures},
        "follower_source_switch": {"width_um": sizing.follower.source_switch[0],
                                   "length_um": sizing.follower.source_switch[1],
                                   "corners": sizing.follower.source_figures},
        "corners": {name: {
            "current_ua": state.current * 1e6, "m1_drop_mv": state.vsd1 * 1e3,
            "slope_error_pct": slope_error(sizing, name),
            "levels_v": state.levels, "rout_gohm": [value / 1e9 for value in state.rout], "loop_gain": state.gain,
            "rout_reach_gohm": sizing.reach[name] / 1e9,
            "input_margin_mv": min(state.input_margin.values()) * 1e3,
            "headroom_mv": min(state.headroom.values()) * 1e3, "phase_margin_deg": state.phase_margin,
            "supply_charge_ua": supply(state)[0] * 1e6, "supply_reset_ua": supply(state)[1] * 1e6,
            "noise_uv": {part: value * 1e6 for part, value in state.noise.items()
                         if part not in ("ramp_time", "drift")},
            "ramp_time_s": state.noise["ramp_time"], "drift": state.noise["drift"],
            "nonlinearity_uv": nonlinearity(sizing, name),
        } for name, state in sizing.corners.items()},
        "margins": [dict(name=each.name, value=each.value, limit=each.limit, sense=each.sense, unit=each.unit,
                         corner=each.corner) for each in sizing.margins],
    }
