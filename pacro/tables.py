"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice sweeps at every corner, and their lookup.

Lengths and widths are given in um, as drawn. Everything stored and returned is in SI units. Per-width
quantities are per metre of gate width.
"""

import json
import sys
import time
import zipfile
from pathlib import Path

import numpy as np

from pacro import kit, spice

TABLES = Path("build/tables")

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# sweep counts, fixed here so that every build is the same
LENGTHS = (0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 7.0, 10.0)
FINGERS = (0.5, 1.0, 2.0, 5.0, 10.0)
VGS_STEP = 0.02
VDS_FINE_STEP = 0.025
VDS_FINE_STOP = 0.3
VDS_STEP = 0.05
VSB = (0.0, 0.2, 0.4, 0.6, 0.8)
REVERSE_STEP = 0.025
OFF_STEP = 0.005
OFF_SOURCE = 0.10
NOISE_VDS = (0.2, 0.6)
NOISE_FRACTIONS = (0.85, 0.65, 0.45, 0.25)
NOISE_SWEEP = "dec 4 1 1e7"
NOISE_FIT_LIMIT = 0.10

# the kit's PMOS model gives too little current per um for fingers above about 10 um
MAX_FINGER = 10.0

QUANTITIES = ("ids", "gm", "gds", "gjd", "gavl", "ggd", "gmb", "vth", "vdss", "cgg", "cgs", "cgd", "cgb", "cdd",
              "cjd", "cjs")
PER_WIDTH = ("ids", "gm", "gds", "gjd", "gavl", "ggd", "gmb", "cgg", "cgs", "cgd", "cgb", "cdd", "cjd", "cjs")
LOGARITHMIC = ("ids", "gm", "gds", "gjd", "gavl", "gmb")

# The model's gds is the slope of the whole drain current. Its avalanche part (drain to bulk) and its
# gate-drain tunnelling part reach no source, so a cascode does not multiply them. The model's operating
# point has no conductance of their own, so they are stored as the drain-voltage slopes of iavl and igd.
DRAIN_LEAKS = {"gavl": "iavl", "ggd": "igd"}
# iavl and its slope are held at least this (A/m, S/m), so that their logarithms stay finite; it lies some
# 17 decades under any avalanche part that moves an output resistance
AVALANCHE_FLOOR = 1e-24

# below this drain current per metre of width the model's gm is numerical noise at ss_cold (0.1 nA per um)
DENSITY_FLOOR = 1e-4

# junction probes: drawn width (um), drain area (um2), perimeter (um) and fingers of five off devices
JUNCTION_PROBES = {"base": (1.0, 1.0, 4.0, 1), "area": (1.0, 2.0, 4.0, 1), "edge": (1.0, 1.0, 6.0, 1),
                   "wide": (2.0, 1.0, 4.0, 1), "split": (2.0, 1.0, 4.0, 2)}

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class TableError(RuntimeError):
    pass


def grid(stop, step, start=0.0):
    return np.round(np.arange(start, stop + step / 2, step), 6)


def drain_grid(vdd):
    """Drain voltages of the sweep, finer where the current still rises in weak inversion."""
    return np.concatenate([grid(VDS_FINE_STOP, VDS_FINE_STEP), grid(vdd, VDS_STEP, VDS_FINE_STOP + VDS_STEP)])


def instance(device, finger, length):
    return f"xf{FINGERS.index(finger)}l{LENGTHS.index(length)}"


def internal(name, device):
    """Name of the PSP device inside the kit's subcircuit, as ngspice reports it."""
    return f"@n.{name}.n{DEVICES[device]}"


def sign(device):
    return 1.0 if device == "nmos" else -1.0


# decks

