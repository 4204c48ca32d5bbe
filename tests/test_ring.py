import pytest
import klayout.db as db

from pacro.layout.draw import LayoutError, box, contacts, frame_sides, new_layout, region
from pacro.layout.layers import ACTIV, CONT, METAL1, NWELL, PSD
from pacro.layout.ring import MIN_WIDTH, ring
from pacro.rules import ring_is_closed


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


def guarded(width=MIN_WIDTH):
    """A narrowest legal ring around one Activ box, as the ring check sees a drawn cell."""
    layout, cell, outer = drawn(width=width)
    box(cell, ACTIV, 2, 1, 3, 2)
    return layout, cell


def replace_activ(cell, activ):
    layer = cell.layout().layer(*ACTIV)
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(activ)


def test_a_broken_ring_is_seen():
    layout, cell = guarded()
    assert ring_is_closed(cell)
    replace_activ(cell, region(cell, ACTIV) - db.Region(db.Box(2000, -1000, 2500, 0)))
    assert not ring_is_closed(cell)


def test_a_gap_of_one_grid_step_is_seen():
    layout, cell = guarded()
    replace_activ(cell, region(cell, ACTIV) - db.Region(db.Box(2000, -1000, 2005, 0)))
    assert not ring_is_closed(cell)


def test_a_ring_just_under_the_narrowest_width_is_seen():
    layout = new_layout()
    cell = layout.create_cell("ring_case")
    for side in frame_sides(0, 0, 5, 3, MIN_WIDTH - 0.005):
        box(cell, ACTIV, *side)
    box(cell, ACTIV, 2, 1, 3, 2)
    assert not ring_is_closed(cell)


def test_activ_outside_the_ring_is_seen():
    layout, cell = guarded()
    assert ring_is_closed(cell)
    box(cell, ACTIV, 7, 1, 8, 2)
    assert not ring_is_closed(cell)


def test_a_ring_around_nothing_and_a_garbled_cell_fail():
    layout, cell, _ = drawn()
    assert not ring_is_closed(cell)
    assert not ring_is_closed(new_layout().create_cell("empty"))
    with pytest.raises(TypeError, match="klayout.db.Cell"):
        ring_is_closed("ramp12_tswitch.gds")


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
