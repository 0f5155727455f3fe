"""Tests of the offset post script on made-up integrator drifts."""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import offset_post  # noqa: E402

PERIOD = 1e-6
POINTS = 20
HOLD = 4
FREE = 42


def write_drift(path, offset, vdd=1.8, common=0.9, summing=0.02, free=FREE, repeat=None):
    """Write a wrdata file: reset, then an output stepping by -+0.45 V and drifting by 0.5 offset a cycle.

    offset is in volts at the input, summing is the summing-node common mode above vcmi in volts.
    repeat names a cycle after the release whose decision repeats the one before it.
    """
    time, columns = [], {name: [] for name in offset_post.SIGNALS}
    output, decision = 0.0, -1
    for cycle in range(HOLD + free):
        free_cycle = cycle - HOLD
        if free_cycle >= 0:
            decision = decision if free_cycle == repeat else -decision
        for point in range(POINTS):
            instant = (cycle + point / POINTS) * PERIOD
            phase1 = 0 < point < POINTS // 2 - 1
            phase2 = POINTS // 2 < point < POINTS - 1
            # integrate at the start of phase 2, centred by a half-scale input in the first free cycle
            if point == POINTS // 2 + 1 and free_cycle >= 0:
                centre = 0.45 if free_cycle == 0 else 0.0
                output += 0.5 * (centre + offset - decision * 0.9)
            time.append(instant)
            columns["p1"].append(vdd if phase1 else 0.0)
            columns["p2"].append(vdd if phase2 else 0.0)
            columns["rst"].append(vdd if cycle + point / POINTS < HOLD - 0.25 else 0.0)
            columns["outp"].append(common + output / 2)
            columns["outn"].append(common - output / 2)
            columns["suma"].append(0.4 + summing + 0.01 * phase2)
            columns["sumb"].append(0.4 + summing - 0.01 * phase2)
            columns["vcmi"].append(0.4)
            pulse = phase2 and free_cycle >= -1
            columns["dpos"].append(vdd if pulse and decision > 0 else 0.0)
            columns["dneg"].append(vdd if pulse and decision < 0 else 0.0)
            columns["vdd"].append(vdd)
    table = numpy.column_stack([numpy.column_stack([time, columns[name]]) for name in offset_post.SIGNALS])
    numpy.savetxt(path, table)


def figures(capsys):
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


@pytest.mark.parametrize("offset", [-0.008, 0.0045])
def test_offset_is_found(tmp_path, capsys, offset):
    print(f"input offset {offset * 1000:+} mV")
    write_drift(tmp_path / "offset.dat", offset)
    assert offset_post.main([str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["offset_pct_fs"] == pytest.approx(100 * offset / 0.9, abs=0.01)
    assert found["sum_cm_mv"] == pytest.approx(20.0, abs=0.5)


def test_summing_common_mode_keeps_sign(tmp_path, capsys):
    print("summing nodes 35 mV below vcmi")
    write_drift(tmp_path / "offset.dat", 0.002, summing=-0.035)
    assert offset_post.main([str(tmp_path)]) == 0
    assert figures(capsys)["sum_cm_mv"] == pytest.approx(-35.0, abs=0.5)


def test_rail_prints_nothing(tmp_path, capsys):
    print("output common mode 0.25 V from the supply")
    write_drift(tmp_path / "offset.dat", 0.002, common=1.55)
    assert offset_post.main([str(tmp_path)]) == 1
    assert figures(capsys) == {}


def test_large_drift_fails(tmp_path, capsys):
    print("offset of 4% of full scale runs the output out of range")
    write_drift(tmp_path / "offset.dat", 0.036)
    assert offset_post.main([str(tmp_path)]) == 1
    assert figures(capsys) == {}


def test_repeated_decision_fails(tmp_path, capsys):
    print("decision repeats in the window")
    write_drift(tmp_path / "offset.dat", 0.0, repeat=offset_post.SETTLE + 5)
    assert offset_post.main([str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert "repeats" in printed.err
    assert " = " not in printed.out


def test_short_run_fails(tmp_path, capsys):
    print("run ends before the window is complete")
    write_drift(tmp_path / "offset.dat", 0.002, free=offset_post.SETTLE + offset_post.SPAN - 2)
    assert offset_post.main([str(tmp_path)]) == 1
    assert figures(capsys) == {}


def test_missing_file_fails(tmp_path, capsys):
    print("no wrdata file")
    assert offset_post.main([str(tmp_path)]) == 1
    assert figures(capsys) == {}


def test_garbled_file_fails(tmp_path, capsys):
    print("last row cut short")
    path = tmp_path / "offset.dat"
    write_drift(path, 0.002)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 3)[0]]) + "\n")
    assert offset_post.main([str(tmp_path)]) == 1
    assert figures(capsys) == {}
