import pytest

from pacro.layout.cmim import cmim
from pacro.layout.draw import LayoutError, new_layout, region
from pacro.layout.layers import METAL5, MIM, RULES, TOPMETAL1, TOPVIA1


def um(value):
    return round(value * 1000)


def drawn(width, length, x=0, y=0):
    layout = new_layout()
    cell = layout.create_cell("cmim_case")
    plates = cmim(cell, width, length, x, y)
    return layout, cell, plates


# area limits
def test_largest_area():
    layout, cell, plates = drawn(75, 75)
    assert plates.mim == (0, 0, 75, 75)
    with pytest.raises(LayoutError, match="MIM.g"):
        drawn(75, 75.005)


def test_smallest_area():
    # 1.14 x 1.145 is the smallest area on the 5 nm grid that reaches 1.30 um2 with MIM.a sides
    drawn(1.14, 1.145)
    with pytest.raises(LayoutError, match="MIM.f"):
        drawn(1.14, 1.14)


@pytest.mark.parametrize("name", ["width", "length"])
def test_smallest_side(name):
    sizes = {"width": 2.0, "length": 2.0}
    sizes[name] = 1.14
    drawn(**sizes)
    sizes[name] = 1.135
    with pytest.raises(LayoutError, match=f"{name} .*MIM.a"):
        drawn(**sizes)


# garbled sizes
@pytest.mark.parametrize("value", [-1, 0, "wide", None, float("nan")])
@pytest.mark.parametrize("name", ["width", "length"])
def test_garbled_size(name, value):
    sizes = {"width": 10.0, "length": 10.0}
    sizes[name] = value
    with pytest.raises(LayoutError, match=name):
        drawn(**sizes)


def test_off_grid_and_garbled_place():
    with pytest.raises(LayoutError, match="width .*grid"):
        drawn(10.001, 10)
    with pytest.raises(LayoutError, match="cmim x"):
        drawn(10, 10, x="left")


# drawn geometry
@pytest.mark.parametrize("width, length", [(74.5, 74.5), (10.005, 3.335), (1.14, 1.145), (1.3, 40)])
def test_plates_and_vias(width, length):
    layout, cell, plates = drawn(width, length, x=2.5, y=-1.25)
    mim = region(cell, MIM)
    assert mim.count() == 1
    assert mim.bbox().width() == um(width) and mim.bbox().height() == um(length)
    assert mim.area() == um(width) * um(length)

    vias = region(cell, TOPVIA1)
    assert vias.count() == plates.vias > 0
    assert (vias - mim.sized(-um(RULES["MIM.d"]))).is_empty()
    assert (vias - region(cell, TOPMETAL1).sized(-um(RULES["TV1.d"]))).is_empty()
    assert (mim - region(cell, METAL5).sized(-um(RULES["MIM.c"]))).is_empty()

    top = region(cell, TOPMETAL1).bbox()
    assert min(top.width(), top.height()) >= um(RULES["TM1.a"])
