"""Reset T-switch and follower sizing against hand figures and second simulations."""

import dataclasses
import math
import re
import string
import tomllib
from pathlib import Path

import numpy as np
import pytest

from pacro import kit, spice, tables
from pacro.ramp import switch
from pacro.ramp.switch import FollowerError, SwitchError

CASES = Path(__file__).parent / "cases" / "switch"

UNITS, SIDE = 12, 67
START = 1.0
VSTART = 0.065
SETTLE = 2e-6

# the follower of the sizing, found by size_follower over its whole candidate grid
PAIR, LOAD = (10.0, 0.5), (10.0, 4.0)
SWITCH_WIDTH = 1.5
FOLLOWER_CORNERS = ("tt", "ff_hot")


# helpers

def wcs_area_capacitance():
    """cap_carea of the wcs section of the kit's cornerCAP.lib, in F per um2."""
    text = (kit.model_folder() / "cornerCAP.lib").read_text()
    section = re.search(r"^\.LIB cap_wcs\s*$(.*?)^\.ENDL cap_wcs", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert section, "no cap_wcs section in cornerCAP.lib"
    match = re.search(r"\.param cap_carea\s*=\s*([0-9.eE+-]+)\s*\*\s*([0-9.eE+-]+)", section.group(1))
    assert match, "no cap_carea = a*b in the cap_wcs section"
    return float(match.group(1)) * float(match.group(2))


def bank():
    return UNITS * SIDE ** 2 * wcs_area_capacitance()


def run(name, deck, raws=()):
    return spice.run_all([spice.Run(f"{switch.RUNS}/tests/{name}", deck, raws=raws,
                                    measures=switch.DISCHARGE_FIGURES)])[0]


def compare(what, value, reference, source="hand"):
    error = value / reference - 1
    print(f"\n  {what:<48} {value:11.4e}  {source} {reference:11.4e}  error {error:+7.2%}", end="")
    return error


# discharge against hand figures

def test_resistor_discharge_matches_rc():
    resistance = 2000.0
    deck = switch.bench_deck("pacro test discharge through a resistor", "ss_hot", UNITS, SIDE, START,
                             switch.DESIGN, [f"rswitch ramp pin {resistance:g}"])
    figures = run("resistor", deck).measures

    total = resistance + 200.0
    capacitance = bank()
    settle = (START - VSTART) * math.exp(-SETTLE / (total * capacitance)) * 1e6
    assert abs(compare("settle_uv", figures["settle_uv"], settle)) < 0.05
    assert abs(compare("peak_ma", figures["peak_ma"], (START - VSTART) / total * 1e3)) < 0.01
    assert abs(compare("charge_pc", figures["charge_pc"], capacitance * (START - VSTART) * 1e12)) < 0.01


def test_table_ron_matches_discharge_decay():
    width = 1.0
    result = run("decay", switch.discharge_deck(width, UNITS, SIDE, "ss_hot", START), raws=("discharge.raw",))
    plot = result.plots["discharge.raw"]
    time, residual = np.real(plot["time"]), np.real(plot["v(ramp)"]) - VSTART

    # the tail of the discharge, where both devices are deep in their linear region
    late = (residual < 10e-3) & (residual > 0.3e-3)
    assert late.sum() > 50
    tau = -1 / np.polyfit(time[late], np.log(residual[late]), 1)[0]
    ron, _ = switch.switch_resistance(width, "ss_hot", VSTART)
    assert abs(compare("Ron of the pair at 1/0.13 um, ss_hot", ron, tau / bank() - 200.0, "decay")) < 0.05


def test_off_resistance_matches_leak_sweep():
    corner = "ff_hot"
    result = spice.run_all([spice.Run(f"{switch.RUNS}/tests/off_sweep", switch.leak_deck(SWITCH_WIDTH, corner),
                                      raws=("leak.raw",))])[0]
    leakage = switch.Leakage(result)
    around = leakage.at([tables.OFF_SOURCE] * 2, [-0.005, 0.005])
    _, off = switch.switch_resistance(SWITCH_WIDTH, corner, VSTART)
    assert abs(compare("off resistance at 0.10 V, ff_hot", off, 0.01 / (around[1] - around[0]), "sweep")) < 0.05


def test_deck_holds_the_bank_and_no_initial_condition():
    deck = switch.discharge_deck(6.0, UNITS, SIDE, "ss_hot", START)
    assert deck.count(" cap_cmim w=67u l=67u") == UNITS
    assert deck.count("sg13_lv_nmos w=6u l=0.13u ng=2") == 2
    assert ".ic" not in deck.lower() and " m=" not in deck
    assert "vprecharge precharge 0 1" in deck


def test_start_is_held_to_vdd():
    deck = switch.discharge_deck(2.0, UNITS, SIDE, "ff_cold", 1.5)
    assert "vprecharge precharge 0 1.2\n" in deck


# width pick

FIGURES = [(1.0, "ss_hot", 200.0), (1.0, "ff_cold", 10.0), (1.5, "ss_hot", 50.0), (1.5, "ff_cold", 90.0),
           (2.0, "ss_hot", 5.0), (2.0, "ff_cold", 60.0)]


@pytest.mark.parametrize("figures", [FIGURES, FIGURES[::-1]], ids=["rising", "falling"])
def test_pick_width_takes_the_least_in_either_order(figures):
    assert switch.pick_width(figures, 85.5, ("ss_hot", "ff_cold")) == 2.0
    assert switch.pick_width(figures, 90.0, ("ss_hot", "ff_cold")) == 1.5
    assert switch.pick_width(figures, 200.0, ("ss_hot", "ff_cold")) == 1.0


@pytest.mark.parametrize("figures", [FIGURES, FIGURES[::-1]], ids=["rising", "falling"])
def test_pick_width_names_the_best_in_either_order(figures):
    with pytest.raises(SwitchError, match="within 4 uV at ff_cold: the best is 2 um with 60 uV"):
        switch.pick_width(figures, 4.0, ("ss_hot", "ff_cold"))


def test_pick_width_needs_every_corner():
    with pytest.raises(SwitchError, match="no figure for 2 um at ff_cold"):
        switch.pick_width(FIGURES[:-1], 85.5, ("ss_hot", "ff_cold"))


@pytest.fixture(scope="module")
def small_grid():
    return switch.size_switch(switch.DESIGN, UNITS, SIDE, {"ss_hot": START}, widths=(1.0, 1.5), target_uv=1e6,
                              prefix="tests/grid")


def test_small_grid_default_target(small_grid):
    assert switch.reset_limit() / 2 == 85.5
    sized = switch.size_switch(switch.DESIGN, UNITS, SIDE, {"ss_hot": START}, widths=(1.0, 1.5),
                               prefix="tests/grid")
    figures = {width: found["settle_uv"] for width, _, found in small_grid.runs}
    assert figures[1.0] > 85.5 >= figures[1.5]
    assert sized.width == 1.5 and sized.fingers == 2
    assert sized.figures["ss_hot"]["ron_kohm"] > 0 and sized.figures["ss_hot"]["off_gohm"] > 0


def test_target_just_below_the_best_refuses(small_grid):
    best = min(found["settle_uv"] for _, _, found in small_grid.runs)
    with pytest.raises(SwitchError, match=r"at ss_hot: the best is 1.5 um with "):
        switch.size_switch(switch.DESIGN, UNITS, SIDE, {"ss_hot": START}, widths=(1.0, 1.5),
                           target_uv=best * 0.99, prefix="tests/grid")


def test_target_just_above_the_best_accepts(small_grid):
    best = min(found["settle_uv"] for _, _, found in small_grid.runs)
    sized = switch.size_switch(switch.DESIGN, UNITS, SIDE, {"ss_hot": START}, widths=(1.0, 1.5),
                               target_uv=best * 1.01, prefix="tests/grid")
    assert sized.width == 1.5


# residual of a line fit

def test_constant_leakage_leaves_no_residual():
    assert switch.leakage_residual([0.10, 0.80], [2e-9, 2e-9]) < 0.01


@pytest.mark.parametrize("resistance", [3e9, 6e9])
def test_resistive_leakage_matches_parabola(resistance):
    levels = np.linspace(0.10, 0.80, 71)
    slope = switch.inputs().slope
    span_time = 0.70 / slope
    hand = 0.70 * span_time / (12 * resistance * switch.BANK) * 1e6
    residual = switch.leakage_residual(levels, levels / resistance)
    assert abs(compare(f"residual of {resistance / 1e9:g} GOhm", residual, hand)) < 0.05


def test_doubled_resistance_halves_residual():
    levels = np.linspace(0.10, 0.80, 71)
    once = switch.leakage_residual(levels, levels / 3e9)
    twice = switch.leakage_residual(levels, levels / 6e9)
    assert twice / once == pytest.approx(0.5, rel=0.02)


@pytest.mark.parametrize("levels, currents, message", [
    ([0.1, 0.8], [1e-9], "equal one-dimensional"),
    ([0.8, 0.1], [1e-9, 1e-9], "must rise"),
    ([0.2, 0.8], [1e-9, 1e-9], "not the span"),
    ([0.1, 0.8], [1e-9, float("nan")], "finite"),
    ([0.1, 0.8], [1e-6, 1e-6], "stops the ramp"),
])
def test_garbled_residual_input(levels, currents, message):
    with pytest.raises(SwitchError, match=message):
        switch.leakage_residual(levels, currents)


# garbled input

@pytest.mark.parametrize("arguments, message", [
    ((-1.0, UNITS, SIDE, "ss_hot", START), "switch width = -1.0 must be a positive number"),
    ((0.0, UNITS, SIDE, "ss_hot", START), "switch width = 0.0 must be a positive number"),
    ((2.0, 0, SIDE, "ss_hot", START), "units = 0 must be a whole number"),
    ((2.0, 1.5, SIDE, "ss_hot", START), "units = 1.5 must be a whole number"),
    ((2.0, UNITS, 80, "ss_hot", START), "above the 5625 um2 of one MIM device"),
    ((2.0, UNITS, SIDE, "ss_warm", START), "unknown corner 'ss_warm'"),
    ((2.0, UNITS, SIDE, "ss_hot", 0.05), "start level 0.05 V is not above vstart"),
    ((0.8, UNITS, SIDE, "ss_hot", START), "gives fingers narrower than the tables"),
])
def test_garbled_discharge_input(arguments, message):
    with pytest.raises(SwitchError, match=message):
        switch.discharge_deck(*arguments)


@pytest.mark.parametrize("case, message", [
    ("no_vstart.toml", r"ramp.vstart is missing"),
    ("text_vstart.toml", r"ramp.vstart = '0.065 V' is not a finite number"),
    ("missing.toml", "no design file at"),
])
def test_garbled_design(case, message):
    with pytest.raises(SwitchError, match=message):
        switch.inputs(CASES / case)


def test_specification_without_reset_row():
    with pytest.raises(SwitchError, match="spec row reset is missing"):
        switch.reset_limit(CASES / "no_reset.limits.toml")


def test_size_switch_needs_every_start():
    with pytest.raises(SwitchError, match="no start level for corner ff_cold"):
        switch.size_switch(switch.DESIGN, UNITS, SIDE, {"ss_hot": START}, corners=("ss_hot", "ff_cold"))


@pytest.mark.parametrize("case, message", [
    ("mismatch_twice.lib", "2 values of sg13g2_lv_pmos_factuo_mm"),
    ("mismatch_garbled.lib", "0 values of sg13g2_lv_nmos_delvto_mm"),
    ("missing.lib", "no mismatch library"),
])
def test_garbled_mismatch_library(case, message):
    with pytest.raises(FollowerError, match=message):
        switch.mismatch_coefficients(CASES / case)


# follower

def test_fast_points_match_lookup():
    for device, corner, length, width, vds in [("pmos", "ff_hot", 1.0, 4.0, 0.33), ("nmos", "ss_cold", 4.0, 10.0, 0.1)]:
        point = switch.GridDevice(device, corner, length, width).at(vds, 0.5e-6)
        reference = tables.lookup(device, corner, length, vds, current=0.5e-6, width=width, finger=width)
        assert point["vgs"] == pytest.approx(reference.vgs, abs=2e-3)
        for quantity in ("gm", "gds", "cgg"):
            assert abs(compare(f"{device} {quantity}", point[quantity], getattr(reference, quantity), "lookup")) < 0.02


def test_mismatch_coefficients_of_the_kit():
    found = switch.mismatch_coefficients()
    assert found["pmos"] == {"delvto": 0.0022, "factuo": 0.0033, "dw": 4e-9, "dl": 2e-9}
    assert found["nmos"] == {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}


def test_device_sigma_by_hand():
    threshold, factor = switch.device_sigma(switch.mismatch_coefficients()["pmos"], 10.0, 0.5, 25.0)
    assert threshold == pytest.approx(2.2e-3 / math.sqrt(5.0), rel=1e-9)
    relative = math.sqrt((3.3e-3 / math.sqrt(5.0)) ** 2 + (4e-9 / 10e-6) ** 2 + (2e-9 / 0.5e-6) ** 2)
    assert factor == pytest.approx(relative / 25.0, rel=1e-9)


def narrow_follower(corners=FOLLOWER_CORNERS, **options):
    return switch.size_follower(switch.DESIGN, 1e-6, corners, pair_lengths=(PAIR[1],),
                                pair_widths=(PAIR[0],), load_lengths=(LOAD[1],), load_widths=(LOAD[0],), **options)


@pytest.fixture(scope="module")
def follower():
    return narrow_follower(strict=False)


@pytest.fixture(scope="module")
def leakage(follower):
    return switch.predict_leakage(SWITCH_WIDTH, follower, prefix="tests/leak")


def test_follower_offset_by_hand(follower):
    # Pelgrom terms from sg13g2_moslv_mismatch.lib, with gm/ID of 28 /V in the pair and 26 /V in the load
    # at 0.5 uA each (tables, tt):
    #   pair PMOS 10/0.5 um, 5 um2    Vt 2.2 mV / sqrt(5) = 0.98 mV
    #                                 beta sqrt(3.3e-3^2 / 5 + (4 nm / 10 um)^2 + (2 nm / 0.5 um)^2) / 28 = 0.15 mV
    #   load NMOS 10/4 um, 40 um2     Vt 3.9 mV / sqrt(40) = 0.62 mV, times gm ratio 26/28 = 0.57 mV
    #                                 beta sqrt(5e-3^2 / 40 + (4 nm / 10 um)^2 + (2 nm / 4 um)^2) / 26 * 0.93 = 0.04 mV
    #   two of each                   sqrt(2) * sqrt(0.98^2 + 0.15^2 + 0.57^2 + 0.04^2) = 1.62 mV
    # At ff_hot the lower gm/ID moves this by under 1%, and 3% holds that and the rounding. One device of
    # each alone would give 1.14 mV, 30% low.
    hand = 1.62e-3
    for corner, found in follower.figures.items():
        assert abs(compare(f"follower offset sigma, {corner}", found["offset_sigma"], hand)) < 0.03


def test_input_capacitance_just_past_the_limit(follower):
    largest = max(found["cgg"] for found in follower.figures.values())
    with pytest.raises(FollowerError, match="input capacitance above the limit"):
        narrow_follower(strict=False, input_cap_limit=largest * 0.99)
    assert narrow_follower(strict=False, input_cap_limit=largest * 1.01).pair == PAIR


def test_strict_follower_names_its_worst_level():
    with pytest.raises(FollowerError, match=r"misses 0.995 .* at 0.1 V, ff_hot"):
        narrow_follower()


@pytest.mark.xfail(strict=True, reason="listed miss: a 5-transistor follower with its NMOS load output at "
                   "0.10 V reaches a gain of about 0.88 at the hot corners and at most 0.985 anywhere, "
                   "against 0.995")
def test_follower_gain_meets_target(follower):
    assert follower.shortfalls() == []


GAIN_MISS = pytest.mark.xfail(strict=True, reason="listed miss: at 0.10 V and ff_hot the table's 1 - gain is 0.125 "
                              "against 0.169 from ngspice, 26.1% off, where the load's output device has only "
                              "0.10 V across it")


@pytest.mark.parametrize("corner, level", [("tt", 0.10), ("tt", 0.30), pytest.param("ff_hot", 0.10, marks=GAIN_MISS),
                                           ("ff_hot", 0.30)])
def test_follower_gain_matches_simulation(follower, leakage, corner, level):
    found = follower.figures[corner]
    index = found["levels"].index(level)
    predicted = 1 - found["gain"][index]
    simulated = 1 - leakage[corner]["gain_simulated"][index]
    assert abs(compare(f"1 - gain at {level:g} V, {corner}", predicted, simulated, "ngspice")) < 0.25


@pytest.mark.parametrize("corner", FOLLOWER_CORNERS)
def test_tail_limit_matches_simulation(follower, leakage, corner):
    predicted = follower.figures[corner]["tail_level"]
    simulated = leakage[corner]["tail_level_simulated"]
    if not follower.figures[corner]["tail_leaves"]:
        assert simulated is None
    else:
        assert simulated is not None and abs(predicted - simulated) < 0.03


@pytest.mark.parametrize("corner", FOLLOWER_CORNERS)
def test_leak_sweep_matches_table(leakage, corner):
    table, swept = leakage[corner]["table_check"]
    assert abs(compare(f"switch current at 0.10 V, {corner}", swept, table, "table")) < 0.05


def test_residual_prediction_matches_simulated_follower(leakage):
    figures = leakage["ff_hot"]
    assert abs(compare("leakage residual, ff_hot", figures["residual_nominal_uv"],
                       figures["residual_simulated_uv"], "ngspice")) < 0.25


@pytest.mark.parametrize("corner", FOLLOWER_CORNERS)
def test_residual_within_leakage_share(leakage, corner):
    share = tomllib.loads(switch.DESIGN.read_text())["margins"]["leakage_share_uv"]
    assert leakage[corner]["residual_uv"] < share


# hold switch on the gate of the follower's load

HOLD = (0.5, 0.13)
SOURCE_SWITCH = (2.0, 0.13)
INVERTER = (0.5, 0.13)
HOLD_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
TAIL_SIZE = (5.3, 5.0)
HOLD_TIMES = {"rise": 1e-6, "fall": 2e-6, "edge": 100e-12, "step": 100e-12, "stop": 3e-6}


def kit_parameter(name):
    """A default parameter of the kit's sg13_lv_nmos subcircuit."""
    text = (kit.model_folder() / "sg13g2_moslv_mod.lib").read_text()
    header = re.search(r"^\.subckt sg13_lv_nmos d g s b\s*\n\+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert header, "no .subckt sg13_lv_nmos in sg13g2_moslv_mod.lib"
    match = re.search(rf"\b{name}=([0-9.eE+-]+)", header.group(1))
    assert match, f"no {name} on the sg13_lv_nmos line"
    return float(match.group(1))


def test_kit_drain_constants_are_the_kits():
    assert switch.KIT_END_DIFFUSION * 1e-6 == pytest.approx(kit_parameter("z1"), rel=1e-9)
    assert switch.KIT_INNER_DIFFUSION * 1e-6 == pytest.approx(kit_parameter("z2"), rel=1e-9)


@pytest.mark.parametrize("width, fingers, area, perimeter", [
    (0.5, 1, 0.5 * 0.34, 2 * (0.5 + 0.34)),
    (1.0, 2, 0.5 * 0.38, 2 * (0.5 + 0.38)),
    (1.5, 3, 0.5 * (0.34 + 0.38), 2 * (0.5 * 2 + 0.34 + 0.38)),
])
def test_kit_drain_by_hand(width, fingers, area, perimeter):
    assert switch.kit_drain(width, fingers) == pytest.approx((area, perimeter), rel=1e-12)


def hold_deck(corner, source_held=False):
    """The follower of the sizing with the hold and source switches, as tests/cases/switch/hold_follower.spice.
    With source_held the source switch stays on through the reset, as hold_figures takes it for the pull."""
    corner = kit.corner(corner)
    times = HOLD_TIMES
    values = dict(vdd=corner.vdd, half_vdd=corner.vdd / 2, vstart=VSTART, rise=times["rise"],
                  held=times["fall"] - times["rise"], rise_end=times["rise"] + times["edge"],
                  rise_middle=times["rise"] + times["edge"] / 2, fall=times["fall"],
                  fall_end=times["fall"] + times["edge"], released=times["fall"] + times["edge"] + 1e-9,
                  tail_current=1e-6, tail_w=TAIL_SIZE[0], tail_l=TAIL_SIZE[1], pair_w=PAIR[0], pair_l=PAIR[1],
                  load_w=LOAD[0], load_l=LOAD[1], hold_w=HOLD[0], hold_l=HOLD[1], source_w=SOURCE_SWITCH[0],
                  source_l=SOURCE_SWITCH[1], inverter_w=INVERTER[0], inverter_l=INVERTER[1], switch_w=SWITCH_WIDTH,
                  step=times["step"], stop=times["stop"], pulled=switch.HOLD_PULL_REST, recovered=0.9,
                  source_gate="vdd" if source_held else "rstb")
    body = string.Template((CASES / "hold_follower.spice").read_text()).substitute(values)
    return "\n".join([f"pacro test hold switch, {corner.name}"] + corner.header()) + "\n" + body


@pytest.fixture(scope="module")
def held():
    """Per corner, the tables' figures, the run of the circuit and the run with its source switch held on."""
    measures = ("fa_v", "leak_a", "hold_cap_f", "pull_s", "recovery_s", "inverter_s", "fls_held_v", "fls_released_v")
    runs = [spice.Run(f"{switch.RUNS}/tests/hold_{corner}{'_source_held' if source_held else ''}",
                      hold_deck(corner, source_held), measures=measures)
            for corner in HOLD_CORNERS for source_held in (False, True)]
    results = spice.run_all(runs)
    values = switch.inputs()
    found = {}
    for index, corner in enumerate(HOLD_CORNERS):
        found[corner] = (switch.hold_figures(corner, LOAD, HOLD, 1e-6, values), results[2 * index].measures,
                         results[2 * index + 1].measures)
    return found


@pytest.mark.parametrize("corner", HOLD_CORNERS)
def test_hold_level_and_pull_against_ngspice(held, corner):
    predicted, simulated, source_held = held[corner]
    assert abs(compare(f"load gate level, {corner}", predicted["fa_v"], simulated["fa_v"], "ngspice")) < 0.05

    # With the load's sources held on through the source switch, as the tables take them, the tables leave
    # out the rst edge, the overlap of the switch, the source switch in series and the tail current that
    # dies away during the pull, so they read the time 9 to 34% short. Once the source switch is off, fa's
    # charge goes to the few fF of fls and the pull takes about half the tables' time.
    assert abs(compare(f"pull to a tenth, {corner}", predicted["pull_s"], source_held["pull_s"], "ngspice")) < 0.35
    compare(f"pull to a tenth, {corner}, sources floating", simulated["pull_s"], predicted["pull_s"], "tables")
    assert simulated["pull_s"] < predicted["pull_s"]
    assert simulated["recovery_s"] < 0.02 * (0.10 - VSTART) / switch.inputs().slope


@pytest.mark.parametrize("corner", HOLD_CORNERS)
def test_source_switch_back_on_after_reset(held, corner):
    _, simulated, _ = held[corner]
    print(f"\n  {corner}: inverter {simulated['inverter_s'] * 1e9:.2f} ns, load sources at "
          f"{simulated['fls_held_v'] * 1e3:+.1f} mV in reset and {simulated['fls_released_v'] * 1e3:+.3f} mV 1 ns "
          f"after rst falls", end="")
    assert abs(simulated["fls_released_v"]) < 2e-3


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_hot"])
def test_hold_leakage_against_ngspice(held, corner):
    predicted, simulated, _ = held[corner]
    assert abs(compare(f"hold switch leakage, {corner}", predicted["leak_a"], simulated["leak_a"], "ngspice")) < 0.1


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_hold_capacitance_against_ngspice(held, corner):
    predicted, simulated, _ = held[corner]
    assert abs(compare(f"hold switch drain, {corner}", predicted["hold_cap_f"], simulated["hold_cap_f"],
                       "ngspice")) < 0.1


def hold_found(pull=1e-9, leak=1e-3, cap=1e-3):
    return {"pull_s": pull, "leak_share": leak, "cap_share": cap}


PULL_LIMIT = 20e-9


@pytest.mark.parametrize("order", [1, -1], ids=["narrow first", "wide first"])
def test_pick_hold_takes_the_narrowest(order):
    figures = {0.5: {"tt": hold_found(PULL_LIMIT * 1.001), "ff_hot": hold_found()},
               1.0: {"tt": hold_found(PULL_LIMIT * 0.999), "ff_hot": hold_found()},
               2.0: {"tt": hold_found(), "ff_hot": hold_found()}}
    ordered = dict(list(figures.items())[::order])
    assert switch.pick_hold(ordered, PULL_LIMIT) == 1.0
    figures[0.5]["tt"] = hold_found(PULL_LIMIT)
    assert switch.pick_hold(dict(list(figures.items())[::order]), PULL_LIMIT) == 0.5


@pytest.mark.parametrize("order", [1, -1], ids=["tt first", "ff_hot first"])
def test_pick_hold_names_the_slowest_corner(order):
    found = {"tt": hold_found(PULL_LIMIT * 1.5), "ff_hot": hold_found(PULL_LIMIT * 1.2)}
    figures = {0.5: dict(list(found.items())[::order])}
    with pytest.raises(FollowerError, match=r"up to 0.5 um .* within 20 ns at tt: it takes 30 ns"):
        switch.pick_hold(figures, PULL_LIMIT)


@pytest.mark.parametrize("name, limit, message", [
    ("leak_share", switch.HOLD_LEAK_SHARE, "leaks 0.0101 of the load's current into its gate at ff_hot, above 0.01"),
    ("cap_share", switch.HOLD_CAP_SHARE, "is 0.0505 of the capacitance on its gate at ff_hot, above 0.05"),
])
@pytest.mark.parametrize("order", [1, -1], ids=["tt first", "ff_hot first"])
def test_pick_hold_just_past_and_inside_a_limit(name, limit, message, order):
    def figures(factor):
        found = {"tt": hold_found(**{name[:name.index("_")]: limit * 0.5}),
                 "ff_hot": hold_found(**{name[:name.index("_")]: limit * factor})}
        return {0.5: dict(list(found.items())[::order])}

    with pytest.raises(FollowerError, match=message):
        switch.pick_hold(figures(1.01), PULL_LIMIT)
    assert switch.pick_hold(figures(0.99), PULL_LIMIT) == 0.5


@pytest.mark.parametrize("figures, message", [
    ({}, "no hold switch figures"),
    ({0.5: {}}, "no corner figures for the hold switch of 0.5 um"),
    ({0.5: {"tt": hold_found()}, 1.0: {"ff_hot": hold_found()}}, "of 1 um has figures at ff_hot, not at tt"),
    ({0.5: {"tt": hold_found(pull=float("nan"))}}, "pull_s = nan of the hold switch of 0.5 um at tt"),
    ({0.5: {"tt": hold_found(leak=-1e-3)}}, "leak_share = -0.001 of the hold switch"),
    ({0.5: {"tt": hold_found(cap=True)}}, "cap_share = True of the hold switch"),
    ({0.5: {"tt": {"pull_s": 1e-9, "leak_share": 1e-3}}}, "cap_share = None of the hold switch"),
])
def test_pick_hold_garbled_figures(figures, message):
    with pytest.raises(FollowerError, match=message):
        switch.pick_hold(figures, PULL_LIMIT)


def test_follower_of_the_sizing_has_its_hold_and_source_switches(follower):
    assert follower.hold == HOLD
    assert sorted(follower.hold_figures) == sorted(FOLLOWER_CORNERS)
    # sized at tt and ff_hot alone, where 1 um drops 0.96% of the load's Vds (ss_hot needs 2 um)
    assert follower.source_switch == (1.0, 0.13) and follower.inverter == INVERTER
    assert sorted(follower.source_figures) == sorted(FOLLOWER_CORNERS)


def test_follower_deck_holds_the_source_switch_on_and_the_hold_switch_off(follower):
    deck = switch.follower_deck(follower, SWITCH_WIDTH, "ff_hot")
    assert "\nvrst rst 0 0\n" in deck
    for line in ("xdiode diode diode common_load vss sg13_lv_nmos w=10u l=4u ng=1",
                 "xload mid diode common_load vss sg13_lv_nmos w=10u l=4u ng=1",
                 "xhold diode rst common_load vss sg13_lv_nmos w=0.5u l=0.13u ng=1",
                 "xsource common_load rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1",
                 "xinverterp rstb rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1",
                 "xinvertern rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1"):
        assert f"\n{line}\n" in deck, line
    for name in ("hold", "source_switch", "inverter"):
        with pytest.raises(FollowerError, match=f"has no {name.replace('_', ' ')}"):
            switch.follower_deck(dataclasses.replace(follower, **{name: None}), SWITCH_WIDTH, "ff_hot")


# source switch of the follower's load


@pytest.mark.parametrize("corner", ["ss_hot", "ff_cold"])
def test_source_switch_drop_against_ngspice(corner):
    # 1 uA forced into the drain of the switch, on at vdd
    width = SOURCE_SWITCH[0]
    figures = switch.source_figures(corner, width, 1e-6, 0.9, 0.10)
    deck = "\n".join([f"pacro test source switch drop, {corner}"] + kit.corner(corner).header() + [
        f"vgate gate 0 {kit.corner(corner).vdd:g}", "idrain 0 drain 1u",
        f"xm drain gate 0 0 sg13_lv_nmos w={width:g}u l=0.13u ng=1",
        ".control", "set num_threads=1", "op", "let drop_v = v(drain)", "print drop_v", ".endc", ".end"]) + "\n"
    (result,) = spice.run_all([spice.Run(f"{switch.RUNS}/tests/source_drop_{corner}", deck, measures=("drop_v",))])
    assert abs(compare(f"source switch drop, {corner}", figures["drop_v"], result.measures["drop_v"],
                       "ngspice")) < 0.05
    assert figures["headroom_v"] == pytest.approx(0.09, rel=1e-12)
    assert figures["share"] == pytest.approx(figures["drop_v"] / 0.09, rel=1e-12)


def source_found(drop, headroom=0.1):
    return {"drop_v": drop, "headroom_v": headroom}


SHARE = switch.SOURCE_DROP_SHARE


@pytest.mark.parametrize("order", [1, -1], ids=["narrow first", "wide first"])
def test_pick_source_switch_takes_the_narrowest_within_the_share(order):
    # at 1 um the drop is just past the share at ss_hot, at 2 um just inside it
    figures = {1.0: {"tt": source_found(SHARE * 0.05), "ss_hot": source_found(SHARE * 0.1 * 1.001)},
               2.0: {"tt": source_found(SHARE * 0.03), "ss_hot": source_found(SHARE * 0.1 * 0.999)},
               5.0: {"tt": source_found(SHARE * 0.01), "ss_hot": source_found(SHARE * 0.02)}}
    assert switch.pick_source_switch(dict(list(figures.items())[::order])) == 2.0
    figures[1.0]["ss_hot"] = source_found(SHARE * 0.1 * 0.999)
    assert switch.pick_source_switch(dict(list(figures.items())[::order])) == 1.0


@pytest.mark.parametrize("order", [1, -1], ids=["tt first", "ff_hot first"])
def test_pick_source_switch_takes_the_worst_corner(order):
    # the larger share is at ff_hot, where the headroom is less although the drop is less too
    found = {"tt": source_found(SHARE * 0.09, 0.1), "ff_hot": source_found(SHARE * 0.085, 0.08)}
    figures = {1.0: dict(list(found.items())[::order])}
    with pytest.raises(FollowerError, match=r"up to 1 um .* within 0.01 of the load's headroom at ff_hot: "
                                            r"it drops 0.0106 of it"):
        switch.pick_source_switch(figures)
    assert switch.pick_source_switch(figures, share=SHARE * 1.07) == 1.0


@pytest.mark.parametrize("figures, message", [
    ({}, "no source switch figures"),
    ({2.0: {}}, "no corner figures for the source switch of 2 um"),
    ({1.0: {"tt": source_found(1e-4)}, 2.0: {"ff_hot": source_found(1e-4)}}, "of 2 um has figures at ff_hot, not at tt"),
    ({2.0: {"tt": source_found(float("nan"))}}, "drop_v = nan of the source switch of 2 um at tt"),
    ({2.0: {"tt": source_found(1e-4, -0.1)}}, "headroom_v = -0.1 of the source switch"),
    ({2.0: {"tt": source_found(1e-4, 0.0)}}, "headroom_v = 0.0 of the source switch"),
    ({2.0: {"tt": source_found(True)}}, "drop_v = True of the source switch"),
    ({2.0: {"tt": {"drop_v": 1e-4}}}, "headroom_v = None of the source switch"),
])
def test_pick_source_switch_garbled_figures(figures, message):
    with pytest.raises(FollowerError, match=message):
        switch.pick_source_switch(figures)


def test_source_switch_needs_the_follower_at_span_low(follower):
    figures = {corner: dict(found, levels=[0.15] + found["levels"][1:]) for corner, found in follower.figures.items()}
    with pytest.raises(FollowerError, match=r"start at 0.15 V, not at span_low \(0.1 V\)"):
        switch.size_source_switch(switch.inputs(), figures, 1e-6)


def test_source_switch_at_every_corner():
    # the narrowest width of the tables whose drop at 1 uA is within 1% of gain x 0.10 V at every corner;
    # 1 um drops 1.04% at ss_hot
    follower = narrow_follower(strict=False, corners=[corner.name for corner in kit.corners()])
    assert follower.source_switch == SOURCE_SWITCH
    for corner, found in follower.source_figures.items():
        assert found["headroom_v"] == pytest.approx(follower.figures[corner]["gain"][0] * 0.10, rel=1e-12)
        assert found["drop_v"] <= SHARE * found["headroom_v"]
    with pytest.raises(FollowerError, match=r"up to 1 um .* at ss_hot: it drops 0.0104 of it"):
        switch.size_source_switch(switch.inputs(), follower.figures, 1e-6, widths=(0.5, 1.0))
