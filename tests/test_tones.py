# =============================================================================
# test_tones.py -- start phase of the tone benches
# =============================================================================

import math

import pytest

from benches.spice import start_phase


def summed_square(amplitudes, phase):
    return (sum(amplitudes) * math.sin(math.radians(phase))) ** 2


def test_one_tone_starts_at_45_degrees():
    assert start_phase([0.1]) == pytest.approx(45.0)


def test_two_equal_tones_start_at_30_degrees():
    assert start_phase([0.1, 0.1]) == pytest.approx(30.0)


@pytest.mark.parametrize("amplitudes", [[0.1, 0.3], [0.3, 0.1], [0.04, 0.2, 0.1]])
def test_start_value_squared_is_the_mean_square(amplitudes):
    mean_square = sum(amplitude ** 2 for amplitude in amplitudes) / 2
    assert summed_square(amplitudes, start_phase(amplitudes)) == pytest.approx(mean_square)


def test_order_of_tones_does_not_matter():
    assert start_phase([0.1, 0.3]) == pytest.approx(start_phase([0.3, 0.1]))


@pytest.mark.parametrize("amplitudes", [[], [0.0], [0.1, -0.1]])
def test_missing_or_bad_amplitudes_fail(amplitudes):
    with pytest.raises(ValueError):
        start_phase(amplitudes)
