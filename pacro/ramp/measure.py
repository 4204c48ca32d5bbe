"""Figures of the ramp and loop benches from their raw files, run by signoff after each run (post)."""

import math
import os
import sys
from pathlib import Path

import numpy as np

FIT_POINTS = 4001


class MeasureError(RuntimeError):
    pass


# ramp

def finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} must hold at least two finite points")
    return values


def crossing(time, voltage, level, after=0.0):
    """Time of the first rise of voltage through level at or after `after`, by linear interpolation."""
    time, voltage = finite("time", time), finite("voltage", voltage)
    if time.size != voltage.size or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise and match the voltage point for point")
    index = np.flatnonzero((time[1:] >= after) & (voltage[:-1] < level) & (voltage[1:] >= level))
    if index.size == 0:
        raise MeasureError(f"the ramp does not rise through {level:g} V after {after * 1e6:g} us")
    first = index[0]
    t0, t1, v0, v1 = time[first], time[first + 1], voltage[first], voltage[first + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def edges(time, signal, falling=True):
    """Times at which a logic signal falls (or rises) through half its swing."""
    time, signal = finite("time", time), finite("signal", signal)
    middle = 0.5 * (signal.min() + signal.max())
    if signal.max() - signal.min() <= 0:
        raise MeasureError("the signal never switches")
    if falling:
        index = np.flatnonzero((signal[:-1] >= middle) & (signal[1:] < middle))
    else:
        index = np.flatnonzero((signal[:-1] < middle) & (signal[1:] >= middle))
    return [float(time[each] + (middle - signal[each]) * (time[each + 1] - time[each])
                  / (signal[each + 1] - signal[each])) for each in index]


def falls(time, signal):
    return edges(time, signal, falling=True)


def rises(time, signal):
    return edges(time, signal, falling=False)


def excursion(time, node, ramp, low, start, stop):
    """Largest distance (V) of a node from its level where the ramp first rises through low after start, over
    start to stop, with both ends interpolated."""
    time, node = finite("time", time), finite("node", node)
    if node.size != time.size:
        raise MeasureError("the node must match the time point for point")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the span {start * 1e6:g} to {stop * 1e6:g} us lies outside the run")
    level = at(time, node, crossing(time, ramp, low, start))
    inside = (time > start) & (time < stop)
    values = np.concatenate([[at(time, node, start), at(time, node, stop)], node[inside]])
    return float(np.max(np.abs(values - level)))


def fit(time, voltage, start, stop, points=FIT_POINTS):
    """Least-squares line through the voltage sampled at equal times from start to stop. Returns the slope
    (V/s) and the residuals (V)."""
    time, voltage = finite("time", time), finite("voltage", voltage)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"fit from {start} to {stop} s lies outside the run")
    grid = np.linspace(start, stop, points)
    sampled = np.interp(grid, time, voltage)
    slope, offset = np.polyfit(grid - start, sampled, 1)
    return float(slope), sampled - (offset + slope * (grid - start))


def linearity(time, voltage, low, high, after):
    """Slope (V/s), largest residual (V) and the times of the low and high crossings of the ramp that
    starts after `after`."""
    start = crossing(time, voltage, low, after)
    stop = crossing(time, voltage, high, start)
    slope, residual = fit(time, voltage, start, stop)
    return slope, float(np.max(np.abs(residual))), start, stop


def full_scale_shift(crossings, slopes):
    """Largest shift (V) of the full-scale crossing between any two patterns, from each pattern's crossing time
    after its ramp starts and its fitted slope."""
    if len(crossings) < 2 or set(crossings) != set(slopes):
        raise MeasureError("the full-scale shift needs crossings and slopes of two or more patterns")
    times = np.array([crossings[name] for name in crossings], dtype=float)
    rates = np.array([slopes[name] for name in crossings], dtype=float)
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(rates)) or np.any(rates <= 0):
        raise MeasureError("crossings and slopes must be finite, and slopes positive")
    return float((times.max() - times.min()) * rates.mean())


def worst(values, sense):
    """(key, value) of the greatest value ("max"), the least ("min") or the greatest magnitude ("abs")."""
    if not values:
        raise MeasureError("no value to pick from")
    for key, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{key} = {value!r} is not a finite number")
    key = {"max": lambda item: item[1], "min": lambda item: -item[1], "abs": lambda item: abs(item[1])}.get(sense)
    if key is None:
        raise MeasureError(f"unknown sense {sense!r}")
    return max(values.items(), key=key)


def at(time, values, moment):
    return float(np.interp(moment, time, values))


def tail_headroom(plot, stage, moment, tails):
    """Tail Vds - Vdsat (V) of both pairs of one stage at a moment. tails maps "n" and "p" to the tail
    devices' vdss vectors."""
    time = plot["time"]
    supply = at(time, plot["v(load_vdd)"], moment)
    n_room = at(time, plot[f"v(xload{stage}.ncommon)"], moment) - abs(at(time, plot[tails["n"]], moment))
    p_room = supply - at(time, plot[f"v(xload{stage}.pcommon)"], moment) - abs(at(time, plot[tails["p"]], moment))
    return n_room, p_room


