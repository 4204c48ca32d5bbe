import math
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from pacro import kit, spice
from pacro.ramp import measure
from pacro.ramp.measure import MeasureError
from pacro.spice import Run

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "measure"
DESIGN = "designs/ramp12/design.toml"

# design figures, typed out so that the expected values do not lean on the code under test
LOW, HIGH = 0.10, 0.80
SLOPE = 0.7 / 204.8e-6
START = 0.065
SUPPLY = 1.2
CHANNELS = 16
PATTERNS = ("spread", "third", "two_thirds", "test_input")

# synthetic transients: rst falls half way down its 0.1 us edges at FIRST and SECOND, and rises at END, which
# ends the read window; the reset after it lasts RESET_TIME
TIME = np.linspace(0, 600e-6, 6001)
FIRST, RESET, SECOND, END = 1.05e-6, 250e-6, 252.05e-6, 590.05e-6
RESET_TIME = 2e-6
M1D = "v(xdut.xsource.m1d)"
M1D_LEVEL = 0.98


def rst_wave(falls=2):
    corners = [0, 1e-6, 1.1e-6, 250e-6, 250.1e-6, 252e-6, 252.1e-6, 590e-6, 590.1e-6, 600e-6]
    levels = {2: [SUPPLY, SUPPLY, 0, 0, SUPPLY, SUPPLY, 0, 0, SUPPLY, SUPPLY],
              1: [SUPPLY, SUPPLY, 0, 0, 0, 0, 0, 0, 0, 0]}[falls]
    return np.interp(TIME, corners, levels)


def ramp_wave(shape):
    """START in reset and shape(tau) in each conversion, with tau the time since rst fell."""
    ramp = np.full_like(TIME, START)
    first = (TIME >= FIRST) & (TIME < RESET)
    second = (TIME >= SECOND) & (TIME < END + 0.1e-6)
    ramp[first] = shape(TIME[first] - FIRST)
    ramp[second] = shape(TIME[second] - SECOND)
    return ramp


def m1d_wave(steps=()):
    """M1D_LEVEL where the read ramp crosses 0.10 V. A step (moment, height) before that crossing sets the level
    before its moment lower by height, and one after it moves the level after its moment by height."""
    node = np.full_like(TIME, M1D_LEVEL)
    for moment, height in steps:
        if moment < SECOND + (LOW - START) / SLOPE:
            node -= np.where(TIME < moment, height, 0.0)
        else:
            node += np.where(TIME >= moment, height, 0.0)
    return node


def straight(slope=SLOPE, delay=0.0):
    return lambda tau: START + slope * np.maximum(tau - delay, 0.0)


def parabola(residual, window=204.8e-6, lead=10.24e-6):
    """Ramp through LOW at tau = lead and through HIGH a window later, v = LOW + b u + a u^2 with u = tau - lead.
    Its best line over the window leaves a window^2 / 6 at both ends, so a = 6 residual / window^2."""
    curve = 6 * residual / window ** 2
    rate = (HIGH - LOW - 6 * residual) / window
    return curve, rate, lambda tau: LOW + rate * (tau - lead) + curve * (tau - lead) ** 2


def kinked(knee, step):
    """Straight ramp that slows by the relative step once it passes knee (V)."""
    def shape(tau):
        past = tau - (knee - START) / SLOPE
        return np.where(past > 0, knee + SLOPE * (1 - step) * past, START + SLOPE * tau)
    return shape


def tails(stage):
    return {"n": f"@n.xload{stage}.xmn_tail.nsg13_lv_nmos[vdss]", "p": f"@n.xload{stage}.xmp_tail.nsg13_lv_pmos[vdss]"}


def add_stage(plot, stage, level, n_room, p_room, moment=0.0, drift=0.0):
    """Tail nets of one stage with Vds - Vdsat of n_room and p_room (V) at moment. Away from it the n room
    grows and the p room shrinks by drift (V/s)."""
    change = drift * (TIME - moment)
    vdss_n = 0.20 + 0.01 * stage + 0.5 * change
    vdss_p = 0.15 + 0.01 * stage - 0.3 * change
    plot[f"v(level{stage})"] = np.full_like(TIME, level)
    plot[f"v(xload{stage}.ncommon)"] = vdss_n + n_room + change
    plot[f"v(xload{stage}.pcommon)"] = SUPPLY - vdss_p - p_room + change
    plot[tails(stage)["n"]] = vdss_n
    plot[tails(stage)["p"]] = vdss_p


def make_plot(shape=None, stages=((0.45, 0.05, 0.02),), rst=2):
    plot = {"time": TIME.copy(), "v(ramp)": ramp_wave(shape or straight()), "v(rst)": rst_wave(rst),
            "v(load_vdd)": np.full_like(TIME, SUPPLY), M1D: m1d_wave()}
    for stage, (level, n_room, p_room) in enumerate(stages, 1):
        add_stage(plot, stage, level, n_room, p_room)
    return plot


