#!/usr/bin/env python3
"""Decimator outputs after a reset from unknown state, in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import icarus  # noqa: E402
from waves import emit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/cancel.sv", "rtl/sinc3.sv", "rtl/decimator.sv"]
BENCH = "benches/reset_tb.sv"
# Past the fourth decimation (sample 513), so that a register that only reaches the output through
# the comb stage, which a word shows 129 cycles after the release, is seen too
CYCLES = 600
TIME_LIMIT = 300


class ResetTestError(RuntimeError):
    """The test could not give a trustworthy count."""


def simulate(folder, root=ROOT, cycles=CYCLES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [Path(root) / path for path in RTL] + [ROOT / BENCH]
    return icarus.run(sources, folder / "reset_tb.vvp", [f"+cycles={cycles}"], TIME_LIMIT, ResetTestError)


def parse_output(text, cycles=CYCLES):
    """Unknown output bits and checked cycles from the testbench's closing line."""
    result = None
    for line in text.splitlines():
        line = line.strip()
        if not line or "$finish called" in line:
            continue
        if line.startswith("unknown cycle="):
            print(line, flush=True)
        elif match := re.fullmatch(r"checked_cycles=(\d+) unknown_outputs=(\d+)", line):
            result = int(match[2]), int(match[1])
        else:
            raise ResetTestError(f"unexpected testbench output: {line!r}")
    if result is None:
        raise ResetTestError("the testbench did not finish")
    if result[1] != cycles:
        raise ResetTestError(f"the testbench checked {result[1]} cycles of {cycles}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "reset")))
    parser.add_argument("--root", default=str(ROOT), help="project root whose rtl/ is simulated")
    args = parser.parse_args(argv)
    print(f"reset from unknown state, {CYCLES} cycles checked after the release", flush=True)
    try:
        unknown, checked = parse_output(simulate(args.dir, Path(args.root)))
    except (ResetTestError, OSError, subprocess.TimeoutExpired) as error:
        print(f"no figure: {error}", file=sys.stderr)
        return 1
    emit("unknown_outputs", unknown)
    emit("checked_cycles", checked)
    return 0


if __name__ == "__main__":
    sys.exit(main())
