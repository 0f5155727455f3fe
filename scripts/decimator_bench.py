#!/usr/bin/env python3
"""Decimator RTL in Icarus against the reference equations, word by word."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decimator_reference as reference  # noqa: E402
import icarus  # noqa: E402
from waves import emit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/cancel.sv", "rtl/sinc3.sv", "rtl/decimator.sv"]
BENCH = "benches/decimator_tb.sv"
MODEL = "scripts/model.py"
SINE_SAMPLES = 16384
RAMP_STEPS = 16
RAMP_STEP_SAMPLES = 1024
RANDOM_SAMPLES = 4096
SEED = 20261223
TIME_LIMIT = 600
SHOWN = 5


class BenchError(RuntimeError):
    """The bench could not produce a trustworthy comparison."""


def model_record(model, samples, folder):
    """The model's -6 dBFS sine record, with its own 32 reset cycles and lead-in at the start."""
    model = Path(model)
    if not model.is_absolute():
        model = ROOT / model
    if not model.is_file():
        raise BenchError(f"{model}: no such model script")
    path = Path(folder).resolve() / "model_bits.txt"
    command = [sys.executable, str(model), "--params", "model/ideal.json", "--mode", "precise",
               "--stimulus", "sine", "--amplitude-dbfs", "-6", "--samples", str(samples),
               "--reset-cycles", "32", "--bits", str(path)]
    print("running " + " ".join(command), flush=True)
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    done = subprocess.run(command, cwd=model.parent.parent, env=environment, capture_output=True, text=True,
                          timeout=TIME_LIMIT)
    if done.returncode != 0:
        raise BenchError(f"the model failed ({done.returncode}): {done.stderr.strip()[-400:]}")
    rst, c1, c2 = reference.read_bits(path)
    # The model adds its reset and lead-in cycles to the analysed record
    if len(rst) < samples:
        raise BenchError(f"the model wrote {len(rst)} samples, fewer than {samples}")
    if not rst[0] or rst[-1]:
        raise BenchError("the model's record does not start in reset and end out of it")
    return rst, c1, c2


def ramp_record(steps, step_samples, generator):
    """DC staircase from -0.95 to +0.95 of full scale in c1 by first-order pulse density, random c2."""
    levels = numpy.repeat(numpy.linspace(-0.95, 0.95, steps), step_samples)
    c1 = numpy.zeros(len(levels), dtype=numpy.int64)
    state = 0.0
    for index, level in enumerate(levels):
        c1[index] = state >= 0
        state += level - (2 * c1[index] - 1)
    c2 = generator.integers(0, 2, len(levels))
    return numpy.zeros(len(levels), dtype=numpy.int64), c1, c2


def random_record(samples, generator):
    """Independent random bits, which reach every cancelled level from -5 to +5."""
    return (numpy.zeros(samples, dtype=numpy.int64), generator.integers(0, 2, samples),
            generator.integers(0, 2, samples))


def reset_gap(samples):
    """Reset lines with the bitstreams toggling, which the decimator must ignore."""
    toggling = numpy.arange(samples) % 2
    return numpy.ones(samples, dtype=numpy.int64), toggling, 1 - toggling


def assemble(parts):
    return tuple(numpy.concatenate([part[column] for part in parts]) for column in range(3))


def stimulus(model, folder):
    """Model sine, a reset, the ramp's first half, a one-sample reset, its second half, a reset, random bits."""
    generator = numpy.random.default_rng(SEED)
    sine = model_record(model, SINE_SAMPLES, folder)
    ramp = ramp_record(RAMP_STEPS, RAMP_STEP_SAMPLES, generator)
    half = len(ramp[0]) // 2 + 77
    first = tuple(column[:half] for column in ramp)
    second = tuple(column[half:] for column in ramp)
    return assemble([sine, reset_gap(5), first, reset_gap(1), second, reset_gap(3),
                     random_record(RANDOM_SAMPLES, generator)])


