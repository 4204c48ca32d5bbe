"""Comparator load stand-in: margins, hand figures and one stage against a direct ngspice run."""

import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from pacro import kit, spice
from pacro.ramp import load
from pacro.ramp.load import LoadError

CASES = Path("tests/cases/load")
RUNS = Path("build/runs/load")
FREQUENCY = 1e4


@pytest.fixture(scope="module")
def inputs():
    return load.read_inputs()


@pytest.fixture(scope="module")
def figures(inputs):
    return load.corner_figures(inputs)


def synthetic(inputs, corner, step=1e-16, sigma=(8e-3, 5e-3), headroom=(-0.05, 0.05)):
    """Corner figures made up for the margin tests, the PMOS pair active everywhere unless told otherwise."""
    levels = {level: {"nmos": headroom[0], "pmos": headroom[1]} for level in inputs.levels()}
    return load.CornerLoad(corner, inputs.channels, {"third": {"nmos": step, "pmos": 0.0}}, levels,
                           {"nmos": sigma[0], "pmos": sigma[1]}, {"nmos": 20.0, "pmos": 20.0})


# vstart bound

@pytest.mark.parametrize("offset, accepted", [(1e-3, False), (-1e-3, True)])
def test_vstart_next_to_its_bound(inputs, offset, accepted):
    bound = inputs.vstart - offset
    sigma = (inputs.span_low - inputs.vstart_margin - bound) / 3
    if accepted:
        assert load.check_vstart(inputs.vstart, inputs.span_low, sigma, inputs.vstart_margin) == \
            pytest.approx(bound, abs=1e-12)
    else:
        with pytest.raises(LoadError, match="vstart margin"):
            load.check_vstart(inputs.vstart, inputs.span_low, sigma, inputs.vstart_margin)


def test_vstart_needs_a_sigma(inputs):
    for sigma in (0.0, -1e-3):
        with pytest.raises(LoadError, match="sigma"):
            load.check_vstart(inputs.vstart, inputs.span_low, sigma, inputs.vstart_margin)


# full-scale shift and load share

@pytest.mark.parametrize("factor, accepted", [(1.01, False), (0.99, True)])
def test_step_next_to_the_shift_limit(inputs, factor, accepted):
    capacitance = 90e-12
    step = factor * inputs.lsb * capacitance / inputs.span
    if accepted:
        assert load.check_shift(step, capacitance, inputs.span, inputs.lsb) == pytest.approx(factor * inputs.lsb)
    else:
        with pytest.raises(LoadError, match="full-scale shift margin"):
            load.check_shift(step, capacitance, inputs.span, inputs.lsb)


def test_shift_against_hand_figure():
    # 22 fF on the 90 pF bcs bank over 0.70 V is just over 1 LSB
    assert load.full_scale_shift(-22e-15, 90e-12, 0.70) == pytest.approx(171.1e-6, rel=1e-3)


def test_bank_just_small_enough_for_the_shift(inputs, figures):
    corner, step = load.worst({name: each.step_total for name, each in figures.items()}, "load step")
    critical = abs(step) * inputs.span / (0.9 * inputs.lsb)
    with pytest.raises(LoadError, match="full-scale shift margin"):
        load.assess(figures, 0.99 * critical, inputs)


@pytest.mark.parametrize("factor, accepted", [(0.99, False), (1.01, True)])
def test_bank_next_to_the_load_share(inputs, figures, factor, accepted):
    _, step = load.worst({name: each.step_total for name, each in figures.items()}, "load step")
    coefficient = max(load.residual_coefficient(fractions) for fractions in load.patterns(inputs).values())
    critical = coefficient * inputs.span * abs(step) / (0.9 * inputs.load_share)
    if accepted:
        result = load.assess(figures, factor * critical, inputs)
        assert result.residual == pytest.approx(inputs.load_share / factor, rel=1e-9)
    else:
        with pytest.raises(LoadError, match="load share margin"):
            load.assess(figures, factor * critical, inputs)


