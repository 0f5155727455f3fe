"""Tests of the real-number model in Icarus and its command line.

test_sndr_agrees_with_the_delta_sigma_toolbox_formula imports pydsm (PyPI), which builds against Debian's
libopenblas-dev."""

import copy
import json
import math
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model  # noqa: E402
import spectrum  # noqa: E402

SHORT = 16384
FULL_SCALE = 0.9


@pytest.fixture(scope="module")
def ideal():
    return model.load_params(ROOT / "model" / "ideal.json")


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    """One work folder for the module, so the model compiles once."""
    return tmp_path_factory.mktemp("model")


@pytest.fixture(scope="module")
def ideal_run(ideal, folder):
    print("running the ideal model, precise mode, -6 dBFS, 65536 samples", flush=True)
    return model.sine_figures(ideal, "precise", 65536, 0, folder)


def changed(params, loops, **values):
    """A copy with loop-level values set on the given loops (0 or 1)."""
    params = copy.deepcopy(params)
    for index in loops:
        params["loops"][index].update(values)
    return params


def with_curve(params, loops, curve, **mode_values):
    params = copy.deepcopy(params)
    for index in loops:
        for mode in model.MODES:
            params["loops"][index][mode]["error_curve"] = curve
            params["loops"][index][mode].update(mode_values)
    return params


def with_mode_values(params, loops, **values):
    """A copy with values of each mode's table set on the given loops."""
    params = copy.deepcopy(params)
    for index in loops:
        for mode in model.MODES:
            params["loops"][index][mode].update(values)
    return params


def first_steps(params, folder, level_fs, cycles=3):
    """Loop 1 output over the first cycles after a reset, with a DC input."""
    record = model.simulate(params, "precise", cycles, model.dc(level_fs), 0, folder, reset_cycles=2, trace=True)
    return record.u1[2:], record


# Known answers of the whole modulator

def test_ideal_precise_sndr_is_83_to_85_db(ideal_run):
    figures, record = ideal_run
    print(f"ideal SNDR {figures['sndr_db']:.2f} dB, {record.cpu_s:.2f} CPU-s", flush=True)
    assert 83.0 <= figures["sndr_db"] <= 85.0
    assert figures["signal_dbfs"] == pytest.approx(-6.0, abs=0.02)
    assert figures["harmonics_in_band"][:2] == [2, 3]


def test_first_integrator_leak_of_one_over_a_at_60_db(ideal, folder):
    # Take k2 - k1 = 1, so that e = u / A leaks 1/A of u1 a cycle.
    gain = 1000.0
    params = with_curve(changed(ideal, (0,), k1=1.0, k2=2.0), (0,), [[-1.0, -1.0 / gain], [1.0, 1.0 / gain]])
    figures, _ = model.sine_figures(params, "precise", 65536, 0, folder)
    print(f"loop 1 leak of 1/A at 60 dB: SNDR {figures['sndr_db']:.2f} dB", flush=True)
    assert figures["sndr_db"] == pytest.approx(78.5, abs=1.0)


def test_loop_one_gain_above_one_leaks_its_quantization_error(ideal, folder):
    # p = 1.00197 leaves 0.197 % of loop 1's quantization error in y unshaped, 20 log10(1.97) = 5.9 dB more
    # than the leak of 1/A at 60 dB in the test above (78.5 dB).
    params = with_mode_values(ideal, (0,), output_gain=0.00197)
    figures, _ = model.sine_figures(params, "precise", 65536, 0, folder)
    print(f"loop 1 per-cycle gain 1.00197: SNDR {figures['sndr_db']:.2f} dB", flush=True)
    assert figures["sndr_db"] == pytest.approx(72.6, abs=1.0)


def test_input_decision_term_gives_a_second_harmonic(ideal, folder):
    # An input gain of G + c d reads as x + (c / G) x^2 / FS at low frequency, so a -6 dBFS sine gets a second
    # harmonic of (c / G) / 4 of itself: -73.0 dB for c = 4.47e-4 on loop 1.
    params = changed(ideal, (0,), input_decision_gain=4.47e-4)
    figures, _ = model.sine_figures(params, "precise", 65536, 0, folder)
    print(f"loop 1 input-decision term 4.47e-4: THD {figures['thd_db']:.2f} dB, SNDR {figures['sndr_db']:.2f} dB", flush=True)
    assert figures["thd_db"] == pytest.approx(20 * math.log10(4.47e-4 / 0.5 / 4), abs=1.0)


