#!/usr/bin/env python3
"""Whole-modulator run in precise mode, through the decimator RTL, and the model on the same stimulus."""

import copy
import json
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
import modulator_post  # noqa: E402
from waves import RailError, emit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "modulator_precise.sp"
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|singular matrix|no such vector", re.I | re.M)


def run_length(text):
    """Cycles of the run and cycles of reset, from the deck's own .param line, so the model follows the deck."""
    found = {}
    for name in ("cycles", "hold"):
        match = re.search(rf"^\.param\b.*\b{name}=(\d+)\b", text, re.I | re.M)
        if not match:
            raise ValueError(f"the deck gives no {name}= on a .param line")
        found[name] = int(match[1])
    if not 0 < found["hold"] < found["cycles"]:
        raise ValueError(f"the deck holds the reset for {found['hold']} of {found['cycles']} cycles")
    return found["cycles"], found["hold"]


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
    try:
        cycles, hold = run_length(DECK.read_text())
    except ValueError as error:
        print(f"no figure: {error}", file=sys.stderr)
        return 1

    # Run the transistor-level modulator
    print(f"running {cycles} precise-mode cycles, {hold} of them in reset, at {os.environ.get('SIGNOFF_CORNER', '?')}",
          flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = folder / "ngspice.log"
    log.write_text(done.stdout + done.stderr)
    children = os.times()
    print(f"ngspice finished with code {done.returncode} after {children.children_user + children.children_system:.0f} s of CPU", flush=True)
    if done.returncode != 0 or (bad := FAILURE.search(done.stdout + done.stderr)):
        print(f"no figure: ngspice failed ({bad[0].strip() if done.returncode == 0 else 'exit code ' + str(done.returncode)}); see {log}", file=sys.stderr)
        return 1

    # Decimate and compare
    try:
        results = modulator_post.figures(folder, vdd)
        results["power_mw"] = modulator_post.supply_power_mw(folder, vdd)
    except (RailError, modulator_post.WindowError, ValueError, subprocess.CalledProcessError) as error:
        print(f"no figure: {error}", file=sys.stderr)
        return 1

    # Run the model's block runs at this corner, then the model on the same stimulus and start
    try:
        modelled = model_word(folder, results["input_fs"], int(os.environ.get("SIGNOFF_SEED") or 0), cycles, hold)
    except Exception as error:  # noqa: BLE001 - a failed block run or model run must leave no figure
        print(f"no figure: the model run failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(f"model: first complete word at sample {modelled['index']}, {modelled['decimated_fs']:.6f} of full scale", flush=True)
    if modelled["index"] != results.pop("word_sample"):
        print("no figure: the model's first complete word is not at the transistor run's sample", file=sys.stderr)
        return 1

    # The row bounds the distance, so print it and keep the signed difference beside it
    signed = 100 * (modelled["decimated_fs"] - results["decimated_fs"])
    results.update({"model_decimated_fs": modelled["decimated_fs"], "difference_pct_fs": abs(signed),
                    "signed_difference_pct_fs": signed})
    children = os.times()
    print(f"bench took {children.children_user + children.children_system:.0f} CPU-s", flush=True)
    for name, value in results.items():
        emit(name, value)
    return 0


def model_word(folder, applied_fs, seed, cycles, hold):
    """First complete word of the model fed the transistor run's input, reset and length."""
    import model_blocks

    blocks = Path(folder) / "model"
    blocks.mkdir(exist_ok=True)
    params, _ = model_blocks.measure(blocks, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                     float(os.environ["SIGNOFF_TEMP"]), modes=("precise",))
    params = model.check_params({"source": "block runs of the modulator_precise bench", **params}, ("precise",))
    (blocks / "params.json").write_text(json.dumps(params, indent=1) + "\n")

    # Take the noise out, because the transistor run has none
    quiet = copy.deepcopy(params)
    for loop in quiet["loops"]:
        loop["precise"]["noise_v_rms"] = 0.0
    record = model.simulate(quiet, "precise", cycles - hold, model.dc(applied_fs), seed, blocks, reset_cycles=hold)
    bits = {"rst": record.rst, "c1": record.c1, "c2": record.c2}
    release = modulator_post.release_index(bits["rst"])
    index, value = modulator_post.first_complete(modulator_post.replay(bits, blocks), release)
    return {"index": index, "decimated_fs": value / modulator_post.WORD_SCALE}


if __name__ == "__main__":
    sys.exit(main())
