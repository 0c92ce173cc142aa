# =============================================================================
# model.py -- Verilog-A model fitted to the transistors, and its agreement
# =============================================================================

import json
import math
import os

from benches import measure
from benches.common import NOMINAL_GAIN, NOMINAL_OFFSET, TRIM_TEMP, figure, main, row_temp, tone_10mhz, trimmed
from benches.spice import ROOT, SimulationError, read_wrdata
from rmsdet_trim.trim import GAIN_CODES, TRIM_LEVEL_V, TrimError, nearest_gain_code

OSDI = ROOT / "build" / "model" / "rmsdet.osdi"
TARGET_K = 20.0
AMPLITUDE = 0.1

# The model's mean reading falls with the time step (1.4 % low at 2.5 ns and
# 0.3 % at 1 ns, tt), so its runs, which cost well under a second, take 0.1 ns.
MODEL_STEP = 0.1e-9

# DC levels of the fit. The upper one squares to the mean square of a
# 200 mV-peak tone, so the reading stays inside the output range.
LEVEL = TRIM_LEVEL_V
UPPER_LEVEL = TRIM_LEVEL_V * math.sqrt(2)

# Step of the DC input, from zero to LEVEL
STEP_AT = 0.2e-6
STEP_STOP = 4.6e-6
STEP_TIME_STEP = 10e-9     # no tone: the truncation error sets the step at the edge
SETTLED = 0.02           # largest unsettled share at the end of the step run

# Law sweep, 20 to 200 mV peak in 1 dB steps, with transistor points beside it
SWEEP = "MODEL_LAW_SWEEP"
SWEEP_DB = range(0, 21)
SWEEP_LOW = 0.02
SWEEP_TRANSISTORS = (0.02, 0.04, 0.1, 0.2)

PINS = ("vdd vss inp inn en gain[3] gain[2] gain[1] gain[0] "
        "ofs[8] ofs[7] ofs[6] ofs[5] ofs[4] ofs[3] ofs[2] ofs[1] ofs[0] vout vzero")


# -----------------------------------------------------------------------------
# Gain against code, from the trim
# -----------------------------------------------------------------------------
def log_slopes(log):
    """K (V/V^2) at each gain code that the trim measured at 0 and +/-LEVEL."""
    readings = {(entry.dc_volts, entry.gain_code, entry.offset_code): entry.reading_v for entry in log}
    slopes = {}
    for (volts, gain, offset), zero in readings.items():
        plus = readings.get((LEVEL, gain, offset))
        minus = readings.get((-LEVEL, gain, offset))
        if volts == 0.0 and plus is not None and minus is not None:
            slopes[gain] = (plus + minus - 2 * zero) / (2 * LEVEL ** 2)
    return slopes


def dc_slope(detector, gain, offset, temp):
    zero, plus, minus = (detector.reading_dc(volts, gain, offset, temp=temp) for volts in (0.0, LEVEL, -LEVEL))
    return (plus + minus - 2 * zero) / (2 * LEVEL ** 2)


