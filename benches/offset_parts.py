# =============================================================================
# offset_parts.py -- trimmed 200 mV reading of parts 3 sigma off
# =============================================================================

from benches import measure
from benches.common import NOMINAL_GAIN, NOMINAL_OFFSET, SQUARER, TRIM_TEMP, figure, main, row_temp, tone_10mhz, trimmed
from benches.error import AMPLITUDES
from benches.settle import OFFSET_PARTS, offset_part

AMPLITUDE = AMPLITUDES["200mv"]


def bench(detector):
    for name, change in OFFSET_PARTS.items():
        part = offset_part(detector, name, change)

        # Untrimmed squarer offset at 27 C
        squarer = part.dc(0.0, NOMINAL_GAIN, NOMINAL_OFFSET, TRIM_TEMP, SQUARER)["squarer"]
        figure(f"{name}_squarer_mv", squarer * 1e3)

        codes = trimmed(part, prefix=f"{name}_")
        mean = tone_10mhz(part, AMPLITUDE, codes.gain_code, codes.offset_code, row_temp(), f"{name}_tone_200mv")
        figure(f"{name}_reading_200mv_mv", mean * 1e3)
        figure(f"{name}_error_200mv_db", measure.error_db(mean, AMPLITUDE ** 2 / 2))


if __name__ == "__main__":
    main(bench)