def simulate(bits, folder, root=ROOT):
    """Run the testbench on a record file and return its output."""
    folder = Path(folder)
    sources = [Path(root) / path for path in RTL] + [ROOT / BENCH]
    return icarus.run(sources, folder / "decimator_tb.vvp", [f"+bits={Path(bits).resolve()}"], TIME_LIMIT, BenchError)


def parse_output(text, samples):
    """Strobed words and unknown outputs as (sample, value) and samples; the run must reach its last line."""
    words, unknown, finished = [], [], None
    for line in text.splitlines():
        line = line.strip()
        if not line or "$finish called" in line:
            continue
        if match := re.fullmatch(r"word sample=(\d+) value=(-?\d+)", line):
            words.append((int(match[1]), int(match[2])))
        elif match := re.fullmatch(r"unknown sample=(\d+) .*", line):
            unknown.append(int(match[1]))
        elif match := re.fullmatch(r"done samples=(\d+)", line):
            finished = int(match[1])
        else:
            raise BenchError(f"unexpected testbench output: {line!r}")
    if finished is None:
        raise BenchError("the testbench did not finish")
    if finished != samples:
        raise BenchError(f"the testbench read {finished} samples of {samples}")
    return words, unknown


def compare(expected, words, unknown):
    """Failures (wrong, missing or extra words and unknown outputs) and a description of the first ones."""
    wanted = dict(expected)
    given = dict(words)
    problems = []
    if len(given) != len(words):
        problems.append("the testbench reported one sample twice")
    for sample, value in expected:
        if sample not in given:
            problems.append(f"sample {sample}: no word, reference {value}")
        elif given[sample] != value:
            problems.append(f"sample {sample}: word {given[sample]}, reference {value}")
    for sample, value in words:
        if sample not in wanted:
            problems.append(f"sample {sample}: word {value} strobed where the reference has none")
    problems += [f"sample {sample}: unknown output" for sample in unknown]
    return len(problems), problems


def run(folder, model=MODEL, root=ROOT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rst, c1, c2 = stimulus(model, folder)
    path = folder / "bits.txt"
    reference.write_bits(path, rst, c1, c2)
    print(f"record of {len(rst)} samples with {len(reference.releases(rst))} releases of reset", flush=True)

    expected = reference.words(rst, c1, c2)
    values = numpy.array([value for _, value in expected]) / 2 ** 21
    print(f"reference: {len(expected)} words from {values.min():+.3f} to {values.max():+.3f} of full scale", flush=True)
    y = reference.cancelled(c1, c2)
    start, end = reference.releases(rst)[0]
    triple = numpy.cumsum(numpy.cumsum(numpy.cumsum(y[start + 2:end])))
    print(f"the triple sum of y after the first release reaches {numpy.abs(triple).max() / 2 ** 24:.0f} "
          "times the 25-bit range, so the integrators wrap", flush=True)

    return check(path, expected, folder, root)


def check(path, expected, folder, root=ROOT):
    """Failures and words compared for the RTL under root on a record file."""
    print("simulating the RTL in Icarus", flush=True)
    samples = len(Path(path).read_text().splitlines())
    words, unknown = parse_output(simulate(path, folder, root), samples)
    failures, problems = compare(expected, words, unknown)
    print(f"RTL: {len(words)} words, {len(unknown)} samples with unknown outputs", flush=True)
    for problem in problems[:SHOWN]:
        print(f"mismatch {problem}", flush=True)
    return failures, len(expected)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "decimator")))
    parser.add_argument("--model", default=MODEL, help="model script, run from its own project root")
    parser.add_argument("--root", default=str(ROOT), help="project root whose rtl/ is simulated")
    args = parser.parse_args(argv)
    try:
        failures, compared = run(args.dir, args.model, Path(args.root))
    except (BenchError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"no figure: {error}", file=sys.stderr)
        return 1
    emit("failures", failures)
    emit("compared", compared)
    return 0


if __name__ == "__main__":
    sys.exit(main())
