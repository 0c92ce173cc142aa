# =============================================================================
# test_bench_cost.py -- CPU-minutes of each bench from the ngspice CPU log
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import bench_cost  # noqa: E402
from bench_cost import CostError, charge, costs  # noqa: E402

ROOT = "/ci/rmsdet/build/signoff"


def test_charge_names_configuration_bench_and_seconds():
    assert charge(f"{ROOT}/rmsdet/spec/settle/slow_temp=85/004_wake_nominal_40mv 12.5 0.5") == \
        ("rmsdet", "settle", 13.0)


def test_charge_of_a_folder_outside_spec_goes_to_that_step():
    assert charge(f"{ROOT}/rmsdet_core/cells/rmsdet_core 1.0 0.25") == ("rmsdet_core", "cells", 1.25)


def test_costs_add_up_runs_and_seconds_of_each_bench():
    lines = [
        f"{ROOT}/rmsdet/spec/error/tt/001_dc_session 30 0",
        f"{ROOT}/rmsdet/spec/error/slow/002_tone_40mv 90 0",
        f"{ROOT}/rmsdet_crossings/spec/error/ss_bcs/002_tone_40mv 6 0",
        "",
    ]
    table = costs(lines)
    assert table[("rmsdet", "error")] == [2, 120.0]
    assert table[("rmsdet_crossings", "error")] == [1, 6.0]


@pytest.mark.parametrize("line", [
    f"{ROOT}/rmsdet/spec/error/tt 1.0",
    f"{ROOT}/rmsdet/spec/error/tt 1.0 x",
    f"{ROOT}/rmsdet/spec/error/tt 1.0 -5",
    "/elsewhere/run 1.0 0.0",
    f"{ROOT}/rmsdet 1.0 0.0",
])
def test_garbled_or_foreign_lines_fail(line):
    with pytest.raises(CostError):
        charge(line)


def test_an_empty_log_fails(tmp_path):
    log = tmp_path / "cpu.log"
    log.write_text("\n")
    assert bench_cost.main([str(log)]) == 1


def test_a_missing_log_fails(tmp_path):
    assert bench_cost.main([str(tmp_path / "none.log")]) == 1
