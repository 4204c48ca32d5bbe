import dataclasses
import json
import math
import re
import shutil
import types
from pathlib import Path

import numpy as np
import pytest

from pacro import kit, spice, tables
from pacro.ramp import budget, cells, design as design_file, devices, size, source
from pacro.ramp.size import Margin, Refused

DESIGN = Path("designs/ramp12/design.toml")
RUNS = Path("build/runs/tests/size")
SIZING = Path("build/ramp12/sizing.json")


@pytest.fixture(scope="module")
def design():
    return design_file.load(DESIGN)


@pytest.fixture(scope="module")
def sizing(design):
    return size.size(design)


def refused(margins, name):
    with pytest.raises(Refused) as caught:
        size.check(margins)
    text = str(caught.value)
    print(text)
    assert name in text
    return text


# worst corner

def test_worst_picks_least_and_greatest_in_either_order():
    assert size.worst({"tt": 3.1, "ss_hot": 2.9}, "min") == ("ss_hot", 2.9)
    assert size.worst({"ss_hot": 2.9, "tt": 3.1}, "min") == ("ss_hot", 2.9)
    assert size.worst({"tt": 3.1, "ss_hot": 2.9}, "max") == ("tt", 3.1)
    assert size.worst({"ss_hot": 2.9, "tt": 3.1}, "max") == ("tt", 3.1)


def test_worst_refuses_nothing_and_an_unknown_sense():
    with pytest.raises(devices.SizingError):
        size.worst({}, "min")
    with pytest.raises(devices.SizingError):
        size.worst({"tt": 1.0}, "least")


# refusals

@pytest.mark.parametrize("sense, past, inside", [("min", 2.999, 3.001), ("max", 3.001, 2.999)])
def test_margin_just_past_and_just_inside(sense, past, inside):
    refused([Margin("output resistance", past, 3.0, sense, "GOhm", "ss_hot")], "output resistance")
    size.check([Margin("output resistance", inside, 3.0, sense, "GOhm", "ss_hot")])


def test_every_margin_of_the_sizing_refuses_just_past_its_limit(sizing):
    assert len(sizing.margins) >= 15
    for each in sizing.margins:
        step = 1e-3 * max(abs(each.limit), 1.0)
        past = each.limit - step if each.sense == "min" else each.limit + step
        inside = each.limit + step if each.sense == "min" else each.limit - step
        refused([dataclasses.replace(each, value=past)], each.name)
        size.check([dataclasses.replace(each, value=inside)])


def test_charging_share_and_m2_headroom_are_margins(sizing):
    names = [each.name for each in sizing.margins]
    assert "charging share of the noise" in names and "M2 headroom" in names


def test_the_design_meets_every_margin(sizing):
    for each in sizing.margins:
        print(f"  {each.name}: {each.value:.4g} {each.unit} at {each.corner or 'all'}, limit {each.limit:g}")
        assert each.met


def test_amplifier_input_margin_just_under_its_bound(sizing, design):
    """The design's own input margin (Vsd of the input device less 4 Ut) against a required margin set
    just above and just below it."""
    worst = next(each for each in sizing.margins if each.name == "amplifier input margin")
    for required, passes in ((worst.value + 0.1, False), (worst.value - 0.1, True)):
        changed = dataclasses.replace(design, margins=dataclasses.replace(design.margins, amp_input_mv=required))
        found = size.margins(dataclasses.replace(sizing, design=changed))
        if passes:
            size.check(found)
        else:
            refused(found, "amplifier input margin")


def test_bank_unit_of_5626_um2_is_refused(sizing):
    for area, passes in ((5626.0, False), (5624.0, True)):
        found = size.margins(dataclasses.replace(sizing, side=math.sqrt(area)))
        unit = [each for each in found if each.name == "bank unit area"]
        if passes:
            size.check(unit)
        else:
            refused(unit, "bank unit area")


def test_bank_never_draws_a_unit_above_the_limit():
    for capacitance in (8e-12, 8.4e-12, 8.5e-12, 100e-12, 141e-12):
        units, side = size.bank_for(capacitance)
        assert side * side <= 5625.0
        assert units * size.cmim_capacitance(side, "tt") >= capacitance
        assert units * size.cmim_capacitance(side - size.SIDE_STEP, "tt") < capacitance
    with pytest.raises(devices.SizingError):
        size.bank_for(0.0)


# figures against hand calculations

