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
EVENT_LENGTHS = (1, 2, 8)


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
    """Model sine, a reset, the ramp's first half, a one-sample reset, its second half, a reset, random bits.

    The sine record comes back on its own too, because it leads the whole record and the event case reuses it."""
    generator = numpy.random.default_rng(SEED)
    sine = model_record(model, SINE_SAMPLES, folder)
    ramp = ramp_record(RAMP_STEPS, RAMP_STEP_SAMPLES, generator)
    half = len(ramp[0]) // 2 + 77
    first = tuple(column[:half] for column in ramp)
    second = tuple(column[half:] for column in ramp)
    record = assemble([sine, reset_gap(5), first, reset_gap(1), second, reset_gap(3),
                       random_record(RANDOM_SAMPLES, generator)])
    return record, sine


def simulate(bits, folder, root=ROOT):
    """Run the testbench on a record file and return its output."""
    folder = Path(folder)
    sources = [Path(root) / path for path in RTL] + [ROOT / BENCH]
    return icarus.run(sources, folder / "decimator_tb.vvp", [f"+bits={Path(bits).resolve()}"], TIME_LIMIT, BenchError)


def rtl_words(path, folder, root=ROOT):
    """Words and unknown outputs of the RTL under root on a record file."""
    samples = len(Path(path).read_text().splitlines())
    return parse_output(simulate(path, folder, root), samples)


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
    """Failures and words compared on the whole record, then the event case on its sine record."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (rst, c1, c2), sine = stimulus(model, folder)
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

    failures, compared, words = check_words(path, expected, folder, root)

    # Reuse the words of the sine record, which leads the whole record, as the clean run
    clean = [(sample, value) for sample, value in words if sample < len(sine[0])]
    events = event_case(sine, folder, root, clean=clean)
    return failures, compared, events


def check(path, expected, folder, root=ROOT):
    """Failures and words compared for the RTL under root on a record file."""
    failures, compared, _ = check_words(path, expected, folder, root)
    return failures, compared


def check_words(path, expected, folder, root=ROOT):
    print("simulating the RTL in Icarus", flush=True)
    words, unknown = rtl_words(path, folder, root)
    failures, problems = compare(expected, words, unknown)
    print(f"RTL: {len(words)} words, {len(unknown)} samples with unknown outputs", flush=True)
    for problem in problems[:SHOWN]:
        print(f"mismatch {problem}", flush=True)
    return failures, len(expected), words


def reach_bound(length):
    """Most words that a disturbance of `length` consecutive cycles can change."""
    return -(-(length + reference.SPAN - 1) // reference.RATE)


def event_stride(length):
    """Distance between disturbances of one length: odd, so 128 in a row meet every alignment."""
    stride = length + reference.SPAN - 1
    return stride + 1 - stride % 2


def first_strobe(release):
    return release + reference.REACH + reference.RATE - 1


def alignment(sample, release):
    """Cycles from a disturbance's first cycle to the next word strobe at or after it."""
    return (first_strobe(release) - sample) % reference.RATE


def plan_events(samples, release, lengths=EVENT_LENGTHS):
    """Cases as (length, alignment, copy, first disturbed sample in the copy), every alignment once a length.

    Every word that a case can change must be valid and lie in its own copy of the record."""
    earliest = first_strobe(release) + reference.RATE + 1
    cases, copy, cursor = [], 0, earliest
    for length in lengths:
        stride = event_stride(length)
        latest = samples - length - reference.SPAN + 1
        if latest < earliest:
            raise BenchError(f"a record of {samples} samples holds no disturbance of {length} cycles")
        wanted = alignment(cursor, release)
        for _ in range(reference.RATE):
            start = cursor + (alignment(cursor, release) - wanted) % reference.RATE
            if start > latest:
                copy, cursor = copy + 1, earliest
                start = cursor + (alignment(cursor, release) - wanted) % reference.RATE
            cases.append((length, wanted, copy, start))
            cursor = start + stride
            wanted = (wanted - stride) % reference.RATE
    return cases


def disturbed_record(record, cases):
    """Copies of the record, each one's cases with c1 and c2 inverted, cut after the reach of the last case."""
    rst, c1, c2 = (numpy.asarray(column) for column in record)
    samples = len(rst)
    copies = cases[-1][2] + 1
    rst, c1, c2 = (numpy.tile(column, copies) for column in (rst, c1, c2))
    for length, _, copy, start in cases:
        span = slice(copy * samples + start, copy * samples + start + length)
        c1[span] ^= 1
        c2[span] ^= 1
    length, _, copy, start = cases[-1]
    end = copy * samples + start + event_stride(length)
    return rst[:end], c1[:end], c2[:end]


