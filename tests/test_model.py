# =============================================================================
# test_model.py -- known answers for the model fit
# =============================================================================

import math

import pytest

from benches.measure import MeasureError
from benches.model import LEVEL, log_slopes, settling
from rmsdet_trim.trim import Measurement

START = 0.2e-6


def two_poles(tau, tau2, initial=0.01, final=0.21, stop=8e-6, points=8001):
    """Step from initial to final through two real poles, the step at START."""
    time = [stop * index / (points - 1) for index in range(points)]
    value = []
    for t in time:
        elapsed = max(t - START, 0.0)
        if tau2 == 0:
            share = math.exp(-elapsed / tau)
        else:
            share = (tau * math.exp(-elapsed / tau) - tau2 * math.exp(-elapsed / tau2)) / (tau - tau2)
        value.append(final - (final - initial) * share)
    return time, value


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_two_poles_are_found_in_order():
    time, value = two_poles(0.45e-6, 0.12e-6)
    tau, tau2 = settling(time, value, START, 0.01, 0.21)
    assert tau == pytest.approx(0.45e-6, rel=0.02)
    assert tau2 == pytest.approx(0.12e-6, rel=0.05)


def test_one_pole_leaves_the_second_near_zero():
    time, value = two_poles(0.6e-6, 0)
    tau, tau2 = settling(time, value, START, 0.01, 0.21)
    assert tau == pytest.approx(0.6e-6, rel=0.02)
    assert tau2 < 0.05e-6


def test_falling_step_gives_the_same_poles():
    time, value = two_poles(0.45e-6, 0.12e-6, initial=0.21, final=0.01)
    tau, tau2 = settling(time, value, START, 0.21, 0.01)
    assert tau == pytest.approx(0.45e-6, rel=0.02)
    assert tau2 == pytest.approx(0.12e-6, rel=0.05)


def test_a_step_that_does_not_move_fails():
    time, value = two_poles(0.45e-6, 0)
    with pytest.raises(MeasureError):
        settling(time, value, START, 0.1, 0.1)


def test_swapped_ends_fail():
    time, value = two_poles(0.45e-6, 0)
    with pytest.raises(MeasureError):
        settling(time, value, START, 0.21, 0.01)


def test_a_step_that_has_not_settled_fails():
    time, value = two_poles(3e-6, 0)
    with pytest.raises(MeasureError):
        settling(time, value, START, 0.01, 0.21)


def test_garbled_waveform_fails():
    time, value = two_poles(0.45e-6, 0)
    value[100] = float("nan")
    with pytest.raises(MeasureError):
        settling(time, value, START, 0.01, 0.21)
    with pytest.raises(MeasureError):
        settling(list(reversed(time)), value, START, 0.01, 0.21)


# ------------------------------------------------------------------------------
# Gain from the trim log
# ------------------------------------------------------------------------------

def entries(gain, offset, k, zero):
    return [Measurement(0.0, gain, offset, zero),
            Measurement(+LEVEL, gain, offset, zero + k * LEVEL ** 2 + 0.004),
            Measurement(-LEVEL, gain, offset, zero + k * LEVEL ** 2 - 0.004)]


def test_slopes_of_two_codes_in_either_order():
    log = entries(8, 256, 19.0, 0.003) + entries(10, 250, 20.2, -0.002)
    assert log_slopes(log) == {8: pytest.approx(19.0), 10: pytest.approx(20.2)}
    assert log_slopes(list(reversed(log))) == {8: pytest.approx(19.0), 10: pytest.approx(20.2)}


def test_incomplete_code_is_left_out():
    log = entries(8, 256, 19.0, 0.003) + entries(10, 250, 20.2, -0.002)[:2]
    assert log_slopes(log) == {8: pytest.approx(19.0)}
    assert log_slopes([]) == {}
