#!/usr/bin/env python3
"""Stock OpenROAD flow on losctl: routed slack at the slow and fast corners, and violations."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
WORK = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "losctl" / "base"
CORNERS = ("slow", "fast")

# OpenSTA gives about 1e30 as the worst slack where no path is timed
UNTIMED = 1e20

SLACK_LINE = re.compile(r"slack (\S+) (max|min) (\S+)")
DRC_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class FlowError(Exception):
    pass


def corner_slacks(text):
    """Worst of setup and hold at each corner, from the lines that timing.tcl prints."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("slack"):
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"unreadable slack line: {line!r}")
        corner, side, value = match.groups()
        if corner not in CORNERS:
            raise FlowError(f"unknown corner in {line!r}")
        if (corner, side) in found:
            raise FlowError(f"slack {corner} {side} is given twice")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"unreadable slack in {line!r}") from None
        if not math.isfinite(slack) or abs(slack) >= UNTIMED:
            raise FlowError(f"no timed path: {line!r}")
        found[corner, side] = slack

    missing = [f"{c} {s}" for c in CORNERS for s in ("max", "min") if (c, s) not in found]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    return {corner: min(found[corner, "max"], found[corner, "min"]) for corner in CORNERS}


def last_count(pattern, tag, text, what):
    counts = []
    for line in text.splitlines():
        if tag not in line:
            continue
        match = pattern.search(line)
        if not match:
            raise FlowError(f"unreadable {what} line: {line!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowError(f"the routing log gives no {what} count")
    return counts[-1]


def violations(route_log):
    """Detailed routing's last DRC count plus the antenna check's nets, from 5_2_route.log."""
    drc = last_count(DRC_LINE, "DRT-0199", route_log, "DRC")
    antenna = last_count(ANTENNA_LINE, "ANT-0002", route_log, "antenna")
    return drc + antenna


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def figures(timing_log, route_log):
    slacks = corner_slacks(read(timing_log))
    return slacks["slow"], slacks["fast"], violations(read(route_log))


def run_make(flow_home, rtl, targets, log):
    command = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"WORK_HOME={WORK}",
        f"LOSCTL_RTL={rtl}",
        *targets,
    ]
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT).returncode
    if status:
        raise FlowError(f"{' '.join(targets)} failed with status {status}, see {log}")


def main():
    rtl = Path(os.environ.get("LOSCTL_RTL", "rtl/losctl.sv"))
    rtl = rtl if rtl.is_absolute() else ROOT / rtl
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not rtl.is_file():
        raise FlowError(f"missing RTL {rtl}")
    if not (flow_home / "platforms" / "ihp-sg13g2").is_dir():
        raise FlowError(f"no ihp-sg13g2 platform under {flow_home}")

    # a fresh run every time, so no report of an earlier run is read
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    run_make(flow_home, rtl, ["finish"], WORK / "flow.log")
    run_make(flow_home, rtl, ["run", f"RUN_SCRIPT={FLOW_DIR / 'timing.tcl'}",
                              "RUN_LOG_NAME_STEM=7_timing"], WORK / "timing.log")

    slow, fast, count = figures(WORK / "logs" / STAGE / "7_timing.log",
                                WORK / "logs" / STAGE / "5_2_route.log")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")
    print(f"violations = {count}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
