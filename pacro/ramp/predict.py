"""Predictions of pacro size held against the benches of the last signoff run and a .noise of ramp12_source."""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pacro import kit, spice
from pacro.ramp import budget
from pacro.ramp.size import corner_capacitance

SIZING = Path("build/ramp12/sizing.json")
RUNS = Path("build/signoff/ramp12/spec")
NETLIST = Path("build/ramp12/xschem/ramp12_source.spice")
PENDING = Path("signoff/pending")
NOISE_FOLDER = "predict"
JOBS = 3

LIMIT = 0.25
LEVEL_DIGITS = 6

KEY = "predict:ramp12"
KEY_WIDTH = 40

# .noise sweep
POINTS_PER_DECADE = 10
LOW_HZ, HIGH_HZ = 0.1, 1e5
FLICKER_CHECK_HZ = 10.0
FLICKER_TOLERANCE = 0.02
SUM_TOLERANCE = 1e-6
NOISE_GROUPS = ("m1", "reference", "amplifier")
NOISE_SHARES = ("m1_white", "m1_flicker", "reference_white", "reference_flicker", "amplifier")


class PredictError(RuntimeError):
    pass


# sizing

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PredictError(f"{where} is {value!r}, not a finite number")
    return float(value)


def entry(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise PredictError(f"{where} has no {key}")
    return mapping[key]


def read_sizing(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise PredictError(f"no sizing at {path}, run pacro size first") from None
    except json.JSONDecodeError as error:
        raise PredictError(f"{path} is not valid JSON: {error}") from None
    corners = entry(data, "corners", str(path))
    if not isinstance(corners, dict) or not corners:
        raise PredictError(f"{path} holds no corner")
    return data


def prediction(sizing, corner, path):
    """Figures of one corner of the sizing, each checked to be a finite number."""
    where = f"corner {corner} of {path}"
    state = entry(sizing["corners"], corner, str(path))
    found = {}
    for name in ("current_ua", "m1_drop_mv", "slope_error_pct", "input_margin_mv", "headroom_mv",
                 "phase_margin_deg", "supply_charge_ua", "supply_reset_ua", "ramp_time_s", "drift",
                 "nonlinearity_uv"):
        found[name] = number(entry(state, name, where), f"{name} of {where}")
    levels = entry(state, "levels_v", where)
    rout = entry(state, "rout_gohm", where)
    if not isinstance(levels, list) or not isinstance(rout, list) or len(levels) != len(rout) or len(levels) < 2:
        raise PredictError(f"levels_v and rout_gohm of {where} are not two lists of one length")
    # the op bench prints the input margin less the design's need, the sizing prints it whole
    found["input_need_mv"] = margin_limit(sizing, "amplifier input margin", path)
    found["levels_v"] = [number(value, f"levels_v of {where}") for value in levels]
    found["rout_gohm"] = [number(value, f"rout_gohm of {where}") for value in rout]
    noise = entry(state, "noise_uv", where)
    found["noise_uv"] = {name: number(entry(noise, name, f"noise_uv of {where}"), f"{name} of {where}")
                         for name in NOISE_SHARES}
    return found


def switch_prediction(sizing, path):
    """Switch figures of the corners at which the sizing ran the switch."""
    corners = entry(entry(sizing, "switch", str(path)), "corners", f"switch of {path}")
    found = {}
    for corner, figures in corners.items():
        where = f"switch at {corner} in {path}"
        found[corner] = {name: number(entry(figures, name, where), f"{name} of {where}")
                         for name in ("ron_kohm", "off_gohm", "settle_uv")}
    return found


def margin_limit(sizing, name, path):
    """Limit of one margin of the sizing."""
    limits = {each.get("name"): each.get("limit") for each in entry(sizing, "margins", str(path))
              if isinstance(each, dict)}
    return number(limits.get(name), f"limit of {name} in {path}")


def slope_points(sizing, path):
    """Quarter of the half-width of the slope window in the margins of the sizing, in points."""
    low = margin_limit(sizing, "slope error, low", path)
    high = margin_limit(sizing, "slope error, high", path)
    if not high > low:
        raise PredictError(f"the slope window of {path} runs from {low} to {high} %")
    return LIMIT * (high - low) / 2


# bench logs

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def level_key(value):
    return round(value, LEVEL_DIGITS)


class Log:
    """The `name = number` lines of one run.log or post.log, in order."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise PredictError(f"{self.path} is missing")
        self.lines = [(match.group(1).lower(), match.group(2))
                      for match in map(FIGURE.match, self.path.read_text(errors="replace").splitlines()) if match]

    def value(self, name, text):
        try:
            return spice.measure_value(name, text, self.path)
        except spice.SimulationError as error:
            raise PredictError(str(error)) from None

    def scalar(self, name):
        found = [text for key, text in self.lines if key == name]
        if not found:
            raise PredictError(f"{name} is missing from {self.path}")
        if len(found) > 1:
            raise PredictError(f"{name} is printed {len(found)} times in {self.path}, once expected")
        return self.value(name, found[0])

    def levels(self, names, levels):
        """{level: {name: value}} of the figures printed after each level_v line, at each level asked for."""
        records, record = {}, None
        for key, text in self.lines:
            if key == "level_v":
                level = level_key(self.value(key, text))
                if level in records:
                    raise PredictError(f"level_v = {text} is printed twice in {self.path}")
                record = records[level] = {}
            elif key in names:
                if record is None:
                    raise PredictError(f"{key} is printed before any level_v in {self.path}")
                if key in record:
                    raise PredictError(f"{key} is printed twice at one level in {self.path}")
                record[key] = self.value(key, text)
        found = {}
        for level in levels:
            record = records.get(level_key(level))
            if record is None:
                raise PredictError(f"no level_v = {level:g} in {self.path}")
            for name in names:
                if name not in record:
                    raise PredictError(f"{name} is missing at level_v = {level:g} in {self.path}")
            found[level_key(level)] = record
        return found


def bench_log(runs, bench, corner, name="run.log"):
    folder = Path(runs) / bench / corner
    if not folder.is_dir():
        raise PredictError(f"no run folder {folder}")
    return Log(folder / name)


def bench_figures(runs, corner, levels, switch_level=None):
    """Figures of every bench at one corner; the switch and reset benches only where switch_level is given."""
    ends = [levels[0], levels[-1]]
    figures = {
        "rout": bench_log(runs, "rout", corner).levels(("current_ua", "m1_drop_mv", "rout_gohm"), levels),
        "op": bench_log(runs, "op", corner).levels(("input_margin_mv", "headroom_mv"), ends),
        "loop": bench_log(runs, "loop", corner, "post.log").levels(("phase_margin_deg",), ends),
    }
    supply = bench_log(runs, "supply", corner)
    figures["supply"] = {name: supply.scalar(name) for name in ("idd_charge_ua", "idd_reset_ua")}
    ramp = bench_log(runs, "ramp", corner, "post.log")
    figures["ramp"] = {name: ramp.scalar(name) for name in ("slope_error_pct", "inl_uv")}
    if switch_level is not None:
        switch = bench_log(runs, "switch", corner)
        off = switch.levels(("roff_level_gohm",), [switch_level])[level_key(switch_level)]
        figures["switch"] = {"ron_kohm": switch.scalar("ron_kohm"), "roff_level_gohm": off["roff_level_gohm"]}
        figures["reset"] = {"settle_uv": bench_log(runs, "reset", corner).scalar("settle_uv")}
    return figures


# comparison

# tables, in this order
ROUT = "Output resistance"
M1 = "Charging current and drop of M1"
AMPLIFIER = "Regulation amplifier"
SUPPLY = "Supply current"
SLOPE = "Slope error"
NONLINEARITY = "Nonlinearity"
SWITCH = "Reset switch"
NOISE = "Noise shares at the full-scale crossing"
GROUPS = (ROUT, M1, AMPLIFIER, SUPPLY, SLOPE, NONLINEARITY, SWITCH, NOISE)


@dataclass
class Case:
    group: str
    quantity: str
    corner: str
    predicted: float
    simulated: float
    unit: str
    where: str = ""
    points: float = 0.0    # when set, the difference is held to this many points instead of LIMIT

    @property
    def difference(self):
        return self.predicted - self.simulated

    @property
    def percent(self):
        if self.simulated == 0:
            return 0.0 if self.difference == 0 else math.copysign(math.inf, self.difference)
        return 100 * self.difference / abs(self.simulated)

    @property
    def off(self):
        if self.points:
            return abs(self.difference) > self.points
        return abs(self.difference) > LIMIT * abs(self.simulated)

    @property
    def key(self):
        return f"{KEY}:{self.quantity}:{self.corner}"

    def reason(self):
        where = f" {self.where}" if self.where else ""
        if self.points:
            apart = f"{abs(self.difference):.2f} points apart, more than {self.points:g}"
        else:
            apart = f"{self.percent:+.1f}%"
        return (f"pacro size predicts {self.predicted:.4g} {self.unit}, ngspice gives {self.simulated:.4g} "
                f"{self.unit}{where} ({apart})")


def level_name(level):
    return f"{level:.2f}v"


def farthest(predicted, values):
    """(key, value) of the simulated value farthest from the prediction."""
    if not values:
        raise PredictError("no simulated value to compare")
    return max(values.items(), key=lambda item: abs(item[1] - predicted))


def least(values):
    if not values:
        raise PredictError("no value to pick the least from")
    return min(values.items(), key=lambda item: item[1])


def compare(predicted, figures, corner, points, switch=None, noise=None):
    """Cases of one corner. predicted holds the figures of prediction(), figures those of bench_figures(),
    switch the corner's switch prediction and noise the simulated shares (uV), where there are any."""
    cases = []

    def add(group, quantity, predicted_value, simulated_value, unit, **options):
        cases.append(Case(group, quantity, corner, predicted_value, simulated_value, unit, **options))

    # output resistance at each level and the least
    rout = figures["rout"]
    levels = predicted["levels_v"]
    simulated_rout = {}
    for level, value in zip(levels, predicted["rout_gohm"]):
        simulated_rout[level] = rout[level_key(level)]["rout_gohm"]
        add(ROUT, f"rout_{level_name(level)}", value, simulated_rout[level], "GOhm")
    level, value = least(simulated_rout)
    low_level, low_value = least(dict(zip(levels, predicted["rout_gohm"])))
    add(ROUT, "rout_min", low_value, value, "GOhm",
        where=f"at {level:.2f} V (predicted at {low_level:.2f} V)")

    # M1
    for quantity, name, unit in (("current", "current_ua", "uA"), ("m1_drop", "m1_drop_mv", "mV")):
        level, value = farthest(predicted[name], {level: record[name] for level, record in rout.items()})
        add(M1, quantity, predicted[name], value, unit, where=f"at {level:.2f} V")

    # amplifier at both ends of the span
    op = figures["op"]
    level, value = least({level: record["input_margin_mv"] for level, record in op.items()})
    add(AMPLIFIER, "input_margin", predicted["input_margin_mv"], value + predicted["input_need_mv"], "mV",
        where=f"at {level:.2f} V")
    level, value = least({level: record["headroom_mv"] for level, record in op.items()})
    add(AMPLIFIER, "headroom", predicted["headroom_mv"], value, "mV", where=f"at {level:.2f} V")
    level, value = least({level: record["phase_margin_deg"] for level, record in figures["loop"].items()})
    add(AMPLIFIER, "phase_margin", predicted["phase_margin_deg"], value, "deg",
        where=f"at {level:.2f} V")

    supply = figures["supply"]
    add(SUPPLY, "supply_charge", predicted["supply_charge_ua"], supply["idd_charge_ua"], "uA")
    add(SUPPLY, "supply_reset", predicted["supply_reset_ua"], supply["idd_reset_ua"], "uA")

    # The slope error is near zero at tt, where a ratio to it would flag any difference at all. It is held
    # in percentage points instead, to a quarter of the half-width of the slope window that the gain
    # correction covers (5 points for the 20% of the spec).
    add(SLOPE, "slope_error", predicted["slope_error_pct"], figures["ramp"]["slope_error_pct"], "%",
        points=points)

    # the sizing's figure is its margin against the limit, whose recovery share is a budget, not a prediction
    add(NONLINEARITY, "nonlinearity", predicted["nonlinearity_uv"], figures["ramp"]["inl_uv"], "uV")

    if switch is not None:
        add(SWITCH, "switch_ron", switch["ron_kohm"], figures["switch"]["ron_kohm"], "kOhm")
        add(SWITCH, f"switch_roff_{level_name(levels[0])}", switch["off_gohm"],
            figures["switch"]["roff_level_gohm"], "GOhm")
        add(SWITCH, "reset_settle", switch["settle_uv"], figures["reset"]["settle_uv"], "uV")

    if noise is not None:
        for name in NOISE_SHARES:
            add(NOISE, f"noise_{name}", predicted["noise_uv"][name], noise[name], "uV")
    return cases


# noise of ramp12_source

def noise_deck(netlist, corner, iref, level):
    """ramp12_source with out held at a level; its output current is read as v(sense) through 1 Ohm."""
    setting = kit.corner(corner)
    lines = [f"pacro predict: noise of ramp12_source at {corner}"] + setting.header() + [
        f".include {Path(netlist).resolve()}",
        "xdut vdd 0 iref 0 out ramp12_source",
        f"vdd vdd 0 {setting.vdd:g}",
        f"iref iref 0 dc {iref:.10g} ac 1",
        f"vout out 0 dc {level:.6g}",
        "hsense sense 0 vout 1",
        ".control",
        "set num_threads=1",
        f"noise v(sense) iref dec {POINTS_PER_DECADE} {LOW_HZ:g} {HIGH_HZ:g} 1",
        "setplot noise1",
        "write noise.raw all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_noise_raw(path):
    """Frequency and every (name, vector) of a binary noise1 raw file, in order. Names can repeat (each PSP
    device lists two sources named flicker), which spicelib refuses, so the file is read here."""
    path = Path(path)
    if not path.is_file():
        raise PredictError(f"raw file {path} was not written")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise PredictError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    for line in header:
        name, _, value = line.partition(":")
        fields.setdefault(name.strip(), value.strip())
    if fields.get("Plotname") != "Noise Spectral Density Curves" or fields.get("Flags") != "real":
        raise PredictError(f"{path} holds {fields.get('Plotname')!r} ({fields.get('Flags')}), not the real "
                           f"noise density plot")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise PredictError(f"{path} does not give its variable and point counts") from None
    start = header.index("Variables:") + 1 if "Variables:" in header else None
    names = [line.split("\t")[2] for line in header[start:] if line.startswith("\t")] if start else []
    if len(names) != count or points < 1:
        raise PredictError(f"{path} lists {len(names)} variables against {count}, over {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise PredictError(f"{path} holds {len(body)} bytes of values, not {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if names[0] != "frequency" or not np.all(np.isfinite(values)):
        raise PredictError(f"{path} does not start with frequency or holds values that are not finite")
    return values[:, 0].copy(), [(name, values[:, index].copy()) for index, name in enumerate(names) if index]


def frequency_index(frequency, target, path):
    index = int(np.argmin(np.abs(frequency / target - 1)))
    if abs(frequency[index] / target - 1) > 1e-6:
        raise PredictError(f"{path} has no point at {target:g} Hz")
    return index


def noise_group(instance):
    if instance.startswith("xmm1_"):
        return "m1"
    if instance.startswith("xmmr_"):
        return "reference"
    return "amplifier"


@dataclass
class NoiseGroup:
    white: float = 0.0      # A2/Hz at LOW_HZ
    flicker: float = 0.0    # K of a K/f density, A2
    sources: int = 0


def noise_groups(frequency, vectors, path):
    """White density and flicker coefficient of M1, the reference and the rest of the cell at the output.

    Every onoise vector of the noise1 plot is a density (V/sqrt(Hz), here A/sqrt(Hz) through the 1 Ohm of
    hsense), not its square: the squares of the per-source vectors add up to the square of onoise_spectrum
    at every frequency, which is checked below, while their plain sum is about ten times too large. A vector
    named after a device alone (onoise_n.xdut.xmm2.nsg13_lv_pmos) is the rss of that device's own sources,
    so it is left out.
    """
    # a name that another name continues with an underscore is a device total
    totals = {name[:index] for name, _ in vectors for index, letter in enumerate(name) if letter == "_"}
    low = frequency_index(frequency, LOW_HZ, path)
    high = frequency_index(frequency, FLICKER_CHECK_HZ, path)
    total = None
    summed = np.zeros_like(frequency)
    groups = {name: NoiseGroup() for name in NOISE_GROUPS}
    flicker_high = dict.fromkeys(NOISE_GROUPS, 0.0)
    for name, density in vectors:
        if name == "onoise_spectrum":
            total = density
            continue
        if name == "inoise_spectrum" or name in totals:
            continue
        parts = name.split(".")
        if len(parts) < 3 or not parts[0].startswith("onoise_") or parts[1] != "xdut":
            raise PredictError(f"noise vector {name} in {path} is not one of ramp12_source")
        group = groups[noise_group(parts[2])]
        square = density ** 2
        summed += square
        group.sources += 1
        if name.endswith(("_flicker", "_1overf")):
            group.flicker += float(square[low] * frequency[low])
            flicker_high[noise_group(parts[2])] += float(square[high] * frequency[high])
        else:
            group.white += float(square[low])
    if total is None:
        raise PredictError(f"{path} holds no onoise_spectrum")
    if np.any(np.abs(summed - total ** 2) > SUM_TOLERANCE * total ** 2):
        raise PredictError(f"the squared noise sources of {path} do not add up to onoise_spectrum")
    for name, group in groups.items():
        if abs(flicker_high[name] - group.flicker) > FLICKER_TOLERANCE * max(group.flicker, flicker_high[name]):
            raise PredictError(f"flicker of {name} in {path} is not 1/f from {LOW_HZ:g} to {FLICKER_CHECK_HZ:g} Hz: "
                               f"K = {group.flicker:.4g} against {flicker_high[name]:.4g} A2")
    return groups


def noise_shares(groups, ramp_time, capacitance, drift):
    """Crossing shares (V) of the groups, with the formulas of the prediction."""
    def white(group):
        return budget.white_variance(group.white, ramp_time, capacitance)

    def flicker(group):
        return budget.flicker_variance(group.flicker, ramp_time, capacitance, drift)

    m1, reference, amplifier = (groups[name] for name in NOISE_GROUPS)
    return {"m1_white": math.sqrt(white(m1)), "m1_flicker": math.sqrt(flicker(m1)),
            "reference_white": math.sqrt(white(reference)), "reference_flicker": math.sqrt(flicker(reference)),
            "amplifier": math.sqrt(white(amplifier) + flicker(amplifier))}


def run_noise(netlist, corners, iref, level, root=spice.RUNS, jobs=JOBS):
    """Noise groups of ramp12_source at each corner, one ngspice run each in root/predict/CORNER."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise PredictError(f"no netlist of ramp12_source at {netlist}")
    runs = [spice.Run(f"{NOISE_FOLDER}/{corner}", noise_deck(netlist, corner, iref, level)) for corner in corners]
    found = {}
    for corner, result in zip(corners, spice.run_all(runs, root=root, workers=jobs)):
        path = result.folder / "noise.raw"
        found[corner] = noise_groups(*read_noise_raw(path), path)
    return found


# signoff/pending

def row_key(line):
    words = line.split()
    return words[0] if words and not line.lstrip().startswith("#") else None


def ours(key):
    return key is not None and (key == KEY or key.startswith(KEY + ":"))


def check_pending(lines, cases):
    """Complaints: a case off without its row, and a row of ours that names no case off."""
    listed = {row_key(line) for line in lines if ours(row_key(line))}
    off = {case.key for case in cases if case.off}
    complaints = [f"{key} is off and has no row in the pending list" for key in sorted(off - listed)]
    complaints += [f"{key} has a row in the pending list but is no case off" for key in sorted(listed - off)]
    return complaints


def rewrite_pending(lines, cases):
    """The pending list with our rows replaced by one row per case off, where the first of ours stood."""
    rows = [f"{case.key:<{KEY_WIDTH}} {case.reason()}" for case in cases if case.off]
    kept = [line for line in lines if not ours(row_key(line))]
    places = [index for index, line in enumerate(lines) if ours(row_key(line))]
    if places:
        at = places[0]
    else:
        others = [index for index, line in enumerate(kept) if (row_key(line) or "").startswith("predict:")]
        at = others[-1] + 1 if others else len(kept)
    return kept[:at] + rows + kept[at:]


def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise PredictError(f"no pending list at {path}") from None


# report

def table(cases):
    lines = ["| quantity | corner | predicted | simulated | difference | |", "|---|---|---|---|---|---|"]
    for case in cases:
        where = f" {case.where}" if case.where else ""
        if case.points:
            difference = f"{case.difference:+.2f} points"
        else:
            difference = f"{case.percent:+.1f}%"
        mark = "**off**" if case.off else ""
        lines.append(f"| {case.quantity} | {case.corner} | {case.predicted:.4g} {case.unit} | "
                     f"{case.simulated:.4g} {case.unit}{where} | {difference} | {mark} |")
    return "\n".join(lines)


def report(cases):
    parts = []
    for group in dict.fromkeys(case.group for case in cases):
        members = [case for case in cases if case.group == group]
        parts.append(f"## {group}\n\n{table(members)}")
    off = [case for case in cases if case.off]
    parts.append(f"{len(off)} of {len(cases)} cases off (more than {LIMIT:.0%}, the slope error more than "
                 f"its points)")
    return "\n\n".join(parts)


# command

def gather(sizing_path, runs, netlist, jobs=JOBS, root=spice.RUNS):
    sizing = read_sizing(sizing_path)
    runs = Path(runs)
    if not runs.is_dir():
        raise PredictError(f"no signoff runs at {runs}")
    corners = list(sizing["corners"])
    predicted = {corner: prediction(sizing, corner, sizing_path) for corner in corners}
    switch = switch_prediction(sizing, sizing_path)
    unknown = [corner for corner in switch if corner not in predicted]
    if unknown:
        raise PredictError(f"the switch of {sizing_path} is sized at {', '.join(unknown)}, which is no corner of it")
    points = slope_points(sizing, sizing_path)
    iref = number(entry(sizing, "iref_ua", str(sizing_path)), f"iref_ua of {sizing_path}") * 1e-6
    low = predicted[corners[0]]["levels_v"][0]
    figures = {corner: bench_figures(runs, corner, predicted[corner]["levels_v"],
                                     low if corner in switch else None) for corner in corners}

    levels = predicted[corners[0]]["levels_v"]
    groups = run_noise(netlist, corners, iref, (levels[0] + levels[-1]) / 2, root=root, jobs=jobs)
    capacitance = number(entry(sizing, "capacitance_pf", str(sizing_path)), f"capacitance_pf of {sizing_path}")
    cases = []
    for corner in corners:
        found = groups[corner]
        for name, group in found.items():
            if not group.sources:
                raise PredictError(f"the .noise at {corner} holds no source of the {name} group")
        state = predicted[corner]
        shares = noise_shares(found, state["ramp_time_s"], corner_capacitance(capacitance * 1e-12, corner),
                              state["drift"])
        cases += compare(state, figures[corner], corner, points, switch.get(corner),
                         {name: value * 1e6 for name, value in shares.items()})
    return sorted(cases, key=lambda case: GROUPS.index(case.group))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pacro predict",
                                     description="hold the predictions of pacro size against the last signoff run")
    parser.add_argument("--sizing", default=str(SIZING), help=f"sizing of pacro size (default {SIZING})")
    parser.add_argument("--runs", default=str(RUNS), help=f"runs of signoff, BENCH/CORNER under it (default {RUNS})")
    parser.add_argument("--netlist", default=str(NETLIST),
                        help=f"netlist of ramp12_source for the .noise runs (default {NETLIST})")
    parser.add_argument("--pending-file", default=str(PENDING), help=f"pending list (default {PENDING})")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once (default {JOBS})")
    action = parser.add_mutually_exclusive_group()
    action.add_argument("--check", action="store_true",
                        help="fail when a case off has no row in the pending list or a row of ours names none")
    action.add_argument("--pending", action="store_true",
                        help=f"rewrite the {KEY} rows of the pending list, one per case off")
    arguments = parser.parse_args(argv)

    try:
        cases = gather(arguments.sizing, arguments.runs, arguments.netlist, jobs=max(1, arguments.jobs))
        print(report(cases))
        if arguments.check:
            complaints = check_pending(read_lines(arguments.pending_file), cases)
            for complaint in complaints:
                print(f"pacro predict: {complaint}")
            return 1 if complaints else 0
        if arguments.pending:
            path = Path(arguments.pending_file)
            lines = rewrite_pending(read_lines(path), cases)
            path.write_text("\n".join(lines) + "\n")
            print(f"\n{sum(case.off for case in cases)} rows of {KEY} written to {path}")
    except (PredictError, spice.SimulationError, kit.KitError) as error:
        print(f"pacro predict: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
