"""Sizing of the comparator stand-in stages that load the ramp in the benches."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from pacro import kit, spice, tables
from pacro.ramp.circuit import Cell

DESIGN = Path("designs/ramp12/design.toml")


# the ramp is taken this far either side of a level to read the step, far enough for the pair to have switched
SWING = 0.1

OVERLAP_STEP = 0.02
MISMATCH_LIB = "sg13g2_moslv_mismatch.lib"
MISMATCH_KEYS = ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm")


class LoadError(RuntimeError):
    pass


# inputs

@dataclass(frozen=True)
class Inputs:
    channels: int
    test_input: float
    tail_current: float
    vstart: float
    vstart_margin: float
    span_low: float
    span_high: float
    bits: int
    load_share: float

    @property
    def span(self):
        return self.span_high - self.span_low

    @property
    def lsb(self):
        return self.span / 2 ** self.bits

    def levels(self):
        """Levels at which the load patterns put the channels, by name."""
        return {"span_low": self.span_low, "third": self.span_low + self.span / 3,
                "two_thirds": self.span_low + 2 * self.span / 3, "test_input": self.test_input,
                "span_high": self.span_high}


def read_inputs(design=DESIGN):
    """The load's inputs from a loaded design or its design file."""
    from pacro.ramp import design as design_file

    where = str(design) if isinstance(design, (str, Path)) else "design"
    if isinstance(design, (str, Path)):
        try:
            design = design_file.load(design)
        except design_file.DesignError as error:
            raise LoadError(str(error)) from None
    ramp, load, margins = design.ramp, design.load, design.margins
    return make_inputs(where=where, channels=load.channels, test_input=load.test_input,
                       tail_current=load.tail_current_ua * 1e-6, vstart=ramp.vstart,
                       vstart_margin=margins.vstart_mv * 1e-3, span_low=ramp.span_low, span_high=ramp.span_high,
                       bits=ramp.bits, load_share=margins.load_share_uv * 1e-6)


def make_inputs(where="inputs", **values):
    for name in ("channels", "bits"):
        if values[name] != int(values[name]) or values[name] < 1:
            raise LoadError(f"{name} = {values[name]!r} in {where} must be a whole number of at least 1")
        values[name] = int(values[name])
    for name in ("tail_current", "vstart_margin", "load_share"):
        if not values[name] > 0:
            raise LoadError(f"{name} = {values[name]!r} in {where} must be positive")
    if not 0 < values["span_low"] < values["span_high"]:
        raise LoadError(f"span {values['span_low']} to {values['span_high']} V in {where} is not a rising span")
    if not values["span_low"] <= values["test_input"] <= values["span_high"]:
        raise LoadError(f"test_input = {values['test_input']} V in {where} lies outside the span")
    if not 0 < values["vstart"] < values["span_low"]:
        raise LoadError(f"vstart = {values['vstart']} V in {where} must lie between 0 V and the span")
    return Inputs(**values)


# sizes

@dataclass(frozen=True)
class Sizes:
    """Drawn sizes in um. Each device is one finger."""

    input_n: tuple = (0.57, 0.35)
    input_p: tuple = (0.57, 0.35)
    tail_n: tuple = (2.0, 1.0)
    tail_p: tuple = (2.0, 1.0)

    def __post_init__(self):
        for role in ("input_n", "input_p", "tail_n", "tail_p"):
            width, length = getattr(self, role)
            if width < tables.FINGERS[0] or width > tables.MAX_FINGER:
                raise LoadError(f"{role} width {width} um lies outside the tables' {tables.FINGERS[0]} to "
                                f"{tables.MAX_FINGER} um fingers")
            if not any(abs(length - each) < 1e-9 for each in tables.LENGTHS):
                raise LoadError(f"{role} length {length} um is not one of the tables' lengths")

    def of(self, device, role):
        return getattr(self, f"{role}_{device[0]}")


SIZES = Sizes()


# mismatch

