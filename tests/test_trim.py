"""Production trim search"""

import importlib.util

import pytest

from fenmix import kit, netlist, trim

CELLS = ["bias", "if_balun", "lo_balun", "trim_dac", "gilbert_core", "output_balun", "rf_match"]
CASES = kit.ROOT / "tests" / "cases"


def cells_with(core_path):
    """The leaf cells as the sign-off command hands them over, with the Gilbert core taken from a case."""
    texts = [(core_path if cell == "gilbert_core" else kit.ROOT / "ip" / f"{cell}.spice").read_text() for cell in CELLS]
    return "\n".join(texts)


# One degeneration unit drawn longer on one side, so that side's IF-pair units carry less current.
# The lengths are those of the core as built, read at test time, so the case follows every change to it.
PLANTED = {"p": "xr_degen_p6", "n": "xr_degen_n3"}
PLANTED_LENGTH = 3.0  # um, about twice the ohms of the unit as built


def unbalanced_core(folder, side):
    """ip/gilbert_core.spice with one degeneration unit of the given side lengthened, written into folder."""
    lines = (kit.ROOT / "ip" / "gilbert_core.spice").read_text().splitlines()
    name = PLANTED[side]
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
    assert len(found) == 1, f"{name} is not in the core as built"
    words = lines[found[0]].split("$")[0].split()
    length = [word for word in words if word.startswith("l=")]
    assert len(length) == 1 and float(length[0][2:].rstrip("u")) < PLANTED_LENGTH, f"{name} has no length to lengthen"
    lines[found[0]] = " ".join(f"l={PLANTED_LENGTH}u" if word.startswith("l=") else word for word in words)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"gilbert_core_unbalanced_{side}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_search(tmp_path, core_path, full=False, corner="tt"):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "cells.spice").write_text(cells_with(core_path))
    (tmp_path / "header.spice").write_text(kit.header(kit.corners()[corner]))
    environment = kit.spiceinit(tmp_path / "spice")
    vdd = kit.corners()[corner]["vdd"]
    return trim.search(tmp_path / "cells.spice", tmp_path / "header.spice", tmp_path, vdd, environment, full=full)


def weight_points(rest, weights, other):
    """Side currents at the eight weight codes of a DAC with the given bit weights, in amperes of imbalance."""
    imbalances = {(0, 0): rest, (1, 63): rest + other * sum(weights)}
    imbalances.update({(0, 1 << bit): rest + weight for bit, weight in enumerate(weights)})
    return {code: (2e-3 + value / 2, 2e-3 - value / 2) for code, value in imbalances.items()}


def text_of(points):
    return "".join(f"trim_point {sign} {magnitude} {side_p!r} {side_n!r}\n" for (sign, magnitude), (side_p, side_n) in points.items())


BINARY = [1e-6 * 2 ** bit for bit in range(6)]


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


# DAC figures from the weight points

def test_binary_dac_has_known_reach_and_unit_steps():
    points = weight_points(-20e-6, BINARY, -1.0)
    reach, worst = trim.dac_figures(points, 100e-6 / 1e-3)
    print(f"reach {reach:.4f} mV, worst step {worst:.4f} LSB")
    assert reach == pytest.approx(0.63, rel=1e-9)
    assert worst == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("other, expected", [(-0.5, 0.315), (-2.0, 0.63)])
def test_reach_is_the_smaller_sign_in_either_order(other, expected):
    reach, _ = trim.dac_figures(weight_points(0.0, BINARY, other), 100e-6 / 1e-3)
    assert reach == pytest.approx(expected, rel=1e-9)


def test_doubled_weights_double_the_reach():
    reach, worst = trim.dac_figures(weight_points(0.0, [2 * weight for weight in BINARY], -1.0), 0.1)
    assert reach == pytest.approx(1.26, rel=1e-9)
    assert worst == pytest.approx(1.0, rel=1e-9)


def test_reach_follows_the_slope_whatever_its_sign():
    assert trim.dac_figures(weight_points(0.0, BINARY, -1.0), -0.1)[0] == pytest.approx(0.63, rel=1e-9)
    assert trim.dac_figures(weight_points(0.0, BINARY, -1.0), 0.2)[0] == pytest.approx(0.315, rel=1e-9)


def test_light_top_bit_steps_the_wrong_way():
    weights = BINARY[:5] + [30e-6]
    _, worst = trim.dac_figures(weight_points(0.0, weights, -1.0), 0.1)
    mean = (sum(weights) * 2) / 126
    print(f"worst step {worst:.4f} LSB")
    assert worst == pytest.approx((30e-6 - 31e-6) / mean, rel=1e-9)
    assert worst < 0


