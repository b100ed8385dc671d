# ============================================================================
# bench_flow.py : sequencer through the stock OpenROAD flow
# ============================================================================

import json
import math
import os
import re
import shutil
import signal
import subprocess
from pathlib import Path

from meas.report import MeasureError, emit, run, run_dir

CONFIG = Path("flow/config.mk")
CORNERS = ["slow", "fast"]
STAGES = "ihp-sg13g2/sequencer/base"
ROUTE_METRIC = "detailedroute__route__drc_errors"
SLACK_LINE = re.compile(r"^(\w+)\s+(setup|hold)\s+(\S+)$")
# OpenSTA's slack where no path is timed
UNTIMED = 1e29


def flow(folder, work):
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise MeasureError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    if shutil.which("make") is None:
        raise MeasureError("make is not installed")

    # A work folder left by an earlier run would let make skip stages.
    if work.exists():
        shutil.rmtree(work)
    command = ["make", "-f", f"{home}/Makefile", f"DESIGN_CONFIG={CONFIG.resolve()}",
               f"WORK_HOME={work}", "NUM_CORES=2"]
    # Yosys writes a history file under HOME and Qt a runtime folder in /tmp,
    # so both are given folders inside the run folder.
    environment = dict(os.environ, HOME=str(folder / "home"),
                       XDG_RUNTIME_DIR=str(folder / "runtime"))
    for name in ("home", "runtime"):
        (folder / name).mkdir(mode=0o700, exist_ok=True)

    log = folder / "flow.log"
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=out,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=10 * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise MeasureError(f"the flow ran past 10 minutes; see {log}") from None
    if code != 0:
        raise MeasureError(f"the flow exited with {code}; see {log}")


def route_violations(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path} is not readable metrics: {error}") from None
    value = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise MeasureError(f"{path} holds no count {ROUTE_METRIC}")
    return value


def corner_slacks(path):
    """{(corner, 'setup' or 'hold'): slack in ns} from the flow's per-corner report."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path} is not readable: {error}") from None
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"{path} has a line that is not 'corner check slack': {line!r}")
        corner, check, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"{path} gives {corner} {check} slack as {word!r}")
        if abs(value) >= UNTIMED:
            raise MeasureError(f"{path} gives {corner} {check} slack {word}: no path was timed")
        if (corner, check) in found:
            raise MeasureError(f"{path} gives {corner} {check} slack twice")
        found[corner, check] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in found]
    if missing:
        raise MeasureError(f"{path} has no slack for {', '.join(missing)}")
    return found


def worst(slacks, check):
    return min(slacks[corner, check] for corner in CORNERS)


def main():
    folder = run_dir()
    work = folder / "orfs"
    flow(folder, work)

    violations = route_violations(work / "logs" / STAGES / "5_2_route.json")
    slacks = corner_slacks(work / "reports" / STAGES / "6_corner_slack.rpt")
    for corner in CORNERS:
        print(f"{corner} corner: setup slack {slacks[corner, 'setup']:.4f} ns, "
              f"hold slack {slacks[corner, 'hold']:.4f} ns", flush=True)
    emit("route_violations", violations)
    emit("setup_slack_ns", worst(slacks, "setup"))
    emit("hold_slack_ns", worst(slacks, "hold"))


if __name__ == "__main__":
    run(main, "bench_flow")
