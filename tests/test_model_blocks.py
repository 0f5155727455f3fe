"""Tests of the model's block-run measurements on synthetic readings."""

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_blocks  # noqa: E402
from model_blocks import BlockError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FS = model_blocks.FULL_SCALE


def walk(gain, dac_pos, dac_neg, offset, k1=1.1, k2=2.15, amplifier_gain=2000.0):
    """End-of-phase-2 readings of one precise run of the charge equation with a linear OTA."""
    cycles, marks = model_blocks.schedule("precise")
    loop = 0 if gain > 0.45 else 1
    u = [0.0]
    for cycle in cycles:
        x, d = cycle[loop]
        step = gain * (x + offset) - FS * d * (dac_pos if d > 0 else dac_neg if d < 0 else 0.0)
        # solve u' + k2 u'/A = u + k1 u/A + step
        u.append((u[-1] * (1 + k1 / amplifier_gain) + step) / (1 + k2 / amplifier_gain))
    u = numpy.array(u)
    return u, u / amplifier_gain, marks


def test_gains_read_back():
    print("reading back a loop of gain 0.5 with a 1 % high negative DAC")
    u, e, marks = walk(0.5, 0.5, 0.505, 1e-3)
    values = model_blocks.gains(model_blocks.charge_steps(u, e, 1.1, 2.15), marks, 0.5)
    assert values["input_gain"] == pytest.approx(0.5, rel=1e-6)
    assert values["dac_gain_pos"] == pytest.approx(0.5, rel=1e-6)
    assert values["dac_gain_neg"] == pytest.approx(0.505, rel=1e-6)
    assert values["offset_v"] == pytest.approx(1e-3, rel=1e-4)


def test_finite_gain_not_counted_twice():
    print("a 40 dB OTA leaves the charge gains unchanged")
    u, e, marks = walk(0.4, 0.42, 0.42, 0.0, amplifier_gain=100.0)
    values = model_blocks.gains(model_blocks.charge_steps(u, e, 1.1, 2.15), marks, 0.4)
    assert values["input_gain"] == pytest.approx(0.4, rel=1e-6)
    assert values["dac_gain_pos"] == pytest.approx(0.42, rel=1e-6)


def test_double_gain_fails():
    print("a gain of 1.0 where 0.5 is nominal must fail")
    u, e, marks = walk(1.0, 1.0, 1.0, 0.0)
    with pytest.raises(BlockError, match="input_gain"):
        model_blocks.gains(model_blocks.charge_steps(u, e, 1.1, 2.15), marks, 0.5)


def test_swapped_dac_sign_fails():
    print("a DAC that adds instead of subtracting must fail")
    u, e, marks = walk(0.5, -0.5, -0.5, 0.0)
    with pytest.raises(BlockError, match="dac_gain"):
        model_blocks.gains(model_blocks.charge_steps(u, e, 1.1, 2.15), marks, 0.5)


def test_error_curve_sign_and_shift():
    print("the error curve is shifted through zero, and a swapped summing-node sign fails")
    u = numpy.linspace(-0.75, 0.75, 8)
    curve_u, curve_e, shift = model_blocks.error_curve(u, u / 1000 + 2e-5)
    assert shift == pytest.approx(2e-5)
    assert numpy.allclose(curve_e, curve_u / 1000)
    with pytest.raises(BlockError, match="sign"):
        model_blocks.error_curve(u, -u / 1000)
    with pytest.raises(BlockError, match="covers"):
        model_blocks.error_curve(u / 2, u / 2000)


def slewing_step(tau, slew, delta, start=10e-9, length=120e-9, points=6000):
    """The model's response: slewing at slew until the error is slew*tau, then exponential."""
    time = numpy.linspace(0, start + length, points)
    elapsed = numpy.clip(time - start, 0, None)
    if abs(delta) <= slew * tau:
        error = abs(delta) * numpy.exp(-elapsed / tau)
    else:
        linear = abs(delta) / slew - tau
        error = numpy.where(elapsed < linear, abs(delta) - slew * elapsed, slew * tau * numpy.exp(-(elapsed - linear) / tau))
    return time, 0.225 + math.copysign(1, delta) * (abs(delta) - error), start, start + length


@pytest.mark.parametrize("tau, slew", [(7e-9, 30e6), (16e-9, 9e6), (10e-9, 1e9)])
def test_tau_and_slew_recovered(tau, slew):
    print(f"fitting a step of tau {tau * 1e9:.0f} ns and slew {slew * 1e-6:.0f} V/us")
    time, output, start, end = slewing_step(tau, slew, -0.45, length=max(120e-9, 20 * tau))
    fitted_tau, fitted_slew, _ = model_blocks.settling_fit(time, output, start, end)
    assert fitted_tau == pytest.approx(tau, rel=0.02)
    if slew * tau < 0.45:
        assert fitted_slew == pytest.approx(slew, rel=0.03)
    else:
        # linear settling, where the slew rate only has to keep the model out of its slewing branch
        assert fitted_slew * fitted_tau >= 0.9 * 0.45


