#!/usr/bin/env python3
"""Recovery of both loops from a mode change and from an overload."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import RailError, crossings, emit, rail_guard, read_wrdata  # noqa: E402

SIGNALS = ["clk", "speed", "rst", "vinp", "vinn", "u1p", "u1n", "u2p", "u2n",
           "sum1a", "sum1b", "sum2a", "sum2b", "vbn"]
FULL_SCALE = 0.9
# Every level is read 1 ns before the clock edge that ends its phase.
LEAD = 1e-9
# The settled level of a segment is the mean of its last 8 cycles.
WINDOW = 8
COMMON_BAND = 0.020
SWING = 0.7
# The reset is shorter than in the modulator benches, so the output common modes must have stopped moving before it ends.
RESET_CYCLES = 4
RESET_DRIFT = 0.002
STOP_TOLERANCE = 1e-9

COMMON = {"cm1": "loop 1 output common mode", "cm2": "loop 2 output common mode",
          "sum1": "loop 1 summing-node common mode", "sum2": "loop 2 summing-node common mode"}
DIFFERENTIAL = {"u1": "loop 1 differential output", "u2": "loop 2 differential output"}
DESCRIPTION = {**COMMON, **DIFFERENTIAL}


class RecoveryError(RuntimeError):
    """The run does not hold the sequence that the figures need."""


def cycle_samples(columns, vdd):
    """Per clock cycle: the input at the end of phase 1, everything else at the end of phase 2."""
    time, clock = columns["clk"]
    falls = crossings(time, clock, vdd / 2, rising=False)
    rises = crossings(time, clock, vdd / 2, rising=True)
    later = numpy.searchsorted(rises, falls)
    falls = falls[later < rises.size]
    rises = rises[later[later < rises.size]]
    if falls.size == 0:
        raise RecoveryError("the run holds no complete clock cycle")
    first, second = falls - LEAD, rises - LEAD

    def at(name, instants):
        return numpy.interp(instants, *columns[name])

    return {
        "end": rises,
        "x": (at("vinp", first) - at("vinn", first)) / FULL_SCALE,
        "rst": at("rst", second),
        "cm1": (at("u1p", second) + at("u1n", second)) / 2,
        "cm2": (at("u2p", second) + at("u2n", second)) / 2,
        "sum1": (at("sum1a", second) + at("sum1b", second)) / 2,
        "sum2": (at("sum2a", second) + at("sum2b", second)) / 2,
        "u1": at("u1p", second) - at("u1n", second),
        "u2": at("u2p", second) - at("u2n", second),
        "vbn": at("vbn", second),
        "sides": {name: at(name, second) for name in ("u1p", "u1n", "u2p", "u2n")},
    }


def cycles_to_recover(outside, window=WINDOW):
    """Cycles counted from the event up to the last one that ends outside the band, 0 if none does.

    None when a cycle of the last `window` ends outside, so the signal never stayed in band within the run.
    """
    outside = numpy.asarray(outside, dtype=bool)
    if outside.size <= window:
        raise RecoveryError(f"a segment of {outside.size} cycles leaves no {window}-cycle settled window")
    late = numpy.nonzero(outside)[0]
    if late.size == 0:
        return 0
    last = int(late[-1]) + 1
    return last if last <= outside.size - window else None


def segment_recovery(segment):
    """Settled level and recovery in cycles of every signal over one segment that starts at its event."""
    results = {}
    for name in COMMON:
        values = segment[name]
        settled = float(numpy.mean(values[-WINDOW:]))
        results[name] = (settled, cycles_to_recover(numpy.abs(values - settled) > COMMON_BAND))
    for name in DIFFERENTIAL:
        results[name] = (0.0, cycles_to_recover(numpy.abs(segment[name]) > SWING))
    return results


def slowest(results):
    """The signal that recovered last and its cycles, or the signals that never recovered and None."""
    missing = [name for name, (_, cycles) in results.items() if cycles is None]
    if missing:
        return missing, None
    name = max(results, key=lambda key: results[key][1])
    return [name], results[name][1]


def take(samples, start, stop):
    return {name: samples[name][start:stop] for name in (*COMMON, *DIFFERENTIAL, "vbn")}


def release_cycle(samples, vdd):
    held = samples["rst"] > vdd / 2
    if not held[0]:
        raise RecoveryError("the run does not start in reset")
    if held.all():
        raise RecoveryError("the reset is never released")
    release = int(numpy.argmin(held))
    if held[release:].any():
        raise RecoveryError("the reset is asserted again after its release")
    return release


def reset_drift(samples, release):
    """Largest movement of either output common mode over the last cycles of the reset."""
    if release < RESET_CYCLES:
        raise RecoveryError(f"the reset lasts {release} cycles, fewer than {RESET_CYCLES}")
    return max(float(numpy.ptp(samples[name][release - RESET_CYCLES:release])) for name in ("cm1", "cm2"))


def speed_event(columns, vdd):
    time, speed = columns["speed"]
    rises = crossings(time, speed, vdd / 2, rising=True)
    falls = crossings(time, speed, vdd / 2, rising=False)
    if rises.size + falls.size != 1:
        raise RecoveryError(f"speed changes {rises.size + falls.size} times, expected once")
    return float(rises[0] if rises.size else falls[0])


def overload_cycles(samples):
    """First and last cycle of the one run of cycles that sample an input beyond full scale."""
    beyond = numpy.nonzero(numpy.abs(samples["x"]) > 1)[0]
    if beyond.size == 0:
        raise RecoveryError("no cycle samples an input beyond full scale")
    if beyond[-1] - beyond[0] + 1 != beyond.size:
        raise RecoveryError("the input goes beyond full scale more than once")
    return int(beyond[0]), int(beyond[-1])


def report(event, results):
    for name, (settled, cycles) in results.items():
        state = "never back in band" if cycles is None else f"{cycles} cycles"
        level = f", settled at {settled:.4f} V" if name in COMMON else ""
        print(f"{event}: {DESCRIPTION[name]} {state}{level}", flush=True)
    names, cycles = slowest(results)
    if cycles is None:
        print(f"{event}: no figure, because the {', '.join(DESCRIPTION[name] for name in names)} did not "
              f"stay in band for the last {WINDOW} cycles of the segment", flush=True)
    else:
        print(f"{event}: the {DESCRIPTION[names[0]]} recovered last", flush=True)
    return cycles


def jump_mv(segment, names, reference):
    return 1e3 * max(float(numpy.max(numpy.abs(segment[name] - reference[name]))) for name in names)


def planned_stop(folder):
    """End of the run as the deck planned it, so that a run cut short is refused."""
    path = Path(folder) / "stop.txt"
    if not path.is_file():
        raise RecoveryError(f"{path}: no such file")
    words = path.read_text().split()
    try:
        stop = float(words[0]) if len(words) == 1 else float("nan")
    except ValueError:
        stop = float("nan")
    if not numpy.isfinite(stop) or stop <= 0:
        raise RecoveryError(f"{path}: expected one positive time, found {words[:4]}")
    return stop


def figures(folder, vdd):
    """Recovery figures of the run, with None for an event that did not recover."""
    stop = planned_stop(folder)
    columns = dict(zip(SIGNALS, read_wrdata(Path(folder) / "recovery.dat", len(SIGNALS))))
    ended = float(columns["clk"][0][-1])
    if ended < stop - STOP_TOLERANCE:
        raise RecoveryError(f"the run ends at {1e6 * ended:.3f} us, short of the planned {1e6 * stop:.3f} us")
    samples = cycle_samples(columns, vdd)
    count = samples["end"].size

    release = release_cycle(samples, vdd)
    drift = reset_drift(samples, release)
    print(f"reset released in cycle {release}, output common modes moved {1e3 * drift:.2f} mV over its last "
          f"{RESET_CYCLES}", flush=True)
    if drift > RESET_DRIFT:
        raise RecoveryError(f"the common-mode feedback had not settled when the reset was released "
                            f"({1e3 * drift:.2f} mV over the last {RESET_CYCLES} cycles)")

    change = speed_event(columns, vdd)
    first = int(numpy.searchsorted(samples["end"], change))
    start, stop = overload_cycles(samples)
    if not first < start:
        raise RecoveryError("the overload starts before the mode change")
    if stop + 1 >= count:
        raise RecoveryError("the input is still beyond full scale at the end of the run")
    if first - WINDOW < release:
        raise RecoveryError(f"fewer than {WINDOW} cycles run between the release and the mode change")
    print(f"mode change in cycle {first}, overload of {numpy.max(numpy.abs(samples['x'][start:stop + 1])):.3f} "
          f"of full scale in cycles {start} to {stop}, {count} cycles in all", flush=True)

    before = take(samples, first - WINDOW, first)
    changed = take(samples, first, start)
    overloaded = take(samples, start, count)
    returned = take(samples, stop + 1, count)
    # guard the settled windows only, because the overload drives the outputs to the rails
    for low, high in ((first - WINDOW, first), (start - WINDOW, start), (count - WINDOW, count)):
        rail_guard({name: values[low:high] for name, values in samples["sides"].items()}, vdd)

    for event, low, high in (("mode change", first, start), ("overload", start, count)):
        sides = numpy.concatenate([values[low:high] for values in samples["sides"].values()])
        print(f"{event}: outputs from {sides.min():.3f} V to {sides.max():.3f} V at the ends of phase 2", flush=True)

    mode = segment_recovery(changed)
    overload = segment_recovery(returned)
    level_before = {name: float(numpy.mean(before[name])) for name in (*COMMON, "vbn")}
    level_final = {name: settled for name, (settled, _) in overload.items()}
    informative = {
        "vbn_step_mv": 1e3 * (float(numpy.mean(changed["vbn"][-WINDOW:])) - level_before["vbn"]),
        "mode_cm_jump_mv": jump_mv(changed, ("cm1", "cm2"), level_before),
        "mode_sum_jump_mv": jump_mv(changed, ("sum1", "sum2"), level_before),
        "overload_cm_jump_mv": jump_mv(overloaded, ("cm1", "cm2"), level_final),
    }
    return {"mode_change_cycles": report("mode change", mode),
            "overload_cycles": report("overload", overload), **informative}


def analysis_seconds(folder):
    """CPU seconds of the simulation as ngspice reported them, or None."""
    path = Path(folder) / "usage.txt"
    if not path.is_file():
        return None
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", path.read_text(errors="replace"))
    return float(match[1]) if match else None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    if not args.dir or not numpy.isfinite(args.vdd):
        parser.error("give --dir and --vdd, or run under signoff")
    print(f"reading the recovery run in {args.dir}", flush=True)
    try:
        results = figures(args.dir, args.vdd)
    except (RailError, RecoveryError, ValueError) as error:
        print(f"no figure: {error}", file=sys.stderr)
        return 1
    seconds = analysis_seconds(args.dir)
    if seconds is not None:
        print(f"bench took {seconds:.0f} CPU-s in ngspice", flush=True)
    missing = [name for name, value in results.items() if value is None]
    for name, value in results.items():
        if value is not None:
            emit(name, value)
    if missing:
        print(f"no figure for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
