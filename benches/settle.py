# =============================================================================
# settle.py -- wake from power-down with a tone applied
# =============================================================================
"""Wake settling of nominal, offset and hold-timer parts.

A trimmed part relies on the offset DAC, so its wake also waits for the DAC
current. The offset parts widen or narrow one replica finger by 0.75 um, 7.5 %
of one replica device, which moves the replica source node by about 3 mV, and
are trimmed at 27 C before the wake. The finger is found in the schematic and
in the extracted core alike. One run covers every amplitude of its rows, so
the trims and the zero-input readings are shared.

Two more parts at nominal codes wake where a hand-over error of a millivolt is
a large share of the 0.5 dB band: one after a sleep of only 150 ns, and one
whose hold timer is 3 sigma short. The timer part widens the timer's current
source, the PMOS from ready to vdd with its gate on ibias, by the timer's
3-sigma mismatch.

This bench wakes every part at 100 mV peak at the corner's temperature, for
wake_settling. The wake bench wakes them at 40 and 200 mV peak at the ends of
the temperature range, for wake_40mv and wake_200mv.
"""

import math
import re

from benches import measure
from benches.common import (NOMINAL_GAIN, NOMINAL_OFFSET, SQUARER, TONE_FREQUENCY, TRIM_TEMP, figure, main,
                            row_temp, trimmed)

AMPLITUDES = {"40mv": 0.04, "100mv": 0.1, "200mv": 0.2}
WAKE = 0.3e-6              # en rises here, after a real power-down
STOP = WAKE + 6e-6
FINAL = (WAKE + 4e-6, STOP)  # eight averaging time constants after en at the slow corner
STEP = 5e-9                # 20 points a period; the truncation error holds the step near 6 ns anyway
TOLERANCE_DB = 0.5

# First device with its gate on vcm and its channel from drain to vs_rep
REPLICA_FINGER = re.compile(r"^X\S+\s+(?:drain\s+vcm\s+vs_rep|vs_rep\s+vcm\s+drain)\s+vss\s+sg13_lv_nmos\b.*$",
                            re.M)
WIDTH = re.compile(r"\bw=([0-9.]+)u\b")
OFFSET_PARTS = {
    "offset_neg": +0.75,     # vs_rep about 3 mV higher
    "offset_pos": -0.75,     # vs_rep about 3 mV lower
}

# Hold-timer parts
SHORT_SLEEP = 150e-9       # en low for this long just before WAKE
TIMER_SOURCE = re.compile(r"^X\S+\s+ready\s+ibias\s+vdd\s+vdd\s+sg13_lv_pmos\b.*$", re.M)
TIMER_3SIGMA = 0.054       # 1.8 % one sigma: XMPR against XMPB 1.75 %, the XMH1 threshold 0.3 %


def resized(detector, name, device, what, width_um):
    """A copy whose first device matching the pattern device gets width_um(old width)."""
    found = device.search(detector.netlist)
    if found is None:
        raise RuntimeError(f"the netlist holds no {what}")
    line = found.group(0)
    width = WIDTH.search(line)
    if width is None:
        raise RuntimeError(f"the {what} {line!r} gives no width in um")
    changed = WIDTH.sub(f"w={width_um(float(width.group(1))):g}u", line, count=1)
    return detector.variant(name, line, changed)


def offset_part(detector, name, change_um):
    """A copy whose first replica finger is wider or narrower by change_um."""
    return resized(detector, name, REPLICA_FINGER, "replica finger from drain to vs_rep with its gate on vcm",
                   lambda width: width + change_um)


def timer_part(detector, name, change):
    """A copy whose hold-timer source is wider by the fraction change."""
    return resized(detector, name, TIMER_SOURCE, "PMOS from ready to vdd with its gate on ibias",
                   lambda width: width * (1 + change))


def wake(detector, gain, offset, temp, zero, amplitude, name, sleep=None):
    """Time from en to a reading within 0.5 dB of its final value."""
    enable = f"PWL(0 0 {WAKE:g} 0 {WAKE + 1e-9:g} {{vdd}})"
    if sleep is not None:
        # awake from the start, asleep for the last stretch before WAKE
        enable = f"PWL(0 {{vdd}} {WAKE - sleep:g} {{vdd}} {WAKE - sleep + 1e-9:g} 0 {WAKE:g} 0 {WAKE + 1e-9:g} {{vdd}})"
    time, (vout, vzero, hold) = detector.tone([(amplitude, TONE_FREQUENCY)], gain, offset, temp, STOP, STEP,
                                              name=f"wake_{name}", enable=enable, save=("vout", "vzero", "xdut.hold"))
    reading = [a - b - zero for a, b in zip(vout, vzero)]
    final = measure.mean(time, reading, *FINAL)
    figure(f"{name}_final_mv", final * 1e3)
    settle = measure.settle_time(time, reading, WAKE, final, TOLERANCE_DB)
    figure(f"{name}_us", settle * 1e6)

    # Highest reading after the hand-over, against the final one
    released = next((index for index, t in enumerate(time) if t > WAKE and hold[index] < detector.vdd / 2), None)
    if released is None:
        raise RuntimeError("hold never falls after en")
    peak = max(reading[released:])
    figure(f"{name}_peak_db", 10 * math.log10(peak / final))
    return settle


def wakes(detector, gain, offset, temp, part, times, levels, zero=None, sleep=None):
    if zero is None:
        zero = detector.reading_dc(0.0, gain, offset, temp=temp)
    for level in levels:
        times[level].append(wake(detector, gain, offset, temp, zero, AMPLITUDES[level], f"{part}_{level}", sleep))
    return zero


def wake_parts(detector, levels, hand_over_levels):
    """Settling times of every part at levels, the hold-timer parts at hand_over_levels."""
    temp = row_temp()
    times = {level: [] for level in levels}
    zero = wakes(detector, NOMINAL_GAIN, NOMINAL_OFFSET, temp, "nominal", times, levels)
    wakes(detector, NOMINAL_GAIN, NOMINAL_OFFSET, temp, "short_sleep", times, hand_over_levels, zero, SHORT_SLEEP)
    timer = timer_part(detector, "timer_short", TIMER_3SIGMA)
    wakes(timer, NOMINAL_GAIN, NOMINAL_OFFSET, temp, "timer_short", times, hand_over_levels)
    for name, change in OFFSET_PARTS.items():
        part = offset_part(detector, name, change)
        squarer = part.dc(0.0, NOMINAL_GAIN, NOMINAL_OFFSET, TRIM_TEMP, SQUARER)["squarer"]
        figure(f"{name}_squarer_mv", squarer * 1e3)
        codes = trimmed(part, prefix=f"{name}_")
        wakes(part, codes.gain_code, codes.offset_code, temp, name, times, levels)
    return times


def bench(detector):
    times = wake_parts(detector, ("100mv",), ("100mv",))
    figure("time_us", max(times["100mv"]) * 1e6)


if __name__ == "__main__":
    main(bench)
