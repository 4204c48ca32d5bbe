import math
from pathlib import Path

import pytest

from pacro import spice
from pacro.ramp import design as design_file
from pacro.ramp import window
from pacro.ramp.window import Window, WindowError
from pacro.spice import Run

REPO = Path(__file__).resolve().parents[1]
RUNS = REPO / "build" / "runs" / "tests" / "window"

# ramp12 typed out: vstart, test input, span_high + 10 mV, a whole window, 20 MHz
VSTART, TEST, TOP, CAP, CLOCK = 0.065, 0.78, 0.81, 5632, 20e6
SLOPE = 0.7 / 204.8e-6
LATEST = 0.806  # test input plus three sigma of 8.67 mV

# Hand counts. At +20% the latest channel crosses 0.806 V after 0.741 / 4101.5625 V/s = 180.663 us, count
# 3614, and the window ends at ceil(3614 x 0.745 / 0.715) = ceil(3765.64). At -20% a channel without offset
# crosses 0.78 V after 0.715 / 2734.375 V/s = 261.486 us, count 5230, and ceil(5230 x 1.041958) = 5450. At -20%
# the latest channel crosses at count 5420, and ceil(5647.4) is beyond the whole window.
FAST_LATEST, FAST_END = 3614, 3766
SLOW_LATEST, SLOW_END = 5230, 5450
CAPPED_LATEST = 5420


@pytest.fixture(scope="module")
def ramp12():
    return Window(VSTART, TEST, TOP, CAP, CLOCK)


def crossing_count(level, gain):
    return window.raw_count((level - VSTART) / (gain * SLOPE), CLOCK)


def test_raw_counts_of_hand_cases():
    assert crossing_count(LATEST, 1.2) == FAST_LATEST
    assert crossing_count(TEST, 0.8) == SLOW_LATEST
    assert crossing_count(LATEST, 0.8) == CAPPED_LATEST


@pytest.mark.parametrize("latest, other, hand", [(FAST_LATEST, 3500, FAST_END), (SLOW_LATEST, 5100, SLOW_END),
                                                 (CAPPED_LATEST, 5300, CAP)])
def test_end_count_of_hand_cases(ramp12, latest, other, hand):
    # the latest count sets the end, whichever channel gave it
    assert ramp12.end_count([other, latest]) == hand
    assert ramp12.end_count([latest, other]) == hand
    assert ramp12.end_count([other]) < hand or hand == CAP


def test_end_count_just_either_side_of_the_cap(ramp12):
    # 5405 x 1.041958 = 5631.78 and 5406 x 1.041958 = 5632.82
    assert math.ceil(5405 * ramp12.ratio) == CAP
    assert math.ceil(5406 * ramp12.ratio) == CAP + 1
    assert ramp12.end_count([5405]) == CAP
    assert ramp12.end_count([5406]) == CAP


def test_latest_count_past_the_whole_window(ramp12):
    assert ramp12.end_count([CAP]) == CAP
    with pytest.raises(WindowError, match="count 5633, past the whole window of 5632"):
        ramp12.end_count([100, CAP + 1])


@pytest.mark.parametrize("counts", [[], [3614, "3700"], [3614.0], [None], [True], [0], [-5], [float("nan")]])
def test_garbled_or_missing_counts_refused(ramp12, counts):
    with pytest.raises(WindowError):
        ramp12.end_count(counts)


def test_end_count_from_design():
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(REPO)
        loaded = window.of(design_file.load("designs/ramp12/design.toml"))
    assert loaded == Window(VSTART, TEST, TOP, CAP, CLOCK)


@pytest.mark.parametrize("values", [(0.78, 0.78, 0.81), (0.065, 0.82, 0.81), (0.065, 0.78, 0.78)])
def test_levels_out_of_order_refused(values):
    with pytest.raises(WindowError, match="must rise in that order"):
        Window(*values, CAP, CLOCK)


@pytest.mark.parametrize("cap", [0, 5632.0, True, "5632"])
def test_whole_window_not_a_count_refused(cap):
    with pytest.raises(WindowError, match="not a positive whole number"):
        Window(VSTART, TEST, TOP, cap, CLOCK)


@pytest.mark.parametrize("seconds, clock", [(0.0, CLOCK), (-1e-6, CLOCK), (1e-6, 0.0), (float("inf"), CLOCK),
                                            ("1e-6", CLOCK), (None, CLOCK)])
def test_raw_count_refused(seconds, clock):
    with pytest.raises(WindowError):
        window.raw_count(seconds, clock)


def test_raw_count_rounds_up():
    assert window.raw_count(1.0001e-6, CLOCK) == 21
    assert window.raw_count(0.9999e-6, CLOCK) == 20


def test_end_level_by_hand(ramp12):
    # 0.065 + 0.741 x 1.041958 = 0.837091 V above the 0.835 V that a whole window reaches 20% slow, and two
    # counts at 20% fast (0.41 mV) of rounding
    fast, slow = 1.2 * SLOPE, 0.8 * SLOPE
    assert ramp12.end_level(LATEST, slow, fast) == pytest.approx(0.837091 + 2 * fast / CLOCK, abs=1e-6)
    # a latest crossing at the test input itself leaves the whole window at 20% slow the higher
    assert ramp12.end_level(TEST, slow, fast) == pytest.approx(0.835 + 2 * fast / CLOCK, abs=1e-6)


@pytest.mark.parametrize("latest, slow, fast", [(0.7, 1.0, 2.0), (float("nan"), 1.0, 2.0), (0.8, 2.0, 1.0),
                                                (0.8, 0.0, 1.0)])
def test_end_level_refused(ramp12, latest, slow, fast):
    with pytest.raises(WindowError):
        ramp12.end_level(latest, slow, fast)


@pytest.mark.parametrize("sigma", [-1e-3, float("nan")])
def test_latest_level_refused(sigma):
    with pytest.raises(WindowError):
        window.latest_level(TEST, sigma)


def test_latest_level():
    assert window.latest_level(TEST, 8e-3) == pytest.approx(0.804, abs=1e-12)


# the same computation in an ngspice control script, as the ramp bench runs it
ORIGIN = 2.01e-6
CROSSINGS = [ORIGIN + (LATEST - VSTART) / (1.2 * SLOPE), ORIGIN + (TEST - VSTART) / (0.8 * SLOPE),
             ORIGIN + (LATEST - VSTART) / (0.8 * SLOPE), ORIGIN + 5405 / CLOCK - 1e-9, ORIGIN + 5406 / CLOCK - 1e-9,
             ORIGIN + 1234.5 / CLOCK]


def control_deck(ramp12):
    lines = ["window count in ngspice", "r1 a 0 1", "v1 a 0 1", ".control", "set numdgt=12", "op"]
    for index, moment in enumerate(CROSSINGS):
        lines.append(f"let crossed = {moment!r}")
        lines += ramp12.control_lines("crossed", ORIGIN)
        lines += [f"echo \"latest{index} = $&latest\"", f"echo \"end{index} = $&window_end\""]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def test_control_lines_agree_with_end_count(ramp12):
    names = [f"{kind}{index}" for index in range(len(CROSSINGS)) for kind in ("latest", "end")]
    result = spice.run_all([Run("control", control_deck(ramp12), measures=names)], root=RUNS, workers=1)[0]
    for index, moment in enumerate(CROSSINGS):
        latest = window.raw_count(moment - ORIGIN, CLOCK)
        assert result.measures[f"latest{index}"] == latest
        assert result.measures[f"end{index}"] == ramp12.end_count([latest])
    assert [result.measures[f"end{index}"] for index in range(3)] == [FAST_END, SLOW_END, CAP]
