# =============================================================================
# logic.py -- control logic testbench and reset test in Icarus
# =============================================================================

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from benches.common import figure

CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
VIEWS = {
    "rtl": ["rtl/rmsdet_ctrl.sv"],
    "gates": ["build/ctrl/rmsdet_ctrl.v",
              str(CELL_MODELS / "sg13g2_stdcell.v"), str(CELL_MODELS / "sg13g2_udp.v")],
}

# Figure each testbench prints, and the run length it must report
TESTBENCHES = {
    "benches/logic/rmsdet_ctrl_tb.sv":       ("failures", "vectors", 2 * 16 * 512),
    "benches/logic/rmsdet_ctrl_reset_tb.sv": ("unknown_outputs", "cases", 3 + 3 * 16),
}
RUN_TIMEOUT = 300


def fail(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def printed(text, name):
    values = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(values) != 1:
        fail(f"'{name} = N' printed {len(values)} times")
    return int(values[0])


def simulate(testbench, view, sources, work):
    binary = work / (Path(testbench).stem + ".vvp")
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(binary), testbench, *sources],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        fail(f"iverilog could not compile {testbench} with {sources[0]}:\n{compile_run.stderr}")

    try:
        run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                             timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        fail(f"{testbench} did not finish")
    # The testbench's own lines stay in its log, so that signoff reads the totals alone.
    (work / f"{Path(testbench).stem}_{view}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"vvp exited with {run.returncode} on {testbench}:\n{run.stderr}")
    return run.stdout


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")
    for sources in VIEWS.values():
        for source in sources:
            if not Path(source).is_file():
                fail(f"{source} is missing")

    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    work.mkdir(parents=True, exist_ok=True)

    totals = {}
    for view, sources in VIEWS.items():
        for testbench, (name, length_name, length) in TESTBENCHES.items():
            text = simulate(testbench, view, sources, work)
            if printed(text, length_name) != length:
                fail(f"{testbench} ran {printed(text, length_name)} {length_name}, not {length}")
            count = printed(text, name)
            figure(f"{name}_{view}", count)
            totals[name] = totals.get(name, 0) + count

    for name, count in totals.items():
        figure(name, count)


if __name__ == "__main__":
    main()
