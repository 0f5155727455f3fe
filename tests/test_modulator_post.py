"""Tests of the whole-modulator post script."""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import modulator_post  # noqa: E402
import waves  # noqa: E402
from mash_standin import mash_bits  # noqa: E402

VDD = 1.8
STEPS = 16


def ideal_bits(x, cycles=450, hold=32):
    """Bitstreams of the MASH 1-1 difference equations for a DC input, with the reset held for the first cycles."""
    rst, c1, c2 = mash_bits(numpy.full(cycles, float(x)), hold)
    return list(rst), list(c1), list(c2)


def write_run(folder, x, outputs=(0.6, 1.2), cycles=450, hold=32, period=1e-6, summing=(0.4, 0.4), applied=None):
    """A modulator.dat as the deck writes it: each vector beside its time, sampled STEPS times a cycle.

    The bitstreams encode x; the input columns hold applied (x unless given), for a modulator in error."""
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
    table = numpy.column_stack([part for column in columns for part in (time, column)])
    numpy.savetxt(Path(folder) / "modulator.dat", table)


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
        modulator_post.first_complete([(300, 629146)], release=32)
    index, value = modulator_post.first_complete([(417, 629146)], release=32)
    assert (index, value) == (417, 629146)
    with pytest.raises(modulator_post.WindowError):
        modulator_post.first_complete([(416, 629146)], release=34)


def test_no_word_within_the_run_is_refused(tmp_path):
    write_run(tmp_path, 0.3, cycles=400)
    with pytest.raises(modulator_post.WindowError):
        modulator_post.figures(tmp_path, VDD)


def test_run_of_the_decks_length_holds_the_first_word(tmp_path):
    write_run(tmp_path, 0.3, cycles=420)
    assert modulator_post.figures(tmp_path, VDD)["decimated_fs"] == pytest.approx(0.3, abs=2e-3)
    write_run(tmp_path, 0.3, cycles=416)
    with pytest.raises(modulator_post.WindowError):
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
