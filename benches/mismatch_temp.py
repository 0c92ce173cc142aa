# =============================================================================
# mismatch_temp.py -- one mismatch sample trimmed at 27 C, read hot or cold
# =============================================================================

from benches import measure
from benches.common import figure, main, row_temp, tone_10mhz, trimmed

SMALL = 0.02
AMPLITUDES = {"40mv": 0.04, "200mv": 0.2}


def bench(detector):
    codes = trimmed(detector)
    gain, offset = codes.gain_code, codes.offset_code
    temp = row_temp()

    # readings at the row's temperature
    zero = detector.reading_dc(0.0, gain, offset, temp)
    figure("zero_mv", zero * 1e3)
    small = tone_10mhz(detector, SMALL, gain, offset, temp, "tone_20mv")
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
