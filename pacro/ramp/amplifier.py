"""The regulation amplifier of the source, its bias and M2, computed from the gm/ID tables."""

import math
from dataclasses import dataclass, replace

import numpy as np

from pacro import kit, tables
from pacro.ramp.devices import UNIT_LENGTH, SizingError, TooWide, thermal_voltage
from pacro.ramp.budget import NOISE_RESERVE, corner_capacitance
from pacro.ramp.source import Amplifier, Mos, amplifier_point, bias_point, cmim_capacitance, mos_current, \
    operate, settle

LOAD_GM_ID = 12.0          # S/A at tt of the sinks, the mirror and the replica's NMOS diode
SHORTEST = 0.35            # um, shortest amplifier device and M2
LONGEST = 50.0             # um, five units in series
LENGTHS = tuple(length for length in tables.LENGTHS if length >= SHORTEST) + tuple(
    UNIT_LENGTH * count for count in range(2, int(LONGEST / UNIT_LENGTH) + 1))
MIN_WIDTH = 0.5
MAX_FINGER = 10.0
DRAWING_GRID = 0.005      # um
# of the noise that the charging share leaves, in rms. M1 takes the rest as flicker, and a larger M1
# slows the settling of its gate after the kick at the end of a whole window (B1), so the amplifier
# takes the smaller part
AMPLIFIER_SHARE = 0.35
BANDWIDTH_RESERVE = 1.25
PHASE_RESERVE = 10.0       # degrees kept above the limit, for the two-pole estimate
M2_HEADROOM = 0.0          # V of Vsd above Vdsat that M2 keeps at span_high
M2_LONGEST = 2.0           # um, the longest M2 of the first attempt
FIRST_CURRENT = 0.1e-6     # A in each side of the pair, where the search starts
CURRENT_STEP = 1.3
# margins that the poles of the amplifier's own nodes move, which more current moves up
CURRENT_BOUND = ("predicted phase margin", "loop unity frequency")
AREA_FLOOR = 4.0           # um2 of each amplifier device at least
SHIFT_SCAN = 16           # W/L of the level shifter tried from 0.002 to 2 before the golden section
PROBE_AREA = 40.0          # um2, where the noise of the amplifier is read to scale its area
SEARCH_ATTEMPTS = 48       # attempts of one search, by count
POLISH_ROUNDS = 3          # rounds that may widen the least margin once every margin is kept


@dataclass
class Check:
    """One margin of an attempt at its worst corner and level."""

    name: str
    value: float
    limit: float
    unit: str
    corner: str
    level: float = None
    scale: float = 1.0          # what a shortfall is measured against, to compare unlike margins
    cure: str = ""              # the input that would move it

    @property
    def slack(self):
        return self.value - self.limit

    @property
    def score(self):
        return self.slack / self.scale

    @property
    def family(self):
        """The margin without its device or level, as the search's table of moves names it."""
        for name in FAMILIES:
            if self.name.startswith(name):
                return name
        return self.name

    def text(self):
        where = f" at {self.corner}" if self.corner else ""
        if self.level is not None:
            where += f" with the ramp at {self.level:.3f} V"
        line = f"{self.name} is {self.value:.4g} {self.unit}{where}, at least {self.limit:.4g} {self.unit} needed"
        if self.slack >= 0:
            return line + f", {self.slack:.3g} {self.unit} to spare"
        return line + f", {-self.slack:.3g} {self.unit} short" + (f" ({self.cure})" if self.cure else "")


def worst_check(checks):
    """The check with the least normalised slack."""
    if not checks:
        raise SizingError("no margin to judge the attempt by")
    return min(checks, key=lambda each: each.score)


def best_attempt(attempts):
    """The attempt whose worst margin falls least short, from (attempt, checks) pairs."""
    if not attempts:
        raise SizingError("no attempt to pick from")
    return max(attempts, key=lambda pair: worst_check(pair[1]).score)


