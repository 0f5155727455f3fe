"""Tests of the loop bench post script."""

import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import loop_post  # noqa: E402

VDD = 1.8
FREQUENCY = numpy.logspace(4, 10, 241)


def two_pole(dc_gain, first, second):
    """Loop gain with two real poles (Hz)."""
    s = 1j * FREQUENCY
    return dc_gain / ((1 + s / first) * (1 + s / second))


def two_pole_margin(dc_gain, first, second):
    """Closed-form crossover and phase margin of two_pole."""
    a, b = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2
    square = (-b + math.sqrt(b * b - 4 * a * (1 - dc_gain**2))) / (2 * a)
    crossover = math.sqrt(square)
    return crossover, 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))


def write_run(folder, gains, outputs=None):
    """loop_op.txt and loop_ac.txt as the deck writes them."""
    if outputs is None:
        outputs = [0.9] * (2 * len(gains))
    row = []
    for value in outputs:
        row += [0.0, value]
    numpy.savetxt(folder / loop_post.OPERATING_POINT, [row], fmt="%.8e")
    columns = []
    for gain in gains:
        columns += [FREQUENCY, gain.real, FREQUENCY, gain.imag]
    numpy.savetxt(folder / loop_post.LOOP_GAIN, numpy.column_stack(columns), fmt="%.10e")


def run_script(folder):
    return subprocess.run(
        [sys.executable, str(SCRIPTS / "loop_post.py")],
        env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"},
        capture_output=True,
        text=True,
    )


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_two_pole_margin_is_exact():
    print("checking a two-pole loop against its closed form")
    crossover, margin = loop_post.phase_margin(FREQUENCY, two_pole(1000, 1e5, 3e8))
    expected_crossover, expected_margin = two_pole_margin(1000, 1e5, 3e8)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert 50 < margin < 80


def test_positive_feedback_gives_no_margin():
    print("checking a loop gain of the wrong sign")
    with pytest.raises(loop_post.LoopError):
        loop_post.phase_margin(FREQUENCY, -two_pole(1000, 1e5, 3e8))


def test_loop_without_crossover_gives_no_margin():
    print("checking a loop gain that stays above 1")
    with pytest.raises(loop_post.LoopError):
        loop_post.phase_margin(FREQUENCY, two_pole(1e9, 1e12, 1e13))


@pytest.mark.parametrize("worst_first", [True, False])
def test_least_margin_of_each_mode(tmp_path, worst_first, capsys):
    print(f"checking the least margin with the worst case {'first' if worst_first else 'last'}")
    good, poor = two_pole(1000, 1e5, 5e8), two_pole(1000, 1e5, 1e8)
    precise = [poor, good, good, good] if worst_first else [good, good, good, poor]
    fast = [good, good, two_pole(1000, 1e5, 2e8), good]
    write_run(tmp_path, precise + fast)
    loop_post.main(tmp_path, VDD)
    values = figures(capsys.readouterr().out)
    assert values["pm_precise_deg"] == pytest.approx(two_pole_margin(1000, 1e5, 1e8)[1], abs=0.3)
    assert values["pm_fast_deg"] == pytest.approx(two_pole_margin(1000, 1e5, 2e8)[1], abs=0.3)


def test_output_near_a_rail_gives_no_figure(tmp_path):
    print("checking an output within 0.3 V of a rail")
    outputs = [0.9] * 16
    outputs[5] = 1.6
    write_run(tmp_path, [two_pole(1000, 1e5, 5e8)] * 8, outputs)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "pm_" not in result.stdout


def test_complete_run_prints_both_figures(tmp_path):
    print("checking a complete run folder through the command line")
    write_run(tmp_path, [two_pole(1000, 1e5, 5e8)] * 8)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(figures(result.stdout)) == {"pm_precise_deg", "pm_fast_deg"}


def test_missing_loop_gain_fails(tmp_path):
    print("checking a run folder without the ac data")
    write_run(tmp_path, [two_pole(1000, 1e5, 5e8)] * 8)
    (tmp_path / loop_post.LOOP_GAIN).unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "pm_" not in result.stdout


def test_garbled_loop_gain_fails(tmp_path):
    print("checking a garbled ac file")
    write_run(tmp_path, [two_pole(1000, 1e5, 5e8)] * 8)
    (tmp_path / loop_post.LOOP_GAIN).write_text("1e4 2.0 1e4\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "pm_" not in result.stdout
