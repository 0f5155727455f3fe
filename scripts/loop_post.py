"""Phase margins from the loop bench's double-injection run."""

import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import RailError, emit, rail_guard, read_wrdata  # noqa: E402

OPERATING_POINT = "loop_op.txt"
LOOP_GAIN = "loop_ac.txt"

# Order of the cases in the deck
CASES = [
    (mode, stage, phase)
    for mode in ("precise", "fast")
    for stage in (1, 2)
    for phase in ("integrating", "holding")
]


class LoopError(RuntimeError):
    """A loop gain that gives no phase margin."""


def phase_margin(frequency, gain):
    """Return (crossover frequency, phase margin in degrees) of a complex loop gain.

    The loop gain must exceed 1 at the lowest frequency with a phase near 0
    (negative feedback), and fall through 1 within the sweep. Where it crosses
    1 more than once, the least margin is returned.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    gain = numpy.asarray(gain, dtype=complex)
    magnitude = numpy.abs(gain)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    if magnitude[0] <= 1.0:
        raise LoopError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, no crossover to measure")
    if abs(phase[0]) > 90.0:
        raise LoopError(f"phase {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, the loop is not negative feedback")
    crossings = numpy.flatnonzero((magnitude[:-1] > 1.0) & (magnitude[1:] <= 1.0))
    if crossings.size == 0:
        raise LoopError("loop gain never falls through 1 within the sweep")
    worst = None
    for index in crossings:
        low, high = numpy.log(magnitude[index]), numpy.log(magnitude[index + 1])
        share = low / (low - high)
        log_frequency = numpy.log(frequency[index]) + share * numpy.log(frequency[index + 1] / frequency[index])
        margin = 180.0 + phase[index] + share * (phase[index + 1] - phase[index])
        if worst is None or margin < worst[1]:
            worst = (float(numpy.exp(log_frequency)), float(margin))
    return worst


def main(folder, vdd):
    folder = Path(folder)
    print(f"reading {folder / OPERATING_POINT}", flush=True)
    outputs = read_wrdata(folder / OPERATING_POINT, 2 * len(CASES))
    signals = {}
    for (mode, stage, phase), positive, negative in zip(CASES, outputs[0::2], outputs[1::2]):
        name = f"OTA{stage} {phase} {mode}"
        signals[f"{name} outp"] = positive[1]
        signals[f"{name} outn"] = negative[1]
    rail_guard(signals, vdd)

    print(f"reading {folder / LOOP_GAIN}", flush=True)
    columns = read_wrdata(folder / LOOP_GAIN, 2 * len(CASES))
    margins = {"precise": [], "fast": []}
    for (mode, stage, phase), real, imaginary in zip(CASES, columns[0::2], columns[1::2]):
        crossover, margin = phase_margin(real[0], real[1] + 1j * imaginary[1])
        print(f"OTA{stage} {phase} {mode}: crossover {crossover / 1e6:.2f} MHz, margin {margin:.1f} deg", flush=True)
        margins[mode].append(margin)
    emit("pm_precise_deg", min(margins["precise"]))
    emit("pm_fast_deg", min(margins["fast"]))


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."), float(os.environ["SIGNOFF_VDD"]))
    except (LoopError, RailError, ValueError, KeyError) as error:
        print(f"loop_post: {error}", file=sys.stderr)
        sys.exit(1)