class AmplifierRefused(SizingError):
    def __init__(self, check, tried, ranges=""):
        self.check, self.tried, self.ranges = check, tried, ranges
        if tried:
            text = f"no amplifier keeps every margin after {tried} attempts, and in the best of them {check.text()}"
            super().__init__(text + (f"; tried {ranges}" if ranges else ""))
        else:
            super().__init__(f"the source has no room at the top of the span: {check.text()}")


# device shapes

def snap(length):
    """The nearest length that the tables or a series of 10 um units can draw, on a log scale."""
    return min(LENGTHS, key=lambda each: abs(math.log(each / length)))


def shape(ratio, area, stretch=1.0):
    """A device of W/L ratio and roughly the given gate area, fingers no wider than 10 um. A stretch above 1
    makes it that much longer at the same W/L."""
    length = snap(max(math.sqrt(area / ratio) * stretch, MIN_WIDTH / ratio))
    width = max(round(ratio * length, 2), MIN_WIDTH)
    fingers = max(1, math.ceil(width / MAX_FINGER - 1e-9))

    # the layout draws every finger on its 5 nm grid
    finger = max(round(width / fingers / DRAWING_GRID) * DRAWING_GRID, MIN_WIDTH)
    return Mos(round(finger * fingers, 6), length, fingers)


def ratio_for(test, low=1e-3, high=100.0):
    """The least W/L at which test(ratio) holds, for a test that holds from some ratio upwards."""
    if not test(high):
        raise SizingError(f"no W/L up to {high:g} meets the target")
    if test(low):
        return low
    for _ in range(40):
        middle = math.sqrt(low * high)
        if test(middle):
            high = middle
        else:
            low = middle
        if high / low < 1.005:
            break
    return high


def trial_mos(ratio, length):
    width = ratio * length
    return Mos(width, length, max(1, math.ceil(width / MAX_FINGER - 1e-9)))


def gm_id_ratio(device, length, current, vds, target, vsb=0.0):
    """W/L that puts a device at a gm/ID target at tt."""
    def test(ratio):
        try:
            point = mos_current(device, "tt", trial_mos(ratio, length), current, vds, vsb)
        except TooWide:
            return True
        except SizingError:
            return False
        return point.gm / point.ids >= target
    return ratio_for(test)


# M2

def m2_for(design, sizes, corners, longest=M2_LONGEST):
    """M2 at the longest length up to longest that keeps its headroom at span_high at every corner. A longer
    M2 needs more Vsg, which gives the amplifier's pair more room, and has more gm ro where it has room."""
    fitting = None
    biases = m1_biases(sizes, corners)
    for length in LENGTHS:
        if length > longest + 1e-9:
            break
        trial = replace(sizes, m2=Mos(design.source.m2_width, length, design.source.m2_fingers))
        if all(each.slack >= 0 for each in m2_checks(design, trial, corners, biases)):
            fitting = trial.m2
    return fitting or Mos(design.source.m2_width, SHORTEST, design.source.m2_fingers)


def with_m2(design, sizes, corners, longest=M2_LONGEST):
    """The sizes with M2 and its twin at the length of m2_for. M2 takes no part in the bias of M1, so M1
    needs no settling after it."""
    m2 = m2_for(design, sizes, corners, longest)
    return sizes if m2 == sizes.m2 else replace(sizes, m2=m2, twin=m2)


def headroom_bound(design, sizes, corners):
    """The highest span_high at which the shortest M2 keeps its headroom at every corner, and the corner
    that sets it."""
    mos = Mos(design.source.m2_width, SHORTEST, design.source.m2_fingers)
    bound, where = math.inf, ""
    for corner, (m1, vsd1) in m1_biases(sizes, corners).items():
        vdd = kit.corner(corner).vdd

        def keeps(level):
            vsd2 = vdd - vsd1 - level
            if vsd2 <= 0:
                return False
            return mos_current("pmos", corner, mos, m1.ids, vsd2, vsb=vsd1).headroom >= M2_HEADROOM
        low, high = 0.0, vdd - vsd1
        for _ in range(30):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if keeps(middle) else (low, middle)
        if low < bound:
            bound, where = low, corner
    return bound, where


