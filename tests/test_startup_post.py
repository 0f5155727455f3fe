"""Tests of the bias start-up post script."""

import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import startup_post  # noqa: E402

STEP = 10e-9
END = 40e-6


def settling(start, tau, final):
    """A current that is zero until start and then rises as 1 - exp(-t/tau) to final."""
    time = numpy.arange(0.0, END + STEP / 2, STEP)
    current = numpy.where(time < start, 0.0, final * (1.0 - numpy.exp(-(time - start) / tau)))
    return time, current


def expected(start, tau):
    return start + tau * math.log(1.0 / startup_post.TOLERANCE)


def write_waves(folder, precise, fast):
    """A startup.txt as wrdata writes it, each current beside its own time column."""
    rows = numpy.column_stack([precise[0], precise[1], fast[0], fast[1]])
    numpy.savetxt(folder / startup_post.WAVES, rows, fmt="%.10e")


def run_script(folder):
    return subprocess.run(
        [sys.executable, str(SCRIPTS / "startup_post.py")],
        env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
        capture_output=True,
        text=True,
    )


def test_exponential_settles_at_known_time():
    print("checking a 1 us exponential that starts at 6 us")
    time, current = settling(6e-6, 1e-6, 5e-6)
    settled, final = startup_post.settle_time(time, current, 5e-6)
    assert settled == pytest.approx(expected(6e-6, 1e-6), abs=2 * STEP)
    assert final == pytest.approx(5e-6, rel=1e-3)


def test_ringing_counts_the_last_excursion():
    print("checking a ringing current")
    time = numpy.arange(0.0, END + STEP / 2, STEP)
    current = 20e-6 * (1.0 - numpy.exp(-time / 2e-6) * numpy.cos(2 * math.pi * time / 3e-6))
    settled, _ = startup_post.settle_time(time, current, 20e-6)
    after = time >= settled
    assert numpy.all(numpy.abs(current[after] - 20e-6) <= 0.02 * 20e-6 * 1.001)
    assert numpy.abs(current[numpy.flatnonzero(after)[0] - 1] - 20e-6) > 0.02 * 20e-6


@pytest.mark.parametrize("order", ["precise slower", "fast slower"])
def test_worst_mode_is_reported(tmp_path, order, capsys):
    print(f"checking the worst of two modes, {order}")
    slow = (8e-6, 1.5e-6)
    quick = (7e-6, 0.5e-6)
    precise, fast = (slow, quick) if order == "precise slower" else (quick, slow)
    write_waves(tmp_path, settling(*precise, 5e-6), settling(*fast, 20e-6))
    startup_post.main(tmp_path)
    printed = capsys.readouterr().out
    figure = float(printed.split("settle_us =")[1])
    assert figure == pytest.approx(expected(*slow) * 1e6, abs=0.05)


@pytest.mark.parametrize("stuck_mode", ["precise", "fast", "both"])
def test_core_that_never_starts_gives_the_record_length(tmp_path, stuck_mode):
    print(f"checking a core stuck at zero current in {stuck_mode} mode")
    time = numpy.arange(0.0, END + STEP / 2, STEP)
    stuck = (time, numpy.full_like(time, 5e-12))
    precise = stuck if stuck_mode in ("precise", "both") else settling(6e-6, 1e-6, 5e-6)
    fast = stuck if stuck_mode in ("fast", "both") else settling(6e-6, 1e-6, 20e-6)
    write_waves(tmp_path, precise, fast)
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert float(result.stdout.split("settle_us =")[1]) == pytest.approx(END * 1e6, abs=0.05)


def test_current_twice_too_high_is_not_settled():
    print("checking a current far above the unit current")
    time, current = settling(6e-6, 1e-6, 11e-6)
    with pytest.raises(startup_post.NotSettled):
        startup_post.settle_time(time, current, 5e-6)


def test_negative_current_is_not_settled():
    print("checking a current of the wrong sign")
    time, current = settling(6e-6, 1e-6, -5e-6)
    with pytest.raises(startup_post.NotSettled):
        startup_post.settle_time(time, current, 5e-6)


def test_current_still_moving_at_the_end_is_not_settled():
    print("checking a current that is still rising at the end of the record")
    time, current = settling(30e-6, 5e-6, 5e-6)
    with pytest.raises(startup_post.NotSettled):
        startup_post.settle_time(time, current, 5e-6)


def test_missing_file_fails(tmp_path):
    print("checking a run folder without waveforms")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


def test_garbled_file_fails(tmp_path):
    print("checking a garbled waveform file")
    (tmp_path / startup_post.WAVES).write_text("0 1e-6 0 2e-5\nnot numbers here\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout
