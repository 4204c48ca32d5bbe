import dataclasses
import functools
from pathlib import Path

import pytest

from pacro.ramp import amplifier, design as design_file, size, source
from pacro.ramp.amplifier import AmplifierRefused, Check, best_attempt, worst_check
from pacro.ramp.devices import SizingError, Stack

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


def test_span_high_5_mv_above_the_headroom_bound_is_refused(ramp12):
    design, sizes, settle, corners, bound, corner = ramp12
    above = with_span_high(design, bound + 0.005)
    with pytest.raises(AmplifierRefused) as caught:
        amplifier.size_amplifier(above, sizes, corners, BANK, size.timing(above), size.ROUT_REACH)
    text = str(caught.value)
    print(f"\n  {text}")
    check = caught.value.check
    assert check.name == "M2 headroom" and check.slack < 0 and check.corner in corners
    assert check.level == pytest.approx(above.ramp.span_high)
    assert f"M2 headroom is {check.value:.4g} mV at {check.corner} with the ramp at {check.level:.3f} V" in text
    # the higher span steepens the ramp, so M1 carries more current and the bound that the refusal names is
    # the one at that current, which lies a little under the bound of the design as it is
    moved, where = amplifier.headroom_bound(above, source.settle(above, sizes, BANK * above.slope_v_per_s),
                                            corners)
    assert moved < above.ramp.span_high and abs(moved - bound) < 0.005
    assert f"span_high at or below {moved:.3f} V, set at {where}" in text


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


# the amplifier's own reach: a fast clock with vstart close under the span

LATE = Path("tests/cases/amplifier/ramp_late/design.toml")


def test_a_fast_clock_with_vstart_40_mv_under_the_span_is_sized():
    """ramp10 at 25 MHz with vstart 40 mV under the span: the loop needs about 580 kHz at the slowest
    corner. The search over current alone refused it on the pair's headroom; with the pair's inversion, the
    lengths and M2 among its choices it is sized."""
    design = design_file.load(FAST)
    sized = size.size_source(design)
    corners = [corner.name for corner in design.corners]
    found = amplifier.checks(design, sized.source, corners, size.ROUT_REACH)
    print(f"\n  sized at {sized.choice.text()}, least {worst_check(found).text()}")
    assert all(each.slack >= 0 for each in found)


def test_a_fast_clock_with_vstart_20_mv_under_the_span_is_refused():
    """The same at vstart 20 mV under the span: the loop has half the time, and the refusal names the
    margin, its corner and level, the shortfall, the count of attempts and the range of every choice."""
    design = design_file.load(LATE)
    with pytest.raises(AmplifierRefused) as caught:
        size.size_source(design)
    check = caught.value.check
    text = str(caught.value)
    print(f"\n  {text}")
    assert check.slack < 0
    assert check.corner in [corner.name for corner in design.corners]
    assert check.level is not None
    assert f"{check.name} is" in text and f"at {check.corner} with the ramp at" in text and "short" in text
    assert f"after {caught.value.tried} attempts" in text and caught.value.tried > 1
    for words in amplifier.WORDS.values():
        assert words in text


# each choice of the search against the margins that its table of moves expects it to raise

RAMP10 = Path("designs/ramp10/design.toml")
RAMP10_BANK = 13.65e-12
# a choice with a rung on either side of every ladder
MIDDLE = amplifier.Choice(current=amplifier.FIRST_CURRENT * amplifier.CURRENT_STEP ** 3, inversion=1.5,
                          tail=1.5, shifter=1.5, mirror=1.5, m2=2.0)


def family_score(found, family):
    return min(each.score for each in found if each.family == family)


@pytest.fixture(scope="module")
def moved():
    """ramp10's source with M1 at its drop, attempted at MIDDLE and one rung away from it along each move."""
    design = design_file.load(RAMP10)
    sizes = source.settle(design, size.provisional(design, RAMP10_BANK), RAMP10_BANK * design.slope_v_per_s)
    corners = [corner.name for corner in design.corners]
    moves = list(amplifier.MOVES)
    choices = [MIDDLE] + [amplifier.step(MIDDLE, name, direction) for name, direction in moves]
    arguments = (design, sizes, corners, RAMP10_BANK, size.timing(design), size.ROUT_REACH)
    results = amplifier.attempt_all(arguments, choices)
    for choice, result in zip(choices, results):
        if isinstance(result, SizingError):
            pytest.fail(f"no attempt at {choice.text()}: {result}")
    return results[0][1], dict(zip(moves, (result[1] for result in results[1:])))