def m1_biases(sizes, corners):
    """M1 and the drop across it at each corner, which M2 sits on."""
    return {corner: bias_point(sizes, corner)[1:3] for corner in corners}


def m2_checks(design, sizes, corners, biases=None):
    top = design.ramp.span_high
    checks = []
    for corner, (m1, vsd1) in (biases or m1_biases(sizes, corners)).items():
        vdd = kit.corner(corner).vdd
        vsd2 = vdd - vsd1 - top
        try:
            m2 = mos_current("pmos", corner, sizes.m2, m1.ids, max(vsd2, 0.0), vsb=vsd1)
            headroom, vdsat = m2.headroom, m2.vdsat
        except SizingError:
            headroom, vdsat = vsd2, float("nan")
        checks.append(Check(
            "M2 headroom", headroom * 1e3, M2_HEADROOM * 1e3, "mV", corner, top, scale=50.0,
            cure=f"ramp.span_high is too close to vdd for the drop across M1 ({vsd1 * 1e3:.0f} mV) plus the "
                 f"Vdsat of M2 ({vdsat * 1e3:.0f} mV) at {corner}; lower ramp.span_high or source.m1_drop"))
    return checks


# the amplifier at one point of the search

@dataclass(frozen=True)
class Choice:
    current: float = FIRST_CURRENT   # A in each side of the pair and in each shifter
    inversion: float = 1.0           # W/L of the pair over the least that keeps it in weak inversion
    tail: float = 1.0                # lengths of the tail, the shifters and the mirror over what the area gives
    shifter: float = 1.0
    mirror: float = 1.0
    m2: float = M2_LONGEST           # um, the longest M2 that m2_for may draw

    def text(self):
        return (f"{self.current * 1e9:.0f} nA a side, pair W/L x{self.inversion:g}, tail, shifter and mirror "
                f"length x{self.tail:g}, x{self.shifter:g}, x{self.mirror:g}, M2 up to {self.m2:g} um")


STRETCHES = (1.0, 1.5, 2.0, 3.0, 4.0)
LADDERS = {
    "current": tuple(FIRST_CURRENT * CURRENT_STEP ** step for step in range(-8, 15)),
    "inversion": (1.0, 1.5, 2.0, 3.0),
    "tail": STRETCHES,
    "shifter": STRETCHES,
    "mirror": STRETCHES,
    "m2": (1.0, 2.0, 3.0, 5.0, 7.0, 10.0),
}
# the margins that one step of a choice up (+1) or down (-1) is expected to raise. The level shift is
# centred again on every attempt, so a step that gives the tail or the pair room lifts both
MOVES = {
    ("current", 1): ("predicted phase margin", "loop unity frequency"),
    ("current", -1): ("amplifier headroom", "amplifier input margin"),
    ("inversion", 1): ("loop unity frequency", "predicted phase margin", "amplifier input margin"),
    ("inversion", -1): ("amplifier headroom",),
    ("tail", 1): ("amplifier headroom",),
    ("tail", -1): ("amplifier headroom", "amplifier input margin"),
    ("shifter", 1): ("amplifier headroom", "amplifier input margin"),
    ("shifter", -1): ("predicted phase margin",),
    ("mirror", 1): ("output resistance",),
    ("mirror", -1): ("predicted phase margin",),
    ("m2", 1): ("amplifier headroom", "amplifier input margin", "output resistance"),
    ("m2", -1): ("predicted phase margin", "M2 headroom"),
}
FAMILIES = ("amplifier headroom", "amplifier input margin", "predicted phase margin", "loop unity frequency",
            "output resistance", "M2 headroom")
