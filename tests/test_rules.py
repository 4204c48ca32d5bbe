import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from drawn_cells import drawn
from pacro import rules
from pacro.layout import tswitch
from pacro.layout.draw import box, new_layout, region
from pacro.layout.layers import (ACTIV, METAL1, METAL2, METAL4, METAL5, NSD_BLOCK, NWELL, PSD, PWELL_BLOCK,
                                 TOPMETAL2)
from pacro.rules import WIDE_RULES, latchup, wide_spacing

ROOT = Path(__file__).resolve().parents[1]
RULE = {rule.name: rule for rule in WIDE_RULES}


def new_cell(name="rules_case"):
    layout = new_layout()
    return layout, layout.create_cell(name)


def tie(cell, x1, y1, x2, y2):
    box(cell, ACTIV, x1, y1, x2, y2)
    box(cell, PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)


# LU.b

@pytest.mark.parametrize("reach, passed", [(19.99, True), (20.01, False)])
def test_latchup_far_end_of_a_strip(reach, passed):
    layout, cell = new_cell()
    tie(cell, -1, 0, 0, 1)
    box(cell, ACTIV, 5, 0, reach, 1)
    result = latchup(cell)
    assert result.passed == passed
    assert result.figure == pytest.approx(reach, abs=0.005)
    assert result.point[0] == pytest.approx(reach, abs=0.005)


@pytest.mark.parametrize("rise, passed", [(15.985, True), (16.015, False)])
def test_latchup_far_corner_on_a_slant(rise, passed):
    layout, cell = new_cell()
    tie(cell, 0, 0, 1, 1)
    box(cell, ACTIV, 2, 2, 13, 1 + rise)
    result = latchup(cell)

    # the far corner (13, 1 + rise) is nearest to the tie corner (1, 1): hypot(12, 15.985) = 19.987,
    # hypot(12, 16.015) = 20.012
    assert result.figure == pytest.approx(math.hypot(12, rise), abs=0.005)
    assert result.passed == passed


@pytest.mark.parametrize("gap, passed", [(39.98, True), (40.02, False)])
def test_latchup_farthest_point_inside_the_activ(gap, passed):
    layout, cell = new_cell()
    tie(cell, -1, 0, 0, 1)
    tie(cell, gap, 0, gap + 1, 1)
    box(cell, ACTIV, 0.5, 0, gap - 0.5, 1)
    result = latchup(cell)

    # the N+ is farthest from both bars half way between them, 19.99 or 20.01 um
    assert result.figure == pytest.approx(gap / 2, abs=0.005)
    assert result.point[0] == pytest.approx(gap / 2, abs=0.01)
    assert result.passed == passed


def test_latchup_at_the_limit_is_undecided_and_fails():
    layout, cell = new_cell()
    tie(cell, -1, 0, 0, 1)
    box(cell, ACTIV, 5, 0, 20, 1)
    result = latchup(cell)
    assert result.figure == pytest.approx(20, abs=0.005)
    assert not result.passed
    assert "undecided" in result.note


@pytest.mark.parametrize("left, right", [(10, 15), (15, 10)])
def test_latchup_takes_the_farther_of_two_strips(left, right):
    layout, cell = new_cell()
    tie(cell, -0.5, 0, 0.5, 1)
    box(cell, ACTIV, -left, 0, -2, 1)
    box(cell, ACTIV, 2, 0, right, 1)
    result = latchup(cell)
    assert result.figure == pytest.approx(14.5, abs=0.005)
    assert result.point[0] == pytest.approx(-15 if left == 15 else 15, abs=0.005)
    assert result.passed


def test_latchup_without_a_tie_fails():
    layout, cell = new_cell()
    box(cell, ACTIV, 0, 0, 1, 1)
    result = latchup(cell)
    assert not result.passed
    assert result.figure is None
    assert "no substrate tie" in result.note


def test_latchup_without_nplus_passes_and_says_so():
    layout, cell = new_cell()
    tie(cell, 0, 0, 1, 1)
    result = latchup(cell)
    assert result.passed
    assert result.figure is None
    assert result.note == "no N+ Activ outside NWell"


def test_latchup_layers_follow_the_kit():
    layout, cell = new_cell()
    tie(cell, -1, 0, 0, 1)
    box(cell, ACTIV, 2, 0, 10, 1)

    # far Activ under NWell, nSD block or PWell block is not counted as N+, and pSD Activ in NWell
    # is no tie
    for layer, x in ((NWELL, 40), (NSD_BLOCK, 60), (PWELL_BLOCK, 80)):
        box(cell, ACTIV, x, 0, x + 1, 1)
        box(cell, layer, x - 0.5, -0.5, x + 1.5, 1.5)
    tie(cell, 40, 3, 41, 4)
    result = latchup(cell)
    assert result.figure == pytest.approx(10, abs=0.005)

    # pSD over the far end makes that part a tie, not N+
    layout, cell = new_cell()
    tie(cell, -1, 0, 0, 1)
    box(cell, ACTIV, 2, 0, 30, 1)
    box(cell, PSD, 15, -0.5, 31, 1.5)
    assert latchup(cell).figure == pytest.approx(7.5, abs=0.005)