def codes_and_gain(detector):
    """Trimmed codes, K at the nominal gain code and the K ratio a code, at 27 C.

    A part whose K at the nominal code lies beyond the gain trim's reach is
    modelled at the nominal codes, so that its K is still printed and judged.
    """
    try:
        result = trimmed(detector)
        gain, offset, log = result.gain_code, result.offset_code, result.log
        figure("trimmed", 1)
    except TrimError as error:
        slopes = log_slopes(error.log)
        if NOMINAL_GAIN not in slopes:
            raise
        reach = nearest_gain_code(slopes[NOMINAL_GAIN], NOMINAL_GAIN, TARGET_K)
        if reach in GAIN_CODES[1:-1]:
            raise
        print(f"trim refused: {error}", flush=True)
        figure("trimmed", 0)
        gain, offset, log = NOMINAL_GAIN, NOMINAL_OFFSET, error.log
    slopes = log_slopes(log)
    nominal = slopes[NOMINAL_GAIN]

    # ratio from the nominal code and the farthest other code measured
    others = [code for code in slopes if code != NOMINAL_GAIN]
    if others:
        other = max(others, key=lambda code: abs(code - NOMINAL_GAIN))
        other_k = slopes[other]
    else:
        other = NOMINAL_GAIN + 1
        other_k = dc_slope(detector, other, offset, TRIM_TEMP)
    ratio = (other_k / nominal) ** (1 / (other - NOMINAL_GAIN))
    return gain, offset, nominal, ratio


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------
def settling(time, reading, start, initial, final):
    """Two real poles from the first two moments of a step response.

    With e(t) the unsettled share, the area of e is tau + tau2 and the area
    of t e(t) is (tau + tau2)^2 - tau tau2.
    """
    if final == initial:
        raise measure.MeasureError("the step does not move the reading")
    times, values = measure.window(time, reading, start, time[-1])
    share = [(final - value) / (final - initial) for value in values]
    if abs(share[-1]) > SETTLED:
        raise measure.MeasureError(f"the step response ends {share[-1]:.1%} short of its final reading")
    area = moment = 0.0
    for t0, t1, e0, e1 in zip(times, times[1:], share, share[1:]):
        area += (t1 - t0) * (e0 + e1) / 2
        moment += (t1 - t0) * ((t0 - start) * e0 + (t1 - start) * e1) / 2
    if area <= 0:
        raise measure.MeasureError(f"step response area {area:g} s is not positive")
    product = min(max(area ** 2 - moment, 0.0), area ** 2 / 4)
    root = math.sqrt(area ** 2 - 4 * product)
    return (area + root) / 2, (area - root) / 2


def step_response(detector, gain, offset, temp):
    """vout - vzero for a DC input stepped from zero to LEVEL."""
    vcm = detector.vcm
    half = LEVEL / 2

    def source(sign):
        return (f"PWL(0 {vcm:.6g} {STEP_AT:g} {vcm:.6g} {STEP_AT + 1e-9:g} {vcm + sign * half:.6g})")

    body = detector.fixture(gain, offset, source(1), source(-1))
    control = "\n".join([
        "save v(vout) v(vzero)",
        f"tran {STEP_TIME_STEP:g} {STEP_STOP:g} 0 {STEP_TIME_STEP:g}",
        "wrdata wave.txt v(vout) v(vzero)",
    ])
    folder, _ = detector.run("step", detector.deck(temp, body, control))
    time, (vout, vzero) = read_wrdata(folder / "wave.txt", 2)
    return time, [a - b for a, b in zip(vout, vzero)]


def fit(detector):
    """Model parameters from DC levels and a step of the transistor detector."""
    temp = row_temp()
    gain, offset, nominal_k, ratio = codes_and_gain(detector)

    # DC law at the row temperature
    points = {}
    for volts in (0.0, LEVEL, -LEVEL, UPPER_LEVEL, -UPPER_LEVEL):
        points[volts] = detector.dc(volts, gain, offset, temp, {"level": "v(vzero)"})
    zero = points[0.0]["reading"]
    even = [(points[v]["reading"] + points[-v]["reading"]) / 2 - zero for v in (LEVEL, UPPER_LEVEL)]
    odd = (points[LEVEL]["reading"] - points[-LEVEL]["reading"]) / 2
    low, high = LEVEL ** 2, UPPER_LEVEL ** 2
    quartic = (even[1] / high - even[0] / low) / (high - low)
    k = even[0] / low - quartic * low
    if k <= 0:
        raise measure.MeasureError(f"fitted K of {k:g} V/V^2 is not positive")

    # step
    time, reading = step_response(detector, gain, offset, temp)
    tau, tau2 = settling(time, reading, STEP_AT, zero, points[LEVEL]["reading"])

    return {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temp": temp,
        "vdd": detector.vdd,
        "gain_code": gain,
        "offset_code": offset,
        "k_nominal_27c": nominal_k,
        "model": {
            "k": k,
            "gain_ref": gain,
            "gain_ratio": ratio,
            "zero": zero,
            "offset_ref": offset,
            "offset_step": offset_step(detector, gain, offset, temp, zero),
            "compression": quartic / k,
            "pair_offset": odd / (2 * k * LEVEL),
            "tau": tau,
            "tau2": tau2,
            "vzero_ratio": points[0.0]["level"] / detector.vdd,
        },
    }