def test_swapped_dac_sign_collapses_sndr(ideal, folder):
    for index, gain in ((0, 0.5), (1, 0.4)):
        params = changed(ideal, (index,), dac_gain_pos=-gain, dac_gain_neg=-gain)
        figures, _ = model.sine_figures(params, "precise", SHORT, 0, folder)
        print(f"loop {index + 1} DAC sign swapped: SNDR {figures['sndr_db']:.1f} dB", flush=True)
        assert figures["sndr_db"] < 60.0


def test_factor_of_two_in_a_gain_is_seen(ideal, folder):
    reference, _ = model.sine_figures(ideal, "precise", SHORT, 0, folder)
    doubled_dac, _ = model.sine_figures(changed(ideal, (1,), dac_gain_pos=0.8, dac_gain_neg=0.8), "precise", SHORT, 0, folder)
    doubled_input, _ = model.sine_figures(changed(ideal, (0,), input_gain=1.0), "precise", SHORT, 0, folder)
    print(f"SNDR {reference['sndr_db']:.1f} dB ideal, {doubled_dac['sndr_db']:.1f} dB with loop 2 DAC gain doubled; "
          f"signal {doubled_input['signal_dbfs']:.2f} dBFS with loop 1 input gain doubled", flush=True)
    assert reference["sndr_db"] > 80.0
    assert doubled_dac["sndr_db"] < 65.0
    assert doubled_input["signal_dbfs"] - reference["signal_dbfs"] == pytest.approx(6.02, abs=0.1)


def test_input_noise_sets_the_floor(ideal, folder):
    # Choose sigma for -80 dBFS of input noise over the band, of which the DC and signal lobes take 13 of 256 bins.
    # The ideal quantization noise adds -90.9 dBFS.
    sigma = FULL_SCALE * math.sqrt(spectrum.OSR / 2) * 10 ** (-80 / 20)
    params = copy.deepcopy(ideal)
    params["loops"][0]["precise"]["noise_v_rms"] = sigma
    figures, _ = model.sine_figures(params, "precise", 65536, 3, folder)
    expected = -6.02 - 10 * math.log10(10 ** -8.0 * 243 / 256 + 10 ** -9.09)
    print(f"input noise of -80 dBFS: SNDR {figures['sndr_db']:.2f} dB, {expected:.2f} dB expected", flush=True)
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.5)


def test_same_seed_repeats_and_another_differs(ideal, folder):
    params = copy.deepcopy(ideal)
    params["loops"][0]["precise"]["noise_v_rms"] = 1e-3
    first = model.simulate(params, "precise", 2000, model.dc(0.1), 5, folder)
    again = model.simulate(params, "precise", 2000, model.dc(0.1), 5, folder)
    other = model.simulate(params, "precise", 2000, model.dc(0.1), 6, folder)
    print("three noisy runs, seeds 5, 5 and 6", flush=True)
    assert numpy.array_equal(first.y, again.y)
    assert not numpy.array_equal(first.y, other.y)


@pytest.mark.parametrize("level", [0.3, -0.3])
def test_dc_input_decimates_to_itself(ideal, folder, level):
    record = model.simulate(ideal, "precise", 1200, model.dc(level), 0, folder, reset_cycles=32)
    words = [value / 2 ** 21 for _, value in record.words]
    print(f"DC {level}: words {words}", flush=True)
    assert len(words) >= 2
    assert words[-1] == pytest.approx(level, abs=1e-3)


@pytest.mark.parametrize("alternating", [0.02, -0.02])
def test_chopped_offset_alternates_from_a_straight_first_phase(ideal, folder, alternating):
    # The first phase 2 after the release is straight, so it takes offset_v + offset_alternating_v.
    params = with_curve(changed(ideal, (0,), offset_v=0.004, offset_alternating_v=alternating), (0,),
                        [[-1.0, 0.0], [1.0, 0.0]], tau_s=0.0)
    params["comparators"][0] = {"offset_v": 10.0, "hysteresis_v": 0.0}
    u1, _ = first_steps(params, folder, 0.0, cycles=4)
    steps = numpy.diff(u1)
    print(f"alternating offset {alternating * 1e3:+.0f} mV: steps {numpy.round(steps * 1e3, 3)} mV", flush=True)
    # the comparator's offset holds the DAC at -1, which adds 0.5 FS a cycle
    for index, step in enumerate(steps):
        sign = 1 if index % 2 == 0 else -1
        assert step == pytest.approx(0.5 * FULL_SCALE + 0.5 * (0.004 + sign * alternating), abs=1e-12)