def mismatch(device, kit_name=kit.KIT, path=None):
    """Mismatch coefficients of the kit's low-voltage device: delvto and factuo per sqrt(um2), dw and dl in m."""
    path = Path(path) if path else kit.model_folder(kit_name) / MISMATCH_LIB
    if not path.is_file():
        raise LoadError(f"no mismatch library at {path}")
    text = path.read_text()
    found = {}
    for key in MISMATCH_KEYS:
        name = f"sg13g2_lv_{device}_{key}"
        matches = re.findall(rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE | re.IGNORECASE)
        if len(matches) != 1:
            raise LoadError(f"{path} has {len(matches)} readable lines for {name}, not one")
        found[key] = float(matches[0])
        if not found[key] > 0:
            raise LoadError(f"{name} = {found[key]} in {path} is not positive")
    return found


def device_sigma(coefficients, width, length, gm_id=None):
    """Input-referred offset sigma (V) of one device. The current-factor terms (factuo and the absolute width
    and length spreads) are referred to the gate by 1/(gm/ID) and left out when gm_id is None."""
    if width <= 0 or length <= 0:
        raise LoadError(f"device of {width} x {length} um has no area")
    area = width * length
    threshold = coefficients["delvto_mm"] / math.sqrt(area)
    if gm_id is None:
        return threshold
    if not gm_id > 0:
        raise LoadError(f"gm/ID = {gm_id} is not positive")
    factor = math.sqrt(coefficients["factuo_mm"] ** 2 / area + (coefficients["dw_mm"] / (width * 1e-6)) ** 2
                       + (coefficients["dl_mm"] / (length * 1e-6)) ** 2)
    return math.hypot(threshold, factor / gm_id)


def pair_sigma(coefficients, width, length, gm_id=None):
    """Offset sigma (V) of a pair, two devices that mismatch independently."""
    return math.sqrt(2) * device_sigma(coefficients, width, length, gm_id)


# margins

def worst(figures, what):
    """The corner whose figure is largest in magnitude, and that figure."""
    if not figures:
        raise LoadError(f"no corner has a figure of {what}")
    for corner, value in figures.items():
        if value is None or not math.isfinite(value):
            raise LoadError(f"{what} at {corner} is {value!r}")
    corner = max(figures, key=lambda name: abs(figures[name]))
    return corner, figures[corner]


def vstart_bound(span_low, sigma, margin):
    return span_low - 3 * sigma - margin


def check_vstart(vstart, span_low, sigma, margin):
    """The highest vstart that a comparator three sigma low still sees below the span, with room to settle."""
    if not sigma > 0:
        raise LoadError(f"offset sigma of {sigma!r} V is not positive")
    bound = vstart_bound(span_low, sigma, margin)
    if vstart > bound:
        raise LoadError(f"vstart margin: vstart = {vstart * 1e3:.1f} mV lies above {bound * 1e3:.1f} mV, the span "
                        f"start {span_low * 1e3:.1f} mV less three sigma of offset ({sigma * 1e3:.2f} mV) "
                        f"less {margin * 1e3:.1f} mV")
    return bound


def check_capacitance(capacitance):
    if isinstance(capacitance, bool) or not isinstance(capacitance, (int, float)) or not capacitance > 0 \
            or not math.isfinite(capacitance):
        raise LoadError(f"bank capacitance of {capacitance!r} F is not a positive number")
    return capacitance


def full_scale_shift(step, capacitance, span):
    """Shift (V) of the full-scale crossing between loads that switch at the two ends of the span."""
    return abs(step) / check_capacitance(capacitance) * span


def check_shift(step, capacitance, span, limit):
    shift = full_scale_shift(step, capacitance, span)
    if shift > limit:
        raise LoadError(f"full-scale shift margin: a load step of {abs(step) * 1e15:.2f} fF on "
                        f"{capacitance * 1e12:.2f} pF moves the crossing by {shift * 1e6:.1f} uV, above "
                        f"{limit * 1e6:.1f} uV")
    return shift


# table surfaces

