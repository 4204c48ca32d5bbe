"""gm/ID tables against direct ngspice runs of the kit and against hand figures."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from pacro import kit, spice, tables
from pacro.tables import TableError

RUNS = Path("build/runs/tests")

OP_QUANTITIES = ("ids", "gm", "gds", "cgg")


# helpers

def deck(title, corner, body, control):
    lines = [title] + kit.corner(corner).header() + body
    lines += [".control", "set num_threads=1"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def psp(device, instance="xm1"):
    return f"@n.{instance}.n{tables.DEVICES[device]}"


def compare(quantity, corner, value, reference, source="direct", subject="table"):
    """Print one compared figure and return its relative error."""
    error = value / reference - 1
    print(f"\n  {quantity:<44} {corner:<7} {subject} {value:11.4e}  {source} {reference:11.4e}  "
          f"error {error:+8.2%}", end="")
    return error


def kit_parameter(file, opening, name):
    return kit.model_parameter(file, opening, name)


def thermal_voltage(corner):
    return tables.BOLTZMANN * (kit.corner(corner).temp + 273.15) / tables.CHARGE


def operating_point(name, device, corner, length, geometry, vgs, vds):
    s = tables.sign(device)
    body = [f"vg g 0 {s * vgs:.6f}", f"vd d 0 {s * vds:g}",
            f"xm1 d g 0 0 {tables.DEVICES[device]} l={length:g}u {geometry}"]
    control = ["op"] + [f"let {q} = {psp(device)}[{q}]" for q in OP_QUANTITIES]
    control.append("print " + " ".join(OP_QUANTITIES))
    return spice.Run(f"tables/{name}", deck(f"pacro test {name}", corner, body, control), measures=OP_QUANTITIES)


# lookup against a direct operating point

@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
@pytest.mark.parametrize("device, length, vds", [("nmos", 0.5, 0.51), ("pmos", 1.0, 0.33)])
def test_lookup_matches_operating_point(device, length, vds, corner):
    point = tables.load(device, corner).bias(length, vds, gm_id=14.0, width=4.0)
    run = operating_point(f"op_{device}_{corner}", device, corner, length, "w=4u ng=4", point.vgs, vds)
    (result,) = spice.run_all([run], root=RUNS)

    errors = {q: compare(f"{device} L={length:g} {q} at {vds:g} V", corner, getattr(point, q),
                         abs(result.measures[q])) for q in OP_QUANTITIES}
    assert all(abs(error) < 0.02 for error in errors.values()), errors


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_lookup_at_low_drain_voltage(device):
    corner, length = "tt", 1.0
    table = tables.load(device, corner)
    runs, points = [], {}
    for vds in (0.13, 0.18):
        points[vds] = table.bias(length, vds, gm_id=14.0, width=4.0)
        name = f"low_{device}_{round(vds * 1000)}mv"
        runs.append(operating_point(name, device, corner, length, "w=4u ng=4", points[vds].vgs, vds))
    results = spice.run_all(runs, root=RUNS)

    errors = {}
    for (vds, point), result in zip(points.items(), results):
        for q in ("ids", "gm"):
            errors[vds, q] = compare(f"{device} L={length:g} {q} at {vds:g} V", corner, getattr(point, q),
                                     abs(result.measures[q]))

    # gm/ID can never exceed 1/Ut
    ceiling = 1 / thermal_voltage(corner)
    peaks = {}
    for vds in points:
        curves = table.curves(length, vds)
        peaks[vds] = float(np.max(curves["gm"] / curves["ids"]))
        compare(f"{device} L={length:g} peak gm/ID at {vds:g} V", corner, peaks[vds], ceiling, "1/Ut")
    assert all(abs(error) < 0.02 for error in errors.values()), errors
    assert all(peak < ceiling for peak in peaks.values()), peaks


# avalanche and gate-drain parts of the drain conductance

LEAK_STEP = 0.005


# At -40 C the drain junction leaks next to nothing, so the bulk current is the avalanche current. At the top
# of the span at tt there is no avalanche, and the bulk current's slope is the junction's (about 19 fS).
@pytest.mark.parametrize("device, corner, length, width, fingers, vds, vsb, current, avalanche", [
    ("pmos", "ff_cold", 0.75, 1.0, 2, 0.95, 0.15, 0.49e-6, True),     # M2 of ramp12 at the bottom of its span
    ("nmos", "ff_cold", 0.5, 1.0, 1, 1.0, 0.0, 5e-6, True),
    ("pmos", "tt", 0.75, 1.0, 2, 0.22, 0.18, 0.49e-6, False),         # M2 at the top
])
def test_avalanche_and_gate_drain_conductance(device, corner, length, width, fingers, vds, vsb, current, avalanche):
    """gavl and ggd against the slopes of the bulk and gate currents of one device in ngspice, the drain
    stepped by 5 mV either way. Each is a conductance of the drain, so each slope is taken against the
    drain's own voltage and must come out positive for either device."""
    point = tables.load(device, corner).bias(length, vds, vsb, finger=width / fingers, current=current,
                                             width=width)
    s = tables.sign(device)
    body = [f"vg g 0 {s * point.vgs:.6f}", f"vd d 0 {s * vds:.6f}", "vs s 0 0", f"vb b 0 {-s * vsb:.6f}",
            f"xm1 d g s b {tables.DEVICES[device]} w={width:g}u l={length:g}u ng={fingers}"]
    control = []
    for tag, drain in (("low", vds - LEAK_STEP), ("high", vds + LEAK_STEP)):
        control += [f"alter vd dc = {s * drain:.6f}", "op", f'echo "bulk_{tag} = $&i(vb)"',
                    f'echo "gate_{tag} = $&i(vg)"']
    name = f"leak_{device}_{corner}_{round(vds * 1000)}mv"
    run = spice.Run(f"tables/{name}", deck(f"pacro test {name}", corner, body, control),
                    measures=("bulk_low", "bulk_high", "gate_low", "gate_high"))
    (result,) = spice.run_all([run], root=RUNS)
    measures = result.measures
    step = s * 2 * LEAK_STEP
    bulk = (measures["bulk_high"] - measures["bulk_low"]) / step
    gate = (measures["gate_high"] - measures["gate_low"]) / step

    assert bulk > 0 and gate > 0, (bulk, gate)
    errors = [compare(f"{device} L={length:g} ggd at {vds:g} V (S)", corner, point.ggd, gate)]
    if avalanche:
        errors.append(compare(f"{device} L={length:g} gavl at {vds:g} V (S)", corner, point.gavl, bulk))
    else:
        assert point.gavl < 0.01 * bulk, (point.gavl, bulk)
    assert all(abs(error) < 0.10 for error in errors), errors


