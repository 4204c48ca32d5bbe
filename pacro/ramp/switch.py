"""Reset T-switch of the ramp and the follower that drives its middle node during the ramp."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from pacro import kit, spice, tables

DESIGN = Path("designs/ramp12/design.toml")
RUNS = "switch"

LENGTH = 0.13
WIDTHS = tuple(round(1.0 + 0.5 * step, 2) for step in range(19))
UNIT_AREA_LIMIT = 5625.0

# discharge bench
EDGE = 1e-9
RELEASE = 20e-12
STEP = 2e-9
DISCHARGE_FIGURES = ("settle_uv", "peak_ma", "charge_pc")

# follower candidates
PAIR_LENGTHS = (0.5, 1.0, 2.0)
PAIR_WIDTHS = (1.0, 2.0, 4.0, 6.0, 10.0)
LOAD_LENGTHS = (0.5, 1.0, 2.0, 4.0)
LOAD_WIDTHS = (1.0, 2.0, 4.0, 6.0, 10.0, 20.0)
TAIL = (4.0, 1.0)
ENABLE = (1.0, 0.13)
HOLD_WIDTHS = tables.FINGERS
LEVELS = (0.10, 0.15, 0.20, 0.25, 0.30, 0.40, 0.50, 0.60, 0.70, 0.80)
GAIN_TARGET = 0.995
INPUT_CAP_LIMIT = 20e-15
SIGMAS = 3.0

# leakage sweeps, as (start, stop, step) in V
SOURCE_LEVELS = (0.05, 0.85, 0.025)
DRAIN_OFFSETS = (-0.05, 0.05, 0.001)
FOLLOWER_SWEEP = (0.05, 0.85, 0.01)
BANK = 100e-12

MISMATCH = "sg13g2_moslv_mismatch.lib"
MISMATCH_KEYS = ("delvto", "factuo", "dw", "dl")


class SwitchError(RuntimeError):
    pass


class FollowerError(RuntimeError):
    pass


# design inputs

@dataclass(frozen=True)
class Inputs:
    vstart: float
    vstart_resistance: float
    reset_s: float
    span_low: float
    span_high: float
    slope: float
    slope_max_pct: float


def inputs(design=DESIGN):
    """The few design inputs used here, from a loaded design or its design file."""
    from pacro.ramp import design as design_file

    if isinstance(design, (str, Path)):
        try:
            design = design_file.load(design)
        except design_file.DesignError as error:
            raise SwitchError(str(error)) from None
    ramp = getattr(design, "ramp", None)
    if ramp is None:
        raise SwitchError(f"design {design!r} has no ramp inputs")
    return Inputs(vstart=ramp.vstart, vstart_resistance=ramp.vstart_resistance, reset_s=ramp.reset_us * 1e-6,
                  span_low=ramp.span_low, span_high=ramp.span_high, slope=design.slope_v_per_s,
                  slope_max_pct=design.spec.slope_max_pct)


def reset_limit(limits=kit.LIMITS):
    """The reset row's limit in uV from the specification."""
    from pacro.ramp import design as design_file

    try:
        return design_file.read_limits(Path(limits)).reset_max_uv
    except design_file.DesignError as error:
        raise SwitchError(f"{limits}: {error}") from None


def corner_of(corner):
    if isinstance(corner, kit.Corner):
        return corner
    if not isinstance(corner, str):
        raise SwitchError(f"corner {corner!r} is not a corner name")
    try:
        return kit.corner(corner)
    except kit.KitError as error:
        raise SwitchError(str(error)) from None


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SwitchError(f"{name} = {value!r} must be a positive number")
    return float(value)


# switch geometry

def switch_fingers(width):
    """An even count, so that the ramp is the shared inner drain of the ramp-side device, with no finger
    wider than tables.MAX_FINGER or narrower than the tables' narrowest."""
    width = positive("switch width", width)
    fingers = 2 * max(1, math.ceil(width / (2 * tables.MAX_FINGER) - 1e-9))
    if width / fingers < tables.FINGERS[0] - 1e-9:
        raise SwitchError(f"switch width {width:g} um gives fingers narrower than the tables' "
                          f"{tables.FINGERS[0]:g} um")
    return fingers


def device_fingers(width):
    return max(1, math.ceil(width / tables.MAX_FINGER - 1e-9))


# discharge bench

def bank_lines(units, side):
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise SwitchError(f"units = {units!r} must be a whole number of at least 1")
    side = positive("unit side", side)
    if side * side > UNIT_AREA_LIMIT + 1e-9:
        raise SwitchError(f"a unit of {side:g} x {side:g} um is above the {UNIT_AREA_LIMIT:g} um2 of one MIM "
                          f"device (MIM.g)")
    return [f"xc{index} ramp vss cap_cmim w={side:g}u l={side:g}u" for index in range(1, units + 1)]


def switch_lines(width):
    fingers = switch_fingers(width)
    return [f"xmramp ramp rst mid vss sg13_lv_nmos w={width:g}u l={LENGTH:g}u ng={fingers}",
            f"xmstart mid rst pin vss sg13_lv_nmos w={width:g}u l={LENGTH:g}u ng={fingers}"]


