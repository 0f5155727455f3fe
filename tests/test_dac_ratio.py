"""Tests of the DAC-ratio bench's figures."""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import dac_ratio  # noqa: E402
import model_blocks  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "dac_ratio.py"


def loop(input_gain, positive, negative):
    return {"input_gain": input_gain, "dac_gain_pos": positive, "dac_gain_neg": negative}


def test_ratio_of_known_gains():
    print("a DAC 1 % above and 0.5 % below an input gain of 0.4")
    positive, negative, worst = model_blocks.dac_ratios(loop(0.4, 0.404, 0.398))
    assert positive == pytest.approx(1.0)
    assert negative == pytest.approx(-0.5)
    assert worst == pytest.approx(1.0)


def test_worst_in_both_orders():
    print("the ratio further from zero, whichever decision gives it")
    assert model_blocks.dac_ratios(loop(0.5, 0.499, 0.4975))[2] == pytest.approx(-0.5)
    assert model_blocks.dac_ratios(loop(0.5, 0.4975, 0.499))[2] == pytest.approx(-0.5)


def test_half_gain_is_not_read_as_equal():
    print("a DAC gain of half the input gain reads -50 %, not 0")
    figures = dict(dac_ratio.figures([loop(0.5, 0.25, 0.25), loop(0.4, 0.4, 0.4)]))
    assert figures["loop1_pct"] == pytest.approx(-50.0)
    assert figures["loop2_pct"] == pytest.approx(0.0)


def test_without_signoff_environment_gives_no_figure():
    print("no SIGNOFF_DIR: exit non-zero and print no figure")
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "_pct =" not in result.stdout
