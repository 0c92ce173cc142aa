# =============================================================================
# noise_sources.py -- output noise of the detector by block
# =============================================================================
"""Groups the integrated output noise of benches/noise.sp by block.

Runs after each noise run, reads noise_totals.txt, run.log and cells.spice from
$SIGNOFF_DIR and prints each group's share in uV rms. The op-amp's input pair
is found in cells.spice as the devices whose gate is on inp or inn, because the
extracted op-amp numbers its devices afresh.
"""

import math
import os
import re
import sys
from pathlib import Path

TOTALS = "noise_totals.txt"
LOG = "run.log"
CELLS = "cells.spice"
OPAMP = re.compile(r"^\.subckt\s+rmsdet_opamp\b(?P<body>.*?)^\.ends", re.M | re.S | re.I)
PAIR_GATES = ("inp", "inn")
KLU = re.compile(r"Using KLU", re.I)
LINE = re.compile(r"^onoise_total(?:_(?P<name>.+?))?\s*=\s*(?P<value>\S+)\s*$")
OTHER = re.compile(r"^inoise_total")
INSTANCE_PREFIX = re.compile(r"^[a-z]\.")
FLICKER = re.compile(r"flicker|1/f|1overf")

# First match wins, so a block's named devices go ahead of the block itself.
GROUPS = [
    ("opamp_pair", ("xdut.xamp.xmp1.", "xdut.xamp.xmp2.")),
    ("opamp_other", ("xdut.xamp.",)),
    ("squarer", ("xdut.xcore.",)),
    ("cmsense", ("xdut.xcm.",)),
    ("ripple", ("xdut.xlpf.xrf",)),
    ("ladders", ("xdut.xlpf.xr1", "xdut.xlpf.xs", "xdut.xlpf.xr2")),
    ("dividers", ("xdut.xlpf.xrt", "xdut.xlpf.xrb", "xdut.xlpf.xdt")),
    ("lpf_other", ("xdut.xlpf.",)),
    ("bias", ("xdut.xbias.",)),
    ("dac", ("xdut.xdac.",)),
    ("logic", ("xdut.xctrl.",)),
    ("fixture", ("",)),
]

# Agreement asked of the sum of every source with ngspice's own total
TOLERANCE = 0.01


class NoiseError(RuntimeError):
    """A noise summary that cannot be read or does not add up."""


def parse(text):
    """ngspice's own total and every (name, V rms) entry of a noise2 print."""
    total = None
    entries = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or OTHER.match(line):
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseError(f"line {number} is not a noise total: {line!r}")
        try:
            value = float(match["value"])
        except ValueError:
            raise NoiseError(f"line {number} holds no number: {line!r}") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"line {number} holds {value}")
        if match["name"] is None:
            total = value
        else:
            entries.append((match["name"], value))
    if total is None:
        raise NoiseError("onoise_total is missing")
    if not entries:
        raise NoiseError("no device contributions: run noise with pts_per_summary set")
    return total, entries


def sources(entries):
    """The entries that are single noise sources, not device sums.

    ngspice prints a device's sum beside its sources, named as their common
    prefix. The sum is wrong for OSDI devices (r3_cmc and PSP in this kit), so
    only the sources are kept.
    """
    names = {name for name, _ in entries}
    parents = {name[:index] for name in names
               for index, char in enumerate(name) if char == "_" and name[:index] in names}
    return [(name, value) for name, value in entries if name not in parents]


def pair_prefixes(cells):
    """Noise-name prefixes of the op-amp's pair devices in a cells netlist."""
    match = OPAMP.search(cells)
    if match is None:
        raise NoiseError("the cells netlist holds no rmsdet_opamp subcircuit")
    names = []
    for line in match["body"].splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xX" and fields[2].lower() in PAIR_GATES:
            names.append(f"xdut.xamp.{fields[0].lower()}.")
    if not names:
        raise NoiseError("rmsdet_opamp holds no device with its gate on inp or inn")
    return tuple(names)


def group_of(name, groups=GROUPS):
    path = INSTANCE_PREFIX.sub("", name)
    for group, prefixes in groups:
        if path.startswith(prefixes):
            return group
    raise NoiseError(f"{name} belongs to no group")


def summarise(text, pair=None):
    """Root-sum-square of the sources by group, flicker and white, in V rms."""
    total, entries = parse(text)
    kept = sources(entries)
    groups = GROUPS if pair is None else [(group, pair if group == "opamp_pair" else prefixes)
                                          for group, prefixes in GROUPS]

    power = {group: 0.0 for group, _ in groups}
    flicker = white = 0.0
    for name, value in kept:
        power[group_of(name, groups)] += value ** 2
        if FLICKER.search(name):
            flicker += value ** 2
        else:
            white += value ** 2

    summed = math.sqrt(flicker + white)
    if abs(summed / total - 1) > TOLERANCE:
        raise NoiseError(f"sources add up to {summed:.4g} V rms against onoise_total {total:.4g} V rms")

    figures = {f"{group}_uv_rms": math.sqrt(value) * 1e6 for group, value in power.items()}
    figures["flicker_uv_rms"] = math.sqrt(flicker) * 1e6
    figures["white_uv_rms"] = math.sqrt(white) * 1e6
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set: run this script through signoff", file=sys.stderr)
        return 1
    path = Path(folder) / TOTALS
    try:
        # KLU gives wrong .noise results, so a run that used it has no figures.
        if KLU.search((Path(folder) / LOG).read_text()):
            raise NoiseError("ngspice solved the noise run with KLU")
        figures = summarise(path.read_text(), pair_prefixes((Path(folder) / CELLS).read_text()))
    except (OSError, NoiseError) as error:
        print(f"{path}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
