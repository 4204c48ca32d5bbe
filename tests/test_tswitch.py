import pytest

from drawn_cells import drawn, gates, labels, schematic, schematic_fingers
from pacro.layout import tswitch
from pacro.layout.draw import LayoutError, region
from pacro.layout.layers import NWELL, PSD
from pacro.rules import ring_is_closed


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
