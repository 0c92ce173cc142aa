#!/usr/bin/env python3
# ==============================================================================
# kit_rules.py -- latch-up and wide-metal spacing on a GDS
# ==============================================================================
"""Exit status 1 is a violation, 2 a GDS that is missing or cannot be read."""

import argparse
import math
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Kit layers and rules
# ------------------------------------------------------------------------------
ACTIV     = (1, 0)
CONT      = (6, 0)
NSD_BLOCK = (7, 21)
PSD       = (14, 0)
NWELL     = (31, 0)
METALS    = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
             "Metal5": (67, 0), "TopMetal2": (134, 0)}

LU_B_UM = 20.0

# name, metal, width over, parallel run over, least space (um)
WIDE_RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22),
              ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for level in range(2, 6):
    WIDE_RULES += [(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24),
                   (f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.60)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

DISK_SIDES = 64
TOLERANCE_UM = 0.005


class GdsError(Exception):
    """A GDS that cannot be judged."""


def read(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise GdsError(f"cannot read {path}: {error}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise GdsError(f"{path} has {len(tops)} top cells, not one")

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(tops[0].begin_shapes_rec(index)).merged()

    return layout.dbu, region


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def reach(ties, distance):
    """All points within distance of a tie, short of the circle by under 0.2%."""
    corners = [db.Point(round(distance * math.cos(2 * math.pi * step / DISK_SIDES)),
                        round(distance * math.sin(2 * math.pi * step / DISK_SIDES))) for step in range(DISK_SIDES)]
    disk = db.Polygon(corners)
    # Convex pieces, because a Minkowski sum of a ring would fill its hole
    return ties.decompose_convex_to_region().minkowski_sum(disk).merged()


def latch_up(dbu, region):
    """(worst distance from N+ to a tie in um, N+ areas beyond LU.b)."""
    nwell = region(NWELL)
    n_plus = (region(ACTIV) - region(PSD) - region(NSD_BLOCK) - nwell).merged()
    # A tie is P+ diffusion outside the well that holds a contact
    ties = ((region(ACTIV) & region(PSD)) - nwell).merged().interacting(region(CONT))

    if n_plus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        return math.inf, n_plus.count()

    limit = round(LU_B_UM / dbu)
    beyond = (n_plus - reach(ties, limit)).merged()
    violations = n_plus.interacting(beyond).count()

    low, high = 0, n_plus.bbox() + ties.bbox()
    high = round(math.hypot(high.width(), high.height())) + 1
    while high - low > TOLERANCE_UM / dbu:
        middle = (low + high) // 2
        if (n_plus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu, violations


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

def wide_spacing(dbu, region, metal, width, run, space):
    """(violations, smallest space among them in um) for one rule."""
    lines = region(METALS[metal])
    half = round(width / 2 / dbu)
    wide = lines.sized(-half).sized(half)
    # As in the kit's deck: a run just over the limit, lines strictly wider.
    # Unshielded, because each wide line lies in both layers and would hide the
    # pair; no third line fits between two lines closer than the rule.
    pairs = lines.separation_check(wide, round(space / dbu), False, db.Region.Euclidian, None,
                                   round(run / dbu) + 1, None, False)
    # Both lines of a close pair report it, so count the merged markers
    spaces = [pair.distance() * dbu for pair in pairs.each()]
    return pairs.polygons().merged().count(), min(spaces, default=None)


def figure(name, value):
    print(f"{name} = {value:.3f}" if isinstance(value, float) and math.isfinite(value) else f"{name} = {value}")


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and wide-line spacing on a GDS.")
    parser.add_argument("gds")
    gds = parser.parse_args().gds
    try:
        dbu, region = read(gds)
    except GdsError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2

    distance, untied = latch_up(dbu, region)
    figure("lub_max_distance_um", distance)
    figure("lub_violations", untied)

    total = 0
    for name, metal, width, run, space in WIDE_RULES:
        count, worst = wide_spacing(dbu, region, metal, width, run, space)
        key = name.lower().replace(".", "_")
        figure(f"{key}_violations", count)
        if count:
            figure(f"{key}_worst_space_um", worst)
        total += count
    figure("wide_spacing_violations", total)

    return 1 if untied or total else 0


if __name__ == "__main__":
    sys.exit(main())
