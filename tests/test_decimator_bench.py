"""Tests of the decimator bench."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(TESTS))
import decimator_bench as bench  # noqa: E402
import decimator_reference as reference  # noqa: E402
import mash_standin  # noqa: E402

STANDIN = str(TESTS / "mash_standin.py")


def short_record(path):
    """Sine and DC bitstreams of the ideal MASH with a reset at the start and one in the middle."""
    sine = mash_standin.mash_bits(mash_standin.sine(1200, -1, cycles=2), reset_cycles=32)
    dc = mash_standin.mash_bits(numpy.full(1000, -0.8), reset_cycles=3)
    rst, c1, c2 = (numpy.concatenate(pair) for pair in zip(sine, dc))
    reference.write_bits(path, rst, c1, c2)
    return reference.words(rst, c1, c2)


def rtl_copy(folder, old=None, new=None, patch=None):
    """A project root holding a copy of rtl/, changed by one replacement or a patch."""
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / patch)], cwd=folder, check=True)
    if old:
        path = folder / "rtl" / "cancel.sv"
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
    return folder


def test_clean_rtl_matches_the_reference(tmp_path):
    expected = short_record(tmp_path / "bits.txt")
    assert len(expected) == 12
    assert max(value for _, value in expected) > 0.6 * 2 ** 21
    assert min(value for _, value in expected) < -0.7 * 2 ** 21
    assert bench.check(tmp_path / "bits.txt", expected, tmp_path) == (0, 12)


def test_late_c2_is_caught(tmp_path):
    expected = short_record(tmp_path / "bits.txt")
    root = rtl_copy(tmp_path / "copy", patch="tests/faults/cancel_c2_late.patch")
    failures, compared = bench.check(tmp_path / "bits.txt", expected, tmp_path, root)
    assert compared == 12 and failures >= 10


def test_swapped_sign_is_caught(tmp_path):
    expected = short_record(tmp_path / "bits.txt")
    root = rtl_copy(tmp_path / "copy", "bit_value ? 4'sd1 : -4'sd1", "bit_value ? -4'sd1 : 4'sd1")
    failures, compared = bench.check(tmp_path / "bits.txt", expected, tmp_path, root)
    assert failures == compared == 12


def test_comparison_counts_wrong_missing_extra_and_unknown():
    expected = [(389, 100), (517, -200)]
    assert bench.compare(expected, [(389, 100), (517, -200)], []) == (0, [])
    assert bench.compare(expected, [(389, 100), (517, 200)], [])[0] == 1
    assert bench.compare(expected, [(389, 100)], [])[0] == 1
    assert bench.compare(expected, [(261, 5), (389, 100), (517, -200)], [])[0] == 1
    assert bench.compare(expected, [(389, 100), (517, -200)], [600, 601])[0] == 2


def test_testbench_output_is_read():
    text = "word sample=389 value=-2097152\nunknown sample=400 valid=x word=0\n" \
           "done samples=1000\nbenches/decimator_tb.sv:68: $finish called at 1 (1ps)\n"
    assert bench.parse_output(text, 1000) == ([(389, -2097152)], [400])


@pytest.mark.parametrize("text", [
    "word sample=389 value=17\n",
    "word sample=389 value=17\ndone samples=999\n",
    "word sample=389 value=1x\ndone samples=1000\n",
    "error: line 3 is not 'rst c1 c2'\n",
    "",
])
def test_garbled_or_short_testbench_output_fails(text):
    with pytest.raises(bench.BenchError):
        bench.parse_output(text, 1000)


def test_garbled_record_stops_the_testbench(tmp_path):
    (tmp_path / "bits.txt").write_text("1 0 0\n0 1 1\n0 1\n")
    with pytest.raises(bench.BenchError):
        bench.check(tmp_path / "bits.txt", [], tmp_path)


def test_whole_bench_on_the_stand_in(tmp_path, capsys):
    assert bench.main(["--dir", str(tmp_path), "--model", STANDIN]) == 0
    out = capsys.readouterr().out
    assert "failures = 0" in out
    compared = int(out.split("compared = ")[1].split()[0])
    assert compared >= 200
    for name, value in (("words_changed_l1", 3), ("words_changed_l2", 4), ("words_changed_l8", 4),
                        ("worst_alignments_l1", 128), ("event_problems", 0)):
        assert f"{name} = {value}\n" in out
    assert 1 <= int(out.split("worst_alignments_l8 = ")[1].split()[0]) <= 7


def failing_model(folder, body):
    script = folder / "scripts" / "model.py"
    script.parent.mkdir(parents=True)
    script.write_text("import sys\n" + body)
    return str(script)


@pytest.mark.parametrize("body", [
    "sys.exit(3)\n",
    "open(sys.argv[sys.argv.index('--bits') + 1], 'w').write('1 0 0\\n0 1\\n')\n",
    "open(sys.argv[sys.argv.index('--bits') + 1], 'w').write('1 0 0\\n' * 16384)\n",
    "open(sys.argv[sys.argv.index('--bits') + 1], 'w').write('1 0 0\\n' * 100)\n",
])
def test_failing_or_garbled_model_gives_no_figure(tmp_path, capsys, body):
    model = failing_model(tmp_path, body)
    assert bench.main(["--dir", str(tmp_path / "run"), "--model", model]) == 1
    assert "failures" not in capsys.readouterr().out


def test_missing_model_gives_no_figure(tmp_path, capsys):
    assert bench.main(["--dir", str(tmp_path), "--model", str(tmp_path / "model.py")]) == 1
    assert "failures" not in capsys.readouterr().out


def standin_sine(samples=2000, reset_cycles=32):
    return mash_standin.mash_bits(mash_standin.sine(samples, -6, cycles=3), reset_cycles)


@pytest.mark.parametrize("length, bound", [(1, 3), (2, 4), (8, 4), (129, 4), (130, 5)])
def test_reach_bound(length, bound):
    assert bench.reach_bound(length) == bound


@pytest.mark.parametrize("samples", [16432, 2000])
def test_plan_meets_every_alignment_once_within_its_copy(samples):
    cases = bench.plan_events(samples, 32)
    assert len(cases) == 3 * 128
    for length in bench.EVENT_LENGTHS:
        assert sorted(case[1] for case in cases if case[0] == length) == list(range(128))
    for index, (length, aligned, copy, start) in enumerate(cases):
        assert bench.alignment(start, 32) == aligned
        # No strobe before the third word, and every word within reach inside the copy
        assert start > 32 + 257
        assert start + length + 383 <= samples
        if index + 1 < len(cases) and cases[index + 1][2] == copy:
            assert cases[index + 1][3] >= start + length + 383


def test_alignment_counts_to_the_next_strobe():
    assert bench.alignment(32 + 385, 32) == 0
    assert bench.alignment(32 + 384, 32) == 1
    assert bench.alignment(32 + 386, 32) == 127


def test_record_too_short_for_a_disturbance_is_refused():
    with pytest.raises(bench.BenchError):
        bench.plan_events(600, 32)


def test_disturbed_record_inverts_exactly_the_planned_cycles():
    record = standin_sine()
    cases = bench.plan_events(len(record[0]), 32, lengths=(2,))
    rst, c1, c2 = bench.disturbed_record(record, cases)
    copies = cases[-1][2] + 1
    flipped = numpy.nonzero(c1 != numpy.tile(record[1], copies)[:len(c1)])[0]
    assert numpy.array_equal(flipped, numpy.nonzero(c2 != numpy.tile(record[2], copies)[:len(c2)])[0])
    starts = [copy * 2000 + start for _, _, copy, start in cases]
    assert list(flipped) == [sample for start in starts for sample in (start, start + 1)]
    assert numpy.array_equal(rst, numpy.tile(record[0], copies)[:len(rst)])


def synthetic_cases():
    """Two cases in the first of two copies of 1000 samples and one in the second, with clean words."""
    cases = [(1, 0, 0, 300), (1, 0, 0, 690), (1, 0, 1, 300)]
    clean = [(sample, sample) for sample in (257, 385, 513, 641, 769, 897)]
    return cases, clean


def disturbed_words(clean, changed, end=1000 + 300 + 385):
    words = [(copy * 1000 + sample, value) for copy in (0, 1) for sample, value in clean if copy * 1000 + sample < end]
    return [(sample, -value if sample in changed else value) for sample, value in words]


def test_words_changed_are_counted_by_case():
    cases, clean = synthetic_cases()
    counts, stray = bench.words_changed(clean, disturbed_words(clean, {385, 513, 641, 769, 897, 1385}), cases, 1000)
    assert counts == [3, 2, 1] and stray == 0
    counts, stray = bench.words_changed(clean, disturbed_words(clean, {257, 769, 1257, 1513}), cases, 1000)
    assert counts == [0, 1, 1] and stray == 2


def test_missing_or_extra_disturbed_word_fails():
    cases, clean = synthetic_cases()
    words = disturbed_words(clean, set())
    with pytest.raises(bench.BenchError):
        bench.words_changed(clean, words[:-1], cases, 1000)
    with pytest.raises(bench.BenchError):
        bench.words_changed(clean, words + [(1600, 0)], cases, 1000)
    with pytest.raises(bench.BenchError):
        bench.words_changed(clean, words + [words[0]], cases, 1000)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_most_in_either_order(order):
    cases = [(2, aligned, 0, 0) for aligned in range(128)][::order]
    counts = ([4, 3, 4] + [2] * 125)[::order]
    assert bench.event_summary(cases, counts, lengths=(2,)) == {2: (4, 2)}


def test_summary_refuses_a_missing_alignment():
    cases = [(2, aligned, 0, 0) for aligned in range(127)]
    with pytest.raises(bench.BenchError):
        bench.event_summary(cases, [3] * 127, lengths=(2,))


def test_event_problems():
    assert bench.event_problems({1: (3, 128), 8: (4, 6)}, 0) == []
    assert len(bench.event_problems({1: (4, 1), 8: (4, 6)}, 0)) == 1
    assert len(bench.event_problems({1: (3, 128), 8: (3, 128)}, 0)) == 1
    assert len(bench.event_problems({1: (3, 128)}, 2)) == 1


@pytest.mark.parametrize("record", [
    tuple(numpy.concatenate([column, column]) for column in standin_sine()),
    tuple(numpy.concatenate([column, [1]]) for column in standin_sine()),
    tuple(column[32:] for column in standin_sine()),
])
def test_event_case_refuses_a_record_without_one_release(tmp_path, record):
    with pytest.raises(bench.BenchError):
        bench.event_case(record, tmp_path, lengths=(1,))


def test_longer_reach_is_caught(tmp_path):
    # c1[n-3] leaks into y through the c2 delay line, so one cycle reaches 385 samples and 4 words
    root = rtl_copy(tmp_path / "copy", "c2_d1 <= c2;", "c2_d1 <= c2 ^ c1_d2;")
    summary, stray = bench.event_case(standin_sine(), tmp_path, root, lengths=(1,))
    assert summary == {1: (4, 1)} and stray == 0
    assert len(bench.event_problems(summary, stray)) == 1


def test_shorter_reach_is_caught(tmp_path):
    # y reading c1[n-1] reaches only 383 samples, so two cycles never touch 4 words
    root = rtl_copy(tmp_path / "copy", "level(c1_d2) +", "level(c1_d1) +")
    summary, stray = bench.event_case(standin_sine(), tmp_path, root, lengths=(2,))
    assert summary[2][0] == 3 and stray == 0
    assert len(bench.event_problems(summary, stray)) == 1
