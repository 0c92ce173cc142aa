# =============================================================================
# twotone.py -- two tones against one tone of equal power
# =============================================================================

import math

from benches import measure
from benches.common import NOMINAL_GAIN, NOMINAL_OFFSET, TONE_START, TONE_STEP, figure, main, row_temp, tone_reading

# 10 and 12 MHz at 100 mV peak each: 100 mV rms, 200 mV peak, a 2 MHz beat
TWO_TONES = [(0.1, 10e6), (0.1, 12e6)]
ONE_TONE = [(0.1 * math.sqrt(2), 10e6)]
START = TONE_START
STOP = round(START + 2e-6, 12)   # four beat periods
STEP = TONE_STEP           # 33 points a period at 12 MHz


def bench(detector):
    temp = row_temp()
    zero = detector.reading_dc(0.0, NOMINAL_GAIN, NOMINAL_OFFSET, temp=temp)
    two, _ = tone_reading(detector, TWO_TONES, NOMINAL_GAIN, NOMINAL_OFFSET, temp, STOP, STEP, START,
                          name="two_tones")
    one, _ = tone_reading(detector, ONE_TONE, NOMINAL_GAIN, NOMINAL_OFFSET, temp, STOP, STEP, START,
                          name="one_tone")
    figure("zero_mv", zero * 1e3)
    figure("two_tone_mv", (two - zero) * 1e3)
    figure("one_tone_mv", (one - zero) * 1e3)
    figure("error_db", measure.ratio_db(two - zero, one - zero))


if __name__ == "__main__":
    main(bench)
