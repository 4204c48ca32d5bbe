import json

import klayout.db as db
import pytest

from drawn_cells import labels
from pacro import rings as ring_check
from pacro.layout import description, ramp
from pacro.layout.draw import LayoutError, new_layout, region
from pacro.layout.layers import ACTIV, GATPOLY, MIM, NWELL, RULES
from test_source_layout import RAMP12

PORTS = {"vdd", "vss", "iref", "vstart", "rst", "ramp"}


def sizes(path=RAMP12):
    """The switch and bank of the description, as pacro size gives them to the layout."""
    found = json.loads(path.read_text())["cells"]
    switch = {device["name"]: device for device in found["ramp12_tswitch"]["devices"]}["MS1"]
    caps = [device for device in found["ramp12"]["devices"] if device["kind"] == "cmim"]
    return dict(switch_width=switch["w"], switch_fingers=switch["ng"], side=caps[0]["w"], units=len(caps))


def drawn(path=RAMP12, **changes):
    layout = new_layout()
    named = []
    cell = ramp.draw(layout, path, "ramp12", **dict(sizes(), **changes), rings=named)
    return layout, cell, named


@pytest.fixture(scope="module")
def whole():
    return drawn()


def boxes(cell, layer):
    dbu = cell.layout().dbu
    return [polygon.bbox().to_dtype(dbu) for polygon in region(cell, layer).each()]


def child(layout, name):
    return layout.cell(name)


def test_every_port_is_labelled_on_metal_in_the_top_cell(whole):
    _, cell, _ = whole
    assert labels(cell) == PORTS


def test_every_unit_of_the_description_is_drawn_at_its_side(whole):
    layout, cell, _ = whole
    wanted = sizes()
    source_caps = boxes(child(layout, "ramp12_source"), MIM)
    found = [each for each in boxes(cell, MIM) if each not in source_caps]
    assert len(found) == wanted["units"] >= 2
    for each in found:
        assert each.width() == pytest.approx(wanted["side"]) and each.height() == pytest.approx(wanted["side"])


def test_the_bank_lies_over_the_devices_and_clears_the_reset_block(whole):
    layout, cell, _ = whole
    source_box = child(layout, "ramp12_source").dbbox()
    reset = [instance for instance in cell.each_inst() if instance.cell.name == "ramp12_reset"][0]
    reset_box = reset.dbbox()
    source_caps = boxes(child(layout, "ramp12_source"), MIM)
    bank = [each for each in boxes(cell, MIM) if each not in source_caps]
    assert any(each.overlaps(source_box) for each in bank)
    assert not any(each.overlaps(reset_box) for each in bank)
    for each in bank:
        assert not any(each.enlarged(RULES["MIM.b"], RULES["MIM.b"]).overlaps(cap) for cap in source_caps)

    # the block is not much larger than the bank's slots
    pitch = sizes()["side"] + ramp.UNIT_GAP
    assert cell.dbbox().area() < 1.3 * len(bank) * pitch ** 2


def test_the_reset_block_sits_away_from_the_amplifier(whole):
    layout, cell, named = whole
    by_name = {}
    for each in named:
        by_name.setdefault(each["name"], []).append(db.DBox(*each["outer"]))
    reset_ring = by_name["reset"][0]
    for name in ("pair", "mirror", "shifters"):
        amplifier = by_name[name][0]
        gap = max(reset_ring.left - amplifier.right, amplifier.left - reset_ring.right,
                  reset_ring.bottom - amplifier.top, amplifier.bottom - reset_ring.top)
        assert gap > 20.0, name


def test_the_reset_ring_holds_the_switch_and_every_follower_gate(whole):
    layout, _, named = whole
    reset = child(layout, "ramp12_reset")
    ring = [db.DBox(*each["outer"]) for each in named if each["name"] == "reset"][0]
    # ring boxes are in the top cell, where the block is moved by its instance
    instance = [each for each in layout.top_cell().each_inst() if each.cell.name == "ramp12_reset"][0]
    gates = [gate.transformed(instance.dcplx_trans) for gate in
             (polygon.bbox().to_dtype(layout.dbu) for polygon in (region(reset, GATPOLY) & region(reset, ACTIV)).each())]
    follower = [device for device in description.load(RAMP12, "ramp12").devices if device.kind != "cmim"]
    switch_fingers = 2 * sizes()["switch_fingers"]
    assert len(gates) >= len(follower) + switch_fingers
    assert all(ring.contains(gate.p1) and ring.contains(gate.p2) for gate in gates)


