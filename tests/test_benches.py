import math
import re
import string
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.optimize import brentq

from pacro import kit, spice
from pacro.ramp import benches, cells, load, measure
from pacro.ramp import design as design_file
from pacro.ramp.benches import Bench, BenchError
from pacro.ramp.cells import add_mos
from pacro.ramp.circuit import Cell
from pacro.ramp.source import Mos
from pacro.spice import Run, SimulationError

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "benches"
RUNS = REPO / "build" / "runs" / "tests" / "benches"
DESIGN = "designs/ramp12/design.toml"
COMMAND = "pacro size designs/ramp12/design.toml"
IREF = 2e-6

# design figures, typed out so that the hand figures do not lean on the code under test
SUPPLY = 1.2
RESET = 2e-6
WINDOW = 5632 / 20e6
EDGE = 10e-9
VSTART = 0.065
VSTART_OHM = 200.0
LOW, HIGH = 0.10, 0.80
CHANNELS = 16
SHORT_LEVELS = [round(LOW + 0.05 * index, 6) for index in range(15)]

# amplifier groups of the stand-in cell: group, kind, w and l in um, fingers, units in series, source net
AMPLIFIER = (("MKA", "nmos", 1.1, 20.0, 1, 2, "vss"), ("MKB", "nmos", 1.2, 1.0, 1, 1, "mkb_s"),
             ("MSA", "nmos", 2.6, 2.0, 2, 1, "msa_s"), ("MSB", "nmos", 1.4, 0.5, 1, 1, "msb_s"),
             ("MPA", "pmos", 6.0, 1.0, 3, 1, "mpa_s"), ("MPB", "pmos", 2.1, 1.5, 1, 1, "mpb_s"),
             ("MNB", "nmos", 1.5, 30.0, 1, 3, "vss"), ("MTL1", "pmos", 2.2, 7.0, 1, 1, "vdd"))
LABELS = ["sink_m1d", "sink_vref", "shifter_m1d", "shifter_vref", "pair_in", "pair_out", "mirror_out", "tail1"]


def amplifier_cell(without=()):
    cell = Cell("ramp12_source", ["vdd", "vss", "iref", "rst", "out"])
    for group, kind, w, l, ng, _, source in AMPLIFIER:
        if group in without:
            continue
        name = group.lower()
        bulk = "vss" if kind == "nmos" else "vdd"
        add_mos(cell, group, kind, Mos(w, l, ng), d=f"{name}_d", g=f"{name}_g", s=source, b=bulk)
    return cell


# reference of the stand-in source: columns of two 10 um units, unit width in um, each with a dummy
REFERENCE_COLUMNS, REFERENCE_WIDTH = 2, 2.0

# follower of the stand-in top cell, (width, length) in um; the tail is two 10 um units in series
FOLLOWER = SimpleNamespace(pair=(4.0, 1.0), load=(2.0, 2.0), enable=(1.0, 0.13), tail=(2.0, 20.0), hold=(0.5, 0.13),
                           source_switch=(1.0, 0.13), inverter=(0.5, 0.13))


def source_cell():
    cell = amplifier_cell()
    for column in range(1, REFERENCE_COLUMNS + 1):
        add_mos(cell, f"MR_{column}", "pmos", Mos(REFERENCE_WIDTH, 20.0), d="iref", g="iref", s="vdd", b="vdd")
        cell.add(f"MR_{column}_D", "pmos", REFERENCE_WIDTH, 10.0, d="iref", g="vdd", s="iref", b="vdd")
    return cell


def top_cell(follower=FOLLOWER):
    return cells.ramp_cell(SimpleNamespace(design=SimpleNamespace(name="ramp12"), follower=follower, units=2,
                                           side=10.0))


@pytest.fixture(scope="module")
def design():
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(REPO)
        return design_file.load(DESIGN)


@pytest.fixture(scope="module")
def bench(design):
    stage = load.stage_cell()
    return Bench(design=design, iref=IREF, source_cell=amplifier_cell(), stage_cell=stage,
                 stage_netlist=stage.spice(), stage_sizes=load.SIZES, latest_sigma=LATEST_SIGMA)


def netlists(folder):
    found = {}
    for cell in (amplifier_cell(), load.stage_cell()):
        path = folder / f"{cell.name}.spice"
        path.write_text(cell.spice())
        found[cell.name] = path
    return found


# offset sigma of the pair active at the test input, so that the latest crossing is at 0.806 V
LATEST_SIGMA = 26e-3 / 3
LATEST_LEVEL = 0.806


def sizing():
    return SimpleNamespace(source=SimpleNamespace(iref=IREF),
                           load=SimpleNamespace(sizes=load.SIZES, sigma_at={"test_input": LATEST_SIGMA}.__getitem__))


