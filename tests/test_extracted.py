from pathlib import Path

import pytest

from pacro.layout.draw import LayoutError
from pacro.layout.extracted import agreement, diffusion
from pacro.ramp.devices import pmos_drain

TWO_FINGERS = (Path(__file__).parent / "cases" / "extracted" / "two_fingers.spice").read_text()


def test_diffusion_sums_drain_and_source_over_the_pieces_of_a_net():
    area, perimeter = diffusion(TWO_FINGERS, "out")
    assert area == pytest.approx(0.19, abs=1e-12)
    assert perimeter == pytest.approx(1.76, abs=1e-12)
    area, perimeter = diffusion(TWO_FINGERS, "m1d")
    assert (area, perimeter) == (pytest.approx(0.19, abs=1e-12), pytest.approx(1.76, abs=1e-12))


def test_sized_drain_of_m2_by_hand():
    # 1 um in two fingers of 0.5 um on one inner strip 0.38 um long: area 0.5 x 0.38, perimeter
    # 2 x (0.5 + 0.38), the two gate edges included
    assert pmos_drain(1.0, 2) == (pytest.approx(0.19, abs=1e-12), pytest.approx(1.76, abs=1e-12))
    # one finger: an outer strip of 0.34 um
    assert pmos_drain(1.0, 1) == (pytest.approx(0.34, abs=1e-12), pytest.approx(2.68, abs=1e-12))


@pytest.mark.parametrize("scale, passes", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_agreement_just_inside_and_past_five_percent(scale, passes):
    for found in ((0.19 * scale, 1.76), (0.19, 1.76 * scale)):
        if passes:
            agreement(found, (0.19, 1.76))
        else:
            with pytest.raises(LayoutError, match="beyond 5%"):
                agreement(found, (0.19, 1.76))


def test_agreement_refuses_an_assumption_that_is_not_positive():
    with pytest.raises(LayoutError, match="not positive"):
        agreement((0.19, 1.76), (0.0, 1.76))


def test_a_net_no_device_reaches_fails():
    with pytest.raises(LayoutError, match="no device has a drain or source on vss"):
        diffusion(TWO_FINGERS, "vss")
    with pytest.raises(LayoutError, match="no device"):
        diffusion("", "out")


def test_garbled_lines_fail():
    with pytest.raises(LayoutError, match="not a value"):
        diffusion(TWO_FINGERS.replace("as=95f ps=0.88u w", "as=ninety ps=0.88u w", 1), "out")
    with pytest.raises(LayoutError, match="no as and ps"):
        diffusion(TWO_FINGERS.replace("as=95f ps=0.88u w=0.5u l=0.75u pre_layout=0\nX2",
                                      "w=0.5u l=0.75u pre_layout=0\nX2"), "out")
    with pytest.raises(LayoutError, match="continuation line"):
        diffusion("+ sg13_lv_pmos ad=1p", "out")
