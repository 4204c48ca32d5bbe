import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from pacro import rings as ring_check
from pacro.layout import cunit, source, tswitch
from pacro.layout.draw import new_layout
from pacro.layout.layers import ACTIV
from pacro.rules import RuleError

RAMP12 = Path(__file__).parent / "cases" / "layout" / "ramp12_cells.json"


def switch():
    layout = new_layout()
    named = []
    cell = tswitch.draw(layout, rings=named)
    return layout, cell, [(each["name"], each["outer"], each["width"]) for each in named]


def bare_left_side(cell, outer, width):
    """Cut the ring's Activ out of a 1 um piece of its left side."""
    layout = cell.layout()
    layer = layout.layer(*ACTIV)
    x1, y1, _, y2 = outer
    middle = (y1 + y2) / 2
    cut = db.Region(db.DBox(x1 - 0.01, middle - 0.5, x1 + width + 0.01, middle + 0.5).to_itype(layout.dbu))
    kept = db.Region(cell.shapes(layer)) - cut
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(kept)


def write(tmp_path, layout, cell, named):
    gds = tmp_path / f"{cell.name}.gds"
    layout.write(str(gds))
    entries = [dict(name=name, outer=list(outer), width=width) for name, outer, width in named]
    (tmp_path / f"{cell.name}.rings.json").write_text(json.dumps({"cell": cell.name, "rings": entries}))
    return gds


def run(*paths):
    return subprocess.run([sys.executable, "-m", "pacro", "rings", *map(str, paths)], capture_output=True,
                          text=True)


# the drawings name their rings

def test_switch_names_its_ring_closed():
    _, cell, named = switch()
    assert [name for name, _, _ in named] == ["switch"]
    assert ring_check.open_rings(cell, named) == []


def test_unit_names_its_ring_closed():
    layout = new_layout()
    named = []
    cell = cunit.draw(layout, rings=named)
    assert [each["name"] for each in named] == ["unit"]
    assert ring_check.open_rings(cell, [(each["name"], each["outer"], each["width"]) for each in named]) == []


def test_source_names_the_ring_of_every_group_closed():
    layout = new_layout()
    named = []
    cell = source.draw_from(layout, RAMP12, "ramp12_source", rings=named)
    names = [each["name"] for each in named]
    assert names[0] == "array" and len(names) == len(set(names)) >= 5
    assert ring_check.open_rings(cell, [(each["name"], each["outer"], each["width"]) for each in named]) == []


# a ring with a gap

def test_a_gap_in_the_ring_is_found_with_its_area():
    _, cell, named = switch()
    name, outer, width = named[0]
    bare_left_side(cell, outer, width)
    found = ring_check.open_rings(cell, named)
    assert [each[0] for each in found] == ["switch"]
    assert found[0][1] == pytest.approx(width * 1.0, rel=0.05)


def frames(gap_in):
    """Two 10 um Activ frames 0.5 um wide, side by side, with a 1 um gap cut in the one named."""
    layout = new_layout()
    cell = layout.create_cell("frames")
    layer = layout.layer(*ACTIV)
    named = []
    for name, x in (("left", 0.0), ("right", 20.0)):
        frame = db.Region(db.DBox(x, 0, x + 10, 10).to_itype(layout.dbu)) - db.Region(
            db.DBox(x + 0.5, 0.5, x + 9.5, 9.5).to_itype(layout.dbu))
        if name == gap_in:
            frame -= db.Region(db.DBox(x - 0.1, 4.5, x + 0.6, 5.5).to_itype(layout.dbu))
        cell.shapes(layer).insert(frame)
        named.append((name, [x, 0, x + 10, 10], 0.5))
    return layout, cell, named


@pytest.mark.parametrize("gap_in", ["left", "right"])
def test_of_two_rings_only_the_open_one_is_named_in_either_order(gap_in):
    layout, cell, named = frames(gap_in)
    for order in (named, named[::-1]):
        found = ring_check.open_rings(cell, order)
        assert [each[0] for each in found] == [gap_in]
        assert found[0][1] == pytest.approx(0.5, rel=1e-6)


def test_a_ring_declared_where_no_ring_is_drawn_is_open():
    _, cell, named = switch()
    name, (x1, y1, x2, y2), width = named[0]
    far = [(name, [x1 + 50, y1, x2 + 50, y2], width)]
    assert [each[0] for each in ring_check.open_rings(cell, far)] == ["switch"]


# the declarations beside a GDS

@pytest.mark.parametrize("text, complaint", [
    ("{", "not JSON"),
    ('{"cell": "other", "rings": [{"name": "switch", "outer": [0, 0, 4, 4], "width": 0.36}]}', "needs the cell"),
    ('{"cell": "ramp12_tswitch", "rings": []}', "names no guard ring"),
    ('{"cell": "ramp12_tswitch", "rings": [{"name": "switch", "outer": [0, 0, 4], "width": 0.36}]}', "no room"),
    ('{"cell": "ramp12_tswitch", "rings": [{"name": "switch", "outer": [0, 0, 0.7, 4], "width": 0.36}]}',
     "no room"),
    ('{"cell": "ramp12_tswitch", "rings": [{"name": "switch", "outer": [0, 0, 4, 4]}]}', "needs a name"),
    ('{"cell": "ramp12_tswitch", "rings": [{"name": "switch", "outer": [0, 0, 4, "x"], "width": 0.36}]}',
     "needs a name"),
])
def test_garbled_declarations_fail(tmp_path, text, complaint):
    path = tmp_path / "ramp12_tswitch.rings.json"
    path.write_text(text)
    with pytest.raises(RuleError, match=complaint):
        ring_check.declarations(path, "ramp12_tswitch")


def test_missing_declarations_fail(tmp_path):
    with pytest.raises(RuleError, match="no such file"):
        ring_check.declarations(tmp_path / "ramp12_tswitch.rings.json", "ramp12_tswitch")


# the command

def test_command_passes_a_closed_ring_and_fails_a_gap(tmp_path):
    layout, cell, named = switch()
    gds = write(tmp_path, layout, cell, named)
    passed = run(gds)
    assert passed.returncode == 0 and "ring switch  closed" in passed.stdout

    name, outer, width = named[0]
    bare_left_side(cell, outer, width)
    gds = write(tmp_path, layout, cell, named)
    failed = run(gds)
    assert failed.returncode == 1 and "ring switch  not closed" in failed.stdout


def test_command_fails_without_declarations_or_on_a_garbled_gds(tmp_path):
    layout, cell, _ = switch()
    gds = tmp_path / "ramp12_tswitch.gds"
    layout.write(str(gds))
    missing = run(gds)
    assert missing.returncode == 1 and "no guard ring is named" in missing.stderr

    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert run(garbled).returncode == 1
    assert run(tmp_path / "absent.gds").returncode == 1
