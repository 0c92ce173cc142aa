#!/usr/bin/env python3
# =============================================================================
# record_mismatch_temperature.py -- mismatch-over-temperature run to a record
# =============================================================================
"""Write doc/records/mismatch_temperature.rst from a signoff sim run.

The record is written even when a sample misses a limit or failed to run, and
the script then exits 1, so that make reports the miss.
"""

import argparse
import csv
import datetime
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "rmsdet.toml"
BENCH = "mismatch_temp"
ROWS = {"error": "mismatch_temp_error", "offset": "mismatch_temp_offset"}
FULL_SAMPLES = 30    # as the trimmed_offset row
EXTRACTED = re.compile(r"^\* (\S+), extracted by Magic", re.M)
WHERE = re.compile(r"^(?P<corner>\w+) temp=(?P<temp>-?[0-9.]+) sample (?P<sample>\d+)$")


class RecordError(RuntimeError):
    """A run folder or stamp that cannot be read."""


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def spec_rows():
    """The two project rows of the configuration, by key of ROWS."""
    found = {row["name"]: row for row in tomllib.loads(CONFIG.read_text()).get("spec", [])}
    missing = [name for name in ROWS.values() if name not in found]
    if missing:
        raise RecordError(f"{CONFIG.name} has no row {', '.join(missing)}")
    return {key: found[name] for key, name in ROWS.items()}


def read_values(run):
    """{(row, corner, temp): {sample: value}} from the run's values.csv."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise RecordError(f"{path} is missing: the run did not finish")
    values, netlists = {}, set()
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise RecordError(f"{path} lacks the columns row, where, value and netlist")
        for line in reader:
            if line["row"] not in ROWS.values():
                continue
            match = WHERE.match(line["where"])
            if not match:
                raise RecordError(f"{path}: cannot read where {line['where']!r}")
            try:
                value = float(line["value"])
            except ValueError:
                raise RecordError(f"{path}: value {line['value']!r} is not a number") from None
            key = (line["row"], match["corner"], float(match["temp"]))
            values.setdefault(key, {})[int(match["sample"])] = value
            netlists.add(line["netlist"])
    return values, netlists


def extracted_cells(run):
    """Cells that the run's decks simulate from an extracted layout."""
    cells = set()
    for path in (run / "spec").glob("*/*/cells.spice"):
        cells |= set(EXTRACTED.findall(path.read_text()))
    return sorted(cells)


def failed_runs(run):
    """{(corner, temp, sample): last log line} of runs that printed no figure."""
    failed = {}
    for header in sorted((run / "spec" / BENCH).glob("*/header.spice")):
        match = WHERE.match(header.read_text().splitlines()[0].lstrip("* ").strip())
        if not match:
            raise RecordError(f"{header}: cannot read its first line")
        log = header.parent / "command.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        if not all(re.search(rf"^{name} = ", text, re.M) for name in ("error_db", "offset_ratio")):
            lines = [line for line in text.splitlines() if line.strip()]
            failed[(match["corner"], float(match["temp"]), int(match["sample"]))] = lines[-1] if lines else "no log"
    return failed


def read_stamp(path):
    """Commit and uncommitted paths, as written before the run started."""
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not re.fullmatch(r"[0-9a-f]{40}", lines[0]):
        raise RecordError(f"{path} does not begin with a commit")
    return lines[0], [line for line in lines[1:] if line.strip()]


# -----------------------------------------------------------------------------
# Summary
# -----------------------------------------------------------------------------