def offset_step(detector, gain, offset, temp, zero):
    """Reading change a code, from a zero-input reading 32 codes away."""
    other = offset + 32 if offset + 32 < 512 else offset - 32
    return (detector.reading_dc(0.0, gain, other, temp=temp) - zero) / (other - offset)


# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------
def model_top(parameters):
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return "\n".join([
        f".subckt rmsdet {PINS}",
        f"Nmodel {PINS} rmsdet_model",
        f".model rmsdet_model rmsdet {values}",
        ".ends rmsdet",
    ])


def model_detector(detector, parameters):
    if not OSDI.exists():
        raise SimulationError(f"{OSDI} is missing: run make model")
    return detector.behavioural("model", model_top(parameters), OSDI)


def law_sweep(detector, model, fitted, temp):
    """Model readings from 20 to 200 mV peak, and both readings at a few levels."""
    gain, offset = fitted["gain_code"], fitted["offset_code"]
    rows = []
    for step in SWEEP_DB:
        amplitude = SWEEP_LOW * 10 ** (step / 20)
        rows.append({"amplitude": amplitude,
                     "model": tone_10mhz(model, amplitude, gain, offset, temp, f"law_{step:02d}db", MODEL_STEP)})
    for amplitude in SWEEP_TRANSISTORS:
        name = f"{amplitude * 1e3:.0f}mv"
        rows.append({"amplitude": amplitude,
                     "model": tone_10mhz(model, amplitude, gain, offset, temp, f"law_{name}", MODEL_STEP),
                     "transistors": tone_10mhz(detector, amplitude, gain, offset, temp, f"law_transistors_{name}")})
    return sorted(rows, key=lambda row: (row["amplitude"], "transistors" in row))


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def bench(detector):
    temp = row_temp()
    fitted = fit(detector)
    parameters = fitted["model"]
    (detector.folder / "model_params.json").write_text(json.dumps(fitted, indent=2) + "\n")

    figure("k", fitted["k_nominal_27c"])
    figure("k_trimmed", parameters["k"])
    figure("gain_ratio", parameters["gain_ratio"])
    figure("zero_mv", parameters["zero"] * 1e3)
    figure("offset_step_mv", parameters["offset_step"] * 1e3)
    figure("compression", parameters["compression"])
    figure("pair_offset_mv", parameters["pair_offset"] * 1e3)
    figure("tau_us", parameters["tau"] * 1e6)
    figure("tau2_us", parameters["tau2"] * 1e6)
    figure("vzero_ratio", parameters["vzero_ratio"])

    # agreement at 100 mV peak
    model = model_detector(detector, parameters)
    gain, offset = fitted["gain_code"], fitted["offset_code"]
    transistors = tone_10mhz(detector, AMPLITUDE, gain, offset, temp, "tone_transistors")
    behavioural = tone_10mhz(model, AMPLITUDE, gain, offset, temp, "tone_model", MODEL_STEP)
    figure("reading_mv", transistors * 1e3)
    figure("model_reading_mv", behavioural * 1e3)
    figure("error_db", measure.ratio_db(behavioural, transistors))

    if os.environ.get(SWEEP):
        rows = law_sweep(detector, model, fitted, temp)
        (detector.folder / "law_sweep.json").write_text(json.dumps({**fitted, "rows": rows}, indent=2) + "\n")


if __name__ == "__main__":
    main(bench)
