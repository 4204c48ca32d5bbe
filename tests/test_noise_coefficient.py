import math

import numpy as np
import pytest
from scipy import integrate

from pacro.ramp.noise import drift_coefficient, interval_average

# 0.735 V from vstart to full scale at 3.418 V/ms
RAMP_TIME = 215.04e-6
EULER_GAMMA = 0.5772156649015329


def closed_form(ramp_time, delay):
    """Hand value of the coefficient.

    With x = pi f T and b = 2 D / T the coefficient is the integral of (1 - cos b x)(1 - cos 2 x) / x^3.
    The product is a sum of cos(a x) at a = 0, b, 2, b - 2, b + 2 with weights 1, -1, -1, 1/2, 1/2.
    Both the weights and the weights times a^2 add to zero, so the sum over x^3 integrates to half the
    weighted sum of a^2 ln a. For D >> T this tends to 2 ln(D / T) + 3.
    """
    beta = 2 * delay / ramp_time

    # ln(b +- 2) taken as ln b + log1p(+-2 / b) above b = 2, to avoid losing digits to the b^2 ln b terms
    if beta > 2:
        return 0.5 * (4 * math.log(beta) - 4 * math.log(2) + 0.5 * (beta - 2) ** 2 * math.log1p(-2 / beta)
                      + 0.5 * (beta + 2) ** 2 * math.log1p(2 / beta))

    def term(a):
        a = abs(a)
        return 0.0 if a == 0 else a * a * math.log(a)

    return 0.5 * (-term(beta) - term(2) + 0.5 * term(beta - 2) + 0.5 * term(beta + 2))


def hand(ramp_time, delay):
    return 2 * math.log(delay / ramp_time) + 3


def test_one_second_against_hand_value():
    value = drift_coefficient(RAMP_TIME, 1.0)
    expected = hand(RAMP_TIME, 1.0)
    brick_wall = 2 * (math.log(2 / RAMP_TIME) + EULER_GAMMA)
    print(f"drift coefficient at 1 s: {value:.4f}, hand 2 ln(D/T) + 3 = {expected:.4f}, "
          f"brick wall at 1/(pi T) = {brick_wall:.4f}")

    assert abs(value / expected - 1) < 0.05
    assert 19 < value < 21

    # a factor of 2 either way cannot pass the same band
    assert abs(2 * value / expected - 1) > 0.05
    assert abs(value / 2 / expected - 1) > 0.05


@pytest.mark.parametrize("delay", [20e-6, 107.52e-6, 215.04e-6, 216e-6, 1e-3, 0.1, 1.0, 10.0, 1000.0])
def test_against_closed_form(delay):
    value = drift_coefficient(RAMP_TIME, delay)
    print(f"D = {delay:g} s: {value:.8f} against {closed_form(RAMP_TIME, delay):.8f}")
    assert value == pytest.approx(closed_form(RAMP_TIME, delay), rel=1e-7)


def test_depends_on_delay_over_ramp_time_only():
    value = drift_coefficient(RAMP_TIME, 1.0)
    assert drift_coefficient(2 * RAMP_TIME, 2.0) == pytest.approx(value, rel=1e-9)
    assert drift_coefficient(2 * RAMP_TIME, 1.0) == pytest.approx(value - 2 * math.log(2), rel=1e-6)


def test_grows_with_delay():
    short = drift_coefficient(RAMP_TIME, 1e-3)
    long = drift_coefficient(RAMP_TIME, 10.0)
    print(f"1 ms: {short:.4f}, 10 s: {long:.4f}")
    assert short < long
    assert not long < short
    assert short == pytest.approx(6.07, abs=0.01)
    assert long == pytest.approx(24.49, abs=0.01)

    delays = np.geomspace(1e-3, 10.0, 9)
    values = [drift_coefficient(RAMP_TIME, delay) for delay in delays]
    assert all(later > earlier for earlier, later in zip(values, values[1:]))


def test_interval_average():
    average = interval_average(RAMP_TIME, 1.0)
    single = drift_coefficient(RAMP_TIME, 1.0)

    # average of 2 ln(D/T) + 3 over D in 0..I
    expected = 2 * math.log(1.0 / RAMP_TIME) + 1
    brute, error = integrate.quad(lambda delay: drift_coefficient(RAMP_TIME, delay), 0.0, 1.0,
                                  points=[1e-4, 1e-3, 1e-2, 0.1], limit=200)
    print(f"1 s interval: average {average:.4f}, hand {expected:.4f}, mean of the coefficient {brute:.4f}, "
          f"single delay {single:.4f}")

    assert average < single
    assert average == pytest.approx(18, abs=0.5)
    assert abs(average / expected - 1) < 0.05
    assert average == pytest.approx(brute, rel=1e-6)


@pytest.mark.parametrize("function", [drift_coefficient, interval_average])
@pytest.mark.parametrize("ramp_time, delay", [
    (0.0, 1.0), (-215e-6, 1.0), (215e-6, 0.0), (215e-6, -1.0),
    (math.nan, 1.0), (215e-6, math.inf), (math.inf, 1.0), (215e-6, math.nan),
    ("215e-6", 1.0), (215e-6, None), (True, 1.0), (215e-6, [1.0]),
])
def test_garbled_input(function, ramp_time, delay):
    with pytest.raises(ValueError):
        function(ramp_time, delay)
