"""Inputs of the ramp generator sizing and the specification limits it sizes to."""

import math
import re
import tomllib
import typing
from dataclasses import MISSING, dataclass, fields
from pathlib import Path

from pacro import kit


class DesignError(RuntimeError):
    pass


@dataclass(frozen=True)
class Ramp:
    span_low: float
    span_high: float
    clock_mhz: float
    bits: int
    window_counts: int
    vstart: float
    vstart_resistance: float
    reset_us: float


@dataclass(frozen=True)
class Noise:
    target_uv: float
    charging_uv: float
    calibration_interval_s: float


@dataclass(frozen=True)
class Load:
    channels: int
    test_input: float
    tail_current_ua: float


@dataclass(frozen=True)
class Margins:
    amp_input_mv: float
    amp_headroom_mv: float
    phase_margin_deg: float
    vstart_mv: float
    rout_share_uv: float
    load_share_uv: float
    leakage_share_uv: float
    recovery_share_uv: float
    window_end_mv: float


@dataclass(frozen=True)
class Source:
    m1_drop: float
    m2_width: float
    m2_fingers: int
    mirror_ratio: int
    # (low, high) where the design file gives m1_drop as a range for the sizing to choose in; m1_drop is
    # then the high end, where the sizing starts
    m1_drop_bounds: tuple = ()


# keys that may be a [low, high] range instead of one number
RANGES = {"source": ("m1_drop",)}


@dataclass(frozen=True)
class Limits:
    nonlinearity_max_uv: float
    output_resistance_min_gohm: float
    reset_max_uv: float
    noise_max_uv: float
    supply_current_max_ua: float
    slope_min_pct: float
    slope_max_pct: float


SECTIONS = {"ramp": Ramp, "noise": Noise, "load": Load, "margins": Margins, "source": Source}
TOP_KEYS = ("kit", "limits", *SECTIONS)

# field of Limits: specification row, bound, unit
SPEC_ROWS = {
    "nonlinearity_max_uv": ("nonlinearity", "max", "uV"),
    "output_resistance_min_gohm": ("output_resistance", "min", "GOhm"),
    "reset_max_uv": ("reset", "max", "uV"),
    "noise_max_uv": ("noise", "max", "uV"),
    "supply_current_max_ua": ("supply_current", "max", "uA"),
    "slope_min_pct": ("slope", "min", "%"),
    "slope_max_pct": ("slope", "max", "%"),
}

BITS = range(4, 17)

# the folder of a design file names the design and every cell of it
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


@dataclass(frozen=True)
class Design:
    path: Path
    kit: str
    limits: Path
    ramp: Ramp
    noise: Noise
    load: Load
    margins: Margins
    source: Source
    spec: Limits
    corners: tuple

    @property
    def name(self):
        return self.path.absolute().parent.name

    @property
    def span_v(self):
        return self.ramp.span_high - self.ramp.span_low

    @property
    def lsb_v(self):
        return self.span_v / 2 ** self.ramp.bits

    @property
    def clock_hz(self):
        return self.ramp.clock_mhz * 1e6

    @property
    def count_time_s(self):
        return 2 ** self.ramp.bits / self.clock_hz

    @property
    def slope_v_per_s(self):
        return self.span_v / self.count_time_s

    @property
    def window_s(self):
        return self.ramp.window_counts / self.clock_hz

    @property
    def integrated_span_v(self):
        return self.ramp.span_high - self.ramp.vstart

    @property
    def ramp_time_s(self):
        """Time from vstart to the full-scale crossing at the nominal slope."""
        return self.integrated_span_v / self.slope_v_per_s

    @property
    def window_needed_counts(self):
        """Counts from vstart to span_high at the lowest slope that the specification allows."""
        slowest = self.slope_v_per_s * (1 + self.spec.slope_min_pct / 100)
        counts = self.integrated_span_v / slowest * self.clock_hz
        # rounded to 1e-6 counts first, so that a window that fits exactly in decimal passes
        return math.ceil(round(counts, 6))


def load(path):
    path = Path(path)
    folder = path.absolute().parent.name
    if not NAME.fullmatch(folder):
        raise DesignError(f"{path}: the folder name {folder!r} names the design's cells, so it must be a "
                          f"letter followed by letters, digits and _")
    data = _read(path, "design file")
    for key in data:
        if key not in TOP_KEYS:
            raise DesignError(f"{path}: unknown key {key}")
    for key in TOP_KEYS:
        if key not in data:
            raise DesignError(f"{path}: {key} is missing")

    for key in ("kit", "limits"):
        if not isinstance(data[key], str):
            raise DesignError(f"{path}: {key} = {data[key]!r} is not a string")
    if data["kit"] != kit.KIT:
        raise DesignError(f"{path}: kit = {data['kit']!r} is not {kit.KIT}, the only kit of the sizing")

    limits = Path(data["limits"])
    try:
        spec = _limits(limits)
        corners = tuple(kit.corners(limits))
    except (DesignError, kit.KitError) as error:
        raise DesignError(f"{path}: limits = {data['limits']!r}: {error}") from None

    sections = {name: _section(path, data, name, kind) for name, kind in SECTIONS.items()}
    design = Design(path=path, kit=data["kit"], limits=limits, spec=spec, corners=corners, **sections)
    _check(design)
    return design


