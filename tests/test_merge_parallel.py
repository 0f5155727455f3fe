"""Parallel-finger merge"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import merge_parallel  # noqa: E402

CASE = Path(__file__).parent / "cases" / "fingers.spice"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_merge_with_their_areas():
    text, before, after = merge_parallel.merge(CASE.read_text())
    assert (before, after) == (4, 2)
    merged = devices(text)[0]
    fields = dict(field.split("=") for field in merged[6:])
    assert merged[1:6] == ["a", "b", "c", "vss", "sky130_fd_pr__nfet_01v8"]
    assert float(fields["w"]) == 6 and fields["nf"] == "3"
    assert float(fields["ad"]) == 3 and float(fields["as"]) == 6
    assert float(fields["pd"]) == 15 and float(fields["ps"]) == 18


def test_other_length_capacitors_and_wiring_stay():
    text, _, _ = merge_parallel.merge(CASE.read_text())
    names = [device[0] for device in devices(text)]
    assert names == ["X0", "X3", "X4"]
    assert "Cw0 a b 1e-15" in text


def test_netlist_without_transistors_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert merge_parallel.main(["merge_parallel.py", str(empty), str(tmp_path / "out.spice")]) == 1
    assert merge_parallel.main(["merge_parallel.py", str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
