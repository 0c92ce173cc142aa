# =============================================================================
# compare_values.py -- row values of two sign-off runs against their margins
# =============================================================================
"""Compares the values.csv of two sign-off runs of one configuration.

For each row it gives the largest change of a value at one point (corner,
temperature, sample) and the row's margin in the first run, the distance of
its worst value from the nearer limit, negative for a row outside its limits.
A change of at most a tenth of the margin's size passes. Stretch rows count
like the others.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path


class CompareError(ValueError):
    """A run or configuration that cannot be compared."""


def values(path):
    """{(row, point): value} of one values.csv."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} is missing")
    table = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                table[(record["row"], record["where"])] = float(record["value"])
            except (KeyError, TypeError, ValueError) as error:
                raise CompareError(f"{path}: unparsed record {record!r}") from error
    if not table:
        raise CompareError(f"{path} holds no value")
    return table


def limits(config):
    """{row: (min, max)} of a configuration and the files it includes."""
    rows = {}
    for path in _with_includes(Path(config)):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            rows[spec["name"]] = (spec.get("min"), spec.get("max"))
    return rows


def _with_includes(path):
    if not path.is_file():
        raise CompareError(f"{path} is missing")
    data = tomllib.loads(path.read_text())
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        yield from _with_includes(Path(name))
    yield path


def margin(points, low, high):
    """Distance of the worst of points from the nearer of its limits, or None."""
    gaps = [value - low for value in points if low is not None] + [high - value for value in points if high is not None]
    return min(gaps) if gaps else None


def compare(before, after, bounds):
    """[(row, largest change, point, margin, within a tenth)] for the rows of both runs."""
    missing = sorted({key for key in before if key not in after} | {key for key in after if key not in before})
    if missing:
        raise CompareError(f"points in one run only: {missing[:3]}")
    result = []
    for row in sorted({row for row, _ in before}):
        points = [point for name, point in before if name == row]
        change, where = max(((after[(row, point)] - before[(row, point)], point) for point in points),
                            key=lambda item: abs(item[0]))
        low, high = bounds.get(row, (None, None))
        room = margin([before[(row, point)] for point in points], low, high)
        result.append((row, change, where, room, room is None or abs(change) <= abs(room) / 10))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config", help="configuration of both runs, for the limits")
    parser.add_argument("before", help="values.csv of the first run")
    parser.add_argument("after", help="values.csv of the second run")
    args = parser.parse_args(argv)
    try:
        rows = compare(values(args.before), values(args.after), limits(args.config))
    except (OSError, CompareError, tomllib.TOMLDecodeError) as error:
        print(f"compare_values: {error}", file=sys.stderr)
        return 1
    print(f"{'row':<26} {'largest change':>15}  {'at':<24} {'margin':>10}  within a tenth")
    for row, change, where, room, within in rows:
        room_text = "none" if room is None else f"{room:.4g}"
        print(f"{row:<26} {change:>+15.4g}  {where:<24} {room_text:>10}  {'yes' if within else 'NO'}")
    return 0 if all(within for *_, within in rows) else 2


if __name__ == "__main__":
    sys.exit(main())
