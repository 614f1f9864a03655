#!/usr/bin/env python3
# ==============================================================================
# flow.py   minocta_ctrl through the stock OpenROAD flow
# ==============================================================================
"""Runs the kit's stock OpenROAD flow on minocta_ctrl and prints its figures.

The flow times the slow and the fast Liberty corner in one session.  The
figures are the final detailed-route violations and the worst setup and hold
slack over both corners, in ns, read from the flow's own reports.
"""

import json
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW_MAKEFILE = ROOT / "flow" / "Makefile"
DESIGN = "asap7/minocta_ctrl/base"
CORNERS = ("slow", "fast")

# A slack beyond this is OpenSTA's infinity, so the corner has no timed path
LARGEST_SLACK_NS = 1000.0

CORNER_HEADER = re.compile(r"^corner\s+setup_ns\s+hold_ns$")
CORNER_LINE = re.compile(r"^(\w+)\s+(\S+)\s+(\S+)$")


class FlowError(Exception):
    pass


def folder():
    """$SIGNOFF_DIR under signoff, build/flow outside."""
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    path.mkdir(parents=True, exist_ok=True)
    return path


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

def parse_corners(text, corners=CORNERS):
    """{corner: (setup_ns, hold_ns)} from the corner report; every corner once."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or not CORNER_HEADER.match(lines[0]):
        raise FlowError("corner report has no header line")
    found = {}
    for line in lines[1:]:
        match = CORNER_LINE.match(line)
        if not match:
            raise FlowError(f"garbled corner line: {line}")
        name = match.group(1)
        if name in found:
            raise FlowError(f"corner {name} reported twice")
        try:
            setup, hold = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise FlowError(f"garbled slack in: {line}") from None
        for slack in (setup, hold):
            if not math.isfinite(slack) or abs(slack) > LARGEST_SLACK_NS:
                raise FlowError(f"corner {name} has no timed path ({line})")
        found[name] = (setup, hold)
    missing = [name for name in corners if name not in found]
    if missing:
        raise FlowError(f"corner report lacks {', '.join(missing)}")
    return {name: found[name] for name in corners}


def worst_slacks(corners):
    """Worst setup and worst hold slack over the corners."""
    if not corners:
        raise FlowError("no corners to judge")
    setup = min(slacks[0] for slacks in corners.values())
    hold = min(slacks[1] for slacks in corners.values())
    return setup, hold


def load_metrics(text, stage):
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"garbled {stage} metrics: {error}") from None


def read_metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"metric {key} is not a number: {value!r}")
    return value


def parse_route(text):
    """Detailed-route violations after the last iteration."""
    metrics = load_metrics(text, "route")
    violations = read_metric(metrics, "detailedroute__route__drc_errors")
    if violations < 0 or violations != int(violations):
        raise FlowError(f"violation count {violations} is not a count")
    return int(violations)


def parse_finish(text):
    """Standard cells, their area and the core's utilisation."""
    metrics = load_metrics(text, "final")
    cells = read_metric(metrics, "finish__design__instance__count__stdcell")
    area = read_metric(metrics, "finish__design__instance__area__stdcell")
    core = read_metric(metrics, "finish__design__core__area")
    if core <= 0:
        raise FlowError(f"core area {core} is not positive")
    return int(cells), area, 100 * area / core


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def read_report(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def run_flow(work, log):
    # A stale result must never be judged, so every run starts empty
    if work.exists():
        shutil.rmtree(work)
    with open(log, "w") as stream:
        result = subprocess.run(["make", "-f", str(FLOW_MAKEFILE), f"WORK={work}"],
                                cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {result.returncode}, see {log}")


def main():
    run = folder()
    work = run / "orfs"
    run_flow(work, run / "flow.log")

    if not (work / "results" / DESIGN / "6_final.gds").is_file():
        raise FlowError("the flow wrote no final GDS")
    violations = parse_route(read_report(work / "logs" / DESIGN / "5_2_route.json"))
    corners = parse_corners(read_report(work / "reports" / DESIGN / "6_corners.rpt"))
    setup, hold = worst_slacks(corners)
    cells, area, utilisation = parse_finish(read_report(work / "logs" / DESIGN / "6_report.json"))

    for name, (corner_setup, corner_hold) in corners.items():
        print(f"* {name}: setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns", file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (usage.ru_utime + usage.ru_stime) / 60
    print(f"cpu_minutes = {minutes:.2f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"utilisation_pct = {utilisation:.1f}")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