def dc_run(device, corner, vsb):
    s = sign(device)
    lines = [f"pacro table {device} {corner.name} vsb {vsb:g}"] + corner.header()
    lines += ["vg g 0 0", "vd d 0 0", f"vb b 0 {-s * vsb:g}"]
    saves = []
    for finger in FINGERS:
        for length in LENGTHS:
            name = instance(device, finger, length)
            lines.append(f"{name} d g 0 b {DEVICES[device]} w={finger:g}u l={length:g}u ng=1")
            saves += [f"{internal(name, device)}[{DRAIN_LEAKS.get(quantity, quantity)}]" for quantity in QUANTITIES]
    gate = f"vg 0 {s * corner.vdd:g} {s * VGS_STEP:g}"
    high = VDS_FINE_STOP + VDS_STEP
    lines += [".control", "set num_threads=1", *spice.save_lines(saves),
              f"dc {gate} vd 0 {s * VDS_FINE_STOP:g} {s * VDS_FINE_STEP:g}", "write low.raw",
              f"dc {gate} vd {s * high:g} {s * corner.vdd:g} {s * VDS_STEP:g}", "write high.raw",
              ".endc", ".end"]
    return spice.Run(name=f"tables/{device}_{corner.name}_dc{VSB.index(vsb)}", deck="\n".join(lines) + "\n",
                     raws=("low.raw", "high.raw"))


def junction_run(device, corner):
    s = sign(device)
    lines = [f"pacro table {device} {corner.name} drain junction"] + corner.header()
    lines.append("vb b 0 0")
    saves = []
    for probe, (width, area, perimeter, fingers) in JUNCTION_PROBES.items():
        lines.append(f"x{probe} 0 0 0 b {DEVICES[device]} w={width:g}u l=1u ng={fingers} "
                     f"ad={area:g}p as={area:g}p pd={perimeter:g}u ps={perimeter:g}u")
        saves += [f"{internal('x' + probe, device)}[{quantity}]" for quantity in ("ijd", "cjd")]
    lines += [".control", "set num_threads=1", *spice.save_lines(saves),
              f"dc vb 0 {-s * corner.vdd:g} {-s * REVERSE_STEP:g}", "write junction.raw", ".endc", ".end"]
    return spice.Run(name=f"tables/{device}_{corner.name}_junction", deck="\n".join(lines) + "\n",
                     raws=("junction.raw",))


def off_run(corner):
    """NMOS off with its gate at 0 V and its source at OFF_SOURCE, drain swept over the supply."""
    lines = [f"pacro table nmos {corner.name} off current"] + corner.header()
    lines += ["vd d 0 0", f"vs s 0 {OFF_SOURCE:g}"]
    saves = []
    for finger in FINGERS:
        for length in LENGTHS:
            name = instance("nmos", finger, length)
            lines.append(f"v{name} d {name}d 0")
            lines.append(f"{name} {name}d 0 s 0 {DEVICES['nmos']} w={finger:g}u l={length:g}u ng=1")
            saves.append(f"i(v{name})")
    lines += [".control", "set num_threads=1", *spice.save_lines(saves),
              f"dc vd 0 {corner.vdd:g} {OFF_STEP:g}", "write off.raw", ".endc", ".end"]
    return spice.Run(name=f"tables/nmos_{corner.name}_off", deck="\n".join(lines) + "\n", raws=("off.raw",))


def noise_run(device, corner, biases):
    """.noise of the drain current of each length (1 um finger, source on bulk) at the given gate biases.

    biases[l][v] lists the gate voltages for LENGTHS[l] at NOISE_VDS[v]. The drain current reaches an
    output node through a 1 Ohm transresistance, so the output noise in V2/Hz is the current noise in A2/Hz.
    """
    s = sign(device)
    lines = [f"pacro table {device} {corner.name} noise"] + corner.header()
    lines += ["vg g 0 dc 0 ac 1", "vd d 0 0"]
    for index, length in enumerate(LENGTHS):
        name = instance(device, 1.0, length)
        lines += [f"v{name} d {name}d 0", f"h{name} out{index} 0 v{name} 1",
                  f"{name} {name}d g 0 0 {DEVICES[device]} w=1u l={length:g}u ng=1"]
    lines += [".control", "set num_threads=1"]
    raws, measures = [], []
    for index, length in enumerate(LENGTHS):
        name = instance(device, 1.0, length)
        for column, vds in enumerate(NOISE_VDS):
            for point, vgs in enumerate(biases[index][column]):
                tag = f"l{index}v{column}p{point}"
                lines += [f"alter vg dc={s * vgs:.6g}", f"alter vd dc={s * vds:g}", "op",
                          f"let ids_{tag} = {internal(name, device)}[ids]",
                          f"let gm_{tag} = {internal(name, device)}[gm]",
                          f"print ids_{tag} gm_{tag}",
                          f"noise v(out{index}) vg {NOISE_SWEEP}", "setplot previous",
                          f"write noise_{tag}.raw onoise_spectrum"]
                raws.append(f"noise_{tag}.raw")
                measures += [f"ids_{tag}", f"gm_{tag}"]
    lines += [".endc", ".end"]
    return spice.Run(name=f"tables/{device}_{corner.name}_noise", deck="\n".join(lines) + "\n",
                     raws=tuple(raws), measures=tuple(measures))