class Surface:
    """Table quantities of one drawn device at one corner, interpolated over gate, drain and bulk bias. Voltages
    are magnitudes, results are for the drawn width."""

    def __init__(self, device, corner, width, length):
        table = tables.load(device, corner)
        index = table.length_index(length)
        data = table.data
        self.device, self.corner, self.width, self.length = device, corner, width, length
        self.vdd = table.corner.vdd
        self.drains = data["vds"]
        self.interpolators, self.first_step = {}, {}
        for quantity in tables.QUANTITIES:
            values = sum(weight * data[quantity][finger, index] for finger, weight in table.finger_weights(width))
            if quantity in tables.LOGARITHMIC:
                # current and gm vanish at 0 V on the drain, so the first drain step is taken linearly
                self.first_step[quantity] = RegularGridInterpolator((data["vsb"], self.drains[:2], data["vgs"]),
                                                                    values[:, :2])
                axes, values = (data["vsb"], self.drains[1:], data["vgs"]), np.log(np.maximum(values[:, 1:], 1e-30))
            else:
                axes = (data["vsb"], self.drains, data["vgs"])
            self.interpolators[quantity] = RegularGridInterpolator(axes, values)
        self.limits = {"vgs": (0.0, float(data["vgs"][-1])), "vds": (0.0, float(self.drains[-1])),
                       "vsb": (0.0, float(data["vsb"][-1]))}

    def __call__(self, vgs, vds, vsb=0.0):
        for name, value in (("vgs", vgs), ("vds", vds), ("vsb", vsb)):
            low, high = self.limits[name]
            if not low - 1e-9 <= value <= high + 1e-9:
                raise LoadError(f"{self.device} {self.width:g}/{self.length:g} at {self.corner}: {name} = "
                                f"{value:.3f} V lies outside the table's {low:g} to {high:g} V")
        vgs, vds, vsb = (min(max(value, self.limits[name][0]), self.limits[name][1])
                         for name, value in (("vgs", vgs), ("vds", vds), ("vsb", vsb)))
        values = {}
        for quantity, interpolator in self.interpolators.items():
            if quantity in tables.LOGARITHMIC and vds < self.drains[1]:
                value = float(self.first_step[quantity]((vsb, vds, vgs)))
            elif quantity in tables.LOGARITHMIC:
                value = float(np.exp(interpolator((vsb, vds, vgs))))
            else:
                value = float(interpolator((vsb, vds, vgs)))
            values[quantity] = value * self.width * 1e-6 if quantity in tables.PER_WIDTH else value
        values["gds"] = max(values["gds"] - values["gjd"], 0.0)
        return values

    def gate_for(self, current, vds=None):
        """Gate voltage that carries current, at a given drain voltage or diode-connected."""
        def excess(vgs):
            return self(vgs, vgs if vds is None else vds)["ids"] - current

        low, high = 0.0, self.limits["vgs"][1]
        if not excess(low) < 0 < excess(high):
            raise LoadError(f"{self.device} {self.width:g}/{self.length:g} at {self.corner} cannot carry "
                            f"{current * 1e6:.3g} uA within the gate sweep")
        return brentq(excess, low, high, xtol=1e-7)


# overlap capacitance

def overlap_run(corner, sizes=SIZES):
    """DC sweep of both input devices with source, drain and bulk at 0 V. PSP reports the gate overlap and fringe
    capacitances (cgsol, cgdol) outside cgg, and the tables do not hold them."""
    corner = kit.corner(corner)
    lines = [f"pacro load overlap {corner.name}"] + corner.header() + ["vg g 0 0"]
    saves = []
    for device in tables.DEVICES:
        width, length = sizes.of(device, "input")
        lines.append(f"x{device} 0 g 0 0 {tables.DEVICES[device]} w={width:g}u l={length:g}u ng=1")
        saves += [f"{tables.internal('x' + device, device)}[{quantity}]" for quantity in ("cgsol", "cgdol")]
    lines += [".control", "set num_threads=1", *spice.save_lines(saves),
              f"dc vg {-corner.vdd:g} {corner.vdd:g} {OVERLAP_STEP:g}", "write overlap.raw", ".endc", ".end"]
    return spice.Run(name=f"load/overlap_{corner.name}", deck="\n".join(lines) + "\n", raws=("overlap.raw",))


