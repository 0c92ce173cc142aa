# =============================================================================
# bench_cost.py -- CPU-minutes of each bench from the ngspice CPU log
# =============================================================================
"""Sums the CPU time of the ngspice runs that tools/cpu/ngspice logged.

Each log line is a run folder below build/signoff/CONFIG/ and the run's user
and system seconds. A run is charged to CONFIG and to the folder after it, or
after spec/ where that is the next one: the bench, or signoff's own step.
"""

import argparse
import sys
from pathlib import PurePosixPath


class CostError(ValueError):
    """A log line that names no configuration or gives no CPU time."""


def charge(line):
    """(configuration, bench, seconds) of one log line."""
    fields = line.split()
    if len(fields) != 3:
        raise CostError(f"line {line!r} has {len(fields)} fields, not 3")
    folder = PurePosixPath(fields[0]).parts
    try:
        seconds = float(fields[1]) + float(fields[2])
    except ValueError as error:
        raise CostError(f"line {line!r} gives no CPU seconds") from error
    if seconds < 0:
        raise CostError(f"line {line!r} gives negative CPU seconds")
    for index in range(len(folder) - 2):
        if folder[index:index + 2] == ("build", "signoff"):
            rest = folder[index + 2:]
            if len(rest) < 2:
                break
            config, step = rest[0], rest[1]
            if step == "spec":
                if len(rest) < 3:
                    break
                step = rest[2]
            return config, step, seconds
    raise CostError(f"run folder {fields[0]!r} is not below build/signoff/CONFIG/")


def costs(lines):
    """{(configuration, bench): [runs, seconds]} over every non-empty line."""
    table = {}
    for line in lines:
        if not line.strip():
            continue
        config, bench, seconds = charge(line)
        entry = table.setdefault((config, bench), [0, 0.0])
        entry[0] += 1
        entry[1] += seconds
    if not table:
        raise CostError("the log holds no run")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", help="log written by tools/cpu/ngspice")
    args = parser.parse_args(argv)
    try:
        with open(args.log) as handle:
            table = costs(handle)
    except (OSError, CostError) as error:
        print(f"bench_cost: {error}", file=sys.stderr)
        return 1
    total = 0.0
    print(f"{'configuration':<18} {'bench':<14} {'runs':>5} {'CPU-minutes':>12}")
    for (config, bench), (runs, seconds) in sorted(table.items()):
        total += seconds
        print(f"{config:<18} {bench:<14} {runs:>5} {seconds / 60:>12.1f}")
    print(f"{'all':<18} {'':<14} {sum(runs for runs, _ in table.values()):>5} {total / 60:>12.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