# assembly

def dc_arrays(device, corner, results):
    """Quantities shaped (finger, length, vsb, vds, vgs), per metre of width where they scale with it."""
    vgs, vds = grid(corner.vdd, VGS_STEP), drain_grid(corner.vdd)
    low = grid(VDS_FINE_STOP, VDS_FINE_STEP).size
    arrays = {q: np.empty((len(FINGERS), len(LENGTHS), len(VSB), len(vds), len(vgs))) for q in QUANTITIES}
    for column, result in enumerate(results):
        for f, finger in enumerate(FINGERS):
            for l, length in enumerate(LENGTHS):
                name = internal(instance(device, finger, length), device)
                for quantity in QUANTITIES:
                    key = f"{name}[{DRAIN_LEAKS.get(quantity, quantity)}]"
                    waves = []
                    for raw, count in (("low.raw", low), ("high.raw", len(vds) - low)):
                        plot = result.plots[raw]
                        if key not in plot:
                            raise TableError(f"{key} missing from {result.folder / raw}")
                        if plot[key].size != count * len(vgs):
                            raise TableError(f"{key} has {plot[key].size} points in {result.folder / raw}, "
                                             f"expected {count * len(vgs)}")
                        waves.append(plot[key].reshape(count, len(vgs)))
                    values = np.concatenate(waves)
                    if quantity == "gavl":
                        # the avalanche current is near exponential in VDS, so its slope is taken on its logarithm
                        floor = AVALANCHE_FLOOR * finger * 1e-6
                        current = np.maximum(np.abs(values), floor)
                        values = np.maximum(current * np.gradient(np.log(current), vds, axis=0), floor)
                    elif quantity == "ggd":
                        # the model's igd falls as VDS rises for either device
                        values = -np.gradient(values, vds, axis=0)
                    else:
                        values = np.abs(values)
                    if quantity in PER_WIDTH:
                        values = values / (finger * 1e-6)
                    arrays[quantity][f, l, column] = values
    return arrays


def junction_arrays(device, corner, result):
    """Drain-junction current and capacitance split into bottom area, STI edge and gate edge terms.

    The probes differ in one of drawn area, perimeter, width or finger count. The kit's PSP junction
    takes its gate edge as the drawn width plus an offset per finger, and its STI edge as the perimeter
    less that gate edge. The wide probe gives the gate-edge term and the split probe the offset.
    """
    plot = result.plots["junction.raw"]
    reverse = grid(corner.vdd, REVERSE_STEP)
    arrays = {}
    for quantity in ("ijd", "cjd"):
        values = {}
        for probe in JUNCTION_PROBES:
            key = f"{internal('x' + probe, device)}[{quantity}]"
            if key not in plot:
                raise TableError(f"{key} missing from {result.folder / 'junction.raw'}")
            values[probe] = np.abs(plot[key])
            if values[probe].size != reverse.size:
                raise TableError(f"{key} has {values[probe].size} points in {result.folder}")
        base_width, base_area, base_perimeter, _ = JUNCTION_PROBES["base"]
        area = (values["area"] - values["base"]) / ((JUNCTION_PROBES["area"][1] - base_area) * 1e-12)
        edge = (values["edge"] - values["base"]) / ((JUNCTION_PROBES["edge"][2] - base_perimeter) * 1e-6)
        step = (values["wide"] - values["base"]) / ((JUNCTION_PROBES["wide"][0] - base_width) * 1e-6)
        # the offset is a length, so it is read where the current is largest
        offset = (values["split"][-1] - values["wide"][-1]) / step[-1]
        if not np.isfinite(offset) or abs(offset) > 0.1e-6:
            raise TableError(f"gate-edge offset of {offset:.3g} m per finger in {result.folder} is not plausible")
        arrays[f"{quantity}_area"] = area
        arrays[f"{quantity}_edge"] = edge
        arrays[f"{quantity}_gate"] = step + edge
        arrays[f"{quantity}_offset"] = offset
    arrays["reverse"] = reverse
    return arrays


