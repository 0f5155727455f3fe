"""Tests of the model bench."""

import os
import subprocess
import sys
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model  # noqa: E402
import model_bench  # noqa: E402

REQUIRED = ("sndr_precise_db", "sndr_fast_db", "thd_db", "dr_db")


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_budget_parameters_give_every_figure(tmp_path):
    print("model bench on the ideal loops with the noise budget, 262144 samples in four quarters", flush=True)
    done = subprocess.run([sys.executable, "scripts/model_bench.py", "--params", "model/budget.json", "--dir", str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT,
                          env={name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")})
    print(done.stdout, flush=True)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert set(REQUIRED) <= set(values)
    # The budget of -91.2 dBFS of input noise and -90.9 dBFS of quantization noise leave about 82 to 83.5 dB.
    assert 81.5 < values["sndr_precise_db"] < 84.0
    assert 81.5 < values["sndr_fast_db"] < 84.0
    assert values["signal_precise_dbfs"] == pytest.approx(-6.0, abs=0.05)
    assert values["thd_db"] < -90.0
    assert 80.0 < values["dr_db"] < 95.0
    assert values["loop2_dac_gain_pos"] == 0.4
    assert model.load_params(tmp_path / "params.json") == model.load_params(ROOT / "model" / "budget.json")
    for stem in ("sndr_precise", "sndr_fast", "dr"):
        quarters = [values[f"{stem}_quarter{number}_db"] for number in range(1, 5)]
        assert values[f"{stem}_quarter_range_db"] == pytest.approx(max(quarters) - min(quarters), abs=1e-4)
        assert min(quarters) - 0.5 < values[f"{stem}_db"] < max(quarters) + 0.5


def run_in_process(monkeypatch, capsys, argv, environment=None):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SEED", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    for name, value in (environment or {}).items():
        monkeypatch.setenv(name, value)
    code = model_bench.main(argv)
    output = capsys.readouterr()
    return code, output.out, output.err


@pytest.mark.parametrize("params", ["absent.json", "tests/cases/model_params_garbled.json"])
def test_unreadable_parameters_leave_no_figure(tmp_path, monkeypatch, capsys, params):
    print(f"model bench with {params}", flush=True)
    path = str(tmp_path / params) if params == "absent.json" else str(ROOT / params)
    code, out, err = run_in_process(monkeypatch, capsys, ["--params", path, "--dir", str(tmp_path)])
    assert code != 0 and "no figure" in err
    assert not figures(out)


def test_failing_block_runs_leave_no_figure(tmp_path, monkeypatch, capsys):
    def measure(folder, header, netlist, temperature, modes):
        raise RuntimeError("ngspice exited with code 1")

    monkeypatch.setitem(sys.modules, "model_blocks", types.SimpleNamespace(measure=measure, figures=lambda *args: []))
    code, out, err = run_in_process(monkeypatch, capsys, ["--dir", str(tmp_path)],
                                    {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "netlist.spice"})
    assert code != 0 and "ngspice exited" in err
    assert not figures(out)


def test_missing_block_runs_leave_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "model_blocks", None)
    code, out, err = run_in_process(monkeypatch, capsys, ["--dir", str(tmp_path)])
    assert code != 0 and "no figure" in err
    assert not figures(out)


def stub_blocks(monkeypatch, calls):
    def measure(folder, header, netlist, temperature, modes):
        calls.append((Path(folder), header, netlist, tuple(modes)))
        return model.load_params(ROOT / "model" / "budget.json"), {}

    blocks = types.SimpleNamespace(measure=measure, figures=lambda *args: [("loop1_k1", 1.0)],
                                   netlist_kind=lambda text: "schematic")
    monkeypatch.setitem(sys.modules, "model_blocks", blocks)


def recording_simulate(monkeypatch):
    runs = []
    simulate = model.simulate

    def recording(params, mode, cycles, stimulus, seed, folder, *rest, **options):
        runs.append((mode, stimulus["kind"], seed))
        return simulate(params, mode, cycles, stimulus, seed, folder, *rest, **options)

    monkeypatch.setattr(model, "simulate", recording)
    return runs


def run_with_seed(tmp_path, monkeypatch, capsys, seed):
    """Run the bench on stubbed block runs with the given seed: block-run calls, model runs and the output."""
    calls = []
    stub_blocks(monkeypatch, calls)
    runs = recording_simulate(monkeypatch)
    (tmp_path / "n.spice").write_text("* The cells of bench model\n")
    code, out, err = run_in_process(monkeypatch, capsys, ["--samples", "65536"],
                                    {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": str(tmp_path / "n.spice"),
                                     "SIGNOFF_SEED": str(seed), "SIGNOFF_DIR": str(tmp_path)})
    return calls, runs, code, out, err


def test_sample_run_takes_precise_mode_alone(tmp_path, monkeypatch, capsys):
    calls, runs, code, out, err = run_with_seed(tmp_path, monkeypatch, capsys, 7)
    print(f"sample run, seed 7: {runs}", flush=True)
    assert code == 0, err
    assert calls == [(tmp_path, "h.spice", str(tmp_path / "n.spice"), ("precise",))]
    assert runs == [("precise", "sine", 7)]
    values = figures(out)
    assert {"sndr_precise_db", "thd_db", "sndr_precise_quarter_range_db"} <= set(values)
    assert "sndr_fast_db" not in values and "dr_db" not in values
    assert (tmp_path / "params.json").is_file()


def test_plain_run_gives_every_figure(tmp_path, monkeypatch, capsys):
    calls, runs, code, out, err = run_with_seed(tmp_path, monkeypatch, capsys, 0)
    print(f"plain run: {runs}", flush=True)
    assert code == 0, err
    assert calls[0][3] == model.MODES
    assert runs == [("precise", "sine", 0), ("fast", "sine", 0), ("precise", "dc", 0)]
    assert set(REQUIRED) <= set(figures(out))


def test_failing_model_leaves_no_figure(tmp_path, monkeypatch, capsys):
    calls = []

    def failing(*arguments, **options):
        calls.append(1)
        if len(calls) == 3:
            raise model.ModelError("vvp exited with code 1")
        return simulate(*arguments, **options)

    simulate = model.simulate
    monkeypatch.setattr(model, "simulate", failing)
    code, out, err = run_in_process(monkeypatch, capsys, ["--params", str(ROOT / "model" / "budget.json"),
                                                          "--dir", str(tmp_path), "--samples", "16384"])
    assert code != 0 and "vvp exited" in err
    assert not figures(out)