# drain junction of a shared drain

JUNCTION_REVERSE = 0.5
JUNCTION_FREQUENCY = 1e6


@pytest.fixture(scope="module")
def shared_drain():
    corner, width, fingers = "ff_hot", 1.0, 2
    z2 = kit_parameter("sg13g2_moslv_mod.lib", ".subckt sg13_lv_pmos", "z2") * 1e6
    area = width / fingers * z2 / 2 * fingers
    perimeter = (width / fingers + z2) * fingers

    # Drain and source sit on one node through their own sources, so no channel current flows. The AC
    # drive is on the bulk, so the drain current at 1 MHz carries the drain-to-bulk capacitance and no
    # gate overlap.
    vdd = kit.corner(corner).vdd
    body = [f"vb b 0 dc {vdd:g} ac 1", f"vx x 0 {vdd:g}", "vd x d 0", "vs x s 0",
            f"xm1 d x s b sg13_lv_pmos w={width:g}u l=1u ng={fingers}"]
    control = [f"dc vx {vdd:g} 0 -0.025", "write junction.raw",
               f"alter vx dc={vdd - JUNCTION_REVERSE:g}", f"ac lin 1 {JUNCTION_FREQUENCY:g} {JUNCTION_FREQUENCY:g}",
               f"let cdrain = -imag(i(vd)) / (2 * pi * {JUNCTION_FREQUENCY:g})", "print cdrain"]
    run = spice.Run("tables/junction_pmos_ff_hot", deck("pacro test shared drain junction", corner, body, control),
                    raws=("junction.raw",), measures=("cdrain",))
    (result,) = spice.run_all([run], root=RUNS)
    plot = result.plots["junction.raw"]
    bias = vdd - np.real(plot["v(x)"])
    current = np.abs(np.real(plot["i(vd)"]))

    def direct(value):
        index = int(np.argmin(np.abs(bias - value)))
        assert abs(bias[index] - value) < 1e-6
        return current[index]

    print(f"\n  drain of w={width:g}u ng={fingers}: ad {area:.3g} um2, pd {perimeter:.3g} um, gate edge {width:g} um",
          end="")
    table = tables.load("pmos", corner)

    def lookup(reverse):
        return table.junction(reverse, area, perimeter, width, fingers)

    return corner, lookup, direct, result.measures["cdrain"]