WORDS = {"current": "pair current", "inversion": "pair W/L over the least in weak inversion",
         "tail": "tail length stretch", "shifter": "shifter length stretch", "mirror": "mirror length stretch",
         "m2": "longest M2 (um)"}


def step(choice, name, direction):
    """The choice one rung up or down the ladder of one of its fields, or None past either end."""
    ladder = LADDERS[name]
    value = getattr(choice, name)
    index = min(range(len(ladder)), key=lambda each: abs(math.log(ladder[each] / value))) + direction
    if not 0 <= index < len(ladder):
        return None
    return replace(choice, **{name: ladder[index]})


def jump(choice, factor):
    """The choice at the lowest pair current of the ladder at least factor times its own, or None."""
    for current in LADDERS["current"]:
        if current >= choice.current * factor * (1 - 1e-9):
            return replace(choice, current=current)
    return None


def replica_current(sizes):
    return bias_point(sizes, "tt")[1].ids / sizes.m1.parallel


def draw(design, sizes, corners, choice, area, charging):
    """Every amplifier device and the replica's diode at one choice and a gate area, with M1 put back at
    its drop and its charging current."""
    current = choice.current
    column = replica_current(sizes)
    ut = {corner: thermal_voltage(corner) for corner in corners}

    # NMOS loads in moderate inversion; the sinks are the replica's diode scaled by current
    load_ratio = gm_id_ratio("nmos", UNIT_LENGTH, current, 0.5, LOAD_GM_ID)
    sink = shape(load_ratio, area, choice.shifter)
    mirror = shape(load_ratio, area, choice.mirror)
    bias_ratio = sink.w / sink.l * column / current
    bias = Mos(max(round(bias_ratio * sink.l, 2), 0.15), sink.l)
    if bias_ratio * sink.l < 0.15:
        bias = Mos(0.15, snap(0.15 / bias_ratio))

    # tail on the gate of the reference, carrying both sides at the length it is drawn at
    reference = sizes.reference.diode("tt", sizes.iref)

    def tail_carries(ratio):
        try:
            point = mos_current("pmos", "tt", shape(ratio, area, choice.tail), 2 * current, 0.3)
        except TooWide:
            return True
        except SizingError:
            return False
        return point.vgs <= reference.vgs
    tail = shape(ratio_for(tail_carries), area, choice.tail)

    # pair in weak inversion, so that its saturation voltage lies within the 4 Ut of the input margin
    def weak(ratio):
        mos = trial_mos(ratio, UNIT_LENGTH)
        for corner in corners:
            try:
                point = mos_current("pmos", corner, mos, current, 0.3, vsb=0.3)
            except TooWide:
                continue
            except SizingError:
                return False
            if point.vdsat > 4 * ut[corner]:
                return False
        return True
    pair = shape(ratio_for(weak) * choice.inversion, area)

    amp = Amplifier(shifter=sizes.amplifier.shifter, sink=sink, pair=pair, mirror=mirror, tail=tail)
    trial = settle(design, replace(sizes, bias=bias, amplifier=amp), charging)
    shifter_ratio = level_shift(design, trial, corners, lambda ratio: shape(ratio, area, choice.shifter))
    amp = replace(amp, shifter=shape(shifter_ratio, area, choice.shifter))
    return settle(design, replace(trial, amplifier=amp), charging)


def loop_biases(design, sizes, corners, levels):
    """What the amplifier sees at each corner and level: vdd, m1d, the gate of M2, the replica's diode and
    the reference. None of it depends on the amplifier."""
    found = {}
    for corner in corners:
        vdd = kit.corner(corner).vdd
        reference, m1, vsd1, bias, _ = bias_point(sizes, corner)
        for level in levels:
            m2 = mos_current("pmos", corner, sizes.m2, m1.ids, max(vdd - vsd1 - level, 0.0), vsb=vsd1)
            found[corner, level] = (vdd, vdd - vsd1, vdd - vsd1 - m2.vgs, bias.vgs, reference.vgs)
    return found


