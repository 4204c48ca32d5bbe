"""Operating points of single devices and of series-parallel stacks from the gm/ID tables."""

import functools
import math
import types

import numpy as np

from pacro import kit, tables
from pacro.tables import BOLTZMANN, CHARGE

# stacks are built from units no longer than the tables reach
UNIT_LENGTH = max(tables.LENGTHS)


class SizingError(RuntimeError):
    pass


class TooWide(SizingError):
    """The device carries more than the current asked for even at the lowest gate voltage of the table."""


def thermal_voltage(corner):
    return BOLTZMANN * (kit.corner(corner).temp + 273.15) / CHARGE


@functools.lru_cache(maxsize=None)
def _drain_splines(device, corner, length_index, finger_index):
    """Splines along the drain voltage of every quantity of one length and finger, built once. They are
    the ones that Table.curves builds on every call."""
    from scipy.interpolate import CubicSpline

    data = tables.load(device, corner).data
    drains = data["vds"]
    linear = [q for q in tables.QUANTITIES if q not in tables.LOGARITHMIC]
    logarithmic = [q for q in tables.QUANTITIES if q in tables.LOGARITHMIC]
    stacked_linear = np.stack([data[q][finger_index, length_index] for q in linear])
    stacked_log = np.stack([data[q][finger_index, length_index] for q in logarithmic])
    return (linear, CubicSpline(drains, stacked_linear, axis=2), logarithmic,
            CubicSpline(drains[1:], np.log(stacked_log[:, :, 1:, :]), axis=2), stacked_log)


@functools.lru_cache(maxsize=20000)
def _curves(device, corner, length, vds, vsb, finger):
    """Table.curves with its drain splines kept between calls."""
    from scipy.interpolate import CubicSpline

    table = tables.load(device, corner)
    length_index = table.length_index(length)
    vdd = table.corner.vdd
    if not 0 <= vds <= vdd + 1e-9:
        raise tables.TableError(f"drain voltage {vds} V is outside 0 to {vdd} V")
    if not 0 <= vsb <= tables.VSB[-1] + 1e-9:
        raise tables.TableError(f"source-bulk voltage {vsb} V is outside 0 to {tables.VSB[-1]} V")
    drains = table.data["vds"]
    curves = {}
    for finger_index, weight in table.finger_weights(finger):
        linear, linear_spline, logarithmic, log_spline, raw_log = _drain_splines(device, corner, length_index,
                                                                                finger_index)
        along = dict(zip(linear, linear_spline(vds)))
        if vds >= drains[1]:
            logs = log_spline(vds)
        else:
            logs = np.log(np.maximum(raw_log[:, :, 0, :] + (raw_log[:, :, 1, :] - raw_log[:, :, 0, :])
                                     * vds / drains[1], 1e-30))
        along.update(zip(logarithmic, logs))
        names = list(along)
        part = CubicSpline(table.data["vsb"], np.stack([along[q] for q in names]), axis=1)(vsb)
        for name, values in zip(names, part):
            if name in tables.LOGARITHMIC:
                values = np.exp(values)
            curves[name] = curves.get(name, 0.0) + weight * values
    return curves


@functools.lru_cache(maxsize=20000)
def _rows(device, corner, length, vds, vsb, finger):
    """The curves of _curves as one array in the order of tables.QUANTITIES, logarithmic ones as logs."""
    curves = _curves(device, corner, length, vds, vsb, finger)
    return np.stack([np.log(np.maximum(curves[quantity], 1e-30)) if quantity in tables.LOGARITHMIC
                     else np.asarray(curves[quantity], dtype=float) for quantity in tables.QUANTITIES])


def _rounded(value):
    return round(float(value), 3)


