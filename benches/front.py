# =============================================================================
# front.py -- squarer overdrive and offset DAC range
# =============================================================================
"""Squarer overdrive and the offset DAC's reach, referred to the squarer output.

The unloaded copy of the front end gives the squarer's open-circuit output,
against which the detector's gain is taken. The DAC's leg currents are read by
0 V sources, so its reach at codes 0 and 511 is found although vout rails there.
"""

import math

from benches import measure
from benches.common import NOMINAL_GAIN, NOMINAL_OFFSET, TRIM_TEMP, figure, main, row_temp
from benches.measure import MeasureError
from benches.spice import SKIP_PLAIN_NEWTON, SimulationError, op_commands

LEVEL = 0.1                                      # V, DC differential of the gain and overdrive points
CODES = {"low": 0, "below": 224, "middle": NOMINAL_OFFSET, "above": 288, "high": 511}
POINTS = {name: (code, 0.0) for name, code in CODES.items()} | {
    "plus": (NOMINAL_OFFSET, LEVEL),
    "minus": (NOMINAL_OFFSET, -LEVEL),
}

DAC_LINE = "+       inj_p inj_n rmsdet_dac"
AMMETERS = "\n".join([
    "+       dac_out_p dac_out_n rmsdet_dac",
    "Vdac_p  dac_out_p inj_p DC 0",
    "Vdac_n  dac_out_n inj_n DC 0",
])

# The copy has its own supply, so that its current does not drop the
# detector's vdd across the fixture's 1 Ohm.
FRONT = """
Vfront_supply front_vdd   0           DC {vdd}
Xfront_bias   front_vdd 0 front_vdd 0 front_icore front_iamp front_idac rmsdet_bias
Xfront_amp    front_iamp  front_iamp  front_vdd front_vdd sg13_lv_pmos w=4u l=1u
Xfront_dac    front_idac  front_idac  front_vdd front_vdd sg13_lv_pmos w=4u l=1u
Rfront_p      sp          front_inp   100
Rfront_n      sn          front_inn   100
Xfront_cm     front_inp front_inn front_vcm 0 rmsdet_cmsense
Xfront_core   front_vdd 0 0 front_inp front_inn front_vcm front_icore front_sig front_rep rmsdet_core
Cfront_sig    front_sig   0           20f
Cfront_rep    front_rep   0           20f
"""

PROBES = {
    "reading": "v(vout) - v(vzero)",
    "current": "i(v.xdut.vdac_p) - i(v.xdut.vdac_n)",
    "squarer": "v(front_sig) - v(front_rep)",
}


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def overdrive(level, plus, minus):
    """Zero-input overdrive from the square law, Vd^2/(8 Vov) at each sign.

    plus and minus are the open squarer output at +level and -level less its
    zero-input value. Their sum drops the offset's linear term.
    """
    level, plus, minus = measure._checked([level, plus, minus], "squarer output")
    if level <= 0:
        raise MeasureError(f"input level {level:g} V is not positive")
    if plus + minus <= 0:
        raise MeasureError(f"the squarer output falls ({plus:g}, {minus:g} V) as the input grows")
    return level ** 2 / (4 * (plus + minus))


def even_gain(readings, squarers):
    """Reading over squarer output, from the even part of (+level, -level, zero) each."""
    readings = measure._checked(readings, "readings")
    squarers = measure._checked(squarers, "squarer outputs")
    if len(readings) != 3 or len(squarers) != 3:
        raise MeasureError("the gain needs the +level, -level and zero-input points")
    rise = readings[0] + readings[1] - 2 * readings[2]
    drive = squarers[0] + squarers[1] - 2 * squarers[2]
    if drive <= 0:
        raise MeasureError(f"the squarer output does not rise with the input ({drive:g} V)")
    if rise <= 0:
        raise MeasureError(f"the reading does not rise with the squarer output ({rise:g} V)")
    return rise / drive


