import dataclasses
from pathlib import Path

import pytest

from pacro import kit
from pacro.ramp import design
from pacro.ramp.design import DesignError

DESIGN = Path("designs/ramp12/design.toml")
CASES = Path(__file__).parent / "cases" / "design"


def fails(case, *names):
    """Load a case that must fail, and check that the message names every key given."""
    with pytest.raises(DesignError) as caught:
        design.load(CASES / f"{case}.toml")
    message = str(caught.value)
    print(message)
    for name in names:
        assert name in message, f"{case}: {name!r} not in {message!r}"
    return message


# the real design
def test_design_loads_with_its_corners_and_limits():
    loaded = design.load(DESIGN)
    assert loaded.kit == kit.KIT
    assert loaded.ramp.bits == 12 and loaded.ramp.window_counts == 5632
    assert loaded.ramp.vstart == 0.065 and loaded.ramp.vstart_resistance == 200.0
    assert loaded.noise.calibration_interval_s == 1.0 and loaded.load.channels == 16
    assert loaded.margins.vstart_mv == 5.0
    assert [corner.name for corner in loaded.corners] == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert loaded.corners == tuple(kit.corners(loaded.limits))
    assert loaded.spec == design.Limits(nonlinearity_max_uv=171, output_resistance_min_gohm=3,
                                        reset_max_uv=171, noise_max_uv=51, supply_current_max_ua=20,
                                        slope_min_pct=-20, slope_max_pct=20)


def test_derived_timing_against_hand_values():
    loaded = design.load(DESIGN)

    # 0.70 V in 4096 counts of 50 ns
    count_time = 4096 * 50e-9
    slope = 0.70 / count_time
    assert loaded.count_time_s == pytest.approx(204.8e-6, rel=1e-9)
    assert loaded.lsb_v == pytest.approx(0.70 / 4096, rel=1e-9)
    assert loaded.lsb_v == pytest.approx(170.9e-6, rel=1e-3)
    assert loaded.slope_v_per_s == pytest.approx(slope, rel=1e-9)
    assert loaded.slope_v_per_s == pytest.approx(3.418e3, rel=1e-3)
    assert loaded.window_s == pytest.approx(281.6e-6, rel=1e-9)
    assert loaded.integrated_span_v == pytest.approx(0.735, rel=1e-9)
    assert loaded.ramp_time_s == pytest.approx(0.735 / slope, rel=1e-9)
    assert loaded.ramp_time_s == pytest.approx(215.04e-6, rel=1e-6)

    # 0.735 V at 80 % of the slope: 1.05 * 4096 / 0.8 counts
    assert loaded.window_needed_counts == 5376


# name, from the folder of the design file
def test_design_is_named_after_its_folder():
    assert design.load(DESIGN).name == "ramp12"
    assert design.load(CASES / "ramp_b2" / "design.toml").name == "ramp_b2"


@pytest.mark.parametrize("folder", ["ramp-10", "ramp.10", "10ramp"])
def test_folder_that_cannot_name_a_cell_is_refused(folder):
    path = CASES / folder / "design.toml"
    with pytest.raises(DesignError) as caught:
        design.load(path)
    assert str(caught.value).startswith(f"{path}: the folder name {folder!r}")


def test_design_is_frozen():
    loaded = design.load(DESIGN)
    with pytest.raises(dataclasses.FrozenInstanceError):
        loaded.ramp.vstart = 0.1
    with pytest.raises(dataclasses.FrozenInstanceError):
        loaded.kit = "nokit"


# files that cannot be read
def test_missing_design_file():
    with pytest.raises(DesignError, match="no design file at .*absent.toml"):
        design.load(CASES / "absent.toml")


def test_garbled_design_file():
    fails("garbled", "garbled.toml", "not valid TOML")


@pytest.mark.parametrize("case, key", [
    ("missing_kit", "kit"),
    ("missing_vstart", "ramp.vstart"),
    ("missing_calibration", "noise.calibration_interval_s"),
    ("missing_channels", "load.channels"),
    ("missing_margins", "margins"),
])
def test_missing_key(case, key):
    assert f"{key} is missing" in fails(case, key)


@pytest.mark.parametrize("case, key", [
    ("unknown_key", "ramp.vstop"),
    ("unknown_section", "comparator"),
])
def test_unknown_key(case, key):
    assert "unknown key" in fails(case, key)


