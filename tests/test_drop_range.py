"""source.m1_drop given as a [low, high] range: the design file, the drops tried and the refusal kept."""

import re
from pathlib import Path

import pytest

from pacro.ramp import design as design_file, size
from pacro.ramp.amplifier import AmplifierRefused, Check
from pacro.ramp.design import DesignError
from pacro.ramp.devices import SizingError

SLOW10 = Path("designs/slow10/design.toml")


def with_drop(tmp_path, text):
    """slow10's design file with its m1_drop line replaced, in a folder named slowx."""
    folder = tmp_path / "slowx"
    folder.mkdir()
    source = SLOW10.read_text()
    changed = re.sub(r"(?m)^m1_drop = .*$", f"m1_drop = {text}", source)
    assert changed != source
    (folder / "design.toml").write_text(changed)
    return folder / "design.toml"


def test_slow10_loads_its_range():
    loaded = design_file.load(SLOW10)
    assert loaded.source.m1_drop_bounds == (0.15, 0.22)
    assert loaded.source.m1_drop == 0.22


def test_one_number_has_no_range(tmp_path):
    loaded = design_file.load(with_drop(tmp_path, "0.18"))
    assert loaded.source.m1_drop == 0.18 and loaded.source.m1_drop_bounds == ()
    assert size.drops(loaded) == [0.18]


@pytest.mark.parametrize("text", ["[0.22, 0.15]", "[0.18, 0.18]", "[0.15]", "[0.15, 0.18, 0.22]",
                                  '["0.15", 0.22]', "[0.15, nan]", '"0.2"'])
def test_garbled_range_is_refused(tmp_path, text):
    with pytest.raises(DesignError, match="m1_drop"):
        design_file.load(with_drop(tmp_path, text))


def test_range_must_leave_room_above_the_span(tmp_path):
    # span_high 0.70 V under 1.2 V leaves 0.50 V (the lowest supply of the limits is 1.2 V)
    with pytest.raises(DesignError, match=r"m1_drop = 0\.51 V must lie in 0\.\.0\.5 V"):
        design_file.load(with_drop(tmp_path, "[0.15, 0.51]"))
    (tmp_path / "inside").mkdir()
    assert design_file.load(with_drop(tmp_path / "inside", "[0.15, 0.49]")).source.m1_drop == 0.49


def test_drops_run_from_the_high_end_down_to_the_low_end():
    loaded = design_file.load(SLOW10)
    assert size.drops(loaded) == [0.22, 0.21, 0.2, 0.19, 0.18, 0.17, 0.16, 0.15]


def test_drops_end_at_the_low_end_off_the_step(tmp_path):
    loaded = design_file.load(with_drop(tmp_path, "[0.155, 0.18]"))
    assert size.drops(loaded) == [0.18, 0.17, 0.16, 0.155]


def refusal(value, tried, ranges):
    return AmplifierRefused(Check("amplifier headroom (tail)", value, 50.0, "mV", "ss_cold", 0.2, scale=50.0),
                            tried, ranges)


def test_the_refusal_kept_is_the_least_short_in_either_order():
    first = (0.22, refusal(27.4, 9, "pair current 77 to 100 nA"))
    second = (0.21, refusal(44.0, 12, "pair current 100 to 220 nA"))
    for order in ([first, second], [second, first]):
        kept = size.best_refusal(order, (0.15, 0.22))
        assert kept.check.value == 44.0 and kept.tried == 21
        text = str(kept)
        assert "after 21 attempts" in text and "pair current 100 to 220 nA" in text
        assert "source.m1_drop 0.15 to 0.22 V at 2 drops (best at 0.21 V)" in text


def test_no_refusal_to_pick_from_fails():
    with pytest.raises(SizingError):
        size.best_refusal([], (0.15, 0.22))