def test_junction_leakage_of_shared_drain(shared_drain):
    corner, lookup, direct, _ = shared_drain
    leakage, _, _ = lookup(JUNCTION_REVERSE)
    error = compare(f"pmos drain leakage at {JUNCTION_REVERSE:g} V (A)", corner, leakage, direct(JUNCTION_REVERSE))

    # The lookup sums the probes' area and edge terms, taken from the same model on the same 25 mV grid,
    # and reads 0.00% here. 5% fails a factor of 2.
    assert abs(error) < 0.05


def test_junction_slope_of_shared_drain(shared_drain):
    corner, lookup, direct, _ = shared_drain
    reverse = JUNCTION_REVERSE
    _, slope, _ = lookup(reverse)
    direct_slope = (direct(reverse + 0.025) - direct(reverse - 0.025)) / 0.05
    secant = (lookup(0.7)[0] - lookup(0.3)[0]) / 0.4
    direct_secant = (direct(0.7) - direct(0.3)) / 0.4

    slope_error = compare(f"pmos drain slope at {reverse:g} V (S)", corner, slope, direct_slope)
    secant_error = compare("pmos drain slope 0.3 to 0.7 V (S)", corner, secant, direct_secant)
    compare(f"pmos drain resistance at {reverse:g} V (GOhm)", corner, 1 / slope / 1e9, 1 / direct_slope / 1e9)
    assert abs(slope_error) < 0.10
    assert abs(secant_error) < 0.10


def test_junction_capacitance_of_shared_drain(shared_drain):
    corner, lookup, _, capacitance = shared_drain
    _, _, looked_up = lookup(JUNCTION_REVERSE)
    error = compare(f"pmos drain capacitance at {JUNCTION_REVERSE:g} V (F)", corner, looked_up, capacitance,
                    "AC")

    # The AC figure is the whole drain-to-bulk capacitance of the off device, junction and channel, and
    # the lookup reads 0.3% below it. 5% leaves room for that and fails a factor of 2.
    assert abs(error) < 0.05


# off current of a reset switch

OFF_DRAINS = (0.05, 0.095, 0.0975, 0.1025, 0.105, 0.1075, 0.11, 0.13, 0.3, 0.33, 0.8)