def off_arrays(corner, result):
    plot = result.plots["off.raw"]
    drain = grid(corner.vdd, OFF_STEP)
    current = np.empty((len(FINGERS), len(LENGTHS), drain.size))
    for f, finger in enumerate(FINGERS):
        for l, length in enumerate(LENGTHS):
            key = f"i(v{instance('nmos', finger, length)})"
            if key not in plot:
                raise TableError(f"{key} missing from {result.folder / 'off.raw'}")
            if plot[key].size != drain.size:
                raise TableError(f"{key} has {plot[key].size} points in {result.folder}")
            current[f, l] = plot[key] / (finger * 1e-6)
    return {"off_drain": drain, "off_current": current}


def noise_biases(arrays, corner):
    """Gate voltages at fixed fractions of the peak gm/ID, 1 um finger, source on bulk."""
    vgs, vds = grid(corner.vdd, VGS_STEP), drain_grid(corner.vdd)
    finger = FINGERS.index(1.0)
    biases = []
    for l in range(len(LENGTHS)):
        per_length = []
        for target in NOISE_VDS:
            column = int(np.argmin(np.abs(vds - target)))
            if abs(vds[column] - target) > 1e-9:
                raise TableError(f"noise drain voltage {target} V is not on the drain grid")
            ids = arrays["ids"][finger, l, 0, column]
            gm_id = arrays["gm"][finger, l, 0, column] / ids
            gm_id[ids < DENSITY_FLOOR] = 0.0
            peak = int(np.argmax(gm_id))
            falling_vgs, falling_ratio = vgs[peak:], gm_id[peak:]
            points = []
            for fraction in NOISE_FRACTIONS:
                wanted = fraction * gm_id[peak]
                if wanted < falling_ratio[-1]:
                    raise TableError(f"gm/ID of {wanted:.2f} is beyond the gate sweep at L = {LENGTHS[l]} um")
                points.append(float(np.interp(wanted, falling_ratio[::-1], falling_vgs[::-1])))
            per_length.append(points)
        biases.append(per_length)
    return biases


def fit_noise(frequency, density, where):
    """Least-squares fit of white + K/f + B f^2 on relative error. B covers the gate-resistance
    feedthrough that lifts the spectrum above a few MHz."""
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise TableError(f"noise spectrum of {where} has non-positive or non-finite points")
    basis = np.stack([np.ones_like(frequency), 1.0 / frequency, frequency ** 2], axis=1) / density[:, None]
    scale = np.linalg.norm(basis, axis=0)
    coefficients, *_ = np.linalg.lstsq(basis / scale, np.ones_like(frequency), rcond=None)
    white, flicker, rise = coefficients / scale
    model = white + flicker / frequency + rise * frequency ** 2
    error = np.max(np.abs(model / density - 1))
    if white <= 0 or flicker <= 0 or error > NOISE_FIT_LIMIT:
        raise TableError(f"noise spectrum of {where} does not fit white + flicker "
                         f"(white {white:.3g}, K {flicker:.3g}, worst error {error:.1%})")
    return white, flicker


