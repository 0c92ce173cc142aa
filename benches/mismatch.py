# =============================================================================
# mismatch.py -- trimmed and untrimmed offset of one mismatch sample
# =============================================================================

from benches import measure
from benches.common import (NOMINAL_GAIN, NOMINAL_OFFSET, SQUARER, TRIM_TEMP, figure, main, tone_10mhz,
                            trimmed)
LEVEL = 0.1


def untrimmed_offset(detector):
    """Zero-input reading at nominal codes, referred to the squarer output."""
    zero = detector.dc(0.0, NOMINAL_GAIN, NOMINAL_OFFSET, TRIM_TEMP, SQUARER)
    level = detector.dc(LEVEL, NOMINAL_GAIN, NOMINAL_OFFSET, TRIM_TEMP, SQUARER)
    gain = (level["reading"] - zero["reading"]) / (level["squarer"] - zero["squarer"])
    figure("untrimmed_reading_mv", zero["reading"] * 1e3)
    figure("squarer_gain", gain)
    return zero["reading"] / gain


def bench(detector):
    figure("untrimmed_mv", untrimmed_offset(detector) * 1e3)
    codes = trimmed(detector)
    gain, offset = codes.gain_code, codes.offset_code

    # DAC steps either side of the chosen code
    readings = {code: detector.reading_dc(0.0, gain, code, TRIM_TEMP)
                for code in (offset - 1, offset, offset + 1) if 0 <= code < 512}
    if offset - 1 in readings:
        figure("dac_step_below_mv", (readings[offset] - readings[offset - 1]) * 1e3)
    if offset + 1 in readings:
        figure("dac_step_above_mv", (readings[offset + 1] - readings[offset]) * 1e3)

    zero = readings[offset]
    small = tone_10mhz(detector, 0.02, gain, offset, TRIM_TEMP, "tone_20mv")
    figure("zero_mv", zero * 1e3)
    figure("reading_20mv_mv", small * 1e3)
    figure("offset_ratio", measure.offset_ratio(zero, small))


if __name__ == "__main__":
    main(bench)