class Overlap:
    """Overlap and fringe capacitance (F) of a drawn input device against the signed gate-to-terminal voltage."""

    def __init__(self, result, device, vdd):
        plot = result.plots["overlap.raw"]
        sweeps = [name for name in plot if not name.startswith("@")]
        if len(sweeps) != 1:
            raise LoadError(f"overlap sweep in {result.folder} has sweep vectors {sweeps}")
        self.gate = np.real(plot[sweeps[0]])
        expected = np.round(np.arange(-vdd, vdd + OVERLAP_STEP / 2, OVERLAP_STEP), 6)
        if self.gate.size != expected.size or np.max(np.abs(self.gate - expected)) > 1e-6:
            raise LoadError(f"overlap sweep in {result.folder} does not run from {-vdd} to {vdd} V")
        self.curves = {}
        for quantity in ("cgsol", "cgdol"):
            key = f"{tables.internal('x' + device, device)}[{quantity}]"
            if key not in plot:
                raise LoadError(f"{key} missing from {result.folder / 'overlap.raw'}")
            values = np.abs(np.real(plot[key]))
            if not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise LoadError(f"{key} in {result.folder} holds non-positive or non-finite points")
            self.curves[quantity] = values

    def __call__(self, quantity, voltage):
        if not self.gate[0] - 1e-9 <= voltage <= self.gate[-1] + 1e-9:
            raise LoadError(f"{quantity} asked at {voltage:.3f} V, outside the overlap sweep")
        return float(np.interp(voltage, self.gate, self.curves[quantity]))


def overlaps(corners, sizes=SIZES, root=spice.RUNS):
    results = spice.run_all([overlap_run(corner, sizes) for corner in corners], root=root)
    return {corner: {device: Overlap(result, device, kit.corner(corner).vdd) for device in tables.DEVICES}
            for corner, result in zip(corners, results)}


# pairs

@dataclass
class PairState:
    """One pair with its ramp-side gate at ramp and the other at level. Voltages are magnitudes: tail is the
    tail's Vds, and for the PMOS pair the common source sits at vdd - tail."""

    device: str
    ramp: float
    level: float
    tail: float
    tail_vdsat: float
    tail_current: float
    ramp_current: float
    gm_id: float
    follower_gain: float
    intrinsic: float
    overlap: float

    @property
    def headroom(self):
        return self.tail - self.tail_vdsat

    @property
    def capacitance(self):
        return self.intrinsic + self.overlap


