# =============================================================================
# flow.py -- control logic through the OpenROAD flow
# =============================================================================

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "rmsdet_ctrl"
FLOW_TIMEOUT = 900
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def fail(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def run(command, env, log):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, env=env, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=FLOW_TIMEOUT)
        except subprocess.TimeoutExpired:
            fail(f"{command[0]} timed out, see {log}")
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def figure(text, name):
    values = re.findall(rf"^{name} = (\S+)$", text, re.M)
    if len(values) != 1:
        fail(f"{name} printed {len(values)} times")
    try:
        return float(values[0])
    except ValueError:
        fail(f"{name} is not a number: {values[0]}")


def main():
    root = Path.cwd()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold the OpenROAD flow")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")

    work = root / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # Stock flow, one core
    env = dict(os.environ, RMSDET_ROOT=str(root), WORK_HOME=str(work),
               DESIGN_CONFIG=str(root / "flow" / "config.mk"), NUM_CORES="1")
    run(["make", "-C", flow_home, "--no-print-directory", "finish"], env, work / "flow.log")

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    routed = results / "6_final.odb"
    if not routed.is_file():
        fail(f"{routed} is missing")

    # Routing violations
    metrics = logs / "5_2_route.json"
    try:
        violations = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        fail(f"no routing violation count in {metrics}: {error}")

    # Slack at each corner
    platform = Path(flow_home) / "platforms" / PLATFORM
    slack = {}
    for corner, library in CORNER_LIBS.items():
        corner_env = dict(os.environ,
                          TECH_LEF=str(platform / "lef" / "sg13g2_tech.lef"),
                          SC_LEF=str(platform / "lef" / "sg13g2_stdcell.lef"),
                          CORNER_LIB=str(platform / "lib" / library),
                          RCX_RULES=str(platform / "rcx_patterns.rules"),
                          ROUTED_ODB=str(routed),
                          SPEF_FILE=str(work / f"{DESIGN}_{corner}.spef"),
                          SDC_FILE=str(root / "flow" / "rmsdet_ctrl.sdc"))
        text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                    str(root / "flow" / "timing.tcl")], corner_env, work / f"timing_{corner}.log")
        if figure(text, "untimed_outputs") != 0:
            fail(f"timing reports no path to some outputs at the {corner} corner")
        setup = figure(text, "setup_slack_ns")
        hold = figure(text, "hold_slack_ns")
        if abs(setup) > 1e6 or abs(hold) > 1e6:
            fail(f"timing reports no constrained path at the {corner} corner")
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
        slack[corner] = min(setup, hold)

    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"violations = {int(violations)}", flush=True)


if __name__ == "__main__":
    main()
