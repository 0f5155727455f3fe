"""Waveform reading and figure printing for the bench scripts."""

import math
from pathlib import Path

import numpy


class RailError(RuntimeError):
    """An amplifier output came too close to a supply rail for its figure to mean anything."""


def read_wrdata(path, count):
    """Read an ngspice wrdata file of `count` vectors as a list of (scale, values) array pairs.

    wrdata writes each vector beside its own scale, so a file of n vectors has 2n columns.
    A header line written under wr_vecnames is skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if number == 1 and not rows:
                continue
            raise ValueError(f"{path}:{number}: not a row of numbers: {line[:80]!r}") from None
        if len(values) != 2 * count:
            raise ValueError(f"{path}:{number}: {len(values)} columns, expected {2 * count}")
        if not all(map(math.isfinite, values)):
            raise ValueError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data")
    table = numpy.array(rows)
    return [(table[:, 2 * index], table[:, 2 * index + 1]) for index in range(count)]


def crossings(time, values, threshold, rising):
    """Times at which a signal crosses the threshold in one direction, interpolated; empty where it never does."""
    above = values > threshold
    index = numpy.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    share = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def falling_edges(time, values, threshold):
    return crossings(time, values, threshold, rising=False)


def rail_guard(signals, vdd, margin=0.3):
    """Raise RailError when any of the named signals comes within margin of 0 V or vdd."""
    for name, values in signals.items():
        values = numpy.asarray(values, dtype=float)
        if values.size == 0:
            raise RailError(f"{name}: no samples")
        low, high = float(values.min()), float(values.max())
        if low < margin or high > vdd - margin:
            raise RailError(f"{name} spans {low:.3f} V to {high:.3f} V, within {margin} V of a rail (vdd {vdd} V)")


def emit(name, value):
    """Print one figure as 'name = value', the form that signoff reads."""
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}", flush=True)