class Pair:
    """An NMOS or PMOS pair of the stage, drains on the opposite rail, tail fed from a diode-connected mirror."""

    def __init__(self, device, corner, sizes, tail_current, overlap):
        self.device, self.corner = device, corner
        self.vdd = kit.corner(corner).vdd
        self.input = Surface(device, corner, *sizes.of(device, "input"))
        self.tail = Surface(device, corner, *sizes.of(device, "tail"))
        self.tail_gate = self.tail.gate_for(tail_current)
        self.overlap = overlap

    def gate_drive(self, gate):
        """Gate voltage measured from the pair's own rail, so both pairs read alike."""
        return gate if self.device == "nmos" else self.vdd - gate

    def input_bias(self, gate, tail):
        """Input device operating point at a given tail Vds. The NMOS bulk is vss, the PMOS bulk its common
        source."""
        vsb = tail if self.device == "nmos" else 0.0
        return self.input(self.gate_drive(gate) - tail, self.vdd - tail, vsb)

    def state(self, ramp, level):
        """Operating point and input capacitance seen from the ramp. The capacitance is the table's intrinsic cgg
        less the part of cgs (and of the PMOS cgb) that the common source bootstraps, plus the overlap and fringe
        capacitance of the gate, whose source side is bootstrapped alike. Gate current is left out."""
        drives = [self.gate_drive(ramp), self.gate_drive(level)]
        top = min(drives)
        if self.device == "nmos":
            top = min(top, self.input.limits["vsb"][1])

        def excess(tail):
            supplied = self.tail(self.tail_gate, tail)["ids"]
            return supplied - sum(self.input_bias(gate, tail)["ids"] for gate in (ramp, level))

        if not excess(0.0) < 0 < excess(top):
            raise LoadError(f"{self.device} pair at {self.corner}, ramp {ramp:.3f} V and level {level:.3f} V: "
                            f"no common source within the table's range")
        tail = brentq(excess, 0.0, top, xtol=1e-7)

        tail_point = self.tail(self.tail_gate, tail)
        ramp_side, level_side = (self.input_bias(gate, tail) for gate in (ramp, level))
        conductance = tail_point["gds"]
        for point in (ramp_side, level_side):
            conductance += point["gm"] + point["gds"] + (point["gmb"] if self.device == "nmos" else 0.0)
        gain = ramp_side["gm"] / conductance

        # the source (and the PMOS bulk) follows the ramp by gain, the drain and the NMOS bulk sit on a rail
        follows = ramp_side["cgs"] + (ramp_side["cgb"] if self.device == "pmos" else 0.0)
        intrinsic = ramp_side["cgg"] - gain * follows
        common = tail if self.device == "nmos" else self.vdd - tail
        drain = self.vdd if self.device == "nmos" else 0.0
        overlap = (self.overlap("cgsol", ramp - common) * (1 - gain) + self.overlap("cgdol", ramp - drain))
        return PairState(self.device, ramp, level, tail, tail_point["vdss"], tail_point["ids"], ramp_side["ids"],
                         ramp_side["gm"] / ramp_side["ids"], gain, intrinsic, overlap)

    def step(self, level, below, above):
        """Change of the ramp-side input capacitance (F) from a ramp at below to a ramp at above the level."""
        return self.state(above, level).capacitance - self.state(below, level).capacitance

    def balanced(self, level):
        return self.state(level, level)


# sizing

FIT_POINTS = 2001


def residual_coefficient(fractions):
    """Largest residual of a least-squares line through a ramp that slows by an equal small step at each of
    the given fractions of the span, per volt of span and per unit of the summed relative step."""
    fractions = np.asarray(fractions, dtype=float)
    if fractions.size == 0 or not np.all((fractions >= 0) & (fractions <= 1)):
        raise LoadError(f"load fractions {fractions.tolist()} must lie within the span")
    time = np.linspace(0.0, 1.0, FIT_POINTS)
    bend = np.mean(np.maximum(time[:, None] - fractions[None, :], 0.0), axis=1)
    line = np.polyval(np.polyfit(time, bend, 1), time)
    return float(np.max(np.abs(bend - line)))


def patterns(inputs):
    """Fractions of the span at which the load patterns put the channels."""
    def fraction(level):
        return (level - inputs.span_low) / inputs.span

    levels = inputs.levels()
    return {"spread": [(index + 0.5) / inputs.channels for index in range(inputs.channels)],
            "third": [fraction(levels["third"])], "two_thirds": [fraction(levels["two_thirds"])],
            "test_input": [fraction(levels["test_input"])]}


@dataclass
class CornerLoad:
    """Figures of one corner: steps in F, voltages in V."""

    corner: str
    channels: int
    steps: dict
    headroom: dict
    sigma: dict
    gm_id: dict

    def stage_step(self, level):
        return sum(self.steps[level].values())

    @property
    def step_level(self):
        return max(self.steps, key=lambda level: abs(self.stage_step(level)))

    @property
    def step_stage(self):
        return self.stage_step(self.step_level)

    @property
    def step_total(self):
        return self.channels * self.step_stage

    def active(self, level):
        return [device for device, value in self.headroom[level].items() if value >= 0]

    @property
    def vstart_sigma(self):
        active = self.active("span_low")
        if not active:
            raise LoadError(f"tail headroom margin: no pair is active at span_low at {self.corner}")
        return max(self.sigma[device] for device in active)