# a 3 um finger falls between the table's 2 and 5 um fingers
@pytest.mark.parametrize("geometry, width, finger", [("w=2u ng=2", 2.0, 1.0), ("w=3u ng=1", 3.0, 3.0)])
def test_off_current_against_drain_voltage(geometry, width, finger):
    corner, length, source = "ff_hot", 0.13, tables.OFF_SOURCE
    body = ["vd d 0 0", f"vs s 0 {source:g}", "vm d dm 0", f"xm1 dm 0 s 0 sg13_lv_nmos l={length:g}u {geometry}"]
    control = [f"dc vd 0 {kit.corner(corner).vdd:g} 0.0025", "write off.raw"]
    name = f"off_nmos_ff_hot_ng{geometry[-1]}"
    run = spice.Run(f"tables/{name}", deck(f"pacro test {name}", corner, body, control), raws=("off.raw",))
    (result,) = spice.run_all([run], root=RUNS)
    plot = result.plots["off.raw"]
    drain, current = np.real(plot["v(d)"]), np.real(plot["i(vm)"])

    def direct(value):
        index = int(np.argmin(np.abs(drain - value)))
        assert abs(drain[index] - value) < 1e-6
        return current[index]

    # Both sides use the same model and bias, and the table's 5 mV steps are short against Ut (34 mV
    # at 125 C). The 5% is left for the interpolation between table fingers.
    table = tables.load("nmos", corner)
    errors = {}
    for value in OFF_DRAINS:
        errors[value] = compare(f"nmos {geometry} off current at {value:g} V", corner,
                                float(table.off_current(length, width, value, finger)), direct(value))

    step = 0.0025
    table_resistance = 2 * step / float(np.diff(table.off_current(length, width, [source - step, source + step],
                                                                    finger))[0])
    direct_resistance = 2 * step / (direct(source + step) - direct(source - step))
    resistance_error = compare(f"nmos {geometry} off resistance x W (GOhm um)", corner,
                               table_resistance * width / 1e9, direct_resistance * width / 1e9)
    assert all(abs(error) < 0.05 for error in errors.values()), errors
    assert abs(resistance_error) < 0.05


# finger width

@pytest.fixture(scope="module", params=["nmos", "pmos"])
def finger_runs(request):
    device, corner, length, vds = request.param, "tt", 1.0, 0.6
    s = tables.sign(device)
    table = tables.load(device, corner)
    points = {10.0: table.bias(length, vds, finger=10.0, gm_id=12.0, width=10.0),
              5.0: table.bias(length, vds, finger=5.0, gm_id=12.0, width=10.0)}
    geometries = {"wide": ("w=10u ng=1", 10.0, 10.0), "split": ("w=10u ng=2", 10.0, 10.0),
                  "double": ("w=20u ng=2", 20.0, 10.0), "five": ("w=10u ng=2", 10.0, 5.0),
                  "single": ("w=5u ng=1", 5.0, 10.0)}
    body = [f"vd d 0 {s * vds:g}", f"vg10 g10 0 {s * points[10.0].vgs:.6f}", f"vg5 g5 0 {s * points[5.0].vgs:.6f}"]
    for name, (geometry, _, bias) in geometries.items():
        body.append(f"x{name} d g{bias:g} 0 0 {tables.DEVICES[device]} l={length:g}u {geometry}")
    control = ["op"] + [f"let ids_{name} = {psp(device, 'x' + name)}[ids]" for name in geometries]
    control.append("print " + " ".join(f"ids_{name}" for name in geometries))
    run = spice.Run(f"tables/fingers_{device}_tt", deck(f"pacro test {device} finger widths", corner, body, control),
                    measures=tuple(f"ids_{name}" for name in geometries))
    (result,) = spice.run_all([run], root=RUNS)
    per_um = {name: abs(result.measures[f"ids_{name}"]) / geometries[name][1] for name in geometries}
    return device, corner, points, per_um


# Notes on the kit's model, not on the lookup: these two hold one ngspice device against another, and
# show why the tables are swept at every finger width.

def test_model_note_two_ten_um_fingers_carry_twice_one(finger_runs):
    device, corner, _, per_um = finger_runs
    error = compare(f"{device} w=20u ng=2 against w=10u ng=1 (A/um)", corner, per_um["double"], per_um["wide"],
                    "10u ng=1", "direct")
    assert abs(error) < 0.02


