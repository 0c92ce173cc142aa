# ==============================================================================
# test_kit_rules.py -- LU.b and wide-line spacing on small layouts
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "kit_rules.py"

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(path, shapes):
    """A one-cell GDS from [(layer, (left, bottom, right, top) in um)]."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures


def tie(left, bottom):
    """A 1 um P+ tie with one contact."""
    return [(ACTIV, (left, bottom, left + 1, bottom + 1)),
            (PSD, (left - 0.2, bottom - 0.2, left + 1.2, bottom + 1.2)),
            (CONT, (left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58))]


def n_plus(left, bottom, width=2.0, height=1.0):
    return [(ACTIV, (left, bottom, left + width, bottom + height))]


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def test_near_area_meets_lub(tmp_path):
    code, figures = run(write(tmp_path / "a.gds", tie(0, 0) + n_plus(10, 0)))
    assert code == 0
    assert figures["lub_violations"] == 0
    # Farthest corner (12, 1) from the tie's corner (1, 1)
    assert figures["lub_max_distance_um"] == pytest.approx(11.0, abs=0.03)


def test_far_area_breaks_lub(tmp_path):
    code, figures = run(write(tmp_path / "a.gds", tie(0, 0) + n_plus(22, 0)))
    assert code == 1
    assert figures["lub_violations"] == 1
    assert figures["lub_max_distance_um"] == pytest.approx(23.0, abs=0.03)


def test_part_of_an_area_beyond_reach_breaks_lub(tmp_path):
    code, figures = run(write(tmp_path / "a.gds", tie(0, 0) + n_plus(5, 0, width=20)))
    assert code == 1
    assert figures["lub_violations"] == 1


@pytest.mark.parametrize("far_first", [False, True])
def test_worst_of_two_areas_is_reported(tmp_path, far_first):
    near, far = n_plus(6, 0), n_plus(0, 15)
    shapes = tie(0, 0) + (far + near if far_first else near + far)
    code, figures = run(write(tmp_path / "a.gds", shapes))
    assert code == 0
    # Far area's corner (2, 16) against the tie's corner (1, 1)
    assert figures["lub_max_distance_um"] == pytest.approx(math.hypot(1, 15), abs=0.03)


@pytest.mark.parametrize("far_first", [False, True])
def test_only_the_far_area_is_counted(tmp_path, far_first):
    near, far = n_plus(6, 0), n_plus(30, 0)
    shapes = tie(0, 0) + (far + near if far_first else near + far)
    code, figures = run(write(tmp_path / "a.gds", shapes))
    assert code == 1
    assert figures["lub_violations"] == 1
    assert figures["lub_max_distance_um"] == pytest.approx(31.0, abs=0.03)


def test_nearest_of_two_ties_counts(tmp_path):
    code, figures = run(write(tmp_path / "a.gds", tie(0, 0) + tie(40, 0) + n_plus(30, 0)))
    assert code == 0
    assert figures["lub_max_distance_um"] == pytest.approx(10.0, abs=0.03)


def test_diffusion_in_a_well_is_no_n_plus_area(tmp_path):
    shapes = tie(0, 0) + n_plus(40, 0) + [(NWELL, (39, -1, 43, 2))]
    code, figures = run(write(tmp_path / "a.gds", shapes))
    assert code == 0
    assert figures["lub_max_distance_um"] == 0


@pytest.mark.parametrize("spoil", ["no contact", "in a well"])
def test_false_tie_does_not_count(tmp_path, spoil):
    false_tie = tie(28, 0)
    if spoil == "no contact":
        false_tie = [shape for shape in false_tie if shape[0] != CONT]
    else:
        false_tie.append((NWELL, (27, -1, 30, 2)))
    code, figures = run(write(tmp_path / "a.gds", tie(0, 0) + false_tie + n_plus(30, 0)))
    assert code == 1
    assert figures["lub_violations"] == 1


def test_n_plus_without_any_tie_fails(tmp_path):
    code, figures = run(write(tmp_path / "a.gds", n_plus(0, 0)))
    assert code == 1
    assert figures["lub_max_distance_um"] == math.inf


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

def lines(layer, width, run_length, space, left=0.0, bottom=0.0):
    """Two parallel lines of the given width, facing over a run."""
    return [(layer, (left, bottom, left + run_length, bottom + width)),
            (layer, (left, bottom + width + space, left + run_length, bottom + 2 * width + space))]


@pytest.mark.parametrize("layer, width, run_length, space, rule", [
    (METAL1, 0.4, 2.0, 0.20, "m1_e"),
    (METAL1, 12.0, 12.0, 0.50, "m1_f"),
    (METAL2, 0.4, 2.0, 0.23, "m2_e"),
    (METAL3, 11.0, 11.0, 0.55, "m3_f"),
    (TOPMETAL2, 6.0, 60.0, 4.0, "tm2_br"),
])
def test_close_wide_lines_break_the_rule(tmp_path, layer, width, run_length, space, rule):
    code, figures = run(write(tmp_path / "a.gds", lines(layer, width, run_length, space)))
    assert code == 1
    assert figures[f"{rule}_violations"] == 1
    assert figures[f"{rule}_worst_space_um"] == pytest.approx(space)
    assert figures["wide_spacing_violations"] == 1


@pytest.mark.parametrize("layer, width, run_length, space", [
    (METAL1, 0.4, 2.0, 0.22),      # at the space
    (METAL1, 0.3, 2.0, 0.20),      # not wider than 0.3 um
    (METAL1, 0.4, 1.0, 0.20),      # run not above 1 um
    (METAL1, 12.0, 12.0, 0.60),
    (METAL2, 0.39, 2.0, 0.22),
    (METAL3, 11.0, 10.0, 0.55),
    (TOPMETAL2, 6.0, 50.0, 4.0),
    (TOPMETAL2, 5.0, 60.0, 4.0),
])
def test_lines_that_keep_the_rule_pass(tmp_path, layer, width, run_length, space):
    code, figures = run(write(tmp_path / "a.gds", lines(layer, width, run_length, space)))
    assert code == 0
    assert figures["wide_spacing_violations"] == 0


@pytest.mark.parametrize("tighter_first", [False, True])
def test_worst_of_two_spaces_is_reported(tmp_path, tighter_first):
    tighter, looser = lines(METAL2, 0.5, 3.0, 0.20), lines(METAL2, 0.5, 3.0, 0.23, left=10.0)
    code, figures = run(write(tmp_path / "a.gds", tighter + looser if tighter_first else looser + tighter))
    assert code == 1
    assert figures["m2_e_violations"] == 2
    assert figures["m2_e_worst_space_um"] == pytest.approx(0.20)


# ------------------------------------------------------------------------------
# Unreadable input
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    assert run(tmp_path / "none.gds")[0] == 2


@pytest.mark.parametrize("content", [b"", b"not a layout\n" * 20])
def test_garbled_gds_fails(tmp_path, content):
    path = tmp_path / "a.gds"
    path.write_bytes(content)
    assert run(path)[0] == 2


def test_truncated_gds_fails(tmp_path):
    whole = write(tmp_path / "a.gds", tie(0, 0) + n_plus(5, 0)).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert run(path)[0] == 2

