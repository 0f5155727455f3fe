#!/usr/bin/env python3
"""Decimated output of a whole-modulator run."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import RailError, crossings, emit, rail_guard, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FULL_SCALE = 0.9
WORD_SCALE = 2 ** 21
# A word covers 3 * 128 - 2 cancelled samples, and the cancellation reaches two samples further back
SPAN = 3 * 128 - 2 + 2
RTL = ["rtl/cancel.sv", "rtl/sinc3.sv", "rtl/decimator.sv", "benches/decimator_tb.sv"]
SIGNALS = ["clk", "c1", "c2", "rst", "vinp", "vinn", "u1p", "u1n", "u2p", "u2n", "vcmi", "sum1a", "sum1b", "sum2a", "sum2b"]
COMMON_MODES = {"loop 1 output": ("u1p", "u1n"), "loop 2 output": ("u2p", "u2n"),
                "loop 1 summing node": ("sum1a", "sum1b"), "loop 2 summing node": ("sum2a", "sum2b")}
# A run is refused if a common mode moves more than RESET_DRIFT_MV in any of the last cycles of the reset.
# In the schematic's fast-mode run at tt they still move up to 1.7 mV a cycle at the end of a 20-cycle
# hold, and the first word stayed within 0.001 % of full scale of that after a 32-cycle hold. Over the
# first eight cycles they move 5 mV to 75 mV a cycle. Several cycles are read because the common modes
# overshoot and turn, so one cycle can show no movement while they are still far from settled.
RESET_DRIFT_MV = 3.0
RESET_CYCLES = 3
# OTA1's current sources and the rail each one needs its headroom from
HEADROOM_NETS = {"tail": "vdd", "topp": "vdd", "topn": "vdd", "foldp": "ground", "foldn": "ground"}
HEADROOM_MV = 50.0


class WindowError(RuntimeError):
    """The decimated word would rest on samples taken before the reset was released."""


class DriftError(WindowError):
    """The common modes were still moving when the reset was released."""


def operating_point(path):
    """Every vector of a one-point ASCII rawfile, by name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    for index, line in enumerate(lines):
        if line.strip() in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + row].split()[1] for row in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
        numbers = [float(word) for word in values[1:]]
    except (KeyError, ValueError, IndexError):
        raise ValueError(f"{path}: not an ASCII rawfile of one operating point") from None
    if points != 1 or values[0] != "0" or len(numbers) != count or not all(map(numpy.isfinite, numbers)):
        raise ValueError(f"{path}: expected one point of {count} finite values")
    return dict(zip(names, numbers))


def ota1_headroom_mv(point):
    """Voltage across each current source of OTA1 at t = 0, by the extracted or the schematic net names."""
    if "v(vdd)" not in point:
        raise ValueError("the operating point has no v(vdd)")
    headroom = {}
    for net, rail in HEADROOM_NETS.items():
        found = [name for name in (f"v(xdut.xint1.xamp_{net})", f"v(xdut.xint1.xamp.{net})") if name in point]
        if len(found) != 1:
            raise ValueError(f"the operating point holds {len(found)} of OTA1's {net} nets under either naming")
        level = point[found[0]]
        headroom[net] = 1e3 * (point["v(vdd)"] - level if rail == "vdd" else level)
    return headroom


def check_headroom(folder):
    headroom = ota1_headroom_mv(operating_point(Path(folder) / "operating_point.raw"))
    least = min(headroom, key=headroom.get)
    print(f"OTA1 at t = 0: least headroom {headroom[least]:.0f} mV, at {least}", flush=True)
    if headroom[least] < HEADROOM_MV:
        raise ValueError(f"OTA1's {least} current source has {headroom[least]:.1f} mV across it at t = 0, "
                         f"less than {HEADROOM_MV:.0f} mV, so it carries no current")


def clock_edges(time, clock, threshold, rising=False):
    """Falling (or rising) edges of the clock, which must occur at least once."""
    edges = crossings(time, clock, threshold, rising)
    if edges.size == 0:
        raise ValueError(f"the clock never {'rises' if rising else 'falls'}")
    return edges


def sample(time, values, instants):
    return numpy.interp(instants, time, values)


def bitstreams(columns, vdd):
    """Sample rst, c1 and c2 at each falling clock edge, as the decimator does."""
    time, clock = columns["clk"]
    edges = clock_edges(time, clock, vdd / 2)
    bits = {name: (sample(*columns[name], edges) > vdd / 2).astype(int) for name in ("rst", "c1", "c2")}
    return edges, bits


def summing_shift_mv(columns, vdd, release_time):
    """Worst distance of either integrator's summing-node common mode from vcmi at the end of phase 2."""
    time, clock = columns["clk"]
    step = time[1] - time[0]
    ends = clock_edges(time, clock, vdd / 2, rising=True) - step
    ends = ends[ends > release_time]
    if ends.size == 0:
        raise ValueError("no phase 2 ends after the release")
    reference = sample(*columns["vcmi"], ends)
    worst = 0.0
    for first, second in (("sum1a", "sum1b"), ("sum2a", "sum2b")):
        common = (sample(*columns[first], ends) + sample(*columns[second], ends)) / 2
        worst = max(worst, float(numpy.max(numpy.abs(common - reference))))
    return 1e3 * worst