def test_model_note_split_device_acts_as_its_fingers(finger_runs):
    # The NMOS model carries about a fifth less current per um in 5 um fingers than in one 10 um finger at
    # the same gate voltage, so the split device is held against a single 5 um finger and the gap to the
    # 10 um finger is only printed.
    device, corner, _, per_um = finger_runs
    compare(f"{device} w=10u ng=2 against w=10u ng=1 (A/um)", corner, per_um["split"], per_um["wide"],
            "10u ng=1", "direct")
    error = compare(f"{device} w=10u ng=2 against w=5u ng=1 (A/um)", corner, per_um["split"], per_um["single"],
                    "5u ng=1", "direct")
    assert abs(error) < 0.005


def test_lookup_of_ten_um_finger(finger_runs):
    device, corner, points, per_um = finger_runs
    error = compare(f"{device} finger=10 lookup ids (A/um)", corner, points[10.0].ids / 10.0, per_um["wide"])
    assert abs(error) < 0.02


def test_lookup_of_five_um_finger(finger_runs):
    device, corner, points, per_um = finger_runs
    error = compare(f"{device} finger=5 lookup ids (A/um)", corner, points[5.0].ids / 10.0, per_um["five"])
    assert abs(error) < 0.02


@pytest.mark.parametrize("finger", [10.5, 12.0, 0.4])
def test_finger_outside_table_is_refused(finger):
    table = tables.load("nmos", "tt")
    with pytest.raises(TableError, match="finger"):
        table.bias(1.0, 0.6, finger=finger, gm_id=12.0, width=4 * finger)
    with pytest.raises(TableError, match="finger"):
        table.off_current(0.13, 4 * finger, 0.8, finger=finger)


# white noise of a long PMOS

NOISE_CURRENT = 0.342e-6


def channel_noise_factor_fits(density, gm, corner, slope_factor, thermal_factor):
    """A white density fits when S / (4 k T gm) lies between n/2 and 2n/3 times the model's
    thermal-noise factor, with 10% of margin either way."""
    gamma = density / (4 * tables.BOLTZMANN * (kit.corner(corner).temp + 273.15) * gm)
    low, high = thermal_factor * slope_factor / 2, thermal_factor * 2 * slope_factor / 3
    return 0.9 * low <= gamma <= 1.1 * high, gamma, low, high


@pytest.fixture(scope="module", params=["tt", "ff_hot"])
def noise_case(request):
    corner, length, vds = request.param, 10.0, 0.18
    table = tables.load("pmos", corner)
    point = table.bias(length, vds, finger=1.0, current=NOISE_CURRENT, width=4.0)
    body = [f"vg g 0 dc {-point.vgs:.6f} ac 1", f"vd d 0 {-vds:g}", "vm d dm 0", "h1 out 0 vm 1",
            f"xm1 dm g 0 0 sg13_lv_pmos w=4u l={length:g}u ng=4"]
    control = ["op", f"let ids = {psp('pmos')}[ids]", f"let gm = {psp('pmos')}[gm]", "print ids gm",
               "noise v(out) vg dec 10 1 1e7", "setplot previous", "write noise.raw onoise_spectrum"]
    name = f"noise_pmos_{corner}"
    run = spice.Run(f"tables/{name}", deck(f"pacro test {name}", corner, body, control), raws=("noise.raw",),
                    measures=("ids", "gm"))
    (result,) = spice.run_all([run], root=RUNS)
    frequency = np.real(result.plots["noise.raw"]["frequency"])
    density = np.real(result.plots["noise.raw"]["onoise_spectrum"]) ** 2
    return corner, table, point, result.measures, frequency, density