def test_the_follower_pair_has_a_well_of_its_own(whole):
    layout, _, _ = whole
    reset = child(layout, "ramp12_reset")
    wells = region(reset, NWELL)
    gates = region(reset, GATPOLY) & region(reset, ACTIV)
    found = [well for well in wells.each() if not (db.Region(well) & gates).is_empty()]
    assert len(found) == 2
    counts = sorted((db.Region(well) & gates).count() for well in found)
    # the pair's two gates, and the tail, enable and inverter PMOS
    assert counts == [2, 3]


def test_every_named_ring_is_closed(whole):
    _, cell, named = whole
    names = [each["name"] for each in named]
    assert {"reset", "switch", "follower_pair", "array"} <= set(names)
    assert len(names) == len(set(names))
    assert ring_check.open_rings(cell, [(each["name"], each["outer"], each["width"]) for each in named]) == []


# the plan of the bank

SOURCE = db.DBox(-1.2, -1.2, 120.0, 380.0)
PLATE = db.DBox(0.0, -1.0, 113.5, 54.5)


@pytest.mark.parametrize("count", [1, 2, 17, 30])
def test_the_plan_places_every_unit_once_clear_of_the_source_plates(count):
    plan = ramp.bank_plan(count, 74.8, SOURCE, [PLATE])
    assert len(plan.units) == len(set(plan.units)) == count
    assert plan.reset not in plan.units
    column, row = plan.reset
    assert row == 0 and column * plan.pitch - RULES["MIM.c"] > SOURCE.right
    for column, row in plan.units:
        unit = db.DBox(column * plan.pitch, row * plan.pitch, column * plan.pitch + 74.8, row * plan.pitch + 74.8)
        assert not unit.enlarged(RULES["MIM.c"] + ramp.KEEP_OUT, RULES["MIM.c"] + ramp.KEEP_OUT).overlaps(PLATE)


def test_the_plan_takes_the_smallest_box():
    chosen = ramp.bank_plan(17, 74.8, SOURCE, [PLATE])
    area = lambda plan: ramp.extent(plan, SOURCE)[0] * ramp.extent(plan, SOURCE)[1]
    others = [ramp.plan_for(columns, 17, 74.8, SOURCE, [PLATE]) for columns in range(1, 21)]
    others = [plan for plan in others if plan is not None]
    assert len(others) > 3
    assert all(area(chosen) <= area(plan) + 1e-6 for plan in others)
    assert any(area(chosen) < area(plan) - 1.0 for plan in others)


def test_a_source_wider_than_every_plan_moves_the_reset_slot_out():
    wide = db.DBox(-1.2, -1.2, 400.0, 100.0)
    plan = ramp.bank_plan(3, 74.8, wide, [])
    assert plan.reset[0] * plan.pitch - RULES["MIM.c"] > wide.right


@pytest.mark.parametrize("count", [0, -1, 2.0, True])
def test_a_bank_of_no_whole_count_is_refused(count):
    with pytest.raises(LayoutError):
        ramp.bank_plan(count, 74.8, SOURCE, [PLATE])


# what the drawing refuses

def test_units_too_small_for_the_reset_block_are_refused(tmp_path):
    changed = json.loads(RAMP12.read_text())
    for device in changed["cells"]["ramp12"]["devices"]:
        if device["kind"] == "cmim":
            device["w"] = device["l"] = 20.0
    path = tmp_path / "cells.json"
    path.write_text(json.dumps(changed))
    with pytest.raises(LayoutError, match="does not fit in a slot"):
        drawn(path, side=20.0)


def test_a_sizing_that_differs_from_the_description_is_refused():
    with pytest.raises(LayoutError, match="bank units"):
        drawn(units=sizes()["units"] + 1)


def test_a_bank_unit_off_the_ramp_is_refused(tmp_path):
    changed = json.loads(RAMP12.read_text())
    unit = [device for device in changed["cells"]["ramp12"]["devices"] if device["kind"] == "cmim"][0]
    unit["pins"]["plus"] = "mid"
    path = tmp_path / "cells.json"
    path.write_text(json.dumps(changed))
    with pytest.raises(LayoutError, match="not between the ramp and vss"):
        drawn(path)


def test_a_missing_or_garbled_description_fails(tmp_path):
    with pytest.raises(LayoutError):
        drawn(tmp_path / "none.json")
    path = tmp_path / "cells.json"
    path.write_text('{"cells": {"ramp12": ')
    with pytest.raises(LayoutError):
        drawn(path)
