"""Tests of the whole-modulator post script."""

import re
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import modulator_post  # noqa: E402
import modulator_precise  # noqa: E402
import waves  # noqa: E402
from mash_standin import mash_bits  # noqa: E402

VDD = 1.8
STEPS = 16


def ideal_bits(x, cycles=408, hold=20):
    """Bitstreams of the MASH 1-1 difference equations for a DC input, with the reset held for the first cycles."""
    rst, c1, c2 = mash_bits(numpy.full(cycles, float(x)), hold)
    return list(rst), list(c1), list(c2)


PAIRS = {"u1": (6, 7), "u2": (8, 9), "sum1": (11, 12), "sum2": (13, 14)}


def write_operating_point(folder, separator="_", headroom=None, extra=()):
    """An ASCII rawfile of one point as ngspice writes it, with OTA1's nets named the extracted or schematic way.

    headroom maps a net to its millivolts against its rail; the others get 300 mV."""
    headroom = {net: 300.0 for net in modulator_post.HEADROOM_NETS} | dict(headroom or {})
    point = {"v(vdd)": VDD, "v(xdut.u1p)": 0.9, "i(vdd)": -8e-4}
    for net, rail in modulator_post.HEADROOM_NETS.items():
        level = headroom[net] / 1e3
        point[f"v(xdut.xint1.xamp{separator}{net})"] = VDD - level if rail == "vdd" else level
    point.update(dict(extra))
    names = "".join(f"\t{index}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}\n"
                    for index, name in enumerate(point))
    values = "\n".join(f"{' 0' if index == 0 else ''}\t{value:.15e}" for index, value in enumerate(point.values()))
    (Path(folder) / "operating_point.raw").write_text(
        "Title: jescascadeadc modulator\nDate: today\nPlotname: Operating Point\nFlags: real\n"
        f"No. Variables: {len(point)}\nNo. Points: 1\nVariables:\n{names}Values:\n{values}\n")


def write_run(folder, x, outputs=(0.6, 1.2), cycles=408, hold=20, period=1e-6, summing=(0.4, 0.4), applied=None,
              drift=None):
    """A modulator.dat as the deck writes it: each vector beside its time, sampled STEPS times a cycle.

    The bitstreams encode x; the input columns hold applied (x unless given), for a modulator in error.
    drift (pair, volts, cycles) moves that pair's common mode by volts a cycle over those cycles of the reset."""
    rst, c1, c2 = ideal_bits(x, cycles, hold)
    a = x if applied is None else applied
    time = numpy.arange(cycles * STEPS) * period / STEPS
    cycle = numpy.minimum((time / period).astype(int), cycles - 1)
    high = (time / period - cycle) < 0.5
    stretch = lambda bits: VDD * numpy.asarray(bits, dtype=float)[cycle]  # noqa: E731
    u = numpy.where(high, outputs[0], outputs[1])
    # The summing nodes sit at their common mode in phase 2 and move elsewhere in phase 1.
    level = lambda value: numpy.where(high, 0.7, value)  # noqa: E731
    columns = [VDD * high, stretch(c1), stretch(c2), stretch(rst),
               numpy.full_like(time, 0.9 + 0.45 * a), numpy.full_like(time, 0.9 - 0.45 * a), u, u[::-1], u, u[::-1],
               numpy.full_like(time, 0.4), level(summing[0] + 0.01), level(summing[0] - 0.01),
               level(summing[1] + 0.02), level(summing[1] - 0.02)]
    if drift:
        pair, rate, moving = drift
        offset = rate * numpy.clip(time / period, moving.start, moving.stop) - rate * moving.start
        for index in PAIRS[pair]:
            columns[index] = columns[index] + offset
    table = numpy.column_stack([part for column in columns for part in (time, column)])
    numpy.savetxt(Path(folder) / "modulator.dat", table)
    write_operating_point(folder)