def test_noise_bias_current(noise_case):
    corner, _, point, measures, _, _ = noise_case
    error = compare("pmos 4u/10u drain current at 0.18 V (A)", corner, point.ids, abs(measures["ids"]))
    assert abs(error) < 0.02


def test_white_noise_matches_direct(noise_case):
    corner, _, point, _, frequency, density = noise_case

    # the floor of the spectrum, between the 1/f part and the rise above a few MHz, is the white level
    floor = int(np.argmin(density))
    assert 0 < floor < len(density) - 1
    assert point.noise_flicker / frequency[floor] < 0.01 * point.noise_white
    print(f"\n  direct spectrum floor at {frequency[floor]:.3g} Hz", end="")
    error = compare("pmos 4u/10u white noise (A2/Hz)", corner, point.noise_white, density[floor])
    assert abs(error) < 0.05


def test_white_noise_matches_hand_figure(noise_case):
    corner, table, point, measures, _, density = noise_case

    # n is taken at 0.6 V, where the device is saturated at every gate voltage
    curves = table.curves(point.length, tables.NOISE_VDS[-1], finger=1.0)
    slope_factor = 1 / (thermal_voltage(corner) * float(np.max(curves["gm"] / curves["ids"])))
    thermal_factor = kit_parameter("sg13g2_moslv_parm.lib", ".model sg13g2_lv_pmos_psp ", "fnto")

    fits, gamma, low, high = channel_noise_factor_fits(point.noise_white, point.gm, corner, slope_factor,
                                                        thermal_factor)
    direct_fits, direct_gamma, _, _ = channel_noise_factor_fits(float(np.min(density)), abs(measures["gm"]),
                                                                corner, slope_factor, thermal_factor)
    doubled, doubled_gamma, _, _ = channel_noise_factor_fits(2 * point.noise_white, point.gm, corner,
                                                             slope_factor, thermal_factor)
    print(f"\n  {'pmos 4u/10u gamma':<44} {corner:<7} table {gamma:.3f}  direct {direct_gamma:.3f}  "
          f"doubled {doubled_gamma:.3f}  hand range {low:.3f} to {high:.3f} (n {slope_factor:.3f}, "
          f"fnto {thermal_factor:g})", end="")
    assert fits
    assert direct_fits
    assert not doubled


# flicker noise

def test_flicker_noise_matches_direct():
    # a bias between the stored gm/ID points and between the 0.2 and 0.6 V drain columns
    corner, length, vds, gm_id = "tt", 2.0, 0.4, 17.0
    point = tables.load("pmos", corner).bias(length, vds, finger=1.0, gm_id=gm_id, width=4.0)
    body = [f"vg g 0 dc {-point.vgs:.6f} ac 1", f"vd d 0 {-vds:g}", "vm d dm 0", "h1 out 0 vm 1",
            f"xm1 dm g 0 0 sg13_lv_pmos w=4u l={length:g}u ng=4"]
    control = ["noise v(out) vg dec 1 1 10", "setplot previous", "write noise.raw onoise_spectrum"]
    run = spice.Run("tables/flicker_pmos_tt", deck("pacro test flicker noise", corner, body, control),
                    raws=("noise.raw",))
    (result,) = spice.run_all([run], root=RUNS)
    frequency = np.real(result.plots["noise.raw"]["frequency"])
    density = np.real(result.plots["noise.raw"]["onoise_spectrum"]) ** 2

    # at 1 and 10 Hz the white part is below 0.1% of the density, so f S(f) is K
    assert frequency[0] == pytest.approx(1.0) and frequency[1] == pytest.approx(10.0)
    assert point.noise_white < 1e-3 * density[1]
    direct = frequency * density
    shape_error = compare("pmos 4u/2u K at 10 Hz against 1 Hz (A2)", corner, direct[1], direct[0], "1 Hz", "10 Hz")
    error = compare(f"pmos 4u/2u flicker K at gm/ID {gm_id:g}, {vds:g} V (A2)", corner, point.noise_flicker,
                    direct[0])
    assert abs(shape_error) < 0.01

    # The stored K is a fit, interpolated here in gm/ID and drain voltage, and reads +1.6%. 5% leaves room
    # for that and fails a factor of 2.
    assert abs(error) < 0.05


