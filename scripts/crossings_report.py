#!/usr/bin/env python3
"""Crossing-corner report"""

import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results_table import ROOT, bound, netlist, rows as limits  # noqa: E402

CROSSINGS = ROOT / "crossings/crossings.toml"


def verdict(spec, value):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and value < low:
        return "missed"
    if high is not None and value > high:
        return "missed"
    return "met"


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "build/crossings"
    log = folder.parent / "crossings.log"
    values = folder / "spec/values.csv"
    if not values.exists():
        print(f"no figures: {values} is missing", file=sys.stderr)
        return 1
    rows = limits()
    corners = tomllib.loads(CROSSINGS.read_text())["corner"]

    # Collect the figures of every row at every crossing corner
    table = {}
    with values.open() as handle:
        for record in csv.DictReader(handle):
            table.setdefault(record["row"], []).append(record)

    # Collect the runs that gave no figure
    printout = log.read_text().splitlines() if log.exists() else []
    missing = [line.strip() for line in printout
               if "no figure" in line or "timed out" in line or "crash" in line.lower()]

    print("Writing doc/crossings.md", file=sys.stderr)
    out = ["# Crossing corners", "",
           "The four corners of the specification pair slow transistors with high resistors and capacitors "
           "and fast ones with low. The crossing corners below take each block's shortest benches to the "
           "pairings that those corners leave out. They are run by `make crossings`, outside CI, with the "
           "configuration `crossings/crossings.toml`. The netlist column says whether a figure "
           "comes from the schematic or from the extracted layout.", "",
           "| Corner | MOS | Supply | Temperature | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in corners:
        passives = f"{corner.get('res', 'typical')} R, {corner.get('cap', 'typical')} C"
        out.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | {passives} |")
    out += ["", "## Results", "",
            "Every row's figure is listed, with its verdict against the row's limit.", "",
            "| Row | Limit | Where | Value | Unit | Netlist | Verdict |", "|---|---|---|---|---|---|---|"]
    for name in sorted(table):
        spec = rows.get(name, {})
        for record in table[name]:
            value = float(record["value"])
            judged = verdict(spec, value) if spec else "no limit"
            out.append(f"| {name} | {bound(spec) if spec else ''} | {record['where']} | {value:.4g} | "
                       f"{record['unit']} | {netlist(spec, record['netlist'])} | {judged} |")
    # Every figure as the benches printed it, rows or not
    printed = []
    for line in printout:
        match = re.match(r"^(\w+) (\w+)( mismatch)?: (\S+=.*)$", line)
        if match:
            figures = match[4].replace(", ", " ").replace("|", "/")
            printed.append(f"| {match[1]} | {match[2]}{' (mismatch samples)' if match[3] else ''} | {figures} |")
    out += ["", "## Every printed figure", "",
            "The benches print more figures than the rows judge (for example the bootstrapped switch's widest "
            "device voltage). Every line that the sweep printed is listed here as it stands in `build/crossings.log`.", "",
            "| Bench | Corner | Figures |", "|---|---|---|"]
    out += printed or ["| none | | the sweep's log held no figure |"]
    out += ["", "## Runs without a figure", ""]
    out += [f"- {line}" for line in missing] or ["None: every bench printed its figures at every crossing corner."]
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    out += ["", f"This file is written by `scripts/crossings_report.py` from the run's `build/crossings/spec/values.csv`, "
            f"right after the sweep, on revision {revision or 'unknown'}.", ""]
    (ROOT / "doc/crossings.md").write_text("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
