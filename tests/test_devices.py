import pytest

from pacro.ramp import devices
from pacro.ramp.devices import SizingError, TooWide


@pytest.mark.parametrize("device, corner, current", [("nmos", "ff_hot", 20e-9), ("pmos", "ss_hot", 20e-9),
                                                     ("nmos", "tt", 2e-6)])
def test_diode_carries_its_current_with_drain_at_gate(device, corner, current):
    point = devices.diode(device, corner, 10.0, 1.0, current)
    assert point.ids == pytest.approx(current, rel=2e-3)
    # at_gate rounds the drain voltage to 1 mV
    assert point.vds == pytest.approx(point.vgs, abs=1e-3)


def test_bisection_on_gate_and_drain_together_lands_where_the_iteration_does():
    iterated = devices.diode("nmos", "tt", 10.0, 1.0, 1e-6)
    bisected = devices.gate_for("nmos", "tt", 10.0, 1.0, 1e-6, lambda vgs: vgs, 0.0, None, "short", "wide")
    assert bisected.vgs == pytest.approx(iterated.vgs, abs=5e-4)
    assert bisected.ids == pytest.approx(1e-6, rel=2e-3)


def test_a_current_out_of_reach_either_way_is_refused():
    with pytest.raises(TooWide, match="at 0.0"):
        devices.gate_for("nmos", "tt", 0.13, 10.0, 1e-15, lambda vgs: vgs, 0.0, None, "short", "at {low:.1f}")
    with pytest.raises(SizingError, match="short"):
        devices.gate_for("nmos", "tt", 10.0, 0.15, 1e-2, lambda vgs: vgs, 0.0, None, "short", "wide")
