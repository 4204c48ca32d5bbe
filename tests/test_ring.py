import pytest
import klayout.db as db

from pacro.layout.draw import LayoutError, contacts, new_layout, region
from pacro.layout.layers import ACTIV, CONT, METAL1, NWELL, PSD
from pacro.layout.ring import MIN_WIDTH, ring


def drawn(kind="ptap", width=0.36, box=(0, 0, 5, 3)):
    layout = new_layout()
    cell = layout.create_cell("ring_case")
    outer = ring(cell, kind, *box, width=width)
    return layout, cell, outer


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_ring_is_closed(kind):
    layout, cell, outer = drawn(kind)
    for layer in (ACTIV, METAL1):
        polygons = list(region(cell, layer).each())
        assert len(polygons) == 1
        assert polygons[0].holes() == 1
    activ = region(cell, ACTIV)
    hole = activ.holes()
    assert hole.bbox() == db.Box(0, 0, 5000, 3000)


def test_ring_outer_box_and_contacts():
    layout, cell, outer = drawn(width=0.5)
    assert outer == (-0.5, -0.5, 5.5, 3.5)
    assert region(cell, CONT).count() > 20
    assert (region(cell, CONT) - region(cell, ACTIV)).is_empty()


def test_implants():
    layout, cell, _ = drawn("ptap")
    assert (region(cell, ACTIV) - region(cell, PSD)).is_empty()
    assert region(cell, NWELL).is_empty()
    layout, cell, _ = drawn("ntap")
    assert region(cell, PSD).is_empty()
    assert (region(cell, ACTIV) - region(cell, NWELL)).is_empty()


def test_a_broken_ring_is_seen():
    layout, cell, _ = drawn()
    cut = db.Region(db.Box(2000, -1000, 2500, 0))
    activ = region(cell, ACTIV) - cut
    assert all(polygon.holes() == 0 for polygon in activ.each())


def test_width_limit():
    drawn(width=MIN_WIDTH)
    with pytest.raises(LayoutError, match="ring width"):
        drawn(width=MIN_WIDTH - 0.005)


@pytest.mark.parametrize("width", [-1, 0, "wide", None])
def test_garbled_width(width):
    with pytest.raises(LayoutError, match="ring width"):
        drawn(width=width)


def test_garbled_kind_and_box():
    with pytest.raises(LayoutError, match="ring kind"):
        drawn(kind="nokit_tap")
    with pytest.raises(LayoutError, match="x2"):
        drawn(box=(0, 0, "5", 3))
    with pytest.raises(LayoutError, match="narrower"):
        drawn(box=(0, 0, 0.1, 3))


def smallest_contact_space(cell):
    cuts = region(cell, CONT)
    return min(edge_pair.distance() for edge_pair in cuts.space_check(1000).each()) / 1000


def test_contact_arrays_past_four_by_four_keep_cnt_b1():
    layout = new_layout()
    cell = layout.create_cell("array_case")
    side = 0.14 + 4 * 0.16 + 3 * 0.18
    contacts(cell, 0, 0, side, side)
    assert region(cell, CONT).count() == 16
    assert smallest_contact_space(cell) == pytest.approx(0.18)
    cell.clear()
    side = 0.14 + 5 * 0.16 + 4 * 0.20
    contacts(cell, 0, 0, side, side)
    assert region(cell, CONT).count() == 25
    assert smallest_contact_space(cell) >= 0.20 - 1e-9


def test_wide_ring_keeps_cnt_b1():
    layout, cell, _ = drawn(width=2.4)
    assert smallest_contact_space(cell) >= 0.20 - 1e-9
