# =============================================================================
# test_compare_values.py -- row values of two sign-off runs against their margins
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from compare_values import CompareError, compare, limits, margin, values  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(path, rows):
    path.write_text(HEADER + "".join(f"{row},{where},{value},dB,schematic\n" for row, where, value in rows))
    return path


def test_margin_is_the_worst_value_against_the_nearer_limit():
    assert margin([-0.96, 0.4], -1.0, 1.0) == pytest.approx(0.04)
    assert margin([0.4, -0.96], -1.0, 1.0) == pytest.approx(0.04)
    assert margin([2.5, 3.1], None, 5.0) == pytest.approx(1.9)
    assert margin([0.3], None, None) is None


def test_largest_change_keeps_its_sign_and_point(tmp_path):
    before = values(write(tmp_path / "a.csv", [("error", "tt", 0.5), ("error", "slow", -0.96)]))
    after = values(write(tmp_path / "b.csv", [("error", "tt", 0.49), ("error", "slow", -0.955)]))
    [(row, change, where, room, within)] = compare(before, after, {"error": (-1.0, 1.0)})
    assert (row, where) == ("error", "tt")
    assert change == pytest.approx(-0.01)
    assert room == pytest.approx(0.04)
    assert within is False


def test_a_change_under_a_tenth_of_the_margin_passes(tmp_path):
    before = values(write(tmp_path / "a.csv", [("wake", "tt", 3.13)]))
    after = values(write(tmp_path / "b.csv", [("wake", "tt", 3.14)]))
    [(_, change, _, room, within)] = compare(before, after, {"wake": (None, 5.0)})
    assert change == pytest.approx(0.01)
    assert room == pytest.approx(1.87)
    assert within is True


def test_a_point_in_one_run_only_fails(tmp_path):
    before = values(write(tmp_path / "a.csv", [("wake", "tt", 3.13), ("wake", "fast", 2.4)]))
    after = values(write(tmp_path / "b.csv", [("wake", "tt", 3.13)]))
    with pytest.raises(CompareError):
        compare(before, after, {})


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(CompareError):
        values(tmp_path / "none.csv")
    (tmp_path / "bad.csv").write_text(HEADER + "wake,tt,fast,us,schematic\n")
    with pytest.raises(CompareError):
        values(tmp_path / "bad.csv")
    (tmp_path / "empty.csv").write_text(HEADER)
    with pytest.raises(CompareError):
        values(tmp_path / "empty.csv")


def test_limits_follow_the_include(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "locked.toml").write_text('[[spec]]\nname = "wake"\nfigure = "settle.time_us"\nmax = 5.0\n')
    (tmp_path / "config.toml").write_text('include = "locked.toml"\n[[spec]]\nname = "noise"\nfigure = "n.x"\nmax = 1.0\n')
    assert limits("config.toml") == {"wake": (None, 5.0), "noise": (None, 1.0)}