def reset_drift_mv(columns, vdd, release_time):
    """Largest move of each common mode in one cycle, over the last RESET_CYCLES cycles wholly in reset.

    Each cycle is read at the end of its phase 2."""
    time, clock = columns["clk"]
    step = time[1] - time[0]
    ends = clock_edges(time, clock, vdd / 2, rising=True) - step
    ends = ends[ends < release_time]
    if ends.size < RESET_CYCLES + 1:
        raise DriftError(f"{ends.size} cycles end in reset, too few to show the common modes settled")
    drift = {}
    for name, (first, second) in COMMON_MODES.items():
        level = (sample(*columns[first], ends[-RESET_CYCLES - 1:]) + sample(*columns[second], ends[-RESET_CYCLES - 1:])) / 2
        drift[name] = 1e3 * float(numpy.max(numpy.abs(numpy.diff(level))))
    return drift


def check_settled(drift, bound=RESET_DRIFT_MV):
    worst = max(drift, key=drift.get)
    print(f"common modes at the release: the {worst} moved up to {drift[worst]:.3f} mV a cycle over the last "
          f"{RESET_CYCLES} reset cycles", flush=True)
    if drift[worst] > bound:
        raise DriftError(f"the {worst} common mode moved {drift[worst]:.3f} mV in one of the last {RESET_CYCLES} "
                         f"reset cycles, more than {bound} mV, so the common-mode feedback had not settled")


def release_index(rst):
    """First sample after the last one taken in reset."""
    held = numpy.nonzero(rst)[0]
    if held.size == 0:
        raise WindowError("the run never held the reset, so nothing marks its release")
    if held[-1] + 1 >= len(rst):
        raise WindowError("the reset is never released")
    return int(held[-1]) + 1


def replay(bits, folder):
    """Run the decimator RTL on the bitstreams in Icarus and return its words as (sample, value)."""
    folder = Path(folder)
    stream = folder / "bits.txt"
    stream.write_text("".join(f"{r} {a} {b}\n" for r, a, b in zip(bits["rst"], bits["c1"], bits["c2"])))
    binary = folder / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *[str(ROOT / path) for path in RTL]], check=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+bits={stream}"], check=True, capture_output=True, text=True)
    return parse_words(done.stdout)


def parse_words(text):
    words, finished = [], False
    for line in text.splitlines():
        if line.startswith(("error", "unknown")):
            raise ValueError(f"decimator replay: {line}")
        if match := re.fullmatch(r"word sample=(\d+) value=(-?\d+)", line.strip()):
            words.append((int(match[1]), int(match[2])))
        elif line.startswith("done samples="):
            finished = True
    if not finished:
        raise ValueError("decimator replay did not finish")
    return words


def first_complete(words, release):
    """The first word marked valid, refused if its window holds a sample from before the release."""
    if not words:
        raise WindowError("the decimator gave no complete word within the run")
    index, value = words[0]
    start = index - SPAN + 1
    if start < release:
        raise WindowError(f"the word at sample {index} spans samples from {start}, before the release at {release}")
    return index, value


def figures(folder, vdd):
    """Input, decimated value and error (its size and its sign) of the first complete word, in units of full scale."""
    check_headroom(folder)
    columns = dict(zip(SIGNALS, read_wrdata(Path(folder) / "modulator.dat", len(SIGNALS))))
    rail_guard({name: columns[name][1] for name in ("u1p", "u1n", "u2p", "u2n")}, vdd)
    edges, bits = bitstreams(columns, vdd)
    release = release_index(bits["rst"])
    check_settled(reset_drift_mv(columns, vdd, edges[release - 1]))
    index, value = first_complete(replay(bits, folder), release)
    window = edges[index - SPAN + 1:index + 1]
    applied = numpy.mean(sample(*columns["vinp"], window) - sample(*columns["vinn"], window)) / FULL_SCALE
    decimated = value / WORD_SCALE
    print(f"first complete word at sample {index}, {index - release} after the release", flush=True)
    # The row asks for the word within 1 % of full scale of the input, so its figure is the distance;
    # the signed error is printed beside it for the docs.
    signed = 100 * (decimated - applied)
    return {"input_fs": applied, "decimated_fs": decimated, "error_pct_fs": abs(signed),
            "signed_error_pct_fs": signed, "sum_cm_shift_mv": summing_shift_mv(columns, vdd, edges[release - 1]),
            "word_sample": index}


def supply_power_mw(folder, vdd):
    """Mean supply power from the current that the deck averaged over the run."""
    path = Path(folder) / "supply.txt"
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    words = path.read_text().split()
    if len(words) != 1:
        raise ValueError(f"{path}: expected one number, found {words[:4]}")
    current = float(words[0])
    if not numpy.isfinite(current) or current >= 0:
        raise ValueError(f"{path}: the supply delivered no current ({current})")
    return -current * vdd * 1e3


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["precise", "fast"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    if not args.dir or not numpy.isfinite(args.vdd):
        parser.error("give --dir and --vdd, or run under signoff")
    print(f"reading the {args.mode}-mode run in {args.dir}", flush=True)
    try:
        results = figures(args.dir, args.vdd)
        if args.mode == "fast":
            results["power_mw"] = supply_power_mw(args.dir, args.vdd)
    except (RailError, WindowError, ValueError, subprocess.CalledProcessError) as error:
        print(f"no figure: {error}", file=sys.stderr)
        return 1
    results.pop("word_sample")
    for name, value in results.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