@pytest.mark.parametrize("x", [0.3, -0.3, 0.55])
def test_known_dc_input_decimates_to_itself(tmp_path, x):
    write_run(tmp_path, x)
    results = modulator_post.figures(tmp_path, VDD)
    assert results["input_fs"] == pytest.approx(x, abs=1e-9)
    assert results["decimated_fs"] == pytest.approx(x, abs=2e-3)
    assert abs(results["error_pct_fs"]) < 0.2


@pytest.mark.parametrize("applied, signed", [(0.33, -3.0), (0.27, 3.0)])
def test_error_is_the_distance_whichever_its_sign(tmp_path, applied, signed):
    # A word 3 % of full scale below its input must give 3, which fails the 1 % row.
    write_run(tmp_path, 0.3, applied=applied)
    results = modulator_post.figures(tmp_path, VDD)
    assert results["signed_error_pct_fs"] == pytest.approx(signed, abs=0.2)
    assert results["error_pct_fs"] == pytest.approx(abs(signed), abs=0.2)
    assert results["error_pct_fs"] > 1.0


def test_window_with_an_early_sample_is_refused():
    with pytest.raises(modulator_post.WindowError):
        modulator_post.first_complete([(300, 629146)], release=20)
    index, value = modulator_post.first_complete([(405, 629146)], release=20)
    assert (index, value) == (405, 629146)
    with pytest.raises(modulator_post.WindowError):
        modulator_post.first_complete([(404, 629146)], release=22)


def test_no_word_within_the_run_is_refused(tmp_path):
    write_run(tmp_path, 0.3, cycles=400)
    with pytest.raises(modulator_post.WindowError):
        modulator_post.figures(tmp_path, VDD)


def test_run_of_the_decks_length_holds_the_first_word(tmp_path):
    write_run(tmp_path, 0.3, cycles=408)
    results = modulator_post.figures(tmp_path, VDD)
    assert results["decimated_fs"] == pytest.approx(0.3, abs=2e-3)
    assert results["word_sample"] == 405
    write_run(tmp_path, 0.3, cycles=404)
    with pytest.raises(modulator_post.WindowError):
        modulator_post.figures(tmp_path, VDD)


@pytest.mark.parametrize("name, period", [("precise", 1 / 1.024e6), ("fast", 1 / 4.096e6)])
def test_decks_run_their_cycles_and_stop_after_the_first_word(name, period):
    text = (ROOT / "benches" / f"modulator_{name}.sp").read_text()
    cycles, hold = modulator_precise.run_length(text)
    assert (cycles, hold) == (408, 20)
    # The first complete word falls 385 samples after the release, which the run must hold
    assert hold + modulator_post.SPAN + 1 < cycles
    stop = re.search(r"^tran \S+ (\S+)u$", text, re.M)[1]
    assert float(stop) * 1e-6 == pytest.approx(cycles * period, rel=1e-9)
    assert f"to={stop}u" in text


@pytest.mark.parametrize("text", [".param cycles=408\n", ".param hold=20 cycles=20\n", "cycles=408 hold=20\n"])
def test_deck_without_a_run_length_is_refused(text):
    with pytest.raises(ValueError):
        modulator_precise.run_length(text)


BOUND = modulator_post.RESET_DRIFT_MV / 1e3


@pytest.mark.parametrize("pair, rate, moving", [("u1", 1.5 * BOUND, range(10, 20)), ("u2", -1.5 * BOUND, range(10, 20)),
                                                ("sum1", 1.5 * BOUND, range(10, 20)),
                                                ("sum2", 3 * BOUND, range(16, 17))])
