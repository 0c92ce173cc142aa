# =============================================================================
# test_front.py -- known answers for the front-end figures
# =============================================================================

import math

import pytest

from benches import front
from benches.measure import MeasureError
from benches.spice import Detector

CODES = sorted(front.CODES.values())


def dac_points(unit, transfer, low_share=1.0, high_share=1.0):
    """Leg currents of an ideal DAC and the readings of a linear network.

    low_share and high_share scale the reach below and above code 256, as a
    DAC whose upper or lower bits run short would.
    """
    current, reading = {}, {}
    for code in CODES:
        steps = code - 256
        share = high_share if steps > 0 else low_share
        current[code] = 2 * unit * (steps + 0.5) * share
        reading[code] = transfer * current[code]
    return current, reading


# ------------------------------------------------------------------------------
# Overdrive and gain
# ------------------------------------------------------------------------------

def test_overdrive_of_square_law():
    vov = 0.175
    square = 0.1 ** 2 / (8 * vov)
    assert front.overdrive(0.1, square, square) == pytest.approx(vov, rel=1e-12)


def test_overdrive_drops_the_linear_term():
    vov, linear = 0.16, 2e-3
    square = 0.1 ** 2 / (8 * vov)
    assert front.overdrive(0.1, square + linear, square - linear) == pytest.approx(vov, rel=1e-12)


@pytest.mark.parametrize("level, plus, minus", [
    (0.1, -1e-3, -1e-3),
    (0.1, 0.0, 0.0),
    (0.0, 7e-3, 7e-3),
    (0.1, None, 7e-3),
    (0.1, float("nan"), 7e-3),
    (0.1, "7e-3", 7e-3),
])
def test_overdrive_refuses_bad_points(level, plus, minus):
    with pytest.raises(MeasureError):
        front.overdrive(level, plus, minus)


def test_even_gain_of_linear_network():
    gain, offset, linear = 27.0, 1.5e-3, 0.4e-3
    squarers = [7.1e-3 + linear, 7.1e-3 - linear, 0.0]
    readings = [offset + gain * value for value in squarers]
    assert front.even_gain(readings, squarers) == pytest.approx(gain, rel=1e-12)


@pytest.mark.parametrize("readings, squarers", [
    ([0.2, 0.2, 0.0], [0.0, 0.0, 0.0]),
    ([-0.2, -0.2, 0.0], [7e-3, 7e-3, 0.0]),
    ([0.2, 0.2], [7e-3, 7e-3]),
    ([0.2, 0.2, None], [7e-3, 7e-3, 0.0]),
])
def test_even_gain_refuses_bad_points(readings, squarers):
    with pytest.raises(MeasureError):
        front.even_gain(readings, squarers)


# ------------------------------------------------------------------------------
# Offset range
# ------------------------------------------------------------------------------

def test_range_of_ideal_dac():
    unit, transfer, gain = 30e-9, 30e3, 27.0
    current, reading = dac_points(unit, transfer)
    reach = front.offset_range(current, reading, gain)
    assert reach["up"] == pytest.approx(2 * unit * 255 * transfer / gain, rel=1e-9)
    assert reach["down"] == pytest.approx(2 * unit * 256 * transfer / gain, rel=1e-9)
    assert reach["range"] == reach["up"]
    assert reach["correction"] == pytest.approx(2 * unit * 255.5 * transfer / gain, rel=1e-9)


def test_range_is_independent_of_the_reading_sign():
    current, reading = dac_points(30e-9, 30e3)
    flipped = {code: -value for code, value in reading.items()}
    assert front.offset_range(current, flipped, 27.0) == front.offset_range(current, reading, 27.0)


def test_range_keeps_the_narrower_way_in_both_orders():
    current, reading = dac_points(30e-9, 30e3, high_share=0.8)
    short_up = front.offset_range(current, reading, 27.0)
    assert short_up["range"] == short_up["up"] < short_up["down"]

    current, reading = dac_points(30e-9, 30e3, low_share=0.8)
    short_down = front.offset_range(current, reading, 27.0)
    assert short_down["range"] == short_down["down"] < short_down["up"]


def test_range_halves_with_twice_the_gain():
    current, reading = dac_points(30e-9, 30e3)
    once = front.offset_range(current, reading, 20.0)["range"]
    twice = front.offset_range(current, reading, 40.0)["range"]
    assert twice == pytest.approx(once / 2, rel=1e-12)


def test_range_refuses_a_missing_code():
    current, reading = dac_points(30e-9, 30e3)
    del current[511]
    with pytest.raises(MeasureError):
        front.offset_range(current, reading, 27.0)


def test_range_refuses_a_falling_current():
    current, reading = dac_points(30e-9, 30e3)
    current[0], current[511] = current[511], current[0]
    with pytest.raises(MeasureError):
        front.offset_range(current, reading, 27.0)


@pytest.mark.parametrize("gain", [0.0, -27.0, float("inf"), None])
def test_range_refuses_a_bad_gain(gain):
    current, reading = dac_points(30e-9, 30e3)
    with pytest.raises(MeasureError):
        front.offset_range(current, reading, gain)


def test_range_refuses_a_stuck_reading():
    current, _ = dac_points(30e-9, 30e3)
    with pytest.raises(MeasureError):
        front.offset_range(current, {code: 0.3 for code in CODES}, 27.0)


def test_range_refuses_a_garbled_reading():
    current, reading = dac_points(30e-9, 30e3)
    reading[224] = float("nan")
    with pytest.raises(MeasureError):
        front.offset_range(current, reading, 27.0)


# ------------------------------------------------------------------------------
# Drift
# ------------------------------------------------------------------------------

def test_drift_known_answers():
    assert front.drift_pct(20.4e-3, 20e-3) == pytest.approx(2.0, rel=1e-9)
    assert front.drift_pct(19.6e-3, 20e-3) == pytest.approx(-2.0, rel=1e-9)
    assert front.drift_pct(20e-3, 20e-3) == 0.0


@pytest.mark.parametrize("value, reference", [
    (20e-3, 0.0),
    (20e-3, -20e-3),
    (-20e-3, 20e-3),
    (None, 20e-3),
    (20e-3, math.nan),
])
def test_drift_refuses_bad_values(value, reference):
    with pytest.raises(MeasureError):
        front.drift_pct(value, reference)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_control_sets_every_code_bit(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.param vcm=0.7\n")
    detector = Detector(tmp_path, header, header)
    text = front.control(detector)
    assert text.count("\nop\n") == len(front.POINTS)
    assert "alter vofs8 dc=1.2" in text and "alter vofs0 dc=1.2" in text
    assert "alter vofs8 dc=0" in text
    assert "alter vsp dc=0.75" in text and "alter vsn dc=0.65" in text
    assert "alter vsp dc=0.65" in text and "alter vsn dc=0.75" in text
    assert 'echo "RESULT current_high = $&current_high"' in text
