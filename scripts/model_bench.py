#!/usr/bin/env python3
"""Model bench: block runs at the corner, then SNDR, THD and dynamic range of the model."""

import argparse
import json
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
from waves import emit  # noqa: E402

# One record of four 65536-sample quarters, each coherent with the tone, so the quarters give the spread
SAMPLES = 262144
PARTS = 4
AMPLITUDE_DBFS = -6.0


def is_sample_run():
    """True under signoff's mismatch samples, whose seed is set and not zero."""
    return (os.environ.get("SIGNOFF_SEED") or "0").strip() not in ("", "0")


def block_parameters(folder, modes):
    """Parameters measured by the block runs at this corner and mismatch sample."""
    try:
        import model_blocks
    except ImportError as error:
        raise RuntimeError(f"the block runs are not available ({error}); give --params") from None
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RuntimeError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; run under signoff or give --params")
    params, extra = model_blocks.measure(folder, header, netlist, float(os.environ.get("SIGNOFF_TEMP", "27")), modes)
    seed = os.environ.get("SIGNOFF_SEED") or ""
    kind = model_blocks.netlist_kind(Path(netlist).read_text(errors="replace"))
    source = (f"block runs at {os.environ.get('SIGNOFF_CORNER', '?')}, "
              f"{'mismatch seed ' + seed if is_sample_run() else 'no mismatch'}, integrator1 {kind}, other blocks "
              "schematic; noise from .noise estimates, loop 1's chopped OTA taken at its density around fs/2")
    return {"source": source, **params}, dict(model_blocks.figures(params, extra))


def spread(results, stem, values):
    """Each quarter's figure in dB and their range, beside the figure of the whole record."""
    for number, value in enumerate(values, 1):
        results[f"{stem}_quarter{number}_db"] = value
    results[f"{stem}_quarter_range_db"] = max(values) - min(values)


def measure(params, folder, seed, samples=SAMPLES, modes=model.MODES, zero_input=True, parts=PARTS):
    """The bench's figures from a sine record in each mode and a precise zero-input record."""
    results = {}
    for mode in modes:
        print(f"model: {mode} mode, {AMPLITUDE_DBFS:g} dBFS sine, {samples} samples, seed {seed}", flush=True)
        figures, record = model.sine_figures(params, mode, samples, seed, folder, AMPLITUDE_DBFS, parts=parts)
        print(f"  {record.cpu_s:.2f} CPU-s, harmonics {', '.join(map(str, figures['harmonics_in_band']))} in band", flush=True)
        results[f"sndr_{mode}_db"] = figures["sndr_db"]
        results[f"signal_{mode}_dbfs"] = figures["signal_dbfs"]
        results[f"noise_{mode}_dbfs"] = figures["noise_dbfs"]
        if parts > 1:
            quarters = [part["sndr_db"] for part in figures["parts"]]
            print(f"  SNDR {figures['sndr_db']:.2f} dB on the whole record, "
                  f"{' / '.join(f'{value:.2f}' for value in quarters)} dB on its quarters", flush=True)
            spread(results, f"sndr_{mode}", quarters)
        if mode == "precise":
            results["thd_db"] = figures["thd_db"]
            if parts > 1:
                spread(results, "thd", [part["thd_db"] for part in figures["parts"]])

    # Take the dynamic range as full-scale sine power against the in-band noise of a zero-input record
    if zero_input:
        print(f"model: precise mode, zero input, {samples} samples, seed {seed}", flush=True)
        results["dr_db"], quarters, record = model.dynamic_range(params, "precise", samples, seed, folder, parts)
        print(f"  {record.cpu_s:.2f} CPU-s", flush=True)
        if parts > 1:
            spread(results, "dr", quarters)

    for index, loop in enumerate(params["loops"], 1):
        for key in ("input_gain", "dac_gain_pos", "dac_gain_neg"):
            results[f"loop{index}_{key}"] = loop[key]
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="take the parameters from this file instead of the block runs")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED") or 0))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--sample-run", action=argparse.BooleanOptionalAction, default=is_sample_run(),
                        help="precise mode alone, as on signoff's mismatch samples (default: from SIGNOFF_SEED)")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("give --dir, or run under signoff")
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    start = time.process_time()

    # A mismatch sample serves sndr_precise alone, so it skips fast mode and the zero-input record
    modes = ("precise",) if args.sample_run else model.MODES
    try:
        # Measure or read the parameters
        blocks = {}
        if args.params:
            print(f"parameters from {args.params}; no block runs", flush=True)
            params = model.load_params(args.params, modes)
        else:
            print(f"block runs at corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {args.seed}, "
                  f"{' and '.join(modes)} mode", flush=True)
            params, blocks = block_parameters(folder, modes)
            params = model.check_params(params, modes)
        (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
        # Keep the free text from reading as a figure
        source = str(params.get("source", "no source given")).replace("=", " is ")
        print(f"parameters: {source}", flush=True)

        # Run the model
        results = measure(params, folder, args.seed, args.samples, modes, zero_input=not args.sample_run,
                          parts=PARTS if args.samples % PARTS == 0 and args.samples >= PARTS * 16384 else 1)
        results.update({f"block_{name}": value for name, value in blocks.items()})
        for name, value in results.items():
            if not isinstance(value, (int, float)) or value != value or abs(value) == float("inf"):
                raise ValueError(f"{name} is not a finite number ({value})")
    except Exception as error:  # noqa: BLE001 - any failure of a block run or of the model must leave no figure
        print(f"no figure: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    children = os.times()
    print(f"bench took {time.process_time() - start + children.children_user + children.children_system:.1f} CPU-s",
          flush=True)
    for name, value in results.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