def test_residual_coefficients_against_hand_figures():
    # least-squares line through (t - a) for t > a on 0..1, worst residual at t = 0, a = 1/3
    a = 1 / 3
    first = (1 - a) ** 2 / 2
    second = 1 / 3 - a / 2 + a ** 3 / 6
    slope = 12 * (second - first / 2)
    hand = abs(first - slope / 2)
    assert hand == pytest.approx(4 / 27)
    assert load.residual_coefficient([a]) == pytest.approx(hand, rel=5e-3)
    assert load.residual_coefficient([1 - a]) == pytest.approx(hand, rel=5e-3)

    # an even spread bends the ramp into t^2 / 2, which leaves 1/12
    spread = [(index + 0.5) / 16 for index in range(16)]
    assert load.residual_coefficient(spread) == pytest.approx(1 / 12, rel=1e-2)


@pytest.mark.parametrize("fractions", [[], [-0.1], [1.2]])
def test_residual_refuses_fractions_outside_span(fractions):
    with pytest.raises(LoadError, match="fractions"):
        load.residual_coefficient(fractions)


# worst-corner picks

@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_worst_pick_in_both_orders(order):
    values = {"tt": 1e-15, "ff_hot": -3e-15}
    assert load.worst({name: values[name] for name in order}, "step") == ("ff_hot", -3e-15)
    sigmas = {"tt": 7.0e-3, "ff_hot": 7.1e-3}
    assert load.worst({name: sigmas[name] for name in order}, "sigma") == ("ff_hot", 7.1e-3)


@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_worst_refuses_missing_figure(value):
    with pytest.raises(LoadError, match="step at ff_hot"):
        load.worst({"tt": 1e-15, "ff_hot": value}, "step")
    with pytest.raises(LoadError, match="no corner"):
        load.worst({}, "step")


