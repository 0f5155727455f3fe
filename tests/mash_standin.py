#!/usr/bin/env python3
"""Ideal MASH 1-1 bitstreams for the decimator tests, with the command line of scripts/model.py."""

import argparse
import sys
from pathlib import Path

import numpy


def mash_bits(x, reset_cycles=32):
    """rst, c1 and c2 of the ideal difference equations, reset held for the first cycles."""
    u1 = u2 = 0.0
    rst, c1, c2 = [], [], []
    for n, value in enumerate(x):
        held = n < reset_cycles
        if held:
            u1 = u2 = 0.0
            d1 = d2 = -1
        else:
            d1 = 1 if u1 >= 0 else -1
            d2 = 1 if u2 >= 0 else -1
            u1, u2 = u1 + 0.5 * (value - d1), u2 + 0.4 * (u1 - d2)
        rst.append(int(held))
        c1.append(int(d1 > 0))
        c2.append(int(d2 > 0))
    return numpy.array(rst), numpy.array(c1), numpy.array(c2)


def sine(samples, amplitude_dbfs, cycles=17):
    return 10 ** (amplitude_dbfs / 20) * numpy.sin(2 * numpy.pi * cycles * numpy.arange(samples) / samples)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params")
    parser.add_argument("--mode", choices=["precise", "fast"], default="precise")
    parser.add_argument("--stimulus", choices=["sine", "dc"], default="sine")
    parser.add_argument("--amplitude-dbfs", type=float, default=-6.0)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--reset-cycles", type=int, default=32)
    parser.add_argument("--bits", required=True)
    args = parser.parse_args(argv)

    if args.stimulus == "sine":
        x = sine(args.samples, args.amplitude_dbfs)
    else:
        x = numpy.full(args.samples, 10 ** (args.amplitude_dbfs / 20))
    rst, c1, c2 = mash_bits(x, args.reset_cycles)
    Path(args.bits).write_text("".join(f"{r} {a} {b}\n" for r, a, b in zip(rst, c1, c2)))
    print(f"wrote {args.samples} samples to {args.bits}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
