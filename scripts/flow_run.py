#!/usr/bin/env python3
"""Decimator through the stock OpenROAD flow, with slack, routing and size from its reports."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import emit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
STAGE = Path("sky130hd") / "decimator" / "base"
TIME_LIMIT = 1800
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    """A step failed or a report is missing or unreadable."""


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such report")
    return path.read_text()


def corner_slacks(text, corner):
    """Worst setup and hold slack over the path groups of one corner's report, in ns."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != f"corner {corner}":
        raise FlowError(f"the report of corner {corner} does not start with 'corner {corner}'")
    sections = {}
    current = None
    for line in lines[1:]:
        if line in ("path_delay max", "path_delay min"):
            current = sections.setdefault(line.split()[1], [])
        elif line.split() == ["Group", "Slack"] or set(line) == {"-"}:
            continue
        elif current is not None and (match := re.fullmatch(rf"(\S+)\s+({NUMBER})", line)):
            current.append(float(match[2]))
        else:
            raise FlowError(f"corner {corner}: unexpected line {line!r}")
    for kind in ("max", "min"):
        if not sections.get(kind):
            raise FlowError(f"corner {corner}: no path_delay {kind} slack")
    return min(sections["max"]), min(sections["min"])


def route_violations(report, log):
    """Violations in the detailed router's report, which must match the count of its last iteration."""
    lines = [line.strip() for line in report.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError("the detailed routing report is cut short")
    for index in range(0, len(lines), 3):
        kind, sources, box = lines[index:index + 3]
        if not (kind.startswith("violation type:") and sources.startswith("srcs:") and box.startswith("bbox =")):
            raise FlowError(f"unreadable violation in the detailed routing report: {kind!r}")
    counted = len(lines) // 3
    iterations = re.findall(r"Number of violations = (\d+)", log)
    if not iterations:
        raise FlowError("the detailed routing log gives no count of violations")
    if int(iterations[-1]) != counted:
        raise FlowError(f"the routing report lists {counted} violations, its log {iterations[-1]}")
    return counted


def size(metrics):
    """Standard cells (tap cells included, fillers not) and their area from the final metrics."""
    try:
        data = json.loads(metrics)
        cells = data["finish__design__instance__count__stdcell"]
        area = data["finish__design__instance__area__stdcell"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"the final metrics hold no cell count and area ({error})") from error
    if not isinstance(cells, int) or cells <= 0 or not isinstance(area, (int, float)) or area <= 0:
        raise FlowError(f"the final metrics give {cells} cells of {area} um2")
    return cells, float(area)


def figures(work):
    """Figures from the reports of a finished flow under its work folder."""
    reports = Path(work) / "reports" / STAGE
    logs = Path(work) / "logs" / STAGE
    slacks = {corner: corner_slacks(read_report(reports / f"6_finish_{corner}.rpt"), corner) for corner in CORNERS}
    for corner, (setup, hold) in slacks.items():
        print(f"corner {corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns", flush=True)
    cells, area = size(read_report(logs / "6_report.json"))
    return {
        "setup_slack_ns": min(setup for setup, _ in slacks.values()),
        "hold_slack_ns": min(hold for _, hold in slacks.values()),
        "route_violations": route_violations(read_report(reports / "5_route_drc.rpt"),
                                             read_report(logs / "5_2_route.log")),
        "cells": cells,
        "area_um2": area,
    }


def run_flow(work, cores):
    """Run the flow from scratch, so that no report of an earlier run is read."""
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    log = work / "flow.log"
    print(f"running the stock flow in {work} on {cores} cores, log in {log}", flush=True)
    with open(log, "w") as stream:
        done = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work), str(cores)], stdout=stream,
                              stderr=subprocess.STDOUT, timeout=TIME_LIMIT)
    if done.returncode != 0:
        tail = log.read_text().splitlines()[-5:]
        raise FlowError(f"the flow failed ({done.returncode}): " + " | ".join(tail))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow")))
    parser.add_argument("--cores", type=int, default=int(os.environ.get("FLOW_CORES", min(2, os.cpu_count() or 1))))
    parser.add_argument("--reports-only", action="store_true", help="read the reports of a finished run")
    args = parser.parse_args(argv)
    work = Path(args.dir) / "orfs"
    try:
        if not args.reports_only:
            run_flow(work, args.cores)
        results = figures(work)
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"no figure: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
