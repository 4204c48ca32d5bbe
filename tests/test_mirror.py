import klayout.db as db
import pytest

from drawn_cells import drawn, gates, labels, pins, schematic, schematic_fingers
from pacro.layout import mirror
from pacro.layout.draw import LayoutError, region
from pacro.layout.layers import ACTIV, CONT, GATPOLY, NWELL, VIA1
from pacro.rules import ring_is_closed

OTHER_SIZES = {"width": 1.0, "length": 0.5, "ratio": 6}


class Row:
    """Gates and diffusion strips of the drawn row, with the real fingers found from the iref strap."""

    def __init__(self, cell):
        self.dbu = cell.layout().dbu
        self.ports = pins(cell)
        poly = region(cell, GATPOLY)
        inside_ring = db.Region([polygon for polygon in region(cell, ACTIV).each() if polygon.holes() == 0])
        self.strips = inside_ring - poly
        self.gates = gates(cell)
        strap = poly.interacting(region(cell, CONT) & self.ports["iref"])
        self.real = [gate for gate in self.gates if not strap.interacting(self.shape(gate)).is_empty()]
        # a strip is on m1d where a Via1 under the m1d pin lands on it, not merely where the pin passes over
        self.m1d = self.strips.interacting(region(cell, VIA1) & self.ports["m1d"])

    def shape(self, gate, grow=0):
        return db.Region(gate.to_itype(self.dbu)).sized(grow, 0)

    def beside(self, gate):
        """Strips on either side of a gate."""
        return self.strips.interacting(self.shape(gate, grow=1))

    def shared_areas(self, gate):
        """Area of each strip beside a gate in um2, split evenly among the gates on it."""
        areas = []
        for strip in self.beside(gate).each():
            neighbours = [other for other in self.gates
                          if not db.Region(strip).interacting(self.shape(other, grow=1)).is_empty()]
            areas.append(strip.area() * self.dbu ** 2 / len(neighbours))
        return sorted(areas)


def test_gates_match_schematic():
    layout, cell = drawn(mirror)
    expected = schematic_fingers(mirror.CELL)
    found = gates(cell)
    # the five dummies with every terminal on vdd are not in the schematic
    assert len(found) == len(expected) + 5
    sizes = {(round(gate.height(), 3), round(gate.width(), 3)) for gate in found}
    assert sizes == set(expected)


@pytest.mark.parametrize("sizes", [{}, OTHER_SIZES])
def test_m1_is_the_centre_finger(sizes):
    layout, cell = drawn(mirror, **sizes)
    row = Row(cell)
    on_m1d = [gate for gate in row.real if not (row.beside(gate) & row.m1d).is_empty()]
    assert len(on_m1d) == 1
    m1 = on_m1d[0]
    assert m1 == row.gates[len(row.gates) // 2]

    references = [gate for gate in row.real if gate != m1]
    assert len(references) == sizes.get("ratio", 4)
    centre = sum(gate.center().x for gate in references) / len(references)
    assert centre == pytest.approx(m1.center().x, abs=0.001)


@pytest.mark.parametrize("sizes", [{}, OTHER_SIZES])
def test_m1_sees_the_diffusion_of_a_reference_finger(sizes):
    layout, cell = drawn(mirror, **sizes)
    row = Row(cell)
    m1 = next(gate for gate in row.real if not (row.beside(gate) & row.m1d).is_empty())
    expected = row.shared_areas(m1)
    assert len(expected) == 2
    for gate in row.real:
        assert row.shared_areas(gate) == pytest.approx(expected, abs=1e-6)


def test_source_and_drain_areas_at_the_default_size():
    # a 4 um finger between two gates owns half of a 0.38 um strip on each side
    layout, cell = drawn(mirror)
    row = Row(cell)
    for gate in row.real:
        assert row.shared_areas(gate) == pytest.approx([0.76, 0.76], abs=1e-6)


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
    layout, cell = drawn(mirror, **OTHER_SIZES)
    # three islands, each with a dummy at both ends
    assert len(gates(cell)) == 13
    assert labels(cell) == set(mirror.PORTS)
    assert ring_is_closed(cell)


def test_garbled_sizes():
    with pytest.raises(LayoutError, match="ratio must be even"):
        drawn(mirror, ratio=3)
    with pytest.raises(LayoutError, match="ratio"):
        drawn(mirror, ratio=0)
    with pytest.raises(LayoutError, match="width = 10.005 is above the maximum of 10.0"):
        drawn(mirror, width=10.005)
    with pytest.raises(LayoutError, match="length = 0.125 is below the minimum of 0.13"):
        drawn(mirror, length=0.125)
    with pytest.raises(LayoutError, match="width"):
        drawn(mirror, width=-4)
