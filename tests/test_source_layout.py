import copy
import json
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from pacro.layout import description, source
from pacro.layout.draw import LayoutError, new_layout, region
from pacro.layout.extracted import agreement, diffusion
from pacro.layout.layers import ACTIV, CONT, GATPOLY, METAL1, METAL4_TEXT, RECOG_DIODE
from pacro.ramp import cells
from pacro.ramp.circuit import Cell
from pacro.ramp.devices import pmos_drain

CASES = Path(__file__).parent / "cases" / "layout"
RAMP12 = CASES / "ramp12_cells.json"
RAMP10 = CASES / "ramp10_cells.json"


def drawn_from(path, name):
    layout = new_layout()
    cell, placed = source.draw(layout, description.load(path, name))
    return layout, cell, placed


@pytest.fixture(scope="module", params=[(RAMP12, "ramp12_source"), (RAMP10, "ramp10_source")],
                ids=["ramp12", "ramp10"])
def drawn(request):
    path, name = request.param
    return (path, name) + drawn_from(path, name)


def gate_boxes(layout, cell):
    return [shape.bbox().to_dtype(layout.dbu) for shape in (region(cell, GATPOLY) & region(cell, ACTIV)).each()]


def stack_gates(layout, cell, placed):
    """Gates read from the drawn geometry, by the array column whose Activ holds them."""
    array = placed[0]
    gates = gate_boxes(layout, cell)
    found = []
    for stack in array.stacks:
        inside = sorted((gate for gate in gates if stack.active.contains(gate.center())), key=lambda gate: gate.left)
        found.append((stack, inside))
    return found


def centroid(boxes):
    return (sum(each.center().x for each in boxes) / len(boxes), sum(each.center().y for each in boxes) / len(boxes))


def test_reference_and_charging_units_share_a_centroid(drawn):
    _, _, layout, cell, placed = drawn
    units = {"M1": [], "MR": [], "MC": []}
    for stack, gates in stack_gates(layout, cell, placed):
        if stack.label is not None:
            units[stack.label].extend(gates[1:-1])
    pitch = placed[0].stacks[1].active.bottom - placed[0].stacks[0].active.bottom
    first, reference = centroid(units["M1"]), centroid(units["MR"])
    assert abs(first[0] - reference[0]) < 1e-6
    assert abs(first[1] - reference[1]) <= pitch


def test_centroid_order_keeps_every_label_near_the_middle():
    for counts in ({"M1": 5, "MR": 20, "MC": 1}, {"M1": 1, "MR": 4, "MC": 1}, {"M1": 3, "MR": 7, "MC": 2}):
        order = source.centroid_order(counts)
        assert sorted(order) == sorted(label for label, count in counts.items() for _ in range(count))
        middle = (len(order) - 1) / 2
        for label in counts:
            positions = [index for index, each in enumerate(order) if each == label]
            assert abs(sum(positions) / len(positions) - middle) <= 1.0
    with pytest.raises(LayoutError, match="whole number of columns"):
        source.centroid_order({"M1": 0, "MR": 4})
    with pytest.raises(LayoutError, match="whole number of columns"):
        source.centroid_order({"M1": 2.5, "MR": 4})


def test_every_real_unit_has_a_neighbour_on_each_side(drawn):
    _, _, layout, cell, placed = drawn
    columns = stack_gates(layout, cell, placed)
    all_gates = [gate for _, gates in columns for gate in gates]
    for stack, gates in columns:
        if stack.label is None:
            continue
        for index in range(1, len(gates) - 1):
            gate = gates[index]
            assert gates[index - 1].right < gate.left and gates[index + 1].left > gate.right
            above = [other for other in all_gates if other.left == gate.left and other.bottom > gate.top]
            below = [other for other in all_gates if other.left == gate.left and other.top < gate.bottom]
            assert above and below, f"a unit of {stack.label} at {gate} sits at the edge of the array"