@pytest.fixture(scope="module")
def decks(design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches")
    return benches.write(design, sizing(), [source_cell(), load.stage_cell(), top_cell()], netlists(folder),
                         folder / "decks", COMMAND)


# timing
def test_window_times(bench):
    assert bench.window_start(1) == pytest.approx(RESET + EDGE, abs=1e-15)
    assert bench.window_end(1) == pytest.approx(RESET + WINDOW, abs=1e-15)
    assert bench.window_start(2) == pytest.approx(2 * RESET + WINDOW + EDGE, abs=1e-15)
    assert bench.window_end(2) == pytest.approx(2 * (RESET + WINDOW), abs=1e-15)
    assert bench.stop(2) == pytest.approx(567.2e-6, abs=1e-15)
    assert bench.stop(1, reset=True) == pytest.approx(285.6e-6, abs=1e-15)


def test_read_times(bench):
    # calibration ended at count 3614 (2.01 + 180.7 us), 2 us of reset, then 3766 counts
    times = bench.read_times(3614, 3766)
    assert times["fall"] == pytest.approx(184.71e-6, abs=1e-15)
    assert times["origin"] == pytest.approx(184.72e-6, abs=1e-15)
    assert times["rise"] == pytest.approx(373.02e-6, abs=1e-15)
    assert times["stop"] == pytest.approx(375.03e-6, abs=1e-15)
    assert bench.probe_stop == pytest.approx(283.61e-6, abs=1e-15)


def test_latest_and_end_level(bench):
    assert bench.latest_level == pytest.approx(LATEST_LEVEL, abs=1e-12)
    # 0.837091 V plus two counts at 20% fast, rounded up to 10 mV
    assert bench.end_level == 0.84


def test_rst_points(bench):
    hand = [(2e-6, "{vdd}"), (2.01e-6, 0), (283.6e-6, 0), (283.61e-6, "{vdd}"),
            (285.6e-6, "{vdd}"), (285.61e-6, 0), (567.2e-6, 0), (567.21e-6, "{vdd}")]
    points = bench.rst_points(2)
    assert [level for _, level in points] == [level for _, level in hand]
    assert [time for time, _ in points] == pytest.approx([time for time, _ in hand], abs=1e-15)
    assert bench.rst_points(1) == points[:4]


@pytest.mark.parametrize("form, steps, step", [("short", 2816, 100e-9), ("full", 11264, 25e-9)])
def test_step(bench, form, steps, step):
    assert bench.step(form) == pytest.approx(step, rel=1e-12, abs=0)
    assert WINDOW / bench.step(form) == pytest.approx(steps, rel=1e-12)


@pytest.mark.parametrize("form, count, spacing", [("short", 15, 0.05), ("full", 71, 0.01)])
def test_levels(bench, form, count, spacing):
    assert bench.levels(form) == [round(LOW + spacing * index, 6) for index in range(count)]


@pytest.mark.parametrize("form, hand", [("short", [0.1, 0.8]),
                                        ("full", [round(LOW + 0.05 * index, 6) for index in range(15)])])
def test_op_levels(bench, form, hand):
    assert bench.op_levels(form) == hand


def test_patterns(bench):
    patterns = bench.patterns
    assert list(patterns) == ["spread", "third", "two_thirds", "test_input"]
    spread = patterns["spread"]
    assert len(set(spread)) == CHANNELS
    assert spread == pytest.approx([LOW + (HIGH - LOW) * (index + 0.5) / CHANNELS for index in range(CHANNELS)],
                                   abs=1e-6)
    for name, level in [("third", LOW + 0.7 / 3), ("two_thirds", LOW + 1.4 / 3), ("test_input", 0.78)]:
        assert len(set(patterns[name])) == 1, name
        assert patterns[name] == pytest.approx([level] * CHANNELS, abs=1e-6), name


# drain-end units
def column(cell, group, units, drain="out", source="vss"):
    """A series column as cells.add_mos draws it, units listed in the given order."""
    nets = [source] + [f"{group}_mid{index}" for index in range(1, units)] + [drain]
    for index in reversed(range(units)):
        cell.add(f"{group}_{index + 1}", "nmos", 1.0, 10.0, d=nets[index + 1], g="gate", s=nets[index], b="vss")


def test_drain_unit_of_one_device():
    cell = Cell("small", ["out", "vss"])
    cell.add("MKA", "nmos", 1.0, 1.0, d="out", g="gate", s="vss", b="vss")
    column(cell, "MKB", 3)
    assert benches.drain_unit(cell, "MKA").name == "MKA"


def test_drain_unit_of_column():
    cell = Cell("small", ["out", "vss"])
    column(cell, "MKA", 3)
    assert cell.devices[0].name == "MKA_3"
    assert benches.drain_unit(cell, "MKA").name == "MKA_3"
    cell.devices.reverse()
    assert benches.drain_unit(cell, "MKA").name == "MKA_3"


def test_drain_unit_missing_group():
    cell = Cell("small", ["out", "vss"])
    column(cell, "MKA", 2)
    with pytest.raises(BenchError, match="small has no device MKB"):
        benches.drain_unit(cell, "MKB")


def test_drain_unit_two_drain_ends():
    cell = Cell("small", ["out", "vss"])
    column(cell, "MKA", 2)
    cell.add("MKA_3", "nmos", 1.0, 10.0, d="other", g="gate", s="MKA_mid1", b="vss")
    with pytest.raises(BenchError, match="MKA has 2 drain-end units, not one"):
        benches.drain_unit(cell, "MKA")


def test_source_end_twice():
    cell = Cell("small", ["out", "vss"])
    column(cell, "MKA", 2)
    cell.add("MKA_3", "nmos", 1.0, 10.0, d="MKA_mid1", g="gate", s="vss", b="vss")
    with pytest.raises(BenchError, match="MKA has 2 source-end units, not one"):
        benches.group_terminals(cell, "MKA")


# op bench copies
def units(group):
    """Drawn units of a group of the stand-in cell, source end first, and their length."""
    _, _, _, length, _, count, _ = next(row for row in AMPLIFIER if row[0] == group)
    names = [group] if count == 1 else [f"{group}_{index}" for index in range(1, count + 1)]
    return names, length / count


def copy_elements(text, group):
    parts = dict(elements(text))
    prefix = f"copy_{group.lower()}"
    names, _ = units(group)
    lines = [parts.get(f"x{prefix}{name[len(group):].lower()}") for name in names]
    drives = {pin: parts.get(f"e{prefix}_{pin}") for pin in "dgsb"}
    return lines, drives


@pytest.mark.parametrize("form", ["short", "full"])
@pytest.mark.parametrize("row", AMPLIFIER, ids=[row[0] for row in AMPLIFIER])
def test_op_copy_has_cell_sizes(decks, form, row):
    group, kind, w, _, ng, _, source = row
    lines, drives = copy_elements(decks[(form, "op")].read_text(), group)
    names, length = units(group)
    prefix = f"copy_{group.lower()}"
    assert None not in lines, names
    model = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
    for words in lines:
        assert words[5:] == [model, f"w={w:g}u", f"l={length:g}u", f"ng={ng}", "m=1"], words
        assert words[2] == f"{prefix}_g" and words[4] == f"{prefix}_b", words

    # units chained from the copy's source to its drain through nets of its own
    assert lines[0][3] == f"{prefix}_s" and lines[-1][1] == f"{prefix}_d"
    for lower, upper in zip(lines, lines[1:]):
        assert lower[1] == upper[3] and lower[1].startswith(f"{prefix}_mid"), (lower, upper)

    name = group.lower()
    nodes = {"vss": "0", "vdd": "vdd"}
    hand = {"d": f"xdut.{name}_d", "g": f"xdut.{name}_g", "s": nodes.get(source, f"xdut.{source}"),
            "b": "0" if kind == "nmos" else "vdd"}
    for pin, words in drives.items():
        assert words == [f"e{prefix}_{pin}", f"{prefix}_{pin}", "0", hand[pin], "0", "1"], pin


def test_op_reads_drain_end_copies(decks):
    text = decks[("full", "op")].read_text()
    rooms = re.findall(r"^  let rooms\[(\d)\] = abs\((\S+)\[vds\]\) - abs\((\S+)\[vdss\]\)$", text, re.MULTILINE)
    drains = []
    for group, kind, *_ in AMPLIFIER:
        names, _ = units(group)
        drains.append(f"@n.xcopy_{names[-1].lower()}.nsg13_lv_{kind}")
    # once for the levels of the span and once at the end level of a calibrated window
    assert rooms[len(AMPLIFIER):] == rooms[:len(AMPLIFIER)]
    rooms = rooms[:len(AMPLIFIER)]
    assert [int(index) for index, _, _ in rooms] == list(range(len(AMPLIFIER)))
    assert [vds for _, vds, _ in rooms] == drains
    assert [vdss for _, _, vdss in rooms] == drains
    printed = re.findall(r'^  echo "headroom_(\w+)_mv = \$&room"$', text, re.MULTILINE)
    assert printed == LABELS


@pytest.mark.parametrize("form", ["short", "full"])
def test_op_probes_no_device_of_dut(decks, form):
    text = decks[(form, "op")].read_text().lower()
    assert "@n.xdut." not in text and "@m.xdut." not in text
    assert "@n.xcopy_" in text
    assert re.search(r"^xdut vdd 0 iref rst out ramp12_source$", text, re.MULTILINE)
    assert re.search(r"^vrst rst 0 dc 0$", text, re.MULTILINE)


@pytest.mark.parametrize("group", ["MPB", "MTL1"])
def test_op_missing_group(design, tmp_path, group):
    cell = amplifier_cell(without=(group,))
    message = "ramp12_source has no amplifier tail" if group == "MTL1" else "ramp12_source has no device MPB"
    with pytest.raises(BenchError, match=message):
        benches.write(design, sizing(), [cell, load.stage_cell(), top_cell()], netlists(tmp_path), tmp_path / "decks",
                      COMMAND)


def test_op_copy_of_column_with_two_gates():
    cell = amplifier_cell()
    unit = next(device for device in cell.devices if device.name == "MKA_2")
    unit.pins["g"] = "other"
    with pytest.raises(BenchError, match="the units of MKA have the g nets mka_g, other"):
        benches.copy_group(cell, "MKA", "sink_m1d", {})


def test_op_copy_driven_from_column_net():
    cell = amplifier_cell()
    pair = next(device for device in cell.devices if device.name == "MPB")
    pair.pins["g"] = "MNB_mid2"
    with pytest.raises(BenchError, match="MPB would be driven from MNB_mid2, a net inside a series column"):
        benches.copy_group(cell, "MPB", "pair_out", {})


def test_op_unknown_port(bench):
    cell = amplifier_cell()
    cell.ports.append("trim")
    other = Bench(design=bench.design, iref=IREF, source_cell=cell, stage_cell=bench.stage_cell,
                  stage_netlist=bench.stage_netlist, stage_sizes=load.SIZES)
    with pytest.raises(BenchError, match="ports trim that the op bench does not connect"):
        other.amplifier_copies


# writer
def test_write_renders_every_deck(decks):
    assert sorted(decks) == sorted((form, name) for form in ("short", "full") for name in benches.NAMES)
    assert len(decks) == 18
    for (form, name), path in decks.items():
        assert path.name == f"{name}.sp" and path.parent.name == form
        assert path.read_text().rstrip().endswith(".end")


def test_title_names_command(decks):
    for (form, name), path in decks.items():
        title = path.read_text().splitlines()[0]
        assert title == f"ramp12 {name} bench, {form} form, written by {COMMAND}", path


def test_no_initial_conditions(decks):
    for path in decks.values():
        text = path.read_text()
        assert not re.search(r"^\s*\.ic\b", text, re.IGNORECASE | re.MULTILINE), path
        assert not re.search(r"\buic\b", text, re.IGNORECASE), path


def elements(text):
    """Netlist elements outside .control and .subckt blocks, as (name, words)."""
    found, inside = [], None
    for line in text.splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword in (".control", ".subckt"):
            inside = keyword
        elif keyword in (".endc", ".ends"):
            inside = None
        elif inside is None and not keyword.startswith("."):
            found.append((keyword, words))
    return found


def test_vstart_through_resistance(decks):
    users = set()
    for (form, name), path in decks.items():
        parts = elements(path.read_text())
        touching = [(element, words) for element, words in parts if "vstart" in words[1:]]
        if not touching:
            continue
        users.add(name)
        resistors = [words for element, words in touching if element.startswith("r")]
        others = [element for element, words in touching if element[0] not in "rx"]
        assert len(resistors) == 1 and not others, path
        resistor = resistors[0]
        assert float(resistor[3]) == VSTART_OHM, path
        far = resistor[2] if resistor[1] == "vstart" else resistor[1]
        sources = [words for element, words in parts if element.startswith("v") and far in words[1:3]]
        assert len(sources) == 1, path
        assert sources[0][1:3] == [far, "0"] and float(sources[0][-1]) == VSTART, path
    assert users == {"ramp", "whole", "node", "reset", "supply"}


def test_ramp_deck_calibrates_its_window(decks, bench):
    for form in ("short", "full"):
        text = decks[(form, "ramp")].read_text()
        control = text[text.index(".control"):]
        assert "\n".join(bench.window.control_lines("crossed", 2.01e-6)) in control
        assert f"meas tran crossed when v(ramp)=0.806 rise=1 from=2.01e-06 to=0.00028361" in control
        assert control.count("reset\n") == 4
        assert "v(xdut.xsource.m1d)" in control


def test_op_deck_reads_window_end(decks):
    text = decks[("short", "op")].read_text()
    assert "alter vout dc = 0.84" in text
    assert text.count("let headroom = vecmin(rooms) * 1e3") == 2


def test_reset_static_window(decks):
    # rst rises at the end of the window and is held 2 us past the reset that settle_uv reads
    settled = RESET + WINDOW + RESET
    for form in ("short", "full"):
        control = decks[(form, "reset")].read_text().split(".control")[1]
        tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", control, re.MULTILINE)
        assert float(tran.group(2)) == pytest.approx(settled + 2e-6, rel=1e-9)
        assert float(re.search(r"^meas tran settled find v\(ramp\) at=(\S+)$", control, re.MULTILINE).group(1)) == \
            pytest.approx(settled, rel=1e-9)
        static = re.search(r"^meas tran static avg i\(vvstart\) from=(\S+) to=(\S+)$", control, re.MULTILINE)
        assert [float(each) for each in static.groups()] == pytest.approx([settled + 1.8e-6, settled + 2e-6], rel=1e-9)


def test_reset_sample_times(decks):
    printed = re.findall(r'^echo "reset_time_ns = (\S+)"$', decks[("full", "reset")].read_text(), re.MULTILINE)
    assert printed == [f"{RESET * 1e9 * index / 40:.1f}" for index in range(1, 41)]
    assert "reset_time_ns" not in decks[("short", "reset")].read_text()


def test_write_refuses_missing_source(design, tmp_path):
    with pytest.raises(BenchError, match="no cell or netlist of ramp12_source"):
        benches.write(design, sizing(), [load.stage_cell()], netlists(tmp_path), tmp_path / "decks", COMMAND)


def test_write_refuses_missing_stage_netlist(design, tmp_path):
    found = netlists(tmp_path)
    found["ramp12_loadstage"].unlink()
    with pytest.raises(BenchError, match="netlist of ramp12_loadstage is missing"):
        benches.write(design, sizing(), [amplifier_cell(), load.stage_cell()], found, tmp_path / "decks", COMMAND)


def test_missing_template():
    with pytest.raises(BenchError, match="nosuch.sp.j2 is missing"):
        benches.render_bench("nosuch.sp.j2")


# switch bench: the follower copy
SLOPE = (HIGH - LOW) / (4096 / 20e6)
FOLLOW_START = RESET + EDGE


def follow_time(level):
    return FOLLOW_START + (level - VSTART) / SLOPE


def follower_block(text):
    lines = text.splitlines()
    start = lines.index(".subckt ramp12_follower_copy ramp mid rst iref vdd vss")
    end = lines.index(".ends", start)
    return lines[start + 1:end]


@pytest.mark.parametrize("form", ["short", "full"])
def test_switch_follower_copy_has_cell_sizes(decks, form):
    assert follower_block(decks[(form, "switch")].read_text()) == [
        "xmfa fa ramp fcs fcs sg13_lv_pmos w=4u l=1u ng=1 m=1",
        "xmfb mid mid fcs fcs sg13_lv_pmos w=4u l=1u ng=1 m=1",
        "xmfla fa fa fls vss sg13_lv_nmos w=2u l=2u ng=1 m=1",
        "xmflb mid fa fls vss sg13_lv_nmos w=2u l=2u ng=1 m=1",
        "xmfe fen rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1",
        "xmft_1 MFT_mid1 iref fen vdd sg13_lv_pmos w=2u l=10u ng=1 m=1",
        "xmft_2 fcs iref MFT_mid1 vdd sg13_lv_pmos w=2u l=10u ng=1 m=1",
        "xmfs fls rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
        "xmfh fa rst fls vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1",
        "xmfip rstb rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1",
        "xmfin rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1",
    ]


def test_switch_bias_is_a_copy_of_the_reference(decks):
    parts = dict(elements(decks[("short", "switch")].read_text()))
    hand = {}
    for column in range(1, REFERENCE_COLUMNS + 1):
        prefix = f"xbias_mr_{column}"
        hand[f"{prefix}_1"] = [f"bias_mr_{column}_mid1", "bias", "vdd", "vdd"]
        hand[f"{prefix}_2"] = ["bias", "bias", f"bias_mr_{column}_mid1", "vdd"]
        hand[f"{prefix}_d"] = ["bias", "vdd", "bias", "vdd"]
    copies = {name: words for name, words in parts.items() if name.startswith("xbias")}
    assert sorted(copies) == sorted(hand)
    for name, nets in hand.items():
        assert copies[name][1:] == [*nets, "sg13_lv_pmos", "w=2u", "l=10u", "ng=1", "m=1"], name
    assert parts["ibias"] == ["ibias", "bias", "0", f"{IREF:g}"]


def test_switch_follower_sources(decks):
    text = decks[("short", "switch")].read_text()
    parts = dict(elements(text))
    assert parts["xtr"] == ["xtr", "ramp_tr", "mid_tr", "vstart_tr", "rst_tr", "0", "ramp12_tswitch"]
    assert parts["xdc"] == ["xdc", "ramp_dc", "mid_dc", "vstart_dc", "0", "0", "ramp12_tswitch"]
    assert parts["xfollower_tr"] == ["xfollower_tr", "ramp_tr", "mid_tr", "rst_tr", "bias", "vdd", "0",
                                     "ramp12_follower_copy"]
    assert parts["xfollower_dc"][1:4] == ["ramp_dc", "mid_dc", "0"]
    for side in ("tr", "dc"):
        assert parts[f"rvstart_{side}"][1:] == [f"vstart_{side}", f"vstart_source_{side}", f"{VSTART_OHM:g}"]
        assert parts[f"vvstart_{side}"][1:] == [f"vstart_source_{side}", "0", f"{VSTART:g}"]
    assert parts["vrst_tr"][3:] == ["pwl(0", "{vdd}", f"{RESET:g}", "{vdd}", f"{FOLLOW_START:g}", "0)"]

    # the ideal ramp holds vstart until rst is low, then rises at the design slope to 1 us past span_high
    corners = [float(word.strip("pwl()")) for word in parts["vramp_tr"][3:]]
    stop = follow_time(HIGH) + 1e-6
    assert corners == pytest.approx([0, VSTART, FOLLOW_START, VSTART, stop, HIGH + SLOPE * 1e-6], rel=1e-9, abs=1e-15)
    times = re.findall(r"^meas tran follow_error_v find follow_error at=(\S+)$", text, re.MULTILINE)
    assert [float(time) for time in times] == pytest.approx([follow_time(level) for level in SHORT_LEVELS],
                                                              rel=1e-9)


def test_switch_needs_the_top_cell(design, tmp_path):
    with pytest.raises(BenchError, match="no cell ramp12 to copy the follower of the switch bench from"):
        benches.write(design, sizing(), [source_cell(), load.stage_cell()], netlists(tmp_path), tmp_path / "decks",
                      COMMAND)


def test_switch_needs_a_follower_on_the_middle_node():
    top = top_cell()
    top.instances[1].pins["mid"] = "middle"
    with pytest.raises(BenchError, match="no transistor of ramp12 is on the middle node of ramp12_tswitch"):
        benches.follower_lines(top, "ramp12_tswitch")


def test_switch_follower_on_a_port_it_cannot_reach():
    top = top_cell()
    next(device for device in top.devices if device.name == "MFH").pins["s"] = "vstart"
    with pytest.raises(BenchError, match="MFH is on vstart, which the follower copy has no port for"):
        benches.follower_lines(top, "ramp12_tswitch")


def test_switch_placed_once():
    top = top_cell()
    top.instances.pop()
    with pytest.raises(BenchError, match="ramp12 places ramp12_tswitch 0 times, not once"):
        benches.follower_lines(top, "ramp12_tswitch")


def test_switch_needs_the_reference():
    with pytest.raises(BenchError, match="ramp12_source has no device of MR on iref"):
        benches.reference_copy(amplifier_cell())
    cell = source_cell()
    next(device for device in cell.devices if device.name == "MR_2_1").pins["s"] = "vss"
    with pytest.raises(BenchError, match="MR_2_1 of the reference is on vss"):
        benches.reference_copy(cell)


# stand-in runs
def stand_in(case, **values):
    text = (CASES / f"{case}.spice").read_text()
    return string.Template(text).substitute({name: f"{value:.10g}" for name, value in values.items()})


def assemble(deck, cells, corner="tt"):
    """A run as signoff makes it: title, corner, supply, cells, then the deck without its own title."""
    lines = Path(deck).read_text().splitlines()
    header = kit.corner(corner, REPO / kit.LIMITS).header()
    return "\n".join([f"* stand-in run at {corner}", *header, f".param vdd={SUPPLY:g}", cells.rstrip(),
                      *lines[1:]]) + "\n"


def series(result, name, count):
    """Every printed value of a figure that a deck prints once per level."""
    values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", result.log.read_text(), re.MULTILINE)
    if len(values) != count:
        raise SimulationError(f"{name} is printed {len(values)} times in {result.log}, not {count}")
    return [float(value) for value in values]


def parallel(*ohms):
    return 1 / sum(1 / ohm for ohm in ohms)


# rout
ROUT_LIMIT = 3.0
ROUT_OHM = {"rout_below": 2.99e9, "rout_above": 3.01e9}
BENT_OHM, BENT_LEAST = 4e9, 3.5e9
BEND = (1 / BENT_LEAST - 1 / BENT_OHM) / (HIGH - 0.45)
BENDS = {"rout_least_low": -BEND, "rout_least_high": BEND}

# switch
SWITCH_ON, SWITCH_OFF = 1500.0, 40e9

# switch bench with the ideal follower: gain, offset in V, and the drift (V/s) or the kick (V) with its
# decay (s) that the transient adds to the error after rst falls
FOLLOW_GAIN, FOLLOW_OFFSET, FOLLOW_OHM = 0.99, 2e-3, 1e3
FOLLOW_CASES = {"follow_grows": {"drift": 1.0, "kick": 0.0, "decay": 20e-6},
                "follow_decays": {"drift": 0.0, "kick": -300e-6, "decay": 20e-6}}

# node, and the load stages alone behind 1e18 Ohm
NODE_OHM = 5e9
NODE_ALONE_OHM = 1e18

# reset, and a leak from the ramp to vss for the static current
BANK, CHARGE, RESET_ON = 100e-12, 0.25e-6, 2300.0
LEAK_OHM = 1e6

# ramp: a nominal slope on the bank, and the drain of M1 kicked while rst is asserted
RAMP_CHARGE = 0.7 / 204.8e-6 * BANK
M1D_LEVEL, M1D_KICK = 1.02, 7e-3
PATTERNS = ("spread", "third", "two_thirds", "test_input")

# supply, Ohm always and Ohm in the phase that the stand-in names
SUPPLY_RUNS = {"supply_reset_high": (12e3, 24e3), "supply_charge_high": (24e3, 12e3)}
PHASE_SWITCH_ON = 1.0

# loop, poles in Hz, the forward gain set for each margin
LOOP_OHM = 1e6
LOOP_BACKWARD = 1e-5
LOOP_POLES = (1e3, 1e6)
LOOP_TARGETS = {"100mv": 50.0, "800mv": 70.0}


# op, held nets of the stand-in in V: one group at a time is squeezed, the sink's drain towards ground and
# the tail's towards vdd
OP_SQUEEZES = {"op_sink_squeezed": {"mka_d": 0.15, "mtl1_d": 0.5},
               "op_tail_squeezed": {"mka_d": 0.6, "mtl1_d": 1.05}}
OP_LEAST = {"op_sink_squeezed": "sink_m1d", "op_tail_squeezed": "tail1"}
OP_CS, OP_G2 = 0.9, 0.5
INPUT_NEED_MV = 50.0
OP_FIGURES = ["input_margin_mv", "headroom_mv"] + [f"headroom_{label}_mv" for label in LABELS]


def crossover(gain, first, second):
    def excess(log):
        frequency = math.exp(log)
        return 2 * math.log(gain) - math.log((1 + (frequency / first) ** 2) * (1 + (frequency / second) ** 2))

    return math.exp(brentq(excess, math.log(first) - 10, math.log(second) + 10, xtol=1e-14))


def margin(gain, first, second):
    frequency = crossover(gain, first, second)
    return 180 - math.degrees(math.atan(frequency / first) + math.atan(frequency / second))


def loop_values():
    """Stand-in values as they are written into the netlist, and the poles they make."""
    def rounded(value):
        return float(f"{value:.10g}")

    first, second = LOOP_POLES
    gains = {tag: brentq(lambda gain: margin(gain, first, second) - target, 2, 1e6, xtol=1e-9)
             for tag, target in LOOP_TARGETS.items()}
    return {"r1": LOOP_OHM, "r2": LOOP_OHM, "backward": LOOP_BACKWARD,
            "c1": rounded(1 / (2 * math.pi * LOOP_OHM * first)), "c2": rounded(1 / (2 * math.pi * LOOP_OHM * second)),
            "forward_low": rounded(gains["100mv"] / (LOOP_OHM ** 2 * LOOP_BACKWARD)),
            "forward_high": rounded(gains["800mv"] / (LOOP_OHM ** 2 * LOOP_BACKWARD))}


def loop_hand(tag):
    values = loop_values()
    first = 1 / (2 * math.pi * values["r1"] * values["c1"])
    second = 1 / (2 * math.pi * values["r2"] * values["c2"])
    forward = values["forward_low" if tag == "100mv" else "forward_high"]
    return margin(forward * values["r2"] * values["backward"] * values["r1"], first, second)


def renumbered(cell):
    """Device lines of a cell under the names that an extraction gives them (X0, X1, ... and inner nets n0,
    n1, ...), and the name that each device took."""
    inner = sorted({net for device in cell.devices for net in device.pins.values() if "_mid" in net})
    nets = {net: f"n{index}" for index, net in enumerate(inner)}
    lines, names = [], {}
    for index, device in enumerate(cell.devices):
        pins = " ".join(nets.get(net, net) for net in device.pins.values())
        lines.append(f"x{index} {pins} {device.model} w={device.w:g}u l={device.l:g}u ng={device.ng} m=1")
        names[device.name] = f"x{index}"
    return "\n".join(lines), names


def op_stand_in(squeeze):
    devices, _ = renumbered(amplifier_cell())
    text = (CASES / "op_amplifier.spice").read_text()
    return string.Template(text).substitute(devices=devices, **{net: f"{volts:g}" for net, volts in squeeze.items()})


def direct_deck(decks):
    """The full op deck with every probe moved from a copy to the stand-in's own device."""
    deck = decks[("full", "op")]
    _, names = renumbered(amplifier_cell())
    text = deck.read_text()
    for group, *_ in AMPLIFIER:
        drain = units(group)[0][-1]
        text = text.replace(f"@n.xcopy_{drain.lower()}.", f"@n.xdut.{names[drain]}.")
    path = deck.parent.parent / "op_direct.sp"
    path.write_text(text)
    return path


def with_follower(deck, name, follower):
    """The switch deck with its follower copy replaced by the text of follower."""
    text = Path(deck).read_text()
    start = text.index(".subckt ramp12_follower_copy ")
    end = text.index(".ends\n", start) + len(".ends\n")
    path = Path(deck).parent.parent / f"switch_{name}.sp"
    path.write_text(text[:start] + follower + text[end:])
    return path


def follow_hand(case):
    """Transient and DC error of the ideal follower at each short level, in V."""
    values = FOLLOW_CASES[case]

    def error(level, extra):
        # the switch's off resistance on each side loads the follower's source resistance a little
        target = FOLLOW_GAIN * level - FOLLOW_OFFSET - extra
        mid = (SWITCH_OFF * target + FOLLOW_OHM * (level + VSTART)) / (SWITCH_OFF + 2 * FOLLOW_OHM)
        return level - mid

    found = []
    for level in SHORT_LEVELS:
        elapsed = follow_time(level) - FOLLOW_START
        extra = values["drift"] * elapsed + values["kick"] * math.exp(-elapsed / values["decay"])
        found.append((error(level, extra), error(level, 0.0)))
    return found


def stand_in_runs(decks):
    short = {name: decks[("short", name)] for name in benches.NAMES}
    runs = []
    for name, ohm in ROUT_OHM.items():
        runs.append(Run(name, assemble(short["rout"], stand_in("rout_resistor", ohm=ohm)),
                        measures=("rout_min_gohm",)))
    for name, bend in BENDS.items():
        runs.append(Run(name, assemble(short["rout"], stand_in("rout_bent", ohm=BENT_OHM, bend=bend)),
                        measures=("rout_min_gohm",)))
    for name, ohm in (("node", NODE_OHM), ("node_alone", NODE_ALONE_OHM)):
        runs.append(Run(name, assemble(short["node"], stand_in("node_resistor", ohm=ohm)),
                        measures=("rnode_min_gohm",)))
    runs.append(Run("switch", assemble(short["switch"], stand_in("switch_pair", on_ohm=SWITCH_ON,
                                                                 off_ohm=SWITCH_OFF)),
                    measures=("ron_kohm", "roff_gohm", "follow_shift_uv", "follow_shift_level_v")))
    switch_pair = stand_in("switch_pair", on_ohm=SWITCH_ON, off_ohm=SWITCH_OFF)
    for name, values in FOLLOW_CASES.items():
        follower = stand_in("follower_ideal", gain=FOLLOW_GAIN, offset=FOLLOW_OFFSET, ohm=FOLLOW_OHM,
                            start=FOLLOW_START, **values)
        runs.append(Run(name, assemble(with_follower(short["switch"], name, follower), switch_pair),
                        measures=("follow_shift_uv", "follow_shift_level_v")))
    runs.append(Run("loop", assemble(short["loop"], stand_in("loop_two_pole", **loop_values())),
                    raws=("loop_100mv.raw", "loop_800mv.raw")))
    ramp_bank = stand_in("ramp_bank", farad=BANK, ampere=RAMP_CHARGE, on_ohm=RESET_ON, m1d=M1D_LEVEL, kick=M1D_KICK)
    runs.append(Run("ramp", assemble(short["ramp"], ramp_bank), measures=("latest_count", "end_count"),
                    raws=tuple(f"ramp_{name}.raw" for name in PATTERNS)))
    bank = stand_in("reset_bank", farad=BANK, ampere=CHARGE, on_ohm=RESET_ON)
    reset_figures = ("settle_uv", "peak_ma", "charge_pc", "end_level_v", "static_na")
    runs.append(Run("reset", assemble(short["reset"], bank), measures=reset_figures))
    runs.append(Run("reset_full", assemble(decks[("full", "reset")], bank), measures=reset_figures))
    leaking = stand_in("reset_leak", farad=BANK, ampere=CHARGE, on_ohm=RESET_ON, leak_ohm=LEAK_OHM)
    runs.append(Run("reset_leak", assemble(short["reset"], leaking), measures=reset_figures))
    for name, (always, phase) in SUPPLY_RUNS.items():
        runs.append(Run(name, assemble(short["supply"], stand_in(name, always_ohm=always, phase_ohm=phase)),
                        measures=("idd_ua", "idd_charge_ua", "idd_reset_ua")))
    direct = direct_deck(decks)
    for name, squeeze in OP_SQUEEZES.items():
        runs.append(Run(name, assemble(decks[("full", "op")], op_stand_in(squeeze))))
        runs.append(Run(f"{name}_direct", assemble(direct, op_stand_in(squeeze))))
    return runs


@pytest.fixture(scope="module")
def results(decks):
    runs = stand_in_runs(decks)
    return {result.run.name: result for result in spice.run_all(runs, root=RUNS, workers=3)}


# rout
@pytest.mark.parametrize("name", list(ROUT_OHM))
def test_rout_of_resistor(results, name):
    read = results[name].measures["rout_min_gohm"]
    assert read == pytest.approx(ROUT_OHM[name] / 1e9, rel=1e-3)
    assert (read >= ROUT_LIMIT) == (ROUT_OHM[name] / 1e9 > ROUT_LIMIT)


@pytest.mark.parametrize("name, least", [("rout_least_low", 0), ("rout_least_high", -1)])
def test_rout_least_level(results, name, least):
    hand = [1 / (1 / BENT_OHM + BENDS[name] * (level - 0.45)) / 1e9 for level in SHORT_LEVELS]
    assert series(results[name], "level_v", 15) == pytest.approx(SHORT_LEVELS, abs=1e-9)
    assert series(results[name], "rout_gohm", 15) == pytest.approx(hand, rel=1e-3)
    assert min(hand) == hand[least] == pytest.approx(BENT_LEAST / 1e9, rel=1e-9)
    assert results[name].measures["rout_min_gohm"] == pytest.approx(min(hand), rel=1e-3)


# node
def test_node_resistance(results):
    # The load stages alone read 33 to 64 GOhm at tt, 13 % of the node conductance at 5 GOhm, so the
    # hand figure puts the resistor in parallel with what they read.
    alone = [value * 1e9 for value in series(results["node_alone"], "rnode_gohm", 15)]
    hand = [parallel(NODE_OHM, ohm) / 1e9 for ohm in alone]
    assert series(results["node"], "rnode_gohm", 15) == pytest.approx(hand, rel=1e-2)
    assert results["node"].measures["rnode_min_gohm"] == pytest.approx(min(hand), rel=1e-2)
    assert results["node_alone"].measures["rnode_min_gohm"] == pytest.approx(min(alone) / 1e9, rel=1e-5)


# switch
def test_switch_resistances(results):
    measures = results["switch"].measures
    assert measures["ron_kohm"] == pytest.approx(2 * SWITCH_ON / 1e3, rel=5e-3)
    assert measures["roff_gohm"] == pytest.approx(SWITCH_OFF / 1e9, rel=5e-3)
    assert series(results["switch"], "roff_level_gohm", 15) == pytest.approx([SWITCH_OFF / 1e9] * 15, rel=5e-3)


@pytest.mark.parametrize("case, level", [("follow_grows", HIGH), ("follow_decays", LOW)])
def test_switch_follow_of_ideal_follower(results, case, level):
    result = results[case]
    hand = follow_hand(case)
    assert series(result, "follow_level_v", 15) == pytest.approx(SHORT_LEVELS, abs=1e-9)
    assert series(result, "follow_error_v", 15) == pytest.approx([each for each, _ in hand], rel=0, abs=1e-8)
    assert series(result, "follow_dc_error_v", 15) == pytest.approx([each for _, each in hand], rel=0, abs=2e-8)

    # the largest difference, at the top of the span for a drift and at the bottom for a decaying kick
    shifts = [abs(each - static) * 1e6 for each, static in hand]
    assert max(shifts) == shifts[SHORT_LEVELS.index(level)] > 150
    assert result.measures["follow_shift_uv"] == pytest.approx(max(shifts), rel=0, abs=0.05)
    assert result.measures["follow_shift_level_v"] == pytest.approx(level, abs=1e-9)


def test_switch_follow_of_kit_follower(results):
    # the stand-in top cell's own follower, read against the figures that the deck prints
    result = results["switch"]
    moving = series(result, "follow_error_v", 15)
    static = series(result, "follow_dc_error_v", 15)
    shifts = [abs(each - still) * 1e6 for each, still in zip(moving, static)]
    assert result.measures["follow_shift_uv"] == pytest.approx(max(shifts), rel=0, abs=0.05)
    assert result.measures["follow_shift_level_v"] == SHORT_LEVELS[shifts.index(max(shifts))]
    assert max(abs(value) for value in static) < 0.05


def test_switch_without_follower(decks):
    deck = with_follower(decks[("short", "switch")], "no_follower", "")
    run = Run("follow_missing", assemble(deck, stand_in("switch_pair", on_ohm=SWITCH_ON, off_ohm=SWITCH_OFF)))
    with pytest.raises(SimulationError, match="ngspice reported a failure"):
        spice.run_one(run, root=RUNS)


def post(command, result, monkeypatch, capsys):
    """What pacro.ramp.measure prints for a run, as signoff's post would read it."""
    monkeypatch.chdir(REPO)
    monkeypatch.setenv("SIGNOFF_DIR", str(result.folder))
    code = measure.main([command, DESIGN])
    out, err = capsys.readouterr()
    assert code == 0, err
    return [(name, float(value)) for name, value in (line.split(" = ") for line in out.splitlines())]


# loop
def test_loop_margins(results, monkeypatch, capsys):
    printed = post("loop", results["loop"], monkeypatch, capsys)
    margins = {f"{value * 1000:.0f}mv": following for (name, value), (next_name, following)
               in zip(printed, printed[1:]) if name == "level_v" and next_name == "phase_margin_deg"}
    assert sorted(margins) == sorted(LOOP_TARGETS)
    for tag, target in LOOP_TARGETS.items():
        assert loop_hand(tag) == pytest.approx(target, abs=1e-3)
        assert margins[tag] == pytest.approx(loop_hand(tag), abs=1.0), tag


# reset
def reset_hand():
    swing = CHARGE * WINDOW / BANK
    resistance = RESET_ON + VSTART_OHM
    # the switch closes half way up the rst edge
    residual = swing * math.exp(-(RESET - EDGE / 2) / (BANK * resistance))
    return {"end_level_v": VSTART + swing, "peak_ma": swing / resistance * 1e3,
            "charge_pc": BANK * (swing - residual) * 1e12, "settle_uv": residual * 1e6}


def test_reset_end_level(results):
    assert results["reset"].measures["end_level_v"] == pytest.approx(reset_hand()["end_level_v"], rel=1e-3)


@pytest.mark.parametrize("figure", ["peak_ma", "charge_pc"])
def test_reset_current(results, figure):
    assert results["reset"].measures[figure] == pytest.approx(reset_hand()[figure], rel=2e-2)


def test_reset_settle(results):
    assert results["reset"].measures["settle_uv"] == pytest.approx(reset_hand()["settle_uv"], rel=2e-2)


def test_reset_settle_full_form(results):
    assert results["reset_full"].measures["settle_uv"] == pytest.approx(reset_hand()["settle_uv"], rel=2e-2)


def test_reset_static_current_of_a_leak(results):
    # vstart feeds the leak through its 200 Ohm and the switch
    hand = VSTART / (VSTART_OHM + RESET_ON + LEAK_OHM) * 1e9
    assert results["reset_leak"].measures["static_na"] == pytest.approx(hand, rel=2e-2)

    # The leak holds the ramp below vstart by that current through both resistances, and the discharge
    # from the end level heads for that lower level.
    measures = results["reset_leak"].measures
    series_ohm = VSTART_OHM + RESET_ON
    final = VSTART * LEAK_OHM / (LEAK_OHM + series_ohm)
    tau = BANK * parallel(series_ohm, LEAK_OHM)
    residual = (measures["end_level_v"] - final) * math.exp(-(RESET - EDGE / 2) / tau) - (VSTART - final)
    assert measures["settle_uv"] == pytest.approx(abs(residual) * 1e6, rel=2e-2)


@pytest.mark.parametrize("name", ["reset", "reset_full"])
def test_reset_static_current_without_a_leak(results, name):
    # what is left of the discharge 16 time constants on is some 0.05 nA
    assert results[name].measures["static_na"] < 0.1


# ramp
def test_ramp_window_counts(results, bench):
    measures = results["ramp"].measures
    # the 0.806 V crossing at the nominal slope is 216.8 us after rst falls, count 4336; the gates of the load
    # stages slow the ramp by a few counts
    latest = int(measures["latest_count"])
    assert latest == measures["latest_count"] and abs(latest - 4336) <= 3
    assert measures["end_count"] == bench.window.end_count([latest])
    assert bench.window.end_count([4336]) == 4518


def test_ramp_read_window_on_stand_in(results, bench):
    measures = results["ramp"].measures
    times = bench.read_times(int(measures["latest_count"]), int(measures["end_count"]))
    for name in PATTERNS:
        plot = results["ramp"].plots[f"ramp_{name}.raw"]
        time, rst = np.real(plot["time"]), np.real(plot["v(rst)"])
        assert measure.falls(time, rst)[1] == pytest.approx(times["fall"] + EDGE / 2, abs=1e-9), name
        assert measure.rises(time, rst)[-1] == pytest.approx(times["rise"] + EDGE / 2, abs=1e-9), name
        assert time[-1] == pytest.approx(times["stop"], abs=1e-9), name
        levels = np.real(plot["v(level1)"])
        assert levels[0] == pytest.approx(0.78, abs=1e-9)
        assert levels[-1] == pytest.approx(bench.patterns[name][0], abs=1e-9)


def test_ramp_command_on_stand_in(results, monkeypatch, capsys):
    read = dict(post("ramp", results["ramp"], monkeypatch, capsys))
    measures = results["ramp"].measures
    # the window ends end_count counts after rst falls, on a ramp of the nominal slope from vstart
    level = VSTART + RAMP_CHARGE / BANK * measures["end_count"] / 20e6
    assert read["end_level_v"] == pytest.approx(level, abs=3e-3)
    assert read["m1d_excursion_mv"] == pytest.approx(M1D_KICK * 1e3, abs=1e-3)


# supply
@pytest.mark.parametrize("name", list(SUPPLY_RUNS))
def test_supply_phases(results, name):
    always, phase = SUPPLY_RUNS[name]
    base = SUPPLY / always * 1e6
    extra = SUPPLY / (phase + PHASE_SWITCH_ON) * 1e6
    # the switch turns half way up or down the rst edge at the start of the reset
    late = (EDGE / 2) / RESET
    if name == "supply_reset_high":
        charge, reset = base, base + extra * (1 - late)
    else:
        charge, reset = base + extra, base + extra * late
    measures = results[name].measures
    assert measures["idd_charge_ua"] == pytest.approx(charge, rel=5e-3)
    assert measures["idd_reset_ua"] == pytest.approx(reset, rel=5e-3)
    assert measures["idd_ua"] == pytest.approx(max(charge, reset), rel=5e-3)
    assert measures["idd_ua"] == max(measures["idd_charge_ua"], measures["idd_reset_ua"])


# op
def op_figures(result):
    return {figure: series(result, figure, 15) for figure in OP_FIGURES}


@pytest.mark.parametrize("name", list(OP_SQUEEZES))
def test_op_copies_read_as_devices(results, name):
    copies, direct = op_figures(results[name]), op_figures(results[f"{name}_direct"])
    assert "@n.xdut." not in results[name].run.deck.lower()
    assert "@n.xdut.x" in results[f"{name}_direct"].run.deck.lower()
    for figure in OP_FIGURES:
        assert copies[figure] == direct[figure], figure


@pytest.mark.parametrize("name", list(OP_SQUEEZES))
def test_op_headroom_least_group(results, name):
    figures = op_figures(results[name])
    least = OP_LEAST[name]
    for level in range(15):
        rooms = {label: figures[f"headroom_{label}_mv"][level] for label in LABELS}
        others = [room for label, room in rooms.items() if label != least]
        assert rooms[least] < min(others) - 50, rooms
        assert figures["headroom_mv"][level] == rooms[least]


def test_op_input_margin(results):
    hand = (OP_CS - OP_G2 - 4 * 8.617333e-5 * (27 + 273.15)) * 1e3 - INPUT_NEED_MV
    for name in OP_SQUEEZES:
        assert series(results[name], "input_margin_mv", 15) == pytest.approx([hand] * 15, abs=1e-3), name


def test_op_net_lost_in_extraction(decks):
    # a net that the copies read but the netlist no longer has leaves the E source's input floating
    cells = op_stand_in(OP_SQUEEZES["op_sink_squeezed"]).replace("msa_s", "n99")
    run = Run("op_net_lost", assemble(decks[("short", "op")], cells))
    with pytest.raises(SimulationError, match="ngspice reported a failure"):
        spice.run_one(run, root=RUNS)


# read-out
def test_missing_figure(results):
    result = results["switch"]
    with pytest.raises(SimulationError, match="measure ron_mohm is missing"):
        spice.parse_measures(result.log.read_text(), ["ron_kohm", "ron_mohm"], result.log)
    with pytest.raises(SimulationError, match="rout_gohm is printed 0 times"):
        series(result, "rout_gohm", 15)
