import dataclasses
import functools
from pathlib import Path

import pytest

from pacro.ramp import amplifier, design as design_file, size, source
from pacro.ramp.amplifier import AmplifierRefused, Check, best_attempt, worst_check
from pacro.ramp.devices import SizingError

RAMP12 = Path("designs/ramp12/design.toml")
FAST = Path("tests/cases/amplifier/ramp_fast/design.toml")
BANK = 141e-12


def room(value, corner="tt", name="amplifier headroom (tail)"):
    return Check(name, value, 50.0, "mV", corner, 0.10, scale=50.0)


# picking the worst margin and the best attempt

def test_worst_check_in_either_order():
    small, large = room(45.0), room(40.0, "ss_cold")
    assert worst_check([small, large]) is large
    assert worst_check([large, small]) is large


def test_unlike_margins_are_compared_on_their_scale():
    phase = Check("predicted phase margin", 68.0, 70.0, "deg", "ff_cold", 0.80, scale=10.0)
    headroom = room(45.0)
    assert worst_check([phase, headroom]) is phase
    assert worst_check([headroom, phase]) is phase


def test_best_attempt_is_the_one_least_short_in_either_order():
    first = ("first", [room(60.0), room(42.0, "ff_hot")])
    second = ("second", [room(47.0, "ss_cold"), room(80.0)])
    assert best_attempt([first, second])[0] == "second"
    assert best_attempt([second, first])[0] == "second"


def test_pickers_refuse_nothing():
    with pytest.raises(SizingError):
        worst_check([])
    with pytest.raises(SizingError):
        best_attempt([])


def test_check_just_past_and_just_inside():
    assert room(49.999).slack < 0
    assert room(50.001).slack > 0


def test_refusal_names_margin_corner_level_and_shortfall():
    check = Check("amplifier headroom (pair_out)", 40.07, 50.0, "mV", "ff_hot", 0.15, scale=50.0,
                  cure="source.m1_drop sets it")
    text = str(AmplifierRefused(check, 2))
    assert "amplifier headroom (pair_out) is 40.07 mV at ff_hot with the ramp at 0.150 V" in text
    assert "9.93 mV short" in text
    assert "source.m1_drop" in text


# the headroom bound of span_high

@pytest.fixture(scope="module")
def ramp12():
    design = design_file.load(RAMP12)
    sizes = size.provisional(design, BANK)
    settle = functools.partial(source.settle, design, current=BANK * design.slope_v_per_s)
    corners = [corner.name for corner in design.corners]
    # the bound of the source as size_amplifier sees it, after it settles M1 at its drop
    bound, corner = amplifier.headroom_bound(design, settle(sizes=sizes), corners)
    print(f"\n  span_high bound {bound:.4f} V, set at {corner}")
    return design, sizes, settle, corners, bound, corner


def with_span_high(design, level):
    return dataclasses.replace(design, ramp=dataclasses.replace(design.ramp, span_high=level))


def test_span_high_just_above_the_headroom_bound_is_refused(ramp12):
    design, sizes, settle, corners, bound, corner = ramp12
    above = with_span_high(design, bound + 0.001)
    with pytest.raises(AmplifierRefused) as caught:
        amplifier.size_amplifier(above, sizes, corners, BANK, size.timing(above), size.ROUT_REACH)
    text = str(caught.value)
    print(f"\n  {text}")
    check = caught.value.check
    # the worst corner just past the bound need not be the one that sets it, where two corners' bounds lie
    # within the step; the refusal names both
    assert check.name == "M2 headroom" and check.slack < 0 and check.corner in corners
    assert f"M2 headroom is" in text and f"at {check.corner}" in text
    assert f"span_high at or below {bound:.3f} V, set at {corner}" in text


def test_span_high_10_mv_below_the_headroom_bound_is_sized(ramp12):
    design, sizes, settle, corners, bound, _ = ramp12
    below = with_span_high(design, bound - 0.010)
    _, found, choice = amplifier.size_amplifier(below, sizes, corners, BANK, size.timing(below), size.ROUT_REACH)
    print(f"\n  sized at {choice.text()}, least {worst_check(found).text()}")
    assert all(each.slack >= 0 for each in found)


def test_m2_is_the_longest_that_keeps_its_headroom(ramp12):
    design, sizes, settle, corners, _, _ = ramp12
    sizes = settle(sizes=sizes)
    chosen = amplifier.m2_for(design, sizes, corners)
    longer = [length for length in amplifier.LENGTHS if chosen.l < length <= amplifier.M2_LONGEST]
    assert all(each.slack >= 0 for each in amplifier.m2_checks(design, dataclasses.replace(sizes, m2=chosen), corners))
    if longer:
        trial = dataclasses.replace(sizes, m2=dataclasses.replace(chosen, l=longer[0]))
        assert any(each.slack < 0 for each in amplifier.m2_checks(design, trial, corners))


# a refusal from the amplifier itself

def test_a_fast_clock_is_refused_with_margin_corner_level_and_shortfall():
    """ramp10 at 25 MHz with vstart 40 mV under the span: the loop needs about 580 kHz at the slowest
    corner, and the current that brings its poles there leaves the amplifier without headroom."""
    design = design_file.load(FAST)
    with pytest.raises(AmplifierRefused) as caught:
        size.size_source(design)
    check = caught.value.check
    text = str(caught.value)
    print(f"\n  {text}")
    assert check.slack < 0
    assert check.corner in [corner.name for corner in design.corners]
    assert check.level is not None
    assert f"{check.name} is" in text and f"at {check.corner} with the ramp at" in text and "short" in text