@pytest.mark.parametrize("tau", [50e-9, 120e-9 / math.log(1 / 2e-3)])
def test_unsettled_step_fails(tau):
    print(f"a step of tau {tau * 1e9:.1f} ns, still moving at the end of its phase, must fail")
    time, output, start, end = slewing_step(tau, 30e6, -0.45, length=120e-9)
    with pytest.raises(BlockError):
        model_blocks.settling_fit(time, output, start, end)


def test_nearly_settled_step_is_extrapolated():
    print("a step 7e-4 of its size short of its final value at the end of its phase keeps its tau")
    tau = 120e-9 / math.log(1 / 7e-4)
    time, output, start, end = slewing_step(tau, 1e9, -0.45, length=120e-9)
    fitted_tau, _, _ = model_blocks.settling_fit(time, output, start, end)
    assert fitted_tau == pytest.approx(tau, rel=0.03)


def comparator(levels, offset, hysteresis):
    """Decisions of the model's comparator along the ramp."""
    decisions, previous = [], -1
    for level in levels:
        previous = 1 if level > offset - previous * hysteresis / 2 else -1
        decisions.append(previous)
    return numpy.array(decisions)


@pytest.mark.parametrize("offset, hysteresis", [(1.1e-3, -0.6e-3), (-4.9e-3, 0.4e-3), (0.3e-3, 1.2e-3), (0.0, 0.0)])
def test_comparator_offset_and_hysteresis(offset, hysteresis):
    print(f"comparator with offset {offset * 1e3:+.1f} mV and hysteresis {hysteresis * 1e3:+.1f} mV")
    levels = model_blocks.ramp_levels()
    found_offset, found_hysteresis = model_blocks.thresholds(levels, comparator(levels, offset, hysteresis))
    step = 2e-3 if abs(offset) > 2e-3 else 0.5e-3
    assert abs(found_offset - offset) <= step / 2 + 1e-12
    assert abs(found_hysteresis - hysteresis) <= step + 1e-12
    assert numpy.sign(found_hysteresis) in (numpy.sign(hysteresis), 0)


def test_comparator_faults_fail():
    print("an inverted comparator and one that never trips must fail")
    levels = model_blocks.ramp_levels()
    with pytest.raises(BlockError, match="sign"):
        model_blocks.thresholds(levels, -comparator(levels, 0.0, 0.0))
    with pytest.raises(BlockError, match="never changes"):
        model_blocks.thresholds(levels, comparator(levels, 0.05, 0.0))


def test_band_power():
    print("integrating a white and a 1/f density")
    frequency = numpy.logspace(1, 10, 73)
    white = numpy.full_like(frequency, 1e-8)
    assert model_blocks.band_power(frequency, white, 1e3, 1e6) == pytest.approx(1e-16 * (1e6 - 1e3), rel=1e-3)
    flicker = 1e-6 / numpy.sqrt(frequency)
    assert model_blocks.band_power(frequency, flicker, 10, 4e3) == pytest.approx(1e-12 * math.log(400), rel=1e-3)
    with pytest.raises(BlockError, match="covers"):
        model_blocks.band_power(frequency, white, 1, 1e3)


def test_bad_noise_spectrum_fails(tmp_path):
    print("a negative noise density must fail")
    path = tmp_path / "noise_ota1precise.dat"
    path.write_text("10 1e-6\n100 -1e-7\n")
    with pytest.raises(BlockError, match="negative"):
        model_blocks.noise_spectrum(path)


def test_garbled_output_fails():
    print("a garbled comparator file must fail")
    with pytest.raises(ValueError, match="not a row of numbers"):
        model_blocks.read_wrdata(CASES / "model_comparators_garbled.dat", len(model_blocks.COMPARATOR_SIGNALS))


def test_missing_output_fails(tmp_path):
    print("a missing integrator file must fail")
    with pytest.raises(ValueError, match="no such file"):
        model_blocks.integrator_results(tmp_path / "integrators_precise.dat", "precise", [(1.1, 2.1), (1.1, 2.1)])


def test_echoed_values():
    print("reading echoed values, and refusing a garbled one")
    assert model_blocks.echoed("unit1 = 6.25E-13\nNote: x = y\n") == {"unit1": 6.25e-13}
    with pytest.raises(BlockError):
        model_blocks.echoed("unit1 = nan(ind)x\n")


def test_failed_ngspice_fails(tmp_path, monkeypatch):
    print("an ngspice run that reports an error must fail, whatever its exit code")
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'Error: no such vector v(u1p)'\nexit 0\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:/usr/bin:/bin")
    with pytest.raises(BlockError, match="reported"):
        model_blocks.run_deck(tmp_path, "broken", "title\n.end\n")


def test_incomplete_environment_prints_nothing(monkeypatch, capsys):
    print("without signoff's environment the script exits non-zero and prints no figure")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_blocks.main(["--out", "params.json"]) == 1
    assert " = " not in capsys.readouterr().out


def test_mim_law():
    print("recovering the MIM area capacitance and edge bias from two units")
    per_area, bias = 2e-15, 0.15
    large, small = (per_area * (size + bias) ** 2 for size in (17.53, 11.03))
    found = model_blocks.mim_law(large, small)
    assert found[0] == pytest.approx(per_area, rel=1e-9)
    assert found[1] == pytest.approx(bias, rel=1e-6)
