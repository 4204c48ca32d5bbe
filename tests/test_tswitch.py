import pytest

from drawn_cells import drawn, gates, labels, ring_is_closed, schematic, schematic_fingers
from pacro.layout import tswitch
from pacro.layout.draw import LayoutError, region
from pacro.layout.layers import NWELL, PSD


def test_gates_match_schematic():
    layout, cell = drawn(tswitch)
    expected = schematic_fingers(tswitch.CELL)
    found = sorted((round(gate.height(), 3), round(gate.width(), 3)) for gate in gates(cell))
    assert found == expected


def test_ports_are_labelled():
    layout, cell = drawn(tswitch)
    ports, _ = schematic(tswitch.CELL)
    assert tuple(ports) == tswitch.PORTS
    assert labels(cell) == set(ports)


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
    with pytest.raises(LayoutError, match="width = 10.5 is above the maximum"):
        drawn(tswitch, width=21.0)
    with pytest.raises(LayoutError, match="length"):
        drawn(tswitch, length="0.13u")
