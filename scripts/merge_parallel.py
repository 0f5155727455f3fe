#!/usr/bin/env python3
"""Parallel-finger merge of an extracted netlist"""

import re
import sys
from pathlib import Path

# Magic writes every finger of a multi-finger transistor as a device of its own, which triples
# the run time of the benches. Fingers with the same terminals, model and length are written
# back as one device with nf fingers, as the schematic has them; capacitors pass unchanged.
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\S+$")
SUMMED = ("w", "ad", "as", "pd", "ps")


def logical_lines(text):
    """Join continuation lines."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    """Name, terminals, model and parameters of a transistor line, or None for any other line."""
    fields = line.split()
    if not fields or fields[0][0] not in "Xx":
        return None
    words = [field for field in fields[1:] if "=" not in field]
    if len(words) != 5 or not MOSFET.match(words[4]):
        return None
    parameters = {}
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            parameters[key.lower()] = value
    return fields[0], words[:4], words[4], parameters


def merge(text):
    """The netlist with parallel fingers merged, and the number of devices before and after."""
    out, groups, order = [], {}, []
    before = 0
    for line in logical_lines(text):
        device = parse_device(line)
        if device is None:
            out.append(("line", line))
            continue
        before += 1
        name, (drain, gate, source, body), model, parameters = device

        # Group by terminals, with drain and source interchangeable
        low, high = sorted((drain, source))
        key = (low, gate, high, body, model, parameters.get("l"), parameters.get("m", "1"))
        if key not in groups:
            groups[key] = {"name": name, "terminals": (drain, gate, source, body), "model": model,
                           "parameters": dict(parameters), "fingers": 0, "sums": dict.fromkeys(SUMMED, 0.0)}
            order.append(key)
            out.append(("device", key))
        group = groups[key]
        group["fingers"] += int(float(parameters.get("nf", "1")))
        flipped = drain != group["terminals"][0]
        for field in SUMMED:
            into = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(field, field) if flipped else field
            group["sums"][into] += float(parameters.get(field, "0"))

    # Write the merged devices where their first finger stood
    lines = []
    for kind, item in out:
        if kind == "line":
            lines.append(item)
            continue
        group = groups[item]
        parameters = group["parameters"]
        for field in SUMMED:
            parameters[field] = f"{group['sums'][field]:.6g}"
        parameters["nf"] = str(group["fingers"])
        fields = " ".join(f"{key}={value}" for key, value in parameters.items())
        lines.append(f"{group['name']} {' '.join(group['terminals'])} {group['model']} {fields}")
    return "\n".join(lines) + "\n", before, len(order)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_parallel.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    if not source.exists():
        print(f"no netlist: {source} is missing", file=sys.stderr)
        return 1
    text, before, after = merge(source.read_text())
    if before == 0:
        print(f"no transistor found in {source}", file=sys.stderr)
        return 1
    target.write_text(f"* Written by scripts/merge_parallel.py from {source.name}: parallel fingers merged\n" + text)
    print(f"merged {before} transistors into {after} in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