# moves that do not raise every margin listed for them at MIDDLE: listed misses (signoff/pending)
MOVE_MISSES = {
    ("current", 1): "listed miss (test:amplifier_move_current): at ramp10's middle choice one rung more current "
                    "lowers the predicted phase margin (0.924 to 0.854 of its scale) and leaves the loop unity "
                    "frequency where the compensation puts it",
    ("inversion", 1): "listed miss (test:amplifier_move_inversion): at ramp10's middle choice a wider pair "
                      "lowers the predicted phase margin and the input margin; only the loop unity frequency "
                      "rises",
    ("m2", 1): "listed miss (test:amplifier_move_m2): at ramp10's middle choice a longer M2 lowers the least "
               "output resistance by 0.1%",
}


def move_cases():
    return [pytest.param(move, id=f"{move[0]}{move[1]:+d}",
                         marks=[pytest.mark.xfail(strict=True, reason=MOVE_MISSES[move])] if move in MOVE_MISSES
                         else []) for move in amplifier.MOVES]


@pytest.mark.parametrize("move", move_cases())
def test_each_move_raises_the_margins_it_is_listed_for(moved, move):
    base, after = moved
    raised = amplifier.MOVES[move]
    lines = [f"{family}: {family_score(base, family):+.4f} -> {family_score(after[move], family):+.4f}"
             for family in raised]
    print("\n  " + "; ".join(lines))
    for family in raised:
        assert family_score(after[move], family) > family_score(base, family), family


def test_least_leaves_out_the_families_skipped_in_either_order():
    headroom = Check("M2 headroom", 1.0, 0.0, "mV", "ss_hot", 0.8, scale=50.0)
    phase = Check("predicted phase margin", 75.0, 70.0, "deg", "ff_cold", 0.8, scale=10.0)
    assert amplifier.least([headroom, phase]) == pytest.approx(0.02)
    assert amplifier.least([phase, headroom], skip=("M2 headroom",)) == pytest.approx(0.5)
    assert amplifier.least([headroom, phase], skip=("M2 headroom",)) == pytest.approx(0.5)


def test_ranges_name_the_least_and_greatest_of_each_choice():
    tried = [dataclasses.replace(MIDDLE, current=3e-7, tail=2.0), dataclasses.replace(MIDDLE, current=1e-7, tail=1.0)]
    for order in (tried, tried[::-1]):
        text = amplifier.ranges(order)
        assert "pair current 100 to 300 nA" in text and "tail length stretch 1 to 2" in text
        assert "longest M2 (um) 2 to 2" in text


def test_refusal_names_the_count_and_the_ranges():
    check = room(42.0, "ss_cold")
    text = str(AmplifierRefused(check, 9, "pair current 77 to 100 nA"))
    assert "after 9 attempts" in text and "42 mV at ss_cold" in text and "tried pair current 77 to 100 nA" in text


def test_m1_shape_at_its_gate_area_moves_the_phase_margin_little(ramp12):
    """M1's width on m1d is sqrt(gate area x W/L), so a stack of the same gate area and W/L can only move the
    drain junction's perimeter at m1d: more columns of narrower units lower the predicted phase margin and
    shorter units in longer columns raise it by under 2 degrees. The search has no M1 shape among its
    choices for that reason (document Sizing the ramp generator)."""
    design, sizes, settle, corners, _, _ = ramp12
    trial, found, _ = amplifier.attempt(design, settle(sizes=sizes), corners, BANK, size.timing(design),
                                        size.ROUT_REACH, amplifier.Choice())
    m1 = trial.m1

    def phase(stack):
        checks = amplifier.checks(design, dataclasses.replace(trial, m1=stack), corners, size.ROUT_REACH)
        return min(each.value for each in checks if each.family == "predicted phase margin")

    base = phase(m1)
    columns = phase(Stack(m1.device, round(m1.unit_width / 2, 2), m1.series, 2 * m1.parallel, m1.unit_length))
    shorter = phase(Stack(m1.device, m1.unit_width, 2 * m1.series, m1.parallel, m1.unit_length / 2))
    print(f"\n  phase margin {base:.2f} deg as drawn, {columns:.2f} with twice the columns, {shorter:.2f} with "
          f"units half as long")
    assert columns < base < shorter < base + 2.0
