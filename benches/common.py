# =============================================================================
# common.py -- shared steps of the command benches
# =============================================================================

import os
import sys
import traceback

from benches import measure
from benches.spice import Detector, close_session
from rmsdet_trim import trim

TRIM_TEMP = 27.0
NOMINAL_GAIN = 8
NOMINAL_OFFSET = 256

# Tone runs start pre-charged, so their reading is within 0.1 % of its final
# value after 2.2 us at every corner; it is read over the next five periods of
# 10 MHz. 40 points a period are within 0.02 % of 100.
TONE_FREQUENCY = 10e6
TONE_START = 2.2e-6
TONE_STOP = 2.7e-6
TONE_STEP = 2.5e-9

SQUARER = {"squarer": "v(xdut.vs_sig) - v(xdut.vs_rep)"}    # probe of the squarer output


def row_temp():
    return float(os.environ.get("SIGNOFF_TEMP", TRIM_TEMP))


def trimmed(detector, prefix=""):
    """Production trim at 27 C, at the corner's process and supply."""
    result = trim(lambda volts, gain, offset: detector.reading_dc(volts, gain, offset, temp=TRIM_TEMP))
    figure(f"{prefix}gain_code", result.gain_code)
    figure(f"{prefix}offset_code", result.offset_code)
    figure(f"{prefix}trim_k", result.k_measured)
    figure(f"{prefix}trim_step_mv", result.offset_step_v * 1e3)
    figure(f"{prefix}trim_measurements", len(result.log))
    return result


def tone_reading(detector, tones, gain, offset, temp, stop, step, start, name="tone"):
    """Mean vout - vzero of a tone run from start to stop, and the waveform."""
    time, (vout, vzero) = detector.tone(tones, gain, offset, temp, stop, step, name=name)
    reading = [a - b for a, b in zip(vout, vzero)]
    return measure.mean(time, reading, start, stop), (time, reading)


def tone_10mhz(detector, amplitude, gain, offset, temp, name, step=TONE_STEP):
    """Mean reading of one pre-charged 10 MHz tone, over five periods after seven tau."""
    mean, _ = tone_reading(detector, [(amplitude, TONE_FREQUENCY)], gain, offset, temp,
                           TONE_STOP, step, TONE_START, name=name)
    return mean


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main(body):
    """Run a bench body; any failure is printed and exits non-zero."""
    try:
        body(Detector())
    except Exception:
        traceback.print_exc()
        sys.exit(1)
    finally:
        close_session()