def test_stacks_have_the_gate_count_and_size_of_the_description(drawn):
    path, name, layout, cell, placed = drawn
    found = description.load(path, name)
    for stack, gates in stack_gates(layout, cell, placed):
        label = stack.label or "M1"
        columns = description.columns(found, label)
        unit = columns[0][0]
        assert len(gates) == len(columns[0]) + 2
        for gate in gates:
            assert gate.height() == pytest.approx(unit.w, abs=1e-6)
            assert gate.width() == pytest.approx(unit.l, abs=1e-6)


def test_every_port_is_labelled_on_metal(drawn):
    _, _, layout, cell, _ = drawn
    texts = {shape.text_string for shape in cell.shapes(layout.layer(*METAL4_TEXT)).each() if shape.is_text()}
    assert texts == set(source.PORTS)


def test_every_gate_only_net_has_a_diode_joined_to_its_gates_on_metal1(drawn):
    path, name, layout, cell, _ = drawn
    found = description.load(path, name)
    plain = Cell(name, found.ports, [device for device in found.devices if device.kind != "dpantenna"])
    nets = cells.gate_only_nets(plain)
    diodes = {device.pins["anode"]: device for device in found.devices if device.kind == "dpantenna"}
    assert nets and sorted(diodes) == nets
    assert all(device.pins["cathode"] == "vdd" for device in diodes.values())

    def gate_sizes(net):
        return {(round(each.w / each.ng, 3), round(each.l, 3)) for each in found.devices
                if each.kind in ("nmos", "pmos") and each.pins["g"] == net}

    # every gate under a strap on the diode's Metal1 is one of its net's
    junctions = region(cell, ACTIV) & region(cell, RECOG_DIODE)
    assert junctions.count() == len(nets)
    metal, poly, active = region(cell, METAL1), region(cell, GATPOLY), region(cell, ACTIV)
    for junction in junctions.each():
        joined = metal.interacting(db.Region(junction))
        gates = poly.interacting(region(cell, CONT) & poly & joined) & active
        assert not gates.is_empty()
        sizes = {(round(each.bbox().height() * layout.dbu, 3), round(each.bbox().width() * layout.dbu, 3))
                 for each in gates.each()}
        owners = [net for net in diodes if sizes <= gate_sizes(net)]
        assert len(owners) == 1
        device = diodes[owners[0]]
        assert junction.area() * layout.dbu ** 2 == pytest.approx(device.w * device.l, abs=1e-9)


def test_gate_only_nets_of_a_small_cell():
    cell = Cell("small", ["a", "b", "vss"])
    cell.add("MA", "nmos", 1.0, 0.13, d="b", g="a", s="vss", b="vss")
    cell.add("MB", "nmos", 1.0, 0.13, d="vss", g="b", s="vss", b="vss")
    cell.add("MC", "nmos", 1.0, 0.13, d="vss", g="inner", s="vss", b="vss")
    cell.add("CA", "cmim", 5.0, 5.0, plus="capped", minus="vss")
    cell.add("MD", "nmos", 1.0, 0.13, d="vss", g="capped", s="vss", b="vss")
    assert cells.gate_only_nets(cell) == ["a", "inner"]
    cells.add_antenna_diodes(cell, "dantenna", "vss")
    assert [(each.name, each.pins) for each in cell.devices if each.kind == "dantenna"] == [
        ("DA", {"anode": "vss", "cathode": "a"}), ("DINNER", {"anode": "vss", "cathode": "inner"})]
    assert cells.gate_only_nets(cell) == []
    other = Cell("other", ["a", "vdd"])
    other.add("MA", "pmos", 1.0, 0.13, d="vdd", g="a", s="vdd", b="vdd")
    cells.add_antenna_diodes(other, "dpantenna", "vdd")
    assert other.devices[-1].pins == {"anode": "a", "cathode": "vdd"}


def edited(tmp_path, change):
    found = json.loads(RAMP12.read_text())
    change(found["cells"]["ramp12_source"]["devices"])
    path = tmp_path / "cells.json"
    path.write_text(json.dumps(found))
    return path