def stage_slack(design, amp, corner, bias):
    """Least slack (V) of the input margin and the amplifier headroom at one corner and level."""
    need_input = design.margins.amp_input_mv * 1e-3 + 4 * thermal_voltage(corner)
    need_room = design.margins.amp_headroom_mv * 1e-3
    stage = amplifier_point(amp, corner, *bias)
    return min(stage["input_margin"] - need_input, min(stage["headroom"].values()) - need_room)


def level_shift(design, sizes, corners, drawn):
    """W/L of the level shifters that centres the amplifier between its input margin and its headroom, with
    each trial drawn as the shifter will be (drawn(ratio) gives the device)."""
    # the input margin and the headroom are least at span_low, where the gate of M2 is highest
    biases = loop_biases(design, sizes, corners, [design.ramp.span_low])

    def score(log_ratio):
        amp = replace(sizes.amplifier, shifter=drawn(math.exp(log_ratio)))
        try:
            return min(stage_slack(design, amp, corner, bias) for (corner, _), bias in biases.items())
        except SizingError:
            return -math.inf

    # a wider shifter drops less, which gives the pair more input room and the tail less headroom. The
    # drawn length steps with the W/L, so the slack is not smooth: a coarse scan finds the best step and a
    # golden section refines it between its neighbours
    grid = np.linspace(math.log(0.002), math.log(2.0), SHIFT_SCAN)
    scores = [score(each) for each in grid]
    best = int(np.argmax(scores))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, SHIFT_SCAN - 1)]
    golden = (math.sqrt(5) - 1) / 2
    a, b = high - golden * (high - low), low + golden * (high - low)
    fa, fb = score(a), score(b)
    for _ in range(8):
        if fa < fb:
            low, a, fa = a, b, fb
            b = low + golden * (high - low)
            fb = score(b)
        else:
            high, b, fb = b, a, fa
            a = high - golden * (high - low)
            fa = score(a)
    found = max([(scores[best], grid[best]), (fa, a), (fb, b)])
    return math.exp(found[1])


# loop

def unity_target(design):
    """Unity-gain frequency (Hz) at which the loop settles from a disturbance as large as the span to the
    recovery share in the time the ramp takes from vstart to span_low."""
    lead = (design.ramp.span_low - design.ramp.vstart) / design.slope_v_per_s
    return math.log(design.span_v / (design.margins.recovery_share_uv * 1e-6)) / (2 * math.pi * lead)


def side_for(capacitance, corner):
    """Side (um) of a square cap_cmim of a given capacitance at a corner."""
    low, high = 0.0, 200.0
    for _ in range(50):
        middle = 0.5 * (low + high)
        if cmim_capacitance(middle, corner) < capacitance:
            low = middle
        else:
            high = middle
    return high


def compensate(design, sizes, corners):
    """Square cap_cmim on the amplifier output that puts the fastest loop of all corners no faster than
    it must be: the slowest corner lands at the unity target with its reserve. None where the loop is
    slow enough without it."""
    target = unity_target(design) * BANDWIDTH_RESERVE
    bare = replace(sizes, compensation_side=0.0)
    side = math.inf
    for corner in corners:
        state = operate(bare, corner, [design.ramp.span_high])
        extra = state.gate_capacitance * (state.gbw_hz / target - 1)
        if extra <= 0:
            return bare
        side = min(side, side_for(extra, corner))
    return replace(sizes, compensation_side=round(max(side, 2.0), 1))


# margins of one attempt

