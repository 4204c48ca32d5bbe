"""Noise of the ramp at the crossing."""

import math
import warnings

import numpy as np
from scipy import integrate

# flicker drift since calibration

QUAD_LIMIT = 400
RELATIVE_ERROR = 1e-7
TAIL_SPAN = 1e4  # four decades


class IntegralError(RuntimeError):
    pass


def drift_coefficient(ramp_time, delay):
    """Coefficient of K (T/C)^2 in the crossing variance a delay after the ramp that set the gain.

    The two ramps see the same K/f current, so the window of one ramp, sinc^2(pi f T), is weighted by
    |1 - exp(2j pi f D)|^2 = 2 (1 - cos 2 pi f D) and integrated over df / f.
    """
    ramp_time = _positive("ramp_time", ramp_time)
    delay = _positive("delay", delay)
    return _window_integral(2.0 * delay / ramp_time, "cos")


def interval_average(ramp_time, interval):
    """drift_coefficient averaged over delays spread evenly from 0 to the calibration interval.

    The average of 1 - cos 2 pi f D over those delays is 1 - sin(2 pi f I) / (2 pi f I), so one integral
    does it.
    """
    ramp_time = _positive("ramp_time", ramp_time)
    interval = _positive("interval", interval)
    return _window_integral(2.0 * interval / ramp_time, "sinc")


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} = {value!r} must be positive and finite")
    return value


def _complement(kind, y):
    """1 - cos y or 1 - sin y / y, without the cancellation at small y."""
    if kind == "cos":
        return 2.0 * math.sin(y / 2) ** 2
    if abs(y) < 1e-3:
        return y * y / 6 * (1 - y * y / 20)
    return 1.0 - math.sin(y) / y


def _window_integral(beta, kind):
    """Integral over x > 0 of 2 w(beta x) sin^2 x / x^3, with w(y) = 1 - cos y or 1 - sin y / y.

    x = pi f T, so beta = 2 D / T. Below the faster of the two scales both factors are smooth. Between
    the scales the fast factor is taken as a quad weight over decade pieces, and above both the product
    is split into single cosines and sines over a power of x, each integrated as a Fourier tail.
    """
    if not math.isfinite(beta) or beta <= 0:
        raise ValueError(f"2 D / T = {beta!r} must be positive and finite")
    pieces = []

    # the whole integral falls as beta^2 at small beta
    floor = 1e-11 * min(1.0, beta * beta)

    def quad(function, start, stop, **weight):
        with warnings.catch_warnings():
            warnings.simplefilter("error", integrate.IntegrationWarning)
            try:
                value, error = integrate.quad(function, start, stop, limit=QUAD_LIMIT, epsabs=floor,
                                              epsrel=1e-10, **weight)
            except integrate.IntegrationWarning as warning:
                raise IntegralError(f"quad over {start:g}..{stop:g} ({kind}, 2 D / T = {beta:g}): "
                                    f"{warning}") from None
        pieces.append((value, error))
        return value

    def slow(x):
        return math.sin(x) ** 2 / x ** 3

    low = min(1.0, 1.0 / beta)
    high = max(1.0, 1.0 / beta)
    total = 0.0

    # both factors smooth
    total += quad(lambda x: 2.0 * _complement(kind, beta * x) * slow(x), 0.0, low)

    # one factor smooth, the other a weight
    for start, stop in _decades(low, high):
        if beta > 1:
            total += 2.0 * quad(slow, start, stop)
            if kind == "cos":
                total -= 2.0 * quad(slow, start, stop, weight="cos", wvar=beta)
            else:
                total -= 2.0 * quad(lambda x: slow(x) / (beta * x), start, stop, weight="sin", wvar=beta)
        else:
            def envelope(x):
                return _complement(kind, beta * x) / x ** 3

            total += quad(envelope, start, stop)
            total -= quad(envelope, start, stop, weight="cos", wvar=2.0)

    # both oscillating: (scale, weight, frequency, power of 1/x)
    if kind == "cos":
        terms = [(1.0, "cos", 0.0, 3), (-1.0, "cos", beta, 3), (-1.0, "cos", 2.0, 3),
                 (0.5, "cos", beta + 2.0, 3), (0.5, "cos", abs(beta - 2.0), 3)]
    else:
        terms = [(1.0, "cos", 0.0, 3), (-1.0, "cos", 2.0, 3), (-1.0 / beta, "sin", beta, 4),
                 (0.5 / beta, "sin", beta + 2.0, 4),
                 (math.copysign(0.5 / beta, beta - 2.0), "sin", abs(beta - 2.0), 4)]
    for scale, weight, frequency, power in terms:
        total += scale * _tail(quad, weight, frequency, high, power)

    error = sum(abs(each[1]) for each in pieces)
    if not math.isfinite(total) or error > RELATIVE_ERROR * abs(total):
        raise IntegralError(f"{kind} window integral at 2 D / T = {beta:g} is {total:g} with an error "
                            f"estimate of {error:g}")
    return total


def _tail(quad, weight, frequency, start, power):
    """Integral from start to infinity of cos or sin (frequency x) / x^power."""

    def falling(x):
        return x ** -power

    # a phase below 1e-8 rad at the start leaves the cosine at 1 and the sine negligible
    if frequency * start < 1e-8:
        return start ** (1 - power) / (power - 1) if weight == "cos" else 0.0

    # smooth up to one radian, then a weight over four decades
    trig = math.cos if weight == "cos" else math.sin
    turn = max(start, 1.0 / frequency)
    value = 0.0
    for low, high in _decades(start, turn):
        value += quad(lambda x: trig(frequency * x) * falling(x), low, high)
    stop = turn * TAIL_SPAN
    for low, high in _decades(turn, stop):
        value += quad(falling, low, high, weight=weight, wvar=frequency)

    # Beyond the last decade one term of the asymptotic series is enough, because the next is about
    # 1e-16 of the tail.
    if weight == "cos":
        return value - math.sin(frequency * stop) / (frequency * stop ** power)
    return value + math.cos(frequency * stop) / (frequency * stop ** power)


def _decades(start, stop):
    if stop <= start:
        return []
    count = math.ceil(math.log10(stop / start) - 1e-12)
    edges = np.geomspace(start, stop, count + 1)
    return list(zip(edges[:-1], edges[1:]))
