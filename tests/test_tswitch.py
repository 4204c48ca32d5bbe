from types import SimpleNamespace

import pytest

from drawn_cells import drawn, gates, labels
from pacro.layout import build, tswitch
from pacro.layout.draw import LayoutError, region
from pacro.layout.layers import NWELL, PSD
from pacro.ramp import cells
from pacro.rules import ring_is_closed

SIZED = SimpleNamespace(design=SimpleNamespace(name="ramp12"), switch=SimpleNamespace(width=2.5, fingers=2))


def description_fingers(cell):
    """Sorted (finger width, length) of every finger of a cell description, in um."""
    return sorted((round(device.w / device.ng, 3), device.l) for device in cell.devices for _ in range(device.ng))


def test_gates_match_the_cell_description():
    description = cells.switch_cell(SIZED)
    layout, cell = drawn(tswitch, width=SIZED.switch.width, fingers=SIZED.switch.fingers)
    found = sorted((round(gate.height(), 3), round(gate.width(), 3)) for gate in gates(cell))
    assert found == description_fingers(description)


def test_ports_are_labelled():
    layout, cell = drawn(tswitch, width=SIZED.switch.width, fingers=SIZED.switch.fingers)
    assert tuple(cells.SWITCH_PORTS) == tswitch.PORTS
    assert labels(cell) == set(tswitch.PORTS)


def test_layout_takes_the_switch_size_of_the_sizing(tmp_path):
    sizing = tmp_path / "sizing.json"
    sizing.write_text('{"switch": {"width_um": 3.0, "fingers": 2}, "side_um": 74.8, "units": 17}')
    assert build.sized(sizing) == {"ramp12_tswitch": {"width": 3.0, "fingers": 2},
                                   "ramp12_cunit": {"width": 74.8, "length": 74.8},
                                   "ramp12": {"switch_width": 3.0, "switch_fingers": 2, "side": 74.8, "units": 17}}
    for garbled in ('{"switch": {"width_um": "wide", "fingers": 2}, "side_um": 74.8}',
                    '{"switch": {"width_um": 3.0}, "side_um": 74.8}',
                    '{"switch": {"width_um": 3.0, "fingers": 2.0}, "side_um": 74.8}',
                    '{"switch": {"width_um": 3.0, "fingers": 2}}', '{"switch": {"width_um": 3.0, "fingers": 2}, '
                    '"side_um": "wide"}', '{"switch": {"width_um": 3.0, "fingers": 2}, "side_um": 74.8}',
                    '{"switch": {"width_um": 3.0, "fingers": 2}, "side_um": 74.8, "units": 17.0}', "{not json"):
        sizing.write_text(garbled)
        with pytest.raises(LayoutError):
            build.sized(sizing)
    with pytest.raises(LayoutError, match="run pacro size first"):
        build.sized(tmp_path / "missing.json")


def test_ring_is_closed_ptap():
    layout, cell = drawn(tswitch)
    assert ring_is_closed(cell)
    assert region(cell, NWELL).is_empty()
    assert not region(cell, PSD).is_empty()


def test_other_sizes():
    layout, cell = drawn(tswitch, width=8.0, length=0.2, fingers=4)
    assert len(gates(cell)) == 8
    assert labels(cell) == set(tswitch.PORTS)


def test_garbled_sizes():
    with pytest.raises(LayoutError, match="fingers must be even"):
        drawn(tswitch, fingers=3)
    with pytest.raises(LayoutError, match="width"):
        drawn(tswitch, width=None)
    with pytest.raises(LayoutError, match="length"):
        drawn(tswitch, length="0.13u")


def test_width_limits_name_the_total_width():
    drawn(tswitch, width=20.0)
    with pytest.raises(LayoutError, match=r"^width = 20.01 um is above the maximum of 20.0 um for 2 fingers, "
                                          r"because no finger may be wider than 10.0 um$"):
        drawn(tswitch, width=20.01)
    drawn(tswitch, width=0.6)
    with pytest.raises(LayoutError, match=r"^width = 0.59 um is below the minimum of 0.6 um for 2 fingers, "
                                          r"because every finger must hold a contact \(Cnt.a \+ 2 Cnt.c = 0.3 um\)$"):
        drawn(tswitch, width=0.59)
    drawn(tswitch, width=1.2, fingers=4)
    with pytest.raises(LayoutError, match=r"^width = 1.19 um is below the minimum of 1.2 um for 4 fingers"):
        drawn(tswitch, width=1.19, fingers=4)


def test_width_that_leaves_the_grid():
    drawn(tswitch, width=5.01)
    with pytest.raises(LayoutError, match=r"^width = 5.005 um does not split into 2 fingers on the 5 nm grid$"):
        drawn(tswitch, width=5.005)