def test_latchup_of_the_tswitch_matches_the_hand_value():
    layout, cell = drawn(tswitch)

    # the default T-switch (2.5 um fingers, 0.13 um long, two per device) draws the row Activ at
    # x 0.605..2.945, y 1.02..3.52 and the 0.36 um ptap ring from 0.03..3.52 x 0.03..4.52, so the
    # ring opening is 0.39..3.16 x 0.39..4.16 and the ring's Activ is the only tie
    activ = sorted(region(cell, ACTIV).each(), key=lambda polygon: polygon.holes())
    assert [polygon.holes() for polygon in activ] == [0, 1]
    row, ring = (polygon.bbox().to_dtype(layout.dbu) for polygon in activ)
    assert (row.left, row.bottom, row.right, row.top) == pytest.approx((0.605, 1.02, 2.945, 3.52))
    assert (ring.left, ring.bottom, ring.right, ring.top) == pytest.approx((0.03, 0.03, 3.52, 4.52))

    # inside the opening the nearest tie is the nearest of its four sides. Across, the opening is
    # 3.16 - 0.39 = 2.77 um wide and its centre line x = 1.775 crosses the row, so no point is more
    # than 2.77 / 2 = 1.385 um from the left or right side. Up the opening, 4.16 - 0.39 = 3.77 um,
    # the centre y = 2.275 lies inside the row too, giving up to 1.885 um. The farthest point is
    # limited by the nearer pair of sides: 1.385 um, on x = 1.775 for y from 1.775 to 2.775.
    hand = min((3.16 - 0.39) / 2, (4.16 - 0.39) / 2)
    result = latchup(cell)
    assert result.figure == pytest.approx(hand, abs=0.01)
    assert result.point[0] == pytest.approx(1.775, abs=0.01)
    assert 1.775 - 0.01 <= result.point[1] <= 2.775 + 0.01
    assert result.passed


# wide-line spacing

def pair(cell, layer, width, space, run, other=0.2, other_run=None):
    """A line width wide and run long with a line other wide beside it, space above it."""
    box(cell, layer, 0, 0, run, width)
    box(cell, layer, 0, width + space, run if other_run is None else other_run, width + space + other)


@pytest.mark.parametrize("width, space, failed", [(0.31, 0.215, True), (0.31, 0.22, False), (0.30, 0.215, False)])
def test_metal1_wide_space(width, space, failed):
    layout, cell = new_cell()
    pair(cell, METAL1, width, space, 1.01)
    found = wide_spacing(cell, RULE["M1.e"])
    assert bool(found) == failed
    if failed:
        assert found[0].layer == "Metal1"
        assert found[0].space == pytest.approx(space)
        assert found[0].y == pytest.approx(width + space / 2)


def test_metal1_wide_space_holds_over_any_run():
    layout, cell = new_cell()
    pair(cell, METAL1, 0.31, 0.215, 1.01, other_run=0.5)
    found = wide_spacing(cell, RULE["M1.e"])
    assert [violation.space for violation in found] == pytest.approx([0.215])


@pytest.mark.parametrize("layer, name", [(METAL2, "M2.e"), (METAL4, "M4.e")])
@pytest.mark.parametrize("width, space, run, failed", [
    (0.40, 0.235, 1.01, True),
    (0.40, 0.24, 1.01, False),
    (0.39, 0.235, 1.01, False),
    (0.40, 0.235, 0.99, False),
    (0.40, 0.235, 1.00, False),
])
def test_metaln_wide_space(layer, name, width, space, run, failed):
    layout, cell = new_cell()
    pair(cell, layer, width, space, run, other=0.3)
    found = wide_spacing(cell, RULE[name])
    assert bool(found) == failed
    if failed:
        assert found[0].layer == f"Metal{name[1]}"
        assert found[0].space == pytest.approx(space)


@pytest.mark.parametrize("layer, name", [(METAL2, "M2.f"), (METAL5, "M5.f")])
@pytest.mark.parametrize("width, run, failed", [(10.01, 10.01, True), (9.99, 10.01, False), (10.01, 9.99, False)])
def test_metaln_very_wide_space(layer, name, width, run, failed):
    layout, cell = new_cell()
    box(cell, layer, 0, 0, 10.01, width)
    box(cell, layer, 0, width + 0.5, run, width + 0.8)
    found = wide_spacing(cell, RULE[name])
    assert bool(found) == failed
    if failed:
        assert found[0].space == pytest.approx(0.5)
    assert not wide_spacing(cell, RULE[name.replace(".f", ".e")])


