# =============================================================================
# plot_datasheet.py -- datasheet plots from sign-off runs
# =============================================================================
"""Datasheet plots from a sign-off run folder and the law-sweep table."""

import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt    # noqa: E402

EN_RISE = 0.3e-6                   # settle bench: en rises at 0.3 us (WAKE)
CORNERS = ["tt", "slow", "fast"]
AMPLITUDES_MV = [40, 89, 200]
FIGURE_SIZE = (6.0, 3.6)


def figures(log):
    """Figures printed by a command bench, as name: value."""
    if not log.is_file():
        raise SystemExit(f"missing bench log {log}")
    values = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line.strip())
        if match:
            values[match[1]] = float(match[2])
    return values


def wave(path):
    """Time and vout - vzero from an ngspice wrdata file of v(vout) v(vzero) and v(hold)."""
    if not path.is_file():
        raise SystemExit(f"missing waveform {path}")
    time, reading = [], []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 6:
            raise SystemExit(f"unparsed line in {path}: {line!r}")
        time.append(float(fields[0]))
        reading.append(float(fields[1]) - float(fields[3]))
    return time, reading


def footnote(fig, label):
    fig.text(0.01, 0.01, label, fontsize=7, color="0.35")


# -----------------------------------------------------------------------------
# Wake
# -----------------------------------------------------------------------------

def plot_wake(spec, corner, temp_c, temp, label, output):
    """The settle bench wakes at 100 mV at the corner, the wake bench at 40 and 200 mV at temp_c."""
    runs = {40: spec / "wake" / f"{corner}_temp_{temp_c}", 100: spec / "settle" / corner,
            200: spec / "wake" / f"{corner}_temp_{temp_c}"}
    fig, ax = plt.subplots(figsize=FIGURE_SIZE)
    for amplitude, run in runs.items():
        folders = sorted(run.glob(f"*_wake_nominal_{amplitude}mv"))
        if len(folders) != 1:
            raise SystemExit(f"expected one wake run of {amplitude} mV in {run}, found {len(folders)}")
        time, reading = wave(folders[0] / "wave.txt")
        final = reading[-1]
        ax.plot([(t - EN_RISE) * 1e6 for t in time], [r / final for r in reading], label=f"{amplitude} mV peak")
    ax.axhspan(10 ** (-0.5 / 10), 10 ** (0.5 / 10), color="0.9", label="within 0.5 dB")
    ax.axvline(5.0, color="0.5", linestyle="--", linewidth=0.8)
    ax.set_xlim(-0.2, 6.0)
    ax.set_ylim(-0.1, 1.3)
    ax.set_xlabel("time after en (us)")
    ax.set_ylabel("reading / final reading")
    ax.set_title(f"Wake at {corner} ({temp}), nominal part, 10 MHz")
    ax.legend(fontsize=8, loc="lower right")
    ax.grid(alpha=0.3)
    footnote(fig, label)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(output, dpi=100)
    plt.close(fig)


# -----------------------------------------------------------------------------
# Error against amplitude and temperature
# -----------------------------------------------------------------------------

def plot_error(spec, label, output):
    fig, ax = plt.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        for temp, style in ((-40, "o-"), (85, "s--")):
            values = figures(spec / "error" / f"{corner}_temp_{temp}" / "command.log")
            errors = [values[f"error_{amplitude}mv_db"] for amplitude in AMPLITUDES_MV]
            ax.plot(AMPLITUDES_MV, errors, style, label=f"{corner}, {temp} C", markersize=4)
    ax.axhspan(-2, 2, color="0.93")
    ax.set_xscale("log")
    ax.set_xticks(AMPLITUDES_MV, [str(a) for a in AMPLITUDES_MV])
    ax.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.set_ylim(-2.5, 2.5)
    ax.set_xlabel("input (mV peak, 10 MHz)")
    ax.set_ylabel("error against K x mean square (dB)")
    ax.set_title("Error after the 27 C trim")
    ax.legend(fontsize=7, ncol=3, loc="lower center")
    ax.grid(alpha=0.3)
    footnote(fig, label)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(output, dpi=100)
    plt.close(fig)


# -----------------------------------------------------------------------------
# Law
# -----------------------------------------------------------------------------

def law_table(record):
    """Model and transistor errors by corner, from the law-sweep record."""
    if not record.is_file():
        raise SystemExit(f"missing law-sweep record {record}")
    series, corner = {}, None
    for line in record.read_text().splitlines():
        heading = re.fullmatch(r"2\.\d+ Corner (\w+)", line.strip())
        if heading:
            corner = heading[1]
            series[corner] = {"model": [], "transistors": []}
            continue
        fields = line.split()
        if corner is None or not fields or not re.fullmatch(r"\d+\.\d+", fields[0]):
            continue
        if len(fields) not in (3, 6):
            raise SystemExit(f"unparsed law-sweep line: {line!r}")
        peak = float(fields[0])
        series[corner]["model"].append((peak, float(fields[2])))
        if len(fields) == 6:
            series[corner]["transistors"].append((peak, float(fields[4])))
    if not series or not all(part["model"] and part["transistors"] for part in series.values()):
        raise SystemExit(f"no complete corner in {record}")
    return series


def plot_law(record, label, output):
    fig, ax = plt.subplots(figsize=FIGURE_SIZE)
    for corner, part in law_table(record).items():
        model = sorted(set(part["model"]))
        line, = ax.plot([p[0] for p in model], [p[1] for p in model], "-", label=f"{corner}, model")
        points = part["transistors"]
        ax.plot([p[0] for p in points], [p[1] for p in points], "o", color=line.get_color(),
                label=f"{corner}, transistors", markersize=5)
    ax.axhspan(-2, 2, color="0.93")
    ax.set_xscale("log")
    ax.set_xticks([20, 40, 100, 200], ["20", "40", "100", "200"])
    ax.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.set_ylim(-1.0, 1.5)
    ax.set_xlabel("input (mV peak, 10 MHz)")
    ax.set_ylabel("reading against 20 V/V^2 x mean square (dB)")
    ax.set_title("Law of the trimmed part, zero-input reading included")
    ax.legend(fontsize=7, ncol=3)
    ax.grid(alpha=0.3)
    footnote(fig, label)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(output, dpi=100)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=pathlib.Path, help="build/signoff/rmsdet/spec of a signoff run")
    parser.add_argument("--law", type=pathlib.Path, help="law-sweep record (doc/records/law_sweep.rst)")
    parser.add_argument("--label", required=True, help="the run, printed under each plot")
    parser.add_argument("--law-label", help="the law sweep's run, printed under the law plot")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/plots"))
    args = parser.parse_args()
    if args.spec is None and args.law is None:
        parser.error("give --spec, --law or both")

    args.out.mkdir(parents=True, exist_ok=True)
    if args.spec is not None:
        plot_wake(args.spec, "slow", -40, "ss, wcs passives, 1.08 V, -40 C", args.label,
                  args.out / "rmsdet_wake_slow.png")
        plot_error(args.spec, args.label, args.out / "rmsdet_error.png")
    if args.law is not None:
        plot_law(args.law, args.law_label or args.label, args.out / "rmsdet_law.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