def bench_deck(title, corner, units, side, start, design, element):
    """Discharge bench around any element between ramp and pin (the vstart side of the 200 Ohm)."""
    corner = corner_of(corner)
    values = inputs(design)
    start = positive("start level", start)
    start = min(corner.vdd, start)
    if start <= values.vstart:
        raise SwitchError(f"start level {start:g} V is not above vstart ({values.vstart:g} V)")
    settle = values.reset_s
    lines = [title] + corner.header()
    lines += ["vvss vss 0 0", f"vstart vstart 0 {values.vstart:g}",
              "vsense pin sense 0", f"rstart sense vstart {values.vstart_resistance:g}",
              f"vrst rst 0 pwl(0 0 {EDGE:g} {corner.vdd:g})"]
    lines += element
    lines += bank_lines(units, side)
    # The bank is charged through an ideal switch that holds it at the start level in the operating
    # point and opens at 20 ps, while rst is still below 30 mV, so the bank starts there without .ic.
    lines += [f"vprecharge precharge 0 {start:.6g}", f"vhold hold 0 pwl(0 1 {RELEASE:g} 0)",
              "sprecharge ramp precharge hold 0 hold_switch",
              ".model hold_switch sw vt=0.5 vh=0 ron=1m roff=1e15"]
    # tight tolerances, because the residual is a ten-thousandth of the start level
    lines += [".options reltol=1e-5 vntol=1e-8 abstol=1e-14",
              ".control", "set num_threads=1", "set numdgt=8",
              f"tran {STEP:g} {settle + 50e-9:g} 0 {STEP:g}",
              f"meas tran ramp_end find v(ramp) at={settle:g}",
              f"meas tran moved integ i(vsense) from=0 to={settle:g}",
              f"let settle_uv = abs(ramp_end - {values.vstart:g}) * 1e6",
              "let peak_ma = vecmax(abs(i(vsense))) * 1e3",
              "let charge_pc = abs(moved) * 1e12",
              "print settle_uv peak_ma charge_pc",
              "write discharge.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def discharge_deck(width, units, side, corner, start, design=DESIGN):
    """ngspice deck of one reset of the bank from start through the T-switch and the vstart resistance."""
    width = positive("switch width", width)
    corner = corner_of(corner)
    title = (f"pacro switch discharge {width:g}/{LENGTH:g} um, {units} units of {side} um, {corner.name}, "
             f"from {start} V")
    return bench_deck(title, corner, units, side, start, design, switch_lines(width))


# sizing

def pick_width(figures, target_uv, corners):
    """Least width whose settle_uv is within target_uv at every corner. figures holds one
    (width, corner, settle_uv) per run, in any order."""
    corners = tuple(corners)
    if not corners:
        raise SwitchError("no corner given")
    by_width = {}
    for width, corner, settle in figures:
        if not math.isfinite(settle) or settle < 0:
            raise SwitchError(f"settle_uv = {settle!r} at {width:g} um, {corner} is not a valid figure")
        if corner in by_width.setdefault(width, {}):
            raise SwitchError(f"two figures for {width:g} um at {corner}")
        by_width[width][corner] = settle
    if not by_width:
        raise SwitchError("no discharge figures")
    for width, found in by_width.items():
        missing = [corner for corner in corners if corner not in found]
        if missing:
            raise SwitchError(f"no figure for {width:g} um at {', '.join(missing)}")

    for width in sorted(by_width):
        if all(by_width[width][corner] <= target_uv for corner in corners):
            return width
    worst = {width: max(corners, key=lambda corner: by_width[width][corner]) for width in by_width}
    best = min(by_width, key=lambda width: (by_width[width][worst[width]], width))
    corner = worst[best]
    raise SwitchError(f"no switch width from {min(by_width):g} to {max(by_width):g} um settles within "
                      f"{target_uv:g} uV at {corner}: the best is {best:g} um with {by_width[best][corner]:.4g} uV")


def switch_resistance(width, corner, vstart):
    """Ron of the pair at the end of reset and off resistance of the ramp-side device, in Ohm, from the tables.

    Ron is the chord over the first drain step of the table, with both gates at vdd and both sources near
    vstart. The off resistance is the small-signal slope at zero drain-source voltage, with the gate at 0 V
    and the source at the table's 0.10 V.
    """
    corner = corner_of(corner)
    fingers = switch_fingers(width)
    table = tables.load("nmos", corner.name)
    step = float(table.data["vds"][1])
    curves = table.curves(LENGTH, step, vsb=vstart, finger=width / fingers)
    density = float(np.exp(np.interp(corner.vdd - vstart, table.data["vgs"], np.log(curves["ids"]))))
    ron = 2 * step / (density * width * 1e-6)

    source = tables.OFF_SOURCE
    delta = tables.OFF_STEP
    around = table.off_current(LENGTH, width, np.array([source - delta, source + delta]), finger=width / fingers)
    slope = (around[1] - around[0]) / (2 * delta)
    if slope <= 0:
        raise SwitchError(f"off current of the switch at {corner.name} does not rise with its drain voltage")
    return float(ron), float(1 / slope)


@dataclass
class Switch:
    width: float
    fingers: int
    target_uv: float
    figures: dict
    runs: list = field(default_factory=list)

    def __repr__(self):
        return f"Switch({self.width:g}/{LENGTH:g} um, ng={self.fingers}, corners {', '.join(self.figures)})"


def size_switch(design, units, side, starts, corners=("ss_hot",), workers=None, target_uv=None, widths=WIDTHS,
                prefix="size"):
    """Least width on the grid whose discharge settles within target_uv (half the reset limit unless given)
    at every corner. starts maps each corner to its start level, the end-of-window level of the ramp."""
    values = inputs(design)
    corners = [corner_of(corner) for corner in corners]
    if not corners:
        raise SwitchError("no corner given")
    if target_uv is None:
        target_uv = reset_limit() / 2
    target_uv = positive("target_uv", target_uv)
    widths = sorted({positive("switch width", width) for width in widths})
    if not widths:
        raise SwitchError("no switch width to try")
    levels = {}
    for corner in corners:
        if corner.name not in starts:
            raise SwitchError(f"no start level for corner {corner.name}")
        levels[corner.name] = min(corner.vdd, positive(f"start level at {corner.name}", starts[corner.name]))

    runs, keys = [], []
    for width in widths:
        for corner in corners:
            name = f"{RUNS}/{prefix}_w{width:g}_{corner.name}"
            runs.append(spice.Run(name, discharge_deck(width, units, side, corner, levels[corner.name], design),
                                  measures=DISCHARGE_FIGURES))
            keys.append((width, corner.name))
    results = spice.run_all(runs, workers=workers)
    measured = [(width, corner, result.measures) for (width, corner), result in zip(keys, results)]

    chosen = pick_width([(width, corner, figures["settle_uv"]) for width, corner, figures in measured], target_uv,
                        [corner.name for corner in corners])
    figures = {}
    for width, corner, found in measured:
        if width == chosen:
            ron, off = switch_resistance(width, corner, values.vstart)
            figures[corner] = dict(found, start_v=levels[corner], ron_kohm=ron / 1e3, off_gohm=off / 1e9)
    return Switch(width=chosen, fingers=switch_fingers(chosen), target_uv=target_uv, figures=figures,
                  runs=measured)


# follower

class GridDevice:
    """One device size at one corner on the table's own drain and gate grid, bulk on source.

    Points between drain grid lines are interpolated linearly (in log for currents and conductances), which
    is faster than Table.curves by far and close enough to rank candidates.
    """

    LOGARITHMIC = ("ids", "gm", "gds")

    def __init__(self, device, corner, length, width):
        self.device, self.corner, self.length, self.width = device, corner, length, width
        self.fingers = device_fingers(width)
        table = tables.load(device, corner)
        l = table.length_index(length)
        self.vgs, self.vds = table.data["vgs"], table.data["vds"]
        self.values = {}
        for quantity in ("ids", "gm", "gds", "gjd", "vdss", "cgg"):
            total = 0.0
            for f, weight in table.finger_weights(width / self.fingers):
                total = total + weight * table.data[quantity][f, l, 0]
            self.values[quantity] = total
        self.values["gds"] = np.maximum(self.values["gds"] - self.values["gjd"], 1e-30)

    def at(self, vds, current):
        """gm, gds, cgg and ids (scaled to the width), vgs and vdsat at a drain voltage and current."""
        if not self.vds[1] <= vds <= self.vds[-1]:
            raise FollowerError(f"{self.device} {self.width:g}/{self.length:g} um at {self.corner}: drain voltage "
                                f"{vds:.3f} V is outside {self.vds[1]:g} to {self.vds[-1]:g} V")
        upper = int(np.searchsorted(self.vds, vds))
        upper = min(max(upper, 1), len(self.vds) - 1)
        lower = upper - 1
        fraction = (vds - self.vds[lower]) / (self.vds[upper] - self.vds[lower])
        curves = {}
        for quantity, values in self.values.items():
            if quantity == "gjd":
                continue
            if quantity in self.LOGARITHMIC:
                low = np.log(np.maximum(values[lower], 1e-30))
                high = np.log(np.maximum(values[upper], 1e-30))
                curves[quantity] = low + fraction * (high - low)
            else:
                curves[quantity] = values[lower] + fraction * (values[upper] - values[lower])

        density = current / (self.width * 1e-6)
        used = np.exp(curves["ids"]) >= tables.DENSITY_FLOOR
        if not used.any() or not np.all(np.diff(curves["ids"][used]) > 0):
            raise FollowerError(f"{self.device} current at {self.corner} does not rise with its gate voltage")
        log_ids, gates = curves["ids"][used], self.vgs[used]
        if not log_ids[0] <= math.log(density) <= log_ids[-1]:
            raise FollowerError(f"{self.device} {self.width:g}/{self.length:g} um at {self.corner}: "
                                f"{current:.3g} A is outside the table's gate sweep")
        gate = float(np.interp(math.log(density), log_ids, gates))
        point = {"vgs": gate, "vds": vds}
        for quantity, curve in curves.items():
            value = float(np.interp(gate, self.vgs, curve))
            if quantity in self.LOGARITHMIC:
                value = math.exp(value)
            point[quantity] = value * self.width * 1e-6 if quantity in ("ids", "gm", "gds", "cgg") else value
        point["vdsat"] = point.pop("vdss")
        return point

    def grid_value(self, quantity, vds, vgs):
        """One quantity (scaled to the width where it scales with it) at a drain and gate voltage of the grid's
        span. Currents and conductances are interpolated in log along the drain above its first step, and
        linearly from 0 V below it."""
        if not 0 <= vds <= self.vds[-1] + 1e-9 or not self.vgs[0] - 1e-9 <= vgs <= self.vgs[-1] + 1e-9:
            raise FollowerError(f"{self.device} {self.width:g}/{self.length:g} um at {self.corner}: "
                                f"{vds:.3f} V drain, {vgs:.3f} V gate is outside the table")
        values = self.values[quantity]
        column = np.array([np.interp(vgs, self.vgs, row) for row in values])
        if quantity in self.LOGARITHMIC and vds >= self.vds[1]:
            value = math.exp(float(np.interp(vds, self.vds[1:], np.log(np.maximum(column[1:], 1e-30)))))
        else:
            value = float(np.interp(vds, self.vds, column))
        return value * self.width * 1e-6 if quantity in ("ids", "gm", "gds", "cgg") else value

    def conductance(self, vgs):
        """Channel conductance over the first drain step of the table at a gate voltage (S)."""
        step = float(self.vds[1])
        density = math.exp(float(np.interp(vgs, self.vgs, np.log(np.maximum(self.values["ids"][1], 1e-30)))))
        return density * self.width * 1e-6 / step

    def diode(self, current):
        """Operating point with the drain on the gate."""
        vds = 0.3
        for _ in range(20):
            point = self.at(vds, current)
            if abs(point["vgs"] - vds) < 1e-4:
                return point
            vds = point["vgs"]
        raise FollowerError(f"diode {self.device} {self.width:g}/{self.length:g} um at {self.corner} does not settle")


def mismatch_coefficients(path=None):
    """The kit's mismatch parameters, {device: {delvto, factuo, dw, dl}}. delvto is sigma(Vt) in V um and
    factuo the relative sigma of the current factor in um, both over sqrt(W L), and dw, dl are sigmas in m."""
    path = Path(path) if path else kit.model_folder() / MISMATCH
    if not path.is_file():
        raise FollowerError(f"no mismatch library at {path}")
    text = path.read_text()
    found = {}
    for device in ("nmos", "pmos"):
        found[device] = {}
        for key in MISMATCH_KEYS:
            name = f"sg13g2_lv_{device}_{key}_mm"
            matches = re.findall(rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE | re.IGNORECASE)
            if len(matches) != 1:
                raise FollowerError(f"{path} has {len(matches)} values of {name}, not one")
            found[device][key] = float(matches[0])
    return found


def device_sigma(coefficients, width, length, gm_id):
    """Threshold and current-factor parts (V) of the offset sigma of one device, the current factor (with the
    drawn width and length spread) referred to its gate by gm/ID. A matched pair has sqrt(2) times these."""
    area = width * length
    threshold = coefficients["delvto"] / math.sqrt(area)
    factor = math.hypot(coefficients["factuo"] / math.sqrt(area),
                        math.hypot(coefficients["dw"] / (width * 1e-6), coefficients["dl"] / (length * 1e-6)))
    return threshold, factor / gm_id


@dataclass
class Follower:
    """Sizes as (width, length) in um. The pair sits in its own n-well on its common source, the tail and
    the enable switch have theirs on vdd, and the enable switch is on the vdd side of the tail. The sources
    of both load devices share the node fls, which the source switch ties to vss while rst is low. While rst
    is asserted the source switch is off and the hold switch ties the gate of the load to fls. An inverter of
    rst, both of its devices at the size inverter, drives the gate of the source switch."""

    pair: tuple
    load: tuple
    tail: tuple
    enable: tuple
    tail_current: float
    gain_target: float
    figures: dict
    hold: tuple = None
    hold_figures: dict = field(default_factory=dict)
    source_switch: tuple = None
    source_figures: dict = field(default_factory=dict)
    inverter: tuple = None

    def shortfalls(self):
        """Levels below the tail limit where the gain misses its target, as (corner, level, gain)."""
        missed = []
        for corner, found in self.figures.items():
            for level, gain in zip(found["levels"], found["gain"]):
                if level <= found["tail_level"] + 1e-9 and gain < self.gain_target:
                    missed.append((corner, level, gain))
        return missed

    def __repr__(self):
        return (f"Follower(pair {self.pair[0]:g}/{self.pair[1]:g}, load {self.load[0]:g}/{self.load[1]:g}, "
                f"tail {self.tail_current * 1e6:g} uA)")


def follower_point(corner, pair, load, tail, enable, tail_current, level, devices=None):
    """Operating point of the follower with mid at level, from the tables."""
    corner = corner_of(corner)
    devices = devices if devices is not None else {}

    def device(kind, size):
        key = (kind, corner.name, size)
        if key not in devices:
            devices[key] = GridDevice(kind, corner.name, size[1], size[0])
        return devices[key]

    half = tail_current / 2
    inverting = device("pmos", pair).diode(half)
    common = level + inverting["vgs"]
    diode = device("nmos", load).diode(half)
    noninverting = device("pmos", pair).at(common - diode["vgs"], half)
    output = device("nmos", load).at(level, half)

    drop = tail_current / device("pmos", enable).conductance(corner.vdd)
    tail_vds = corner.vdd - drop - common
    tail_device = device("pmos", tail)
    tail_point = tail_device.at(max(tail_vds, float(tail_device.vds[1])), tail_current)

    gm = (inverting["gm"] + noninverting["gm"]) / 2
    gain = gm / (inverting["gds"] + output["gds"])
    return {"gain": gain / (1 + gain), "open_loop": gain, "common": common, "cgg": noninverting["cgg"],
            "input_margin": noninverting["vds"] - noninverting["vdsat"],
            "tail_margin": tail_vds - tail_point["vdsat"],
            "gm_in": gm, "gm_id_in": gm / half, "gm_load": output["gm"], "gm_id_load": output["gm"] / half,
            "enable_drop": drop}


def follower_figures(corner, pair, load, tail, enable, tail_current, levels=LEVELS, coefficients=None,
                     devices=None):
    """Gain, headroom, input capacitance and offset of one follower at one corner over the levels."""
    corner = corner_of(corner)
    coefficients = coefficients or mismatch_coefficients()
    points = [follower_point(corner, pair, load, tail, enable, tail_current, level, devices) for level in levels]

    # tail limit, where its Vds falls to Vdsat
    margins = [point["tail_margin"] for point in points]
    if margins[0] < 0:
        raise FollowerError(f"follower tail at {corner.name} is out of saturation already at {levels[0]:g} V")
    tail_level, leaves = levels[-1], False
    for index in range(1, len(levels)):
        if margins[index] < 0:
            low, high = margins[index - 1], margins[index]
            tail_level = levels[index - 1] + (levels[index] - levels[index - 1]) * low / (low - high)
            leaves = True
            break

    bottom = points[0]
    pair_vt, pair_factor = device_sigma(coefficients["pmos"], *pair, bottom["gm_id_in"])
    load_vt, load_factor = device_sigma(coefficients["nmos"], *load, bottom["gm_id_load"])
    ratio = bottom["gm_load"] / bottom["gm_in"]
    offset = math.sqrt(2) * math.sqrt(pair_vt ** 2 + pair_factor ** 2
                                      + (ratio * load_vt) ** 2 + (ratio * load_factor) ** 2)
    return {"levels": list(levels), "gain": [point["gain"] for point in points],
            "tail_margin": margins, "tail_level": tail_level, "tail_leaves": leaves, "cgg": bottom["cgg"],
            "offset_sigma": offset,
            "input_margin": min(point["input_margin"] for point in points),
            "gm_id_in": bottom["gm_id_in"], "gm_id_load": bottom["gm_id_load"],
            "enable_drop": bottom["enable_drop"]}


def size_follower(design=DESIGN, tail_current=1e-6, corners=None, tail=TAIL, enable=ENABLE,
                  pair_lengths=PAIR_LENGTHS, pair_widths=PAIR_WIDTHS, load_lengths=LOAD_LENGTHS,
                  load_widths=LOAD_WIDTHS, input_cap_limit=INPUT_CAP_LIMIT, gain_target=GAIN_TARGET, strict=True):
    """Pair and load of the follower from the tables.

    Of the candidates whose ramp-side input device stays under input_cap_limit, the one with the least
    error at the bottom of the span, (1 - gain) x level + 3 sigma of offset at the worst corner, is taken,
    because the switch leaks most there. With strict, a follower that misses gain_target anywhere between
    the bottom of the span and its tail limit is refused.
    """
    values = inputs(design)
    tail_current = positive("tail current", tail_current)
    corners = [corner_of(corner) for corner in (corners or [each.name for each in kit.corners()])]
    if not corners:
        raise FollowerError("no corner given")
    levels = tuple(level for level in LEVELS if values.span_low - 1e-9 <= level <= values.span_high + 1e-9)
    if not levels or abs(levels[0] - values.span_low) > 1e-9:
        raise FollowerError(f"the span {values.span_low:g} to {values.span_high:g} V does not start on a level of "
                            f"the follower sweep")
    coefficients = mismatch_coefficients()
    devices = {}

    best, rejected = None, []
    for pair in [(width, length) for length in pair_lengths for width in pair_widths]:
        for load in [(width, length) for length in load_lengths for width in load_widths]:
            try:
                figures = {corner.name: follower_figures(corner, pair, load, tail, enable, tail_current, levels,
                                                         coefficients, devices) for corner in corners}
            except (FollowerError, tables.TableError) as error:
                rejected.append((pair, load, str(error)))
                continue
            if max(found["cgg"] for found in figures.values()) > input_cap_limit:
                rejected.append((pair, load, "input capacitance above the limit"))
                continue
            error = max((1 - found["gain"][0]) * levels[0] + SIGMAS * found["offset_sigma"]
                        for found in figures.values())
            if best is None or error < best[0] - 1e-12:
                best = (error, pair, load, figures)
    if best is None:
        reasons = "; ".join(f"pair {pair}, load {load}: {reason}" for pair, load, reason in rejected[:3])
        raise FollowerError(f"no follower candidate works at every corner ({reasons})")

    _, pair, load, figures = best
    hold, hold_figures = size_hold(values, load, tail_current, corners, devices=devices)
    source_switch, source_figures = size_source_switch(values, figures, tail_current, devices=devices)
    follower = Follower(pair=pair, load=load, tail=tuple(tail), enable=tuple(enable), tail_current=tail_current,
                        gain_target=gain_target, figures=figures, hold=hold, hold_figures=hold_figures,
                        source_switch=source_switch, source_figures=source_figures, inverter=INVERTER)
    missed = follower.shortfalls()
    if strict and missed:
        corner, level, gain = min(missed, key=lambda each: each[2])
        raise FollowerError(f"follower gain misses {gain_target:g} at {len(missed)} levels below its tail limit: "
                            f"the best follower (pair {pair[0]:g}/{pair[1]:g} um, load {load[0]:g}/{load[1]:g} um) "
                            f"reaches {gain:.4f} at {level:g} V, {corner}")
    return follower


# hold switch on the gate of the follower's load

# drain of a device drawn without ad and pd, as the kit's model makes it (its z1 and z2, in um)
KIT_END_DIFFUSION = 0.34
KIT_INNER_DIFFUSION = 0.38

HOLD_PULL_SHARE = 0.01          # of the reset, for the load's Vgs to fall to HOLD_PULL_REST of its level
HOLD_PULL_REST = 0.1
HOLD_LEAK_SHARE = 0.01          # of the load's current
HOLD_CAP_SHARE = 0.05           # of the capacitance on fa, which sets its recovery after rst falls
PULL_POINTS = 200


def kit_drain(width, fingers):
    """Drain area (um2) and perimeter (um) that the kit's model gives a device drawn without them."""
    finger = width / fingers
    if fingers % 2:
        inner = (fingers - 1) / 2
        return (finger * (KIT_END_DIFFUSION + inner * KIT_INNER_DIFFUSION),
                2 * (finger * (inner + 1) + KIT_END_DIFFUSION + inner * KIT_INNER_DIFFUSION))
    return finger * KIT_INNER_DIFFUSION / 2 * fingers, (finger + KIT_INNER_DIFFUSION) * fingers


def hold_figures(corner, load, hold, tail_current, values, devices=None):
    """What a hold switch of hold = (width, length) from fa to fls does at one corner, from the tables.

    fa sits the Vgs of the load's diode at half the tail current above fls, and carries the gates of both
    load devices and the switch's drain. pull_s is the time the switch, on at vdd, takes to bring that Vgs
    down to HOLD_PULL_REST of its level, with the gate capacitance of the load at each voltage on the way
    (the diode's drain on fa, the other's on the middle node at vstart). fls is taken as held at vss, as
    the source switch holds it until the inverter turns it off. Once fls floats, fa's charge only has the
    few fF of fls to fill, so the Vgs falls faster than with fls held. leak_a is the switch's off current
    from fa to fls during the ramp, channel and drain junction, and hold_cap_f the capacitance it adds to
    fa. fls then sits within the source switch's drop of vss, so the switch is looked up with its source
    on vss.
    """
    corner = corner_of(corner)
    devices = devices if devices is not None else {}

    def device(size):
        key = ("nmos", corner.name, tuple(size))
        if key not in devices:
            devices[key] = GridDevice("nmos", corner.name, size[1], size[0])
        return devices[key]

    half = tail_current / 2
    load_device = device(load)
    level = load_device.diode(half)["vgs"]

    width, length = hold
    width = positive("hold switch width", width)
    holder = device((width, length))
    fingers = holder.fingers
    table = tables.load("nmos", corner.name)
    if abs(holder.vgs[0]) > 1e-9 or abs(holder.vgs[-1] - corner.vdd) > 1e-9:
        raise FollowerError(f"the nmos table at {corner.name} does not sweep the gate from 0 V to vdd")
    curves = table.curves(length, level, finger=width / fingers)
    area, perimeter = kit_drain(width, fingers)
    junction_leak, _, junction_cap = table.junction(level, area, perimeter, width, fingers)
    leak = float(curves["ids"][0]) * width * 1e-6 + junction_leak
    hold_cap = float(curves["cgd"][0]) * width * 1e-6 + junction_cap

    voltages = np.linspace(HOLD_PULL_REST * level, level, PULL_POINTS)
    capacitance = np.array([load_device.grid_value("cgg", voltage, voltage)
                            + load_device.grid_value("cgg", values.vstart, voltage) for voltage in voltages]) + hold_cap
    current = np.array([holder.grid_value("ids", voltage, corner.vdd) for voltage in voltages])
    pull = float(np.sum((capacitance[1:] / current[1:] + capacitance[:-1] / current[:-1]) / 2 * np.diff(voltages)))
    return {"fa_v": level, "fa_cap_f": float(capacitance[-1]), "hold_cap_f": hold_cap,
            "cap_share": hold_cap / float(capacitance[-1]), "pull_s": pull, "leak_a": leak, "leak_share": leak / half}


def check_figures(figures, what, names, zero):
    """Figures of every width ({width: {corner: figures}}) at one set of corners, each named figure a finite
    number, positive or, with zero, at least 0."""
    if not figures:
        raise FollowerError(f"no {what} figures")
    corners = None
    for width, found in figures.items():
        if not found:
            raise FollowerError(f"no corner figures for the {what} of {width:g} um")
        if corners is None:
            corners = set(found)
        elif set(found) != corners:
            raise FollowerError(f"the {what} of {width:g} um has figures at {', '.join(sorted(found))}, not at "
                                f"{', '.join(sorted(corners))}")
        for corner, each in found.items():
            for name in names:
                value = each.get(name)
                if (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                        or value < 0 or (value == 0 and not zero)):
                    raise FollowerError(f"{name} = {value!r} of the {what} of {width:g} um at {corner} is not a "
                                        f"valid figure")


def pick_hold(figures, pull_limit, leak_limit=HOLD_LEAK_SHARE, cap_limit=HOLD_CAP_SHARE):
    """Narrowest width whose pull-down takes at most pull_limit (s) at every corner. figures maps each width
    to {corner: hold_figures}. A wider switch only leaks more into fa and loads it more, so the narrowest
    one is refused when its leakage or its share of fa's capacitance is above its limit at any corner."""
    check_figures(figures, "hold switch", ("pull_s", "leak_share", "cap_share"), zero=True)

    chosen = next((width for width in sorted(figures)
                   if all(each["pull_s"] <= pull_limit for each in figures[width].values())), None)
    if chosen is None:
        widest = max(figures)
        corner = max(figures[widest], key=lambda name: figures[widest][name]["pull_s"])
        raise FollowerError(f"no hold switch up to {widest:g} um pulls the gate of the follower's load to its source "
                            f"within {pull_limit * 1e9:.4g} ns at {corner}: it takes "
                            f"{figures[widest][corner]['pull_s'] * 1e9:.4g} ns")
    found = figures[chosen]
    corner = max(found, key=lambda name: found[name]["leak_share"])
    if found[corner]["leak_share"] > leak_limit:
        raise FollowerError(f"the hold switch of {chosen:g} um leaks {found[corner]['leak_share']:.3g} of the "
                            f"load's current into its gate at {corner}, above {leak_limit:g}")
    corner = max(found, key=lambda name: found[name]["cap_share"])
    if found[corner]["cap_share"] > cap_limit:
        raise FollowerError(f"the hold switch of {chosen:g} um is {found[corner]['cap_share']:.3g} of the "
                            f"capacitance on its gate at {corner}, above {cap_limit:g}")
    return chosen


def size_hold(values, load, tail_current, corners, widths=HOLD_WIDTHS, devices=None):
    """The hold switch at the least length, because off at the hot corners a longer NMOS of this kit leaks
    more, and at the narrowest width of pick_hold. Returns (width, length) and its figures per corner."""
    figures = {width: {corner_of(corner).name: hold_figures(corner, load, (width, LENGTH), tail_current, values,
                                                            devices)
                       for corner in corners}
               for width in widths}
    width = pick_hold(figures, HOLD_PULL_SHARE * values.reset_s)
    return (width, LENGTH), figures[width]


# source switch of the follower's load and its inverter

# The inverter only drives the gate of the source switch, a few fF, so both its devices are the narrowest
# width of the tables at the least length. A wider one would only draw more off current from vdd.
INVERTER = (0.5, 0.13)
SOURCE_WIDTHS = tables.FINGERS
SOURCE_DROP_SHARE = 0.01        # of the load's Vds at span_low


def source_figures(corner, width, tail_current, gain, span_low, devices=None):
    """Drop of a source switch of width (um, at LENGTH) at one corner, from the tables.

    The whole tail current flows through the switch, on at vdd, into vss. Its resistance is the channel
    conductance over the first drain step of the table. The headroom is the Vds of the load's output
    device with the ramp at span_low, the middle node there less fls, taken as gain x span_low.
    """
    corner = corner_of(corner)
    devices = devices if devices is not None else {}
    width = positive("source switch width", width)
    key = ("nmos", corner.name, (width, LENGTH))
    if key not in devices:
        devices[key] = GridDevice("nmos", corner.name, LENGTH, width)
    resistance = 1 / devices[key].conductance(corner.vdd)
    headroom = gain * span_low
    drop = tail_current * resistance
    return {"ron_ohm": resistance, "drop_v": drop, "headroom_v": headroom, "share": drop / headroom}


def pick_source_switch(figures, share=SOURCE_DROP_SHARE):
    """Narrowest width whose drop is at most share of the load's headroom at every corner. figures maps each
    width to {corner: source_figures}."""
    check_figures(figures, "source switch", ("drop_v", "headroom_v"), zero=False)

    def worst(width):
        found = figures[width]
        corner = max(found, key=lambda name: found[name]["drop_v"] / found[name]["headroom_v"])
        return corner, found[corner]["drop_v"] / found[corner]["headroom_v"]

    for width in sorted(figures):
        if worst(width)[1] <= share:
            return width
    widest = max(figures)
    corner, found = worst(widest)
    raise FollowerError(f"no source switch up to {widest:g} um keeps its drop within {share:g} of the load's "
                        f"headroom at {corner}: it drops {found:.3g} of it")


def size_source_switch(values, figures, tail_current, widths=SOURCE_WIDTHS, share=SOURCE_DROP_SHARE, devices=None):
    """The source switch at the least length, because off at the hot corners a longer NMOS of this kit leaks
    more, and at the narrowest width of pick_source_switch. figures are the follower's own per corner, whose
    gain at span_low gives the load's headroom. Returns (width, length) and its figures per corner."""
    found = {}
    for width in widths:
        found[width] = {}
        for corner, each in figures.items():
            if abs(each["levels"][0] - values.span_low) > 1e-9:
                raise FollowerError(f"the follower's figures at {corner} start at {each['levels'][0]:g} V, not at "
                                    f"span_low ({values.span_low:g} V)")
            found[width][corner] = source_figures(corner, width, tail_current, each["gain"][0], values.span_low,
                                                  devices)
    width = pick_source_switch(found, share)
    return (width, LENGTH), found[width]


# leakage of the ramp-side switch

def leakage_residual(levels, currents, capacitance=BANK, slope=None, span=(0.10, 0.80), design=DESIGN):
    """Largest residual (uV) of a least-squares line over the span that a leakage current leaves on the ramp.

    currents (A, positive out of the ramp) are given at levels (V) of the ramp and interpolated linearly.
    The ramp rises at slope (V/s, from the design unless given) on capacitance (F) less the leakage.
    """
    levels = np.asarray(levels, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if levels.ndim != 1 or levels.shape != currents.shape or levels.size < 2:
        raise SwitchError("levels and currents must be equal one-dimensional lists of at least two points")
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(currents)):
        raise SwitchError("levels and currents must be finite")
    if not np.all(np.diff(levels) > 0):
        raise SwitchError("levels must rise")
    capacitance = positive("capacitance", capacitance)
    slope = positive("slope", slope if slope is not None else inputs(design).slope)
    low, high = span
    if not levels[0] - 1e-9 <= low < high <= levels[-1] + 1e-9:
        raise SwitchError(f"the currents cover {levels[0]:g} to {levels[-1]:g} V, not the span {low:g} to {high:g} V")

    voltage = np.linspace(low, high, 4001)
    rate = slope - np.interp(voltage, levels, currents) / capacitance
    if np.any(rate <= 0):
        raise SwitchError("the leakage stops the ramp inside the span")
    inverse = 1 / rate
    time = np.concatenate([[0.0], np.cumsum((inverse[1:] + inverse[:-1]) / 2 * np.diff(voltage))])

    # the converter samples in time, so the line is fitted on an even time grid
    even = np.linspace(0, time[-1], 4001)
    ramp = np.interp(even, time, voltage)
    fit = np.polyval(np.polyfit(even, ramp, 1), even)
    return float(np.max(np.abs(ramp - fit)) * 1e6)


def leak_deck(width, corner):
    """DC sweep of the ramp-side switch off, its source at each level and its drain a little above or below."""
    corner = corner_of(corner)
    fingers = switch_fingers(width)
    lines = [f"pacro switch leakage {width:g}/{LENGTH:g} um, {corner.name}"] + corner.header()
    lines += [f"vsource s 0 {SOURCE_LEVELS[0]:g}", "vdrain d s 0",
              f"xm d 0 s 0 sg13_lv_nmos w={width:g}u l={LENGTH:g}u ng={fingers}",
              ".control", "set num_threads=1", "save i(vdrain)",
              f"dc vdrain {DRAIN_OFFSETS[0]:g} {DRAIN_OFFSETS[1]:g} {DRAIN_OFFSETS[2]:g} "
              f"vsource {SOURCE_LEVELS[0]:g} {SOURCE_LEVELS[1]:g} {SOURCE_LEVELS[2]:g}",
              "write leak.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_axis(start, stop, step):
    return np.round(np.arange(start, stop + step / 2, step), 6)


class Leakage:
    """Drain current of the ramp-side switch (A, positive into its drain) against source level and Vds."""

    def __init__(self, result):
        sources, offsets = sweep_axis(*SOURCE_LEVELS), sweep_axis(*DRAIN_OFFSETS)
        plot = result.plots["leak.raw"]
        if "i(vdrain)" not in plot:
            raise SwitchError(f"i(vdrain) missing from {result.folder / 'leak.raw'}")
        current = np.real(plot["i(vdrain)"])
        if current.size != sources.size * offsets.size:
            raise SwitchError(f"leak.raw in {result.folder} has {current.size} points, "
                              f"expected {sources.size * offsets.size}")
        # the source of vdrain is its positive end on the drain, so the device current is its negative
        self.current = -current.reshape(sources.size, offsets.size)
        self.sources, self.offsets = sources, offsets

    def at(self, sources, offsets):
        sources, offsets = np.asarray(sources, dtype=float), np.asarray(offsets, dtype=float)
        if np.any(sources < self.sources[0] - 1e-9) or np.any(sources > self.sources[-1] + 1e-9):
            raise SwitchError(f"source level outside the leakage sweep ({self.sources[0]:g} to {self.sources[-1]:g} V)")
        if np.any(offsets < self.offsets[0] - 1e-9) or np.any(offsets > self.offsets[-1] + 1e-9):
            raise SwitchError(f"follower error of {np.max(np.abs(offsets)) * 1e3:.1f} mV is outside the leakage sweep "
                              f"(+-{self.offsets[-1] * 1e3:g} mV)")
        interpolate = RegularGridInterpolator((self.sources, self.offsets), self.current)
        return interpolate(np.stack([sources, offsets], axis=-1))


def follower_deck(follower, width, corner, design=DESIGN):
    """DC sweep of the ramp through the follower, with both switches and the hold switch off, the source
    switch of the load on through its inverter, and vstart through its resistance.

    The tail is mirrored from an ideal current into a twin of the tail device.
    """
    corner = corner_of(corner)
    for name in ("hold", "source_switch", "inverter"):
        if getattr(follower, name) is None:
            raise FollowerError(f"{follower!r} has no {name.replace('_', ' ')}")
    values = inputs(design)
    fingers = switch_fingers(width)

    def pmos(name, drain, gate, source, bulk, size):
        return (f"{name} {drain} {gate} {source} {bulk} sg13_lv_pmos w={size[0]:g}u l={size[1]:g}u "
                f"ng={device_fingers(size[0])}")

    def nmos(name, drain, gate, source, size):
        return (f"{name} {drain} {gate} {source} vss sg13_lv_nmos w={size[0]:g}u l={size[1]:g}u "
                f"ng={device_fingers(size[0])}")

    inverter = follower.inverter

    lines = [f"pacro switch follower {follower!r}, switch {width:g}/{LENGTH:g} um, {corner.name}"] + corner.header()
    lines += [f"vdd vdd 0 {corner.vdd:g}", "vvss vss 0 0", "vrst rst 0 0", f"vramp ramp 0 {FOLLOWER_SWEEP[0]:g}",
              f"vstart vstart 0 {values.vstart:g}", f"rstart pin vstart {values.vstart_resistance:g}",
              f"ibias bias 0 {follower.tail_current:g}",
              pmos("xbias", "bias", "bias", "vdd", "vdd", follower.tail),
              pmos("xenable", "top", "rst", "vdd", "vdd", follower.enable),
              pmos("xtail", "common", "bias", "top", "vdd", follower.tail),
              pmos("xplus", "diode", "ramp", "common", "common", follower.pair),
              pmos("xminus", "mid", "mid", "common", "common", follower.pair),
              nmos("xdiode", "diode", "diode", "common_load", follower.load),
              nmos("xload", "mid", "diode", "common_load", follower.load),
              nmos("xhold", "diode", "rst", "common_load", follower.hold),
              nmos("xsource", "common_load", "rstb", "vss", follower.source_switch),
              pmos("xinverterp", "rstb", "rst", "vdd", "vdd", inverter),
              nmos("xinvertern", "rstb", "rst", "vss", inverter),
              "vsense ramp drain 0",
              f"xmramp drain rst mid vss sg13_lv_nmos w={width:g}u l={LENGTH:g}u ng={fingers}",
              f"xmstart mid rst pin vss sg13_lv_nmos w={width:g}u l={LENGTH:g}u ng={fingers}"]
    tail = tables.internal("xtail", "pmos")
    lines += [".control", "set num_threads=1", f"save v(ramp) v(mid) i(vsense) {tail}[vds] {tail}[vdss]",
              f"dc vramp {FOLLOWER_SWEEP[0]:g} {FOLLOWER_SWEEP[1]:g} {FOLLOWER_SWEEP[2]:g}",
              "write follower.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def predict_leakage(width, follower, design=DESIGN, corners=None, capacitance=BANK, workers=None, prefix="leak"):
    """Leakage of the ramp-side switch over the span and the residual it leaves on the ramp, per corner.

    The prediction takes the follower error as (1 - gain) x level plus or minus 3 sigma of offset, with the
    gain from the tables, and the switch current from a DC sweep of one device (the table's own off-current
    sweep holds its source at 0.10 V only). A DC sweep of the follower with both switches gives the same
    figures from its simulated error, as a check.
    """
    values = inputs(design)
    corners = [corner_of(corner) for corner in (corners or list(follower.figures))]
    missing = [corner.name for corner in corners if corner.name not in follower.figures]
    if missing:
        raise FollowerError(f"the follower has no figures at {', '.join(missing)}")
    runs = []
    for corner in corners:
        runs.append(spice.Run(f"{RUNS}/{prefix}_sweep_{corner.name}", leak_deck(width, corner), raws=("leak.raw",)))
        runs.append(spice.Run(f"{RUNS}/{prefix}_follower_{corner.name}", follower_deck(follower, width, corner, design),
                              raws=("follower.raw",)))
    results = spice.run_all(runs, workers=workers)

    span = (values.span_low, values.span_high)
    level = np.round(np.arange(values.span_low, values.span_high + 0.0025, 0.005), 6)
    tail_name = tables.internal("xtail", "pmos")
    figures = {}
    for index, corner in enumerate(corners):
        # predicted error and its residuals
        leakage = Leakage(results[2 * index])
        found = follower.figures[corner.name]
        gain = np.interp(level, found["levels"], found["gain"])
        spread = SIGMAS * found["offset_sigma"]

        def residual(error):
            return leakage_residual(level, leakage.at(level - error, error), capacitance, values.slope, span)

        nominal = (1 - gain) * level
        plus, minus = nominal + spread, nominal - spread
        beyond = np.where(level > found["tail_level"], leakage.offsets[-1], plus)

        # the follower bench
        bench = results[2 * index + 1]
        plot = bench.plots["follower.raw"]
        for name in ("v(ramp)", "v(mid)", "i(vsense)", f"{tail_name}[vds]", f"{tail_name}[vdss]"):
            if name not in plot:
                raise FollowerError(f"{name} missing from {bench.folder / 'follower.raw'}")
        ramp, mid = np.real(plot["v(ramp)"]), np.real(plot["v(mid)"])
        simulated = np.interp(level, ramp, ramp - mid)
        current = np.interp(level, ramp, np.real(plot["i(vsense)"]))
        slope = np.gradient(mid, ramp)
        tail_margin = np.abs(np.real(plot[f"{tail_name}[vds]"])) - np.abs(np.real(plot[f"{tail_name}[vdss]"]))
        outside = ramp[(tail_margin < 0) & (ramp >= values.span_low)]

        # the table's own off-current sweep at its 0.10 V source
        check = tables.load("nmos", corner.name).off_current(LENGTH, width, tables.OFF_SOURCE + plus[0],
                                                             finger=width / switch_fingers(width))
        swept = leakage.at([tables.OFF_SOURCE], [plus[0]])[0]

        figures[corner.name] = {
            "residual_uv": max(residual(plus), residual(minus)),
            "residual_plus_uv": residual(plus), "residual_minus_uv": residual(minus),
            "residual_nominal_uv": residual(nominal),
            "residual_beyond_tail_uv": residual(beyond),
            "residual_simulated_uv": leakage_residual(level, current, capacitance, values.slope, span),
            "residual_simulated_offset_uv": max(residual(simulated + spread), residual(simulated - spread)),
            "error_bottom_mv": (float(plus[0]) * 1e3, float(minus[0]) * 1e3),
            "error_simulated_bottom_mv": float(simulated[0]) * 1e3,
            "error_simulated_top_mv": float(simulated[-1]) * 1e3,
            "leak_bottom_pa": float(leakage.at([level[0] - plus[0]], [plus[0]])[0]) * 1e12,
            "leak_simulated_bottom_pa": float(current[0]) * 1e12,
            "leak_top_pa": float(leakage.at([level[-1] - plus[-1]], [plus[-1]])[0]) * 1e12,
            "gain_simulated": [float(np.interp(each, ramp, slope)) for each in found["levels"]],
            "tail_level_simulated": float(outside.min()) if outside.size else None,
            "table_check": (float(check), float(swept)),
        }
    return figures
