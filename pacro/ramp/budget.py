"""Noise at the full-scale crossing and the bow of the ramp, predicted from operating points."""

import math
from dataclasses import dataclass

import numpy as np

from pacro import kit
from pacro.ramp.devices import kt

# the amplifier's noise reaches the ramp through M1's gds, which the column runs of the prediction put up
# to 40% above the tables' figure at the hot corners, so M1's flicker share is sized this far under the target
NOISE_RESERVE = 0.02


def corner_capacitance(capacitance, corner):
    return capacitance * kit.cap_factor(kit.corner(corner).cap)


@dataclass(frozen=True)
class Timing:
    vstart: float
    span_low: float
    span_high: float
    slope: float          # V/s, nominal
    interval: float       # s, calibration interval of the gain correction

    @property
    def integrated(self):
        return self.span_high - self.vstart


def white_variance(density, ramp_time, capacitance):
    """Crossing variance (V2) of a white drain-current density S (A2/Hz, one-sided) integrated for T."""
    return density * ramp_time / (2 * capacitance ** 2)


def flicker_variance(coefficient_k, ramp_time, capacitance, drift):
    """Crossing variance (V2) of a current density K/f, as drift since calibration."""
    return coefficient_k * (ramp_time / capacitance) ** 2 * drift


def charging_variance(m1, reference, ramp_time, capacitance, corner):
    """Crossing variance (V2) of the white noise of M1 and its reference with the kT/C of the reset."""
    white = m1.noise_white + reference.noise_white * (m1.gm / reference.gm) ** 2
    return white_variance(white, ramp_time, capacitance) + kt(corner) / capacitance


def noise_shares(sizes, corner, m1, reference, stage, follower, capacitance, current, ro1, timing):
    from pacro.ramp.noise import drift_coefficient

    ramp_time = timing.integrated * capacitance / current
    drift = drift_coefficient(ramp_time, timing.interval)
    transfer = (m1.gm / reference.gm) ** 2

    # amplifier, level shifters and replica as a voltage on m1d, seen by M1 through its ro
    points = stage["points"]
    shift = stage["shift_gain"]
    shifter, sink = points["shifter"], points["sink"]
    pair, mirror = points["pair_out"], points["mirror_in"]
    white_v = 2 * (shifter.noise_white + sink.noise_white) / shifter.gm ** 2
    flicker_v = 2 * (shifter.noise_flicker + sink.noise_flicker) / shifter.gm ** 2
    white_v += 2 * (pair.noise_white + mirror.noise_white) / (pair.gm * shift) ** 2
    flicker_v += 2 * (pair.noise_flicker + mirror.noise_flicker) / (pair.gm * shift) ** 2
    replica_white = m1.noise_white / sizes.m1.parallel + follower.noise_white
    replica_flicker = m1.noise_flicker / sizes.m1.parallel + follower.noise_flicker
    follower_g = follower.gm + follower.gmb
    white_v += replica_white / follower_g ** 2
    flicker_v += replica_flicker / follower_g ** 2

    variances = {
        "m1_white": white_variance(m1.noise_white, ramp_time, capacitance),
        "m1_flicker": flicker_variance(m1.noise_flicker, ramp_time, capacitance, drift),
        "reference_white": white_variance(reference.noise_white * transfer, ramp_time, capacitance),
        "reference_flicker": flicker_variance(reference.noise_flicker * transfer, ramp_time, capacitance,
                                              drift),
        "amplifier": (white_variance(white_v / ro1 ** 2, ramp_time, capacitance)
                      + flicker_variance(flicker_v / ro1 ** 2, ramp_time, capacitance, drift)),
        "reset_ktc": kt(corner) / capacitance,
    }
    shares = {name: math.sqrt(value) for name, value in variances.items()}
    shares["charging"] = math.sqrt(charging_variance(m1, reference, ramp_time, capacitance, corner))
    shares["total"] = math.sqrt(sum(variances.values()))
    shares["ramp_time"] = ramp_time
    shares["drift"] = drift
    return shares


def bow(levels, resistance, current, capacitance, span_low, span_high, start):
    """Largest residual (V) of a best-fit line over the span, for a ramp charged from `start` by a source
    whose small-signal output resistance is given at each level. The current falls by the integral of
    1/R over the voltage gained."""
    levels = np.asarray(levels, dtype=float)
    resistance = np.asarray(resistance, dtype=float)
    if (levels.shape != resistance.shape or levels.size < 2 or not np.all(np.isfinite(resistance))
            or np.any(resistance <= 0) or current <= 0 or capacitance <= 0 or not start < span_low < span_high):
        raise ValueError("bow needs levels with positive resistances, a positive current and capacitance, "
                         "and start < span_low < span_high")
    voltage = np.linspace(start, span_high, 4001)
    conductance = np.interp(voltage, levels, 1 / resistance)
    return _fit_residual(voltage, current, conductance, capacitance, span_low, span_high)


def _fit_residual(voltage, current, g, capacitance, span_low, span_high):
    dv = np.diff(voltage)
    i = current - np.concatenate([[0.0], np.cumsum(0.5 * (g[1:] + g[:-1]) * dv)])
    if np.any(i <= 0):
        raise ValueError("the source current falls to zero within the span")
    dt = capacitance * dv / (0.5 * (i[1:] + i[:-1]))
    time = np.concatenate([[0.0], np.cumsum(dt)])
    inside = (voltage >= span_low) & (voltage <= span_high)
    t, v = time[inside], voltage[inside]
    coefficients = np.polyfit(t, v, 1)
    return float(np.max(np.abs(v - np.polyval(coefficients, t))))
