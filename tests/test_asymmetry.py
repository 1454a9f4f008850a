"""Wiring asymmetry reader"""

import subprocess
import sys

import pytest

from fenmix import asymmetry, kit

CASES = kit.ROOT / "tests" / "cases"


def read(name):
    figures = asymmetry.measure((CASES / name).read_text())
    print(name, {key: value for key, value in figures.items()})
    return figures


def test_known_differences_with_their_signs():
    figures = read("asymmetry_known.spice")
    assert figures["pair_p_ff"] == pytest.approx(3.0)
    assert figures["pair_n_ff"] == pytest.approx(2.5)
    assert figures["pair_diff_ff"] == pytest.approx(0.5)
    assert figures["lo_p_mix_diff_ff"] == pytest.approx(0.1)
    assert figures["lo_n_mix_diff_ff"] == pytest.approx(-0.2)
    assert figures["asymmetry_ff"] == pytest.approx(0.5)
    assert figures["worst"] == "pair_diff_ff"


def test_lo_coupling_is_the_worst():
    figures = read("asymmetry_lo_worst.spice")
    assert figures["pair_diff_ff"] == pytest.approx(-0.1)
    assert figures["lo_p_mix_diff_ff"] == pytest.approx(-0.3)
    assert figures["lo_n_mix_diff_ff"] == pytest.approx(0.4)
    assert figures["asymmetry_ff"] == pytest.approx(0.4)
    assert figures["worst"] == "lo_n_mix_diff_ff"


def test_pair_is_the_worst_when_the_roles_are_exchanged():
    figures = read("asymmetry_pair_worst.spice")
    assert figures["pair_diff_ff"] == pytest.approx(-0.4)
    assert figures["asymmetry_ff"] == pytest.approx(0.4)
    assert figures["worst"] == "pair_diff_ff"


@pytest.mark.parametrize("name, message", [
    ("asymmetry_missing_net.spice", "no capacitance on lo_n"),
    ("asymmetry_garbled.spice", "unreadable capacitance"),
    ("asymmetry_short_line.spice", "not of the form"),
])
def test_bad_netlists_are_refused(name, message):
    with pytest.raises(asymmetry.AsymmetryError, match=message):
        read(name)


def test_another_cell_is_refused():
    with pytest.raises(asymmetry.AsymmetryError, match="no subcircuit output_balun"):
        asymmetry.measure((CASES / "asymmetry_known.spice").read_text(), cell="output_balun")


def test_command_prints_figures_and_fails_on_a_bad_netlist():
    good = subprocess.run([sys.executable, "-m", "fenmix.asymmetry", str(CASES / "asymmetry_known.spice")],
                          capture_output=True, text=True, cwd=kit.ROOT)
    print(good.stdout)
    assert good.returncode == 0
    assert "asymmetry_ff = 0.5" in good.stdout
    bad = subprocess.run([sys.executable, "-m", "fenmix.asymmetry", str(CASES / "asymmetry_garbled.spice")],
                         capture_output=True, text=True, cwd=kit.ROOT)
    assert bad.returncode != 0
    missing = subprocess.run([sys.executable, "-m", "fenmix.asymmetry", str(CASES / "no_such_netlist.spice")],
                             capture_output=True, text=True, cwd=kit.ROOT)
    assert missing.returncode != 0