def noise_arrays(device, corner, result, biases):
    shape = (len(LENGTHS), len(NOISE_VDS), len(NOISE_FRACTIONS))
    arrays = {name: np.empty(shape) for name in ("noise_vgs", "noise_ids", "noise_gm", "noise_white",
                                                  "noise_flicker")}
    for l in range(len(LENGTHS)):
        for v in range(len(NOISE_VDS)):
            for p in range(len(NOISE_FRACTIONS)):
                tag = f"l{l}v{v}p{p}"
                plot = result.plots[f"noise_{tag}.raw"]
                if "frequency" not in plot or "onoise_spectrum" not in plot:
                    raise TableError(f"noise_{tag}.raw in {result.folder} lacks its spectrum")
                frequency = np.real(plot["frequency"])
                density = np.real(plot["onoise_spectrum"]) ** 2
                white, flicker = fit_noise(frequency, density, f"{result.folder}/noise_{tag}.raw")
                arrays["noise_vgs"][l, v, p] = biases[l][v][p]
                arrays["noise_ids"][l, v, p] = abs(result.measures[f"ids_{tag}"]) / 1e-6
                arrays["noise_gm"][l, v, p] = abs(result.measures[f"gm_{tag}"]) / 1e-6
                arrays["noise_white"][l, v, p] = white / 1e-6
                arrays["noise_flicker"][l, v, p] = flicker / 1e-6
    return arrays


def path(device, corner_name, root=TABLES):
    return Path(root) / f"{device}_{corner_name}.npz"


def build(root=TABLES, runs=spice.RUNS, names=None, workers=None, progress=spice.print_progress):
    """Sweep both devices at every corner of the specification and store one table per device and corner."""
    started = time.monotonic()
    corners = [corner for corner in kit.corners() if names is None or corner.name in names]
    if names is not None and len(corners) != len(set(names)):
        known = ", ".join(corner.name for corner in kit.corners())
        raise TableError(f"unknown corner in {sorted(names)} (the specification has {known})")

    first = []
    for corner in corners:
        for device in DEVICES:
            first += [dc_run(device, corner, vsb) for vsb in VSB]
            first.append(junction_run(device, corner))
        first.append(off_run(corner))
    results = {result.run.name: result for result in spice.run_all(first, root=runs, workers=workers,
                                                                    progress=progress)}

    tables, second, owners = {}, [], {}
    for corner in corners:
        for device in DEVICES:
            dc = [results[f"tables/{device}_{corner.name}_dc{index}"] for index in range(len(VSB))]
            arrays = dc_arrays(device, corner, dc)
            arrays.update(junction_arrays(device, corner, results[f"tables/{device}_{corner.name}_junction"]))
            if device == "nmos":
                arrays.update(off_arrays(corner, results[f"tables/nmos_{corner.name}_off"]))
            biases = noise_biases(arrays, corner)
            tables[device, corner.name] = (corner, arrays, biases)
            second.append(noise_run(device, corner, biases))
            owners[second[-1].name] = (device, corner.name)
    for result in spice.run_all(second, root=runs, workers=workers, progress=progress):
        corner, arrays, biases = tables[owners[result.run.name]]
        arrays.update(noise_arrays(owners[result.run.name][0], corner, result, biases))

    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    for (device, corner_name), (corner, arrays, _) in tables.items():
        np.savez(path(device, corner_name, root), vgs=grid(corner.vdd, VGS_STEP), vds=drain_grid(corner.vdd),
                 vsb=np.array(VSB), lengths=np.array(LENGTHS), fingers=np.array(FINGERS),
                 noise_vds=np.array(NOISE_VDS), temp=corner.temp, vdd=corner.vdd, process=corner.process,
                 **arrays)
    seconds = time.monotonic() - started
    manifest = {"kit": kit.KIT, "corners": [corner.name for corner in corners], "devices": list(DEVICES),
                "runs": len(first) + len(second), "seconds": round(seconds, 1)}
    (root / "manifest.json").write_text(json.dumps(manifest, indent=2) + "\n")
    return manifest


def main(argv):
    names = argv or None
    started = time.monotonic()
    print(f"building gm/ID tables into {TABLES} with {spice.cores()} ngspice runs at a time", file=sys.stderr)
    manifest = build(names=names)
    print(f"{manifest['runs']} runs, {len(manifest['corners'])} corners, "
          f"{time.monotonic() - started:.0f} s", file=sys.stderr)
    return 0


# lookup