def second_ramp(name, plot, vectors):
    """Time, ramp and the fall of rst that starts the second conversion of one pattern's plot."""
    for vector in ("time", "v(ramp)", "v(rst)", *vectors):
        if vector not in plot:
            raise MeasureError(f"pattern {name}: vector {vector} is missing")
    time = np.real(plot["time"])
    starts = falls(time, np.real(plot["v(rst)"]))
    if len(starts) != 2:
        raise MeasureError(f"pattern {name}: rst falls {len(starts)} times, not twice")
    return time, np.real(plot["v(ramp)"]), starts[1]


def read_window(name, time, rst, second, reset_s):
    """The rise of rst that ends the window read after second, checked to be followed by a whole reset."""
    ends = [moment for moment in rises(time, rst) if moment > second]
    if len(ends) != 1:
        raise MeasureError(f"pattern {name}: rst rises {len(ends)} times after the read conversion starts, not once")
    if time[-1] < ends[0] + reset_s * (1 - 1e-6):
        raise MeasureError(f"pattern {name}: the run stops {(time[-1] - ends[0]) * 1e6:.3g} us into the reset after "
                           f"the read conversion, before its {reset_s * 1e6:g} us")
    return ends[0]


def ramp_figures(plots, span_low, span_high, slope, channels, m1d, reset_s):
    """Figures of the ramp bench from one transient plot per load pattern (name -> vectors). m1d names the
    vector of M1's drain, and reset_s is the reset that follows the read window."""
    if not plots:
        raise MeasureError("no load pattern was run")
    figures, slopes, crossings, rooms, errors, residuals = {}, {}, {}, {}, {}, {}
    levels, excursions = {}, {}
    for name, plot in plots.items():
        time, ramp, second = second_ramp(name, plot, ["v(load_vdd)", m1d])
        fitted, residual, start, stop = linearity(time, ramp, span_low, span_high, second)
        end = read_window(name, time, np.real(plot["v(rst)"]), second, reset_s)
        if stop >= end:
            raise MeasureError(f"pattern {name}: the window ends at {at(time, ramp, end):.4f} V, before the ramp "
                               f"reaches {span_high:g} V")
        levels[name] = at(time, ramp, end)
        excursions[name] = excursion(time, np.real(plot[m1d]), ramp, span_low, second, end + reset_s) * 1e3
        slopes[name] = fitted
        crossings[name] = stop - second
        errors[name] = (fitted / slope - 1) * 100
        residuals[name] = residual * 1e6

        found = []
        vectors = {key: np.real(value) for key, value in plot.items()}
        for stage in range(1, channels + 1):
            names = {side: f"@n.xload{stage}.xm{side}_tail.nsg13_lv_{'nmos' if side == 'n' else 'pmos'}[vdss]"
                     for side in ("n", "p")}
            for vector in (f"v(level{stage})", f"v(xload{stage}.ncommon)", f"v(xload{stage}.pcommon)",
                           *names.values()):
                if vector not in plot:
                    raise MeasureError(f"pattern {name}: vector {vector} is missing")
            level = at(time, np.real(plot[f"v(level{stage})"]), second)
            moment = crossing(time, ramp, level, second)
            found.append(max(tail_headroom(vectors, stage, moment, names)))
        rooms[name] = min(found) * 1e3

    for name in plots:
        figures[f"inl_{name}_uv"] = residuals[name]
        figures[f"slope_error_{name}_pct"] = errors[name]
        figures[f"tail_headroom_{name}_mv"] = rooms[name]
        figures[f"fullscale_{name}_us"] = crossings[name] * 1e6
        figures[f"end_level_{name}_v"] = levels[name]
        figures[f"m1d_excursion_{name}_mv"] = excursions[name]
    figures["inl_uv"] = worst(residuals, "max")[1]
    figures["slope_error_pct"] = worst(errors, "abs")[1]
    figures["tail_headroom_mv"] = worst(rooms, "min")[1]
    if len(plots) > 1:
        figures["fullscale_shift_uv"] = full_scale_shift(crossings, slopes) * 1e6
    figures["end_level_v"] = worst(levels, "max")[1]
    figures["m1d_excursion_mv"] = worst(excursions, "max")[1]
    return figures


def whole_figures(plots, span_low, span_high):
    """Nonlinearity of the ramp that follows a whole window, per load pattern and the worst."""
    if not plots:
        raise MeasureError("no load pattern was run")
    residuals = {}
    for name, plot in plots.items():
        time, ramp, second = second_ramp(name, plot, [])
        residuals[name] = linearity(time, ramp, span_low, span_high, second)[1] * 1e6
    figures = {f"inl_{name}_uv": value for name, value in residuals.items()}
    figures["inl_uv"] = worst(residuals, "max")[1]
    return figures