# noise fit

FREQUENCIES = np.logspace(0, 7, 29)


@pytest.mark.parametrize("rise", [0.0, 0.3])
def test_fit_noise_returns_white_and_flicker(rise):
    white, flicker = 1e-25, 3e-22
    density = white + flicker / FREQUENCIES + rise * white * (FREQUENCIES / FREQUENCIES[-1]) ** 2
    found_white, found_flicker = tables.fit_noise(FREQUENCIES, density, "synthetic")
    assert found_white == pytest.approx(white, rel=0.01, abs=0)
    assert found_flicker == pytest.approx(flicker, rel=0.01, abs=0)


def spoiled(kind):
    density = 1e-25 + 3e-22 / FREQUENCIES
    if kind == "zero":
        density[5] = 0.0
    elif kind == "negative":
        density[20] = -density[20]
    elif kind == "nan":
        density[12] = np.nan
    elif kind == "step":
        density = np.where(FREQUENCIES < 1e3, 1e-25, 4e-25)
    return density


@pytest.mark.parametrize("kind", ["zero", "negative", "nan", "step"])
def test_fit_noise_refuses_bad_spectrum(kind):
    with pytest.raises(TableError):
        tables.fit_noise(FREQUENCIES, spoiled(kind), kind)


# errors

def test_lookup_errors():
    table = tables.load("nmos", "tt")
    with pytest.raises(TableError, match="length"):
        table.bias(0.2, 0.6, gm_id=12.0, width=1.0)
    for gm_id in (60.0, 0.5):
        with pytest.raises(TableError, match="gm/ID"):
            table.bias(1.0, 0.6, gm_id=gm_id, width=1.0)
    for given in ({"gm_id": 12.0}, {}, {"gm_id": 12.0, "current": 1e-6, "width": 1.0}):
        with pytest.raises(TableError, match="exactly two"):
            table.bias(1.0, 0.6, **given)


def test_unknown_device():
    with pytest.raises(TableError, match="unknown device"):
        tables.load("nokit_nmos", "tt")


def test_missing_table_folder(tmp_path):
    with pytest.raises(TableError, match="no table"):
        tables.load("nmos", "tt", root=tmp_path / "none")


def test_table_of_another_corner(tmp_path):
    shutil.copyfile(tables.path("nmos", "ff_hot"), tables.path("nmos", "tt", tmp_path))
    with pytest.raises(TableError, match="built for"):
        tables.load("nmos", "tt", root=tmp_path)


@pytest.mark.parametrize("kind", ["junk", "truncated", "overwritten"])
def test_garbled_table(tmp_path, kind):
    source = tables.path("nmos", "tt")
    if not source.is_file():
        raise TableError(f"no table at {source}, run make tables")
    data = source.read_bytes()
    middle = len(data) // 2
    junk = bytes(range(256)) * 4
    garbled = {"junk": junk, "truncated": data[:middle],
               "overwritten": data[:middle] + junk + data[middle + len(junk):]}[kind]
    tables.path("nmos", "tt", tmp_path).write_bytes(garbled)
    with pytest.raises(TableError, match="cannot be read"):
        tables.load("nmos", "tt", root=tmp_path)


# limits of the fit, the current floor and the finger range

@pytest.mark.parametrize("ripple, fits", [(0.085, True), (0.10, False)])
def test_fit_noise_limit(ripple, fits):
    # an alternating ripple of +-a leaves a worst point of about a / (1 - a): 9.3% and 11.1%
    sign = np.where(np.arange(FREQUENCIES.size) % 2 == 0, 1.0, -1.0)
    density = (1e-25 + 3e-22 / FREQUENCIES) * (1 + ripple * sign)
    if fits:
        tables.fit_noise(FREQUENCIES, density, "ripple")
    else:
        with pytest.raises(TableError, match="does not fit"):
            tables.fit_noise(FREQUENCIES, density, "ripple")