class Table:
    """One device at one corner, loaded from its stored table."""

    def __init__(self, device, corner_name, root=TABLES):
        if device not in DEVICES:
            raise TableError(f"unknown device {device!r} (tables hold {', '.join(DEVICES)})")
        corner = kit.corner(corner_name)
        file = path(device, corner_name, root)
        if not file.is_file():
            raise TableError(f"no table of {device} at {corner_name} in {root}, run make tables")
        try:
            with np.load(file) as stored:
                self.data = {key: stored[key] for key in stored.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"table {file} cannot be read: {error}") from None
        for key in ("vgs", "vds", "vsb", "lengths", "fingers", "temp", "process", "reverse", "ijd_offset",
                    "noise_vds", "noise_white") + QUANTITIES:
            if key not in self.data:
                raise TableError(f"table {file} has no {key}, run make tables")
        stored_corner = (str(self.data["process"]), float(self.data["temp"]), float(self.data["vdd"]))
        if stored_corner != (corner.process, corner.temp, corner.vdd):
            raise TableError(f"table {file} was built for {stored_corner}, not for corner {corner_name} "
                             f"of the specification, run make tables")
        if (tuple(self.data["lengths"]) != LENGTHS or tuple(self.data["fingers"]) != FINGERS
                or tuple(np.round(self.data["vsb"], 6)) != VSB):
            raise TableError(f"table {file} was built with other sweep counts, run make tables")
        self.device, self.corner = device, corner
        self.file = file

    def length_index(self, length):
        matches = [index for index, each in enumerate(LENGTHS) if abs(each - length) < 1e-6]
        if not matches:
            raise TableError(f"length {length} um is not in the table (lengths {', '.join(map(str, LENGTHS))} um)")
        return matches[0]

    def finger_weights(self, finger):
        """Neighbouring table fingers and their weights, interpolating in log(finger). Per-um current of the
        NMOS rises by about a quarter from 1 to 10 um fingers, so fingers are never taken as equal."""
        if finger > MAX_FINGER + 1e-9:
            raise TableError(f"finger of {finger} um is wider than {MAX_FINGER} um, where the kit's model "
                             f"scales current wrongly")
        if finger < FINGERS[0] - 1e-9:
            raise TableError(f"finger of {finger} um is narrower than the table's {FINGERS[0]} um")
        for low, high in zip(FINGERS, FINGERS[1:]):
            if low - 1e-9 <= finger <= high + 1e-9:
                weight = np.log(high / finger) / np.log(high / low)
                return [(FINGERS.index(low), weight), (FINGERS.index(high), 1 - weight)]
        raise TableError(f"finger of {finger} um is outside the table")

    def curves(self, length, vds, vsb=0.0, finger=1.0):
        """Every quantity against the table's gate voltages at one length, drain and bulk bias."""
        from scipy.interpolate import CubicSpline

        l = self.length_index(length)
        vdd = self.corner.vdd
        if not 0 <= vds <= vdd + 1e-9:
            raise TableError(f"drain voltage {vds} V is outside 0 to {vdd} V")
        if not 0 <= vsb <= VSB[-1] + 1e-9:
            raise TableError(f"source-bulk voltage {vsb} V is outside 0 to {VSB[-1]} V")
        curves = {}
        for quantity in QUANTITIES:
            total = 0.0
            for f, weight in self.finger_weights(finger):
                values = self.data[quantity][f, l]
                drains = self.data["vds"]
                # splines along drain then bulk bias; RegularGridInterpolator's cubic mode returned
                # zeros for values as small as these
                if quantity not in LOGARITHMIC:
                    along_drain = CubicSpline(drains, values, axis=1)(vds)
                elif vds >= drains[1]:
                    # current and gm vanish at 0 V, so that column stays out of the logarithm
                    along_drain = np.exp(CubicSpline(drains[1:], np.log(values[:, 1:]), axis=1)(vds))
                else:
                    along_drain = values[:, 0] + (values[:, 1] - values[:, 0]) * vds / drains[1]
                if quantity in LOGARITHMIC:
                    along_drain = np.log(np.maximum(along_drain, 1e-30))
                part = CubicSpline(self.data["vsb"], along_drain, axis=0)(vsb)
                if quantity in LOGARITHMIC:
                    part = np.exp(part)
                total = total + weight * part
            curves[quantity] = total
        return curves

    def bias(self, length, vds, vsb=0.0, finger=1.0, gm_id=None, current=None, width=None):
        """Operating point from two of gm/ID, current (A) and width (um)."""
        from scipy.interpolate import CubicSpline

        given = [name for name, value in (("gm_id", gm_id), ("current", current), ("width", width))
                 if value is not None]
        if len(given) != 2:
            raise TableError(f"give exactly two of gm_id, current and width, not {given or 'none'}")
        curves = self.curves(length, vds, vsb, finger)
        vgs = self.data["vgs"]
        fine = np.linspace(vgs[0], vgs[-1], 20 * (len(vgs) - 1) + 1)
        splines = {q: CubicSpline(vgs, np.log(curves[q]) if q in LOGARITHMIC else curves[q])
                   for q in QUANTITIES}
        density = np.exp(splines["ids"](fine))
        ratio = np.exp(splines["gm"](fine)) / density
        ratio[density < DENSITY_FLOOR] = 0.0
        used = density >= DENSITY_FLOOR
        if not np.all(np.diff(density[used]) > 0):
            raise TableError(f"drain current of {self.device} at L = {length} um, {self.corner.name} does not "
                             f"rise with the gate voltage, so it cannot be inverted")

        if gm_id is not None:
            peak = int(np.argmax(ratio))
            if not ratio[-1] <= gm_id <= ratio[peak]:
                raise TableError(f"gm/ID of {gm_id} is outside {ratio[-1]:.2f} to {ratio[peak]:.2f} "
                                 f"for {self.device} at L = {length} um, {self.corner.name}")
            if not np.all(np.diff(ratio[peak:]) < 0):
                raise TableError(f"gm/ID of {self.device} at L = {length} um, {self.corner.name} does not fall "
                                 f"steadily above its peak, so it cannot be inverted")
            gate = float(np.interp(gm_id, ratio[peak:][::-1], fine[peak:][::-1]))
        else:
            if current <= 0 or width <= 0:
                raise TableError("current and width must be positive")
            wanted = current / (width * 1e-6)
            if not max(density[0], DENSITY_FLOOR) <= wanted <= density[-1]:
                raise TableError(f"current density {wanted:.3g} A/m is outside {DENSITY_FLOOR:g} A/m "
                                 f"to the top of the gate sweep")
            gate = float(np.interp(np.log(wanted), np.log(density), fine))

        values = {q: float(np.exp(splines[q](gate)) if q in LOGARITHMIC else splines[q](gate))
                  for q in QUANTITIES}
        # the model's gds holds the drain junction of the swept device, which is left to junction()
        values["gds"] -= values["gjd"]
        if values["gds"] <= 0:
            raise TableError(f"channel gds of {self.device} at VGS = {gate:.3f} V is lost under its drain "
                             f"junction, {self.corner.name}")
        if width is None:
            width = current / values["ids"] / 1e-6
        if width <= 0:
            raise TableError("width must be positive")
        scale = width * 1e-6
        point = OperatingPoint(device=self.device, corner=self.corner.name, length=length, width=width,
                               finger=finger, vds=vds, vsb=vsb, vgs=gate, vth=values["vth"],
                               vdsat=values["vdss"], gm_id=values["gm"] / values["ids"],
                               **{q: values[q] * scale for q in PER_WIDTH if q != "gjd"})
        point.noise_white, point.noise_flicker = self.noise(point)
        return point

    def noise(self, point):
        """White (A2/Hz) and flicker (A2, density K/f) drain-current noise at an operating point.

        The stored points are normalised, white as gamma = S / (4 k T gm) and flicker as K L / (gm2 / W),
        and interpolated against gm/ID and drain voltage. Outside the stored range the nearest value holds.
        """
        l = self.length_index(point.length)
        kt4 = 4 * BOLTZMANN * (self.corner.temp + 273.15)
        gammas, flickers = [], []
        for v in range(len(NOISE_VDS)):
            ids, gm = self.data["noise_ids"][l, v], self.data["noise_gm"][l, v]
            ratio = gm / ids
            order = np.argsort(ratio)
            gamma = self.data["noise_white"][l, v] / (kt4 * gm)
            flicker = self.data["noise_flicker"][l, v] * point.length * 1e-6 / gm ** 2
            gammas.append(np.interp(point.gm_id, ratio[order], gamma[order]))
            flickers.append(np.interp(point.gm_id, ratio[order], flicker[order]))
        gamma = float(np.interp(point.vds, NOISE_VDS, gammas))
        flicker = float(np.interp(point.vds, NOISE_VDS, flickers))
        width = point.width * 1e-6
        return gamma * kt4 * point.gm, flicker * point.gm ** 2 / (width * point.length * 1e-6)

    def junction(self, reverse, area, perimeter, gate_edge, fingers=1):
        """Drain-junction leakage (A), its slope against reverse bias (S) and capacitance (F).

        area in um2, perimeter in um as SPICE counts it (gate edge included), gate_edge in um (the drawn
        width of the device), fingers as the device's ng.
        """
        if area < 0 or perimeter < gate_edge or gate_edge < 0 or fingers < 1:
            raise TableError("junction needs area >= 0, perimeter >= gate edge >= 0 and at least one finger")
        grid_ = self.data["reverse"]
        if not 0 <= reverse <= grid_[-1] + 1e-9:
            raise TableError(f"reverse bias {reverse} V is outside 0 to {grid_[-1]} V")
        parts = {}
        for quantity in ("ijd", "cjd"):
            edge = gate_edge * 1e-6 + fingers * float(self.data[f"{quantity}_offset"])
            curve = (self.data[f"{quantity}_area"] * area * 1e-12
                     + self.data[f"{quantity}_edge"] * (perimeter * 1e-6 - edge)
                     + self.data[f"{quantity}_gate"] * edge)
            parts[quantity] = curve
        slope = np.gradient(parts["ijd"], grid_)
        return (float(np.interp(reverse, grid_, parts["ijd"])), float(np.interp(reverse, grid_, slope)),
                float(np.interp(reverse, grid_, parts["cjd"])))

    def off_current(self, length, width, drain, finger=1.0):
        """Drain current (A) of an NMOS off, gate at 0 V and source at OFF_SOURCE, against drain voltage."""
        from scipy.interpolate import CubicSpline

        if self.device != "nmos":
            raise TableError("the off-current table is swept for sg13_lv_nmos only")
        l = self.length_index(length)
        grid_ = self.data["off_drain"]
        if not np.all((grid_[0] - 1e-9 <= np.asarray(drain)) & (np.asarray(drain) <= grid_[-1] + 1e-9)):
            raise TableError(f"drain voltage outside {grid_[0]} to {grid_[-1]} V")
        total = 0.0
        for f, weight in self.finger_weights(finger):
            total = total + weight * self.data["off_current"][f, l]
        return CubicSpline(grid_, total)(drain) * width * 1e-6


