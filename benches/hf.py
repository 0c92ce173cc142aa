# =============================================================================
# hf.py -- reading at 100 MHz against 10 MHz
# =============================================================================

from benches import measure
from benches.common import (NOMINAL_GAIN, NOMINAL_OFFSET, TONE_START, TONE_STEP, TONE_STOP, figure, main, row_temp,
                            tone_reading)

AMPLITUDE = 0.1
RUNS = {
    "10mhz":  (10e6,  TONE_STOP, TONE_START, TONE_STEP),    # frequency, stop, start of mean, step
    "100mhz": (100e6, TONE_STOP, TONE_START, TONE_STEP / 8),      # 32 points a period
}


def bench(detector):
    temp = row_temp()
    zero = detector.reading_dc(0.0, NOMINAL_GAIN, NOMINAL_OFFSET, temp=temp)
    readings = {}
    for name, (frequency, stop, start, step) in RUNS.items():
        mean, _ = tone_reading(detector, [(AMPLITUDE, frequency)], NOMINAL_GAIN, NOMINAL_OFFSET, temp,
                               stop, step, start, name=f"tone_{name}")
        readings[name] = mean - zero
        figure(f"reading_{name}_mv", readings[name] * 1e3)
    figure("error_db", measure.ratio_db(readings["100mhz"], readings["10mhz"]))


if __name__ == "__main__":
    main(bench)
