"""pacro predict against hand-made bench logs, a hand calculation of resistor noise and the pending list."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from pacro import kit
from pacro.ramp import budget, predict
from pacro.ramp.predict import Case, NoiseGroup, PredictError

CASES = Path(__file__).parent / "cases" / "predict"
SIZING = CASES / "sizing.json"
ROOT = Path("build/runs/tests")

BOLTZMANN = 1.380649e-23
RESISTANCE = 1e9
RESISTOR_CORNER = "ss_hot"

# offs of the hand-made logs against the hand-made sizing
OFF = {"predict:ramp12:rout_0.80v:tt", "predict:ramp12:rout_min:tt", "predict:ramp12:slope_error:ss_hot",
       "predict:ramp12:reset_settle:ss_hot"}


# helpers

@pytest.fixture
def runs(tmp_path):
    """The hand-made run tree, with its .txt logs named as signoff names them."""
    tree = tmp_path / "spec"
    shutil.copytree(CASES / "spec", tree)
    for path in tree.rglob("*.txt"):
        path.rename(path.with_suffix(".log"))
    return tree


def sizing():
    return predict.read_sizing(SIZING)


def cases_of(runs, noise=None):
    data = sizing()
    points = predict.slope_points(data, SIZING)
    switch = predict.switch_prediction(data, SIZING)
    found = []
    for corner in data["corners"]:
        state = predict.prediction(data, corner, SIZING)
        figures = predict.bench_figures(runs, corner, state["levels_v"],
                                        state["levels_v"][0] if corner in switch else None)
        found += predict.compare(state, figures, corner, points, switch.get(corner),
                                 None if noise is None else noise[corner])
    return found


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def matching_groups(data):
    """Noise groups whose crossing shares are exactly those of the sizing."""
    groups = {}
    for corner, state in data["corners"].items():
        time, drift = state["ramp_time_s"], state["drift"]
        capacitance = predict.corner_capacitance(data["capacitance_pf"] * 1e-12, corner)
        share = {name: (value * 1e-6) ** 2 for name, value in state["noise_uv"].items()}

        def white(variance):
            return variance * 2 * capacitance ** 2 / time

        def flicker(variance):
            return variance / ((time / capacitance) ** 2 * drift)

        # the amplifier's share goes half to white noise and half to flicker
        groups[corner] = {
            "m1": NoiseGroup(white(share["m1_white"]), flicker(share["m1_flicker"]), 1),
            "reference": NoiseGroup(white(share["reference_white"]), flicker(share["reference_flicker"]), 1),
            "amplifier": NoiseGroup(white(share["amplifier"] / 2), flicker(share["amplifier"] / 2), 1),
        }
    return groups


# the hand-made run

def test_hand_made_run(runs):
    found = cases_of(runs)
    assert {case.key for case in found if case.off} == OFF
    by_key = {case.key: case for case in found}
    margin = by_key["predict:ramp12:input_margin:tt"]
    assert margin.simulated == pytest.approx(227.74 + 50)
    assert by_key["predict:ramp12:rout_min:tt"].simulated == 30.0
    assert by_key["predict:ramp12:switch_roff_0.10v:ss_hot"].simulated == 3.6395
    assert not any(case.key.endswith(":tt") and case.group == "Reset switch" for case in found)


def test_tables_mark_every_case_off(runs):
    text = predict.report(cases_of(runs))
    assert text.count("**off**") == len(OFF)
    assert "## Output resistance" in text and "## Slope error" in text


# picks of least and farthest, in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_least_rout_in_both_orders(runs, order):
    data = sizing()
    state = predict.prediction(data, "tt", SIZING)
    figures = predict.bench_figures(runs, "tt", state["levels_v"])
    state["rout_gohm"] = [50.0, 40.0][::order] + [60.0]
    values = [20.0, 25.0][::order] + [30.0]
    for level, value in zip(state["levels_v"], values):
        figures["rout"][level]["rout_gohm"] = value
    least = {case.quantity: case for case in predict.compare(state, figures, "tt", 5.0)}["rout_min"]
    assert (least.predicted, least.simulated) == (40.0, 20.0)


@pytest.mark.parametrize("order", [1, -1])
def test_least_phase_margin_in_both_orders(runs, order):
    state = predict.prediction(sizing(), "tt", SIZING)
    figures = predict.bench_figures(runs, "tt", state["levels_v"])
    for level, value in zip((0.1, 0.8), (70.0, 90.0)[::order]):
        figures["loop"][level]["phase_margin_deg"] = value
    cases = {case.quantity: case for case in predict.compare(state, figures, "tt", 5.0)}
    assert cases["phase_margin"].simulated == 70.0
    assert cases["phase_margin"].where == f"at {(0.1, 0.8)[::order][0]:.2f} V"


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_and_headroom_in_both_orders(runs, order):
    state = predict.prediction(sizing(), "tt", SIZING)
    figures = predict.bench_figures(runs, "tt", state["levels_v"])
    for level, margin, room in zip((0.1, 0.8), (100.0, 200.0)[::order], (60.0, 80.0)[::order]):
        figures["op"][level].update(input_margin_mv=margin, headroom_mv=room)
    cases = {case.quantity: case for case in predict.compare(state, figures, "tt", 5.0)}
    assert cases["input_margin"].simulated == 150.0
    assert cases["headroom"].simulated == 60.0


@pytest.mark.parametrize("order", [1, -1])
def test_farthest_current_in_both_orders(order):
    values = dict(zip((0.1, 0.45, 0.8), [0.495, 0.47, 0.4801][::order]))
    assert predict.farthest(0.48, values) == ((0.1, 0.45, 0.8)[::order][0], 0.495)


def test_no_value_to_pick():
    with pytest.raises(PredictError):
        predict.least({})
    with pytest.raises(PredictError):
        predict.farthest(1.0, {})


# the 25% limit

@pytest.mark.parametrize("factor, off", [(1.2501, True), (1.2499, False), (0.7499, True), (0.7501, False)])
def test_limit_in_both_directions(factor, off):
    case = Case("Supply current", "supply_charge", "tt", 4.0 * factor, 4.0, "uA")
    assert case.off is off


@pytest.mark.parametrize("factor, off", [(1.2501, True), (1.2499, False), (0.7499, True), (0.7501, False)])
def test_limit_against_a_negative_figure(factor, off):
    assert Case("Amplifier", "input_margin", "ff_hot", -40.0 * factor, -40.0, "mV").off is off


@pytest.mark.parametrize("simulated, off", [(5.01, True), (4.99, False), (-5.01, True), (-4.99, False)])
def test_slope_error_in_points(simulated, off):
    assert Case("Slope error", "slope_error", "tt", 0.0, simulated, "%", points=5.0).off is off


def test_slope_points_from_the_margins():
    assert predict.slope_points(sizing(), SIZING) == pytest.approx(0.25 * 20)


def test_nothing_simulated_is_off_unless_predicted_zero():
    assert Case("g", "q", "tt", 0.0, 0.0, "uV").off is False
    assert Case("g", "q", "tt", 1e-3, 0.0, "uV").off is True


# broken runs

@pytest.mark.parametrize("path, old, new, message", [
    ("rout/tt/run.log", "rout_gohm = 163\n", "", r"rout_gohm is missing at level_v = 0\.45 in .*rout/tt/run\.log"),
    ("rout/tt/run.log", "rout_gohm = 163\n", "rout_gohm = 1.6e2x\n", r"'1\.6e2x' is not a number in .*rout/tt"),
    ("rout/tt/run.log", "rout_gohm = 163\n", "rout_gohm = nan\n", r"not finite in .*rout/tt/run\.log"),
    ("rout/tt/run.log", "level_v = 0.45\n", "level_v = 0.5\n", r"no level_v = 0\.45 in .*rout/tt/run\.log"),
    ("supply/ss_hot/run.log", "idd_reset_ua = 3.6776\n", "", r"idd_reset_ua is missing from .*supply/ss_hot"),
    ("supply/tt/run.log", "idd_charge_ua = 4.3305\n", "idd_charge_ua = 4.3305\nidd_charge_ua = 4.4\n",
     r"idd_charge_ua is printed 2 times in .*supply/tt/run\.log"),
    ("ramp/ss_hot/post.log", "slope_error_pct = -8.8492\n", "slope_error_pct = -8,8492\n",
     r"'-8,8492' is not a number in .*ramp/ss_hot/post\.log"),
    ("loop/tt/post.log", "phase_margin_deg = 79.974\n", "", r"phase_margin_deg is missing at level_v = 0\.1 in"),
    ("switch/ss_hot/run.log", "ron_kohm = 0.77941\n", "", r"ron_kohm is missing from .*switch/ss_hot/run\.log"),
    ("reset/ss_hot/run.log", "settle_uv = 11.25\n", "settle_uv = \n", r"settle_uv is missing from .*reset/ss_hot"),
])
def test_broken_figure(runs, path, old, new, message):
    edit(runs / path, old, new)
    with pytest.raises(PredictError, match=message):
        cases_of(runs)


@pytest.mark.parametrize("folder, name, message", [
    ("op/ss_hot", None, r"no run folder .*op/ss_hot"),
    ("reset/ss_hot", None, r"no run folder .*reset/ss_hot"),
    ("loop/tt", "post.log", r".*loop/tt/post\.log is missing"),
    ("rout/ss_hot", "run.log", r".*rout/ss_hot/run\.log is missing"),
])
def test_missing_run(runs, folder, name, message):
    if name:
        (runs / folder / name).unlink()
    else:
        shutil.rmtree(runs / folder)
    with pytest.raises(PredictError, match=message):
        cases_of(runs)


def test_missing_runs_folder(tmp_path, capsys):
    assert predict.main(["--sizing", str(SIZING), "--runs", str(tmp_path / "absent")]) == 1
    assert "no signoff runs at" in capsys.readouterr().err


@pytest.mark.parametrize("key", ["ramp_time_s", "noise_uv"])
def test_sizing_without_a_figure(tmp_path, key):
    text = SIZING.read_text().replace(f'"{key}"', '"renamed"', 1)
    path = tmp_path / "sizing.json"
    path.write_text(text)
    with pytest.raises(PredictError, match=f"corner tt of {path} has no {key}"):
        predict.prediction(predict.read_sizing(path), "tt", path)


def test_sizing_without_the_input_need(tmp_path):
    text = SIZING.read_text().replace('"amplifier input margin"', '"renamed"', 1)
    path = tmp_path / "sizing.json"
    path.write_text(text)
    with pytest.raises(PredictError, match=f"limit of amplifier input margin in {path}"):
        predict.prediction(predict.read_sizing(path), "tt", path)


def test_input_margin_adds_the_need_of_the_sizing(runs, tmp_path):
    text = SIZING.read_text().replace('"limit": 50.0', '"limit": 40.0', 1)
    path = tmp_path / "sizing.json"
    path.write_text(text)
    data = predict.read_sizing(path)
    state = predict.prediction(data, "tt", path)
    figures = predict.bench_figures(runs, "tt", state["levels_v"])
    cases = {case.quantity: case for case in predict.compare(state, figures, "tt", 5.0)}
    simulated = min(record["input_margin_mv"] for record in figures["op"].values())
    assert cases["input_margin"].simulated == pytest.approx(simulated + 40.0)


# the pending list

def case(quantity, corner, off):
    return Case("g", quantity, corner, 2.0 if off else 1.1, 1.0, "uA")


def pending_lines(*keys):
    return ["ramp12:spec:noise                        no noise bench yet"] + [
        f"{key:<40} some reason" for key in keys] + ["later:gray_counter                       later"]


def test_check_unlisted_miss_fails():
    complaints = predict.check_pending(pending_lines(), [case("current", "tt", True)])
    assert complaints == ["predict:ramp12:current:tt is off and has no row in the pending list"]


def test_check_stale_row_fails():
    complaints = predict.check_pending(pending_lines("predict:ramp12:current:tt"), [case("current", "tt", False)])
    assert complaints == ["predict:ramp12:current:tt has a row in the pending list but is no case off"]


def test_check_old_single_row_is_stale():
    assert predict.check_pending(pending_lines("predict:ramp12"), []) == [
        "predict:ramp12 has a row in the pending list but is no case off"]


def test_check_listed_miss_passes():
    lines = pending_lines("predict:ramp12:current:tt", "predict:csa_shaper")
    assert predict.check_pending(lines, [case("current", "tt", True), case("headroom", "tt", False)]) == []


def test_rewrite_keeps_other_rows():
    lines = (CASES / "pending").read_text().splitlines()
    cases = [case("current", "tt", True), case("headroom", "ss_hot", False), case("rout_min", "ff_hot", True)]
    written = predict.rewrite_pending(lines, cases)
    assert [line for line in written if not predict.ours(predict.row_key(line))] == [
        line for line in lines if predict.row_key(line) != "predict:ramp12"]
    assert written[2:4] == [
        "predict:ramp12:current:tt                pacro size predicts 2 uA, ngspice gives 1 uA (+100.0%)",
        "predict:ramp12:rout_min:ff_hot           pacro size predicts 2 uA, ngspice gives 1 uA (+100.0%)"]
    assert predict.check_pending(written, cases) == []
    assert predict.rewrite_pending(written, cases) == written


def test_rewrite_without_rows_of_ours_goes_after_the_other_predict_rows():
    lines = [line for line in (CASES / "pending").read_text().splitlines() if not line.startswith("predict:ramp12")]
    written = predict.rewrite_pending(lines, [case("current", "tt", True)])
    assert written[3].startswith("predict:ramp12:current:tt ") and written[2].startswith("predict:csa_shaper ")


def test_command_check_and_pending(runs, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(predict, "run_noise", lambda *arguments, **options: matching_groups(sizing()))
    pending = tmp_path / "pending"
    shutil.copyfile(CASES / "pending", pending)
    options = ["--sizing", str(SIZING), "--runs", str(runs), "--pending-file", str(pending)]

    assert predict.main(options + ["--check"]) == 1
    output = capsys.readouterr().out
    assert output.count("**off**") == len(OFF) and "predict:ramp12 has a row" in output

    assert predict.main(options + ["--pending"]) == 0
    old = (CASES / "pending").read_text().splitlines()
    new = pending.read_text().splitlines()
    assert [line for line in new if not line.startswith("predict:ramp12")] == [
        line for line in old if not line.startswith("predict:ramp12")]
    assert {predict.row_key(line) for line in new if line.startswith("predict:ramp12")} == OFF

    assert predict.main(options + ["--check"]) == 0


# .noise read-out

def vectors_of(sources, frequency):
    """A noise1 plot from (name, A2/Hz at each frequency) sources, with its device totals and onoise_spectrum."""
    vectors, devices = [], {}
    for name, square in sources:
        vectors.append((name, np.sqrt(square)))
        device = name.rsplit("_", 1)[0]
        devices[device] = devices.get(device, 0) + square
    vectors += [(device, np.sqrt(square)) for device, square in devices.items()]
    vectors.append(("onoise_spectrum", np.sqrt(sum(square for _, square in sources))))
    return frequency, vectors


FREQUENCY = np.logspace(-1, 5, 61)


def synthetic(flicker_slope=1.0):
    pmos = "nsg13_lv_pmos"
    return [
        (f"onoise_n.xdut.xmm1_1_1.{pmos}_flicker", 0 * FREQUENCY),
        (f"onoise_n.xdut.xmm1_1_1.{pmos}_flicker", 4e-24 / FREQUENCY ** flicker_slope),
        (f"onoise_n.xdut.xmm1_1_1.{pmos}_idid", 1e-25 + 0 * FREQUENCY),
        (f"onoise_n.xdut.xmm1_2_1.{pmos}_flicker", 2e-24 / FREQUENCY),
        (f"onoise_n.xdut.xmm1_2_1.{pmos}_idid", 3e-26 + 0 * FREQUENCY),
        (f"onoise_n.xdut.xmmr_1_1.{pmos}_flicker", 1e-24 / FREQUENCY),
        (f"onoise_n.xdut.xmmr_1_1.{pmos}_ididedge", 2e-26 + 0 * FREQUENCY),
        (f"onoise_n.xdut.xmm2.{pmos}_igig", 5e-28 + 0 * FREQUENCY),
        ("onoise_r.xdut.xccc.r1_thermal", 1e-28 + 0 * FREQUENCY),
        ("onoise_r.xdut.xccc.r1_1overf", 3e-24 / FREQUENCY),
    ]


def test_groups_add_squares_and_leave_out_device_totals():
    groups = predict.noise_groups(*vectors_of(synthetic(), FREQUENCY), "synthetic")
    assert groups["m1"].white == pytest.approx(1.3e-25)
    assert groups["m1"].flicker == pytest.approx(6e-24)
    assert groups["m1"].sources == 5
    assert groups["reference"].white == pytest.approx(2e-26)
    assert groups["reference"].flicker == pytest.approx(1e-24)
    assert groups["amplifier"].white == pytest.approx(6e-28)
    assert groups["amplifier"].flicker == pytest.approx(3e-24)


def test_flicker_that_is_not_1_over_f_fails():
    with pytest.raises(PredictError, match="flicker of m1 in synthetic is not 1/f"):
        predict.noise_groups(*vectors_of(synthetic(flicker_slope=1.05), FREQUENCY), "synthetic")


def test_sources_that_do_not_add_up_fail():
    frequency, vectors = vectors_of(synthetic(), FREQUENCY)
    vectors = [(name, value * (1.01 if name == "onoise_spectrum" else 1)) for name, value in vectors]
    with pytest.raises(PredictError, match="do not add up to onoise_spectrum"):
        predict.noise_groups(frequency, vectors, "synthetic")


def test_vector_outside_the_cell_fails():
    sources = synthetic() + [("onoise_r.rload_thermal", 1e-28 + 0 * FREQUENCY)]
    with pytest.raises(PredictError, match="onoise_r.rload_thermal in synthetic is not one of ramp12_source"):
        predict.noise_groups(*vectors_of(sources, FREQUENCY), "synthetic")


def test_missing_raw_file(tmp_path):
    with pytest.raises(PredictError, match="raw file .*absent.raw was not written"):
        predict.read_noise_raw(tmp_path / "absent.raw")


def test_shares_use_the_formulas_of_the_prediction():
    group = NoiseGroup(white=1e-25, flicker=4e-24, sources=1)
    shares = predict.noise_shares({"m1": group, "reference": group, "amplifier": group}, 2e-4, 1.4e-10, 1.5)
    white = budget.white_variance(1e-25, 2e-4, 1.4e-10)
    flicker = budget.flicker_variance(4e-24, 2e-4, 1.4e-10, 1.5)
    assert shares["m1_white"] == pytest.approx(math.sqrt(white))
    assert shares["reference_flicker"] == pytest.approx(math.sqrt(flicker))
    assert shares["amplifier"] == pytest.approx(math.sqrt(white + flicker))


# hand calculation: a resistor alone, through ngspice

@pytest.fixture(scope="module")
def resistor():
    groups = predict.run_noise(CASES / "resistor.spice", [RESISTOR_CORNER], 2e-6, 0.45, root=ROOT)[RESISTOR_CORNER]
    path = ROOT / predict.NOISE_FOLDER / RESISTOR_CORNER / "noise.raw"
    return groups, path


def thermal_error(white):
    """Relative error of a white density (A2/Hz) against 4kT/R at the corner's temperature."""
    expected = 4 * BOLTZMANN * (kit.corner(RESISTOR_CORNER).temp + 273.15) / RESISTANCE
    return white / expected - 1


def test_resistor_gives_4kt_over_r(resistor):
    groups, _ = resistor
    assert abs(thermal_error(groups["amplifier"].white)) < 0.02
    assert groups["amplifier"].sources > 0
    assert all(group.flicker == 0 for group in groups.values())
    assert groups["m1"].sources == groups["reference"].sources == 0


def test_doubled_density_fails_the_resistor_test(resistor):
    """A read-out off by a factor of 2 in A2/Hz, or in A/sqrt(Hz), is caught by the 2% of the test above."""
    _, path = resistor
    frequency, vectors = predict.read_noise_raw(path)
    for factor in (math.sqrt(2), 2):
        scaled = [(name, value * factor) for name, value in vectors]
        white = predict.noise_groups(frequency, scaled, path)["amplifier"].white
        assert abs(thermal_error(white)) > 0.02
