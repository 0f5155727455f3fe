"""Bias start-up time from the startup bench's waveforms."""

import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import emit, read_wrdata  # noqa: E402

WAVES = "startup.txt"
MODES = (("precise", 5e-6), ("fast", 20e-6))
TOLERANCE = 0.02
FINAL_SPAN = 4e-6


class StartupError(RuntimeError):
    """The record cannot give a start-up time."""


class NotSettled(StartupError):
    """The bias did not reach a usable, steady current within the record."""


def settle_time(time, current, nominal):
    """Return the time after which the current stays within 2% of its final value.

    The final value is the mean over the last 4 us of the record. A final value
    outside half to twice the nominal unit current means that the core did not
    start or runs wild, and raises StartupError.
    """
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if time.size < 2 or time[-1] - time[0] <= FINAL_SPAN:
        raise StartupError("record too short to take a final value")
    final = float(current[time >= time[-1] - FINAL_SPAN].mean())
    if not 0.5 * nominal <= final <= 2.0 * nominal:
        raise NotSettled(f"final current {final * 1e6:.3g} uA, expected near {nominal * 1e6:.3g} uA")
    outside = numpy.flatnonzero(numpy.abs(current - final) > TOLERANCE * final)
    if outside.size == 0:
        return float(time[0]), final
    last = int(outside[-1])
    if last == time.size - 1:
        raise NotSettled("current still outside 2% at the end of the record")
    return float(time[last + 1]), final


def main(folder):
    path = Path(folder) / WAVES
    print(f"reading {path}", flush=True)
    columns = read_wrdata(path, len(MODES))
    worst = 0.0
    for (mode, nominal), (time, current) in zip(MODES, columns):
        # Report a bias that never settles as the record length, a lower bound that fails the row
        try:
            settled, final = settle_time(time, current, nominal)
            print(f"{mode}: unit current {final * 1e6:.3f} uA, settled at {settled * 1e6:.3f} us", flush=True)
        except NotSettled as error:
            settled = float(time[-1])
            print(f"{mode}: not settled within the record ({error}), so the figure is the record length", flush=True)
        worst = max(worst, settled)
    emit("settle_us", worst * 1e6)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except (StartupError, ValueError) as error:
        print(f"startup_post: {error}", file=sys.stderr)
        sys.exit(1)