def _read(path, what):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DesignError(f"no {what} at {path}") from None
    except OSError as error:
        raise DesignError(f"cannot read {what} {path}: {error}") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path} is not valid TOML: {error}") from None


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float))


def _section(path, data, name, kind):
    table = data[name]
    if not isinstance(table, dict):
        raise DesignError(f"{path}: {name} is not a table")
    hints = typing.get_type_hints(kind)
    known = [each.name for each in fields(kind) if each.default is MISSING]
    for key in table:
        if key not in known:
            raise DesignError(f"{path}: unknown key {name}.{key}")

    values = {}
    for key in known:
        if key not in table:
            raise DesignError(f"{path}: {name}.{key} is missing")
        value = table[key]
        if key in RANGES.get(name, ()) and isinstance(value, list):
            if len(value) != 2 or not all(_number(each) and math.isfinite(each) for each in value):
                raise DesignError(f"{path}: {name}.{key} = {value!r} is not a number or a [low, high] pair "
                                  f"of finite numbers")
            if not value[0] < value[1]:
                raise DesignError(f"{path}: {name}.{key} = {value!r} must rise from low to high")
            values[key] = float(value[1])
            values[f"{key}_bounds"] = (float(value[0]), float(value[1]))
            continue
        if hints[key] is int:
            if isinstance(value, bool) or not isinstance(value, int):
                raise DesignError(f"{path}: {name}.{key} = {value!r} is not an integer")
        elif not _number(value) or not math.isfinite(value):
            raise DesignError(f"{path}: {name}.{key} = {value!r} is not a finite number")
        values[key] = hints[key](value)
    return kind(**values)


def read_limits(limits):
    """The limits that the sizing needs, from a specification file."""
    return _limits(Path(limits))


def _limits(limits):
    if not limits.is_file():
        raise DesignError("no such file")
    data = _read(limits, "specification")
    rows = data.get("spec")
    if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
        raise DesignError("spec must be a list of [[spec]] tables")

    found = {}
    for row in rows:
        name = row.get("name")
        if not isinstance(name, str):
            raise DesignError("a [[spec]] row has no name")
        if name in found:
            raise DesignError(f"spec row {name} appears twice")
        found[name] = row

    values = {}
    for field, (name, bound, unit) in SPEC_ROWS.items():
        if name not in found:
            raise DesignError(f"spec row {name} is missing")
        row = found[name]
        if bound not in row:
            raise DesignError(f"spec row {name} has no {bound}")
        if not _number(row[bound]) or not math.isfinite(row[bound]):
            raise DesignError(f"spec row {name}: {bound} = {row[bound]!r} is not a finite number")
        if row.get("unit") != unit:
            raise DesignError(f"spec row {name} is in {row.get('unit')!r}, not {unit!r}")
        values[field] = float(row[bound])
    spec = Limits(**values)

    for field in ("nonlinearity_max_uv", "output_resistance_min_gohm", "reset_max_uv", "noise_max_uv",
                  "supply_current_max_ua"):
        name, bound, _ = SPEC_ROWS[field]
        if getattr(spec, field) <= 0:
            raise DesignError(f"spec row {name}: {bound} = {getattr(spec, field):g} "
                              f"must be positive")
    if not -100 < spec.slope_min_pct < 0 < spec.slope_max_pct:
        raise DesignError(f"spec row slope: min = {spec.slope_min_pct:g} and max = "
                          f"{spec.slope_max_pct:g} must enclose 0, with min above -100")
    return spec


