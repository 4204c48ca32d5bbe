from types import SimpleNamespace

import pytest

from pacro.layout import cunit
from pacro.ramp import cells
from pacro.layout.draw import METALS, VIAS, LayoutError, new_layout, region
from pacro.layout.layers import ACTIV, METAL1_TEXT, MIM, RULES, TOPMETAL1_TEXT
from pacro.layout.ring import MIN_WIDTH


def drawn(**sizes):
    layout = new_layout()
    return layout, cunit.draw(layout, **sizes)


@pytest.mark.parametrize("sizes", [{}, {"width": 75, "length": 75}, {"width": 20, "length": 12.5}])
def test_mim_area(sizes):
    layout, cell = drawn(**sizes)
    width = sizes.get("width", cunit.WIDTH)
    length = sizes.get("length", cunit.LENGTH)
    area = region(cell, MIM).area() * layout.dbu ** 2
    assert area == pytest.approx(width * length)
    assert area <= RULES["MIM.g"] + 1e-6


def test_port_labels():
    layout, cell = drawn()
    labels = {}
    for name, layer in (("ramp", TOPMETAL1_TEXT), ("vss", METAL1_TEXT)):
        for shape in cell.shapes(layout.layer(*layer)).each():
            if shape.is_text():
                labels[shape.text_string] = layer
    assert labels == {"ramp": TOPMETAL1_TEXT, "vss": METAL1_TEXT}
    assert cell.name == cunit.CELL


def test_ring_is_closed_around_the_mim():
    layout, cell = drawn()
    polygons = list(region(cell, ACTIV).each())
    assert len(polygons) == 1
    assert polygons[0].holes() == 1
    hole = region(cell, ACTIV).holes()
    assert (region(cell, MIM) - hole).is_empty()


def test_bottom_plate_tied_down():
    # every level of the stack has the same rows along the ring, so a level short of one row shows
    layout, cell = drawn()
    counts = [region(cell, via).count() for via in VIAS]
    assert counts[0] > 100
    assert counts == [counts[0]] * len(VIAS)
    for level, via in enumerate(VIAS):
        cuts = region(cell, via)
        assert (cuts - region(cell, METALS[level])).is_empty()
        assert (cuts - region(cell, METALS[level + 1])).is_empty()


def test_limits_and_garbled_sizes():
    with pytest.raises(LayoutError, match="MIM.g"):
        drawn(width=75, length=75.005)
    with pytest.raises(LayoutError, match="width"):
        drawn(width=None)
    # The ring's contacts (Cnt.a with Cnt.c on both sides, 0.30 um) decide the narrowest ring. The
    # via rows of the tie-down stack (Vn.a with Vn.c1 on both sides) need only 0.29 um.
    assert cunit.NARROWEST_RING == pytest.approx(MIN_WIDTH)
    drawn(ring_width=cunit.NARROWEST_RING)
    with pytest.raises(LayoutError, match="ring width = 0.295 is below the minimum of 0.3"):
        drawn(ring_width=cunit.NARROWEST_RING - 0.005)
    with pytest.raises(LayoutError, match="ring width"):
        drawn(ring_width="wide")


def test_unit_of_the_sizing_is_the_unit_drawn():
    sizing = SimpleNamespace(design=SimpleNamespace(name="ramp12"), side=74.8)
    cell = cells.unit_cell(sizing)
    assert (cell.name, cell.ports) == (cunit.CELL, ["ramp", "vss"])
    [device] = cell.devices
    assert (device.kind, device.w, device.l, device.pins) == ("cmim", 74.8, 74.8, {"plus": "ramp", "minus": "vss"})
    layout, drawn_cell = drawn(width=device.w, length=device.l)
    mim = region(drawn_cell, MIM).bbox().to_dtype(layout.dbu)
    assert (mim.width(), mim.height()) == (pytest.approx(74.8, abs=1e-9), pytest.approx(74.8, abs=1e-9))
