#!/usr/bin/env python3
"""Decimated words of a bitstream record, from the cancellation and sinc3 equations."""

import argparse
import sys
from pathlib import Path

import numpy

RATE = 128
# Triple boxcar of 128 taps: 382 taps summing to 2^21, so a word is the input in units of full scale times 2^21
KERNEL = numpy.convolve(numpy.convolve(numpy.ones(RATE, dtype=numpy.int64), numpy.ones(RATE, dtype=numpy.int64)),
                        numpy.ones(RATE, dtype=numpy.int64))
# The cancellation reaches two samples behind the sinc3 window
REACH = 2
SPAN = len(KERNEL) + REACH
WORD_BITS = 25


class RecordError(ValueError):
    """A bitstream record that cannot be read."""


def read_bits(path):
    """Columns rst, c1 and c2 of a record written one sample a line as 'rst c1 c2'."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 3 or any(field not in ("0", "1") for field in fields):
            raise RecordError(f"{path}:{number}: expected 'rst c1 c2' of 0 and 1, found {line!r}")
        rows.append([int(field) for field in fields])
    if not rows:
        raise RecordError(f"{path}: no samples")
    table = numpy.array(rows, dtype=numpy.int64)
    return table[:, 0], table[:, 1], table[:, 2]


def write_bits(path, rst, c1, c2):
    Path(path).write_text("".join(f"{r} {a} {b}\n" for r, a, b in zip(rst, c1, c2)))


def cancelled(c1, c2):
    """y[n] = C1[n-2] + 2 (C2[n] - C2[n-1]) with C = 2 bit - 1; the first two samples have no y."""
    level1 = 2 * numpy.asarray(c1, dtype=numpy.int64) - 1
    level2 = 2 * numpy.asarray(c2, dtype=numpy.int64) - 1
    y = numpy.zeros(len(level1), dtype=numpy.int64)
    y[REACH:] = level1[:-REACH] + 2 * (level2[REACH:] - level2[REACH - 1:-1])
    return y


def releases(rst):
    """Start and end (exclusive) of every stretch of samples out of reset that follows a reset."""
    rst = numpy.asarray(rst)
    stretches = []
    start = None
    for index in range(1, len(rst)):
        if rst[index - 1] and not rst[index]:
            start = index
        if start is not None and rst[index]:
            stretches.append((start, index))
            start = None
    if start is not None:
        stretches.append((start, len(rst)))
    return stretches


def words(rst, c1, c2):
    """Valid words as (sample, value), sample being the index of the line whose falling edge strobes valid.

    After a release at sample r, y exists from r + 2 on and a word falls on every 128th y,
    so at r + 129, r + 257 and so on. A word is valid only if its window of 382 y, and the two
    samples behind it that the cancellation reads, all lie at or after r: the first is at r + 385.
    Samples before the first reset are never valid."""
    y = cancelled(c1, c2)
    found = []
    for start, end in releases(rst):
        for sample in range(start + REACH + RATE - 1, end, RATE):
            if sample - SPAN + 1 < start:
                continue
            window = y[sample - len(KERNEL) + 1:sample + 1]
            found.append((sample, int(numpy.dot(window[::-1], KERNEL))))
    for sample, value in found:
        if not -2 ** (WORD_BITS - 1) <= value < 2 ** (WORD_BITS - 1):
            raise ValueError(f"the word at sample {sample} ({value}) does not fit {WORD_BITS} signed bits")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bits", help="record of 'rst c1 c2' lines")
    args = parser.parse_args(argv)
    try:
        found = words(*read_bits(args.bits))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for sample, value in found:
        print(f"word sample={sample} value={value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
