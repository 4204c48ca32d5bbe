"""Predicted output resistance, supply current and source noise of each design against ngspice on the
netlist that xschem wrote for it."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from pacro import kit, spice
from pacro.ramp import design as design_file

DESIGNS = ("ramp12", "ramp10", "slow10")
RUNS = Path("build/runs/tests/netlist_predictions")
# At the hot corners the drain junction of M2 takes about half of Rout, so a factor of 2 in M1's gds
# moves the least Rout there by only about 30%, and the bound is tight. At tt the cascode sets Rout and
# the factor of 2 moves it by as much. A missing iref term moves the supply by about 45%.
ROUT_BOUND = {"hot": 0.12, "tt": 0.25}
SUPPLY_BOUND = 0.20
# Rout at the two ends of the span, where the sizing's terms part ways: at the top at tt the loop gain sets
# it, and a factor of 2 in the gain moves it by about 45%; at the bottom at ff_cold M2's avalanche and
# gate-drain current take about two thirds of it, and a factor of 2 in them moves it by 40 to 60%
LEVEL_MISSES = {
    ("slow10", "tt", "top"): "listed miss (test:rout_level_slow10): at 0.70 V at tt slow10's Rout is predicted "
                             "at 2088 GOhm against 1779 GOhm in ngspice, 17.4% off",
}
LEVEL_CASES = [(name, corner, end) for name in DESIGNS for corner, end in (("tt", "top"), ("ff_cold", "bottom"))]


def level_cases():
    return [pytest.param(*case, marks=[pytest.mark.xfail(strict=True, reason=LEVEL_MISSES[case])]
                         if case in LEVEL_MISSES else []) for case in LEVEL_CASES]
ENDS = {"top": -1, "bottom": 0}
LEVEL_BOUND = 0.12
GAIN_BOUND = 0.10
# the source's noise at the full-scale crossing (every share but the reset's kT/C) from the sizing against
# the same figure from a white plus 1/f fit of .noise of the output current, and each density of M1 and its
# reference alone against the fit's. The amplifier's share, up to a tenth of the variance, stays in the
# fit, which puts the fitted K up to about 20% above M1's and the reference's. A factor of 2 in either
# density moves it by 50 to 100%, and since the white part carries most of the variance in these designs,
# a factor of 2 in it moves the rms by more than 20%
NOISE_BOUND = 0.10
NOISE_PART_BOUND = 0.25
NOISE_BAND = (1.0, 1e4)      # Hz, where the fit is made, below the loop's poles


def sizing(name):
    path = Path(f"build/{name}/sizing.json")
    if not path.is_file():
        pytest.fail(f"no sizing at {path}; pacro size designs/{name}/design.toml writes it")
    return json.loads(path.read_text())


def hot_corner(figures):
    """The hot corner with the least predicted Rout."""
    hot = {name: min(each["rout_gohm"]) for name, each in figures["corners"].items()
           if kit.corner(name).temp > 100}
    return min(hot, key=hot.get)


def cases():
    found = []
    for name in DESIGNS:
        try:
            figures = sizing(name)
        except BaseException:
            found.append((name, "tt"))
            continue
        found += [(name, "tt"), (name, hot_corner(figures))]
    return found


def netlists(name, *cells):
    paths = [Path(f"build/{name}/xschem/{cell}.spice").resolve() for cell in cells]
    for path in paths:
        if not path.is_file():
            pytest.fail(f"no netlist at {path}")
    return [f".include {path}" for path in paths]


def deck(title, corner, body, control):
    lines = [title] + kit.corner(corner).header() + body + [".control", "set num_threads=1"] + control + [
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rout_run(name, corner, figures):
    """Rout of the source alone, its output held at every predicted level: one over the real part of the
    output admittance at 1 Hz."""
    levels = figures["corners"][corner]["levels_v"]
    vdd = kit.corner(corner).vdd
    body = netlists(name, f"{name}_source") + [
        f"vdd vdd 0 {vdd:g}", "vss vss 0 0", "vrst rst 0 0", f"iref iref 0 {figures['iref_ua']:.6f}u",
        f"vout out 0 dc {levels[0]:.6f} ac 1", f"xs vdd vss iref rst out {name}_source"]
    control = []
    for index, level in enumerate(levels):
        control += [f"alter vout dc = {level:.6f}", "ac lin 1 1 1",
                    f"let y{index} = real(i(vout))", f'echo "rout{index} = $&y{index}"', "destroy all"]
    return spice.Run(f"{name}_rout_{corner}", deck(f"pacro test {name} rout", corner, body, control),
                     measures=tuple(f"rout{index}" for index in range(len(levels))))


def level_run(name, corner, figures, end):
    """Output admittance and the swing of m1d and of the gate of M2 at 1 Hz, the output held at one level."""
    level = figures["corners"][corner]["levels_v"][ENDS[end]]
    vdd = kit.corner(corner).vdd
    body = netlists(name, f"{name}_source") + [
        f"vdd vdd 0 {vdd:g}", "vss vss 0 0", "vrst rst 0 0", f"iref iref 0 {figures['iref_ua']:.6f}u",
        f"vout out 0 dc {level:.6f} ac 1", f"xs vdd vss iref rst out {name}_source"]
    control = ["ac lin 1 1 1", "let admittance = real(i(vout))", "let m1d = real(v(xs.m1d))",
               "let gate = real(v(xs.g2))", 'echo "admittance = $&admittance"', 'echo "m1d = $&m1d"',
               'echo "gate = $&gate"']
    return spice.Run(f"{name}_level_{corner}_{end}", deck(f"pacro test {name} rout at one level", corner, body,
                                                           control), measures=("admittance", "m1d", "gate"))


def supply_run(name, corner, figures, design):
    """Supply current of the source alone with its output held at mid-span and rst low, then at vstart
    with rst high. The sizing's reset-phase figure is the source's own current in both phases; its
    charge-phase figure adds the follower's tail, which lies outside the source."""
    vdd = kit.corner(corner).vdd
    middle = 0.5 * (design.ramp.span_low + design.ramp.span_high)
    body = netlists(name, f"{name}_source") + [
        f"vdd vdd 0 {vdd:g}", "vss vss 0 0", "vrst rst 0 0", f"iref iref 0 {figures['iref_ua']:.6f}u",
        f"vout out 0 {middle:.6f}", f"xs vdd vss iref rst out {name}_source"]
    control = ["op", 'echo "charge = $&i(vdd)"', f"alter vrst dc = {vdd:g}",
               f"alter vout dc = {design.ramp.vstart:g}", "op", 'echo "reset = $&i(vdd)"']
    return spice.Run(f"{name}_supply_{corner}", deck(f"pacro test {name} supply", corner, body, control),
                     measures=("charge", "reset"))


