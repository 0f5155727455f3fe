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
