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
    assert figures["pair_p_ff"] == pytest.approx(3.3)
    assert figures["pair_n_ff"] == pytest.approx(2.7)
    assert figures["pair_diff_ff"] == pytest.approx(0.6)
    assert figures["if_p_ff"] == pytest.approx(1.5)
    assert figures["if_n_ff"] == pytest.approx(1.7)
    assert figures["if_diff_ff"] == pytest.approx(-0.2)
    assert figures["lo_p_ff"] == pytest.approx(1.6)
    assert figures["lo_n_ff"] == pytest.approx(1.9)
    assert figures["lo_diff_ff"] == pytest.approx(-0.3)
    assert figures["mix_p_ff"] == pytest.approx(3.25)
    assert figures["mix_n_ff"] == pytest.approx(3.35)
    assert figures["mix_diff_ff"] == pytest.approx(-0.1)
    assert figures["lo_p_mix_diff_ff"] == pytest.approx(0.1)
    assert figures["lo_n_mix_diff_ff"] == pytest.approx(-0.2)
    assert figures["lo_p_pair_p_ff"] == pytest.approx(0.2)
    assert figures["lo_p_pair_n_ff"] == pytest.approx(0.1)
    assert figures["lo_p_pair_diff_ff"] == pytest.approx(0.1)
    assert figures["lo_n_pair_diff_ff"] == pytest.approx(0.0, abs=1e-9)
    assert figures["asymmetry_ff"] == pytest.approx(0.6)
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


def test_pieces_of_a_net_are_summed():
    figures = read("asymmetry_pieces.spice")
    assert figures["mix_p_ff"] == pytest.approx(3.3)
    assert figures["mix_n_ff"] == pytest.approx(3.0)
    assert figures["lo_p_mix_p_ff"] == pytest.approx(0.2)
    assert figures["lo_p_mix_n_ff"] == pytest.approx(0.1)
    assert figures["lo_diff_ff"] == pytest.approx(0.0, abs=1e-9)
    assert figures["asymmetry_ff"] == pytest.approx(0.3)
    assert figures["worst"] == "mix_diff_ff"


@pytest.mark.parametrize("name, worst, value, runner_up, second", [
    ("asymmetry_lo_pair_worst.spice", "lo_n_pair_diff_ff", -0.45, "if_diff_ff", 0.35),
    ("asymmetry_if_worst.spice", "if_diff_ff", -0.45, "lo_n_pair_diff_ff", 0.35),
    ("asymmetry_lo_total_worst.spice", "lo_diff_ff", 0.5, "mix_diff_ff", 0.35),
    ("asymmetry_mix_total_worst.spice", "mix_diff_ff", -0.5, "lo_diff_ff", -0.35),
])
def test_new_pairs_are_held_in_both_orders(name, worst, value, runner_up, second):
    figures = read(name)
    assert figures[worst] == pytest.approx(value)
    assert figures[runner_up] == pytest.approx(second)
    assert figures["asymmetry_ff"] == pytest.approx(abs(value))
    assert figures["worst"] == worst


@pytest.mark.parametrize("name, message", [
    ("asymmetry_missing_net.spice", "no capacitance on lo_n$"),
    ("asymmetry_missing_if.spice", "no capacitance on if_n$"),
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
    for name in ("pair_diff_ff", "if_diff_ff", "lo_diff_ff", "mix_diff_ff", "lo_p_mix_diff_ff", "lo_n_mix_diff_ff",
                 "lo_p_pair_diff_ff", "lo_n_pair_diff_ff"):
        assert f"{name} = " in good.stdout
    assert "asymmetry_ff = 0.6" in good.stdout
    bad = subprocess.run([sys.executable, "-m", "fenmix.asymmetry", str(CASES / "asymmetry_garbled.spice")],
                         capture_output=True, text=True, cwd=kit.ROOT)
    assert bad.returncode != 0
    missing = subprocess.run([sys.executable, "-m", "fenmix.asymmetry", str(CASES / "no_such_netlist.spice")],
                             capture_output=True, text=True, cwd=kit.ROOT)
    assert missing.returncode != 0