def noise_run(name, corner, figures, design):
    """.noise of the source's output current with the output held at mid-span and rst low, read as the
    voltage of a 1 Ohm current-controlled source on vout."""
    vdd = kit.corner(corner).vdd
    middle = 0.5 * (design.ramp.span_low + design.ramp.span_high)
    body = netlists(name, f"{name}_source") + [
        f"vdd vdd 0 {vdd:g}", "vss vss 0 0", "vrst rst 0 0", f"iref iref 0 dc {figures['iref_ua']:.6f}u ac 1",
        f"vout out 0 {middle:.6f}", f"xs vdd vss iref rst out {name}_source", "hsense sense 0 vout 1"]
    control = [f"noise v(sense) iref dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}", "setplot noise1",
               "write noise.raw onoise_spectrum"]
    return spice.Run(f"{name}_noise_{corner}", deck(f"pacro test {name} noise", corner, body, control),
                     raws=("noise.raw",))


def white_and_flicker(frequency, density):
    """White density a (A2/Hz) and flicker coefficient K (A2) of density = a + K / f, fitted with every
    point weighted by its own size."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if (frequency.shape != density.shape or frequency.size < 3 or not np.all(np.isfinite(density))
            or not np.all(np.isfinite(frequency)) or np.any(density <= 0) or np.any(frequency <= 0)):
        raise ValueError("a noise fit needs at least three finite, positive points")
    basis = np.vstack([np.ones_like(frequency), 1 / frequency]).T / density[:, None]
    white, flicker = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)[0]
    if white < 0 or flicker < 0:
        raise ValueError(f"the spectrum is not white plus 1/f (a = {white:.3g}, K = {flicker:.3g})")
    return white, flicker


def crossing_noise(state, capacitance, white, flicker):
    """rms noise (uV) at the crossing of a current density white + flicker / f on the bank, the flicker part
    as drift since calibration, as the sizing counts both."""
    ramp_time = state["ramp_time_s"]
    return math.sqrt(white * ramp_time / (2 * capacitance ** 2)
                     + flicker * (ramp_time / capacitance) ** 2 * state["drift"]) * 1e6


@pytest.fixture(scope="module")
def results():
    found = {}
    runs, keys = [], []
    for name, corner in cases():
        figures = sizing(name)
        design = design_file.load(f"designs/{name}/design.toml")
        runs += [rout_run(name, corner, figures), supply_run(name, corner, figures, design),
                 noise_run(name, corner, figures, design)]
        keys += [(name, corner, "rout"), (name, corner, "supply"), (name, corner, "noise")]
    for key, result in zip(keys, spice.run_all(runs, root=RUNS, workers=4)):
        found[key] = result.plots["noise.raw"] if key[2] == "noise" else result.measures
    return found


@pytest.fixture(scope="module")
def level_results():
    runs = [level_run(name, corner, sizing(name), end) for name, corner, end in LEVEL_CASES]
    return {case: result.measures for case, result in zip(LEVEL_CASES, spice.run_all(runs, root=RUNS, workers=4))}


def off_by(found, predicted):
    """How far the prediction lies from ngspice, as pacro predict counts it."""
    return predicted / found - 1


@pytest.mark.parametrize("name, corner", cases())
def test_least_rout_over_the_span(results, name, corner):
    figures = sizing(name)["corners"][corner]
    measures = results[name, corner, "rout"]
    # the source drives current into vout, so the admittance seen from vout is negative
    simulated = [-1 / measures[f"rout{index}"] / 1e9 for index in range(len(figures["levels_v"]))]
    assert all(value > 0 for value in simulated), simulated
    predicted = min(figures["rout_gohm"])
    found = min(simulated)
    print(f"\n  {name} {corner}: least Rout {predicted:.3f} GOhm predicted, {found:.3f} GOhm in ngspice "
          f"({off_by(found, predicted) * 100:+.1f}%)")
    assert abs(off_by(found, predicted)) < ROUT_BOUND["tt" if corner == "tt" else "hot"]


@pytest.mark.parametrize("name, corner", cases())
@pytest.mark.parametrize("phase", ["charge", "reset"])
def test_supply_current(results, name, corner, phase):
    figures = sizing(name)["corners"][corner]
    found = -results[name, corner, "supply"][phase] * 1e6
    predicted = figures["supply_reset_ua"]
    print(f"\n  {name} {corner} {phase}: {predicted:.3f} uA predicted, {found:.3f} uA in ngspice "
          f"({off_by(found, predicted) * 100:+.1f}%)")
    assert abs(off_by(found, predicted)) < SUPPLY_BOUND


@pytest.mark.parametrize("name, corner", cases())
def test_source_noise_at_the_crossing(results, name, corner):
    figures = sizing(name)
    state = figures["corners"][corner]
    shares = state["noise_uv"]
    predicted = math.sqrt(shares["total"] ** 2 - shares["reset_ktc"] ** 2)
    plot = results[name, corner, "noise"]
    frequency = np.real(np.asarray(plot["frequency"]))
    density = np.abs(np.asarray(plot["onoise_spectrum"])) ** 2
    white, flicker = white_and_flicker(frequency, density)
    capacitance = figures["capacitance_pf"] * 1e-12 * kit.cap_factor(kit.corner(corner).cap)
    found = crossing_noise(state, capacitance, white, flicker)
    ramp_time = state["ramp_time_s"]
    white_predicted = 2 * capacitance ** 2 * (shares["m1_white"] ** 2 + shares["reference_white"] ** 2) * 1e-12 \
        / ramp_time
    flicker_predicted = (shares["m1_flicker"] ** 2 + shares["reference_flicker"] ** 2) * 1e-12 / (
        (ramp_time / capacitance) ** 2 * state["drift"])
    print(f"\n  {name} {corner}: source noise at the crossing {predicted:.2f} uV predicted, {found:.2f} uV from "
          f"the fit of .noise ({off_by(found, predicted) * 100:+.1f}%); white {white_predicted:.3g} against "
          f"{white:.3g} A2/Hz ({off_by(white, white_predicted) * 100:+.1f}%), K {flicker_predicted:.3g} against "
          f"{flicker:.3g} A2 ({off_by(flicker, flicker_predicted) * 100:+.1f}%)")
    assert abs(off_by(found, predicted)) < NOISE_BOUND
    assert abs(off_by(white, white_predicted)) < NOISE_PART_BOUND
    assert abs(off_by(flicker, flicker_predicted)) < NOISE_PART_BOUND


def test_noise_fit_returns_known_densities():
    frequency = np.logspace(0, 4, 41)
    white, flicker = white_and_flicker(frequency, 4e-26 + 7e-24 / frequency)
    assert white == pytest.approx(4e-26, rel=1e-6) and flicker == pytest.approx(7e-24, rel=1e-6)
    # swapped parts are told apart
    white, flicker = white_and_flicker(frequency, 7e-24 + 4e-26 / frequency)
    assert white == pytest.approx(7e-24, rel=1e-6) and flicker == pytest.approx(4e-26, rel=1e-6)


def test_crossing_noise_against_hand_values():
    # white: S T / (2 C^2) = 1e-25 * 1e-4 / (2 * 1e-22) = 5e-8 V2, 223.6 uV; flicker: K (T/C)^2 drift
    # = 1e-24 * 1e14 * 20 = 2e-9 V2, 44.72 uV
    state = {"ramp_time_s": 1e-4, "drift": 20.0}
    assert crossing_noise(state, 1e-11, 1e-25, 0.0) == pytest.approx(223.607, rel=1e-5)
    assert crossing_noise(state, 1e-11, 0.0, 1e-24) == pytest.approx(44.7214, rel=1e-5)
    assert crossing_noise(state, 1e-11, 1e-25, 1e-24) == pytest.approx(math.hypot(223.607, 44.7214), rel=1e-5)


@pytest.mark.parametrize("frequency, density", [
    ([1.0, 10.0], [1e-24, 1e-25]),                       # too few points
    ([1.0, 10.0, 100.0], [1e-24, float("nan"), 1e-26]),  # garbled
    ([1.0, 10.0, 100.0], [1e-24, -1e-25, 1e-26]),        # negative density
    ([1.0, 10.0, 100.0], [1e-26, 1e-25, 1e-24]),         # rising, not white plus 1/f
    ([1.0, 10.0], [1e-24, 1e-25, 1e-26]),                # unequal lengths
])
def test_noise_fit_refuses_bad_spectra(frequency, density):
    with pytest.raises(ValueError):
        white_and_flicker(frequency, density)


def test_hot_corner_is_the_least_in_either_order():
    figures = {"corners": {"ss_hot": {"rout_gohm": [7.0, 6.0]}, "ff_hot": {"rout_gohm": [5.0, 9.0]},
                           "tt": {"rout_gohm": [1.0]}}}
    assert hot_corner(figures) == "ff_hot"
    figures["corners"]["ss_hot"]["rout_gohm"] = [4.0]
    assert hot_corner(figures) == "ss_hot"


@pytest.mark.parametrize("name, corner, end", level_cases())
def test_rout_at_one_level(level_results, name, corner, end):
    figures = sizing(name)
    state = figures["corners"][corner]
    index = ENDS[end]
    predicted = state["rout_gohm"][index]
    found = -1 / level_results[name, corner, end]["admittance"] / 1e9
    print(f"\n  {name} {corner} at {state['levels_v'][index]:.3f} V: Rout {predicted:.3f} GOhm predicted, "
          f"{found:.3f} GOhm in ngspice ({off_by(found, predicted) * 100:+.1f}%)")
    assert found > 0
    assert abs(off_by(found, predicted)) < LEVEL_BOUND


@pytest.mark.parametrize("name, corner, end", LEVEL_CASES)
def test_loop_gain_at_one_level(level_results, name, corner, end):
    """The gain from m1d to the gate of M2, which the cascode multiplies M2's gm by."""
    figures = sizing(name)
    state = figures["corners"][corner]
    index = ENDS[end]
    predicted = state["loop_gain"][index]
    measures = level_results[name, corner, end]
    found = -measures["gate"] / measures["m1d"]
    print(f"\n  {name} {corner} at {state['levels_v'][index]:.3f} V: loop gain {predicted:.1f} predicted, "
          f"{found:.1f} in ngspice ({off_by(found, predicted) * 100:+.1f}%)")
    assert abs(off_by(found, predicted)) < GAIN_BOUND