@pytest.mark.parametrize("case, key, complaint", [
    ("text_number", "ramp.vstart = '0.065'", "not a finite number"),
    ("nan_resistance", "ramp.vstart_resistance = nan", "not a finite number"),
    ("float_bits", "ramp.bits = 12.0", "not an integer"),
    ("boolean_channels", "load.channels = True", "not an integer"),
])
def test_wrong_type(case, key, complaint):
    fails(case, key, complaint)


# kit and limits file
def test_other_kit():
    fails("nokit", "kit = 'nokit'", kit.KIT)


def test_limits_file_of_other_kit():
    fails("limits_nokit", "limits = ", "nokit")


def test_garbled_limits_file():
    fails("garbled_limits", "limits = ", "garbled.limits.toml is not valid TOML")


def test_missing_limits_file():
    fails("missing_limits", "limits = 'signoff/missing.limits.toml'", "no such file")


@pytest.mark.parametrize("case, names", [
    ("no_noise_row", ("spec row noise is missing",)),
    ("no_slope_min", ("spec row slope has no min",)),
    ("reset_in_mv", ("spec row reset", "'mV'", "'uV'")),
    ("twin_noise_row", ("spec row noise appears twice",)),
])
def test_limits_rows(case, names):
    fails(case, f"limits = 'tests/cases/design/{case}.limits.toml'", *names)


@pytest.mark.parametrize("order, corner", [("first", "tt"), ("last", "ff_hot")])
def test_span_against_the_lowest_supply_in_either_order(order, corner):
    fails(f"span_above_low_supply_{order}", "ramp.span_high = 1.1", f"1.08 V at {corner}")


# range limits, each just past and just inside
@pytest.mark.parametrize("case, names", [
    ("vstart_above_span", ("ramp.vstart = 0.101", "ramp.span_low")),
    ("vstart_at_span", ("ramp.vstart = 0.1 V", "ramp.span_low")),
    ("vstart_negative", ("ramp.vstart = -0.001",)),
    ("span_equal", ("ramp.span_high", "ramp.span_low")),
    ("span_high_at_vdd", ("ramp.span_high = 1.2", "vdd")),
    ("resistance_negative", ("ramp.vstart_resistance = -1",)),
    ("channels_zero", ("load.channels = 0",)),
    ("bits_3", ("ramp.bits = 3", "4..16")),
    ("bits_17", ("ramp.bits = 17", "4..16")),
    ("window_short", ("ramp.window_counts = 5375", "5376 counts", "20% low")),
    ("test_input_above_span", ("load.test_input = 0.81",)),
    ("noise_above_limit", ("noise.target_uv = 52", "51 uV")),
    ("charging_above_target", ("noise.charging_uv = 42",)),
    ("shares_above_limit", ("margins.recovery_share_uv", "172 uV", "171 uV")),
    ("phase_margin_zero", ("margins.phase_margin_deg = 0",)),
    ("window_end_zero", ("margins.window_end_mv = 0", "must be positive")),
    ("window_end_at_vdd", ("margins.window_end_mv = 1.2 V", "below vdd (1.2 V at tt)")),
])
def test_value_out_of_range(case, names):
    fails(case, *names)


@pytest.mark.parametrize("case, field, value", [
    ("vstart_inside", "vstart", 0.099),
    ("resistance_zero", "vstart_resistance", 0.0),
    ("bits_4", "bits", 4),
    ("bits_16", "bits", 16),
    ("window_exact", "window_counts", 5376),
])
def test_ramp_value_inside_range(case, field, value):
    loaded = design.load(CASES / f"{case}.toml")
    assert getattr(loaded.ramp, field) == value


def test_other_values_inside_range():
    assert design.load(CASES / "channels_one.toml").load.channels == 1
    assert design.load(CASES / "noise_at_limit.toml").noise.target_uv == 51.0
    assert design.load(CASES / "shares_at_limit.toml").margins.recovery_share_uv == 66.0
    assert design.load(CASES / "window_end_inside.toml").margins.window_end_mv == 399.0


def test_window_at_16_bits_is_exactly_what_it_needs():
    loaded = design.load(CASES / "bits_16.toml")
    assert loaded.window_needed_counts == loaded.ramp.window_counts == 86016



# source section
@pytest.mark.parametrize("case", ["m2_fingers_3", "m2_fingers_0"])
def test_odd_or_no_finger_count_of_m2_is_refused(case):
    fails(case, "source.m2_fingers")


def test_even_finger_count_of_m2_loads():
    assert design.load(CASES / "m2_fingers_4.toml").source.m2_fingers == 4


def test_m1_drop_must_leave_room_above_the_span():
    fails("m1_drop_at_top", "source.m1_drop")
    assert design.load(CASES / "m1_drop_inside.toml").source.m1_drop == 0.399