def within(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def summarise(rows, values, failures, corners, temps, samples):
    """One line of the results table for each corner and temperature."""
    lines = []
    for corner in corners:
        for temp in temps:
            error = values.get((ROWS["error"], corner, temp), {})
            offset = values.get((ROWS["offset"], corner, temp), {})
            failed = sorted(sample for (where, degrees, sample) in failures if (where, degrees) == (corner, temp))
            line = {"corner": corner, "temp": temp, "failed": failed,
                    "read": min(len(error), len(offset)),
                    "error_met": sum(within(rows["error"], value) for value in error.values()),
                    "offset_met": sum(within(rows["offset"], value) for value in offset.values())}
            if error:
                line["error"] = max(error.items(), key=lambda item: (abs(item[1]), -item[0]))
            if offset:
                line["offset"] = max(offset.items(), key=lambda item: (item[1], -item[0]))
            complete = not failed and len(error) == len(offset) == samples
            met = line["error_met"] == len(error) and line["offset_met"] == len(offset)
            line["verdict"] = ("met" if met else "missed") if complete else "incomplete"
            lines.append(line)
    return lines


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------

def table(header, body):
    widths = [max(len(cell) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    rows = ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in [header, *body]]
    return [rule, rows[0], rule, *rows[1:], rule]


def limits_text(row, unit=""):
    unit = f" {unit}" if unit else ""
    if "min" in row and "max" in row:
        return f"within {row['min']:g} to {row['max']:g}{unit}"
    return f"at most {row['max']:g}{unit}" if "max" in row else f"at least {row['min']:g}{unit}"


def listed(names, noun):
    words = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    return f"the {noun} {words}" if len(names) == 1 else f"the {noun}s {words}"


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def record(arguments, rows, lines, failures, netlists, commit, dirty, finished, extracted=()):
    corners, samples = arguments.corners, arguments.samples
    not_run = [corner for corner in ("tt", "slow", "fast") if corner not in corners]
    out = [
        f".. Generated by tools/record_mismatch_temperature.py from {shown(arguments.run)}/spec/values.csv.",
        ".. Rerun the make target to renew it, and do not edit it by hand.",
        "",
        "=================================",
        "rmsdet mismatch over temperature",
        "=================================",
        "",
        "1 Method",
        "========",
        "",
        "Every mismatch sample is trimmed by the production trim at 27 C, at its corner's",
        "process, supply and input common mode, and the codes are then held. The sample is",
        "read at zero input and at 20, 40 and 200 mV peak at 10 MHz at each temperature.",
        "The error is the worse of the 40 and 200 mV-peak errors against ideal mean square,",
        "with its sign. The offset ratio is the magnitude of the zero-input reading over the",
        "20 mV-peak reading less the zero-input reading. Samples use the kit's mismatch",
        "model sections with fixed seeds, so sample n is the same draw in every run.",
        "",
        "2 Run",
        "=====",
        "",
        f"The run finished at {finished} UTC on commit {commit}"
        + (f", with {len(dirty)} uncommitted change(s) in the work tree:" if dirty else ", with a clean work tree."),
        "",
    ]
    if dirty:
        out += [f"    {line}" for line in dirty] + [""]
    out += [
        "It was made by the following command.",
        "",
        f"    {arguments.make}",
        "",
        "The make target ran this signoff command.",
        "",
        f"    {arguments.command}",
        "",
        f"It drew {samples} samples (seeds 1 to {samples}) at {listed(corners, 'corner')}. "
        + (f"T{listed(not_run, 'corner')[1:]} {'was' if len(not_run) == 1 else 'were'} not run. " if not_run else "")
        + (f"This is not the full record, which is {FULL_SAMPLES} samples at each of tt, slow and fast. "
           if not_run or samples < FULL_SAMPLES else "")
        + f"signoff reports the netlists as {', '.join(sorted(netlists)) or 'unknown'}, "
        + (f"its label for a run in which some blocks are simulated from their schematics. The decks simulate "
           f"{' and '.join(extracted)} from the capacitance extraction of "
           f"{'its' if len(extracted) == 1 else 'their'} layout and every other block from its schematic."
           if extracted else "which means transistor-level SPICE with no layout extracted."),
        "",
        "3 Results",
        "=========",
        "",
        "The table below gives, for each corner and temperature, the worst error and the",
        "worst offset ratio with the sample that made each, and the count of samples meeting",
        f"the rows {ROWS['error']} (error {limits_text(rows['error'], 'dB')}) and",
        f"{ROWS['offset']} (offset ratio {limits_text(rows['offset'])}).",
        "",
    ]
    header = ["Corner", "Temp (C)", "Samples read", "Worst error (dB)", "Sample", "Error met",
              "Worst ratio", "Sample", "Ratio met", "Verdict"]
    body = []
    for line in lines:
        error = line.get("error")
        offset = line.get("offset")
        body.append([line["corner"], f"{line['temp']:g}", f"{line['read']} of {samples}",
                     f"{error[1]:+.3f}" if error else "none", str(error[0]) if error else "",
                     f"{line['error_met']}", f"{offset[1]:.3f}" if offset else "none",
                     str(offset[0]) if offset else "", f"{line['offset_met']}", line["verdict"]])
    out += table(header, body) + [""]
    missed = [line for line in lines if line["verdict"] != "met"]
    if not missed:
        out.append("Every sample that was run meets both rows at every corner and temperature that was run.")
    else:
        out.append("The following corners and temperatures are not met.")
        out.append("")
        for line in missed:
            words = f"- {line['corner']} at {line['temp']:g} C: {line['verdict']}"
            if line["failed"]:
                samples = "samples" if len(line["failed"]) > 1 else "sample"
                words += f", {samples} {', '.join(map(str, line['failed']))} failed to run"
            out.append(words + ".")
    if failures:
        out += ["", "The runs below printed no figure. The last line of each log is given.", ""]
        out += table(["Corner", "Temp (C)", "Sample", "Last log line"],
                     [[corner, f"{temp:g}", str(sample), text[:100]]
                      for (corner, temp, sample), text in sorted(failures.items())])
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the mismatch-over-temperature record.")
    parser.add_argument("--run", type=Path, required=True, help="the --out folder of signoff sim")
    parser.add_argument("--stamp", type=Path, required=True, help="commit and git status taken before the run")
    parser.add_argument("--corners", required=True, help="corners run, with commas")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--make", required=True, help="the make command, as typed")
    parser.add_argument("--command", required=True, help="the signoff command that the target ran")
    parser.add_argument("--output", type=Path, required=True)
    arguments = parser.parse_args()
    arguments.run = arguments.run.resolve()
    arguments.corners = arguments.corners.split(",")

    try:
        rows = spec_rows()
        temps = [float(temp) for temp in rows["error"]["at"]["temp"]]
        commit, dirty = read_stamp(arguments.stamp)
        values, netlists = read_values(arguments.run)
        failures = failed_runs(arguments.run)
    except (RecordError, OSError, KeyError) as error:
        print(f"record_mismatch_temperature: {error}", file=sys.stderr)
        return 1

    strays = sorted({corner for _, corner, _ in values} - set(arguments.corners))
    if strays:
        print(f"record_mismatch_temperature: the run holds corners {', '.join(strays)}, not named by --corners",
              file=sys.stderr)
        return 1

    lines = summarise(rows, values, failures, arguments.corners, temps, arguments.samples)
    finished = datetime.datetime.fromtimestamp((arguments.run / "spec" / "values.csv").stat().st_mtime,
                                               datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    extracted = extracted_cells(arguments.run)
    arguments.output.write_text(record(arguments, rows, lines, failures, netlists, commit, dirty, finished, extracted))
    print(f"wrote {arguments.output}")
    for line in lines:
        words = [f"{line['corner']} {line['temp']:g} C: {line['verdict']}",
                 f"read {line['read']} of {arguments.samples}"]
        if "error" in line:
            words.append(f"worst error {line['error'][1]:+.3f} dB (sample {line['error'][0]})")
        if "offset" in line:
            words.append(f"worst ratio {line['offset'][1]:.3f} (sample {line['offset'][0]})")
        print(", ".join(words))
    return 0 if all(line["verdict"] == "met" for line in lines) else 1


if __name__ == "__main__":
    sys.exit(main())