def offset_range(current, reading, gain):
    """Offset correction each way from code 256, referred to the squarer output.

    current and reading map the codes of CODES to the DAC's differential leg
    current and the zero-input reading. The transfer from leg current to
    reading is taken between codes 224 and 288, where vout stays linear, and
    applied to the leg currents at codes 0 and 511.
    """
    missing = [code for code in CODES.values() if code not in current or code not in reading]
    if missing:
        raise MeasureError(f"no point at code {missing[0]}")
    codes = sorted(CODES.values())
    currents = measure._checked([current[code] for code in codes], "leg currents")
    readings = measure._checked([reading[code] for code in codes], "readings")
    current, reading = dict(zip(codes, currents)), dict(zip(codes, readings))
    (gain,) = measure._checked([gain], "gain")
    if gain <= 0:
        raise MeasureError(f"gain {gain:g} is not positive")
    if any(b <= a for a, b in zip(currents, currents[1:])):
        raise MeasureError("the DAC's leg current does not rise with the code")

    below, above = CODES["below"], CODES["above"]
    transfer = abs(reading[above] - reading[below]) / (current[above] - current[below])
    if transfer == 0:
        raise MeasureError("the reading does not move with the DAC code")
    up = (current[CODES["high"]] - current[CODES["middle"]]) * transfer / gain
    down = (current[CODES["middle"]] - current[CODES["low"]]) * transfer / gain
    return {"up": up, "down": down, "range": min(up, down), "correction": (up + down) / 2}


def drift_pct(value, reference):
    """Change of value against its reference, in percent."""
    value, reference = measure._checked([value, reference], "correction")
    if reference <= 0 or value <= 0:
        raise MeasureError(f"corrections {value:g} and {reference:g} must both be positive")
    return 100 * (value / reference - 1)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def control(detector):
    """Each point alters the input and code sources and runs op on the loaded circuit."""
    lines = []
    for name, (code, volts) in POINTS.items():
        lines += op_commands(detector.sources(volts, NOMINAL_GAIN, code), PROBES, f"_{name}")
    return "\n".join(lines)


def points(detector, temp, name):
    """Every point of POINTS at temp, as {point: {probe: value}}."""
    top = detector.top_level()
    if top.count(DAC_LINE) != 1:
        raise SimulationError(f"the top level of ip/rmsdet.spice holds {top.count(DAC_LINE)} copies of {DAC_LINE!r}")
    detector.top_override = top.replace(DAC_LINE, AMMETERS)
    body = FRONT + detector.fixture(NOMINAL_GAIN, NOMINAL_OFFSET, "DC {vcm}", "DC {vcm}") + f"\n{SKIP_PLAIN_NEWTON}"
    _, values = detector.run(name, detector.deck(temp, body, control(detector)))
    found = {}
    for point in POINTS:
        for probe in PROBES:
            key = f"{probe}_{point}"
            if key not in values:
                raise SimulationError(f"the run at {temp:g} C printed no {key}")
            found.setdefault(point, {})[probe] = values[key]
    return found


def figures(found):
    """Overdrive and offset range of one temperature's points."""
    zero = found["middle"]
    plus, minus = found["plus"], found["minus"]
    vov = overdrive(LEVEL, plus["squarer"] - zero["squarer"], minus["squarer"] - zero["squarer"])
    gain = even_gain([plus["reading"], minus["reading"], zero["reading"]],
                     [plus["squarer"], minus["squarer"], zero["squarer"]])
    reach = offset_range({CODES[name]: found[name]["current"] for name in CODES},
                         {CODES[name]: found[name]["reading"] for name in CODES}, gain)
    return vov, gain, reach


def bench(detector):
    temp = row_temp()
    vov, gain, reach = figures(points(detector, temp, "row"))
    if abs(temp - TRIM_TEMP) < 0.01:
        vov_27, reference = vov, reach
    else:
        vov_27, _, reference = figures(points(detector, TRIM_TEMP, "trim"))

    figure("vov_mv", vov * 1e3)
    figure("steer_mv", math.sqrt(2) * vov * 1e3)
    figure("vov_27c_mv", vov_27 * 1e3)
    figure("vov_drift_pct", 100 * (vov / vov_27 - 1))
    figure("squarer_gain", gain)
    figure("range_up_mv", reach["up"] * 1e3)
    figure("range_down_mv", reach["down"] * 1e3)
    figure("range_mv", reach["range"] * 1e3)
    figure("correction_mv", reach["correction"] * 1e3)
    figure("correction_27c_mv", reference["correction"] * 1e3)
    figure("correction_drift_pct", drift_pct(reach["correction"], reference["correction"]))


if __name__ == "__main__":
    main(bench)