def test_common_mode_moving_at_the_release_is_refused(tmp_path, capsys, pair, rate, moving):
    # A move in the third last reset cycle counts as much as one in the last
    write_run(tmp_path, 0.3, drift=(pair, rate, moving))
    with pytest.raises(modulator_post.DriftError):
        modulator_post.figures(tmp_path, VDD)
    (tmp_path / "supply.txt").write_text("-6.0e-04\n")
    assert modulator_post.main(["fast", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1
    assert "error_pct_fs" not in capsys.readouterr().out


@pytest.mark.parametrize("rate, moving, expected", [(0.05, range(0, 12), 0.0),
                                                    (0.5 * BOUND, range(10, 20), 500 * BOUND),
                                                    (-0.5 * BOUND, range(10, 20), 500 * BOUND),
                                                    (3 * BOUND, range(12, 13), 0.0)])
def test_common_mode_settled_at_the_release_passes(tmp_path, rate, moving, expected):
    # A large early movement that has stopped, or a slow one within the bound, leaves the figures
    write_run(tmp_path, 0.3, drift=("sum1", rate, moving))
    columns = dict(zip(modulator_post.SIGNALS, waves.read_wrdata(tmp_path / "modulator.dat", 15)))
    edges, bits = modulator_post.bitstreams(columns, VDD)
    release = modulator_post.release_index(bits["rst"])
    drift = modulator_post.reset_drift_mv(columns, VDD, edges[release - 1])
    assert drift["loop 1 summing node"] == pytest.approx(expected, abs=1e-6)
    assert max(drift.values()) == pytest.approx(expected, abs=1e-6)
    assert modulator_post.figures(tmp_path, VDD)["decimated_fs"] == pytest.approx(0.3, abs=2e-3)


def test_reset_too_short_to_show_settling_is_refused(tmp_path):
    write_run(tmp_path, 0.3, hold=2)
    with pytest.raises(modulator_post.DriftError):
        modulator_post.figures(tmp_path, VDD)


def test_reset_never_released_is_refused():
    with pytest.raises(modulator_post.WindowError):
        modulator_post.release_index(numpy.ones(10, dtype=int))
    with pytest.raises(modulator_post.WindowError):
        modulator_post.release_index(numpy.zeros(10, dtype=int))
    assert modulator_post.release_index(numpy.array([1, 1, 1, 0, 0])) == 3


def test_missing_or_garbled_output_fails(tmp_path, capsys):
    assert modulator_post.main(["fast", "--dir", str(tmp_path), "--vdd", "1.8"]) == 1
    (tmp_path / "modulator.dat").write_text("0 0.1 0 0.2\nnot numbers\n")
    with pytest.raises(ValueError):
        waves.read_wrdata(tmp_path / "modulator.dat", 2)
    (tmp_path / "modulator.dat").write_text("0 0.1 0\n")
    with pytest.raises(ValueError):
        waves.read_wrdata(tmp_path / "modulator.dat", 2)
    (tmp_path / "modulator.dat").write_text("")
    with pytest.raises(ValueError):
        waves.read_wrdata(tmp_path / "modulator.dat", 2)
    assert "error_pct_fs" not in capsys.readouterr().out


def test_output_near_a_rail_prints_nothing(tmp_path, capsys):
    for outputs in [(0.25, 1.2), (0.6, 1.55)]:
        write_run(tmp_path, 0.3, outputs=outputs)
        assert modulator_post.main(["precise", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1
        assert "error_pct_fs" not in capsys.readouterr().out


def test_rail_guard_both_rails():
    waves.rail_guard({"a": [0.31, 1.49]}, VDD)
    with pytest.raises(waves.RailError):
        waves.rail_guard({"a": [0.29, 1.0]}, VDD)
    with pytest.raises(waves.RailError):
        waves.rail_guard({"a": [1.0, 1.51]}, VDD)
    with pytest.raises(waves.RailError):
        waves.rail_guard({"a": [1.0, 1.2], "b": [1.0, 1.6]}, VDD)
    with pytest.raises(waves.RailError):
        waves.rail_guard({"a": [1.0, 1.6], "b": [1.0, 1.2]}, VDD)


def test_supply_power(tmp_path):
    (tmp_path / "supply.txt").write_text("-5.0e-04\n")
    assert modulator_post.supply_power_mw(tmp_path, 1.8) == pytest.approx(0.9)
    (tmp_path / "supply.txt").write_text("5.0e-04\n")
    with pytest.raises(ValueError):
        modulator_post.supply_power_mw(tmp_path, 1.8)
    (tmp_path / "supply.txt").write_text("\n")
    with pytest.raises(ValueError):
        modulator_post.supply_power_mw(tmp_path, 1.8)
    (tmp_path / "supply.txt").unlink()
    with pytest.raises(ValueError):
        modulator_post.supply_power_mw(tmp_path, 1.8)


def test_full_fast_run_prints_every_figure(tmp_path, capsys):
    write_run(tmp_path, -0.3)
    (tmp_path / "supply.txt").write_text("-6.0e-04\n")
    assert modulator_post.main(["fast", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 0
    out = capsys.readouterr().out
    for name in ("input_fs", "decimated_fs", "error_pct_fs", "power_mw"):
        assert f"{name} = " in out


@pytest.mark.parametrize("summing, expected", [((0.4, 0.4), 0.0), ((0.43, 0.41), 30.0), ((0.39, 0.46), 60.0)])
def test_summing_common_mode_shift_is_the_worst_of_both_loops(tmp_path, summing, expected):
    write_run(tmp_path, 0.3, summing=summing)
    assert modulator_post.figures(tmp_path, VDD)["sum_cm_shift_mv"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("separator", ["_", "."])
def test_headroom_is_read_by_either_naming(tmp_path, separator):
    write_operating_point(tmp_path, separator, {"tail": 120.0, "foldn": 80.0})
    point = modulator_post.operating_point(tmp_path / "operating_point.raw")
    assert point["v(vdd)"] == VDD
    headroom = modulator_post.ota1_headroom_mv(point)
    assert headroom["tail"] == pytest.approx(120.0) and headroom["foldn"] == pytest.approx(80.0)
    assert headroom["topp"] == pytest.approx(300.0)
    modulator_post.check_headroom(tmp_path)


@pytest.mark.parametrize("net", ["tail", "topn", "foldp"])
def test_current_source_without_headroom_is_refused(tmp_path, capsys, net):
    write_run(tmp_path, -0.3)
    (tmp_path / "supply.txt").write_text("-6.0e-04\n")
    write_operating_point(tmp_path, headroom={net: 30.0})
    with pytest.raises(ValueError, match=net):
        modulator_post.check_headroom(tmp_path)
    assert modulator_post.main(["fast", "--dir", str(tmp_path), "--vdd", str(VDD)]) == 1
    assert "error_pct_fs" not in capsys.readouterr().out


def test_missing_or_doubly_named_net_is_refused(tmp_path):
    write_operating_point(tmp_path, extra={"v(xdut.xint1.xamp.tail)": 1.0})
    with pytest.raises(ValueError):
        modulator_post.check_headroom(tmp_path)
    write_operating_point(tmp_path, separator="/")
    with pytest.raises(ValueError):
        modulator_post.check_headroom(tmp_path)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("No. Points: 1", "No. Points: 2"),
    lambda text: text.replace("No. Variables: 8", "No. Variables: 9"),
    lambda text: text.rsplit("\n", 2)[0] + "\n",
    lambda text: text.replace("Values:", "Values"),
    lambda text: text.replace("e-04", "x-04"),
    lambda text: "",
])
def test_garbled_operating_point_is_refused(tmp_path, change):
    write_operating_point(tmp_path)
    path = tmp_path / "operating_point.raw"
    text = path.read_text()
    assert "No. Variables: 8" in text
    path.write_text(change(text))
    with pytest.raises(ValueError):
        modulator_post.operating_point(path)


def test_missing_operating_point_is_refused(tmp_path):
    with pytest.raises(ValueError):
        modulator_post.check_headroom(tmp_path)