@pytest.mark.parametrize("run, failed", [(49.9, False), (50.1, True)])
def test_topmetal2_wide_space(run, failed):
    layout, cell = new_cell()
    pair(cell, TOPMETAL2, 5.1, 4.99, run, other=5.1)
    found = wide_spacing(cell, RULE["TM2.bR"])
    assert bool(found) == failed
    if failed:
        assert len(found) == 1
        assert (found[0].layer, found[0].space) == ("TopMetal2", pytest.approx(4.99))


def test_two_wide_lines_facing_each_other_are_reported_once():
    layout, cell = new_cell()
    pair(cell, METAL1, 0.31, 0.215, 1.01, other=0.31)
    found = wide_spacing(cell, RULE["M1.e"])
    assert len(found) == 1
    assert found[0].space == pytest.approx(0.215)


def test_a_lone_line_with_a_narrow_neck_is_clean():
    layout, cell = new_cell()
    box(cell, METAL1, 0, 0, 2, 0.5)
    box(cell, METAL1, 2, 0.15, 4, 0.35)
    assert not wide_spacing(cell, RULE["M1.e"])


@pytest.mark.parametrize("below, above", [(0.21, 0.215), (0.215, 0.21)])
def test_least_space_comes_first(below, above):
    layout, cell = new_cell()
    box(cell, METAL1, 0, 0, 1.01, 0.31)
    box(cell, METAL1, 0, 0.31 + above, 1.01, 0.51 + above)
    box(cell, METAL1, 0, -below - 0.2, 1.01, -below)
    found = wide_spacing(cell, RULE["M1.e"])
    assert [violation.space for violation in found] == pytest.approx([0.21, 0.215])
    lines, passed = rules.report(cell)
    assert not passed
    assert "2 spaces under 0.22 um beside Metal1 wider than 0.3 um, least 0.210 um" in "\n".join(lines)


# command

def run_rules(*paths):
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT),
                                                                          os.environ.get("PYTHONPATH")])))
    return subprocess.run([sys.executable, "-m", "pacro", "rules", *map(str, paths)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def written(tmp_path, name, draw):
    layout, cell = new_cell(name)
    draw(cell)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def test_command_passes_a_clean_cell_and_fails_a_violation(tmp_path):
    clean = tmp_path / "tswitch.gds"
    layout, cell = drawn(tswitch)
    layout.write(str(clean))
    result = run_rules(clean)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1 + len(WIDE_RULES)
    assert lines[0].startswith("ramp12_tswitch  LU.b  farthest N+ 1.38")

    tight = written(tmp_path, "tight", lambda cell: pair(cell, METAL1, 0.31, 0.215, 1.01))
    result = run_rules(clean, tight)
    assert result.returncode == 1
    assert "tight  M1.e  1 space under 0.22 um" in result.stdout
    assert "M1.e Metal1 0.215 um at (0.505, 0.417)" in result.stdout


def test_command_fails_a_missing_or_garbled_file(tmp_path):
    clean = written(tmp_path, "clean", lambda cell: tie(cell, 0, 0, 1, 1))
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("this is no layout\n")
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(clean.read_bytes()[:40])
    for path, message in ((tmp_path / "missing.gds", "no such file"), (garbled, "not a GDS file"),
                          (truncated, "unreadable GDS")):
        result = run_rules(clean, path)
        assert result.returncode != 0
        assert message in result.stderr
        assert "clean  LU.b" in result.stdout


def test_command_fails_without_a_single_top_cell(tmp_path):
    layout = new_layout()
    for name in ("first", "second"):
        tie(layout.create_cell(name), 0, 0, 1, 1)
    path = tmp_path / "two.gds"
    layout.write(str(path))
    result = run_rules(path)
    assert result.returncode != 0
    assert "needs exactly one top cell, found 2" in result.stderr


def test_command_fails_when_a_check_crashes(tmp_path, monkeypatch, capsys):
    path = written(tmp_path, "clean", lambda cell: tie(cell, 0, 0, 1, 1))

    def crash(cell):
        raise ValueError("broken")

    monkeypatch.setattr(rules, "latchup", crash)
    assert rules.main([str(path)]) == 1
    assert "check crashed: ValueError: broken" in capsys.readouterr().err


def test_command_fails_a_cell_without_a_tie(tmp_path):
    path = written(tmp_path, "untied", lambda cell: box(cell, ACTIV, 0, 0, 1, 1))
    result = run_rules(path)
    assert result.returncode == 1
    assert "untied  LU.b  N+ Activ outside NWell but no substrate tie  FAIL" in result.stdout
