# =============================================================================
# test_measure.py -- known answers for the bench measurements
# =============================================================================

import math

import pytest

from benches import measure
from benches.measure import MeasureError


def sampled(function, stop, points=2001):
    time = [stop * index / (points - 1) for index in range(points)]
    return time, [function(t) for t in time]


# ------------------------------------------------------------------------------
# Mean and window
# ------------------------------------------------------------------------------

def test_mean_of_sine_squared_is_half():
    time, value = sampled(lambda t: math.sin(2 * math.pi * 1e6 * t) ** 2, 10e-6)
    assert measure.mean(time, value, 2e-6, 7e-6) == pytest.approx(0.5, abs=1e-4)


def test_mean_of_ramp_uses_its_window():
    time, value = sampled(lambda t: t * 1e6, 10e-6)
    assert measure.mean(time, value, 2e-6, 4e-6) == pytest.approx(3.0, rel=1e-9)
    assert measure.mean(time, value, 6e-6, 8e-6) == pytest.approx(7.0, rel=1e-9)


def test_mean_interpolates_window_ends():
    time, value = [0.0, 1.0, 2.0], [0.0, 1.0, 2.0]
    assert measure.mean(time, value, 0.25, 0.75) == pytest.approx(0.5)


def test_window_outside_run_fails():
    with pytest.raises(MeasureError):
        measure.mean([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


@pytest.mark.parametrize("time, value", [
    (None, [1.0, 2.0]),
    ([0.0, 1.0], None),
    ([0.0, 1.0], [1.0, float("nan")]),
    ([0.0, 1.0], [1.0, "2"]),
    ([0.0, 1.0], [1.0]),
    ([1.0, 0.0], [1.0, 1.0]),
    ([], []),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(MeasureError):
        measure.mean(time, value, 0.0, 1.0)


# ------------------------------------------------------------------------------
# dB figures
# ------------------------------------------------------------------------------

def test_error_of_ideal_reading_is_zero():
    assert measure.error_db(0.1, 0.005) == pytest.approx(0.0, abs=1e-12)


def test_error_catches_factor_of_two_and_sign():
    assert measure.error_db(0.2, 0.005) == pytest.approx(3.0103, abs=1e-4)
    assert measure.error_db(0.05, 0.005) == pytest.approx(-3.0103, abs=1e-4)
    with pytest.raises(MeasureError):
        measure.error_db(-0.1, 0.005)


def test_ratio_keeps_its_order():
    assert measure.ratio_db(0.11, 0.1) == pytest.approx(0.41393, abs=1e-4)
    assert measure.ratio_db(0.1, 0.11) == pytest.approx(-0.41393, abs=1e-4)


def test_ripple_of_known_swing():
    time, value = sampled(lambda t: 0.1 + 0.01 * math.sin(2 * math.pi * 2e6 * t), 4e-6)
    expected = 10 * math.log10(0.11 / 0.09)
    assert measure.ripple_db(time, value, 1e-6, 4e-6) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("value", [[0.09, 0.11, 0.1], [0.11, 0.09, 0.1]])
def test_ripple_takes_extremes_in_either_order(value):
    assert measure.ripple_db([0.0, 1.0, 2.0], value, 0.0, 2.0) == pytest.approx(10 * math.log10(0.11 / 0.09))


def test_ripple_of_negative_reading_fails():
    with pytest.raises(MeasureError):
        measure.ripple_db([0.0, 1.0], [-0.1, 0.1], 0.0, 1.0)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_settle_of_first_order_rise():
    tau, start = 0.6e-6, 1e-6
    time, value = sampled(lambda t: 0.0 if t < start else 0.1 * (1 - math.exp(-(t - start) / tau)),
                          10e-6, points=10001)
    band = 1 - 10 ** (-0.05)
    expected = -tau * math.log(band)
    assert measure.settle_time(time, value, start, 0.1, 0.5) == pytest.approx(expected, abs=2e-9)


@pytest.mark.parametrize("value, expected", [
    ([0.0, 0.2, 0.1, 0.1, 0.1], 2.0),       # overshoot first, then inside
    ([0.2, 0.0, 0.1, 0.1, 0.1], 2.0),       # undershoot last
    ([0.0, 0.1, 0.1, 0.0, 0.1], 4.0),       # leaves the band again
])
def test_settle_counts_the_last_excursion(value, expected):
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert measure.settle_time(time + [5.0], value + [0.1], 0.0, 0.1, 0.5) == pytest.approx(expected)


def test_settle_that_never_arrives_fails():
    with pytest.raises(MeasureError):
        measure.settle_time([0.0, 1.0, 2.0], [0.0, 0.05, 0.05], 0.0, 0.1, 0.5)


# ------------------------------------------------------------------------------
# Trimmed offset
# ------------------------------------------------------------------------------

def test_offset_ratio_counts_both_signs():
    assert measure.offset_ratio(1e-3, 5e-3) == pytest.approx(0.25)
    assert measure.offset_ratio(-1e-3, 3e-3) == pytest.approx(0.25)


def test_offset_ratio_sees_offset_hidden_in_small_reading():
    # +3.5 mV left after trim reads 7.5 mV at 20 mV peak: half the limit is missed
    assert measure.offset_ratio(3.5e-3, 7.5e-3) == pytest.approx(0.875)


def test_offset_ratio_without_signal_fails():
    with pytest.raises(MeasureError):
        measure.offset_ratio(-3e-3, -4e-3)


# ------------------------------------------------------------------------------
# Signed worst of several errors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [
    ([0.4, -1.3], -1.3),
    ([-1.3, 0.4], -1.3),
    ([1.3, -0.4], 1.3),
    ([-0.4, 1.3], 1.3),
    ([-0.2, -0.9, 0.5], -0.9),
])
def test_worst_signed_keeps_sign_in_either_order(values, expected):
    assert measure.worst_signed(values) == expected


def test_worst_signed_of_one_value():
    assert measure.worst_signed([-0.7]) == -0.7


@pytest.mark.parametrize("values", [None, [], [0.3, None], [0.3, "1.2"], [float("nan"), 0.3], [True, 0.3]])
def test_worst_signed_of_garbled_values_fails(values):
    with pytest.raises(MeasureError):
        measure.worst_signed(values)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def two_pole_loop(gain, pole1, pole2, points=400):
    frequency = [10 ** (2 + 7 * index / (points - 1)) for index in range(points)]
    values = [gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in frequency]
    return frequency, [v.real for v in values], [v.imag for v in values]


def test_phase_margin_of_two_pole_loop():
    # Dominant pole at 1 kHz and gain 1e4 cross near 10 MHz, where the second pole sits
    frequency, real, imag = two_pole_loop(1e4, 1e3, 10e6)
    crossing, margin = measure.phase_margin(frequency, real, imag)
    assert crossing == pytest.approx(7.86e6, rel=0.02)
    assert margin == pytest.approx(51.8, abs=0.5)


def test_phase_margin_with_far_second_pole_is_near_ninety():
    frequency, real, imag = two_pole_loop(1e4, 1e3, 1e9)
    _, margin = measure.phase_margin(frequency, real, imag)
    assert margin == pytest.approx(89.4, abs=0.5)


def test_positive_feedback_fails():
    frequency, real, imag = two_pole_loop(-1e4, 1e3, 10e6)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, real, imag)


def test_loop_without_crossing_fails():
    frequency, real, imag = two_pole_loop(0.5, 1e3, 10e6)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, real, imag)