def checks(design, sizes, corners, reach):
    """Margins of the amplifier and the loop at their worst level, one Check per margin and corner."""
    levels = [design.ramp.span_low, design.ramp.span_high]
    floor = design.spec.output_resistance_min_gohm
    need_phase = design.margins.phase_margin_deg + PHASE_RESERVE
    unity = unity_target(design)
    found = m2_checks(design, sizes, corners)
    for corner in corners:
        state = operate(sizes, corner, levels)
        level, value = min(state.input_margin.items(), key=lambda item: item[1])
        found.append(Check("amplifier input margin", value * 1e3, design.margins.amp_input_mv, "mV", corner, level,
                           scale=50.0, cure="the level shift leaves the pair too little room above the gate of M2; "
                                            "source.m1_drop sets both"))
        level, value = min(state.headroom.items(), key=lambda item: item[1])
        found.append(Check(f"amplifier headroom ({state.headroom_device[level]})", value * 1e3,
                           design.margins.amp_headroom_mv, "mV", corner, level, scale=50.0,
                           cure="the tail and the pair share the drop across M1 with the level shift; "
                                "source.m1_drop sets it"))
        found.append(Check("predicted phase margin", state.phase_margin, need_phase, "deg", corner,
                           design.ramp.span_high, scale=10.0,
                           cure="the poles of m1d and of the amplifier's own nodes lie too close to the unity "
                                "frequency that the recovery needs; ramp.vstart sets the time it has"))
        found.append(Check("loop unity frequency", state.gbw_hz / 1e3, unity / 1e3, "kHz", corner,
                           design.ramp.span_high, scale=unity / 1e3,
                           cure="the loop must recover from reset before the ramp reaches span_low"))
        top = operate(sizes, corner, [design.ramp.span_high + reach])
        found.append(Check(f"output resistance {reach * 1e3:.0f} mV above the span, from the tables",
                           top.rout[0] / 1e9, floor, "GOhm", corner, design.ramp.span_high + reach, scale=floor,
                           cure=f"the drain junction of M2 alone is {top.junction[0] / 1e9:.3g} GOhm there, its "
                                f"avalanche and gate current {top.leak[0] / 1e9:.3g} GOhm and the cascode "
                                f"{top.rout_cascode[0] / 1e9:.3g} GOhm; source.m2_width sets the junction, the "
                                f"loop gain the cascode"))
    return found


def noise_area(design, sizes, corners, bank, ramp_timing, area):
    """Gate area of each amplifier device that holds the amplifier to its share of the noise that the
    charging share leaves. The amplifier noise is read at two areas: its flicker part scales as one over
    the area, the rest does not. A larger amplifier would let M1 shrink, but the gate of its level shifter
    loads m1d and costs phase margin, so the share is fixed."""
    top = [design.ramp.span_high]
    target = (design.noise.target_uv * 1e-6 * (1 - NOISE_RESERVE)) ** 2
    needed = AREA_FLOOR
    for corner in corners:
        capacitance = corner_capacitance(bank, corner)
        states = [operate(redraw(sizes, scale), corner, top, bank_capacitance=capacitance, timing=ramp_timing)
                  for scale in (1.0, 2.0)]
        variance = [state.noise["amplifier"] ** 2 for state in states]
        flicker = 2 * (variance[0] - variance[1]) * area
        fixed = variance[0] - flicker / area
        share = AMPLIFIER_SHARE ** 2 * (target - states[0].noise["charging"] ** 2)
        if share <= fixed:
            raise SizingError(f"the amplifier's white noise and the replica take {math.sqrt(max(fixed, 0)) * 1e6:.1f} "
                              f"uV at {corner}, above the amplifier's share of {math.sqrt(max(share, 0)) * 1e6:.1f} "
                              f"uV (noise.target_uv)")
        needed = max(needed, flicker / (share - fixed))
    return needed


def redraw(sizes, scale):
    """Every amplifier device at the same W/L with its gate area scaled."""
    amp = sizes.amplifier

    def grown(mos):
        return shape(mos.w / mos.l, mos.w * mos.l * scale)
    return replace(sizes, amplifier=replace(amp, shifter=grown(amp.shifter), sink=grown(amp.sink),
                                            pair=grown(amp.pair), mirror=grown(amp.mirror), tail=grown(amp.tail)))


