"""Tests of the gain post script on made-up integrator walks."""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import gain_post  # noqa: E402

PERIOD = 1e-6
POINTS = 20


def write_walk(path, gain, vdd=1.8, common=0.9, hold=4, low=-0.9, high=0.9, steps=80):
    """Write one mode's wrdata file: reset, then an output climbing from low to high.

    gain gives the incremental OTA gain at each differential output level.
    """
    levels = [0.0] * hold + list(numpy.linspace(low, high, steps))
    grid = numpy.linspace(-1.5, 1.5, 30001)
    slope = numpy.array([1 / gain(level) for level in grid])
    integral = numpy.concatenate([[0.0], numpy.cumsum((slope[1:] + slope[:-1]) / 2 * numpy.diff(grid))])
    integral -= numpy.interp(0.0, grid, integral)
    time, columns = [], {name: [] for name in gain_post.SIGNALS}
    for cycle, level in enumerate(levels):
        for point in range(POINTS):
            instant = (cycle + point / POINTS) * PERIOD
            phase2 = point >= POINTS // 2
            time.append(instant)
            columns["p2"].append(vdd if phase2 and point < POINTS - 1 else 0.0)
            columns["rst"].append(vdd if cycle < hold else 0.0)
            columns["outp"].append(common + level / 2)
            columns["outn"].append(common - level / 2)
            summing = -numpy.interp(level, grid, integral) if cycle >= hold else 0.0
            columns["suma"].append(0.4 + summing / 2)
            columns["sumb"].append(0.4 - summing / 2)
            columns["vdd"].append(vdd)
    table = numpy.column_stack([numpy.column_stack([time, columns[name]]) for name in gain_post.SIGNALS])
    numpy.savetxt(path, table)


def write_both(folder, precise, fast, **options):
    write_walk(folder / "gain_precise.dat", precise, **options)
    write_walk(folder / "gain_fast.dat", fast, **options)


def figures(capsys):
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


def test_constant_gain_is_found(tmp_path, capsys):
    print("constant gains of 2000 and 1000")
    write_both(tmp_path, lambda u: 2000.0, lambda u: 1000.0)
    assert gain_post.main([str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["precise_db"] == pytest.approx(66.02, abs=0.05)
    assert found["fast_db"] == pytest.approx(60.0, abs=0.05)


@pytest.mark.parametrize("dip", [-0.65, 0.65])
def test_least_gain_at_either_end(tmp_path, capsys, dip):
    print(f"gain dip near {dip:+} V")
    shape = lambda u: 3000.0 - 2000.0 * numpy.exp(-((u - dip) / 0.3) ** 2)
    write_both(tmp_path, shape, lambda u: 3000.0)
    assert gain_post.main([str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["precise_db"] == pytest.approx(60.0, abs=0.5)
    assert found["fast_db"] == pytest.approx(20 * numpy.log10(3000), abs=0.05)


def test_rail_prints_nothing(tmp_path, capsys):
    print("common mode 0.3 V from the supply")
    write_both(tmp_path, lambda u: 1000.0, lambda u: 1000.0, common=1.4)
    assert gain_post.main([str(tmp_path)]) == 1
    assert figures(capsys) == {}


def test_short_walk_fails(tmp_path, capsys):
    print("output reaches only +0.5 V")
    write_both(tmp_path, lambda u: 1000.0, lambda u: 1000.0, high=0.5)
    assert gain_post.main([str(tmp_path)]) == 1
    assert figures(capsys) == {}


def test_missing_file_fails(tmp_path, capsys):
    print("fast run missing")
    write_walk(tmp_path / "gain_precise.dat", lambda u: 1000.0)
    assert gain_post.main([str(tmp_path)]) == 1
    assert figures(capsys) == {}


def test_garbled_file_fails(tmp_path, capsys):
    print("fast run cut short in a row")
    write_both(tmp_path, lambda u: 1000.0, lambda u: 1000.0)
    path = tmp_path / "gain_fast.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 3)[0]]) + "\n")
    assert gain_post.main([str(tmp_path)]) == 1
    assert figures(capsys) == {}
