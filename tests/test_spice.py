import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from pacro import kit, spice
from pacro.spice import Run, SimulationError

ROOT = Path("build/runs/tests")
CASES = Path(__file__).parent / "cases" / "spice"


def deck(name, **fill):
    text = (CASES / f"{name}.cir").read_text()
    for key, value in fill.items():
        text = text.replace(key, value)
    return text


def log_of(name):
    return str(ROOT / name / "deck.log")


def run(name, case, **options):
    return spice.run_all([Run(name, deck(case), **options)], root=ROOT)[0]


@pytest.fixture(scope="module")
def divider():
    return run("spice_divider", "divider", raws=("divider.raw",), measures=("vmid", "vout_tau"))


# good deck
def test_divider_measures(divider):
    assert divider.folder == ROOT / "spice_divider"
    assert divider.log == ROOT / "spice_divider" / "deck.log"
    assert divider.measures["vmid"] == pytest.approx(1.2 * 1 / (3 + 1), rel=1e-6)
    assert divider.measures["vout_tau"] == pytest.approx(1 - math.exp(-1), rel=1e-3)


def test_divider_vectors(divider):
    vectors = divider.plots["divider.raw"]
    assert {"time", "v(in)", "v(mid)", "v(out)"} <= set(vectors)
    time = vectors["time"]
    assert time[0] == 0 and time[-1] == pytest.approx(5e-6)
    assert np.all(np.diff(time) > 0)
    assert np.allclose(vectors["v(mid)"], 0.3, rtol=1e-6)
    assert np.interp(2e-6, time, vectors["v(out)"]) == pytest.approx(1 - math.exp(-2), rel=1e-3)


# failing decks
@pytest.mark.parametrize("name, case, options, message", [
    ("spice_nosub", "nosub", {}, "unknown subckt"),
    ("spice_diverge", "diverge", {}, "ngspice reported a failure"),
    ("spice_nocross", "nocross", {"measures": ("x",)}, r"measure\s+x\s+when.*out of interval"),
    ("spice_unprinted", "divider", {"measures": ("vmid", "vgone")}, "measure vgone is missing"),
    ("spice_garbled", "garbled", {"measures": ("vout",)}, "vout = 'abc' is not a number"),
    ("spice_noraw", "divider", {"raws": ("absent.raw",)}, r"absent\.raw was not written"),
])
def test_failing_deck(name, case, options, message):
    with pytest.raises(SimulationError, match=message) as error:
        run(name, case, **options)
    assert log_of(name) in str(error.value)


def test_diverge_log_lines():
    with pytest.raises(SimulationError):
        run("spice_diverge_log", "diverge")
    failures = spice.log_failures(Path(log_of("spice_diverge_log")).read_text())
    assert any(line.startswith("doAnalyses: TRAN:  Timestep too small") for line in failures)
    assert "tran simulation(s) aborted" in failures


# damaged raw files
def cut_raw(divider, folder, size):
    good = (divider.folder / "divider.raw").read_bytes()
    path = folder / "cut.raw"
    path.write_bytes(good[:size(good)])
    return path


def test_intact_copy_reads(divider, tmp_path):
    path = cut_raw(divider, tmp_path, len)
    vectors = spice.read_raw(path, divider.log)
    assert np.array_equal(vectors["v(out)"], divider.plots["divider.raw"]["v(out)"])


@pytest.mark.parametrize("size", [
    lambda good: len(good) - 1,
    lambda good: len(good) // 2,
    lambda good: good.index(b"Binary:") + len(b"Binary:\n") + 8,
    lambda good: good.index(b"Variables:"),
    lambda good: 0,
], ids=["last_byte", "half", "first_value", "in_header", "empty"])
def test_damaged_raw(divider, tmp_path, size):
    path = cut_raw(divider, tmp_path, size)
    with pytest.raises(SimulationError, match=re.escape(str(path))) as error:
        spice.read_raw(path, divider.log)
    assert str(divider.log) in str(error.value)


def test_missing_raw(tmp_path):
    with pytest.raises(SimulationError, match="was not written.*deck.log"):
        spice.read_raw(tmp_path / "none.raw", tmp_path / "deck.log")


