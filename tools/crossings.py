#!/usr/bin/env python3
# =============================================================================
# crossings.py -- block benches at the crossings of the ranges
# =============================================================================
"""Run each block testbench once at every crossing and write the record.

The core bench runs first at each point, because its source-node level is the
op-amp, DAC and network benches' vsource there. Each crossing away from 27 C has
a reference at 27 C with the same process, passives and supply, where the trim
would be made. Every run has its own folder directly below build/, because the
decks include the cells as ../../ip/.
"""

import argparse
import concurrent.futures
import dataclasses
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
BENCHES = ROOT / "benches" / "block"
RECORD = ROOT / "doc" / "records" / "crossings.rst"
TITLE = "rmsdet block benches at the range crossings"
TIMEOUT = 900
MAX_WORKERS = 3

FAILURE = re.compile(r"^Error|failed!|^Warning from checkvalid|Timestep too small|simulation\(s\) aborted"
                     r"|no simulations run|Transient op finished|transient operating point", re.M | re.I)
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.M)


# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    passives: str
    temp: float
    vdd: float
    vcm: float
    about: str

    @property
    def label(self):
        return f"{self.process} {self.passives}, {self.temp:g} C, {self.vdd:.2f} V"


# The input common mode sits at the end of its range that is worse for the
# process: low for slow devices (tail headroom), high for fast ones.
CROSSINGS = [
    Crossing("typical",        "tt", "typ",  27, 1.20, 0.70, "reference point, not a crossing"),
    Crossing("slow_cold_low",  "ss", "wcs", -40, 1.08, 0.65, "slow and cold, low supply"),
    Crossing("slow_cold_high", "ss", "wcs", -40, 1.32, 0.65, "slow and cold, high supply"),
    Crossing("fast_hot_low",   "ff", "bcs",  85, 1.08, 0.75, "fast and hot at low supply"),
    Crossing("slow_hot_low",   "ss", "wcs",  85, 1.08, 0.65, "slow and hot at low supply"),
    Crossing("ss_bcs",         "ss", "bcs",  27, 1.20, 0.65, "slow devices, fast passives"),
    Crossing("ss_bcs_cold",    "ss", "bcs", -40, 1.20, 0.65, "slow devices, fast passives, cold"),
    Crossing("ff_wcs",         "ff", "wcs",  27, 1.20, 0.75, "fast devices, slow passives"),
    Crossing("ff_wcs_hot",     "ff", "wcs",  85, 1.20, 0.75, "fast devices, slow passives, hot"),
    Crossing("fast_cold_low",  "ff", "bcs", -40, 1.08, 0.75, "fast and cold at low supply"),
    Crossing("ff_wcs_cold",    "ff", "wcs", -40, 1.32, 0.75, "fast devices, slow passives, cold, high supply"),
]
BLOCK_BENCHES = ["core", "bias", "opamp", "dac", "lpf"]


def reference(crossing):
    """The 27 C point of the same process, passives and supply."""
    if crossing.temp == 27:
        return crossing
    key = (crossing.process, crossing.passives, crossing.vdd)
    for other in CROSSINGS:
        if other.temp == 27 and (other.process, other.passives, other.vdd) == key:
            return other
    name = f"{crossing.process}_{crossing.passives}_{crossing.vdd:.2f}".replace(".", "v") + "_27c"
    return dataclasses.replace(crossing, name=name, temp=27, about="27 C reference")


REFERENCES = list(dict.fromkeys(reference(crossing) for crossing in CROSSINGS if reference(crossing) not in CROSSINGS))

# Every set of process, passives and supply also runs the core bench at the
# temperatures that its crossings leave out, so that the overdrive is judged
# at -40, 27 and 85 C for each set.
TEMPERATURES = (-40, 27, 85)


def overdrive_set(point):
    return (point.process, point.passives, point.vdd)


