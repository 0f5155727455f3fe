#!/usr/bin/env python3
"""SNDR against input amplitude on the model"""

import argparse
import sys
import tempfile
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402

LIMITS = {"precise": 76, "fast": 72}


def sweep(params, mode, amplitudes, samples, seed, folder):
    """SNDR of one coherent sine record at each amplitude."""
    values = []
    for amplitude in amplitudes:
        figures, record = model.sine_figures(params, mode, samples, seed, folder, amplitude)
        print(f"{mode} {amplitude:+6.1f} dBFS: SNDR {figures['sndr_db']:6.2f} dB ({record.cpu_s:.1f} CPU-s)", flush=True)
        values.append(figures["sndr_db"])
    return numpy.array(values)


def peak_crossing(amplitudes, sndr):
    """Amplitude at which a straight-line fit of the low-level points reaches 0 dB SNDR."""
    low = amplitudes <= -30
    slope, offset = numpy.polyfit(amplitudes[low], sndr[low], 1)
    return -offset / slope


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True)
    parser.add_argument("--samples", type=int, default=65536)
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--plot", required=True)
    parser.add_argument("--label", default="parameters from block runs at tt", help="what the parameters are, for the title")
    args = parser.parse_args(argv)
    amplitudes = numpy.arange(-96.0, 0.1, 6.0)
    params = model.load_params(args.params)

    # Sweep both modes
    curves = {}
    with tempfile.TemporaryDirectory() as folder:
        for mode in model.MODES:
            curves[mode] = sweep(params, mode, amplitudes, args.samples, args.seed, folder)
    for mode, sndr in curves.items():
        print(f"{mode}: peak SNDR {sndr.max():.2f} dB at {amplitudes[sndr.argmax()]:+.0f} dBFS, "
              f"0 dB SNDR extrapolated to {peak_crossing(amplitudes, sndr):.1f} dBFS", flush=True)

    # Draw the curves
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=110)
    for mode, sndr in curves.items():
        line, = axes.plot(amplitudes, sndr, marker="o", markersize=3, label=f"{mode} mode")
        axes.axhline(LIMITS[mode], color=line.get_color(), linestyle=":", linewidth=1)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(f"Model, {args.label}", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.plot)
    print(f"wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