def test_chopped_offset_leaves_the_decimated_input(ideal, folder):
    params = changed(ideal, (0,), offset_alternating_v=0.05)
    record = model.simulate(params, "precise", 1200, model.dc(0.3), 0, folder, reset_cycles=32)
    words = [value / 2 ** 21 for _, value in record.words]
    print(f"DC 0.3 with a 50 mV alternating offset: words {words}", flush=True)
    assert words[-1] == pytest.approx(0.3, abs=1e-3)


def test_both_simulators_give_the_same_record(ideal, folder):
    params = copy.deepcopy(ideal)
    params["loops"][0]["precise"]["noise_v_rms"] = 1e-4
    params["loops"][0]["offset_alternating_v"] = 2e-3
    records = [model.simulate(params, "precise", 3000, model.sine(-6, SHORT), 4, folder, reset_cycles=8, simulator=name)
               for name in model.SIMULATORS]
    print(f"{model.SIMULATORS[0]} and {model.SIMULATORS[1]}, 3008 cycles each", flush=True)
    for name in ("rst", "c1", "c2", "y", "y_valid"):
        assert numpy.array_equal(getattr(records[0], name), getattr(records[1], name))
    assert records[0].words == records[1].words


@pytest.mark.parametrize("content, message", [(b"A" * 99, "100 record bytes"), (b"A" * 99 + b"\x20", "100 record bytes")])
def test_garbled_record_fails(tmp_path, content, message):
    print("a record one byte short, or holding a byte below the code range, must fail", flush=True)
    path = tmp_path / "record.txt"
    path.write_bytes(content)
    with pytest.raises(model.ModelError, match=message):
        model.read_record(path, 100, False)


def test_record_bytes_decode():
    print("decoding the record bytes of known cycles", flush=True)
    cycles = [(1, 0, 0, 0, 0), (0, 1, 0, -5, 1), (0, 0, 1, 5, 1), (0, 1, 1, -1, 1)]
    data = bytes(65 + rst + 2 * c1 + 4 * c2 + 8 * valid + 16 * (y + 5) for rst, c1, c2, y, valid in cycles)
    with tempfile.TemporaryDirectory() as scratch:
        path = Path(scratch) / "record.txt"
        path.write_bytes(data)
        record = model.read_record(path, len(cycles), False)
    assert list(zip(record.rst, record.c1, record.c2, record.y, record.y_valid)) == cycles


def test_integrator_offset_adds_to_the_input(ideal, folder):
    params = changed(ideal, (0,), offset_v=0.009)
    y = model.simulate(params, "precise", SHORT, model.dc(0.0), 0, folder).last(SHORT - 16)
    print(f"9 mV offset reads {numpy.mean(y):.5f} of full scale", flush=True)
    assert numpy.mean(y) == pytest.approx(0.01, abs=5e-4)


# Known answers of one cycle

def test_first_step_settles_as_the_equations_say(ideal, folder):
    phase2 = ideal["loops"][0]["precise"]["phase2_s"]
    step = 0.5 * 0.3 * FULL_SCALE + 0.5 * FULL_SCALE
    cases = [
        ("complete", dict(tau_s=0.0), step),
        ("linear", dict(tau_s=phase2 / 3, slew_v_per_s=1e12), step * (1 - math.exp(-3))),
        ("slewing, then linear", dict(tau_s=phase2 / 5, slew_v_per_s=step / (0.6 * phase2)),
         step * (1 - (0.2 / 0.6) * math.exp(-3))),
        ("slewing to the end", dict(tau_s=phase2 / 100, slew_v_per_s=step / (2 * phase2)), step / 2),
    ]
    for name, values, expected in cases:
        params = with_curve(ideal, (0,), [[-1.0, 0.0], [1.0, 0.0]], **values)
        u1, _ = first_steps(params, folder, 0.3)
        print(f"{name}: first step {u1[1]:.6f} V, {expected:.6f} V expected", flush=True)
        assert u1[0] == 0.0
        assert u1[1] == pytest.approx(expected, rel=1e-6)


