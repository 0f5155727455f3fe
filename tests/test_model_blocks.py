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


def walk(gain, dac_pos, dac_neg, offset, k1=1.1, k2=2.15, amplifier_gain=2000.0, chopped=0.0, output_gain=0.0,
         input_decision=0.0, late_alternating=0.0):
    """End-of-phase-2 readings of one precise run of the charge equation with a linear OTA.

    The OTA's summing-node error carries chopped volts with the sign of each reading's chopper state, which
    starts crossed at the release and toggles every cycle, as the circuit's does. Each cycle adds output_gain
    times the output it starts from, and input_decision times its input and decision, to the charge, and each
    cycle after the idle ones late_alternating with the sign of its chopper state."""
    cycles, marks = model_blocks.schedule("precise")
    loop = 0 if gain > 0.45 else 1
    signs = numpy.array([(-1.0) ** (index + 1) for index in range(len(cycles) + 1)])
    u = [0.0]
    for index, cycle in enumerate(cycles):
        x, d = cycle[loop]
        charge = gain * (x + offset) - FS * d * (dac_pos if d > 0 else dac_neg if d < 0 else 0.0) + output_gain * u[-1]
        charge += input_decision * x * d + (late_alternating * following if index >= marks["idle_end"] else 0.0)
        # solve u' + k2 (u'/A + V s') = u + k1 (u/A + V s) + charge
        previous, following = signs[index], signs[index + 1]
        u.append((u[-1] * (1 + k1 / amplifier_gain) + k1 * chopped * previous - k2 * chopped * following + charge)
                 / (1 + k2 / amplifier_gain))
    u = numpy.array(u)
    return u, u / amplifier_gain + chopped * signs, marks, signs


def read_back(u, e, marks, signs, nominal, k1=1.1, k2=2.15):
    steps, curve, chopped, _ = model_blocks.loop_steps(u, e, signs, marks, k1, k2)
    return model_blocks.gains(steps, marks, nominal, signs[1:]), numpy.array(curve), chopped


