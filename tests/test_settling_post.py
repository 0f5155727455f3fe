"""Tests of the settling post script on made-up step responses."""

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import settling_post  # noqa: E402

PERIOD = 244e-9
STEP = 0.05e-9


def write_steps(path, steps, vdd=1.8, common=0.9, hold=2, stretch=1e-6, stretched=None, width=PERIOD / 2 - 1e-9,
                stuck=None, skipped=None, drift=0.0, tail=None):
    """Write settling.dat: reset, then one exponential step (start, end, tau) in phase 2 of each cycle.

    Phase 2 of the step numbered stretched (the last one unless given) lasts stretch, the others width.
    p2 of the step numbered stuck stays high into the next cycle, and that of skipped never rises.
    The stretched phase adds a straight drift in V/s and a slow tail (amplitude, tau) to its step.
    """
    stretched = len(steps) - 1 if stretched is None else stretched
    lengths = [PERIOD] * (hold + len(steps) + 1)
    lengths[hold + stretched] = PERIOD / 2 + stretch + 1e-9
    edges = numpy.concatenate([[0.0], numpy.cumsum(lengths)])
    time = numpy.arange(0, edges[-1], STEP)
    time = time[time < edges[-1]]
    cycle = numpy.searchsorted(edges, time, side="right") - 1
    begin = edges[cycle] + PERIOD / 2
    finish = numpy.where(cycle == hold + stretched, edges[cycle + 1] - 1e-9, begin + width)
    p2 = numpy.where((time > begin) & (time < finish), vdd, 0.0)
    if stuck is not None:
        p2[((cycle == hold + stuck) & (time > begin)) | ((cycle == hold + stuck + 1) & (time < finish))] = vdd
    if skipped is not None:
        p2[cycle == hold + skipped] = 0.0
    rst = numpy.where(time < (hold - 0.25) * PERIOD, vdd, 0.0)
    output = numpy.zeros_like(time)
    level = 0.0
    for index, (first, last, tau) in enumerate(steps):
        number = hold + index
        here = cycle == number
        before = here & (time < begin)
        output[before] = first
        phase = here & (time >= begin)
        elapsed = time[phase] - begin[phase]
        output[phase] = last - (last - first) * numpy.exp(-elapsed / tau)
        level = last
        if index == stretched:
            output[phase] += drift * elapsed
            if tail is not None:
                output[phase] -= tail[0] * numpy.exp(-elapsed / tail[1])
            level = output[phase][-1]
    output[cycle >= hold + len(steps)] = level
    columns = [p2, rst, common + output / 2, common - output / 2, numpy.full_like(time, vdd)]
    numpy.savetxt(path, numpy.column_stack([numpy.column_stack([time, column]) for column in columns]))


def write_switches(path, resistances, vdd=1.8):
    """Write switches.dat with the probe currents that the given resistances draw."""
    time = numpy.arange(0, 4 * PERIOD, 1e-9)
    within = time % PERIOD
    p1d = numpy.where(within < PERIOD / 2 - 1e-9, vdd, 0.0)
    p2 = numpy.where((within > PERIOD / 2) & (within < PERIOD - 2e-9), vdd, 0.0)
    columns = [p1d, p2, numpy.full_like(time, vdd)]
    for name in settling_post.SWITCHES:
        on = {"input": p1d, "share": p2}.get(name, numpy.full_like(time, vdd)) > vdd / 2
        columns.append(numpy.where(on, -0.01 / resistances[name], 0.0))
    numpy.savetxt(path, numpy.column_stack([numpy.column_stack([time, column]) for column in columns]))


RESISTANCES = {"input": 240.0, "share": 230.0, "sum": 220.0, "vrefp": 1500.0, "vrefn": 630.0, "dac": 280.0, "cmfb": 3200.0}


def figures(capsys):
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}


def expected_ns(start, end, tau):
    return tau * math.log(abs(end - start) / (settling_post.TOLERANCE * abs(end))) * 1e9