@pytest.mark.parametrize("factor, allowed", [(1.1, True), (0.9, False)])
def test_current_density_floor(factor, allowed):
    # a long PMOS at ss_cold reaches far below the floor at VGS = 0
    table = tables.load("pmos", "ss_cold")
    current = factor * tables.DENSITY_FLOOR * 1e-6
    if allowed:
        assert table.bias(10.0, 0.6, current=current, width=1.0).ids == pytest.approx(current, rel=1e-3, abs=0)
    else:
        with pytest.raises(TableError, match="current density"):
            table.bias(10.0, 0.6, current=current, width=1.0)


@pytest.mark.parametrize("finger", [0.5, 10.0])
def test_finger_at_table_ends(finger):
    point = tables.load("pmos", "tt").bias(1.0, 0.6, finger=finger, gm_id=12.0, width=2 * finger)
    assert point.gm_id == pytest.approx(12.0, rel=1e-3)


@pytest.mark.parametrize("offset, plausible", [(0.09e-6, True), (0.11e-6, False)])
def test_gate_edge_offset_limit(offset, plausible):
    from types import SimpleNamespace

    corner = kit.corner("ff_hot")
    reverse = tables.grid(corner.vdd, tables.REVERSE_STEP)
    area, edge, gate = 1e-3, 1e-9, 5e-5
    plot = {}
    for probe, (width, drain_area, perimeter, fingers) in tables.JUNCTION_PROBES.items():
        gate_edge = width * 1e-6 + fingers * offset
        current = reverse * (area * drain_area * 1e-12 + edge * (perimeter * 1e-6 - gate_edge) + gate * gate_edge)
        for quantity in ("ijd", "cjd"):
            plot[f"{tables.internal('x' + probe, 'pmos')}[{quantity}]"] = current
    result = SimpleNamespace(plots={"junction.raw": plot}, folder=Path("synthetic"))
    if plausible:
        arrays = tables.junction_arrays("pmos", corner, result)
        assert arrays["ijd_offset"] == pytest.approx(offset, rel=1e-6, abs=0)
        assert arrays["ijd_gate"][-1] == pytest.approx(gate * reverse[-1], rel=1e-6)
    else:
        with pytest.raises(TableError, match="gate-edge offset"):
            tables.junction_arrays("pmos", corner, result)


# curves that a lookup must refuse to invert

def bent_curves(table, kind):
    curves = table.curves(1.0, 0.6)
    if kind == "current":
        curves["ids"] = curves["ids"].copy()
        curves["ids"][40] = curves["ids"][38]
    elif kind == "ratio":
        curves["gm"] = curves["gm"].copy()
        curves["gm"][50] *= 1.5
    elif kind == "junction":
        curves["gjd"] = 2 * curves["gds"]
    return curves


@pytest.mark.parametrize("kind, ask, message", [
    ("current", {"current": 20e-6, "width": 1.0}, "does not rise"),
    ("ratio", {"gm_id": 5.0, "width": 1.0}, "does not fall"),
    ("junction", {"gm_id": 12.0, "width": 1.0}, "lost under its drain junction"),
])
def test_lookup_refuses_bent_curves(monkeypatch, kind, ask, message):
    table = tables.Table("nmos", "tt")
    monkeypatch.setattr(table, "curves", lambda *args: bent_curves(tables.load("nmos", "tt"), kind))
    with pytest.raises(TableError, match=message):
        table.bias(1.0, 0.6, **ask)
    monkeypatch.setattr(table, "curves", lambda *args: bent_curves(tables.load("nmos", "tt"), "none"))
    table.bias(1.0, 0.6, **ask)
