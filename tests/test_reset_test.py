"""Tests of the reset test."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import reset_test  # noqa: E402


def rtl_without(folder, file, line):
    """A project root holding rtl/ with one reset assignment removed."""
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    path = folder / "rtl" / file
    text = path.read_text()
    assert text.count(line + "\n") == 1
    path.write_text(text.replace(line + "\n", ""))
    return folder


def test_clean_rtl_has_no_unknown_output(tmp_path):
    assert reset_test.parse_output(reset_test.simulate(tmp_path)) == (0, reset_test.CYCLES)


@pytest.mark.parametrize("file, line", [
    ("sinc3.sv", "            integ3  <= '0;"),
    ("sinc3.sv", "            comb2_d <= '0;"),
])
def test_register_left_out_of_reset_is_caught(tmp_path, file, line):
    root = rtl_without(tmp_path / "copy", file, line)
    unknown, checked = reset_test.parse_output(reset_test.simulate(tmp_path / "run", root))
    assert checked == reset_test.CYCLES
    assert unknown > 0


def test_closing_line_is_read():
    text = "unknown cycle=129 valid=0 word=x\nchecked_cycles=600 unknown_outputs=26\n" \
           "benches/reset_tb.sv:74: $finish called at 1 (1ps)\n"
    assert reset_test.parse_output(text) == (26, 600)


@pytest.mark.parametrize("text", [
    "",
    "checked_cycles=599 unknown_outputs=0\n",
    "checked_cycles=600 unknown_outputs=x\n",
    "error: no +cycles=N\n",
])
def test_short_or_garbled_output_fails(text):
    with pytest.raises(reset_test.ResetTestError):
        reset_test.parse_output(text)


def test_missing_rtl_gives_no_figure(tmp_path, capsys):
    assert reset_test.main(["--dir", str(tmp_path / "run"), "--root", str(tmp_path)]) == 1
    assert "unknown_outputs" not in capsys.readouterr().out