@pytest.mark.parametrize("swap", [False, True])
def test_assess_picks_worst_step_and_sigma(inputs, swap):
    first = synthetic(inputs, "tt", step=2e-16, sigma=(9e-3, 6e-3))
    second = synthetic(inputs, "ss_hot", step=-3e-16, sigma=(8e-3, 6.5e-3))
    pair = [("ss_hot", second), ("tt", first)] if swap else [("tt", first), ("ss_hot", second)]
    result = load.assess(dict(pair), 100e-12, inputs)
    step = pytest.approx(-3e-16 * inputs.channels, rel=1e-9, abs=0)
    assert (result.step_corner, result.step_total) == ("ss_hot", step)
    # only the PMOS pair is active at span_low, so the larger NMOS sigma does not count
    assert (result.sigma_corner, result.sigma) == ("ss_hot", 6.5e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_step_level_in_both_orders(inputs, swap):
    steps = [("third", {"nmos": 1e-16, "pmos": 0.5e-16}), ("two_thirds", {"nmos": -2.5e-16, "pmos": 0.3e-16})]
    corner = synthetic(inputs, "tt")
    corner.steps = dict(reversed(steps) if swap else steps)
    assert corner.step_level == "two_thirds"
    assert corner.step_stage == pytest.approx(-2.2e-16, rel=1e-9, abs=0)
    assert corner.step_total == pytest.approx(-2.2e-16 * inputs.channels, rel=1e-9, abs=0)


@pytest.mark.parametrize("sigma", [(8e-3, 5e-3), (5e-3, 8e-3)])
def test_vstart_sigma_of_both_active_pairs(inputs, sigma):
    corner = synthetic(inputs, "tt", sigma=sigma, headroom=(0.01, 0.02))
    assert corner.vstart_sigma == 8e-3


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_smallest_bank_in_both_orders(inputs, order):
    result = load.assess({name: synthetic(inputs, name) for name in order}, 100e-12, inputs)
    assert result.smallest_capacitance == pytest.approx(90e-12, rel=1e-9, abs=0)
    result = load.assess({name: synthetic(inputs, name) for name in ("ss_cold", "tt")}, 100e-12, inputs)
    assert result.smallest_capacitance == pytest.approx(100e-12, rel=1e-9, abs=0)


def test_capacitance_factors_match_kit():
    text = (kit.model_folder() / "cornerCAP.lib").read_text()
    for corner in ("typ", "bcs", "wcs"):
        section = re.search(rf"^\.LIB cap_{corner}\s*$(.*?)^\.ENDL", text, re.MULTILINE | re.DOTALL)
        assert section, f"no cap_{corner} section in the kit"
        (value,) = re.findall(r"cap_cpara\s*=\s*([0-9.]+)", section.group(1))
        assert kit.cap_factor(corner) == pytest.approx(float(value), rel=1e-12)


# tail headroom

@pytest.mark.parametrize("pmos, accepted", [(-1e-3, False), (1e-3, True)])
def test_level_without_an_active_pair(inputs, pmos, accepted):
    corner = synthetic(inputs, "tt")
    corner.headroom["third"] = {"nmos": -1e-3, "pmos": pmos}
    if accepted:
        load.assess({"tt": corner}, 100e-12, inputs)
    else:
        with pytest.raises(LoadError, match="tail headroom margin.*third"):
            load.assess({"tt": corner}, 100e-12, inputs)


def test_no_pair_at_span_low(inputs):
    corner = synthetic(inputs, "tt")
    corner.headroom["span_low"] = {"nmos": -1e-3, "pmos": -2e-3}
    with pytest.raises(LoadError, match="tail headroom margin"):
        corner.vstart_sigma


# offset sigma

def test_kit_mismatch_coefficients():
    assert load.mismatch("nmos")["delvto_mm"] == pytest.approx(3.9e-3)
    assert load.mismatch("pmos")["delvto_mm"] == pytest.approx(2.2e-3)


def test_pair_sigma_against_hand_figure():
    hand = math.sqrt(2) * 2.2e-3 / math.sqrt(0.2)
    assert hand == pytest.approx(6.96e-3, abs=5e-6)
    coefficients = load.mismatch("pmos")
    pair = load.pair_sigma(coefficients, 0.5, 0.4)
    single = load.device_sigma(coefficients, 0.5, 0.4)
    print(f"\n  pmos 0.5/0.4 pair sigma {pair * 1e3:.3f} mV, one device {single * 1e3:.3f} mV, "
          f"hand {hand * 1e3:.3f} mV")
    assert pair == pytest.approx(hand, rel=0.02)
    assert abs(single / hand - 1) > 0.02


def test_current_factor_term_against_hand_figure():
    # 0.0033 / sqrt(0.1995), 4 nm / 0.57 um and 2 nm / 0.35 um, referred to the gate at gm/ID = 25
    factor = math.sqrt(0.0033 ** 2 / 0.1995 + (4e-9 / 0.57e-6) ** 2 + (2e-9 / 0.35e-6) ** 2) / 25
    hand = math.sqrt(2) * math.sqrt((2.2e-3 / math.sqrt(0.1995)) ** 2 + factor ** 2)
    assert load.pair_sigma(load.mismatch("pmos"), 0.57, 0.35, gm_id=25) == pytest.approx(hand, rel=0.02)


@pytest.mark.parametrize("text, message", [
    ("", "0 readable lines"),
    (".param sg13g2_lv_pmos_delvto_mm = 0.0022\n" * 2, "2 readable lines"),
    (".param sg13g2_lv_pmos_delvto_mm = abc\n", "0 readable lines"),
    (".param sg13g2_lv_pmos_delvto_mm = -0.0022\n.param sg13g2_lv_pmos_factuo_mm = 0.0033\n"
     ".param sg13g2_lv_pmos_dw_mm = 4e-9\n.param sg13g2_lv_pmos_dl_mm = 2e-9\n", "not positive"),
])
def test_garbled_mismatch_library(tmp_path, text, message):
    path = tmp_path / load.MISMATCH_LIB
    path.write_text(text)
    with pytest.raises(LoadError, match=message):
        load.mismatch("pmos", path=path)


def test_missing_mismatch_library(tmp_path):
    with pytest.raises(LoadError, match="no mismatch library"):
        load.mismatch("pmos", path=tmp_path / load.MISMATCH_LIB)


def test_mismatch_of_unknown_kit():
    with pytest.raises(kit.KitError, match="nokit"):
        load.mismatch("pmos", kit_name="nokit")


@pytest.mark.parametrize("width, length, gm_id", [(0.0, 0.35, None), (0.57, -0.35, None), (0.57, 0.35, 0.0)])
def test_sigma_refuses_bad_device(width, length, gm_id):
    with pytest.raises(LoadError):
        load.pair_sigma(load.mismatch("nmos"), width, length, gm_id)


# the design at 100 pF

def test_design_at_hundred_picofarad(inputs, figures):
    result = load.assess(figures, 100e-12, inputs)
    print("\n" + result.report())
    assert result.vstart_bound >= inputs.vstart
    assert result.shift <= inputs.lsb
    for name, corner in figures.items():
        assert corner.active("span_low") == ["pmos"], name
        assert all(corner.active(level) for level in inputs.levels()), name


# the estimate against a direct run of one stage

def stage_run(corner, level, ramp, tag, inputs, sizes=load.SIZES):
    corner = kit.corner(corner)
    cell = load.stage_cell(sizes)
    tail = {device: sizes.of(device, "tail") for device in ("nmos", "pmos")}
    tails = {device: f"@n.xstage.xm{device[0]}_tail.nsg13_lv_{device}" for device in tail}
    body = cell.spice().splitlines() + [
        f"vdd vdd 0 {corner.vdd:g}", f"vramp ramp 0 dc {ramp:.6f} ac 1", f"vlevel level 0 {level:.6f}",
        f"ibn vdd biasn {inputs.tail_current:g}",
        f"xbiasn biasn biasn 0 0 sg13_lv_nmos w={tail['nmos'][0]:g}u l={tail['nmos'][1]:g}u ng=1",
        f"ibp biasp 0 {inputs.tail_current:g}",
        f"xbiasp biasp biasp vdd vdd sg13_lv_pmos w={tail['pmos'][0]:g}u l={tail['pmos'][1]:g}u ng=1",
        "xstage vdd 0 ramp level biasn biasp ramp12_loadstage"]
    control = ["op"]
    for device, name in tails.items():
        control += [f"let {device}_vds = {name}[vds]", f"let {device}_vdsat = {name}[vdss]"]
    control += ["print nmos_vds nmos_vdsat pmos_vds pmos_vdsat",
                f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                f"let cin = -imag(i(vramp)) / (2 * pi * {FREQUENCY:g})", "print cin"]
    lines = [f"pacro load stage {corner.name} {tag}"] + corner.header() + body
    lines += [".control", "set num_threads=1"] + control + [".endc", ".end"]
    return spice.Run(f"tests/stage_{corner.name}_{tag}", "\n".join(lines) + "\n",
                     measures=("nmos_vds", "nmos_vdsat", "pmos_vds", "pmos_vdsat", "cin"))


@pytest.mark.parametrize("level_name", ["two_thirds", "third"])
def test_step_against_ngspice(inputs, level_name):
    corner = "tt"
    level = inputs.levels()[level_name]
    sides = {"below": level - load.SWING, "above": level + load.SWING, "balanced": level}
    runs = [stage_run(corner, level, ramp, f"{level_name}_{side}", inputs) for side, ramp in sides.items()]
    results = dict(zip(sides, spice.run_all(runs, root=RUNS)))

    overlap = load.overlaps([corner])[corner]
    pairs = {device: load.Pair(device, corner, load.SIZES, inputs.tail_current, overlap[device])
             for device in ("nmos", "pmos")}
    estimate = sum(pair.step(level, sides["below"], sides["above"]) for pair in pairs.values())
    simulated = results["above"].measures["cin"] - results["below"].measures["cin"]
    print(f"\n  stage step at {level_name} ({level:.3f} V +- {load.SWING:g} V), {corner}: estimate "
          f"{estimate * 1e15:+.4f} fF, ngspice {simulated * 1e15:+.4f} fF, error {estimate / simulated - 1:+.1%}")
    # The estimate reads -1.8% and -2.0% against ngspice. The overlap and fringe term takes about 0.05 fF
    # off a step of 0.30 fF, so an estimate without it reads 17% to 20% high, and 5% catches that. The
    # error is taken by hand because pytest.approx keeps an absolute 1e-12 that would pass any step in fF.
    assert abs(estimate / simulated - 1) < 0.05

    # tail headroom at the balanced point against the simulated tail
    measures = results["balanced"].measures
    for device, pair in pairs.items():
        state = pair.balanced(level)
        direct = abs(measures[f"{device}_vds"]) - abs(measures[f"{device}_vdsat"])
        print(f"  {device} tail Vds - Vdsat at {level_name}: estimate {state.headroom * 1e3:+.1f} mV, "
              f"ngspice {direct * 1e3:+.1f} mV")
        assert state.headroom == pytest.approx(direct, abs=5e-3)


# netlist

def test_stage_cell():
    cell = load.stage_cell()
    assert cell.name == "ramp12_loadstage"
    assert cell.ports == ["vdd", "vss", "ramp", "level", "biasn", "biasp"]
    assert cell.count() == 6 and not cell.instances
    kinds = sorted(device.kind for device in cell.devices)
    assert kinds == ["nmos"] * 3 + ["pmos"] * 3
    gates = {device.name: device.pins["g"] for device in cell.devices}
    assert sorted(gates.values()) == ["biasn", "biasp", "level", "level", "ramp", "ramp"]
    for device in cell.devices:
        role = "tail" if device.name.endswith("tail") else "input"
        assert (device.w, device.l) == load.SIZES.of(device.kind, role)
    text = cell.spice()
    assert "m=" not in text
    assert len([line for line in text.splitlines() if line.startswith("XM")]) == 6


@pytest.mark.parametrize("role, size, message", [
    ("input_n", (0.4, 0.35), "width"), ("tail_p", (11.0, 1.0), "width"), ("input_p", (0.57, 0.4), "length"),
])
def test_sizes_outside_tables(role, size, message):
    with pytest.raises(LoadError, match=f"{role} {message}"):
        load.Sizes(**{role: size})


# garbled input

@pytest.mark.parametrize("capacitance", [-100e-12, 0.0, math.nan, True, "100p"])
def test_bad_capacitance(capacitance):
    with pytest.raises(LoadError, match="bank capacitance"):
        load.size(capacitance)


@pytest.mark.parametrize("case, message", [
    ("no_channels.toml", "channels = 0"),
    ("garbled.toml", "not valid TOML"),
    ("no_tail_current.toml", "load.tail_current_ua is missing"),
    ("text_test_input.toml", "load.test_input = '0.78'"),
    ("test_input_above_span.toml", "outside the span"),
    ("missing.toml", "no design file at"),
])
def test_garbled_inputs(case, message):
    with pytest.raises(LoadError, match=re.escape(message)):
        load.read_inputs(CASES / case)


def test_surface_outside_table():
    surface = load.Surface("nmos", "tt", *load.SIZES.input_n)
    beyond = surface.limits["vsb"][1] + 0.1
    with pytest.raises(LoadError, match=f"vsb = {beyond:.3f}"):
        surface(0.3, 0.5, beyond)
    with pytest.raises(LoadError, match="vgs"):
        surface(-0.1, 0.5, 0.0)


def test_overlap_sweep_missing_vector():
    gate = np.round(np.arange(-1.2, 1.2 + load.OVERLAP_STEP / 2, load.OVERLAP_STEP), 6)
    result = SimpleNamespace(folder=Path("fake"), plots={"overlap.raw": {
        "v(v-sweep)": gate, "@n.xnmos.nsg13_lv_nmos[cgsol]": np.full(gate.size, 3e-16)}})
    with pytest.raises(LoadError, match="cgdol"):
        load.Overlap(result, "nmos", 1.2)
    result.plots["overlap.raw"]["v(v-sweep)"] = gate[:-5]
    with pytest.raises(LoadError, match="does not run"):
        load.Overlap(result, "nmos", 1.2)


# offset sigma at the test input, which sets the latest crossing of a calibration
def corner_load(name, headroom, sigma):
    return load.CornerLoad(name, 16, {}, {"test_input": headroom}, sigma, {})


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_sigma_at_takes_largest_active_pair(order):
    corners = {"tt": corner_load("tt", {"nmos": 0.02, "pmos": -0.01}, {"nmos": 9e-3, "pmos": 20e-3}),
               "ff_hot": corner_load("ff_hot", {"nmos": 0.03, "pmos": 0.01}, {"nmos": 11e-3, "pmos": 7e-3})}
    found = load.Load.sigma_at(SimpleNamespace(corners={name: corners[name] for name in order}), "test_input")
    # the inactive PMOS pair at tt is left out, though its sigma is the largest
    assert found == 11e-3


def test_sigma_at_refuses_a_level_with_no_active_pair():
    corners = {"tt": corner_load("tt", {"nmos": -0.02, "pmos": -0.01}, {"nmos": 9e-3, "pmos": 7e-3})}
    with pytest.raises(LoadError, match="no pair is active at test_input at tt"):
        load.Load.sigma_at(SimpleNamespace(corners=corners), "test_input")


def test_sigma_at_refuses_an_unknown_level():
    corners = {"tt": corner_load("tt", {"nmos": 0.02, "pmos": 0.01}, {"nmos": 9e-3, "pmos": 7e-3})}
    with pytest.raises(LoadError, match="no tail headroom figures at span_top at tt"):
        load.Load.sigma_at(SimpleNamespace(corners=corners), "span_top")
