"""pbx_ctrl through the stock OpenROAD flow on sky130hd, with its violations and worst slacks."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("flow/config.mk")
WORK = Path("build/flow")
RESULTS = Path("sky130hd/pbx_ctrl/base")
CORNERS = ("slow", "fast")
TIMEOUT_S = 1800

# OpenSTA reports an unconstrained corner as an infinite slack
UNTIMED = 1e20


class FlowError(Exception):
    pass


def last_count(text, pattern, what):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise FlowError(f"no {what} count in the routing log")
    return int(counts[-1])


def route_violations(log):
    """Detailed routing DRC violations left at the end of routing."""
    return last_count(log, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", "DRC")


def antenna_violations(log):
    """Nets that break the antenna rule in the check after routing."""
    return last_count(log, r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", "antenna")


def corner_slacks(report):
    """Reads "CORNER setup|hold SLACK" lines into {(corner, check): slack in ns}."""
    slacks = {}
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in ("setup", "hold"):
            raise FlowError(f"slack report line {number} is not 'corner check slack': {line!r}")
        try:
            slack = float(fields[2])
        except ValueError as error:
            raise FlowError(f"slack report line {number} has no number: {line!r}") from error
        if not math.isfinite(slack) or abs(slack) >= UNTIMED:
            raise FlowError(f"no path was timed for {fields[1]} at {fields[0]}")
        key = (fields[0], fields[1])
        if key in slacks:
            raise FlowError(f"{fields[1]} at {fields[0]} is reported twice")
        slacks[key] = slack

    missing = [f"{check} at {corner}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"slack report lacks {', '.join(missing)}")
    return slacks


def worst_slacks(slacks):
    setup = min(slacks[(corner, "setup")] for corner in CORNERS)
    hold = min(slacks[(corner, "hold")] for corner in CORNERS)
    return setup, hold


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")

    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES="2")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={(ROOT / CONFIG).resolve()}"]
    with open(work / "make.log", "w") as log:
        try:
            result = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"the flow ran past {TIMEOUT_S} s") from error
    if result.returncode != 0:
        raise FlowError(f"the flow failed (exit {result.returncode}), see {work / 'make.log'}")
    if not (work / "results" / RESULTS / "6_final.gds").is_file():
        raise FlowError("the flow wrote no final GDS")


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def measure(work):
    route_log = read_text(work / "logs" / RESULTS / "5_2_route.log")
    violations = route_violations(route_log) + antenna_violations(route_log)
    slacks = corner_slacks(read_text(work / "reports" / RESULTS / "6_corner_slack.rpt"))
    setup, hold = worst_slacks(slacks)
    return violations, setup, hold, slacks


def main():
    work = ROOT / WORK
    try:
        run_flow(work)
        violations, setup, hold, slacks = measure(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for (corner, check), slack in sorted(slacks.items()):
        print(f"{check} slack at {corner}: {slack:.4f} ns", file=sys.stderr)
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
