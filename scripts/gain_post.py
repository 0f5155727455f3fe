#!/usr/bin/env python3
"""OTA gain of the first integrator from its clocked walk."""

import argparse
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import RailError, emit, falling_edges, rail_guard, read_wrdata  # noqa: E402

MODES = ("precise", "fast")
SIGNALS = ("p2", "rst", "outp", "outn", "suma", "sumb", "vdd")
SPAN = 0.7
WINDOW = 0.1
STEP = 0.025
MARGIN = 1e-9


def end_of_phase2(columns):
    """Output, summing-node difference and output levels at the end of each phase 2 out of reset."""
    vdd = float(numpy.median(columns["vdd"][1]))
    instants = falling_edges(*columns["p2"], vdd / 2) - MARGIN
    if instants.size == 0:
        raise ValueError("phase 2 never ends")
    at = {name: numpy.interp(instants, *columns[name]) for name in SIGNALS}
    free = at["rst"] < vdd / 2
    if not free.any():
        raise ValueError("the reset is never released")
    first = int(numpy.argmax(free))
    if not free[first:].all():
        raise ValueError("the reset returns during the walk")
    # drop the first cycle after release, which still carries the reset charge
    keep = slice(first + 1, None)
    output = at["outp"][keep] - at["outn"][keep]
    summing = at["suma"][keep] - at["sumb"][keep]
    return vdd, output, summing, at["outp"][keep], at["outn"][keep]


def least_gain(output, summing, span=SPAN, window=WINDOW, step=STEP):
    """Least incremental gain d(output)/d(summing) over -span to +span, from local straight-line fits."""
    if output.min() > -span or output.max() < span:
        raise ValueError(f"the output covers {output.min():.3f} V to {output.max():.3f} V, not +-{span} V")
    gains = []
    for centre in numpy.arange(-span, span + step / 2, step):
        near = numpy.abs(output - centre) <= window
        if near.sum() < 4:
            raise ValueError(f"fewer than 4 samples within {window} V of {centre:+.3f} V")
        slope = numpy.polyfit(output[near], summing[near], 1)[0]
        if slope == 0:
            raise ValueError(f"no summing-node change near {centre:+.3f} V")
        gains.append(1 / abs(slope))
    return min(gains)


def mode_gain_db(path):
    columns = dict(zip(SIGNALS, read_wrdata(path, len(SIGNALS))))
    vdd, output, summing, outp, outn = end_of_phase2(columns)
    rail_guard({"outp": outp, "outn": outn}, vdd)
    return 20 * numpy.log10(least_gain(output, summing))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    folder = Path(parser.parse_args(argv).folder)
    figures = {}
    for mode in MODES:
        path = folder / f"gain_{mode}.dat"
        print(f"reading {path}", file=sys.stderr)
        try:
            figures[mode] = mode_gain_db(path)
        except (ValueError, RailError) as error:
            print(f"gain_post: {mode}: {error}", file=sys.stderr)
            return 1
    for mode in MODES:
        emit(f"{mode}_db", figures[mode])
    return 0


if __name__ == "__main__":
    sys.exit(main())