def companions():
    found = []
    for point in CROSSINGS + REFERENCES:
        for temp in TEMPERATURES:
            if any(overdrive_set(other) == overdrive_set(point) and other.temp == temp
                   for other in CROSSINGS + REFERENCES + found):
                continue
            name = f"{point.process}_{point.passives}_{point.vdd:.2f}".replace(".", "v") + f"_{temp:+d}c".replace("-", "m").replace("+", "p")
            found.append(dataclasses.replace(point, name=name, temp=temp, about="overdrive point"))
    return found


COMPANIONS = companions()
POINTS = CROSSINGS + REFERENCES + COMPANIONS
SETS = list(dict.fromkeys(overdrive_set(point) for point in POINTS))


# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Limit:
    block: str
    figure: str
    low: float
    high: float
    unit: str
    source: str

    def text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        return f"at least {self.low:g}" if self.low is not None else f"at most {self.high:g}"

    def met(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


LIMITS = [
    Limit("core",  "steer_mv",         200,   None, "mV",  "the squarer is not steered at 200 mV peak (square-law full steering at the square root of 2 times Vov)"),
    Limit("core",  "vov_mv",           150,   200,  "mV",  "the specification's zero-input overdrive"),
    Limit("core",  "law_200_db",       -2.0,  2.0,  "dB",  "error_200mv: compression at 200 mV DC against the 100 mV trim level"),
    Limit("core",  "tail_sig_mv",      0,     None, "mV",  "signal source node above the tail's saturation voltage"),
    Limit("core",  "tail_rep_mv",      0,     None, "mV",  "replica source node above the tail's saturation voltage"),
    Limit("core",  "k_drift_db",       -2.0,  2.0,  "dB",  "error rows: K at tap 0 against its 27 C value, codes held"),
    Limit("core",  "vov_drift_pct",    -4.0,  4.0,  "%",   "the overdrive within 4 % of its 27 C value from -40 to 85 C"),
    Limit("bias",  "startup_en_us",    None,  1.0,  "us",  "reference_startup, from en"),
    Limit("bias",  "startup_ramp_us",  None,  1.0,  "us",  "reference_startup, from the end of a 1 us supply ramp"),
    Limit("bias",  "correction_drift_pct", -2.0, 2.0, "%", "trimmed_offset: DAC current times (R1 + 1/(2 gm)) against its 27 C value (design review R2)"),
    Limit("opamp", "phase_margin_deg", 60,    None, "deg", "amplifier_stability"),
    Limit("opamp", "gbw_mhz",          10,    None, "MHz", "wake_settling: gain-bandwidth 10 MHz or more (design review DR4)"),
    Limit("dac",   "msb_dnl_lsb",      -0.56, 0.56, "LSB", "trimmed_offset: 1.28 LSB residual less 3 sigma of 0.24 LSB mismatch"),
    Limit("dac",   "range_sq_mv",      16,    None, "mV",  "the specification's offset trim range, 256 steps over the tap 8 gain"),
    Limit("lpf",   "gain_code",        1,     14,   "",    "the trim's gain code at 27 C, predicted from K at tap 0 (codes 0 and 15 are refused)"),
]

# Figures that a bench must print, judged or not
REQUIRED = {
    "core": ["sq_100_mv", "sq_200_mv", "law_200_db", "vov_mv", "steer_mv", "weak_200", "k_tap0", "vout_200_v",
             "vs_sig_mv", "vs_rep_mv", "tail_sig_mv", "tail_rep_mv", "tail_ua"],
    "bias": ["r_rppd_kohm", "iref_ua", "icore_ua", "iamp_ua", "idac_ua", "pd_supply_ua", "startup_en_us",
             "startup_ramp_us"],
    "opamp": ["phase_margin_deg", "gbw_mhz", "ugf_mhz", "loop_ugf_mhz", "dc_gain_db", "cmrr_db", "offset_mv",
              "amp_wake_us", "wake_us", "pd_supply_ua"],
    "dac": ["total_ua", "unit_na", "step_below_mv", "step_msb_mv", "step_above_mv", "msb_dnl_lsb", "vzero_mv"],
    "lpf": ["gain_0", "gain_8", "gain_15", "tap_ratio", "vzero_mv", "vzero_share", "zero_out_mv"],
}

# Figures shown in the record beside the judged ones
SHOWN = {
    "core": [("sq_100_mv", "squarer at 100 mV (mV)", ".3f"), ("weak_200", "weaker device at 200 mV", ".3f"),
             ("tail_ua", "tail (uA)", ".2f"), ("vs_sig_mv", "source node (mV)", ".1f"), ("k_tap0", "K at tap 0", ".3f")],
    "bias": [("idac_r_drift_pct", "I rppd against 27 C (%)", "+.2f"), ("iref_ua", "reference (uA)", ".3f"), ("icore_ua", "core (uA)", ".3f"), ("idac_ua", "DAC (uA)", ".3f"),
             ("r_rppd_kohm", "rppd 20u/0.5u (kOhm)", ".3f"), ("pd_supply_ua", "power-down (uA)", ".4f")],
    "opamp": [("dc_gain_db", "DC gain (dB)", ".1f"), ("loop_ugf_mhz", "loop crossing (MHz)", ".2f"),
              ("offset_mv", "systematic offset (mV)", ".3f"), ("amp_wake_us", "wake (us)", ".3f")],
    "dac": [("total_ua", "total (uA)", ".3f"), ("unit_na", "unit (nA)", ".2f"), ("step_msb_mv", "MSB step (mV)", ".3f"),
            ("step_below_mv", "step below (mV)", ".3f")],
    "lpf": [("gain_0", "gain tap 0", ".2f"), ("gain_8", "gain tap 8", ".2f"), ("gain_15", "gain tap 15", ".2f"),
            ("tap_ratio", "tap ratio", ".4f"), ("vzero_mv", "vzero (mV)", ".1f"), ("zero_out_mv", "zero input at vout (mV)", ".2f")],
}

TARGET_K = 20.0
OFFSET_STEPS = 256
R1_TAP8 = 9.72e3        # (312k - 25.8 x 2k) / 26.8 at tt and 27 C, from rmsdet_lpf


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

@dataclasses.dataclass
class Run:
    crossing: Crossing
    bench: str
    vsource: float = None
    folder: Path = None
    values: dict = dataclasses.field(default_factory=dict)
    fault: str = ""
    seconds: float = 0.0


def header(crossing, vsource):
    """Model sections, temperature and parameters, as signoff writes them."""
    diode = crossing.process if crossing.process in ("ss", "ff") else "tt"
    lines = [
        f"* {crossing.name}: {crossing.label}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{crossing.process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{crossing.process}",
        f".lib {MODELS}/cornerRES.lib res_{crossing.passives}",
        f".lib {MODELS}/cornerCAP.lib cap_{crossing.passives}",
        f".lib {MODELS}/cornerHBT.lib hbt_{crossing.passives}",
        f".lib {MODELS}/cornerDIO.lib dio_{diode}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".temp {crossing.temp:g}",
        f".param vdd={crossing.vdd:g}",
        f".param vcm={crossing.vcm:g}",
    ]
    if vsource is not None:
        lines.append(f".param vsource={vsource:.4f}")
    return "\n".join(lines) + "\n"


def simulate(run):
    """One ngspice run in a fresh folder; the fault or the figures are kept on run."""
    run.folder = ROOT / "build" / f"crossings-{run.crossing.name}-{run.bench}"
    shutil.rmtree(run.folder, ignore_errors=True)
    run.folder.mkdir(parents=True)
    (run.folder / "header.spice").write_text(header(run.crossing, run.vsource))
    (run.folder / ".spiceinit").write_text(
        "set ngbehavior=hsa\nset num_threads=1\n"
        + "".join(f"osdi '{PDK / 'libs.tech/ngspice/osdi' / name}'\n" for name in OSDI))
    shutil.copy(BENCHES / f"{run.bench}.sp", run.folder / "run.sp")

    start = datetime.datetime.now()
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run.folder, capture_output=True, text=True,
                                timeout=TIMEOUT, env=os.environ | {"OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        run.fault = f"timed out after {TIMEOUT} s"
        return run
    run.seconds = (datetime.datetime.now() - start).total_seconds()
    log = result.stdout + result.stderr
    (run.folder / "run.log").write_text(log)

    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    failure = FAILURE.search(log)
    if result.returncode != 0:
        run.fault = f"ngspice exited with {result.returncode}"
    elif failure:
        run.fault = f"ngspice printed '{failure.group(0).strip()}'"
    elif temperatures != {float(run.crossing.temp)}:
        run.fault = f"ran at {sorted(temperatures)} C, not {run.crossing.temp:g} C"
    if run.fault:
        return run

    for name, value in FIGURE.findall(log):
        run.values[name] = float(value)
    missing = [name for name in REQUIRED[run.bench] if not math.isfinite(run.values.get(name, math.nan))]
    if missing:
        run.fault = f"printed no {', '.join(missing)}"
    return run


def run_all(workers):
    """Core and bias runs first, then the benches that need the core's level."""
    first = [Run(point, bench) for bench in ("core", "bias") for point in CROSSINGS + REFERENCES]
    first += [Run(point, "core") for point in COMPANIONS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        runs = {(run.crossing.name, run.bench): run for run in pool.map(simulate, first)}

    second = []
    for point in CROSSINGS + REFERENCES:
        core = runs[(point.name, "core")]
        for bench in ("opamp", "dac", "lpf") if point in CROSSINGS else ("lpf",):
            if core.fault:
                runs[(point.name, bench)] = Run(point, bench, fault="not run, as the core bench failed")
            else:
                second.append(Run(point, bench, vsource=core.values["vs_sig_mv"] / 1e3))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for run in pool.map(simulate, second):
            runs[(run.crossing.name, run.bench)] = run
    return runs


# -----------------------------------------------------------------------------
# Figures across benches
# -----------------------------------------------------------------------------

def combine(runs):
    """Figures that need two benches or the 27 C reference, added to the runs.

    A figure that cannot be formed makes its run fail, with the reason.
    """
    typical = runs[("typical", "bias")]
    for crossing in CROSSINGS:
        base = reference(crossing).name
        core, bias, dac, lpf = (runs[(crossing.name, bench)] for bench in ("core", "bias", "dac", "lpf"))
        core_27, bias_27, lpf_27 = (runs[(base, bench)] for bench in ("core", "bias", "lpf"))

        # gain drift of the chain at tap 0
        if not core.fault:
            if core_27.fault:
                core.fault = f"its 27 C reference failed: {core_27.fault}"
            else:
                core.values["k_drift_db"] = 10 * math.log10(core.values["k_tap0"] / core_27.values["k_tap0"])
                core.values["vov_drift_pct"] = 100 * (core.values["vov_mv"] / core_27.values["vov_mv"] - 1)

        # DAC correction referred to the squarer: I (R1 + 1/(2 gm)), R1 scaled with rppd
        if not bias.fault:
            needed = [run for run in (bias_27, core, core_27, typical) if run.fault]
            if needed:
                bias.fault = f"a run that its figures need failed: {needed[0].bench} at {needed[0].crossing.name}"
            else:
                def correction(bias_run, core_run):
                    r1 = R1_TAP8 * bias_run.values["r_rppd_kohm"] / typical.values["r_rppd_kohm"]
                    source = core_run.values["vov_mv"] / 1e3 / (2 * core_run.values["tail_ua"] / 1e6)
                    return bias_run.values["idac_ua"] * (r1 + source)

                product = bias.values["idac_ua"] * bias.values["r_rppd_kohm"]
                product_27 = bias_27.values["idac_ua"] * bias_27.values["r_rppd_kohm"]
                bias.values["idac_r_drift_pct"] = 100 * (product / product_27 - 1)
                bias.values["correction_drift_pct"] = 100 * (correction(bias, core) / correction(bias_27, core_27) - 1)

        # offset trim range at the squarer output
        if not dac.fault:
            if lpf.fault:
                dac.fault = f"the network bench failed, so the trim range has no gain: {lpf.fault}"
            else:
                unit_step = (abs(dac.values["step_below_mv"]) + abs(dac.values["step_above_mv"])) / 2
                dac.values["range_sq_mv"] = OFFSET_STEPS * unit_step / lpf.values["gain_8"]

        # gain code that the trim would pick at 27 C
        if not lpf.fault:
            if core_27.fault or lpf_27.fault:
                lpf.fault = "the 27 C core or network run failed, so no gain code can be predicted"
            else:
                code = math.log(TARGET_K / core_27.values["k_tap0"]) / math.log(lpf_27.values["tap_ratio"])
                lpf.values["gain_code"] = round(code)


def overdrive_table(runs):
    """{set: {temp: (vov, drift, met) or None}} for every set, and the misses as text."""
    vov_limit = next(limit for limit in LIMITS if limit.figure == "vov_mv")
    drift_limit = next(limit for limit in LIMITS if limit.figure == "vov_drift_pct")
    found, misses = {}, []
    for key in SETS:
        points = {point.temp: point for point in POINTS if overdrive_set(point) == key}
        base = runs[(points[27].name, "core")]
        for temp in TEMPERATURES:
            run = runs[(points[temp].name, "core")]
            if run.fault or base.fault:
                found.setdefault(key, {})[temp] = None
                misses.append(f"core at {points[temp].name}: no overdrive, "
                              f"{run.fault or 'its 27 C run failed: ' + base.fault}.")
                continue
            vov = run.values["vov_mv"]
            drift = 100 * (vov / base.values["vov_mv"] - 1)
            found.setdefault(key, {})[temp] = (vov, drift, vov_limit.met(vov) and drift_limit.met(drift))
            if not vov_limit.met(vov):
                misses.append(f"core at {points[temp].name}: vov_mv is {vov:.4g} mV, limit {vov_limit.text()} mV.")
            if not drift_limit.met(drift):
                misses.append(f"core at {points[temp].name}: vov_drift_pct is {drift:+.2f} %, "
                              f"limit {drift_limit.text()} %.")
    return found, misses


def verdicts(runs):
    """{(crossing, block): [(limit, value, met)]}, with None for a failed run."""
    found = {}
    for crossing in CROSSINGS:
        for bench in BLOCK_BENCHES:
            run = runs[(crossing.name, bench)]
            if run.fault:
                found[(crossing.name, bench)] = None
                continue
            found[(crossing.name, bench)] = [(limit, run.values[limit.figure], limit.met(run.values[limit.figure]))
                                             for limit in LIMITS if limit.block == bench]
    return found


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

def heading(words, mark="="):
    return [words, mark * len(words), ""]


def table(header_cells, body):
    widths = [max(len(cell) for cell in column) for column in zip(header_cells, *body)]
    rule = "  ".join("=" * width for width in widths)
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
             for line in [header_cells, *body]]
    return [rule, lines[0], rule, *lines[1:], rule, ""]


def git_state():
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True, check=True)
    return commit.stdout.strip(), [line for line in status.stdout.splitlines() if line.strip()]


def figure_text(value, limit):
    if limit.figure == "gain_code":
        return f"{value:d}"
    return f"{value:+.2f}" if limit.low is not None and limit.low < 0 else f"{value:.4g}"


def record(runs, found, overdrive, command, stamp, started, finished, workers):
    commit, dirty = stamp
    out = [
        ".. Generated by tools/crossings.py from the runs in build/crossings-*.",
        ".. Rerun make crossings to renew it, and do not edit it by hand.",
        "",
        "=" * len(TITLE),
        TITLE,
        "=" * len(TITLE),
        "",
        *heading("1 Method"),
        "Each block testbench in benches/block/ was run once with ngspice at each point",
        "below, outside CI, on the schematic with no layout extracted. The points cross",
        "the specification's ranges of process, passives, supply and temperature where",
        "the signoff corners do not go. Every block is fed through a source impedance and",
        "loaded by its next stage. The core bench runs first, and its source-node level",
        "at zero input is the vsource of the op-amp, DAC and network benches at the same",
        "point. MOS and diode sections follow the process, and the resistor, MIM",
        "capacitor and HBT sections follow the passives. The input common mode is at the",
        "end of its range that is worse for the process.",
        "",
        "The following table lists the points. The 27 C references share the process,",
        "passives and supply of a crossing away from 27 C, where the trim would be made,",
        "and run the core, bias and network benches only. The points marked as",
        "overdrive points complete each set at -40, 27 and 85 C and run the core",
        "bench only.",
        "",
    ]
    out += table(["Point", "MOS", "Passives", "Temp (C)", "vdd (V)", "vcm (V)", "Case"],
                 [[point.name, point.process, point.passives, f"{point.temp:g}", f"{point.vdd:.2f}",
                   f"{point.vcm:.2f}", point.about] for point in POINTS])
    out += [*heading("2 Run"),
            f"The runs started at {started} UTC and finished at {finished} UTC on commit {commit}"
            + (f", with {len(dirty)} uncommitted change(s) in the work tree:" if dirty else ", with a clean work tree."),
            ""]
    if dirty:
        out += [f"    {line}" for line in dirty] + [""]
    out += [
        f"They were made by the following command, with at most {workers} ngspice runs at a",
        "time and one thread each.",
        "",
        f"    {command}",
        "",
        *heading("3 Limits"),
        "Each block is held to the part of a detector row that falls on it. The table",
        "below gives each limit and the row or statement that it comes from.",
        "",
    ]
    out += table(["Block", "Figure", "Limit", "Unit", "From"],
                 [[limit.block, limit.figure, limit.text(), limit.unit, limit.source] for limit in LIMITS])
    out += [
        "The offset DAC's correction, referred to the squarer output, is the DAC current",
        "times R1 + 1/(2 gm). R1 is the tap 8 value, 9.72 kOhm at tt and 27 C, scaled with",
        "the rppd of the bias bench, and 1/(2 gm) is Vov over twice the tail current from",
        "the core bench. It must hold within 2 % of its 27 C value, because a 3 sigma",
        "correction of 2.9 mV at the squarer is 75 mV at vout and 2 % of it is 1.5 mV,",
        "inside the 2 mV that half the 20 mV-peak reading allows. The gain code is",
        "predicted at the 27 C reference from K at tap 0 in the core bench and the tap",
        "ratio of the network bench. K drift is K at tap 0 against the 27 C reference.",
        "",
        *heading("4 Results"),
        "The table below gives, for each crossing and block, whether every limit of the",
        "block was met. A miss names the figure and its value.",
        "",
    ]
    body = []
    for crossing in CROSSINGS:
        cells = [crossing.name]
        for bench in BLOCK_BENCHES:
            checks = found[(crossing.name, bench)]
            if checks is None:
                cells.append("failed")
            else:
                missed = [f"{limit.figure} {figure_text(value, limit)}" for limit, value, met in checks if not met]
                cells.append("missed " + ", ".join(missed) if missed else "met")
        body.append(cells)
    out += table(["Point", *BLOCK_BENCHES], body)

    out += ["The judged figures are as follows. A value marked (x) misses its limit.", ""]
    body = []
    for limit in LIMITS:
        cells = [limit.figure, limit.text()]
        for crossing in CROSSINGS:
            run = runs[(crossing.name, limit.block)]
            value = run.values.get(limit.figure)
            cells.append("failed" if run.fault or value is None else
                         figure_text(value, limit) + ("" if limit.met(value) else " (x)"))
        body.append(cells)
    out += table(["Figure", "Limit", *[crossing.name for crossing in CROSSINGS]], body)

    table_found, overdrive_misses = overdrive
    out += ["The overdrive is also judged for every set of process, passives and supply",
            "at -40, 27 and 85 C, 21 points in all, against 150 to 200 mV and within 4 %",
            "of the set's 27 C value. A value marked (x) misses its limit.", ""]
    body = []
    for key in SETS:
        cells = [f"{key[0]} {key[1]} {key[2]:.2f} V"]
        for temp in TEMPERATURES:
            entry = table_found[key][temp]
            if entry is None:
                cells.append("failed")
                continue
            vov, drift, met = entry
            mark = "" if met else " (x)"
            cells.append(f"{vov:.1f} ({drift:+.2f} %){mark}")
        body.append(cells)
    out += table(["Set", *[f"{temp:+d} C, mV (drift)" for temp in TEMPERATURES]], body)

    out += heading("5 Other figures")
    out += ["The figures below are printed by the same runs and are not judged. A blank",
            "cell is a bench or figure that the point does not run.", ""]
    body = []
    for bench in BLOCK_BENCHES:
        for name, words, style in SHOWN[bench]:
            cells = [bench, words]
            for point in POINTS:
                run = runs.get((point.name, bench))
                if run is None or not run.fault and name not in run.values:
                    cells.append("")
                elif run.fault:
                    cells.append("failed")
                else:
                    cells.append(format(run.values[name], style))
            body.append(cells)
    out += table(["Block", "Figure", *[point.name for point in POINTS]], body)

    failed = [run for run in runs.values() if run.fault]
    missed = [(crossing, bench, limit, value) for (crossing, bench), checks in found.items() if checks
              for limit, value, met in checks if not met]
    out += heading("6 Misses and failures")
    if overdrive_misses:
        out += ["The overdrive missed at the following points.", ""]
        out += [f"- {line}" for line in overdrive_misses]
        out.append("")
    if not failed and not missed and not overdrive_misses:
        out += ["Every block met every limit at every crossing, and every run finished.", ""]
    if missed:
        out += ["The following limits were missed.", ""]
        labels = {crossing.name: crossing.label for crossing in CROSSINGS}
        for crossing, bench, limit, value in missed:
            unit = f" {limit.unit}" if limit.unit else ""
            out.append(f"- {bench} at {crossing} ({labels[crossing]}): {limit.figure} is "
                       f"{figure_text(value, limit)}{unit}, limit {limit.text()}{unit}.")
        out.append("")
    if failed:
        out += ["The following runs gave no figures.", ""]
        out += [f"- {run.bench} at {run.crossing.name}: {run.fault}." for run in failed]
        out.append("")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description="Run the block benches at the range crossings.")
    parser.add_argument("-j", "--jobs", type=int, default=MAX_WORKERS, help=f"parallel runs, at most {MAX_WORKERS}")
    parser.add_argument("--made-by", help="the command as typed, for the record")
    arguments = parser.parse_args()
    workers = max(1, min(arguments.jobs, MAX_WORKERS))
    command = arguments.made_by or f"python3 tools/crossings.py -j {workers}"

    stamp = git_state()
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    runs = run_all(workers)
    combine(runs)
    found = verdicts(runs)
    overdrive = overdrive_table(runs)
    finished = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")

    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text(record(runs, found, overdrive, command, stamp, started, finished, workers))
    print(f"wrote {RECORD.relative_to(ROOT)}")
    for (name, bench), checks in found.items():
        run = runs[(name, bench)]
        if checks is None:
            print(f"{name:16s} {bench:6s} failed: {run.fault}")
        else:
            missed = [f"{limit.figure}={value:.4g}" for limit, value, met in checks if not met]
            print(f"{name:16s} {bench:6s} {'missed ' + ', '.join(missed) if missed else 'met'} ({run.seconds:.0f} s)")
    _, overdrive_misses = overdrive
    for line in overdrive_misses:
        print(line)
    complete = all(checks is not None and all(met for _, _, met in checks) for checks in found.values())
    complete = complete and not overdrive_misses
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main())
