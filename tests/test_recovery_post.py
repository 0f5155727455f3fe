"""Tests of the recovery post script."""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import recovery_post  # noqa: E402

VDD = 1.62
CASES = Path(__file__).resolve().parent / "cases"
SLOW, QUICK = 1 / 1.024e6, 1 / 4.096e6
HOLD, PRECISE, FAST, OVERLOAD, AFTER = 20, 9, 29, 16, 19
LEVELS = {"cm1": 0.85, "cm2": 0.84, "sum1": 0.37, "sum2": 0.40}


def sequence(hold=HOLD, precise=PRECISE, fast=FAST, overload=OVERLOAD, after=AFTER):
    """Cycle indices of the mode change and of the input's return, and the cycle count, as the deck runs them."""
    change = hold + precise - 1
    back = hold + precise + fast + overload
    return change, back, back + after


def write_run(folder, upsets=(), reset_drift=0.0, overload=OVERLOAD, speed_changes=1, cut=0.0, **lengths):
    """A recovery.dat with a few points a cycle around each clock edge.

    upsets holds (event, signal, cycles): that signal ends its phase 2 outside its band for that many
    cycles from the event. Every signal sits 0.15 V above or below in phase 1, turn about, so a read in
    the wrong phase never recovers. A run cut short ends `cut` seconds before its planned stop.
    """
    lengths = {"hold": HOLD, "precise": PRECISE, "fast": FAST, "after": AFTER, **lengths}
    change, back, cycles = sequence(overload=overload, **lengths)
    start = back - overload
    fast_from = lengths["hold"] + lengths["precise"]
    index = numpy.arange(cycles)
    x = numpy.where((index >= start) & (index < back), 1.2, 0.3)
    phase2 = {name: numpy.full(cycles, level) for name, level in LEVELS.items()}
    phase2["cm1"][change:] += 0.01
    phase2["sum2"][change:] -= 0.005
    phase2["cm1"][:lengths["hold"]] += reset_drift * numpy.arange(lengths["hold"])
    phase2["u1"] = numpy.where(index % 2, 0.3, -0.3)
    phase2["u2"] = numpy.where(index % 3, -0.2, 0.4)
    phase2["vbn"] = numpy.where(index >= change, 0.685, 0.62)
    origin = {"mode": change, "overload": back}
    for event, name, count in upsets:
        span = slice(origin[event], origin[event] + count)
        if name in ("u1", "u2"):
            phase2[name][span] = 0.95
        else:
            phase2[name][span] += 0.06
    rows = []
    time = 0.0
    for cycle in range(cycles):
        period = QUICK if cycle >= fast_from else SLOW
        offsets = [0.5e-9, period / 2 - 3e-9, period / 2 - 0.5e-9, period / 2 + 0.5e-9,
                   period / 2 + 3e-9, period - 3e-9, period - 0.5e-9]
        for point, offset in enumerate(offsets):
            late = point >= 4
            clock = VDD if point < 3 else 0.0
            speed = VDD if speed_changes and (cycle > change or (cycle == change and point >= 1)) else 0.0
            reset = VDD if cycle < lengths["hold"] - 1 or (cycle == lengths["hold"] - 1 and not late) else 0.0
            value = {name: phase2[name][cycle] + (0.0 if late else 0.15 * (-1) ** cycle) for name in phase2}
            u1p, u1n = value["cm1"] + value["u1"] / 2, value["cm1"] - value["u1"] / 2
            u2p, u2n = value["cm2"] + value["u2"] / 2, value["cm2"] - value["u2"] / 2
            row = [clock, speed, reset, 0.9 + 0.45 * x[cycle], 0.9 - 0.45 * x[cycle],
                   u1p, u1n, u2p, u2n, value["sum1"] + 0.01, value["sum1"] - 0.01,
                   value["sum2"] - 0.02, value["sum2"] + 0.02, value["vbn"]]
            rows.append([part for column in row for part in (time + offset, column)])
        time += period
    # close the last cycle with its rising edge
    closing = list(rows[-1])
    closing[0::2] = [time + 0.5e-9] * 14
    closing[1] = VDD
    rows.append(closing)
    numpy.savetxt(Path(folder) / "recovery.dat", numpy.array(rows))
    (Path(folder) / "stop.txt").write_text(f"{time + 0.5e-9 + cut:.9e}\n")


def test_steady_run_recovers_at_once(tmp_path):
    print("a run with no upset")
    write_run(tmp_path)
    results = recovery_post.figures(tmp_path, VDD)
    assert results["mode_change_cycles"] == 0
    assert results["overload_cycles"] == 0
    assert results["vbn_step_mv"] == pytest.approx(65, abs=1e-6)


@pytest.mark.parametrize("event, name, count", [
    ("mode", "cm1", 7), ("mode", "sum2", 1), ("mode", "u1", 14), ("overload", "u2", 4),
    ("overload", "cm2", 9), ("overload", "sum1", 2)])
def test_known_recovery_count(tmp_path, event, name, count):
    print(f"{name} out of band for {count} cycles after the {event}")
    write_run(tmp_path, upsets=[(event, name, count)])
    results = recovery_post.figures(tmp_path, VDD)
    figure = "mode_change_cycles" if event == "mode" else "overload_cycles"
    other = "overload_cycles" if event == "mode" else "mode_change_cycles"
    assert results[figure] == count
    assert results[other] == 0


