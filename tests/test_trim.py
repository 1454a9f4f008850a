"""Production trim search"""

import pytest

from fenmix import kit, netlist, trim

CELLS = ["bias", "if_balun", "lo_balun", "trim_dac", "gilbert_core", "output_balun", "rf_match"]
CASES = kit.ROOT / "tests" / "cases"


def cells_with(core_path):
    """The leaf cells as the sign-off command hands them over, with the Gilbert core taken from a case."""
    texts = [(core_path if cell == "gilbert_core" else kit.ROOT / "ip" / f"{cell}.spice").read_text() for cell in CELLS]
    return "\n".join(texts)


def run_search(tmp_path, core_path):
    (tmp_path / "cells.spice").write_text(cells_with(core_path))
    (tmp_path / "header.spice").write_text(kit.header(kit.corners()["tt"]))
    environment = kit.spiceinit(tmp_path / "spice")
    return trim.search(tmp_path / "cells.spice", tmp_path / "header.spice", tmp_path, 2.5, environment)


# netlist reading

def test_every_unit_of_each_side_is_probed():
    sides = trim.probes(cells_with(kit.ROOT / "ip" / "gilbert_core.spice"))
    print(f"{len(sides['p'])} units on if_p, {len(sides['n'])} on if_n")
    assert len(sides["p"]) == len(sides["n"]) >= 8
    assert len(set(sides["p"]) | set(sides["n"])) == 2 * len(sides["p"])
    assert all(probe.startswith("@q.xdut.xcore.") and probe.endswith(".qnpn13g2[ic]") for probe in sides["p"] + sides["n"])


def test_side_sum_follows_continuation_lines():
    text = """.subckt gilbert_core a if_p if_n t
xq1 a if_p t a npn13G2
+ Nx=1
xq2 a if_p t a
+ npn13G2 Nx=1
xq3 a if_n t a npn13G2 Nx=1
xq4 a if_n t a npn13G2 Nx=1
.ends
.subckt fenmix vcc gnd if_in lo_in rf_out iref trim_sign trim_mag0 trim_mag1 trim_mag2 trim_mag3 trim_mag4 trim_mag5
xcore vcc if_in lo_in gnd gilbert_core
.ends
"""
    devices = netlist.npn_devices(text, "fenmix", "xdut", ["vcc", "0", "p", "n"] + ["x"] * 9)
    sides = netlist.if_pair_sides(devices)
    assert [device.path for device in sides["p"]] == ["xdut.xcore.xq1", "xdut.xcore.xq2"]
    assert [device.path for device in sides["n"]] == ["xdut.xcore.xq3", "xdut.xcore.xq4"]


def test_core_without_if_pair_is_refused():
    text = cells_with(kit.ROOT / "ip" / "gilbert_core.spice").replace(" if_p ", " if_q ")
    with pytest.raises(netlist.NetlistError, match="if_p"):
        trim.probes(text)


# choice

@pytest.mark.parametrize("first, second", [((0, 3), (1, 3)), ((1, 3), (0, 3))])
def test_choice_takes_least_imbalance_in_either_order(first, second):
    points = {(0, 0): (1.0, 0.9), first: (1.0, 0.99), second: (1.0, 0.999)}
    assert trim.choose(points) == second
    assert trim.choose(dict(reversed(list(points.items())))) == second


def test_unreadable_point_is_refused():
    text = "trim_point 0 0 1e-3 9.9e-4\ntrim_point 0 1 nan 1e-3\n"
    with pytest.raises(trim.TrimError):
        trim.parse_points(text, [(0, 0), (0, 1)])


def test_missing_point_is_refused():
    with pytest.raises(trim.TrimError, match="no side currents"):
        trim.parse_points("trim_point 0 0 1e-3 9.9e-4\n", [(0, 0), (0, 1)])


# simulations at typical

def test_unbalanced_core_is_nulled_within_one_step(tmp_path):
    print("trim search on the unbalanced core at tt")
    code, imbalance, step, points = run_search(tmp_path, CASES / "gilbert_core_unbalanced.spice")
    untrimmed = points[(0, 0)][0] - points[(0, 0)][1]
    print(f"code {trim.signed(code):+d}, {untrimmed * 1e6:.3f} uA untrimmed, {imbalance * 1e6:.4f} uA trimmed, step {step * 1e6:.4f} uA")
    assert abs(untrimmed) > 5 * step
    assert code[1] > 0
    assert abs(imbalance) <= step


def test_missing_probe_exits_non_zero(tmp_path, monkeypatch, capsys):
    print("trim search on a core whose IF-pair unit has another device inside")
    (tmp_path / "cells.spice").write_text(cells_with(CASES / "gilbert_core_probe_missing.spice"))
    (tmp_path / "header.spice").write_text(kit.header(kit.corners()["tt"]))
    for name, value in kit.spiceinit(tmp_path / "spice").items():
        monkeypatch.setenv(name, value)
    status = trim.main([str(tmp_path / "cells.spice"), str(tmp_path / "header.spice"), "--folder", str(tmp_path), "--vdd", "2.5"])
    assert status != 0
    assert "error: trim" in capsys.readouterr().err
