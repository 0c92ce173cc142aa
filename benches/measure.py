# =============================================================================
# measure.py -- figures from detector waveforms
# =============================================================================
"""Pure functions that turn simulated waveforms into the detector's figures."""

import math

IDEAL_K = 20.0  # V/V^2, reading over mean square


class MeasureError(ValueError):
    """A waveform or reading that cannot give a figure."""


def _checked(values, name):
    if values is None:
        raise MeasureError(f"{name} is missing")
    out = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasureError(f"{name} holds {value!r}, not a number")
        if not math.isfinite(value):
            raise MeasureError(f"{name} holds {value}")
        out.append(float(value))
    if not out:
        raise MeasureError(f"{name} is empty")
    return out


def _series(time, value):
    time = _checked(time, "time")
    value = _checked(value, "value")
    if len(time) != len(value):
        raise MeasureError("time and value differ in length")
    if any(b <= a for a, b in zip(time, time[1:])):
        raise MeasureError("time does not rise")
    return time, value


def window(time, value, start, stop):
    """The samples from start to stop, with both ends interpolated."""
    time, value = _series(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside {time[0]:g} to {time[-1]:g} s")

    def at(instant):
        for index in range(1, len(time)):
            if time[index] >= instant:
                t0, t1 = time[index - 1], time[index]
                v0, v1 = value[index - 1], value[index]
                return v0 + (v1 - v0) * (instant - t0) / (t1 - t0)
        return value[-1]

    inner = [(t, v) for t, v in zip(time, value) if start < t < stop]
    points = [(start, at(start))] + inner + [(stop, at(stop))]
    return [p[0] for p in points], [p[1] for p in points]


def mean(time, value, start, stop):
    """Time average from start to stop, by the trapezoidal rule."""
    times, values = window(time, value, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2
               for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]))
    return area / (stop - start)


def ripple_db(time, value, start, stop):
    """Peak-to-peak ripple of a positive reading, in dB of power."""
    _, values = window(time, value, start, stop)
    low, high = min(values), max(values)
    if low <= 0:
        raise MeasureError(f"reading falls to {low:g} V, so its ripple has no dB value")
    return 10 * math.log10(high / low)


def error_db(reading, mean_square, k=IDEAL_K):
    """Reading against the ideal K times mean square, in dB."""
    reading, mean_square = _checked([reading, mean_square], "reading")
    if mean_square <= 0:
        raise MeasureError("mean square must be positive")
    if reading <= 0:
        raise MeasureError(f"reading {reading:g} V is not positive")
    return 10 * math.log10(reading / (k * mean_square))


def ratio_db(reading, reference):
    """One reading against another, in dB of power."""
    reading, reference = _checked([reading, reference], "reading")
    if reading <= 0 or reference <= 0:
        raise MeasureError(f"readings {reading:g} and {reference:g} V must both be positive")
    return 10 * math.log10(reading / reference)


def settle_time(time, value, start, final, tolerance_db):
    """Time from start after which the reading stays within tolerance of final."""
    time, value = _series(time, value)
    if final <= 0:
        raise MeasureError(f"final reading {final:g} V is not positive")
    low = final * 10 ** (-tolerance_db / 10)
    high = final * 10 ** (tolerance_db / 10)
    last_outside = None
    for index, (t, v) in enumerate(zip(time, value)):
        if t >= start and not low <= v <= high:
            last_outside = index
    if last_outside is None:
        return 0.0
    if last_outside == len(time) - 1:
        raise MeasureError("the reading never settles inside the run")
    return time[last_outside + 1] - start


def offset_ratio(zero_reading, small_reading):
    """Trimmed zero-input reading over the signal part of a small reading."""
    zero_reading, small_reading = _checked([zero_reading, small_reading], "reading")
    signal = small_reading - zero_reading
    if signal <= 0:
        raise MeasureError(f"the small tone reads {signal:g} V above zero input, not above it")
    return abs(zero_reading) / signal


def worst_signed(values):
    """The value of largest magnitude, with its sign; the first one wins a tie."""
    values = _checked(values, "values")
    return max(values, key=abs)


def phase_margin(frequency, real, imag):
    """Unity-gain frequency and phase margin of a loop gain T (1/(1+T) closed).

    The phase is unwrapped from the lowest frequency, where a negative
    feedback loop has T near a large positive real number.
    """
    frequency = _checked(frequency, "frequency")
    real = _checked(real, "real part")
    imag = _checked(imag, "imaginary part")
    if not len(frequency) == len(real) == len(imag) or len(frequency) < 2:
        raise MeasureError("loop gain vectors differ in length or are too short")
    if any(b <= a for a, b in zip(frequency, frequency[1:])) or frequency[0] <= 0:
        raise MeasureError("frequency does not rise from above zero")
    magnitude = [math.hypot(a, b) for a, b in zip(real, imag)]
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain at {frequency[0]:g} Hz is {magnitude[0]:g}, not above one")
    if real[0] <= 0:
        raise MeasureError("loop gain at the lowest frequency is not positive: the feedback is not negative")
    phase = [math.degrees(math.atan2(b, a)) for a, b in zip(real, imag)]
    for index in range(1, len(phase)):
        while phase[index] - phase[index - 1] > 180:
            phase[index] -= 360
        while phase[index] - phase[index - 1] < -180:
            phase[index] += 360
    for index in range(1, len(magnitude)):
        if magnitude[index] <= 1 < magnitude[index - 1]:
            m0, m1 = math.log(magnitude[index - 1]), math.log(magnitude[index])
            share = m0 / (m0 - m1)
            f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
            crossing = math.exp(f0 + share * (f1 - f0))
            angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
            return crossing, 180 + angle
    raise MeasureError("loop gain never falls to one inside the sweep")
