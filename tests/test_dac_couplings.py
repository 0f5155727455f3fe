"""Tests of the bottom-plate to DAC-plate balance of an extracted integrator1."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import dac_couplings  # noqa: E402
from dac_couplings import CouplingError  # noqa: E402

# Magic's couplings of the first drawing, whose DAC charge followed the input
FIRST_DRAWING = {("bottoma", "dac1p"): 0.742, ("bottoma", "dac1n"): 0.146, ("bottoma", "dac2p"): 0.26,
                 ("bottoma", "dac2n"): 2.243, ("bottomb", "dac1p"): 0.25, ("bottomb", "dac1n"): 2.927,
                 ("bottomb", "dac2p"): 0.251, ("bottomb", "dac2n"): 0.314}
# Least capacitance between the nets of a drawing without this fault: 0.5 fF against 2 x 5 pF of Ci is
# an input-decision term of 50 ppm, whose second harmonic at -6 dBFS lies near -92 dB
LIMIT = 0.5e-15


def netlist(couplings, extra=""):
    lines = [f"C{index} {first} {second} {value}f" for index, ((first, second), value) in enumerate(couplings.items())]
    return "* integrator1\n" + "\n".join(lines) + "\n" + extra


def test_first_drawing_known_answer():
    print("the first drawing's couplings give 5.19 fF, d x/2 of it on suma less sumb")
    figures, difference = dac_couplings.balance(dac_couplings.capacitances(netlist(FIRST_DRAWING)))
    assert figures["bottoma"] == pytest.approx(2.579e-15, rel=1e-9)
    assert figures["bottomb"] == pytest.approx(-2.614e-15, rel=1e-9)
    assert difference == pytest.approx(-5.193e-15, rel=1e-9)


def test_swapped_decisions_change_the_sign():
    print("the same couplings with the DAC plates of the two decisions swapped")
    swap = {"dac1p": "dac1n", "dac1n": "dac1p", "dac2p": "dac2n", "dac2n": "dac2p"}
    swapped = {(first, swap[second]): value for (first, second), value in FIRST_DRAWING.items()}
    _, difference = dac_couplings.balance(dac_couplings.capacitances(netlist(swapped)))
    assert difference == pytest.approx(5.193e-15, rel=1e-9)


def test_coupling_alike_to_both_decisions_cancels():
    print("4 fF from each bottom plate to every DAC plate")
    alike = {(bottom, plate): 4.0 for bottom in ("bottoma", "bottomb") for plate in ("dac1p", "dac1n", "dac2p", "dac2n")}
    figures, difference = dac_couplings.balance(dac_couplings.capacitances(netlist(alike)))
    assert figures == {"bottoma": pytest.approx(0.0, abs=1e-21), "bottomb": pytest.approx(0.0, abs=1e-21)}
    assert difference == pytest.approx(0.0, abs=1e-21)


def test_repeated_pairs_add_up():
    text = netlist(FIRST_DRAWING, "C90 dac2n bottoma 1.0f\n")
    figures, _ = dac_couplings.balance(dac_couplings.capacitances(text))
    assert figures["bottoma"] == pytest.approx(3.579e-15, rel=1e-9)


@pytest.mark.parametrize("extra, message", [("C91 bottoma dac1p 2..5f\n", "unreadable"), ("C92 bottoma\n", "not a capacitor")])
def test_garbled_netlist_fails(extra, message):
    with pytest.raises(CouplingError, match=message):
        dac_couplings.capacitances(netlist(FIRST_DRAWING, extra))


def test_missing_net_fails():
    partial = {pair: value for pair, value in FIRST_DRAWING.items() if "dac2p" not in pair}
    with pytest.raises(CouplingError, match="dac2p"):
        dac_couplings.balance(dac_couplings.capacitances(netlist(partial)))
    with pytest.raises(CouplingError, match="no capacitor"):
        dac_couplings.capacitances("* empty\n")


def test_missing_extraction_prints_nothing(tmp_path, capsys):
    assert dac_couplings.main([str(tmp_path / "absent.spice")]) == 1
    assert "=" not in capsys.readouterr().out


def test_drawn_core_balances_its_bottom_plates():
    path = ROOT / "build" / "extracted" / "integrator1.spice"
    assert path.is_file(), f"{path} is missing; make extracted writes it"
    figures, difference = dac_couplings.balance(dac_couplings.capacitances(path.read_text()))
    print(f"extracted integrator1: bottoma {figures['bottoma'] * 1e15:+.3f} fF, bottomb {figures['bottomb'] * 1e15:+.3f} fF, "
          f"difference {difference * 1e15:+.3f} fF")
    assert abs(difference) < LIMIT