def test_white_noise_share_against_the_table_density(sizing, design):
    """sqrt(S Vint / (2 I C)) at ff_hot, with S read from the table at M1's own bias."""
    state = sizing.corners["ff_hot"]
    m1 = sizing.source.m1
    point = tables.lookup("pmos", "ff_hot", m1.unit_length, state.vsd1, current=state.current, width=m1.width,
                          finger=m1.unit_width)
    capacitance = size.corner_capacitance(sizing.capacitance, "ff_hot")
    hand = math.sqrt(point.noise_white * design.integrated_span_v / (2 * state.current * capacitance))
    found = state.noise["m1_white"]
    print(f"\n  M1 white noise at ff_hot: {found * 1e6:.2f} uV, by hand {hand * 1e6:.2f} uV")
    assert found == pytest.approx(hand, rel=0.03)


def test_ktc_share_by_hand(sizing):
    capacitance = size.corner_capacitance(sizing.capacitance, "ss_hot")
    hand = math.sqrt(1.380649e-23 * (125 + 273.15) / capacitance)
    assert sizing.corners["ss_hot"].noise["reset_ktc"] == pytest.approx(hand, rel=1e-6)


@pytest.mark.parametrize("resistance", [3e9, 6e9])
def test_bow_of_a_constant_resistance_against_the_parabola(resistance):
    """A constant Rout bends the ramp into a parabola whose best-fit error is Vspan T / (12 R C)."""
    capacitance, current = 100e-12, 0.342e-6
    levels = np.linspace(0.10, 0.80, 15)
    found = budget.bow(levels, [resistance] * 15, current, capacitance, 0.10, 0.80, 0.065)
    time = 0.70 * capacitance / current
    hand = 0.70 * time / (12 * resistance * capacitance)
    print(f"\n  bow at {resistance / 1e9:g} GOhm: {found * 1e6:.2f} uV, by hand {hand * 1e6:.2f} uV")
    assert found == pytest.approx(hand, rel=0.03)


def test_bow_refuses_garbled_input():
    levels = np.linspace(0.10, 0.80, 15)
    for resistance, current in (([3e9] * 14 + [-1.0], 1e-7), ([3e9] * 14 + [math.nan], 1e-7), ([3e9] * 15, 0.0)):
        with pytest.raises(ValueError):
            budget.bow(levels, resistance, current, 100e-12, 0.10, 0.80, 0.065)
    with pytest.raises(ValueError):
        budget.bow(levels, [3e9] * 15, 1e-7, 100e-12, 0.10, 0.80, 0.12)


# the table lookups of the sizing

def test_kept_splines_give_the_tables_own_curves():
    rng = np.random.default_rng(7)
    for index in range(30):
        device = ("nmos", "pmos")[index % 2]
        corner = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")[index % 5]
        length = float(rng.choice(tables.LENGTHS))
        vds = 0.011 if index % 6 == 0 else round(float(rng.uniform(0, 1.2)), 3)
        vsb = round(float(rng.uniform(0, tables.VSB[-1])), 3)
        finger = round(float(rng.uniform(0.5, 10)), 3)
        direct = tables.load(device, corner).curves(length, vds, vsb, finger)
        kept = devices._curves(device, corner, length, vds, vsb, finger)
        for quantity in tables.QUANTITIES:
            assert np.allclose(kept[quantity], direct[quantity], rtol=1e-9, atol=0), (device, corner, quantity)


