#!/usr/bin/env python3
"""Coupling of the sampling capacitors' bottom plates to the DAC plates of an extracted integrator1."""

import argparse
import re
import sys
from pathlib import Path

BOTTOMS = ("bottoma", "bottomb")
# d = +1 puts dac1p and dac2n on suma and the other two on sumb; d = -1 swaps them
ON_SUMA = ("dac1p", "dac2n")
ON_SUMB = ("dac1n", "dac2p")
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class CouplingError(ValueError):
    """The netlist holds no readable capacitance, or lacks a net that the balance needs."""


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not match:
        raise CouplingError(f"unreadable value '{text}'")
    return float(match[1]) * SUFFIX.get(match[2][:1], 1.0)


def capacitances(text):
    """Capacitance between each pair of nets (F), summed over the C lines of a netlist."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("$")[0].split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise CouplingError(f"line {number}: '{line.strip()}' is not a capacitor")
        pair = frozenset(word.lower() for word in words[1:3])
        found[pair] = found.get(pair, 0.0) + spice_number(words[3])
    if not found:
        raise CouplingError("the netlist holds no capacitor")
    return found


def balance(caps):
    """Each bottom plate's coupling to the plates that d = +1 puts on suma less that to the other two (F).

    In phase 2 bottoma moves by -x/2 and bottomb by +x/2, so d (x/2) times bottomb's figure less bottoma's
    reaches suma less sumb: the DAC charge follows input times decision by that difference, which is returned
    beside the figures."""
    nets = {net for pair in caps for net in pair}
    missing = [net for net in BOTTOMS + ON_SUMA + ON_SUMB if net not in nets]
    if missing:
        raise CouplingError(f"no capacitance on {', '.join(missing)}")
    figures = {bottom: sum(caps.get(frozenset((bottom, plate)), 0.0) for plate in ON_SUMA)
               - sum(caps.get(frozenset((bottom, plate)), 0.0) for plate in ON_SUMB) for bottom in BOTTOMS}
    return figures, figures["bottomb"] - figures["bottoma"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/integrator1.spice")
    arguments = parser.parse_args(argv)
    path = Path(arguments.netlist)
    try:
        if not path.is_file():
            raise CouplingError(f"{path}: no such file; make extracted writes it")
        figures, difference = balance(capacitances(path.read_text(errors="replace")))
    except CouplingError as error:
        print(f"dac_couplings: no figure: {error}", file=sys.stderr)
        return 1
    for bottom, value in figures.items():
        print(f"{bottom}_balance_ff = {value * 1e15:.4f}")
    print(f"input_decision_ff = {difference * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