def corner_figures(inputs, sizes=SIZES, corners=None, root=spice.RUNS):
    """Steps, tail headroom and offset sigma of one stage at every corner, from the tables and one overlap sweep
    per corner."""
    corners = list(corners or [corner.name for corner in kit.corners()])
    overlap = overlaps(corners, sizes, root)
    coefficients = {device: mismatch(device) for device in tables.DEVICES}
    levels = inputs.levels()

    figures = {}
    for corner in corners:
        pairs = {device: Pair(device, corner, sizes, inputs.tail_current, overlap[corner][device])
                 for device in tables.DEVICES}
        balanced = {name: {device: pair.balanced(level) for device, pair in pairs.items()}
                    for name, level in levels.items()}
        headroom = {name: {device: state.headroom for device, state in states.items()}
                    for name, states in balanced.items()}

        # the ramp never runs below vstart, so the step at the bottom of the span is read from there
        steps = {}
        for name, level in levels.items():
            below, above = max(level - SWING, inputs.vstart), level + SWING
            steps[name] = {device: pair.step(level, below, above) for device, pair in pairs.items()}

        # each pair's current-factor term is taken at its lowest level with tail headroom
        sigma, gm_id = {}, {}
        for device in pairs:
            active = [name for name in levels if headroom[name][device] >= 0]
            if not active:
                raise LoadError(f"tail headroom margin: the {device} pair has no headroom at any level at {corner}")
            lowest = min(active, key=levels.get)
            gm_id[device] = balanced[lowest][device].gm_id
            sigma[device] = pair_sigma(coefficients[device], *sizes.of(device, "input"), gm_id[device])

        figures[corner] = CornerLoad(corner, inputs.channels, steps, headroom, sigma, gm_id)
    return figures


@dataclass
class Load:
    sizes: Sizes
    inputs: Inputs
    capacitance: float
    smallest_capacitance: float
    corners: dict
    step_corner: str
    step_total: float
    shift: float
    residual_pattern: str
    residual: float
    sigma_corner: str
    sigma: float
    vstart_bound: float

    def sigma_at(self, level):
        """Largest offset sigma (V) over the corners of the pairs that are active at a level of the patterns."""
        found = {}
        for name, figures in self.corners.items():
            if level not in figures.headroom:
                raise LoadError(f"no tail headroom figures at {level} at {name}")
            active = figures.active(level)
            if not active:
                raise LoadError(f"tail headroom margin: no pair is active at {level} at {name}")
            found[name] = max(figures.sigma[device] for device in active)
        return max(found.values())

    def vstart_bounds(self):
        return {name: vstart_bound(self.inputs.span_low, figures.vstart_sigma, self.inputs.vstart_margin)
                for name, figures in self.corners.items()}

    def report(self):
        """Per-corner table: steps in fF, sigma and voltages in mV."""
        levels = list(self.inputs.levels())
        lines = ["corner   step/stage fF (level)    total fF  sigma nmos pair (one)  sigma pmos pair (one)  "
                 "active at span_low  vstart bound mV  " + "  ".join(f"{name} n/p mV" for name in levels)]
        bounds = self.vstart_bounds()
        for name, figures in self.corners.items():
            sigma = {device: figures.sigma[device] * 1e3 for device in tables.DEVICES}
            sigmas = "  ".join(f"{sigma[device]:7.2f} ({sigma[device] / math.sqrt(2):5.2f})" for device in sigma)
            headroom = "  ".join("/".join(f"{figures.headroom[level][device] * 1e3:6.1f}" for device in tables.DEVICES)
                                 for level in levels)
            lines.append(f"{name:8s} {figures.step_stage * 1e15:+7.3f} ({figures.step_level:10s})  "
                         f"{figures.step_total * 1e15:+7.2f}  {sigmas}  {','.join(figures.active('span_low')):18s}  "
                         f"{bounds[name] * 1e3:7.1f}  {headroom}")
        lines.append(f"worst step {self.step_total * 1e15:+.2f} fF at {self.step_corner}, full-scale shift "
                     f"{self.shift * 1e6:.1f} uV on {self.smallest_capacitance * 1e12:.1f} pF (limit "
                     f"{self.inputs.lsb * 1e6:.1f} uV), residual {self.residual * 1e6:.1f} uV "
                     f"({self.residual_pattern}, share {self.inputs.load_share * 1e6:.1f} uV), "
                     f"vstart bound {self.vstart_bound * 1e3:.1f} mV from sigma {self.sigma * 1e3:.2f} mV "
                     f"at {self.sigma_corner}")
        return "\n".join(lines)