def test_finite_gain_follows_the_charge_equation(ideal, folder):
    # A kinked curve whose right end slope continues past u = 0.5, so the first step is extrapolated.
    curve = [[-0.5, -0.01], [0.0, 0.0], [0.5, 0.005]]
    k1, k2 = 1.2, 1.9

    def e(u):
        return numpy.interp(u, [-0.5, 0.0, 0.5], [-0.01, 0.0, 0.005]) if -0.5 <= u <= 0.5 else (
            0.01 * u if u > 0 else 0.02 * u)

    def solve(charge):
        return charge / (1 + k2 * (0.01 if charge > 0 else 0.02))

    params = with_curve(changed(ideal, (0,), k1=k1, k2=k2), (0,), curve)
    u1, _ = first_steps(params, folder, 0.3)
    first = solve(0.5 * 0.3 * FULL_SCALE + 0.5 * FULL_SCALE)
    second = solve(first + k1 * e(first) + 0.5 * 0.3 * FULL_SCALE - 0.5 * FULL_SCALE)
    print(f"finite gain: {u1[1]:.6f} and {u1[2]:.6f} V, {first:.6f} and {second:.6f} V expected", flush=True)
    assert u1[1] == pytest.approx(first, rel=1e-9)
    assert u1[2] == pytest.approx(second, rel=1e-9)


@pytest.mark.parametrize("output_gain", [2e-3, -3e-3])
def test_output_gain_adds_charge_in_proportion_to_the_output(ideal, folder, output_gain):
    u1, _ = first_steps(with_mode_values(ideal, (0,), output_gain=output_gain), folder, 0.3)
    first = 0.5 * 0.3 * FULL_SCALE + 0.5 * FULL_SCALE
    second = first * (1 + output_gain) + 0.5 * 0.3 * FULL_SCALE - 0.5 * FULL_SCALE
    print(f"output gain {output_gain:+g}: {u1[1]:.6f} and {u1[2]:.6f} V, {first:.6f} and {second:.6f} V expected", flush=True)
    assert u1[1] == pytest.approx(first, rel=1e-9)
    assert u1[2] == pytest.approx(second, rel=1e-9)


@pytest.mark.parametrize("offset, hysteresis, expected", [
    (0.0, 0.0, 0), (-0.01, 0.0, 1), (0.01, 0.0, 0), (-0.01, 0.04, 0), (0.01, -0.04, 1)])
def test_comparator_offset_and_hysteresis(ideal, folder, offset, hysteresis, expected):
    params = copy.deepcopy(ideal)
    params["comparators"][0] = {"offset_v": offset, "hysteresis_v": hysteresis}
    _, record = first_steps(params, folder, 0.0, cycles=1)
    print(f"comparator offset {offset}, hysteresis {hysteresis}: first bit {record.c1[2]}", flush=True)
    assert list(record.c1[:2]) == [0, 0]
    assert record.c1[2] == expected


def test_reset_holds_the_loops_and_clears_the_bits(ideal, folder):
    record = model.simulate(ideal, "precise", 40, model.dc(0.5), 0, folder, reset_cycles=32, trace=True)
    print("reset of 32 cycles at +0.5 of full scale", flush=True)
    assert list(record.rst) == [1] * 32 + [0] * 40
    assert not numpy.any(record.c1[:32]) and not numpy.any(record.c2[:32])
    assert not numpy.any(record.u1[:33]) and not numpy.any(record.u2[:33])
    assert not numpy.any(record.y_valid[:34]) and numpy.all(record.y_valid[34:])


def test_cancelled_output_follows_the_bitstreams(ideal_run):
    _, record = ideal_run
    c1, c2 = 2 * record.c1 - 1, 2 * record.c2 - 1
    expected = c1[:-2] + 2 * (c2[2:] - c2[1:-1])
    valid = record.y_valid[2:].astype(bool)
    print(f"checking y against the bitstreams on {numpy.sum(valid)} samples", flush=True)
    assert numpy.array_equal(record.y[2:][valid], expected[valid])
    assert set(numpy.unique(record.y[2:][valid])) <= {-5, -3, -1, 1, 3, 5}


# Independent check of the SNDR figure