class Point:
    """A device at one bias: sizes in um, currents in A, voltages as magnitudes."""

    def __init__(self, device, corner, length, width, finger, vgs, vds, vsb, values):
        self.device, self.corner = device, corner
        self.length, self.width, self.finger = length, width, finger
        self.vgs, self.vds, self.vsb = vgs, vds, vsb
        self.__dict__.update(values)
        self.gm_id = self.gm / self.ids
        self._noise_basis = types.SimpleNamespace(length=length, width=width, vds=vds, gm=self.gm,
                                                  gm_id=self.gm_id, white_factor=1.0, flicker_factor=1.0)

    def __getattr__(self, name):
        # the noise lookup is slow and most points never need it, so it is made on first use, from the
        # device as it was looked up (before any scaling of the point)
        basis = self.__dict__.get("_noise_basis")
        if name not in ("noise_white", "noise_flicker") or basis is None:
            raise AttributeError(name)
        white, flicker = tables.load(self.device, self.corner).noise(basis)
        self.__dict__["noise_white"] = white * basis.white_factor
        self.__dict__["noise_flicker"] = flicker * basis.flicker_factor
        return self.__dict__[name]

    def scale_noise(self, white=1.0, flicker=1.0):
        """Scale the noise densities, whether or not they have been looked up yet."""
        if "noise_white" in self.__dict__:
            self.noise_white *= white
            self.noise_flicker *= flicker
        else:
            self._noise_basis.white_factor *= white
            self._noise_basis.flicker_factor *= flicker

    @property
    def headroom(self):
        return self.vds - self.vdsat

    def __repr__(self):
        return (f"Point({self.device} {self.corner} W={self.width:.3g} L={self.length:g} ID={self.ids:.3g} "
                f"VGS={self.vgs:.3f} VDS={self.vds:.3f})")


def at_gate(device, corner, length, width, vgs, vds, vsb=0.0, finger=None):
    """Every quantity of a device of given width at a given gate voltage."""
    finger = min(width, tables.MAX_FINGER) if finger is None else finger
    finger = max(finger, tables.FINGERS[0])
    vds, vsb = _rounded(max(vds, 0.0)), _rounded(max(vsb, 0.0))
    rows = _rows(device, corner, length, vds, vsb, _rounded(finger))
    gates = tables.load(device, corner).data["vgs"]
    if not gates[0] <= vgs <= gates[-1]:
        raise SizingError(f"{device} gate voltage {vgs:.3f} V is outside the table at {corner}")

    # linear interpolation along the gate, as np.interp, of every quantity at once
    index = min(max(int(np.searchsorted(gates, vgs, side="right")) - 1, 0), len(gates) - 2)
    step = (vgs - gates[index]) / (gates[index + 1] - gates[index])
    found = rows[:, index] + step * (rows[:, index + 1] - rows[:, index])
    values = {}
    for quantity, value in zip(tables.QUANTITIES, found):
        values[quantity] = float(np.exp(value)) if quantity in tables.LOGARITHMIC else float(value)
    values["gds"] -= values["gjd"]
    if not values["gds"] > 0:
        raise SizingError(f"{device} channel gds is lost under its junction at {corner}")
    scale = width * 1e-6
    scaled = {q: values[q] * scale for q in tables.PER_WIDTH if q != "gjd"}
    scaled.update(vth=values["vth"], vdsat=values["vdss"])
    return Point(device, corner, length, width, finger, vgs, vds, vsb, scaled)


def gate_for(device, corner, length, width, current, drain, vsb, finger, short, wide):
    """The point at which a device carries a given current, its gate found by bisection with its drain at
    drain(vgs). short and wide are the messages for a device that cannot carry the current at the top of
    the table and for one that carries more even at its bottom."""
    gates = tables.load(device, corner).data["vgs"]
    low, high = float(gates[1]), float(gates[-1])
    if at_gate(device, corner, length, width, high, drain(high), vsb, finger).ids < current:
        raise SizingError(short)
    if at_gate(device, corner, length, width, low, drain(low), vsb, finger).ids > current:
        raise TooWide(wide.format(low=low))
    while high - low >= 2e-5:
        middle = 0.5 * (low + high)
        if at_gate(device, corner, length, width, middle, drain(middle), vsb, finger).ids < current:
            low = middle
        else:
            high = middle
    middle = 0.5 * (low + high)
    return at_gate(device, corner, length, width, middle, drain(middle), vsb, finger)


def at_current(device, corner, length, width, current, vds, vsb=0.0, finger=None):
    """A device of given width carrying a given current: the gate voltage is found by bisection."""
    return gate_for(device, corner, length, width, current, lambda vgs: vds, vsb, finger,
                    f"{device} W={width:.3g} L={length:g} cannot carry {current * 1e6:.3g} uA at {corner} "
                    f"(VDS {vds:.3f} V)",
                    f"{device} W={width:.3g} L={length:g} carries more than {current * 1e6:.3g} uA even at "
                    f"VGS {{low:.2f}} V at {corner}")


