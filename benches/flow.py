#!/usr/bin/env python3
"""SAR logic through the kit's stock OpenROAD flow: route violations and corner slack."""

import json
import math
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "sar_logic"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# Folders that the flow fills under its work folder; each run empties them first.
STAGE_FOLDERS = ("logs", "objects", "reports", "results")
# The corners' report rounds to 0.1 ps; the flow's metrics keep more digits.
AGREE_NS = 0.001
# OpenSTA gives 1e30 where no path is timed.
NO_PATH_NS = 1e20


class FlowError(Exception):
    """The flow failed, or a report is missing or unreadable."""


def stage_folder(work, kind):
    return Path(work) / kind / PLATFORM / DESIGN / VARIANT


def read_metrics(path):
    """A stage's metrics, or FlowError if the file is missing or is no JSON."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{path} is not readable JSON: {error}") from error


def read_route_violations(path):
    """DRC violations left after detailed routing, from the route stage's metrics."""
    metrics = read_metrics(path)
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{path}: {key} is {value!r}, not a count")
    return value


def read_corner_slack(path):
    """Worst setup and hold slack in ns for each corner, from lines 'CORNER CHECK SLACK'."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    slack = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise FlowError(f"{path}:{number}: unexpected line {line!r}")
        try:
            value = float(fields[2])
        except ValueError as error:
            raise FlowError(f"{path}:{number}: {fields[2]!r} is not a number") from error
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise FlowError(f"{path}:{number}: {fields[2]} is not a timed slack")
        if (fields[0], fields[1]) in slack:
            raise FlowError(f"{path}:{number}: {fields[0]} {fields[1]} given twice")
        slack[fields[0], fields[1]] = value
    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS if (c, k) not in slack]
    if missing:
        raise FlowError(f"{path} lacks {', '.join(missing)}")
    return slack


def read_final_slack(path):
    """The flow's own worst setup and hold slack over both corners, from the final metrics."""
    metrics = read_metrics(path)
    worst = {}
    for check in CHECKS:
        key = f"finish__timing__{check}__ws"
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                or abs(value) >= NO_PATH_NS):
            raise FlowError(f"{path}: {key} is {value!r}, not a slack")
        worst[check] = float(value)
    return worst


def figures(work):
    """The bench's figures from a finished flow's work folder."""
    slack = read_corner_slack(stage_folder(work, "reports") / "6_corner_slack.rpt")

    # The corners' report must agree with the flow's own worst slack over both corners
    final = read_final_slack(stage_folder(work, "logs") / "6_report.json")
    for check in CHECKS:
        worst = min(slack[corner, check] for corner in CORNERS)
        if abs(worst - final[check]) > AGREE_NS:
            raise FlowError(f"worst {check} slack {worst} ns over the corners differs from the flow's "
                            f"{final[check]} ns")
    return {
        "route_violations": read_route_violations(stage_folder(work, "logs") / "5_2_route.json"),
        "slack_slow_ns": min(slack["slow", check] for check in CHECKS),
        "slack_fast_ns": min(slack["fast", check] for check in CHECKS),
    }


def cores():
    """Cores that this process may run on."""
    if hasattr(os, "sched_getaffinity"):
        found = len(os.sched_getaffinity(0))
    else:
        found = os.cpu_count()
    if not found:
        raise FlowError("the number of cores is unknown")
    return found


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the stock flow's folder")
    if shutil.which("make") is None:
        raise FlowError("make is not on PATH")
    work = Path(work).resolve()
    for kind in STAGE_FOLDERS:
        shutil.rmtree(work / kind, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # Stop at the final report; the merged GDS is not needed for the figures
    target = stage_folder(work, "logs") / "6_report.log"
    count = cores()
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={count}", str(target)]
    log = work / "flow.log"
    print(f"running the stock flow on {count} cores in {work}; its output goes to {log}", flush=True)
    # Idle OpenMP threads sleep: spinning, on a loaded machine, made one global placement of
    # 260 cells take 37 s on 8 threads against 0.6 s.
    env = dict(os.environ, OMP_WAIT_POLICY="passive")
    start = time.monotonic()
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, check=False).returncode
    wall = time.monotonic() - start
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"the flow took {wall:.0f} s wall and {used.ru_utime + used.ru_stime:.0f} s CPU", flush=True)
    if status != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise FlowError(f"the flow stopped with status {status}; the end of {log}:\n{tail}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    work = Path(folder) / "flow" if folder else ROOT / "build" / "flow"
    run_flow(work)
    for name, value in figures(work).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow bench failed: {error}")