class OperatingPoint:
    """A device at one bias. Currents in A, conductances in S, capacitances in F, sizes in um. gds is the
    model's less its drain junction, which for a drawn device comes from Table.junction. It still holds gavl
    and ggd, the parts that leave the drain through the bulk and the gate."""

    def __init__(self, **values):
        self.__dict__.update(values)

    def __repr__(self):
        return (f"OperatingPoint({self.device} {self.corner} W={self.width:.4g} L={self.length:g} "
                f"ID={self.ids:.4g} gm/ID={self.gm_id:.3g} VGS={self.vgs:.4g})")


_loaded = {}
_named = {}


def load(device, corner_name, root=TABLES):
    # the sizing asks some 10^5 times per attempt, so the folder is resolved only on the first call
    named = (device, corner_name, root)
    if named not in _named:
        key = (device, corner_name, str(Path(root).resolve()))
        if key not in _loaded:
            _loaded[key] = Table(device, corner_name, root)
        _named[named] = _loaded[key]
    return _named[named]


def lookup(device, corner_name, length, vds, vsb=0.0, finger=1.0, gm_id=None, current=None, width=None,
           root=TABLES):
    """Operating point of a device at a corner, length (um) and drain voltage, from two of gm/ID,
    current (A) and width (um)."""
    return load(device, corner_name, root).bias(length, vds, vsb, finger, gm_id=gm_id, current=current,
                                                width=width)
