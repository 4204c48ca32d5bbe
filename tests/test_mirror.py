import pytest

from drawn_cells import drawn, gates, labels, ring_is_closed, schematic, schematic_fingers
from pacro.layout import mirror
from pacro.layout.draw import LayoutError, region
from pacro.layout.layers import ACTIV, NWELL


def test_gates_match_schematic():
    layout, cell = drawn(mirror)
    expected = schematic_fingers(mirror.CELL)
    found = gates(cell)
    # one dummy at each end, the same size as the fingers
    assert len(found) == len(expected) + 2
    sizes = sorted((round(gate.height(), 3), round(gate.width(), 3)) for gate in found[1:-1])
    assert sizes == expected


def test_common_centroid():
    layout, cell = drawn(mirror)
    found = gates(cell)
    reference = found[1:3] + found[4:6]
    centre = sum(gate.center().x for gate in reference) / len(reference)
    assert centre == pytest.approx(found[3].center().x, abs=0.001)


def test_ports_are_labelled():
    layout, cell = drawn(mirror)
    ports, _ = schematic(mirror.CELL)
    assert tuple(ports) == mirror.PORTS
    assert labels(cell) == set(ports)


def test_ring_is_closed_ntap():
    layout, cell = drawn(mirror)
    assert ring_is_closed(cell)
    assert (region(cell, ACTIV) - region(cell, NWELL)).is_empty()


def test_other_sizes():
    layout, cell = drawn(mirror, width=1.0, length=0.5, ratio=6)
    assert len(gates(cell)) == 9
    assert labels(cell) == set(mirror.PORTS)


def test_garbled_sizes():
    with pytest.raises(LayoutError, match="ratio must be even"):
        drawn(mirror, ratio=3)
    with pytest.raises(LayoutError, match="ratio"):
        drawn(mirror, ratio=0)
    with pytest.raises(LayoutError, match="width = 10.005 is above the maximum"):
        drawn(mirror, width=10.005)
    with pytest.raises(LayoutError, match="length = 0.125 is below the minimum"):
        drawn(mirror, length=0.125)
    with pytest.raises(LayoutError, match="width"):
        drawn(mirror, width=-4)