def _check(design):
    ramp, noise, load, margins, spec = design.ramp, design.noise, design.load, design.margins, design.spec
    source = design.source

    def fail(message):
        raise DesignError(f"{design.path}: {message}")

    # ramp
    supply = min(design.corners, key=lambda corner: corner.vdd)
    if ramp.span_low <= 0:
        fail(f"ramp.span_low = {ramp.span_low:g} V must be positive")
    if ramp.span_high <= ramp.span_low:
        fail(f"ramp.span_high = {ramp.span_high:g} V must lie above ramp.span_low = {ramp.span_low:g} V")
    if ramp.span_high >= supply.vdd:
        fail(f"ramp.span_high = {ramp.span_high:g} V must lie below vdd ({supply.vdd:g} V at {supply.name})")
    if ramp.clock_mhz <= 0:
        fail(f"ramp.clock_mhz = {ramp.clock_mhz:g} must be positive")
    if ramp.bits not in BITS:
        fail(f"ramp.bits = {ramp.bits} lies outside {BITS.start}..{BITS.stop - 1}")
    if ramp.vstart < 0:
        fail(f"ramp.vstart = {ramp.vstart:g} V must not be negative")
    if ramp.vstart >= ramp.span_low:
        fail(f"ramp.vstart = {ramp.vstart:g} V must lie below ramp.span_low = {ramp.span_low:g} V")
    if ramp.vstart_resistance < 0:
        fail(f"ramp.vstart_resistance = {ramp.vstart_resistance:g} Ohm must not be negative")
    if ramp.reset_us <= 0:
        fail(f"ramp.reset_us = {ramp.reset_us:g} must be positive")
    if ramp.window_counts < design.window_needed_counts:
        fail(f"ramp.window_counts = {ramp.window_counts} is shorter than the {design.window_needed_counts} "
             f"counts from ramp.vstart to ramp.span_high at a slope {-spec.slope_min_pct:g}% low")

    # noise
    if noise.target_uv <= 0:
        fail(f"noise.target_uv = {noise.target_uv:g} must be positive")
    if noise.target_uv > spec.noise_max_uv:
        fail(f"noise.target_uv = {noise.target_uv:g} uV lies above the noise limit of "
             f"{spec.noise_max_uv:g} uV")
    if not 0 < noise.charging_uv <= noise.target_uv:
        fail(f"noise.charging_uv = {noise.charging_uv:g} uV must lie in 0..noise.target_uv "
             f"({noise.target_uv:g} uV)")
    if noise.calibration_interval_s <= 0:
        fail(f"noise.calibration_interval_s = {noise.calibration_interval_s:g} must be positive")

    # load
    if load.channels < 1:
        fail(f"load.channels = {load.channels} must be at least 1")
    if not ramp.span_low <= load.test_input <= ramp.span_high:
        fail(f"load.test_input = {load.test_input:g} V lies outside the span "
             f"{ramp.span_low:g}..{ramp.span_high:g} V")
    if load.tail_current_ua <= 0:
        fail(f"load.tail_current_ua = {load.tail_current_ua:g} must be positive")

    # margins
    for key in ("amp_input_mv", "amp_headroom_mv", "vstart_mv"):
        if getattr(margins, key) < 0:
            fail(f"margins.{key} = {getattr(margins, key):g} must not be negative")
    if not 0 < margins.phase_margin_deg <= 90:
        fail(f"margins.phase_margin_deg = {margins.phase_margin_deg:g} lies outside 0..90")
    shares = ("rout_share_uv", "load_share_uv", "leakage_share_uv", "recovery_share_uv")
    for key in shares:
        if getattr(margins, key) <= 0:
            fail(f"margins.{key} = {getattr(margins, key):g} must be positive")
    if margins.window_end_mv <= 0:
        fail(f"margins.window_end_mv = {margins.window_end_mv:g} must be positive, so that every calibrated "
             f"window carries the ramp past ramp.span_high")
    if ramp.span_high + margins.window_end_mv / 1e3 >= supply.vdd:
        fail(f"ramp.span_high + margins.window_end_mv = {ramp.span_high + margins.window_end_mv / 1e3:g} V must lie "
             f"below vdd ({supply.vdd:g} V at {supply.name})")
    total = sum(getattr(margins, key) for key in shares)
    if total > spec.nonlinearity_max_uv:
        fail(f"margins shares ({', '.join('margins.' + key for key in shares)}) add to {total:g} uV, "
             f"above the nonlinearity limit of {spec.nonlinearity_max_uv:g} uV")

    # source
    top = supply.vdd - ramp.span_high
    for drop in source.m1_drop_bounds or (source.m1_drop,):
        if not 0 < drop < top:
            fail(f"source.m1_drop = {drop:g} V must lie in 0..{top:g} V, the room above ramp.span_high")
    if source.m2_fingers < 2 or source.m2_fingers % 2:
        fail(f"source.m2_fingers = {source.m2_fingers} must be even, so that the ramp is M2's shared inner drain")
    finger = source.m2_width / source.m2_fingers if source.m2_fingers else 0
    if not 0.15 <= finger <= 10:
        fail(f"source.m2_width / source.m2_fingers = {finger:g} um lies outside the kit's 0.15..10 um fingers")
    if source.mirror_ratio < 1:
        fail(f"source.mirror_ratio = {source.mirror_ratio} must be at least 1")