def test_signs_that_pull_the_same_side_are_caught():
    _, worst = trim.dac_figures(weight_points(0.0, BINARY, 0.5), 0.1)
    print(f"worst step {worst:.4f} LSB with both signs alike")
    assert worst < 0


def test_missing_weight_point_is_refused():
    points = weight_points(0.0, BINARY, -1.0)
    del points[(0, 8)]
    with pytest.raises(trim.TrimError, match="weight point"):
        trim.dac_figures(points, 0.1)


def test_garbled_weight_point_is_refused():
    text = text_of(weight_points(0.0, BINARY, -1.0)).replace("trim_point 0 16 ", "trim_point 0 16 x")
    with pytest.raises(trim.TrimError):
        trim.dac_figures(trim.parse_points(text, trim.WEIGHT_CODES), 0.1)


def test_zero_slope_is_refused():
    with pytest.raises(trim.TrimError):
        trim.dac_figures(weight_points(0.0, BINARY, -1.0), 0.0)


# slope at if_in

def test_slope_has_known_answer():
    text = ("slope_point 0 2.0e-3 1.99e-3\nacross 0 1.0e-4\n"
            "slope_point 1 2.05e-3 1.94e-3\nacross 1 6.0e-4\n")
    slope, across = trim.parse_slope(text)
    assert slope == pytest.approx(0.2, rel=1e-9)
    assert across == pytest.approx(1e-4)
    assert trim.parse_rest(text) == pytest.approx(1e-5)


@pytest.mark.parametrize("text", ["slope_point 0 2.0e-3 1.99e-3\nacross 0 1.0e-4\n",
                                  "slope_point 0 2.0e-3 1.99e-3\nacross 0 1.0e-4\nslope_point 1 2.05e-3 nan\nacross 1 6.0e-4\n",
                                  "slope_point 0 2.0e-3 1.99e-3\nacross 0 1.0e-4\nslope_point 1 2.05e-3 1.94e-3\nacross 1 1.0e-4\n"])
def test_missing_or_garbled_slope_is_refused(text):
    with pytest.raises(trim.TrimError):
        trim.parse_slope(text)


# simulations on cores unbalanced at test time

# The DAC pulls its current from if_p for a positive code. A side that carries less needs its IF
# line raised, so the DAC must pull from the other line: a negative code for a weak if_p side.
EXPECTED_SIGN = {"p": 1, "n": 0}


@pytest.mark.parametrize("side", ["p", "n"])
def test_unbalanced_core_is_nulled_within_half_a_step(tmp_path, side):
    print(f"trim search on the core unbalanced on the if_{side} side at tt")
    code, imbalance, step, points, _ = run_search(tmp_path, unbalanced_core(tmp_path, side))
    untrimmed = points[(0, 0)][0] - points[(0, 0)][1]
    print(f"code {trim.signed(code):+d}, {untrimmed * 1e6:.3f} uA untrimmed, {imbalance * 1e6:.4f} uA trimmed, step {step * 1e6:.4f} uA")
    assert abs(untrimmed) > 5 * step
    assert (untrimmed < 0) == (side == "p")
    assert code[1] > 0
    assert code[0] == EXPECTED_SIGN[side]
    assert abs(imbalance) <= 0.55 * step


# Both sides at tt, and one side at each end of the corners, where the DAC's weights move most. On the core with a
# weak if_p side at slow_cold the bit weights read at code 0 miss the swept imbalance near +63 by 0.61 LSB, where the
# IF pair carries about 1.2 mA of imbalance and compresses, so the superposition check of that case is a listed miss.
SUPERPOSITION_MISSES = {("p", "slow_cold")}


@pytest.mark.parametrize("side, corner", [("p", "tt"), ("n", "tt"), ("p", "slow_cold"), ("n", "fast_hot")])
def test_short_search_picks_the_code_of_the_full_sweep(tmp_path, side, corner):
    print(f"short search and full sweep on the core unbalanced on the if_{side} side at {corner}")
    core = unbalanced_core(tmp_path, side)
    code, imbalance, _, points, slope = run_search(tmp_path / "short", core, corner=corner)
    swept, swept_imbalance, _, everything, _ = run_search(tmp_path / "full", core, full=True, corner=corner)
    print(f"short {trim.signed(code):+d} ({imbalance * 1e6:.4f} uA) from {len(points)} points, "
          f"full {trim.signed(swept):+d} ({swept_imbalance * 1e6:.4f} uA)")
    assert code == swept
    assert code[0] == EXPECTED_SIGN[side]
    assert len(points) < 20

    # check the superposition once against every swept code
    found = trim.estimates(points)
    lsb = (found[63] - found[-63]) / 126
    error = max(abs(found[trim.signed(other)] - trim.imbalance(everything, other)) for other in everything) / abs(lsb)
    reach, worst = trim.dac_figures(points, slope)
    measured = {trim.signed(other): trim.imbalance(everything, other) for other in everything}
    swept_worst = min((measured[value + 1] - measured[value]) / lsb for value in range(-63, 63))
    print(f"superposition within {error:.3f} LSB, worst step {worst:.3f} LSB against {swept_worst:.3f} swept, reach {reach:.3f} mV")
    assert worst == pytest.approx(swept_worst, abs=0.1)
    assert worst > 0
    if (side, corner) in SUPERPOSITION_MISSES:
        assert error >= 0.5, "the listed superposition miss now passes: take it off the list"
        pytest.xfail(f"superposition misses the swept imbalance by {error:.3f} LSB, over 0.5 LSB")
    assert error < 0.5


