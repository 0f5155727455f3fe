#!/usr/bin/env python3
"""Datasheet curves from block bench runs"""

import argparse
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gain_post  # noqa: E402
import settling_post  # noqa: E402
from waves import read_wrdata  # noqa: E402


def incremental_gain(output, summing, span=0.8, window=gain_post.WINDOW, step=gain_post.STEP):
    """Incremental gain in dB against output, from the same local fits as the gain bench."""
    centres, gains = [], []
    for centre in numpy.arange(-span, span + step / 2, step):
        near = numpy.abs(output - centre) <= window
        if near.sum() < 4:
            continue
        slope = numpy.polyfit(output[near], summing[near], 1)[0]
        if slope != 0:
            centres.append(centre)
            gains.append(-20 * numpy.log10(abs(slope)))
    if not centres:
        raise ValueError("no output level has enough samples for a gain")
    return numpy.array(centres), numpy.array(gains)


def plot_gain(folder, png, corner):
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.4), dpi=110)
    for mode, limit in (("precise", 60), ("fast", 54)):
        columns = dict(zip(gain_post.SIGNALS, read_wrdata(Path(folder) / f"gain_{mode}.dat", len(gain_post.SIGNALS))))
        _, output, summing, _, _ = gain_post.end_of_phase2(columns)
        centres, gains = incremental_gain(output, summing)
        line, = axes.plot(centres, gains, label=f"{mode} bias")
        axes.axhline(limit, color=line.get_color(), linestyle=":", linewidth=1)
        print(f"{mode}: least gain {gains[numpy.abs(centres) <= 0.7 + 1e-9].min():.2f} dB over +-0.7 V")
    axes.axvspan(-0.7, 0.7, color="0.93", zorder=0)
    axes.set_xlabel("differential output (V)")
    axes.set_ylabel("incremental DC gain (dB)")
    axes.set_title(f"OTA1 gain over the output swing, extracted integrator1, {corner}", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    print(f"wrote {png}")


def plot_settling(folder, png, corner):
    from matplotlib import pyplot

    columns = dict(zip(settling_post.SIGNALS, read_wrdata(Path(folder) / "settling.dat", len(settling_post.SIGNALS))))
    vdd = float(numpy.median(columns["vdd"][1]))
    start, end = settling_post.phases2(columns, vdd)[-1]
    time = columns["outp"][0]
    output = columns["outp"][1] - numpy.interp(time, *columns["outn"])
    settle, _ = settling_post.settle_time(time, output, start, end)
    inside = (time >= start - 20e-9) & (time <= start + 200e-9)
    slope, intercept, _, _ = settling_post.settled_line(time, output, start, end - settling_post.MARGIN)
    line = intercept + slope * time[inside]
    final = float(intercept + slope * (end - settling_post.MARGIN))

    figure, (whole, detail) = pyplot.subplots(2, 1, figsize=(5.5, 4.6), dpi=110, sharex=True)
    whole.plot(1e9 * (time[inside] - start), output[inside])
    whole.set_ylabel("differential output (V)")
    whole.set_title(f"Integrator1 full-scale DAC step, fast mode, extracted, {corner}", fontsize=9)
    error = 100 * (output[inside] - line) / abs(final)
    detail.plot(1e9 * (time[inside] - start), error)
    detail.axhspan(-0.02, 0.02, color="0.9")
    detail.axvline(1e9 * settle, color="k", linestyle=":", linewidth=1)
    detail.set_ylim(-0.2, 0.2)
    detail.set_ylabel("error (% of final)")
    detail.set_xlabel("time from the start of phase 2 (ns)")
    for axes in (whole, detail):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    print(f"settles to 0.02 % in {1e9 * settle:.1f} ns; wrote {png}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curve", choices=["gain", "settling"])
    parser.add_argument("folder", help="run folder of the bench (signoff sim --out)")
    parser.add_argument("png")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        (plot_gain if args.curve == "gain" else plot_settling)(args.folder, args.png, args.corner)
    except ValueError as error:
        print(f"no plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