def pole_factor(design, sizes, corners):
    """Factor on the amplifier current that moves the poles of its own nodes far enough above the unity
    frequency for the phase margin with its reserve, at the worst corner. Those poles go as the current
    at a fixed gm/ID and gate area, while the pole of m1d and the unity frequency stay."""
    need = design.margins.phase_margin_deg + PHASE_RESERVE
    factor = 1.0
    for corner in corners:
        state = operate(sizes, corner, [design.ramp.span_high])
        unity = 2 * math.pi * state.gbw_hz
        (m1d, m1d_weight), *own = state.poles

        def phase(scale):
            return 90 - math.degrees(math.atan(unity / m1d)) * m1d_weight - sum(
                math.degrees(math.atan(unity / (pole * scale))) * weight for pole, weight in own)
        if phase(1e6) < need:
            return math.inf
        low, high = 1.0, 1.0
        while phase(high) < need:
            high *= 2
        for _ in range(30):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if phase(middle) < need else (low, middle)
        factor = max(factor, high)
    return factor


def attempt(design, sizes, corners, bank, ramp_timing, reach, choice):
    """The source with M2 and the amplifier drawn at one choice, and its margins."""
    charging = bank * design.slope_v_per_s
    # the level shift is centred on the M2 of the choice, which m2_for then checks once more on the drawn
    # amplifier
    sizes = with_m2(design, sizes, corners, choice.m2)
    trial = draw(design, sizes, corners, choice, PROBE_AREA, charging)
    area = noise_area(design, trial, corners, bank, ramp_timing, PROBE_AREA)
    trial = draw(design, sizes, corners, choice, area, charging)
    trial = with_m2(design, trial, corners, choice.m2)
    trial = compensate(design, trial, corners)
    return trial, checks(design, trial, corners, reach), area


_job = {}


def _attempt_in_worker(choice):
    try:
        return attempt(*_job["arguments"], choice)
    except SizingError as error:
        return error


def attempt_all(arguments, choices, workers=None):
    """attempt() at every choice, in forked workers where there are several, each result or its SizingError
    in the order of the choices."""
    import multiprocessing
    import os
    from concurrent.futures import ProcessPoolExecutor

    workers = min(len(choices), workers or len(os.sched_getaffinity(0)))
    _job["arguments"] = arguments
    try:
        if workers <= 1:
            return [_attempt_in_worker(choice) for choice in choices]
        with ProcessPoolExecutor(max_workers=workers, mp_context=multiprocessing.get_context("fork")) as pool:
            return list(pool.map(_attempt_in_worker, choices))
    finally:
        _job.clear()


def least(found, skip=()):
    """The least normalised slack of the checks, leaving out the families in skip."""
    return min(each.score for each in found if each.family not in skip)


def ranges(tried):
    """Text of the range of every choice over the attempts made."""
    parts = []
    for name, words in WORDS.items():
        values = sorted({getattr(choice, name) for choice in tried})
        if name == "current":
            parts.append(f"{words} {values[0] * 1e9:.0f} to {values[-1] * 1e9:.0f} nA")
        else:
            parts.append(f"{words} {values[0]:g} to {values[-1]:g}")
    return ", ".join(parts)


