#!/usr/bin/env python3
"""DAC gain against input gain of both integrators at one corner."""

import os
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_blocks  # noqa: E402
from model_blocks import BlockError, say  # noqa: E402


def measure(folder, header, netlist):
    """Charge gains of both loops from the model's own precise-mode integrator run, and the ratios."""
    cpu = {}
    _, _, constants = model_blocks.circuit_constants(folder, header, netlist, cpu)
    say("running both integrators in precise mode")
    fields, *_ = model_blocks.integrator_fields("precise", "integrators_precise.dat")
    text = model_blocks.compose("model_integrators.sp", header, netlist, fields)
    cpu["integrators_precise"], _ = model_blocks.run_deck(folder, "integrators_precise", text)
    readings = model_blocks.integrator_results(folder / "integrators_precise.dat", "precise", constants)
    return model_blocks.loop_gains(readings, constants), cpu


def figures(loops):
    lines = []
    for index, loop in enumerate(loops, 1):
        positive, negative, worst = model_blocks.dac_ratios(loop)
        lines += [(f"loop{index}_input_gain", loop["input_gain"]), (f"loop{index}_dac_gain_pos", loop["dac_gain_pos"]),
                  (f"loop{index}_dac_gain_neg", loop["dac_gain_neg"]), (f"loop{index}_pos_pct", positive),
                  (f"loop{index}_neg_pct", negative), (f"loop{index}_pct", worst)]
    return lines


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"dac_ratio: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 1
    say(f"charge gains at {os.environ.get('SIGNOFF_CORNER', '?')}")
    started = clock.process_time()
    try:
        loops, cpu = measure(folder, header, netlist)
    except (BlockError, ValueError) as error:
        print(f"dac_ratio: no figure: {error}", file=sys.stderr)
        return 1
    for name, value in figures(loops):
        say(f"{name} = {value:.6g}")
    say(f"bench took {sum(cpu.values()) + clock.process_time() - started:.1f} CPU-s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