# batches
def test_twin_names_refused():
    shutil.rmtree(ROOT / "spice_twin", ignore_errors=True)
    twins = [Run("spice_twin", deck("divider")), Run("spice_twin", deck("garbled"))]
    with pytest.raises(SimulationError, match="two runs share one folder name"):
        spice.run_all(twins, root=ROOT)
    assert not (ROOT / "spice_twin").exists()


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_results_keep_order(order):
    # 10 ps steps over 1 us give about 1e5 points against 1e3 at 1 ns, so the two runs end well apart
    steps = {"slow": "10p", "fast": "1n"}
    runs = [Run(f"spice_order_{'_'.join(order)}_{speed}", deck("points", STEP=steps[speed]), measures=("points",))
            for speed in order]
    reported = []
    results = spice.run_all(runs, root=ROOT, workers=2, progress=lambda *args: reported.append(args))

    assert [result.run.name for result in results] == [each.name for each in runs]
    assert reported == [(1, 2, runs[0].name), (2, 2, runs[1].name)]
    points = dict(zip(order, (result.measures["points"] for result in results)))
    assert points["slow"] > 50 * points["fast"] > 50 * 1000

    ended = dict(zip(order, (result.log.stat().st_mtime_ns for result in results)))
    assert ended["fast"] < ended["slow"]


def test_log_failures(divider):
    assert spice.log_failures(divider.log.read_text()) == []
    assert spice.log_failures("Circuit: x\n\nError: unknown subckt: x1 a 0 nosuch\n  in line no. 3\n") == [
        "Error: unknown subckt: x1 a 0 nosuch"]


# ngspice reports a dropped save line or a missing vector only as a message and goes on
@pytest.mark.parametrize("line", ["save: too many args.",
                                  "Warning from checkvalid: vector vout is not available or has zero length."])
def test_command_failures_in_log(line):
    assert spice.log_failures(f"Circuit: x\n\n{line}\nNo. of Data Rows : 21\n") == [line]


# kit corners in ngspice
def test_nmos_at_every_corner():
    corners = kit.corners()
    runs = [Run(f"spice_nmos_{corner.name}", deck("nmos", CORNER="\n".join(corner.header())), measures=("ids",))
            for corner in corners]
    current = {result.run.name.removeprefix("spice_nmos_"): result.measures["ids"] for result in spice.run_all(runs, root=ROOT)}
    assert all(1e-6 < value < 1e-3 for value in current.values())
    assert current["ss_cold"] < current["tt"] < current["ff_cold"]
    assert current["ss_hot"] < current["ff_hot"]


def test_antenna_diodes_at_every_corner():
    runs = [Run(f"spice_diodes_{corner.name}", deck("diodes", CORNER="\n".join(corner.header())),
                measures=("idn", "idp")) for corner in kit.corners()]
    for result in spice.run_all(runs, root=ROOT):
        for name in ("idn", "idp"):
            assert 0 < result.measures[name] < 1e-9, (result.run.name, name)


# measures in text
TEXT = """Circuit: divider
v(mid) = 3.000000e-01
vmid = 3.000000e-01
vout_tau            =  6.321194e-01
other = 5
"""


def test_parse_measures():
    assert spice.parse_measures(TEXT, ("vmid", "vout_tau"), "deck.log") == {"vmid": 0.3, "vout_tau": 0.6321194}


def test_parse_missing_measure():
    with pytest.raises(SimulationError, match="measure vgone is missing from deck.log"):
        spice.parse_measures(TEXT, ("vmid", "vgone"), "deck.log")


@pytest.mark.parametrize("value", ["abc", "nan", "inf", "-inf"])
def test_parse_garbled_measure(value):
    with pytest.raises(SimulationError, match=f"measure vmid = .*{value}.* in deck.log"):
        spice.parse_measures(f"Circuit: divider\nvmid = {value}\n", ("vmid",), "deck.log")


def test_parse_measure_in_any_case():
    assert spice.parse_measures("vmid = 3.0e-01\n", ("VMID",), "deck.log") == {"VMID": 0.3}


def test_parse_repeated_measure():
    with pytest.raises(SimulationError, match="measure vmid is printed twice in deck.log"):
        spice.parse_measures("vmid = 0.3\nvmid = 0.4\n", ("vmid",), "deck.log")


def test_save_lines_split():
    lines = spice.save_lines(f"v(n{index})" for index in range(250))
    assert [len(line.split()) - 1 for line in lines] == [100, 100, 50]
    assert all(line.startswith("save ") for line in lines)