@pytest.mark.parametrize("first, second", [(5, 9), (9, 5)])
def test_worst_signal_is_picked_in_both_orders(tmp_path, capsys, first, second):
    print(f"cm1 out for {first} cycles and sum2 for {second}")
    write_run(tmp_path, upsets=[("mode", "cm1", first), ("mode", "sum2", second),
                                ("overload", "u1", second), ("overload", "cm2", first)])
    results = recovery_post.figures(tmp_path, VDD)
    assert results["mode_change_cycles"] == 9
    assert results["overload_cycles"] == 9
    text = capsys.readouterr().out
    slower = "loop 2 summing-node" if second > first else "loop 1 output"
    assert f"mode change: the {slower} common mode recovered last" in text
    slower = "loop 1 differential output" if second > first else "loop 2 output common mode"
    assert f"overload: the {slower} recovered last" in text


def test_cycles_to_recover_counts_to_the_last_cycle_outside():
    print("counting on bare flags")
    inside = [False] * 12
    assert recovery_post.cycles_to_recover(inside) == 0
    assert recovery_post.cycles_to_recover([True, True, True] + inside) == 3
    assert recovery_post.cycles_to_recover([True, False, True] + inside) == 3
    assert recovery_post.cycles_to_recover([True] * 4 + [False] * 8) == 4
    assert recovery_post.cycles_to_recover([True] * 5 + [False] * 7) is None
    with pytest.raises(recovery_post.RecoveryError):
        recovery_post.cycles_to_recover([False] * 8)


def test_signal_that_never_recovers_gives_no_figure(tmp_path, capsys):
    print("cm2 out of band into the settled window of the fast segment")
    write_run(tmp_path, upsets=[("mode", "cm2", FAST - 2)])
    assert recovery_post.figures(tmp_path, VDD)["mode_change_cycles"] is None
    assert recovery_post.main(["--dir", str(tmp_path), "--vdd", str(VDD)]) != 0
    text = capsys.readouterr().out
    assert "mode_change_cycles =" not in text
    assert "overload_cycles = 0" in text
    assert "loop 2 output common mode did not stay in band" in text


def test_upset_inside_the_settled_window_is_not_a_recovery(tmp_path):
    print("u2 out of band in the last cycles of the run")
    write_run(tmp_path, upsets=[("overload", "u2", AFTER - 3)])
    assert recovery_post.figures(tmp_path, VDD)["overload_cycles"] is None


def test_run_cut_short_fails(tmp_path, capsys):
    print("a run that ends half a cycle before its planned stop")
    write_run(tmp_path, cut=QUICK / 2)
    assert recovery_post.main(["--dir", str(tmp_path), "--vdd", str(VDD)]) != 0
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("text", [None, "", "4.1e-05 4.2e-05\n", "stop\n"])
def test_missing_or_garbled_plan_fails(tmp_path, capsys, text):
    print(f"a stop file holding {text!r}")
    write_run(tmp_path)
    if text is None:
        (tmp_path / "stop.txt").unlink()
    else:
        (tmp_path / "stop.txt").write_text(text)
    assert recovery_post.main(["--dir", str(tmp_path), "--vdd", str(VDD)]) != 0
    assert " = " not in capsys.readouterr().out


def test_missing_data_fails(tmp_path, capsys):
    print("no data file")
    (tmp_path / "stop.txt").write_text("4.1e-05\n")
    assert recovery_post.main(["--dir", str(tmp_path), "--vdd", str(VDD)]) != 0
    assert " = " not in capsys.readouterr().out


def test_garbled_data_fails(tmp_path, capsys):
    print("a data file with a word in a row of numbers")
    (tmp_path / "stop.txt").write_text("5e-09\n")
    (tmp_path / "recovery.dat").write_text((CASES / "recovery_garbled.dat").read_text())
    assert recovery_post.main(["--dir", str(tmp_path), "--vdd", str(VDD)]) != 0
    assert " = " not in capsys.readouterr().out


def test_truncated_data_fails(tmp_path, capsys):
    print("a run cut short in the overload")
    write_run(tmp_path, after=0)
    assert recovery_post.main(["--dir", str(tmp_path), "--vdd", str(VDD)]) != 0
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("kwargs, message", [
    ({"overload": 0}, "beyond full scale"),
    ({"speed_changes": 0}, "speed changes 0 times"),
    ({"reset_drift": 0.003}, "had not settled"),
    ({"precise": 6}, "between the release and the mode change")])
def test_run_without_the_sequence_fails(tmp_path, kwargs, message):
    print(f"a run with {kwargs}")
    write_run(tmp_path, **kwargs)
    with pytest.raises(recovery_post.RecoveryError, match=message):
        recovery_post.figures(tmp_path, VDD)


def test_cpu_seconds_are_read_from_the_usage_file(tmp_path):
    print("ngspice's usage report")
    assert recovery_post.analysis_seconds(tmp_path) is None
    (tmp_path / "usage.txt").write_text("\nTotal analysis time (seconds) = 171.25\n\nAccepted timepoints = 26800\n")
    assert recovery_post.analysis_seconds(tmp_path) == pytest.approx(171.25)
