#!/usr/bin/env python3
"""Results table of a sign-off run"""

import csv
import functools
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = [ROOT / "signoff/jescascadeadc.limits.toml", ROOT / "signoff/jescascadeadc.toml", ROOT / "signoff/integrator1.toml"]
CORNERS = ["tt", "ss", "ff", "ss_cold"]


def rows():
    """Every row with its bounds, in the order of the configurations."""
    found = {}
    for path in CONFIGS:
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            found.setdefault(spec["name"], spec)
    return found


def bound(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low} to {high}"
    return f"at least {low}" if low is not None else f"at most {high}"


@functools.cache
def holds_core(bench):
    """Whether a bench's deck instantiates integrator1."""
    deck = ROOT / "benches" / f"{bench}.sp"
    return deck.exists() and "integrator1" in deck.read_text()


# Sources of the figures that no deck of their own makes
SOURCES = {
    "model": "model, block runs on extracted integrator1",
    "dac_ratio": "block runs on extracted integrator1",
    "modulator_precise.difference_pct_fs": "model against extracted integrator1",
    "decimator": "RTL",
    "reset": "RTL",
    "flow": "routed netlist",
}


def netlist(spec, label):
    """The netlist a figure came from.

    signoff labels every row of the models configuration "schematic", but a bench whose deck
    instantiates integrator1 simulates its extracted layout there."""
    figure = spec.get("figure", "")
    for key in (figure, figure.split(".")[0]):
        if key in SOURCES:
            return SOURCES[key]
    if label == "layout" or label == "schematic" and holds_core(figure.split(".")[0]):
        return "extracted integrator1"
    return label


def cell(values):
    """One corner's figures, samples joined."""
    return " / ".join(f"{value:.4g}" for value in values) if values else "not run"


def main(argv):
    folders = [Path(argument) for argument in argv[1:]] or [ROOT / "build/signoff/jescascadeadc", ROOT / "build/signoff/integrator1"]
    specs = rows()
    table = {}
    for folder in folders:
        values = folder / "spec/values.csv"
        if not values.exists():
            print(f"no figures: {values} is missing", file=sys.stderr)
            return 1
        prefix = "" if folder.name == "jescascadeadc" else f"{folder.name} "
        with values.open() as handle:
            for record in csv.DictReader(handle):
                corner = record["where"].split()[0]
                entry = table.setdefault(prefix + record["row"], {"unit": record["unit"], "netlist": set(), "corners": {}})
                entry["netlist"].add(netlist(specs.get(record["row"], {}), record["netlist"]))
                entry["corners"].setdefault(corner, []).append(float(record["value"]))

    # Print one line a row, corners as columns
    print("| Row | Limit | " + " | ".join(CORNERS) + " | Unit | Netlist |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|---|")
    for name, entry in table.items():
        spec = specs.get(name.split()[-1], {})
        judged = spec.get("corners", CORNERS)
        corners = [cell(entry["corners"].get(corner, [])) if corner in judged else "" for corner in CORNERS]
        print(f"| {name} | {bound(spec) if spec else ''} | " + " | ".join(corners) +
              f" | {entry['unit']} | {', '.join(sorted(entry['netlist']))} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
