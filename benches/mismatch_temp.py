# =============================================================================
# mismatch_temp.py -- one mismatch sample trimmed at 27 C, read hot or cold
# =============================================================================

from benches import measure
from benches.common import TONE_FREQUENCY, TONE_STEP, figure, main, row_temp, tone_10mhz, tone_reading, trimmed

SMALL = 0.02
AMPLITUDES = {"40mv": 0.04, "200mv": 0.2}

# A sample's pair offset adds a term linear in the input to the pre-charged
# operating point, which the tone then averages away with a time constant of
# 0.8 us at 85 C. In one sample it is over a third of the 20 mV signal, and
# the offset ratio has little margin, so the small tone is read after seven
# time constants.
SMALL_WINDOW = (4.2e-6, 4.7e-6)


def bench(detector):
    codes = trimmed(detector)
    gain, offset = codes.gain_code, codes.offset_code
    temp = row_temp()

    # readings at the row's temperature
    zero = detector.reading_dc(0.0, gain, offset, temp)
    figure("zero_mv", zero * 1e3)
    small, _ = tone_reading(detector, [(SMALL, TONE_FREQUENCY)], gain, offset, temp, SMALL_WINDOW[1], TONE_STEP,
                            SMALL_WINDOW[0], name="tone_20mv")
    figure("reading_20mv_mv", small * 1e3)
    readings = {}
    for name, amplitude in AMPLITUDES.items():
        readings[name] = tone_10mhz(detector, amplitude, gain, offset, temp, f"tone_{name}")
        figure(f"reading_{name}_mv", readings[name] * 1e3)

    # figures
    errors = []
    for name, amplitude in AMPLITUDES.items():
        errors.append(measure.error_db(readings[name], amplitude ** 2 / 2))
        figure(f"error_{name}_db", errors[-1])
    figure("error_db", measure.worst_signed(errors))
    figure("offset_ratio", measure.offset_ratio(zero, small))


if __name__ == "__main__":
    main(bench)