def test_a_diode_off_its_rail_fails(tmp_path):
    def change(devices):
        next(each for each in devices if each["kind"] == "dpantenna")["pins"]["cathode"] = "vss"
    with pytest.raises(LayoutError, match="DRST has its cathode on vss, the ntap ring around it is on vdd"):
        drawn_from(edited(tmp_path, change), "ramp12_source")


def test_a_diode_in_fingers_fails(tmp_path):
    def change(devices):
        next(each for each in devices if each["kind"] == "dpantenna")["ng"] = 2
    with pytest.raises(LayoutError, match="diode DRST has ng = 2"):
        drawn_from(edited(tmp_path, change), "ramp12_source")


def test_a_missing_device_fails_by_name(tmp_path):
    path = edited(tmp_path, lambda devices: devices.remove(next(each for each in devices if each["name"] == "M2")))
    with pytest.raises(LayoutError, match="no device M2"):
        drawn_from(path, "ramp12_source")


def test_a_missing_dummy_fails_by_name(tmp_path):
    path = edited(tmp_path, lambda devices: devices.remove(next(each for each in devices
                                                                if each["name"] == "M2_DR")))
    with pytest.raises(LayoutError, match="no dummy M2_DR"):
        drawn_from(path, "ramp12_source")


def test_a_device_the_layout_has_no_place_for_fails(tmp_path):
    def add(devices):
        extra = copy.deepcopy(next(each for each in devices if each["name"] == "MU"))
        extra["name"] = "MX"
        devices.append(extra)
    with pytest.raises(LayoutError, match="no place for MX"):
        drawn_from(edited(tmp_path, add), "ramp12_source")


@pytest.mark.parametrize("width", ["wide", None, float("nan"), True])
def test_a_width_that_is_not_a_number_fails(tmp_path, width):
    def change(devices):
        next(each for each in devices if each["name"] == "MPA")["w"] = width
    with pytest.raises(LayoutError, match="width of MPA is not a number"):
        drawn_from(edited(tmp_path, change), "ramp12_source")


def test_a_garbled_or_absent_description_fails(tmp_path):
    with pytest.raises(LayoutError, match="no cell description"):
        description.load(tmp_path / "absent.json", "ramp12_source")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(RAMP12.read_text()[:500])
    with pytest.raises(LayoutError, match="is not JSON"):
        description.load(garbled, "ramp12_source")
    with pytest.raises(LayoutError, match="describes no cell nokit_source"):
        description.load(RAMP12, "nokit_source")


def test_interdigitated_pair_gives_each_device_its_fingers():
    from pacro.ramp.circuit import Device

    for fingers in (1, 2, 3, 4):
        first = Device("MPA", "pmos", {"d": "na", "g": "lsr", "s": "cs", "b": "vdd"}, 2.0 * fingers, 1.0, fingers)
        second = Device("MPB", "pmos", {"d": "ga", "g": "lsm", "s": "cs", "b": "vdd"}, 2.0 * fingers, 1.0, fingers)
        gates, nets, _, width, _ = source.interdigitated(first, second)
        assert gates.count("lsr") == gates.count("lsm") == fingers
        assert width == 2.0
        for index, gate in enumerate(gates):
            drain = "na" if gate == "lsr" else "ga"
            assert drain in (nets[index], nets[index + 1]) and "cs" in (nets[index], nets[index + 1])
        # both sources joined, drains apart
        assert nets[0] == "na"
    other = Device("MPB", "pmos", {"d": "ga", "g": "lsm", "s": "cs", "b": "vdd"}, 4.0, 0.5, 2)
    with pytest.raises(LayoutError, match="not one pair"):
        source.interdigitated(Device("MPA", "pmos", {"d": "na", "g": "lsr", "s": "cs", "b": "vdd"}, 4.0, 1.0, 2), other)


# M2's drain on the extracted netlist