def diode(device, corner, length, width, current, vsb=0.0, finger=None):
    """A diode-connected device: drain voltage equals gate voltage."""
    vds = 0.5
    for _ in range(20):
        point = at_current(device, corner, length, width, current, vds, vsb, finger)
        if abs(point.vgs - vds) < 2e-4:
            return point
        vds = point.vgs

    # in weak inversion at a hot corner the drain pulls the current harder than the gate, so the iteration
    # swings; a bisection on the common gate and drain voltage always lands
    return gate_for(device, corner, length, width, current, lambda vgs: vgs, vsb, finger,
                    f"diode-connected {device} W={width:.3g} L={length:g} cannot carry {current * 1e6:.3g} uA "
                    f"at {corner}",
                    f"diode-connected {device} W={width:.3g} L={length:g} carries more than "
                    f"{current * 1e6:.3g} uA even at {{low:.2f}} V at {corner}")


class Stack:
    """Series-parallel array of identical units: `series` units in each column, `parallel` columns.

    A long channel scales with W/L alone, so the stack is taken as one unit-length device of width
    parallel x unit width / series. Its gate area is series^2 times larger, so its flicker density K is
    series^2 times smaller than that device's.
    """

    def __init__(self, device, unit_width, series, parallel, unit_length=UNIT_LENGTH):
        if unit_width > tables.MAX_FINGER + 1e-9 or unit_width < tables.FINGERS[0] - 1e-9:
            raise SizingError(f"stack unit of {unit_width} um is outside the tables' fingers")
        if series < 1 or parallel < 1:
            raise SizingError("a stack needs at least one unit")
        self.device, self.unit_width, self.unit_length = device, unit_width, unit_length
        self.series, self.parallel = int(series), int(parallel)

    @property
    def width(self):
        return self.parallel * self.unit_width / self.series

    @property
    def ratio(self):
        return self.parallel * self.unit_width / (self.series * self.unit_length)

    @property
    def area(self):
        return self.series * self.parallel * self.unit_width * self.unit_length

    @property
    def units(self):
        return self.series * self.parallel

    def scale(self, point):
        point.scale_noise(flicker=1 / self.series ** 2)
        for quantity in ("cgg", "cgs", "cgd", "cgb"):
            setattr(point, quantity, getattr(point, quantity) * self.series ** 2)
        return point

    def at_gate(self, corner, vgs, vds):
        return self.scale(at_gate(self.device, corner, self.unit_length, self.width, vgs, vds,
                                  finger=self.unit_width))

    def at_current(self, corner, current, vds):
        return self.scale(at_current(self.device, corner, self.unit_length, self.width, current, vds,
                                     finger=self.unit_width))

    def diode(self, corner, current):
        return self.scale(diode(self.device, corner, self.unit_length, self.width, current,
                                finger=self.unit_width))

    def __repr__(self):
        return f"{self.series}x{self.parallel} of {self.unit_width:g}/{self.unit_length:g}"


def pmos_drain(width, fingers):
    """Drain area (um2) and perimeter (um, gate edge included) of an sg13_lv_pmos as the kit's model
    draws it from w and ng alone: for an even ng the drain is the shared inner diffusion."""
    z1, z2 = (kit.model_parameter("sg13g2_moslv_mod.lib", ".subckt sg13_lv_pmos", name) * 1e6
              for name in ("z1", "z2"))
    finger = width / fingers
    if fingers % 2 == 0:
        return finger * z2 / 2 * fingers, (finger + z2) * fingers
    return (finger * (z1 + (fingers - 1) / 2 * z2),
            2 * (finger * ((fingers - 1) / 2 + 1) + z1 + (fingers - 1) / 2 * z2))


def pmos_drain_junction(corner, width, fingers, reverse):
    """Leakage slope (S) and capacitance (F) of the drain of an sg13_lv_pmos drawn by the kit's model."""
    area, perimeter = pmos_drain(width, fingers)
    _, slope, capacitance = tables.load("pmos", corner).junction(reverse, area, perimeter, width, fingers)
    return slope, capacitance


def kt(corner):
    return BOLTZMANN * (kit.corner(corner).temp + 273.15)


def fmt(value, digits=3):
    return f"{value:.{digits}g}" if math.isfinite(value) else "n/a"
