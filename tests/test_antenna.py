import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from drawn_cells import drawn
from pacro import antenna
from pacro.antenna import AntennaError, Result, check, read_folder, read_report
from pacro.kit import KitError
from pacro.layout import tswitch
from pacro.layout.draw import box, new_layout
from pacro.layout.layers import ACTIV, CONT, GATPOLY, METAL1

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "antenna"
FAKE = CASES / "fake_run_drc.py"


def run_antenna(*arguments):
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT),
                                                                          os.environ.get("PYTHONPATH")])))
    return subprocess.run([sys.executable, "-m", "pacro", "antenna", *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=600)


def tswitch_gds(folder):
    layout, cell = drawn(tswitch)
    path = folder / f"{cell.name}.gds"
    layout.write(str(path))
    return path


def long_gate_wire(folder, name="antenna_case"):
    """One gate whose poly runs out to a 20 x 10 um Metal1 plate, far above the Metal1 ratio of 200."""
    layout = new_layout()
    cell = layout.create_cell(name)
    box(cell, ACTIV, 0, 0, 1.0, 0.5)
    box(cell, GATPOLY, 0.4, -0.3, 0.53, 1.5)
    box(cell, CONT, 0.38, 1.1, 0.54, 1.26)
    box(cell, METAL1, -10, 1.0, 10, 11)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


# reader

def test_clean_report_passes():
    counts = read_report(CASES / "clean.lyrdb", "ramp12_tswitch")
    assert counts == {}
    result = Result("ramp12_tswitch", counts, 1.0)
    assert result.passed
    assert result.line() == "ramp12_tswitch  antenna  0 violations in 1.0 s  pass"


def test_one_item_fails():
    counts = read_report(CASES / "one_item.lyrdb", "ramp12_tswitch")
    assert counts == {"Ant.b_Metal1": 1}
    result = Result("ramp12_tswitch", counts, 1.0, exit_code=1)
    assert not result.passed
    assert result.line() == "ramp12_tswitch  antenna  1 violation in 1.0 s: Ant.b_Metal1 1  FAIL"


def test_items_fail_even_when_the_kit_exits_with_zero():
    result = Result("ramp12_tswitch", read_report(CASES / "one_item.lyrdb"), 1.0, exit_code=0)
    assert not result.passed
    assert "although the kit's script exited with 0  FAIL" in result.line()


@pytest.mark.parametrize("name", ["two_rules_ab.lyrdb", "two_rules_ba.lyrdb"])
def test_two_rules_in_either_order(name):
    counts = read_report(CASES / name, "ramp12_tswitch")
    assert counts == {"Ant.a": 2, "Ant.b_Metal1": 1}
    line = Result("ramp12_tswitch", counts, 1.0, exit_code=1).line()
    assert line == "ramp12_tswitch  antenna  3 violations in 1.0 s: Ant.a 2, Ant.b_Metal1 1  FAIL"


@pytest.mark.parametrize("name, message", [
    ("not_xml.lyrdb", "not XML"),
    ("truncated.lyrdb", "not XML"),
    ("other_root.lyrdb", "not <report-database>"),
    ("no_items.lyrdb", "0 <items> sections"),
    ("no_rules.lyrdb", "declares no rule"),
    ("item_without_rule.lyrdb", "item 1 names no rule"),
    ("undeclared_rule.lyrdb", "rule Ant.z, which the report does not declare"),
    ("other_cell.lyrdb", "report of top cell ramp12_cunit, not ramp12_tswitch"),
    ("missing.lyrdb", "no such report database"),
])
def test_garbled_or_missing_report_fails(name, message):
    with pytest.raises(AntennaError, match=message):
        read_report(CASES / name, "ramp12_tswitch")


def test_folders_add_up_and_an_empty_folder_fails(tmp_path):
    with pytest.raises(AntennaError, match="no report database"):
        read_folder(tmp_path)
    for name in ("one_item.lyrdb", "two_rules_ab.lyrdb"):
        (tmp_path / name).write_bytes((CASES / name).read_bytes())
    assert read_folder(tmp_path, "ramp12_tswitch") == {"Ant.a": 2, "Ant.b_Metal1": 2}

    (tmp_path / "garbled.lyrdb").write_bytes((CASES / "not_xml.lyrdb").read_bytes())
    with pytest.raises(AntennaError, match="not XML"):
        read_folder(tmp_path)


# runs with a stand-in for the kit's script

@pytest.mark.parametrize("report, code, passed, message", [
    ("clean.lyrdb", "0", True, None),
    ("clean.lyrdb", "1", False, "exited with 1 and its report holds 0 violations"),
    ("one_item.lyrdb", "2", False, "exited with 2 and its report holds 1 violation"),
    ("", "0", False, "no report database"),
    ("not_xml.lyrdb", "0", False, "not XML"),
])
def test_exit_code_and_report_must_both_be_clean(tmp_path, monkeypatch, report, code, passed, message):
    monkeypatch.setenv("FAKE_REPORT", str(CASES / report) if report else "")
    monkeypatch.setenv("FAKE_EXIT", code)
    gds = tswitch_gds(tmp_path)
    if message is None:
        assert check(gds, tmp_path / "antenna", runner=FAKE).passed == passed
    else:
        with pytest.raises(AntennaError, match=message):
            check(gds, tmp_path / "antenna", runner=FAKE)


def test_items_with_exit_zero_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_REPORT", str(CASES / "one_item.lyrdb"))
    monkeypatch.setenv("FAKE_EXIT", "0")
    result = check(tswitch_gds(tmp_path), tmp_path / "antenna", runner=FAKE)
    assert result.counts == {"Ant.b_Metal1": 1}
    assert not result.passed


def test_stale_report_is_not_read(tmp_path, monkeypatch):
    stale = tmp_path / "antenna" / "ramp12_tswitch"
    stale.mkdir(parents=True)
    (stale / "old.lyrdb").write_bytes((CASES / "one_item.lyrdb").read_bytes())
    monkeypatch.setenv("FAKE_REPORT", str(CASES / "clean.lyrdb"))
    monkeypatch.setenv("FAKE_EXIT", "0")
    assert check(tswitch_gds(tmp_path), tmp_path / "antenna", runner=FAKE).passed
    assert not (stale / "old.lyrdb").exists()


def test_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_REPORT", str(CASES / "clean.lyrdb"))
    monkeypatch.setenv("FAKE_SLEEP", "60")
    started = time.monotonic()
    with pytest.raises(AntennaError, match="ran past 1 s and was stopped"):
        check(tswitch_gds(tmp_path), tmp_path / "antenna", limit=1, runner=FAKE)
    assert time.monotonic() - started < 30


def test_wrong_kit_fails(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        check(tswitch_gds(tmp_path), tmp_path / "antenna", kit="nokit")


def test_top_cell_named_unlike_the_file_fails(tmp_path):
    gds = tswitch_gds(tmp_path)
    renamed = gds.rename(tmp_path / "ramp12_cunit.gds")
    with pytest.raises(AntennaError, match="top cell is ramp12_tswitch, not ramp12_cunit"):
        check(renamed, tmp_path / "antenna", runner=FAKE)


def test_command_fails_two_files_of_one_cell_and_a_crash(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_REPORT", str(CASES / "clean.lyrdb"))
    monkeypatch.setenv("FAKE_EXIT", "0")
    monkeypatch.setattr(antenna, "script", lambda kit: FAKE)
    first = tswitch_gds(tmp_path)
    (tmp_path / "copy").mkdir()
    second = tswitch_gds(tmp_path / "copy")
    run_root = tmp_path / "antenna"

    assert antenna.main([str(first), "--run-root", str(run_root)]) == 0
    assert antenna.main([str(first), str(second), "--run-root", str(run_root)]) == 1
    assert "a second file of cell ramp12_tswitch" in capsys.readouterr().err

    def crash(folder, cell=None):
        raise ValueError("broken")

    monkeypatch.setattr(antenna, "read_folder", crash)
    assert antenna.main([str(first), "--run-root", str(run_root)]) == 1
    assert "check crashed: ValueError: broken" in capsys.readouterr().err


# the command with the kit's own deck

def test_command_fails_a_missing_gds(tmp_path):
    result = run_antenna(tmp_path / "ramp12_tswitch.gds", "--run-root", tmp_path / "antenna")
    assert result.returncode != 0
    assert "ramp12_tswitch.gds: no such file" in result.stderr
    assert result.stdout == ""


def test_kit_deck_passes_the_tswitch(tmp_path):
    run_root = tmp_path / "antenna"
    result = run_antenna(tswitch_gds(tmp_path), "--run-root", run_root)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("ramp12_tswitch  antenna  0 violations in ")
    assert result.stdout.rstrip().endswith("  pass")
    assert len(list((run_root / "ramp12_tswitch").glob("*.lyrdb"))) == 1


def test_kit_deck_fails_a_gate_on_a_metal1_plate(tmp_path):
    result = run_antenna(long_gate_wire(tmp_path), "--run-root", tmp_path / "antenna")
    assert result.returncode == 1
    assert result.stdout.startswith("antenna_case  antenna  7 violations in ")
    assert "Ant.b_Metal1 1, Ant.b_Metal2 1" in result.stdout
    assert result.stdout.rstrip().endswith("  FAIL")
