#!/usr/bin/env python3
"""Settling time of the first integrator after a full-scale DAC step."""

import argparse
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import RailError, crossings, emit, rail_guard, read_wrdata  # noqa: E402

SIGNALS = ("p2", "rst", "outp", "outn", "vdd")
SWITCHES = ("input", "share", "sum", "vrefp", "vrefn", "dac", "cmfb")
SWITCH_SIGNALS = ("p1d", "p2", "vdd") + SWITCHES
# each copy has 10 mV across it; the bootstrapped ones are read at the end of their own phase
PROBE_VOLTS = 0.01
PHASE = {"input": "p1d", "share": "p2"}
TOLERANCE = 2e-4
MARGIN = 1e-9
# The step phase is stretched so that the response can settle fully within it.
STRETCH = 600e-9
DRIFT_SHARE = 0.25
DRIFT_SPREAD = 0.1
LEAST_STEP = 0.45
WIDTH_SPREAD = 1e-9


def phases2(columns, vdd):
    """Start and end of every phase 2 that begins after the reset is released.

    Edges must alternate, so a phase 2 that never falls, or falls without rising, is refused.
    """
    time, p2 = columns["p2"]
    starts = crossings(time, p2, vdd / 2, rising=True)
    ends = crossings(time, p2, vdd / 2, rising=False)
    release = crossings(*columns["rst"], vdd / 2, rising=False)
    if release.size == 0:
        raise ValueError("the reset is never released")
    starts = starts[starts > release[-1]]
    ends = ends[ends > (starts[0] if starts.size else release[-1])]
    pairs = []
    for index, start in enumerate(starts):
        later = ends[ends > start]
        following = starts[index + 1] if index + 1 < starts.size else numpy.inf
        if later.size and later[0] < following:
            pairs.append((start, later[0]))
        elif following < numpy.inf:
            raise ValueError(f"p2 rises at {1e9 * start:.1f} ns and again at {1e9 * following:.1f} ns without falling")
    if ends.size > len(pairs):
        raise ValueError(f"p2 falls {ends.size} times after the reset but rises only {len(pairs)} times")
    if not pairs:
        raise ValueError("no complete phase 2 after the reset")
    return pairs


def normal_width(pairs, step):
    """Width of the narrowest phase 2 other than the stretched step phase.

    Every phase 2 up to the step must start one period after the last, and every normal one must be as wide as
    the others, so a missing or extra clock edge is refused rather than read as a width.
    """
    starts = numpy.array([start for start, _ in pairs if start <= step[0]])
    if starts.size > 2:
        spacing = numpy.diff(starts)
        if spacing.max() - spacing.min() > WIDTH_SPREAD:
            raise ValueError(f"phase 2 starts {1e9 * spacing.min():.1f} ns to {1e9 * spacing.max():.1f} ns apart")
    widths = numpy.array([end - start for start, end in pairs if (start, end) != step])
    if widths.size == 0:
        raise ValueError("no phase 2 of normal width after the reset")
    if widths.max() - widths.min() > WIDTH_SPREAD:
        raise ValueError(f"normal phase 2 widths spread from {1e9 * widths.min():.1f} ns to {1e9 * widths.max():.1f} ns")
    return float(widths.min())


def settled_line(time, output, start, stop):
    """Level and drift of the settled output, from a straight line through the last half of the step phase.

    Off-switch leakage into the integrating capacitors drifts the output almost linearly at fast, hot corners,
    so the line follows the drift instead of taking it as unsettled response. Wherever the drift matters, that of
    the last quarter must not fall below that of the third by more than DRIFT_SPREAD, because a decaying tail is
    unsettled response that the line would hide.
    """
    middle = start + (stop - start) / 2
    grid = numpy.linspace(middle, stop, 1001)
    level = numpy.interp(grid, time, output)
    slope, intercept = numpy.polyfit(grid, level, 1)
    quarter = start + 3 * (stop - start) / 4
    third = numpy.polyfit(grid[grid <= quarter], level[grid <= quarter], 1)[0]
    last = numpy.polyfit(grid[grid >= quarter], level[grid >= quarter], 1)[0]
    return slope, intercept, third, last