def figures(plots, channels=1):
    return measure.ramp_figures(plots, LOW, HIGH, SLOPE, channels, M1D, RESET_TIME)


def moment_of(level):
    return SECOND + (level - START) / SLOPE


# line fit
@pytest.mark.parametrize("residual", [100e-6, -100e-6])
def test_inl_of_parabola(residual):
    window, lead = 204.8e-6, 10.24e-6
    curve, rate, shape = parabola(residual, window, lead)
    time = np.linspace(0, 250e-6, 25001)
    slope, largest, start, stop = measure.linearity(time, shape(time), LOW, HIGH, 0.0)

    assert start == pytest.approx(lead, abs=1e-12)
    assert stop == pytest.approx(lead + window, abs=1e-12)
    assert largest == pytest.approx(abs(curve) * window ** 2 / 6, rel=1e-3)
    # the best line of a u^2 over 0..W has slope a W
    assert slope == pytest.approx(rate + curve * window, rel=1e-6)


def test_falling_ramp_refused():
    time = np.linspace(0, 250e-6, 2501)
    with pytest.raises(MeasureError, match="does not rise through 0.1 V"):
        measure.linearity(time, 0.85 - SLOPE * time, LOW, HIGH, 0.0)


def test_fit_outside_run_refused():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.fit(time, time, 0.5e-3, 2e-3)


# full-scale shift
def kinked_slope(knee, step):
    """Least-squares slope of kinked(knee, step) over its window from LOW to HIGH, by integrals over u, the time
    since the LOW crossing: slope = SLOPE - SLOPE step cov(u, (u - bend)+) / var(u)."""
    bend = (knee - LOW) / SLOPE
    width = bend + (HIGH - knee) / (SLOPE * (1 - step))
    rest = width - bend
    covariance = (rest ** 3 / 3 + bend * rest ** 2 / 2) / width - rest ** 2 / 4
    return SLOPE - SLOPE * step * covariance / (width ** 2 / 12)


@pytest.mark.parametrize("knee, step", [(0.45, 1e-3), (0.30, -5e-4)])
@pytest.mark.parametrize("order", [("straight", "kinked"), ("kinked", "straight")])
def test_full_scale_shift_of_slope_step(knee, step, order):
    shapes = {"straight": straight(), "kinked": kinked(knee, step)}
    result = figures({name: make_plot(shapes[name]) for name in order})

    moved = (HIGH - knee) / SLOPE * (1 / (1 - step) - 1)
    mean_slope = (SLOPE + kinked_slope(knee, step)) / 2
    assert result["fullscale_straight_us"] == pytest.approx((HIGH - START) / SLOPE * 1e6, abs=1e-6)
    assert result["fullscale_kinked_us"] - result["fullscale_straight_us"] == pytest.approx(moved * 1e6, abs=1e-6)
    assert result["fullscale_shift_uv"] == pytest.approx(abs(moved) * mean_slope * 1e6, rel=1e-4)


def test_full_scale_shift_refuses_one_pattern():
    with pytest.raises(MeasureError, match="two or more patterns"):
        measure.full_scale_shift({"spread": 2e-4}, {"spread": SLOPE})
    with pytest.raises(MeasureError, match="slopes positive"):
        measure.full_scale_shift({"a": 2e-4, "b": 2.1e-4}, {"a": SLOPE, "b": -SLOPE})


# phase margin
FREQUENCY = np.logspace(0, 9, 181)