def test_sndr_agrees_with_the_delta_sigma_toolbox_formula(ideal_run):
    """Compared: spectrum.analyse (Blackman-Harris, 9-bin signal lobe, DC lobe left out) against the toolbox's
    calculateSNR formula (Hann window, signal bins f-1 to f+1, every other bin from DC to the band edge as noise,
    pydsm.delsig.dbv), on the ideal model's record and on a record of pydsm's own second-order modulator."""
    from pydsm.delsig import dbv, simulateDSM, synthesizeNTF

    def toolbox_snr(v, signal_bin):
        length = len(v)
        hann = 0.5 * (1 - numpy.cos(2 * numpy.pi * numpy.arange(length) / length))
        half = (numpy.fft.fft(v * hann) / (length / 4))[:length // (2 * spectrum.OSR) + 1]
        signal = numpy.arange(signal_bin - 1, signal_bin + 2)
        noise = numpy.setdiff1d(numpy.arange(half.size), signal)
        return float(dbv(numpy.linalg.norm(half[signal]) / numpy.linalg.norm(half[noise])))

    figures, record = ideal_run
    length = 65536
    signal_bin = spectrum.default_bin(length)
    ours, theirs = figures["sndr_db"], toolbox_snr(record.last(length), signal_bin)
    print(f"model record: {ours:.2f} dB here, {theirs:.2f} dB by the toolbox formula", flush=True)
    assert ours == pytest.approx(theirs, abs=0.5)

    ntf = synthesizeNTF(2, spectrum.OSR, 0, 1.5, 0.0)
    v = simulateDSM(0.5 * numpy.sin(2 * numpy.pi * signal_bin * numpy.arange(length) / length), ntf)[0]
    ours, theirs = spectrum.analyse(v, signal_bin)["sndr_db"], toolbox_snr(v, signal_bin)
    print(f"pydsm record: {ours:.2f} dB here, {theirs:.2f} dB by the toolbox formula", flush=True)
    assert ours == pytest.approx(theirs, abs=0.5)


# Refusals

def test_parameter_refusals(ideal, tmp_path):
    bad = []
    missing = copy.deepcopy(ideal)
    del missing["loops"][1]["dac_gain_neg"]
    bad.append(("missing key", missing, "dac_gain_neg"))
    bad.append(("infinite gain", changed(ideal, (0,), input_gain=float("inf")), "out of range"))
    bad.append(("text gain", changed(ideal, (0,), input_gain="0.5"), "not a number"))
    bad.append(("k2 below k1", changed(ideal, (0,), k1=1.5, k2=1.2), "k1"))
    bad.append(("falling curve", with_curve(ideal, (1,), [[0.5, 0.0], [-0.5, 0.0]]), "rise"))
    bad.append(("charge equation folds", with_curve(ideal, (1,), [[-1.0, 1.0], [1.0, -1.0]]), "falls"))
    one_loop = copy.deepcopy(ideal)
    one_loop["loops"].pop()
    bad.append(("one loop", one_loop, "two loops"))
    for name, params, message in bad:
        print(f"refusing: {name}", flush=True)
        with pytest.raises(model.ParameterError, match=message):
            model.check_params(params)


def test_model_refuses_a_garbled_parameter_text(ideal, folder, monkeypatch):
    text = model.parameter_text(ideal, "precise").replace("loop2_input_gain", "loop2_inptu_gain")
    monkeypatch.setattr(model, "parameter_text", lambda params, mode: text)
    print("feeding the SystemVerilog a misspelt parameter name", flush=True)
    with pytest.raises(model.ModelError, match="loop2_input_gain"):
        model.simulate(ideal, "precise", 100, model.dc(0.0), 0, folder)


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "model.py"), *arguments],
                          capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("params", ["absent.json", "tests/cases/model_params_garbled.json"])
def test_cli_fails_without_a_readable_parameter_file(tmp_path, params):
    print(f"command line with {params}", flush=True)
    done = run_cli("--params", str(tmp_path / params) if params == "absent.json" else params, "--samples", "16384")
    assert done.returncode != 0
    assert "no figure" in done.stderr
    assert " = " not in done.stdout


def test_cli_writes_bitstreams_for_the_decimator_bench(tmp_path):
    bits = tmp_path / "bits.txt"
    done = run_cli("--params", "model/ideal.json", "--mode", "precise", "--stimulus", "sine", "--amplitude-dbfs", "-6",
                   "--samples", "16384", "--reset-cycles", "32", "--bits", str(bits))
    print(done.stdout, flush=True)
    assert done.returncode == 0, done.stderr
    lines = [tuple(map(int, line.split())) for line in bits.read_text().splitlines()]
    assert len(lines) == 32 + model.LEAD_CYCLES + 16384
    assert lines[:32] == [(1, 0, 0)] * 32
    assert {line[0] for line in lines[32:]} == {0}
    assert all(len(line) == 3 and set(line) <= {0, 1} for line in lines)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["sndr_db"]) > 70.0
