"""Refusal of failed operating points in ngspice runs"""

import os
import stat
from pathlib import Path

import pytest

from fenmix import kit

CASES = Path(__file__).parent / "cases" / "op_logs"

CONVERGED = ["converged_plain.log", "converged_dynamic_gmin.log", "recovered_true_gmin.log"]
REFUSED = {
    "dynamic_gmin_unrecovered.log": "no true gmin stepping followed",
    "true_gmin_failed.log": "True gmin stepping failed",
    "source_stepping_failed.log": "True gmin stepping failed",
    "transient_op.log": "Transient op started",
    "second_point_failed.log": "no true gmin stepping followed",
}


@pytest.mark.parametrize("name", CONVERGED)
def test_converged_points_pass(name):
    print(f"kit: {name} should pass")
    assert kit.operating_point_failure((CASES / name).read_text()) is None


@pytest.mark.parametrize("name, reason", REFUSED.items())
def test_failed_points_are_refused(name, reason):
    print(f"kit: {name} should be refused for {reason}")
    assert reason in kit.operating_point_failure((CASES / name).read_text())


def test_source_stepping_alone_is_refused():
    text = "Note: Starting source stepping\nWarning: source stepping failed\n"
    assert kit.operating_point_failure(text) == "source stepping failed"


def fake_ngspice(folder, log):
    """An ngspice on PATH that prints a recorded log and exits 0."""
    script = Path(folder) / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{log}'\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return {"PATH": f"{folder}{os.pathsep}{os.environ['PATH']}"}


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_run_refuses_a_failed_point(tmp_path, name):
    environment = fake_ngspice(tmp_path, CASES / name)
    deck = tmp_path / "deck.spice"
    deck.write_text("Fenmix test deck\n.end\n")
    with pytest.raises(kit.SimulationError, match="did not converge"):
        kit.run(deck, environment)


@pytest.mark.parametrize("name", CONVERGED)
def test_run_passes_a_converged_point(tmp_path, name):
    environment = fake_ngspice(tmp_path, CASES / name)
    deck = tmp_path / "deck.spice"
    deck.write_text("Fenmix test deck\n.end\n")
    assert "trim_point 0 0" in kit.run(deck, environment)