def two_poles(gain, first, second, frequency=FREQUENCY):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def bisect(rises, low, high):
    """Geometric bisection for the point where rises() turns true."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (low, middle) if rises(middle) else (middle, high)
    return math.sqrt(low * high)


def crossover(gain, first, second):
    return bisect(lambda f: gain ** 2 <= (1 + (f / first) ** 2) * (1 + (f / second) ** 2), 1e-3, 1e15)


def margin(gain, first, second):
    frequency = crossover(gain, first, second)
    return 180 - math.degrees(math.atan(frequency / first) + math.atan(frequency / second))


def second_pole(gain, first, target):
    return bisect(lambda pole: margin(gain, first, pole) >= target, first, 1e15)


@pytest.mark.parametrize("gain, target", [(1000, 59.5), (1000, 60.5), (3000, 59.5), (3000, 60.5)])
def test_phase_margin_near_limit(gain, target):
    pole = second_pole(gain, 1e3, target)
    assert margin(gain, 1e3, pole) == pytest.approx(target, abs=1e-9)

    read, frequency, low_gain = measure.phase_margin(FREQUENCY, two_poles(gain, 1e3, pole))
    assert read == pytest.approx(target, abs=0.1)
    assert (read < 60) == (target < 60)
    assert frequency == pytest.approx(crossover(gain, 1e3, pole), rel=2e-3)
    assert low_gain == pytest.approx(20 * math.log10(abs(two_poles(gain, 1e3, pole, 1.0))), abs=1e-9)


@pytest.mark.parametrize("frequency, loop_gain, message", [
    (FREQUENCY, -two_poles(1000, 1e3, 1e6), "feedback is not negative"),
    (FREQUENCY, two_poles(0.5, 1e3, 1e6), "below 1, so the loop has no crossover"),
    (FREQUENCY, two_poles(1000, 1e12, 1e13), "stays above 1"),
    (FREQUENCY, np.where(FREQUENCY > 1e5, np.nan, two_poles(1000, 1e3, 1e6)), "must be finite"),
    (FREQUENCY[::-1], two_poles(1000, 1e3, 1e6), "must be positive and rise"),
    (FREQUENCY[:-1], two_poles(1000, 1e3, 1e6), "match the frequencies"),
], ids=["negative", "below_one", "never_below_one", "nan", "falling_frequency", "unequal_length"])
def test_phase_margin_refused(frequency, loop_gain, message):
    with pytest.raises(MeasureError, match=message):
        measure.phase_margin(frequency, loop_gain)


# worst
@pytest.mark.parametrize("values, sense, expected", [
    ({"a": 1.0, "b": 2.0}, "max", ("b", 2.0)),
    ({"b": 2.0, "a": 1.0}, "max", ("b", 2.0)),
    ({"a": 1.0, "b": 2.0}, "min", ("a", 1.0)),
    ({"b": 2.0, "a": 1.0}, "min", ("a", 1.0)),
    ({"a": -3.0, "b": 2.0}, "abs", ("a", -3.0)),
    ({"b": 2.0, "a": -3.0}, "abs", ("a", -3.0)),
    ({"a": 3.0, "b": -2.0}, "abs", ("a", 3.0)),
    ({"b": -2.0, "a": 3.0}, "abs", ("a", 3.0)),
])
def test_worst_picks(values, sense, expected):
    assert measure.worst(values, sense) == expected


@pytest.mark.parametrize("values, sense, message", [
    ({"a": 1.0, "b": math.nan}, "max", "is not a finite number"),
    ({"a": math.inf}, "min", "is not a finite number"),
    ({"a": 1.0, "b": "2.0"}, "abs", "is not a finite number"),
    ({}, "max", "no value"),
    ({"a": 1.0}, "mean", "unknown sense"),
])
def test_worst_refused(values, sense, message):
    with pytest.raises(MeasureError, match=message):
        measure.worst(values, sense)


# read-outs just past each limit
@pytest.mark.parametrize("target, limit", [(172.0, 171.0), (170.0, 171.0), (86.0, 85.0), (84.0, 85.0)])
def test_inl_read_out(target, limit):
    shape = parabola(target * 1e-6)[2]
    result = figures({"straight": make_plot(), "curved": make_plot(shape)})
    assert result["inl_straight_uv"] == pytest.approx(0.0, abs=1e-3)
    assert result["inl_uv"] == result["inl_curved_uv"] == pytest.approx(target, abs=1.0)
    assert (result["inl_uv"] > limit) == (target > limit)


@pytest.mark.parametrize("error_pct", [20.1, 19.9, -19.9, -20.1])
def test_slope_read_out(error_pct):
    fast = straight(SLOPE * (1 + error_pct / 100))
    result = figures({"nominal": make_plot(), "off": make_plot(fast)})
    assert result["slope_error_nominal_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["slope_error_pct"] == pytest.approx(error_pct, abs=1e-6)


@pytest.mark.parametrize("target, limit", [(172.0, 171.0), (170.0, 171.0)])
@pytest.mark.parametrize("order", [("early", "late"), ("late", "early")])
def test_full_scale_shift_read_out(target, limit, order):
    shapes = {"early": straight(), "late": straight(delay=target * 1e-6 / SLOPE)}
    result = figures({name: make_plot(shapes[name]) for name in order})
    assert result["fullscale_shift_uv"] == pytest.approx(target, abs=1e-3)
    assert (result["fullscale_shift_uv"] > limit) == (target > limit)


@pytest.mark.parametrize("n_room, p_room, expected", [
    (1e-3, -5e-3, 1.0), (-5e-3, 1e-3, 1.0), (-3e-3, -1e-3, -1.0), (-1e-3, -3e-3, -1.0)])
def test_tail_headroom_read_out(n_room, p_room, expected):
    result = figures({"only": make_plot(stages=[(0.45, n_room, p_room)])})
    assert result["tail_headroom_mv"] == pytest.approx(expected, abs=1e-9)


# tail headroom
STAGE_LEVELS = (0.2, 0.45, 0.7)


def test_tail_headroom_of_one_stage():
    plot = make_plot(stages=())
    add_stage(plot, 1, 0.3, 0.04, -0.01, moment=1e-4, drift=400.0)
    n_room, p_room = measure.tail_headroom(plot, 1, 1e-4, tails(1))
    assert n_room == pytest.approx(0.04, abs=1e-12)
    assert p_room == pytest.approx(-0.01, abs=1e-12)
    n_room, p_room = measure.tail_headroom(plot, 1, 2e-4, tails(1))
    assert n_room == pytest.approx(0.04 + 400 * 1e-4, abs=1e-12)
    assert p_room == pytest.approx(-0.01 - 400 * 1e-4, abs=1e-12)


@pytest.mark.parametrize("rooms, expected", [
    ([(40, 10), (5, 25), (60, -30)], 25),
    ([(5, 25), (40, 10), (60, -30)], 25),
    ([(60, -30), (40, 10), (25, 5)], 25),
    ([(60, -30), (-20, -8), (40, 10)], -8),
], ids=["least_middle_p", "least_first_p", "least_last_n", "negative"])
def test_tail_headroom_least_of_better(rooms, expected):
    # the nets drift by 100 mV between the two ramps' crossings, so the first ramp gives other figures
    plot = make_plot(stages=())
    for stage, ((n_room, p_room), level) in enumerate(zip(rooms, STAGE_LEVELS), 1):
        add_stage(plot, stage, level, n_room * 1e-3, p_room * 1e-3, moment_of(level), drift=400.0)
    result = figures({"only": plot}, channels=3)
    assert result["tail_headroom_only_mv"] == pytest.approx(expected, abs=1e-6)
    assert result["tail_headroom_mv"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("order", [("roomy", "tight"), ("tight", "roomy")])
def test_tail_headroom_least_pattern(order):
    stages = {"roomy": [(0.45, 0.03, 0.01)], "tight": [(0.45, -0.02, 0.012)]}
    result = figures({name: make_plot(stages=stages[name]) for name in order})
    assert result["tail_headroom_roomy_mv"] == pytest.approx(30.0, abs=1e-6)
    assert result["tail_headroom_mv"] == pytest.approx(12.0, abs=1e-6)


@pytest.mark.parametrize("vector", ["time", "v(ramp)", "v(rst)", "v(load_vdd)", M1D, "v(level2)", "v(xload2.ncommon)",
                                    "v(xload2.pcommon)", tails(2)["n"], tails(2)["p"]])
def test_missing_vector(vector):
    plot = make_plot(stages=[(0.3, 0.05, 0.02), (0.5, 0.05, 0.02)])
    del plot[vector]
    with pytest.raises(MeasureError, match=re.escape(f"pattern spread: vector {vector} is missing")):
        figures({"spread": plot}, channels=2)


def test_rst_falling_once():
    with pytest.raises(MeasureError, match="rst falls 1 times, not twice"):
        figures({"spread": make_plot(rst=1)})


def test_rst_never_switching():
    plot = make_plot()
    plot["v(rst)"] = np.zeros_like(TIME)
    with pytest.raises(MeasureError, match="never switches"):
        figures({"spread": plot})


# window end and m1d
def test_end_level_of_window():
    result = figures({"fast": make_plot(straight(1.01 * SLOPE)), "nominal": make_plot()})
    for name, gain in (("fast", 1.01), ("nominal", 1.0)):
        assert result[f"end_level_{name}_v"] == pytest.approx(START + gain * SLOPE * (END - SECOND), abs=1e-4)
    assert result["end_level_v"] == result["end_level_fast_v"]


def with_m1d(steps):
    plot = make_plot()
    plot[M1D] = m1d_wave(steps)
    return plot


@pytest.mark.parametrize("before, after", [(6e-3, 0.0), (0.0, 4e-3), (6e-3, 3e-3), (3e-3, 6e-3), (-5e-3, 2e-3)])
def test_m1d_excursion_of_known_steps(before, after):
    # a step 2 us after the read ramp starts, before its 0.10 V crossing, and one 0.5 us into the reset after it
    steps = [(SECOND + 2e-6, before), (END + 0.5e-6, after)]
    result = figures({"spread": with_m1d(steps)})
    assert result["m1d_excursion_spread_mv"] == pytest.approx(max(abs(before), abs(after)) * 1e3, abs=1e-9)


def test_m1d_steps_outside_the_read_conversion_ignored():
    # a large step in the calibration ramp and one after the reset that follows the read window
    plot = with_m1d([])
    plot[M1D] = plot[M1D] + np.where((TIME > 100e-6) & (TIME < 120e-6), 0.03, 0.0)
    plot[M1D] = plot[M1D] + np.where(TIME > END + RESET_TIME + 1e-6, 0.03, 0.0)
    plot[M1D] = plot[M1D] + np.where((TIME > 400e-6) & (TIME < 401e-6), 0.0151, 0.0)
    assert figures({"spread": plot})["m1d_excursion_mv"] == pytest.approx(15.1, abs=1e-9)


@pytest.mark.parametrize("height, limit", [(25.1e-3, 25.0), (24.9e-3, 25.0)])
@pytest.mark.parametrize("order", [("quiet", "kicked"), ("kicked", "quiet")])
def test_m1d_excursion_read_out(height, limit, order):
    plots = {"quiet": with_m1d([(END + 1e-6, 2e-3)]), "kicked": with_m1d([(300e-6, height)])}
    result = figures({name: plots[name] for name in order})
    assert result["m1d_excursion_quiet_mv"] == pytest.approx(2.0, abs=1e-9)
    assert result["m1d_excursion_mv"] == pytest.approx(height * 1e3, abs=1e-9)
    assert (result["m1d_excursion_mv"] > limit) == (height * 1e3 > limit)


# m1d read-out on ngspice raw files: a step before the read ramp's span and one after it, in both orders
M1D_STEPS = {"early_larger": (6e-3, 3e-3), "late_larger": (3e-3, 6e-3), "early_only": (4e-3, 0.0),
             "late_only": (0.0, 5e-3)}


@pytest.fixture(scope="module")
def m1d_raws(tmp_path_factory):
    runs = []
    for name, (early, late) in M1D_STEPS.items():
        runs += [f"alter vearly dc = {early}", f"alter vlate dc = {late}", "tran 0.1u 303u 0 0.1u",
                 f"write m1d_{name}.raw", "destroy all"]
    lines = (CASES / "m1d.cir").read_text().replace("RUNS", "\n".join(runs)).splitlines()
    deck = "\n".join([lines[0], *kit.Corner("tt", "tt", 27.0, SUPPLY).header(), *lines[1:]]) + "\n"
    root = tmp_path_factory.mktemp("m1d")
    result = spice.run_all([Run("m1d", deck, raws=tuple(f"m1d_{name}.raw" for name in M1D_STEPS))], root=root,
                           workers=1)[0]
    return result.plots


@pytest.mark.parametrize("name", list(M1D_STEPS))
def test_m1d_excursion_on_raw_files(m1d_raws, name):
    plot = m1d_raws[f"m1d_{name}.raw"]
    time, rst = np.real(plot["time"]), np.real(plot["v(rst)"])
    second = measure.falls(time, rst)[1]
    end = measure.read_window(name, time, rst, second, RESET_TIME)
    assert end == pytest.approx(300.005e-6, abs=1e-9)
    found = measure.excursion(time, np.real(plot["v(m1d)"]), np.real(plot["v(ramp)"]), LOW, second, end + RESET_TIME)
    # the 30 mV of the calibration ramp lie outside the read conversion
    assert found == pytest.approx(max(M1D_STEPS[name]), abs=1e-6)


def test_excursion_refuses_span_outside_run():
    with pytest.raises(MeasureError, match="outside the run"):
        measure.excursion(TIME, m1d_wave(), ramp_wave(straight()), LOW, SECOND, 700e-6)


def test_excursion_refuses_unequal_vectors():
    with pytest.raises(MeasureError, match="point for point"):
        measure.excursion(TIME, m1d_wave()[:-1], ramp_wave(straight()), LOW, SECOND, END)


def test_window_not_ended():
    plot = make_plot()
    plot["v(rst)"] = np.interp(TIME, [0, 1e-6, 1.1e-6, 250e-6, 250.1e-6, 252e-6, 252.1e-6, 600e-6],
                               [SUPPLY, SUPPLY, 0, 0, SUPPLY, SUPPLY, 0, 0])
    with pytest.raises(MeasureError, match="rst rises 0 times after the read conversion starts"):
        figures({"spread": plot})


def test_run_stops_inside_the_reset():
    plot = {name: values[TIME <= END + 1.5e-6] for name, values in make_plot().items()}
    with pytest.raises(MeasureError, match="before its 2 us"):
        figures({"spread": plot})


def test_window_ended_before_span_high():
    # a ramp that the reset does not stop, too slow to reach 0.80 V inside its window
    plot = make_plot()
    plot["v(ramp)"] = np.where(TIME >= SECOND, START + 0.625 * SLOPE * (TIME - SECOND), plot["v(ramp)"])
    with pytest.raises(MeasureError, match="the window ends at 0.7870 V, before the ramp reaches 0.8 V"):
        figures({"spread": plot})


def test_ramp_short_of_span_high():
    short = lambda tau: np.minimum(START + SLOPE * tau, 0.79)
    with pytest.raises(MeasureError, match="does not rise through 0.8 V"):
        figures({"spread": make_plot(), "third": make_plot(short)})


def test_no_pattern():
    with pytest.raises(MeasureError, match="no load pattern"):
        figures({})


# command on real ngspice raw files
RAMP_RUNS = {"spread": (1.000, 3000.0, 0.60), "third": (0.985, -9000.0, 0.55),
             "two_thirds": (1.010, 12000.0, 0.65), "test_input": (0.995, 0.0, 0.58)}  # gain, curve V/s^2, biasn V
M1D_KICKS = {"spread": 4e-3, "third": 11e-3, "two_thirds": -2e-3, "test_input": 7e-3}
READ_END = 476.005e-6 - 252.005e-6  # rst rises this long after it falls for the read ramp
# drain nets of the n and p tails (V) of each stage
STAGE_NETS = [(0.30 + 0.006 * ((5 * stage) % 16), 0.86 + 0.008 * ((3 * stage) % 16)) for stage in range(1, 17)]
LOOP_RUNS = {"100mv": (1000.0, 59.5), "800mv": (3000.0, 60.5)}  # A0, phase margin
POLE_OHM, FIRST_POLE_FARAD = 1e3, 159.1549431e-9


def pattern_levels(name):
    if name == "spread":
        return [LOW + 0.7 * (index + 0.5) / CHANNELS for index in range(CHANNELS)]
    return [{"third": LOW + 0.7 / 3, "two_thirds": LOW + 1.4 / 3, "test_input": 0.78}[name]] * CHANNELS


def ramp_deck():
    stages = []
    for stage, (ndrain, pdrain) in enumerate(STAGE_NETS, 1):
        stages += [f"vlevel{stage} level{stage} 0 dc 0.45",
                   f"xload{stage} load_vdd biasn biasp stage ndrain={ndrain:.4f} pdrain={pdrain:.4f}"]
    vectors = ["v(ramp)", "v(rst)", "v(load_vdd)", M1D]
    for stage in range(1, CHANNELS + 1):
        vectors += [f"v(level{stage})", f"v(xload{stage}.ncommon)", f"v(xload{stage}.pcommon)", *tails(stage).values()]
    runs = []
    for name, (gain, curve, bias) in RAMP_RUNS.items():
        runs += [f"alter vgain dc = {gain}", f"alter vcurve dc = {curve}", f"alter vbiasn dc = {bias}",
                 f"alter vkick dc = {M1D_KICKS[name]}"]
        runs += [f"alter vlevel{stage} dc = {level:.6f}" for stage, level in enumerate(pattern_levels(name), 1)]
        runs += ["tran 1u 480u 0 1u", f"write ramp_{name}.raw", "destroy all"]
    text = (CASES / "ramp.cir").read_text()
    text = text.replace("CORNER", "\n".join(kit.Corner("tt", "tt", 27.0, SUPPLY).header()))
    text = text.replace("STAGES", "\n".join(stages))
    return text.replace("SAVE", "\n".join(spice.save_lines(vectors))).replace("RUNS", "\n".join(runs))


def loop_capacitors():
    first = 1 / (2 * math.pi * POLE_OHM * FIRST_POLE_FARAD)
    return {tag: float(f"{1 / (2 * math.pi * POLE_OHM * second_pole(gain, first, target)):.10g}")
            for tag, (gain, target) in LOOP_RUNS.items()}


def loop_deck():
    text = (CASES / "loop.cir").read_text()
    for tag, farad in loop_capacitors().items():
        text = text.replace(f"GAIN_{tag[:-2]}", f"{LOOP_RUNS[tag][0]:g}").replace(f"C2_{tag[:-2]}", f"{farad:.10g}")
    return text


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    root = tmp_path_factory.mktemp("measure")
    runs = [Run("ramp", ramp_deck(), raws=tuple(f"ramp_{name}.raw" for name in PATTERNS)),
            Run("loop", loop_deck(), raws=("loop_100mv.raw", "loop_800mv.raw"))]
    found = dict(zip(("ramp", "loop"), spice.run_all(runs, root=root, workers=2)))
    # the whole-window bench reads the same second ramp, from raw files of its own name
    whole = root / "whole"
    whole.mkdir()
    for name in PATTERNS:
        shutil.copyfile(found["ramp"].folder / f"ramp_{name}.raw", whole / f"whole_{name}.raw")
    found["whole"] = SimpleNamespace(folder=whole)
    return found


def run_main(command, folder, monkeypatch, capsys):
    monkeypatch.chdir(REPO)
    if folder is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = measure.main([command, DESIGN])
    out, err = capsys.readouterr()
    return code, out, err


def printed(out):
    lines = []
    for line in out.splitlines():
        name, value = line.split(" = ")
        lines.append((name, float(value)))
    return lines


def copy_raws(result, folder, skip=None):
    for path in result.folder.glob("*.raw"):
        if path.name != skip:
            shutil.copyfile(path, folder / path.name)


def ramp_expected(plots):
    """Hand figures of the stand-in ramp, v = START + gain SLOPE tau + curve tau^2, and the tail rooms from the
    raw vectors, which hold still through each run."""
    expected, slopes, full_scale = {}, {}, {}
    for name, (gain, curve, bias) in RAMP_RUNS.items():
        rate = gain * SLOPE
        low, high = (2 * (level - START) / (rate + math.sqrt(rate ** 2 + 4 * curve * (level - START)))
                     for level in (LOW, HIGH))
        slopes[name] = rate + curve * (low + high)
        full_scale[name] = high
        expected[f"inl_{name}_uv"] = abs(curve) * (high - low) ** 2 / 6 * 1e6
        expected[f"slope_error_{name}_pct"] = (slopes[name] / SLOPE - 1) * 100
        expected[f"fullscale_{name}_us"] = high * 1e6
        expected[f"end_level_{name}_v"] = START + rate * READ_END + curve * READ_END ** 2
        expected[f"m1d_excursion_{name}_mv"] = abs(M1D_KICKS[name]) * 1e3

        plot, rooms = plots[f"ramp_{name}.raw"], []
        for stage in range(1, CHANNELS + 1):
            vectors = {side: plot[vector] for side, vector in tails(stage).items()}
            vectors.update(n_net=plot[f"v(xload{stage}.ncommon)"], p_net=plot[f"v(xload{stage}.pcommon)"],
                           supply=plot["v(load_vdd)"])
            assert all(np.ptp(values) < 1e-9 for values in vectors.values())
            rooms.append(max(vectors["n_net"][0] - vectors["n"][0],
                             vectors["supply"][0] - vectors["p_net"][0] - vectors["p"][0]))
        expected[f"tail_headroom_{name}_mv"] = min(rooms) * 1e3

    expected["inl_uv"] = max(expected[f"inl_{name}_uv"] for name in PATTERNS)
    expected["slope_error_pct"] = max((expected[f"slope_error_{name}_pct"] for name in PATTERNS), key=abs)
    expected["tail_headroom_mv"] = min(expected[f"tail_headroom_{name}_mv"] for name in PATTERNS)
    expected["end_level_v"] = max(expected[f"end_level_{name}_v"] for name in PATTERNS)
    expected["m1d_excursion_mv"] = max(expected[f"m1d_excursion_{name}_mv"] for name in PATTERNS)
    expected["fullscale_shift_uv"] = ((max(full_scale.values()) - min(full_scale.values()))
                                      * sum(slopes.values()) / len(slopes) * 1e6)
    return expected


def test_ramp_command(benches, monkeypatch, capsys):
    code, out, err = run_main("ramp", benches["ramp"].folder, monkeypatch, capsys)
    assert code == 0, err
    lines = printed(out)
    read = dict(lines)
    assert len(read) == len(lines)

    expected = ramp_expected(benches["ramp"].plots)
    assert set(read) == set(expected)
    for name, value in expected.items():
        if name.startswith("inl"):
            assert read[name] == pytest.approx(value, rel=1e-3, abs=0.01), name
        elif name.startswith("fullscale_shift"):
            assert read[name] == pytest.approx(value, rel=1e-3), name
        else:
            assert read[name] == pytest.approx(value, rel=1e-5, abs=1e-4), name

    # the worst patterns are not the first ones
    assert read["inl_uv"] == read["inl_two_thirds_uv"]
    assert read["m1d_excursion_mv"] == read["m1d_excursion_third_mv"]
    assert read["end_level_v"] == read["end_level_two_thirds_v"]
    assert read["slope_error_pct"] == read["slope_error_third_pct"] < -1.5
    assert read["tail_headroom_mv"] < read["tail_headroom_spread_mv"]


def test_whole_command(benches, monkeypatch, capsys):
    code, out, err = run_main("whole", benches["whole"].folder, monkeypatch, capsys)
    assert code == 0, err
    read = dict(printed(out))
    expected = {name: value for name, value in ramp_expected(benches["ramp"].plots).items()
                if name.startswith("inl")}
    assert set(read) == set(expected)
    for name, value in expected.items():
        assert read[name] == pytest.approx(value, rel=1e-3, abs=0.01), name
    assert read["inl_uv"] == read["inl_two_thirds_uv"]


def test_loop_command(benches, monkeypatch, capsys):
    code, out, err = run_main("loop", benches["loop"].folder, monkeypatch, capsys)
    assert code == 0, err

    first = 1 / (2 * math.pi * POLE_OHM * FIRST_POLE_FARAD)
    expected = []
    for tag, farad in loop_capacitors().items():
        gain, target = LOOP_RUNS[tag]
        second = 1 / (2 * math.pi * POLE_OHM * farad)
        low_gain = gain / math.sqrt((1 + (1 / first) ** 2) * (1 + (1 / second) ** 2))
        expected += [("level_v", int(tag[:-2]) / 1000), ("phase_margin_deg", margin(gain, first, second)),
                     ("crossover_khz", crossover(gain, first, second) / 1e3),
                     ("loop_gain_db", 20 * math.log10(low_gain))]
        assert margin(gain, first, second) == pytest.approx(target, abs=1e-3)

    lines = printed(out)
    assert [name for name, _ in lines] == [name for name, _ in expected]
    tolerance = {"level_v": 1e-9, "phase_margin_deg": 0.1, "crossover_khz": 2e-3, "loop_gain_db": 1e-4}
    for (name, value), (_, hand) in zip(lines, expected):
        if name == "crossover_khz":
            assert value == pytest.approx(hand, rel=tolerance[name])
        else:
            assert value == pytest.approx(hand, abs=tolerance[name]), name
    margins = [value for name, value in lines if name == "phase_margin_deg"]
    assert margins[0] < 60 < margins[1]


@pytest.mark.parametrize("command", ["ramp", "whole", "loop"])
def test_folder_unset(command, monkeypatch, capsys):
    code, out, err = run_main(command, None, monkeypatch, capsys)
    assert code != 0
    assert out == ""
    assert "SIGNOFF_DIR is not set" in err


@pytest.mark.parametrize("command, missing, message", [
    ("ramp", "ramp_two_thirds.raw", "ramp_two_thirds.raw was not written"),
    ("whole", "whole_spread.raw", "whole_spread.raw was not written"),
    ("loop", "loop_800mv.raw", "no loop run at 800mv"),
])
def test_raw_file_missing(benches, tmp_path, monkeypatch, capsys, command, missing, message):
    copy_raws(benches[command], tmp_path, skip=missing)
    code, out, err = run_main(command, tmp_path, monkeypatch, capsys)
    assert code != 0
    assert out == ""
    assert message in err


@pytest.mark.parametrize("command, message", [("ramp", "ramp_spread.raw was not written"),
                                              ("whole", "whole_spread.raw was not written"),
                                              ("loop", "no loop_*mv.raw")])
def test_empty_folder(tmp_path, monkeypatch, capsys, command, message):
    code, out, err = run_main(command, tmp_path, monkeypatch, capsys)
    assert code != 0
    assert out == ""
    assert message in err


@pytest.mark.parametrize("damage", ["half", "text"])
@pytest.mark.parametrize("command, garbled", [("ramp", "ramp_third.raw"), ("whole", "whole_two_thirds.raw"),
                                             ("loop", "loop_100mv.raw")])
def test_raw_file_garbled(benches, tmp_path, monkeypatch, capsys, command, garbled, damage):
    copy_raws(benches[command], tmp_path)
    path = tmp_path / garbled
    good = path.read_bytes()
    path.write_bytes(good[:len(good) // 2] if damage == "half" else b"Title: garbled\nno vectors here\n")
    code, out, err = run_main(command, tmp_path, monkeypatch, capsys)
    assert code != 0
    assert out == ""
    assert garbled in err


def test_usage(capsys):
    assert measure.main(["nosuch", DESIGN]) == 2
    assert measure.main(["ramp"]) == 2
    assert "usage" in capsys.readouterr().err


# probes of inner nets on an extracted netlist

def test_inner_probe_flattened_as_on_an_extracted_netlist():
    assert measure.flattened("v(xdut.xsource.m1d)") == "v(xdut.xsource_m1d)"
    assert measure.flattened("v(ramp)") == "v(ramp)"
    with pytest.raises(MeasureError):
        measure.flattened("i(vdd)")


@pytest.mark.parametrize("keys, expected", [
    (["v(xdut.xsource.m1d)"], "v(xdut.xsource.m1d)"),
    (["v(xdut.xsource_m1d)"], "v(xdut.xsource_m1d)"),
    (["v(ramp)"], "v(xdut.xsource.m1d)"),
])
def test_probe_found_under_either_name(keys, expected):
    plots = {"spread": {key: [0.0] for key in keys}, "third": {key: [0.0] for key in keys}}
    assert measure.probe_in(plots, "v(xdut.xsource.m1d)") == expected


def test_probe_missing_from_one_plot_is_not_taken():
    plots = {"spread": {"v(xdut.xsource_m1d)": [0.0]}, "third": {"v(ramp)": [0.0]}}
    assert measure.probe_in(plots, "v(xdut.xsource.m1d)") == "v(xdut.xsource.m1d)"