def check_headroom(figures):
    for name, corner in figures.items():
        for level, values in corner.headroom.items():
            if max(values.values()) < 0:
                found = ", ".join(f"{device} {value * 1e3:.1f} mV" for device, value in values.items())
                raise LoadError(f"tail headroom margin: neither pair has tail headroom at {level} at {name} ({found})")


def check_residual(step, capacitance, inputs):
    """Largest fit residual over the load patterns, each charged with the whole step."""
    check_capacitance(capacitance)
    residuals = {name: residual_coefficient(fractions) * inputs.span * abs(step) / capacitance
                 for name, fractions in patterns(inputs).items()}
    pattern = max(residuals, key=residuals.get)
    if residuals[pattern] > inputs.load_share:
        raise LoadError(f"load share margin: a load step of {abs(step) * 1e15:.2f} fF leaves "
                        f"{residuals[pattern] * 1e6:.1f} uV after the fit ({pattern}), above "
                        f"{inputs.load_share * 1e6:.1f} uV")
    return pattern, residuals[pattern]


def assess(figures, capacitance, inputs, sizes=SIZES):
    """Hold the corner figures against the margins at a bank capacitance C (F, at tt)."""
    check_capacitance(capacitance)
    if not figures:
        raise LoadError("no corner figures to assess")
    smallest = capacitance * min(kit.cap_factor(kit.corner(name).cap) for name in figures)

    check_headroom(figures)
    step_corner, step_total = worst({name: corner.step_total for name, corner in figures.items()}, "load step")
    shift = check_shift(step_total, smallest, inputs.span, inputs.lsb)
    pattern, residual = check_residual(step_total, smallest, inputs)
    sigma_corner, sigma = worst({name: corner.vstart_sigma for name, corner in figures.items()}, "offset sigma")
    bound = check_vstart(inputs.vstart, inputs.span_low, sigma, inputs.vstart_margin)
    return Load(sizes, inputs, capacitance, smallest, figures, step_corner, step_total, shift, pattern, residual,
                sigma_corner, sigma, bound)


def size(capacitance, inputs=None, sizes=SIZES, corners=None, root=spice.RUNS):
    """Size check of the stand-in at a bank capacitance C (F, at tt), at every corner of the specification."""
    check_capacitance(capacitance)
    inputs = inputs or read_inputs()
    return assess(corner_figures(inputs, sizes, corners, root), capacitance, inputs, sizes)


# netlist

def stage_cell(sizes=SIZES, name=DESIGN.parent.name):
    """One stand-in stage, named after the design. The pairs' drains go straight to the opposite rail, because
    the stand-in only has to show the ramp its input capacitance and to steer its tail current, and a load
    device would add nothing to either. Each PMOS pair sits in its own n-well tied to its common source."""
    cell = Cell(f"{name}_loadstage", ["vdd", "vss", "ramp", "level", "biasn", "biasp"])
    cell.add("n_ramp", "nmos", *sizes.input_n, d="vdd", g="ramp", s="ncommon", b="vss")
    cell.add("n_level", "nmos", *sizes.input_n, d="vdd", g="level", s="ncommon", b="vss")
    cell.add("n_tail", "nmos", *sizes.tail_n, d="ncommon", g="biasn", s="vss", b="vss")
    cell.add("p_ramp", "pmos", *sizes.input_p, d="vss", g="ramp", s="pcommon", b="pcommon")
    cell.add("p_level", "pmos", *sizes.input_p, d="vss", g="level", s="pcommon", b="pcommon")
    cell.add("p_tail", "pmos", *sizes.tail_p, d="pcommon", g="biasp", s="vdd", b="vdd")
    return cell