def size_amplifier(design, sizes, corners, bank, ramp_timing, reach, say=None, start=None, workers=None):
    """M2 and the amplifier. From the start choice, every step that the table of moves expects to raise the
    worst margin is tried, and the best attempt is taken while it improves, until every margin is kept or
    the count of attempts is spent. Once every margin is kept, a few more rounds may widen the least margin
    that the amplifier moves, by any step but more current (M2's own headroom is held at its edge by m2_for
    on purpose)."""
    say = say or (lambda text: None)
    charging = bank * design.slope_v_per_s
    start = start or Choice()
    sizes = with_m2(design, settle(design, sizes, charging), corners, start.m2)
    short = [each for each in m2_checks(design, sizes, corners) if each.slack < 0]
    if short:
        bound, corner = headroom_bound(design, sizes, corners)
        worst = worst_check(short)
        raise AmplifierRefused(replace(worst, cure=worst.cure + f"; even the shortest M2 ({SHORTEST:g} um) "
                                                             f"needs span_high at or below {bound:.3f} V, set "
                                                             f"at {corner}"), 0)

    arguments = (design, sizes, corners, bank, ramp_timing, reach)
    tried = {}

    def run(choices):
        fresh = [each for each in dict.fromkeys(choices) if each is not None and each not in tried]
        if not fresh:
            return
        fresh = fresh[:SEARCH_ATTEMPTS - len(tried)]
        for choice, result in zip(fresh, attempt_all(arguments, fresh, workers)):
            if isinstance(result, SizingError):
                say(f"amplifier at {choice.text()}: {result}")
                tried[choice] = None
                continue
            trial, found, area = result
            tried[choice] = (trial, found)
            worst = worst_check(found)
            say(f"amplifier at {choice.text()}, {area:.0f} um2 a device: "
                + (f"worst {worst.text()}" if worst.slack < 0 else
                   f"every margin kept, least {worst.name} at {worst.corner}"))

    def best(choices, key):
        scored = [(key(tried[each][1]), each) for each in choices if tried.get(each)]
        return max(scored, key=lambda pair: pair[0]) if scored else None

    # a start that cannot be drawn moves up in current, as a larger current gives every device more room
    position = start
    run([position])
    while tried[position] is None and len(tried) < SEARCH_ATTEMPTS:
        position = step(position, "current", 1)
        if position is None:
            raise SizingError(f"no amplifier could be drawn from {start.current * 1e9:.0f} nA up")
        run([position])
    if tried[position] is None:
        raise SizingError(f"no amplifier could be drawn in {len(tried)} attempts")

    def moves(choice, found):
        family = worst_check(found).family
        candidates = [step(choice, name, direction) for (name, direction), raised in MOVES.items()
                      if family in raised]
        if family in CURRENT_BOUND:
            factor = pole_factor(design, tried[choice][0], corners)
            if math.isfinite(factor):
                candidates.insert(0, jump(choice, max(CURRENT_STEP, factor)))
        return candidates

    # climb until every margin is kept
    while worst_check(tried[position][1]).slack < 0 and len(tried) < SEARCH_ATTEMPTS:
        candidates = moves(position, tried[position][1])
        run(candidates)
        found = best(candidates, least)
        if found is None or found[0] <= least(tried[position][1]):
            break
        position = found[1]

    trial, found = tried[position]
    if worst_check(found).slack < 0:
        choice = max((each for each in tried if tried[each]), key=lambda each: least(tried[each][1]))
        raise AmplifierRefused(worst_check(tried[choice][1]), len(tried), ranges(tried))

    # widen the least margin that the amplifier moves, keeping every margin
    skip = ("M2 headroom",)
    for _ in range(POLISH_ROUNDS):
        if len(tried) >= SEARCH_ATTEMPTS:
            break
        family = min((each for each in found if each.family not in skip), key=lambda each: each.score).family
        # more current is spent only where a margin falls short: here it would buy margin with supply
        candidates = [step(position, name, direction) for (name, direction), raised in MOVES.items()
                      if family in raised and (name, direction) != ("current", 1)]
        run(candidates)
        kept = [each for each in candidates if tried.get(each) and worst_check(tried[each][1]).slack >= 0]
        better = best(kept, lambda checks: least(checks, skip))
        if better is None or better[0] <= least(found, skip):
            break
        position = better[1]
        trial, found = tried[position]
    say(f"amplifier chosen at {position.text()} after {len(tried)} attempts; least {worst_check(found).text()}")
    return trial, found, position
