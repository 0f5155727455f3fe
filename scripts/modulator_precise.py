#!/usr/bin/env python3
"""Whole-modulator run in precise mode, through the decimator RTL."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modulator_post  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "modulator_precise.sp"
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|singular matrix|no such vector", re.I | re.M)


def compose(header, netlist):
    """The precise deck with the corner's models and the cells that signoff supplies in place of its own includes."""
    lines = DECK.read_text().splitlines()
    body = []
    for line in lines[1:]:
        include = re.match(r"\.include\s+(\S+)", line, re.I)
        if include and include[1].startswith("../circuits/") and include[1] != "../circuits/modulator.spice":
            continue
        if include:
            line = f".include {(DECK.parent / include[1]).resolve()}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = folder / "modulator_precise.sp"
    deck.write_text(compose(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))

    # Run the transistor-level modulator
    print(f"running 420 precise-mode cycles at {os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = folder / "ngspice.log"
    log.write_text(done.stdout + done.stderr)
    children = os.times()
    print(f"ngspice finished with code {done.returncode} after {children.children_user + children.children_system:.0f} s of CPU", flush=True)
    if done.returncode != 0 or (bad := FAILURE.search(done.stdout + done.stderr)):
        print(f"no figure: ngspice failed ({bad[0].strip() if done.returncode == 0 else 'exit code ' + str(done.returncode)}); see {log}", file=sys.stderr)
        return 1

    # Decimate and compare
    return modulator_post.main(["precise", "--dir", str(folder), "--vdd", str(vdd)])


if __name__ == "__main__":
    sys.exit(main())