def deck(title, corner, body, control):
    lines = [title] + kit.corner(corner).header() + body + [".control", "set num_threads=1"] + control + [
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_stack_against_direct_ngspice(corner):
    """A 4 x 2 stack of 2/10 um units, taken as one 10 um device of W/L 0.1, against the stack itself."""
    stack = devices.Stack("pmos", 2.0, 4, 2)
    predicted = stack.at_current(corner, 0.3e-6, 0.25)
    body = ["vdd vdd 0 1.2", f"vg g 0 {1.2 - predicted.vgs:.6f}", "vd d 0 0.95"]
    for column in (1, 2):
        nets = ["vdd", f"a{column}", f"b{column}", f"c{column}", "d"]
        for unit in range(4):
            body.append(f"xm{column}{unit} {nets[unit + 1]} g {nets[unit]} vdd sg13_lv_pmos w=2u l=10u ng=1")
    control = ["op", 'echo "ids = $&i(vd)"', "alter vd dc = 0.94", "op", 'echo "ids_low = $&i(vd)"',
               "alter vd dc = 0.95", "alter vg dc = " + f"{1.2 - predicted.vgs - 0.001:.6f}", "op",
               'echo "ids_gate = $&i(vd)"']
    run = spice.Run(f"stack_{corner}", deck("pacro test stack", corner, body, control),
                    measures=("ids", "ids_low", "ids_gate"))
    (result,) = spice.run_all([run], root=RUNS)
    ids = abs(result.measures["ids"])
    gds = abs(result.measures["ids"] - result.measures["ids_low"]) / 0.01
    gm = abs(result.measures["ids_gate"] - result.measures["ids"]) / 0.001
    print(f"\n  {corner}: ids {ids * 1e6:.4f} uA against 0.3, gm {gm:.3g} against {predicted.gm:.3g}, "
          f"gds {gds:.3g} against {predicted.gds:.3g}")
    assert ids == pytest.approx(0.3e-6, rel=0.03)
    assert gm == pytest.approx(predicted.gm, rel=0.05)
    assert gds == pytest.approx(predicted.gds, rel=0.25)


@pytest.mark.parametrize("corner", ["tt", "ff_cold"])
def test_stacked_output_conductance_against_direct_ngspice(corner):
    """The amplifier's mirror, two 1.65/10 um units in series, at the gate of its diode and 0.57 V, against
    the AC output conductance of the two units in ngspice. One 10 um device of the stack's W/L has the
    channel-length modulation of a single unit, so it gives about half as much again."""
    mos = source.Mos(1.65, 20.0)
    point = source.mos_current("nmos", corner, mos, 0.29e-6, 0.57)
    equivalent = point.gds
    found = source.stacked("nmos", corner, mos, point).gds
    body = [f"vg g 0 {point.vgs:.6f}", "vd d 0 dc 0.57 ac 1", "xm1 mid g 0 0 sg13_lv_nmos w=1.65u l=10u ng=1",
            "xm2 d g mid 0 sg13_lv_nmos w=1.65u l=10u ng=1"]
    control = ["op", 'echo "ids = $&i(vd)"', "ac lin 1 1 1", "let g = -real(i(vd))", 'echo "gds = $&g"']
    run = spice.Run(f"stacked_mirror_{corner}", deck("pacro test stacked mirror", corner, body, control),
                    measures=("ids", "gds"))
    (result,) = spice.run_all([run], root=RUNS)
    direct = result.measures["gds"]
    print(f"\n  {corner}: ids {-result.measures['ids'] * 1e6:.4f} uA, gds of the stack {found:.4g} S against "
          f"{direct:.4g} S in ngspice, one device of its W/L {equivalent:.4g} S")
    assert found == pytest.approx(direct, rel=0.10)
    assert equivalent / direct - 1 > 0.25


def m2_point(gds, leak_part, gm=1e-5, gmb=1e-6):
    return types.SimpleNamespace(gm=gm, gmb=gmb, gds=gds, gavl=0.75 * leak_part, ggd=0.25 * leak_part)


def test_output_resistance_against_hand_figures():
    # ro1 10 MOhm, M2's channel 100 nS (ro2 10 MOhm) with 1 pS of avalanche and gate current, loop gain 99:
    # cascode 10M + 10M + 1e14 * (1e-5 * 100 + 1e-6) = 100.12 GOhm, with 1 pS of junction beside it
    cascode, rout = source.output_resistance(1e7, m2_point(100e-9 + 1e-12, 1e-12), 99.0, 1e-12)
    assert cascode == pytest.approx(100.12e9, rel=1e-4)
    assert rout == pytest.approx(1 / (1 / 100.12e9 + 2e-12), rel=1e-4)

    # the loop multiplies the channel and never the current that bypasses it
    _, unbounded = source.output_resistance(1e7, m2_point(100e-9 + 1e-12, 1e-12), 1e9, 1e-12)
    assert unbounded == pytest.approx(0.5e12, rel=1e-3)


@pytest.mark.parametrize("share, lost", [(0.999, False), (1.001, True)])
def test_output_resistance_refuses_a_channel_lost_under_its_leak(share, lost):
    point = m2_point(100e-9, share * 100e-9)
    if lost:
        with pytest.raises(devices.SizingError, match="channel gds is lost .* at ff_cold"):
            source.output_resistance(1e7, point, 99.0, 0.0, " at ff_cold")
    else:
        assert source.output_resistance(1e7, point, 99.0, 0.0)[1] > 0


def test_stacked_leaves_a_single_unit_alone():
    mos = source.Mos(1.65, 10.0)
    point = source.mos_current("nmos", "tt", mos, 0.29e-6, 0.57)
    gds = point.gds
    assert source.stacked("nmos", "tt", mos, point).gds == gds


def test_unit_drop_takes_the_whole_room_when_the_unit_cannot_carry_the_current():
    mos = source.Mos(1.65, 20.0)
    unit = devices.at_gate("nmos", "tt", 10.0, 1.65, 0.35, 0.05, finger=1.65)
    assert source.unit_drop("nmos", "tt", mos, 0.35, 0.05, 0.0, unit.ids * 1.01) == 0.05
    assert source.unit_drop("nmos", "tt", mos, 0.35, 0.05, 0.0, unit.ids * 0.9) < 0.05


# the generated cells and the netlist xschem wrote

def test_cells_hold_every_device_once(sizing):
    source, switch, unit, ramp, stage = cells.cells(sizing)
    m1 = sizing.source.m1
    assert sum(bool(re.fullmatch(r"M1_\d+_\d+", name)) for name in source.names()) == m1.series * m1.parallel
    assert sum(name.startswith("CB") for name in ramp.names()) == sizing.units
    assert [instance.cell for instance in ramp.instances] == ["ramp12_source", "ramp12_tswitch"]
    assert [(device.w, device.ng, device.pins["d"]) for device in switch.devices] == [
        (sizing.switch.width, sizing.switch.fingers, "ramp"), (sizing.switch.width, sizing.switch.fingers, "mid")]
    for device in source.devices + switch.devices + ramp.devices:
        if device.kind != "cmim":
            assert device.w / device.ng <= 10.0 + 1e-9
    m2 = next(device for device in source.devices if device.name == "M2")
    assert m2.ng % 2 == 0 and m2.pins["d"] == "out"
    assert [(device.kind, device.w, device.l) for device in unit.devices] == [("cmim", sizing.side, sizing.side)]

    # dummies: off, both strips on one net, and none with every terminal on one net
    dummies = [device for device in source.devices if re.fullmatch(r".*_D[LR]?|MD[AB]_\d+", device.name)]
    assert sum(device.name.startswith("M1_") and device.name.endswith("_D") for device in dummies) == m1.parallel
    assert sum(device.name.startswith(("MDA_", "MDB_")) for device in dummies) == 2 * m1.series
    for device in dummies:
        assert device.pins["d"] == device.pins["s"]
        assert len(set(device.pins.values())) == 2


def test_ramp_cell_cuts_the_follower_load_from_vss_in_reset(sizing):
    ramp = cells.ramp_cell(sizing)
    follower = {device.name: device for device in ramp.devices if device.name.startswith("MF")}
    assert sorted(follower) == ["MFA", "MFB", "MFE", "MFH", "MFIN", "MFIP", "MFLA", "MFLB", "MFS", "MFT"]

    # the load's sources on fls, which the source switch ties to vss while rst is low
    assert follower["MFLA"].pins == {"d": "fa", "g": "fa", "s": "fls", "b": "vss"}
    assert follower["MFLB"].pins == {"d": "mid", "g": "fa", "s": "fls", "b": "vss"}
    expected = {
        "MFS": ("sg13_lv_nmos", {"d": "fls", "g": "rstb", "s": "vss", "b": "vss"}, sizing.follower.source_switch),
        "MFH": ("sg13_lv_nmos", {"d": "fa", "g": "rst", "s": "fls", "b": "vss"}, sizing.follower.hold),
        "MFIP": ("sg13_lv_pmos", {"d": "rstb", "g": "rst", "s": "vdd", "b": "vdd"}, sizing.follower.inverter),
        "MFIN": ("sg13_lv_nmos", {"d": "rstb", "g": "rst", "s": "vss", "b": "vss"}, sizing.follower.inverter),
    }
    for name, (model, pins, size) in expected.items():
        device = follower[name]
        assert (device.model, device.pins, (device.w, device.l), device.ng) == (model, pins, size, 1), name
    assert sizing.follower.source_switch == (2.0, 0.13) and sizing.follower.inverter == (0.5, 0.13)

    # nothing else of the block is on fls or rstb
    for device in ramp.devices:
        if device.name not in ("MFLA", "MFLB", "MFS", "MFH", "MFIP", "MFIN"):
            assert not {"fls", "rstb"} & set(device.pins.values()), device.name
    for instance in ramp.instances:
        assert not {"fls", "rstb"} & set(instance.pins.values()), instance.name


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_generated_source_carries_the_predicted_current(corner):
    """The xschem netlist written by pacro size, at the output held at mid-span, against its prediction."""
    predicted = json.loads(SIZING.read_text())
    figures = predicted["corners"][corner]
    netlist = Path("build/ramp12/xschem/ramp12_source.spice").resolve()
    body = [f".include {netlist}", "vdd vdd 0 1.2", "vss vss 0 0", "vrst rst 0 0",
            f"iref iref 0 {predicted['iref_ua']:.6f}u", "vout out 0 0.45", "xs vdd vss iref rst out ramp12_source"]
    control = ["op", 'echo "current = $&i(vout)"', 'echo "drop = $&v(xs.m1d)"']
    run = spice.Run(f"source_op_{corner}", deck("pacro test source op", corner, body, control),
                    measures=("current", "drop"))
    (result,) = spice.run_all([run], root=RUNS)
    current = result.measures["current"]
    drop = kit.corner(corner).vdd - result.measures["drop"]
    print(f"\n  {corner}: {current * 1e6:.4f} uA against {figures['current_ua']:.4f} uA predicted, M1 drop "
          f"{drop * 1e3:.1f} mV against {figures['m1_drop_mv']:.1f} mV")
    assert current * 1e6 == pytest.approx(figures["current_ua"], rel=0.03)
    assert drop * 1e3 == pytest.approx(figures["m1_drop_mv"], abs=10)


@pytest.mark.parametrize("values", [{"tt": 5.0, "ss_hot": math.nan}, {"ss_hot": math.nan, "tt": 5.0},
                                    {"tt": math.inf, "ss_hot": 5.0}])
def test_worst_refuses_a_figure_that_is_not_finite_in_either_order(values):
    for sense in ("min", "max"):
        with pytest.raises(devices.SizingError, match="not a finite number"):
            size.worst(values, sense)


def test_simulated_gds_of_m1_replaces_the_tables_figure(sizing):
    """The stack's gds from ngspice runs of one column is found at every corner and lies near the
    long-channel estimate of the tables. This bound is loose; the predicted Rout that the gds feeds is held
    against ngspice on the netlist in tests/test_netlist_predictions.py."""
    simulated = dict(sizing.source.m1_gds)
    assert set(simulated) == set(sizing.corners)
    for corner, gds in simulated.items():
        reference, _, vsd1, _, _ = size.bias_point(dataclasses.replace(sizing.source, m1_gds=()), corner)
        estimate = sizing.source.m1.at_gate(corner, reference.vgs, vsd1).gds
        print(f"\n  {corner}: gds of M1 {gds:.3g} S simulated, {estimate:.3g} S from the tables", end="")
        assert sizing.corners[corner].rout_cascode[0] > 0
        assert 0.5 < gds / estimate < 2.0


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_factor_of_2_in_m1_gds_leaves_the_rout_bound(sizing, factor):
    """Least Rout at ff_hot predicted with M1's gds halved and doubled, against ngspice on the netlist:
    each must fall outside the bound that tests/test_netlist_predictions.py holds the prediction to."""
    from test_netlist_predictions import ROUT_BOUND, rout_run
    from test_netlist_predictions import sizing as written

    figures = written("ramp12")
    levels = figures["corners"]["ff_hot"]["levels_v"]
    (result,) = spice.run_all([rout_run("ramp12", "ff_hot", figures)], root=RUNS / f"gds_{factor:g}")
    simulated = min(-1 / result.measures[f"rout{index}"] for index in range(len(levels)))
    gds = tuple((corner, value * factor) for corner, value in sizing.source.m1_gds)
    state = size.operate(dataclasses.replace(sizing.source, m1_gds=gds), "ff_hot", levels)
    off = state.rout_min / simulated - 1
    print(f"\n  gds x {factor:g}: least Rout {state.rout_min / 1e9:.3f} GOhm predicted, "
          f"{simulated / 1e9:.3f} GOhm in ngspice ({off * 100:+.1f}%)")
    assert abs(off) > ROUT_BOUND["hot"]