def test_exponential_step(tmp_path, capsys):
    print("0.9 V step with an 8 ns time constant")
    write_steps(tmp_path / "settling.dat", [(-0.45, 0.45, 8e-9)])
    write_switches(tmp_path / "switches.dat", RESISTANCES)
    assert settling_post.main([str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["settle_ns"] == pytest.approx(expected_ns(-0.45, 0.45, 8e-9), abs=0.5)
    assert found["p2_width_ns"] == pytest.approx(1e9 * PERIOD / 2 - 1, abs=0.1)
    assert found["slack_ns"] == pytest.approx(1e9 * PERIOD / 2 - 1 - expected_ns(-0.45, 0.45, 8e-9), abs=0.5)
    for name, value in RESISTANCES.items():
        assert found[f"ron_{name}_ohm"] == pytest.approx(value, rel=1e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_stretched_step_is_taken(tmp_path, capsys, order):
    print("fast step in a normal phase and slow step in the stretched one, order", order)
    fast, slow = (0.45, -0.45, 4e-9), (-0.45, 0.45, 10e-9)
    steps = [fast, slow] if order == 0 else [slow, fast]
    write_steps(tmp_path / "settling.dat", steps, stretched=1 - order)
    write_switches(tmp_path / "switches.dat", RESISTANCES)
    assert settling_post.main([str(tmp_path)]) == 0
    assert figures(capsys)["settle_ns"] == pytest.approx(expected_ns(*slow), abs=0.5)


def test_settling_after_the_phase_fails(tmp_path, capsys):
    print("step with a 20 ns time constant, which settles after half a fast-mode period")
    write_steps(tmp_path / "settling.dat", [(-0.45, 0.45, 20e-9)])
    write_switches(tmp_path / "switches.dat", RESISTANCES)
    assert settling_post.main([str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["settle_ns"] == pytest.approx(expected_ns(-0.45, 0.45, 20e-9), abs=1.0)
    assert found["settle_ns"] > 122.07
    assert found["slack_ns"] < 0


@pytest.mark.parametrize("width", [110e-9, 55e-9])
def test_slack_follows_the_width(tmp_path, capsys, width):
    print(f"phase 2 {1e9 * width:.0f} ns wide around a step that settles in about 60 ns")
    steps = [(0.45, -0.45, 6.5e-9), (-0.45, 0.45, 6.5e-9), (0.45, -0.45, 6.5e-9)]
    write_steps(tmp_path / "settling.dat", steps, width=width)
    write_switches(tmp_path / "switches.dat", RESISTANCES)
    assert settling_post.main([str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["p2_width_ns"] == pytest.approx(1e9 * width, abs=0.1)
    assert found["slack_ns"] == pytest.approx(1e9 * width - expected_ns(0.45, -0.45, 6.5e-9), abs=0.5)


def test_phase_that_never_falls_fails(tmp_path, capsys):
    print("p2 of a normal cycle held high into the next cycle")
    steps = [(0.45, -0.45, 4e-9), (-0.45, 0.45, 4e-9), (0.45, -0.45, 8e-9)]
    write_steps(tmp_path / "settling.dat", steps, stuck=0)
    write_switches(tmp_path / "switches.dat", RESISTANCES)
    assert settling_post.main([str(tmp_path)]) == 1
    assert figures(capsys) == {}


def test_missing_phase_fails(tmp_path, capsys):
    print("p2 of a normal cycle never rises")
    steps = [(0.45, -0.45, 4e-9), (-0.45, 0.45, 4e-9), (0.45, -0.45, 4e-9), (-0.45, 0.45, 8e-9)]
    write_steps(tmp_path / "settling.dat", steps, skipped=1)
    write_switches(tmp_path / "switches.dat", RESISTANCES)
    assert settling_post.main([str(tmp_path)]) == 1
    assert figures(capsys) == {}


def test_no_normal_phase_fails(tmp_path, capsys):
    print("p2 rises only in the stretched cycle")
    write_steps(tmp_path / "settling.dat", [(-0.45, 0.45, 8e-9)], width=0.0)
    write_switches(tmp_path / "switches.dat", RESISTANCES)
    assert settling_post.main([str(tmp_path)]) == 1
    assert figures(capsys) == {}


def test_unsettled_step_is_refused(tmp_path, capsys):
    print("step with a 300 ns time constant, still moving at the end of the stretched phase")
    write_steps(tmp_path / "settling.dat", [(-0.45, 0.45, 300e-9)])
    write_switches(tmp_path / "switches.dat", RESISTANCES)
    assert settling_post.main([str(tmp_path)]) == 1
    assert figures(capsys) == {}


def test_unstretched_phase_is_refused(tmp_path, capsys):
    print("every phase 2 half a period long")
    write_steps(tmp_path / "settling.dat", [(-0.45, 0.45, 8e-9)], stretch=PERIOD / 2 - 1e-9)
    write_switches(tmp_path / "switches.dat", RESISTANCES)
    assert settling_post.main([str(tmp_path)]) == 1
    assert figures(capsys) == {}


def test_missing_step_is_refused(tmp_path, capsys):
    print("stretched phase with a 0.1 V step only")
    write_steps(tmp_path / "settling.dat", [(0.35, 0.45, 8e-9)])
    write_switches(tmp_path / "switches.dat", RESISTANCES)
    assert settling_post.main([str(tmp_path)]) == 1
    assert figures(capsys) == {}


def test_rail_prints_nothing(tmp_path, capsys):
    print("output common mode 0.2 V from ground")
    write_steps(tmp_path / "settling.dat", [(-0.45, 0.45, 8e-9)], common=0.45)
    write_switches(tmp_path / "switches.dat", RESISTANCES)
    assert settling_post.main([str(tmp_path)]) == 1
    assert figures(capsys) == {}


def test_missing_switches_fail(tmp_path, capsys):
    print("switch probes missing")
    write_steps(tmp_path / "settling.dat", [(-0.45, 0.45, 8e-9)])
    assert settling_post.main([str(tmp_path)]) == 1
    assert figures(capsys) == {}


def test_garbled_settling_fails(tmp_path, capsys):
    print("settling file with a word in it")
    write_steps(tmp_path / "settling.dat", [(-0.45, 0.45, 8e-9)])
    write_switches(tmp_path / "switches.dat", RESISTANCES)
    path = tmp_path / "settling.dat"
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = "nan-ish garbage"
    path.write_text("\n".join(lines) + "\n")
    assert settling_post.main([str(tmp_path)]) == 1
    assert figures(capsys) == {}


@pytest.mark.parametrize("drift", [30.0, -30.0])
def test_leak_drift_is_not_settling(tmp_path, capsys, drift):
    print(f"0.9 V step with an 8 ns time constant and a {drift:g} V/s leak")
    write_steps(tmp_path / "settling.dat", [(-0.45, 0.45, 8e-9)], drift=drift)
    write_switches(tmp_path / "switches.dat", RESISTANCES)
    assert settling_post.main([str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["settle_ns"] == pytest.approx(expected_ns(-0.45, 0.45, 8e-9), abs=0.5)
    assert found["drift_v_per_s"] == pytest.approx(drift, rel=0.02)
    assert found["drift_per_phase_uv"] == pytest.approx(drift * (PERIOD / 2 - 1e-9) * 1e6, rel=0.02)


def test_large_leak_is_refused(tmp_path, capsys):
    print("a leak of 400 V/s, 48 uV over a normal phase 2")
    write_steps(tmp_path / "settling.dat", [(-0.45, 0.45, 8e-9)], drift=400.0)
    write_switches(tmp_path / "switches.dat", RESISTANCES)
    assert settling_post.main([str(tmp_path)]) == 1
    assert "settle_ns" not in figures(capsys)


def test_slow_tail_is_refused(tmp_path, capsys):
    print("a 300 uV tail decaying over 1.3 us, which a straight line would hide")
    write_steps(tmp_path / "settling.dat", [(-0.45, 0.45, 8e-9)], tail=(300e-6, 1.3e-6))
    write_switches(tmp_path / "switches.dat", RESISTANCES)
    assert settling_post.main([str(tmp_path)]) == 1
    assert "settle_ns" not in figures(capsys)