def test_missing_probe_exits_non_zero(tmp_path, monkeypatch, capsys):
    print("trim search on a core whose IF-pair unit has another device inside")
    (tmp_path / "cells.spice").write_text(cells_with(CASES / "gilbert_core_probe_missing.spice"))
    (tmp_path / "header.spice").write_text(kit.header(kit.corners()["tt"]))
    for name, value in kit.spiceinit(tmp_path / "spice").items():
        monkeypatch.setenv(name, value)
    status = trim.main([str(tmp_path / "cells.spice"), str(tmp_path / "header.spice"), "--folder", str(tmp_path), "--vdd", "2.5"])
    assert status != 0
    assert "error: trim" in capsys.readouterr().err


# yield record

def yield_tool():
    spec = importlib.util.spec_from_file_location("trim_yield", kit.ROOT / "tools" / "trim_yield.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def values_file(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},dBc,schematic\n" for row, where, value in rows))
    return path


def test_yield_counts_samples_under_the_limit():
    tool = yield_tool()
    result = tool.summary({1: -40.0, 2: -34.0, 3: -36.5, 4: -35.0}, 4)
    print(result)
    assert result["passing"] == 2
    assert result["fraction"] == pytest.approx(0.5)
    assert (result["worst"], result["worst_dbc"]) == (2, -34.0)


@pytest.mark.parametrize("values", [{1: -30.0, 2: -40.0}, {1: -40.0, 2: -30.0}])
def test_yield_worst_sample_in_either_order(values):
    result = yield_tool().summary(values, 2)
    assert result["worst_dbc"] == -30.0
    assert values[result["worst"]] == -30.0


def test_yield_missing_sample_is_refused():
    tool = yield_tool()
    with pytest.raises(tool.YieldError, match="no figure"):
        tool.summary({1: -40.0, 3: -41.0}, 3)


@pytest.mark.parametrize("first, second", [("fast_hot", "tt"), ("tt", "fast_hot")])
def test_worst_corner_of_a_recorded_run(tmp_path, first, second):
    path = values_file(tmp_path, [("lo_feedthrough", f"{first} sample 1", -38.0), ("lo_feedthrough", f"{second} sample 2", -36.0),
                                  ("lo_feedthrough_untrimmed", f"{first} sample 1", -20.0)])
    assert yield_tool().worst_corner(path) == second


@pytest.mark.parametrize("rows", [[("lo_feedthrough", "tt sample 1", "n/a")], [("lo_feedthrough", "tt", -40.0)], []])
def test_garbled_or_empty_run_is_refused(tmp_path, rows):
    tool = yield_tool()
    with pytest.raises(tool.YieldError):
        tool.worst_corner(values_file(tmp_path, rows))


def test_missing_run_is_refused(tmp_path):
    tool = yield_tool()
    with pytest.raises(tool.YieldError, match="can't read"):
        tool.worst_corner(tmp_path / "values.csv")


# drift record

def drift_tool():
    spec = importlib.util.spec_from_file_location("trim_drift", kit.ROOT / "tools" / "trim_drift.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def drift_sample(lo_ft, residual):
    return {temp: {"lo_ft_dbc": lo_ft[index], "residual_lsb": residual[index]} for index, temp in enumerate((27, -20, 85))}


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_drift_summary_picks_the_worst_seed_at_each_temperature(order):
    samples = {1: drift_sample((-40.0, -33.0, -38.0), (0.2, -0.9, 0.4)), 2: drift_sample((-42.0, -36.0, -31.0), (-0.3, 0.5, 1.2))}
    table = drift_tool().summary({seed: samples[seed] for seed in order})
    print(table)
    assert (table[27]["worst"], table[-20]["worst"], table[85]["worst"]) == (1, 1, 2)
    assert (table[-20]["worst_dbc"], table[85]["worst_dbc"]) == (-33.0, -31.0)
    assert (table[27]["passing"], table[-20]["passing"], table[85]["passing"]) == (2, 1, 1)
    assert table[-20]["residual_lsb"] == pytest.approx(0.9)
    assert table[85]["residual_lsb"] == pytest.approx(1.2)