def test_gains_read_back():
    print("reading back a loop of gain 0.5 with a 1 % high negative DAC")
    u, e, marks, signs = walk(0.5, 0.5, 0.505, 1e-3)
    values, _, _ = read_back(u, e, marks, signs, 0.5)
    assert values["input_gain"] == pytest.approx(0.5, rel=1e-6)
    assert values["dac_gain_pos"] == pytest.approx(0.5, rel=1e-6)
    assert values["dac_gain_neg"] == pytest.approx(0.505, rel=1e-6)
    assert values["offset_v"] == pytest.approx(1e-3, rel=1e-4)
    assert values["offset_alternating_v"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("chopped", [0.4e-3, -0.4e-3])
def test_chopped_offset_read_back(chopped):
    print(f"a chopped OTA offset of {chopped * 1e3:+.1f} mV at the summing node, and a 1 mV residual")
    k1, k2 = 1.1, 2.15
    u, e, marks, signs = walk(0.5, 0.5, 0.505, 1e-3, k1=k1, k2=k2, chopped=chopped)
    values, curve, found = read_back(u, e, marks, signs, 0.5, k1, k2)
    assert found == pytest.approx(chopped, rel=1e-6)
    # a straight phase 2 leaves the summing node at +V at its end and the cycle before it at -V
    assert values["offset_alternating_v"] == pytest.approx(-(k1 + k2) * chopped / 0.5, rel=1e-5)
    assert values["offset_v"] == pytest.approx(1e-3, rel=1e-4)
    assert values["dac_gain_pos"] == pytest.approx(0.5, rel=1e-6)
    assert values["dac_gain_neg"] == pytest.approx(0.505, rel=1e-6)
    assert values["input_gain"] == pytest.approx(0.5, rel=1e-6)
    # the curve keeps the OTA's gain alone
    assert numpy.allclose(curve[:, 1], curve[:, 0] / 2000.0, atol=1e-9)


@pytest.mark.parametrize("output_gain", [2.5e-3, -1.2e-3])
def test_output_gain_read_back(output_gain):
    print(f"a charge of {output_gain:+g} times the output each cycle, on a 66 dB OTA with a chopped offset")
    k1, k2, amplifier_gain = 1.1, 2.15, 2000.0
    u, e, marks, signs = walk(0.5, 0.5, 0.505, 1e-3, k1=k1, k2=k2, amplifier_gain=amplifier_gain, chopped=0.3e-3,
                              output_gain=output_gain)
    steps, _, _, found = model_blocks.loop_steps(u, e, signs, marks, k1, k2)
    assert found == pytest.approx(output_gain, rel=1e-6, abs=1e-9)
    values = model_blocks.gains(steps, marks, 0.5, signs[1:])
    assert values["input_gain"] == pytest.approx(0.5, rel=1e-6)
    assert values["dac_gain_pos"] == pytest.approx(0.5, rel=1e-6)
    assert values["dac_gain_neg"] == pytest.approx(0.505, rel=1e-6)
    assert values["offset_v"] == pytest.approx(1e-3, rel=1e-4)
    # u[n+1] (1 + k2/A) = u[n] (1 + k1/A + g) + ...
    expected = (1 + k1 / amplifier_gain + output_gain) / (1 + k2 / amplifier_gain)
    assert model_blocks.cycle_gain(u, signs, marks) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("input_decision", [4.5e-4, -2e-4])
def test_input_decision_term_read_back(input_decision):
    print(f"a charge of {input_decision:+g} times input and decision, with a chop-edge gain and unequal DAC gains")
    for loop_gain in (0.5, 0.4):
        u, e, marks, signs = walk(loop_gain, loop_gain, 1.01 * loop_gain, 1e-3, output_gain=1e-3,
                                  input_decision=input_decision)
        values, _, _ = read_back(u, e, marks, signs, loop_gain)
        assert values["input_decision_gain"] == pytest.approx(input_decision, rel=1e-5)
        assert values["input_gain"] == pytest.approx(loop_gain, rel=1e-6)
        assert values["dac_gain_neg"] == pytest.approx(1.01 * loop_gain, rel=1e-6)


def test_input_decision_term_ignores_a_chopper_term_that_the_idle_cycles_miss():
    print("150 uV a cycle with the chopper's sign from the first step on, which the offset fit does not see")
    u, e, marks, signs = walk(0.5, 0.5, 0.5, 0.0, input_decision=2e-4, late_alternating=150e-6)
    values, _, _ = read_back(u, e, marks, signs, 0.5)
    assert values["input_decision_gain"] == pytest.approx(2e-4, rel=1e-4)


def test_cross_cycles_leave_out_everything_but_the_product():
    print("over the cross cycles the products of input and decision are orthogonal to the input, the decision, "
          "the output, its square, the chopper state and its products with those, in both loops")
    cycles, marks = model_blocks.schedule("precise")
    products = numpy.array([x * d for x, d in model_blocks.CROSS])
    assert numpy.count_nonzero(products) == 8
    for loop, gain in enumerate(model_blocks.GAINS):
        planned = numpy.cumsum([0.0] + [gain * (x - d * FS) for x, d in (cycle[loop] for cycle in cycles)])
        start = marks["cross"]
        assert [cycle[loop] for cycle in cycles[start:start + len(products)]] == model_blocks.CROSS
        levels = planned[start:start + len(products)]
        x = numpy.array([x for x, _ in model_blocks.CROSS])
        d = numpy.array([d for _, d in model_blocks.CROSS])
        chopper = (-1.0) ** numpy.arange(len(products))
        for name, column in (("input", x), ("decision", d), ("output", levels), ("output squared", levels ** 2),
                             ("chopper", chopper), ("chopper times decision", chopper * d),
                             ("chopper times input", chopper * x), ("chopper times output", chopper * levels)):
            assert products @ column == pytest.approx(0.0, abs=1e-12), name
        assert numpy.all(numpy.abs(levels) <= model_blocks.TOP + 0.05)


def test_input_decision_term_beyond_a_working_loop_fails():
    print("an input-decision term of 10 % of the gain means a misplaced input or decision, and must fail")
    u, e, marks, signs = walk(0.5, 0.5, 0.5, 0.0, input_decision=0.05)
    with pytest.raises(BlockError, match="input_decision_gain"):
        read_back(u, e, marks, signs, 0.5)


def test_cycle_gain_without_the_walk_down_fails():
    print("readings that end before the walk down must fail")
    u, e, marks, signs = walk(0.5, 0.5, 0.5, 0.0)
    with pytest.raises(BlockError, match="walk down"):
        model_blocks.cycle_gain(u[:marks["walk_down"] + 2], signs[:marks["walk_down"] + 2], marks)


def test_offset_fit_known_answer():
    print("idle steps of residual +2 mV and alternating -0.5 mV, in both orders of the chopper")
    for signs in (numpy.array([1.0, -1.0, 1.0, -1.0]), numpy.array([-1.0, 1.0, 1.0, -1.0])):
        residual, alternating = model_blocks.offset_fit(2e-3 - 0.5e-3 * signs, signs)
        assert residual == pytest.approx(2e-3)
        assert alternating == pytest.approx(-0.5e-3)
    with pytest.raises(BlockError, match="two idle cycles"):
        model_blocks.offset_fit(numpy.array([1.0, 2.0, 3.0]), numpy.array([1.0, -1.0, 1.0]))


def test_chop_states_are_read():
    print("chop read at the phase-2 ends, a skipped toggle counted, a level between the rails refused")
    signs = model_blocks.chop_signs([1.8, 0.0, 1.8, 0.0, 0.0, 1.8], 1.8)
    assert list(signs) == [-1, 1, -1, 1, 1, -1]
    assert model_blocks.missed_toggles(signs) == 1
    assert model_blocks.missed_toggles(model_blocks.chop_signs([0.0, 1.8, 0.0], 1.8)) == 0
    with pytest.raises(BlockError, match="between the rails"):
        model_blocks.chop_signs([1.8, 0.9, 1.8], 1.8)


def test_finite_gain_not_counted_twice():
    print("a 40 dB OTA leaves the charge gains unchanged")
    u, e, marks, signs = walk(0.4, 0.42, 0.42, 0.0, amplifier_gain=100.0)
    values, _, _ = read_back(u, e, marks, signs, 0.4)
    assert values["input_gain"] == pytest.approx(0.4, rel=1e-6)
    assert values["dac_gain_pos"] == pytest.approx(0.42, rel=1e-6)


def test_double_gain_fails():
    print("a gain of 1.0 where 0.5 is nominal must fail")
    u, e, marks, signs = walk(1.0, 1.0, 1.0, 0.0)
    with pytest.raises(BlockError, match="input_gain"):
        read_back(u, e, marks, signs, 0.5)


def test_swapped_dac_sign_fails():
    print("a DAC that adds instead of subtracting must fail")
    u, e, marks, signs = walk(0.5, -0.5, -0.5, 0.0)
    with pytest.raises(BlockError, match="walk covers|dac_gain"):
        read_back(u, e, marks, signs, 0.5)
    steps = model_blocks.charge_steps(u, e, 1.1, 2.15)
    with pytest.raises(BlockError, match="dac_gain"):
        model_blocks.gains(steps, marks, 0.5, signs[1:])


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


# Noise

KELVIN = 300.15
SWEEP = numpy.logspace(1, 10, 73)


def write_spectrum(path, density):
    path.write_text("".join(f"{f:.9e} {d:.9e}\n" for f, d in zip(SWEEP, density)))


def sampled_density(capacitance, share=1.0, corner=1e6):
    """Density across a capacitor charged through a resistor, share kT/C in total."""
    resistance = 1 / (2 * math.pi * corner * capacitance)
    return numpy.sqrt(share * 4 * model_blocks.BOLTZMANN * KELVIN * resistance / (1 + (SWEEP / corner) ** 2))


def test_ota_parts_known_answers():
    print("white and flicker densities split into thermal, in-band flicker and the density around fs/2")
    clock = 1.024e6
    band = clock / (2 * model_blocks.OSR)
    white = numpy.full_like(SWEEP, 20e-9)
    thermal, flicker, fs2 = model_blocks.ota_parts(SWEEP, white, clock, 0.5)
    # the trapezoid in log frequency reads a white density 0.7 % high at eight points a decade
    assert thermal == pytest.approx(0.25 * 4e-16 * (1e10 - band), rel=1e-2)
    assert flicker == pytest.approx(model_blocks.OSR * 0.25 * 4e-16 * (band - 10), rel=1e-2)
    assert fs2 == pytest.approx(flicker, rel=1e-2)
    # 1/f noise of 1e-10 V^2 at 1 Hz over a white floor of (5 nV)^2/Hz
    density = numpy.sqrt(1e-10 / SWEEP + 25e-18)
    _, flicker, fs2 = model_blocks.ota_parts(SWEEP, density, clock, 1.0)
    assert flicker == pytest.approx(model_blocks.OSR * (1e-10 * math.log(band / 10) + 25e-18 * (band - 10)), rel=2e-2)
    assert fs2 == pytest.approx(model_blocks.OSR * (1e-10 / (clock / 2) + 25e-18) * (band - 10), rel=2e-2)
    assert fs2 < flicker / 10


def test_sampled_power_window(tmp_path):
    print("sampled noise within +-20 % of the reference share of kT/C passes, 0.75 and 2 times fail")
    capacitance = 2.5e-12
    for share, passes in ((0.84, True), (0.84 * 0.95, True), (0.84 * 1.15, True), (0.84 * 0.75, False), (2 * 0.84, False)):
        write_spectrum(tmp_path / "noise_input1.dat", sampled_density(capacitance, share))
        if passes:
            power = model_blocks.sampled_power(tmp_path, "input1", capacitance, KELVIN, 0.84)
            assert power == pytest.approx(share * model_blocks.BOLTZMANN * KELVIN / capacitance, rel=1e-3)
        else:
            with pytest.raises(BlockError, match="kT/C"):
                model_blocks.sampled_power(tmp_path, "input1", capacitance, KELVIN, 0.84)


def test_sampled_power_counts_the_roll_off_above_the_sweep(tmp_path):
    print("a pole at 0.4 GHz leaves about 3 % of kT/C above 10 GHz, which the tail puts back")
    capacitance = 0.6e-12
    write_spectrum(tmp_path / "noise_reference.dat", sampled_density(capacitance, 0.8, corner=4e8))
    frequency, density = model_blocks.noise_spectrum(tmp_path / "noise_reference.dat")
    swept = model_blocks.band_power(frequency, density, frequency[0], frequency[-1])
    whole = model_blocks.sampled_power(tmp_path, "reference", capacitance, KELVIN, 0.8)
    assert swept < 0.98 * whole
    assert whole == pytest.approx(0.8 * model_blocks.BOLTZMANN * KELVIN / capacitance, rel=5e-3)


def test_sampled_power_refuses_a_spectrum_still_flat_at_the_sweep_end(tmp_path):
    write_spectrum(tmp_path / "noise_reference.dat", sampled_density(1e-15, 1.0, corner=1e11))
    with pytest.raises(BlockError, match="before the roll-off"):
        model_blocks.sampled_power(tmp_path, "reference", 1e-15, KELVIN)


def noise_case(folder, ota_density):
    capacitors = []
    for loop, (cs, cd, ret) in zip(model_blocks.LOOP_NAMES, ((2.5e-12, 0.6e-12, 0.625e-12), (1e-12, 0.24e-12, 0.5e-12))):
        capacitors.append({"cs": cs, "cd": cd, "return": ret})
        write_spectrum(folder / f"noise_input{loop}.dat", sampled_density(cs, 0.84))
        write_spectrum(folder / f"noise_dac{loop}.dat", sampled_density(cd, 0.84))
        for mode in model_blocks.MODES:
            write_spectrum(folder / f"noise_ota{loop}{mode}.dat", ota_density)
    write_spectrum(folder / "noise_reference.dat", sampled_density(0.625e-12, 0.84))
    return capacitors


def test_noise_counts_the_return_capacitor_and_chops_loop_one(tmp_path):
    print("loop 1 takes the density around fs/2, loop 2 its flicker, both with the return capacitor's share")
    density = numpy.sqrt(1e-10 / SWEEP + 25e-18)
    capacitors = noise_case(tmp_path, density)
    constants = [(1.08, 2.19), (1.07, 2.06)]
    results = model_blocks.noise_results(tmp_path, KELVIN - 273.15, capacitors, constants, 0.625e-12)
    assert results["switch_share"] == pytest.approx(0.84, rel=1e-3)
    for index, (caps, (k1, k2)) in enumerate(zip(capacitors, constants)):
        cs, cd = caps["cs"], caps["cd"]
        factor = (cs + 4 * cd + caps["return"]) / (cs * k2)
        ktc = 0.84 * model_blocks.BOLTZMANN * KELVIN * (2 / cs + 2 * (2 * cd / cs) ** 2 / cd)
        thermal, flicker, fs2 = model_blocks.ota_parts(SWEEP, density, model_blocks.CLOCK_HZ["precise"], factor)
        parts = results[(index, "precise")]
        assert parts["ktc"] == pytest.approx(ktc, rel=1e-3)
        assert parts["thermal"] == pytest.approx(thermal, rel=1e-9)
        expected = ktc + thermal + (fs2 if index == 0 else flicker)
        assert parts["noise_v_rms"] ** 2 == pytest.approx(expected, rel=1e-6)
        assert parts["chopped"] == (index == 0)


def test_noise_fails_on_a_missing_spectrum(tmp_path):
    print("a sampling network without its .noise file must fail")
    capacitors = noise_case(tmp_path, numpy.full_like(SWEEP, 20e-9))
    (tmp_path / "noise_dac2.dat").unlink()
    with pytest.raises(ValueError, match="no such file"):
        model_blocks.noise_results(tmp_path, 27.0, capacitors, [(1.08, 2.19), (1.07, 2.06)], 0.625e-12)


SCHEMATIC = """
.subckt ota inp inn outp outn cmfb vdd vss
Xgate gatep chop inp vss sky130_fd_pr__nfet_01v8 L=0.15 W=5
Xinp foldn gatep tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=120 nf=24
Xinn foldp gaten tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=120 nf=24
Xhold hold rstb cmfb vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1
.ends ota
.subckt bootswitch in out clk clkb vdd vss
Xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends bootswitch
.subckt integrator1 vinp vinn outp outn vdd vss
Xamp sumb suma outp outn cmfb vdd vss ota
Xsamplea1 topa bottoma sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xdac1 dac1p dac1n sky130_fd_pr__cap_mim_m3_1 W=17.265 L=17.265
Xinputa vinp bottoma p1d p1db vdd vss bootswitch
Xinputb vinn bottomb p1d p1db vdd vss bootswitch
Xshare bottoma bottomb p2d p2db vdd vss bootswitch
Xsumb topb p2 sumb vss sky130_fd_pr__nfet_01v8 L=0.15 W=5
.ends integrator1
"""

EXTRACTED = """
.subckt integrator2 vinp vinn outp outn vdd vss
X0 amp_foldn suma amp_tail amp_tail sky130_fd_pr__pfet_01v8_lvt w=30 l=1
X1 amp_foldn suma amp_tail amp_tail sky130_fd_pr__pfet_01v8_lvt w=30 l=1
X2 amp_foldp sumb amp_tail amp_tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1
X3 hold rstb cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X4 topa bottoma sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
X5 dac1p dac1n sky130_fd_pr__cap_mim_m3_1 w=10.89 l=10.89
X6 inputa_top inputa_bottom sky130_fd_pr__cap_mim_m3_1 w=7 l=7
X7 inputb_top inputb_bottom sky130_fd_pr__cap_mim_m3_1 w=7 l=7
X8 share_top share_bottom sky130_fd_pr__cap_mim_m3_1 w=7 l=7
X9 topb p2 sumb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends integrator2
"""


def test_noise_probes_in_a_schematic_and_an_extraction():
    print("finding the input pair, a unit capacitor and the boosted nodes in both kinds of netlist")
    netlist = SCHEMATIC + EXTRACTED
    pairs, units = model_blocks.noise_probes(netlist)
    assert pairs == {"1": ["xloop1.xamp.xinp"], "2": ["xloop2.x0", "xloop2.x1"]}
    assert units == {"1": "xloop1.xsamplea1", "2": "xloop2.x4"}
    cells = model_blocks.subcircuits(netlist)
    assert model_blocks.boosted_nodes(cells, "integrator1") == ["xinputa.top", "xinputb.top", "xshare.top"]
    assert model_blocks.boosted_nodes(cells, "integrator2") == ["inputa_top", "inputb_top", "share_top"]
    fields = model_blocks.noise_fields(netlist)
    assert "Rfeedbacka1 out1p xloop1.suma" in fields["ANCHORS"]
    assert "Rboosted22 xloop2.share_top boosted" in fields["ANCHORS"]
    assert fields["SEQUENCE"].count("\nnoise ") + fields["SEQUENCE"].startswith("noise ") == len(model_blocks.noise_runs())


def test_noise_probes_refuse_a_missing_net():
    print("an integrator without its cmfb net cannot be held, and must fail")
    with pytest.raises(BlockError, match="cmfb"):
        model_blocks.noise_probes(SCHEMATIC + EXTRACTED.replace("cmfb", "cmfb2"))