def settle_time(time, output, start, end, width=None, tolerance=TOLERANCE):
    """Time from start until the output stays within tolerance of its settled line, and the drift of that line.

    A response still curving away from the line by more than half the tolerance over the last quarter of the phase
    has not settled and is refused, and so is a drift whose share of a normal phase 2 exceeds DRIFT_SHARE of the
    tolerance, because that is charge lost in every cycle rather than a reading artefact.
    """
    stop = end - MARGIN
    if stop - start < STRETCH:
        raise ValueError(f"the step phase lasts {1e9 * (end - start):.0f} ns, it must be stretched to {1e9 * STRETCH:.0f} ns or more")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise ValueError("too few points in the step phase")
    stretch_time, stretch_output = time[inside], output[inside]
    slope, intercept, third, last = settled_line(time, output, start, stop)
    line = intercept + slope * stretch_time
    final = float(intercept + slope * stop)
    limit = tolerance * abs(final)
    if limit == 0:
        raise ValueError("the output settles to zero, so no relative tolerance applies")
    if abs(final - numpy.interp(start, time, output)) < LEAST_STEP:
        raise ValueError("the step phase holds no full-scale step")
    residual = stretch_output - line
    quarter = residual[stretch_time >= stop - (stop - start) / 4]
    if quarter.max() - quarter.min() > limit / 2:
        raise ValueError(f"the output still moves by {1e6 * (quarter.max() - quarter.min()):.0f} uV about its settled line "
                         "in the last quarter of the step phase")

    # Judge the drift over a normal phase 2
    span = width if width is not None else stop - start
    drift = abs(slope) * span
    if drift > DRIFT_SHARE * limit:
        raise ValueError(f"the output drifts by {1e6 * drift:.1f} uV over a phase 2, more than {DRIFT_SHARE:g} of the tolerance")
    if drift > DRIFT_SHARE * limit / 5 and abs(last) < (1 - DRIFT_SPREAD) * abs(third):
        raise ValueError(f"the drift changes from {third:.3g} V/s to {last:.3g} V/s over the step phase, so it is a "
                         "decaying tail and not a leak")
    error = numpy.abs(residual)
    outside = numpy.nonzero(error > limit)[0]
    last_out = outside[-1]
    # interpolate the instant the error falls through the limit
    before, after = error[last_out], error[last_out + 1]
    share = (before - limit) / (before - after)
    return stretch_time[last_out] + share * (stretch_time[last_out + 1] - stretch_time[last_out]) - start, slope


def step_settling_ns(path):
    """Settling time of the stretched step and the width of a normal phase 2, both in ns, and the settled drift in V/s."""
    columns = dict(zip(SIGNALS, read_wrdata(path, len(SIGNALS))))
    vdd = float(numpy.median(columns["vdd"][1]))
    time = columns["outp"][0]
    outp, outn = columns["outp"][1], numpy.interp(time, *columns["outn"])
    output = outp - outn
    pairs = phases2(columns, vdd)
    step = max(pairs, key=lambda pair: pair[1] - pair[0])
    start, end = step
    width = normal_width(pairs, step)

    # judge the levels that the outputs settle to, not the kick at the start of a phase
    settled = numpy.array([instant for first, last in pairs for instant in (first - MARGIN, last - MARGIN)])
    rail_guard({"outp": numpy.interp(settled, time, outp), "outn": numpy.interp(settled, time, outn)}, vdd)
    print(f"step phase from {1e9 * start:.1f} ns, {1e9 * (end - start):.0f} ns long; "
          f"normal phase 2 {1e9 * width:.2f} ns wide", file=sys.stderr)
    settle, slope = settle_time(time, output, start, end, width)
    return 1e9 * settle, 1e9 * width, slope


def switch_resistances(path):
    columns = dict(zip(SWITCH_SIGNALS, read_wrdata(path, len(SWITCH_SIGNALS))))
    vdd = float(numpy.median(columns["vdd"][1]))
    resistances = {}
    for name in SWITCHES:
        time, current = columns[name]
        clock = PHASE.get(name)
        if clock:
            ends = crossings(*columns[clock], vdd / 2, rising=False)
            if ends.size == 0:
                raise ValueError(f"{clock} never falls")
            instant = ends[-1] - MARGIN
        else:
            instant = time[-1]
        level = abs(float(numpy.interp(instant, time, current)))
        if level == 0:
            raise ValueError(f"no current through the {name} switch copy")
        resistances[name] = PROBE_VOLTS / level
    return resistances


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    folder = Path(parser.parse_args(argv).folder)
    try:
        print(f"reading {folder / 'settling.dat'}", file=sys.stderr)
        settle, width, slope = step_settling_ns(folder / "settling.dat")
        print(f"reading {folder / 'switches.dat'}", file=sys.stderr)
        resistances = switch_resistances(folder / "switches.dat")
    except (ValueError, RailError) as error:
        print(f"settling_post: {error}", file=sys.stderr)
        return 1
    emit("settle_ns", settle)
    emit("p2_width_ns", width)
    emit("slack_ns", width - settle)
    emit("drift_v_per_s", slope)
    emit("drift_per_phase_uv", 1e-3 * slope * width)
    for name in SWITCHES:
        emit(f"ron_{name}_ohm", resistances[name])
    return 0


if __name__ == "__main__":
    sys.exit(main())