def extract(tmp_path, path, name):
    """Draw the cell, write its schematic from the same description and extract it with signoff."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed, so the cell cannot be extracted")
    found = description.load(path, name)
    layout = new_layout()
    source.draw(layout, found)
    layout.write(str(tmp_path / f"{name}.gds"))
    (tmp_path / f"{name}.spice").write_text(found.spice())
    (tmp_path / "extract.toml").write_text(
        'kind = "analog"\nkit = "ihp-sg13g2"\n[library]\nlayout = "{cell}.gds"\nschematic = "{cell}.spice"\n'
        f'[[cell]]\nname = "{name}"\nports = "{" ".join(found.ports)}"\nparasitics = "rc"\n')
    run = subprocess.run(["signoff", "extract", "extract.toml", name], cwd=tmp_path, capture_output=True,
                         text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return (tmp_path / "build" / "extracted" / f"{name}.spice").read_text()


def sized_m2():
    m2 = next(each for each in description.load(RAMP12, "ramp12_source").devices if each.name == "M2")
    return pmos_drain(m2.w, m2.ng)


def test_m2_drain_on_the_extracted_netlist_is_the_one_sized(tmp_path):
    text = extract(tmp_path, RAMP12, "ramp12_source")
    differences = agreement(diffusion(text, "out"), sized_m2())
    assert max(abs(each) for each in differences) < 0.05


def test_m2_with_its_output_on_an_outer_drain_fails(tmp_path):
    def outer(devices):
        m2 = next(each for each in devices if each["name"] == "M2")
        m2["ng"] = 1
        for dummy in devices:
            if dummy["name"] == "M2_DR":
                dummy.update(w=m2["w"], pins={"d": "out", "g": "vdd", "s": "out", "b": "vdd"})
            if dummy["name"] == "M2_DL":
                dummy["w"] = m2["w"]
    path = edited(tmp_path, outer)
    text = extract(tmp_path, path, "ramp12_source")
    with pytest.raises(LayoutError, match="extracted drain area"):
        agreement(diffusion(text, "out"), sized_m2())


# nets that switch with rst, kept apart from the quiet ones

def test_the_nets_that_switch_with_rst_are_found_from_the_description():
    cell = description.load(RAMP12, "ramp12_source")
    assert source.switching(cell) == {"rst", "rstb", "g2", "gt"}


def test_switching_follows_gates_but_not_into_ports_or_supplies():
    from pacro.ramp.circuit import Cell

    cell = Cell("chain", ["vdd", "vss", "rst", "out"])
    cell.add("MA", "nmos", 1.0, 0.13, 1, d="a", g="rst", s="vss", b="vss")
    cell.add("MB", "nmos", 1.0, 0.13, 1, d="b", g="a", s="vss", b="vss")
    cell.add("MC", "nmos", 1.0, 0.13, 1, d="out", g="b", s="vss", b="vss")
    cell.add("MD", "nmos", 1.0, 0.13, 1, d="vdd", g="b", s="c", b="vss")
    cell.add("ME", "nmos", 1.0, 0.13, 1, d="e", g="c", s="vss", b="vss")
    assert source.switching(cell) == {"rst", "a", "b"}


@pytest.mark.parametrize("nets, loud, expected", [
    ({"b", "a"}, set(), ["a", "b"]),
    ({"b", "a", "g"}, {"g"}, ["a", "b", None, None, "g"]),
    ({"b", "h", "a", "g"}, {"h", "g"}, ["a", "b", None, None, "g", None, "h"]),
    ({"h", "g"}, {"g", "h"}, ["g", None, "h"]),
    (set(), {"g"}, []),
])
def test_lanes_part_the_switching_nets(nets, loud, expected):
    assert source.lanes(nets, loud) == expected


def test_groups_are_right_aligned_next_to_the_spines(drawn):
    _, _, _, _, placed = drawn
    rights = {round(part.ring[2], 3) for part in placed}
    assert len(rights) == 1