# loop

def phase_margin(frequency, loop_gain):
    """Phase margin (degrees), crossover (Hz) and low-frequency gain (dB) of a loop gain T(f), which is
    positive at low frequency for negative feedback."""
    frequency = finite("frequency", np.real(frequency))
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != frequency.shape or not np.all(np.isfinite(loop_gain)):
        raise MeasureError("the loop gain must be finite and match the frequencies")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies must be positive and rise")
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"the loop gain has a phase of {phase[0]:.0f} degrees at {frequency[0]:g} Hz, so the "
                           f"feedback is not negative there")
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, below 1, so the loop has "
                           f"no crossover")
    below = np.flatnonzero(magnitude <= 1)
    if below.size == 0:
        raise MeasureError(f"the loop gain stays above 1 up to {frequency[-1]:g} Hz")
    index = below[0]
    # crossover by interpolation of log |T| over log f
    x0, x1 = math.log(frequency[index - 1]), math.log(frequency[index])
    y0, y1 = math.log(magnitude[index - 1]), math.log(magnitude[index])
    share = y0 / (y0 - y1)
    crossover = math.exp(x0 + share * (x1 - x0))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180.0 + phase_at, crossover, 20 * math.log10(magnitude[0])


# command

def read_design(path):
    from pacro.ramp import design as design_file

    try:
        return design_file.load(path)
    except design_file.DesignError as error:
        raise MeasureError(str(error)) from None


def read_plots(folder, stem, names):
    from pacro import spice

    plots = {}
    for name in names:
        path = Path(folder) / f"{stem}_{name}.raw"
        try:
            plots[name] = spice.read_raw(path)
        except spice.SimulationError as error:
            raise MeasureError(str(error)) from None
    return plots


def flattened(probe):
    """An inner net's probe as signoff writes it for an extracted netlist, where the cell is flat and
    v(xdut.xsource.m1d) becomes v(xdut.xsource_m1d)."""
    if not (probe.startswith("v(") and probe.endswith(")")):
        raise MeasureError(f"{probe} is not a voltage probe")
    first, _, rest = probe[2:-1].partition(".")
    return f"v({first}.{rest.replace('.', '_')})" if rest else probe


def probe_in(plots, probe):
    """The name under which every plot holds probe: as the schematic names it, or flattened."""
    for name in (probe, flattened(probe)):
        if plots and all(name in plot for plot in plots.values()):
            return name
    return probe


def ramp_command(folder, design):
    from pacro.ramp import load
    from pacro.ramp.benches import M1D

    inputs = load.read_inputs(design)
    plots = read_plots(folder, "ramp", load.patterns(inputs))
    return ramp_figures(plots, design.ramp.span_low, design.ramp.span_high, design.slope_v_per_s,
                        design.load.channels, m1d=probe_in(plots, M1D), reset_s=design.ramp.reset_us * 1e-6)


def whole_command(folder, design):
    from pacro.ramp import load

    plots = read_plots(folder, "whole", load.patterns(load.read_inputs(design)))
    return whole_figures(plots, design.ramp.span_low, design.ramp.span_high)


def loop_command(folder, design):
    from pacro.ramp.benches import Bench

    tags = [path.stem[len("loop_"):] for path in Path(folder).glob("loop_*mv.raw")]
    if not tags:
        raise MeasureError(f"no loop_*mv.raw in {folder}")
    try:
        tags.sort(key=lambda tag: int(tag[:-2]))
    except ValueError:
        raise MeasureError(f"loop run names {tags} do not each give a level in mV") from None
    needed = [Bench.level_tag(level) for level in (design.ramp.span_low, design.ramp.span_high)]
    missing = [tag for tag in needed if tag not in tags]
    if missing:
        raise MeasureError(f"no loop run at {', '.join(missing)} in {folder}")
    figures = []
    for tag, plot in read_plots(folder, "loop", tags).items():
        if "frequency" not in plot or "loop_gain" not in plot:
            raise MeasureError(f"loop_{tag}.raw lacks frequency or loop_gain")
        margin, crossover, gain = phase_margin(plot["frequency"], plot["loop_gain"])
        figures += [("level_v", int(tag[:-2]) / 1000), ("phase_margin_deg", margin),
                    ("crossover_khz", crossover / 1e3), ("loop_gain_db", gain)]
    return figures


COMMANDS = {"ramp": ramp_command, "whole": whole_command, "loop": loop_command}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) != 2 or argv[0] not in COMMANDS:
        print(f"usage: python3 -m pacro.ramp.measure {{{'|'.join(COMMANDS)}}} DESIGN", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = COMMANDS[argv[0]](folder, read_design(argv[1]))
    except MeasureError as error:
        print(f"measure {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in (figures.items() if isinstance(figures, dict) else figures):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
