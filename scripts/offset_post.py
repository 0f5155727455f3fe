#!/usr/bin/env python3
"""Input-referred offset of the first integrator from its drift under alternating decisions."""

import argparse
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import RailError, emit, falling_edges, rail_guard, read_wrdata  # noqa: E402

SIGNALS = ("p1", "p2", "rst", "outp", "outn", "suma", "sumb", "vcmi", "dpos", "dneg", "vdd")
GAIN = 0.5
FULL_SCALE = 0.9
SETTLE = 16
SPAN = 16
SWING = 0.7
MARGIN = 1e-9


def release_time(columns, vdd):
    time, values = columns["rst"]
    if values[0] < vdd / 2:
        raise ValueError("the run does not start in reset")
    edges = falling_edges(time, values, vdd / 2)
    if edges.size != 1:
        raise ValueError(f"reset falls {edges.size} times, expected once")
    return edges[0]


def phase_ends(columns, name, vdd, release):
    """Instants just before each falling edge of a phase after the release of reset."""
    edges = falling_edges(*columns[name], vdd / 2)
    return edges[edges > release] - MARGIN


def check_decisions(columns, vdd, late1):
    """Require exactly one DAC pulse per cycle, alternating, between the phase-1 samples."""
    previous = None
    for start, stop in zip(late1[:-1], late1[1:]):
        pulses = []
        for name in ("dpos", "dneg"):
            time, values = columns[name]
            inside = (time > start) & (time < stop)
            pulses.append(bool(inside.any() and values[inside].max() > vdd / 2))
        if pulses.count(True) != 1:
            raise ValueError(f"no single DAC decision in the cycle from {start * 1e6:.3f} us")
        if pulses == previous:
            raise ValueError(f"the decision repeats in the cycle from {start * 1e6:.3f} us")
        previous = pulses


def fit_drift(output):
    """Drift per cycle of an output that alternates about a straight line."""
    cycle = numpy.arange(output.size, dtype=float)
    design = numpy.column_stack([numpy.ones_like(cycle), cycle, (-1.0) ** cycle])
    solution, *_ = numpy.linalg.lstsq(design, output, rcond=None)
    return solution[1]


def offset_figures(path, settle=SETTLE, span=SPAN):
    columns = dict(zip(SIGNALS, read_wrdata(path, len(SIGNALS))))
    vdd = float(numpy.median(columns["vdd"][1]))
    release = release_time(columns, vdd)

    # phase-1 samples, cycle 0 being the first phase 1 after the release
    late1 = phase_ends(columns, "p1", vdd, release)
    if late1.size < settle + span + 1:
        raise ValueError(f"{late1.size} phase-1 samples after the release, need {settle + span + 1}")
    at = {name: numpy.interp(late1, *columns[name]) for name in ("outp", "outn")}
    rail_guard(at, vdd)
    window = late1[settle:settle + span + 1]
    output = (at["outp"] - at["outn"])[settle:settle + span + 1]
    if numpy.abs(output).max() > SWING:
        raise ValueError(f"the output reaches {numpy.abs(output).max():.3f} V, beyond +-{SWING} V")
    check_decisions(columns, vdd, window)

    # summing-node common mode at the end of the last phase 2 in the window
    late2 = phase_ends(columns, "p2", vdd, release)
    late2 = late2[(late2 > window[0]) & (late2 < window[-1])]
    if late2.size < span:
        raise ValueError(f"{late2.size} phase-2 ends in the window, need {span}")
    common = {name: numpy.interp(late2[-1], *columns[name]) for name in ("suma", "sumb", "vcmi")}
    summing = (common["suma"] + common["sumb"]) / 2 - common["vcmi"]

    offset = fit_drift(output) / GAIN
    return 100 * offset / FULL_SCALE, 1000 * summing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    path = Path(parser.parse_args(argv).folder) / "offset.dat"
    print(f"reading {path}", file=sys.stderr)
    try:
        offset, summing = offset_figures(path)
    except (ValueError, RailError) as error:
        print(f"offset_post: {error}", file=sys.stderr)
        return 1
    emit("offset_pct_fs", offset)
    emit("sum_cm_mv", summing)
    return 0


if __name__ == "__main__":
    sys.exit(main())