def words_changed(clean, disturbed, cases, samples):
    """Words changed by each case, and the changes outside every case's reach.

    A case owns the words from its first disturbed cycle up to the next case of its copy.
    Clean words are given within one copy of the record, disturbed ones over the whole disturbed record."""
    clean = dict(clean)
    copies = cases[-1][2] + 1
    length, _, copy, start = cases[-1]
    end = copy * samples + start + event_stride(length)
    expected = {index * samples + sample: value for index in range(copies) for sample, value in clean.items()
                if index * samples + sample < end}
    given = dict(disturbed)
    if len(given) != len(disturbed) or set(given) != set(expected):
        raise BenchError(f"the disturbed run strobed {len(disturbed)} words where the clean record gives {len(expected)}")
    changed = sorted(sample for sample in expected if given[sample] != expected[sample])

    bounds = [copy * samples + start for _, _, copy, start in cases]
    limits = bounds[1:] + [end]
    counts = []
    for index, (length, _, copy, start) in enumerate(cases):
        if index + 1 < len(cases) and cases[index + 1][2] != copy:
            limits[index] = (copy + 1) * samples
        counts.append(sum(bounds[index] <= sample < limits[index] for sample in changed))
    stray = len(changed) - sum(counts)
    return counts, stray


def event_summary(cases, counts, lengths=EVENT_LENGTHS):
    """Most words changed over the alignments of each length, and how many alignments reach it."""
    summary = {}
    for length in lengths:
        taken = [count for (case_length, _, _, _), count in zip(cases, counts) if case_length == length]
        alignments = sorted(case[1] for case in cases if case[0] == length)
        if alignments != list(range(reference.RATE)):
            raise BenchError(f"the cases of {length} cycles do not meet every alignment once")
        most = max(taken)
        summary[length] = (most, taken.count(most))
    return summary


def event_case(record, folder, root=ROOT, lengths=EVENT_LENGTHS, clean=None):
    """Words changed by L inverted cycles of c1 and c2 at every alignment, from the RTL on clean and disturbed records."""
    folder = Path(folder)
    rst = numpy.asarray(record[0])
    stretches = reference.releases(rst)
    if len(stretches) != 1 or stretches[0][1] != len(rst):
        raise BenchError("the event case needs a record with one release of reset, out of reset to its end")
    release = stretches[0][0]
    samples = len(rst)
    if clean is None:
        path = folder / "event_clean.txt"
        reference.write_bits(path, *record)
        print("simulating the clean record for the event case", flush=True)
        clean, unknown = rtl_words(path, folder, root)
        if unknown:
            raise BenchError(f"the clean record gave {len(unknown)} samples with unknown outputs")
    if any(sample % reference.RATE != first_strobe(release) % reference.RATE for sample, _ in clean):
        raise BenchError("the clean run strobes words off the decimation phase")

    cases = plan_events(samples, release, lengths)
    disturbed = disturbed_record(record, cases)
    path = folder / "event_bits.txt"
    reference.write_bits(path, *disturbed)
    print(f"event case: {len(cases)} disturbances of {', '.join(map(str, lengths))} cycles in "
          f"{cases[-1][2] + 1} copies of the sine record, {len(disturbed[0])} samples", flush=True)
    print("simulating the disturbed record in Icarus", flush=True)
    words, unknown = rtl_words(path, folder, root)
    if unknown:
        raise BenchError(f"the disturbed record gave {len(unknown)} samples with unknown outputs")
    counts, stray = words_changed(clean, words, cases, samples)
    summary = event_summary(cases, counts, lengths)
    for length, (most, reaching) in summary.items():
        print(f"{length} disturbed cycles: at most {most} words changed (bound {reach_bound(length)}), "
              f"at {reaching} of {reference.RATE} alignments", flush=True)
    return summary, stray


def event_problems(summary, stray):
    """Reasons for which the event case fails: a word beyond the bound, a bound never reached or a stray change."""
    problems = []
    for length, (most, _) in summary.items():
        bound = reach_bound(length)
        if most > bound:
            problems.append(f"{length} disturbed cycles changed {most} words, more than {bound}")
        elif most < bound:
            problems.append(f"{length} disturbed cycles changed at most {most} words, and no alignment reached {bound}")
    if stray:
        problems.append(f"{stray} words changed outside the reach of every disturbance")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "decimator")))
    parser.add_argument("--model", default=MODEL, help="model script, run from its own project root")
    parser.add_argument("--root", default=str(ROOT), help="project root whose rtl/ is simulated")
    args = parser.parse_args(argv)
    try:
        failures, compared, (summary, stray) = run(args.dir, args.model, Path(args.root))
    except (BenchError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"no figure: {error}", file=sys.stderr)
        return 1
    emit("failures", failures)
    emit("compared", compared)
    for length, (most, reaching) in summary.items():
        emit(f"words_changed_l{length}", most)
        emit(f"worst_alignments_l{length}", reaching)
    problems = event_problems(summary, stray)
    for problem in problems:
        print(f"event case failed: {problem}", file=sys.stderr)
    # The event case is judged by its own row (decimator.event_problems), so that a
    # wrong cancellation gives figures to fail rather than a run with no value.
    emit("event_problems", len(problems))
    return 0


if __name__ == "__main__":
    sys.exit(main())
