import pytest

from pacro.layout.draw import LayoutError, new_layout, region
from pacro.layout.layers import ACTIV, CONT, GATPOLY, METAL1, NWELL, PSD, RULES
from pacro.layout.mos import MIN_WIDTH, mos
from pacro.layout.ring import ring


def drawn(kind="sg13_lv_nmos", width=2.0, length=0.5, fingers=3, **options):
    layout = new_layout()
    cell = layout.create_cell("mos_case")
    device = mos(cell, kind, width, length, fingers, **options)
    return layout, cell, device


def gates(cell):
    return list((region(cell, GATPOLY) & region(cell, ACTIV)).each())


@pytest.mark.parametrize("kind", ["sg13_lv_nmos", "sg13_lv_pmos"])
@pytest.mark.parametrize("fingers", [1, 2, 5])
def test_gate_count_and_size(kind, fingers):
    layout, cell, device = drawn(kind, width=1.5, length=0.35, fingers=fingers)
    found = gates(cell)
    assert len(found) == fingers
    for polygon in found:
        assert polygon.is_box()
        assert (polygon.bbox().width(), polygon.bbox().height()) == (350, 1500)
    assert len(device.gates) == fingers
    assert len(device.strips) == len(device.strip_metal) == fingers + 1


def test_dummies_and_straps():
    layout, cell, device = drawn(fingers=2, dummies=(1, 2))
    assert len(gates(cell)) == 5
    assert len(device.dummy_gates) == 3
    assert set(device.dummy_pads) == {"left", "right"}
    assert device.device_strips == [1, 2, 3]
    assert device.sources == [1, 3] and device.drains == [2]
    # the real gates and each end's dummies are separate poly
    assert region(cell, GATPOLY).count() == 3
    layout, cell, device = drawn(strap="both")
    assert set(device.straps) == {"top", "bottom"}
    assert region(cell, GATPOLY).count() == 1


def test_contacts_are_covered():
    layout, cell, _ = drawn(dummies=1)
    cuts = region(cell, CONT)
    assert cuts.count() > 10
    assert (cuts - region(cell, METAL1)).is_empty()
    assert (cuts - (region(cell, ACTIV) + region(cell, GATPOLY))).is_empty()
    # no contact on a gate
    assert (cuts & region(cell, GATPOLY) & region(cell, ACTIV)).is_empty()


def test_pmos_implant_and_well():
    layout, cell, _ = drawn("sg13_lv_pmos")
    active = region(cell, ACTIV)
    gate = region(cell, GATPOLY) & active
    assert (gate.sized(int(RULES["pSD.i"] * 1000)) - region(cell, PSD)).is_empty()
    assert (active.sized(int(RULES["NW.c"] * 1000)) - region(cell, NWELL)).is_empty()


def test_nmos_outer_keeps_ptap_implant_off_the_gates():
    layout, cell, device = drawn(width=0.5, length=0.13, fingers=2, dummies=1)
    outer = device.outer
    ring(cell, "ptap", outer.left, outer.bottom, outer.right, outer.top)
    gate = region(cell, GATPOLY) & region(cell, ACTIV)
    assert (gate.sized(int(RULES["pSD.j"] * 1000) - 1) & region(cell, PSD)).is_empty()


@pytest.mark.parametrize("kind", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_width_limits(kind):
    drawn(kind, width=10.0)
    drawn(kind, width=MIN_WIDTH)
    with pytest.raises(LayoutError, match="width = 10.005 is above the maximum of 10.0"):
        drawn(kind, width=10.005)
    with pytest.raises(LayoutError, match="width"):
        drawn(kind, width=MIN_WIDTH - 0.005)


def test_length_limits():
    layout, cell, _ = drawn(length=0.13)
    assert gates(cell)[0].bbox().width() == 130
    drawn(length=20.0)
    with pytest.raises(LayoutError, match="length = 0.125 is below the minimum of 0.13"):
        drawn(length=0.125)


@pytest.mark.parametrize("name", ["width", "length", "fingers"])
@pytest.mark.parametrize("value", [-1, 0, "4u", None])
def test_garbled_sizes(name, value):
    with pytest.raises(LayoutError, match=name):
        drawn(**{name: value})


def test_garbled_fingers_kind_and_grid():
    with pytest.raises(LayoutError, match="fingers must be a whole number"):
        drawn(fingers=2.5)
    with pytest.raises(LayoutError, match="kind"):
        drawn(kind="nokit_nmos")
    with pytest.raises(LayoutError, match="width = 1.2345 um is off the 5 nm grid"):
        drawn(width=1.2345)
    with pytest.raises(LayoutError, match="dummies"):
        drawn(dummies=-1)
    with pytest.raises(LayoutError, match="strap"):
        drawn(strap="left")
