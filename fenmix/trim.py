"""Production trim search"""

import argparse
import math
import re
import sys
from pathlib import Path

from fenmix import kit, netlist

FIXTURE = kit.ROOT / "benches" / "fixture.spice"
BITS = ["vtrim_mag0", "vtrim_mag1", "vtrim_mag2", "vtrim_mag3", "vtrim_mag4", "vtrim_mag5"]
FULL_SCALE = 63
CODES = [(sign, magnitude) for sign in (0, 1) for magnitude in range(64) if sign == 0 or magnitude]
WEIGHT_CODES = [(0, 0), *((0, 1 << bit) for bit in range(6)), (1, FULL_SCALE)]
BISECTION_STEPS = 7
# KLU, not Sparse 1.3: with Sparse, one fast_hot mismatch draw of the extracted core reordered its matrix into
# a dense fill and spent 40 ms a time point factoring it (about 20 minutes a transient); KLU takes 7 s for the
# same 2 ns. The search and the transients use the same solver, so their operating points agree.
SOLVER = ".options klu"
PROBE_A = 10e-6  # into the 50 ohm termination, about 0.5 mV at if_in
POINT = re.compile(r"^trim_point (\d) (\d+) (\S+) (\S+)\s*$", re.M)
ACROSS = re.compile(r"^across (\d) (\S+)\s*$", re.M)
SLOPE = re.compile(r"^slope_point (\d) (\S+) (\S+)\s*$", re.M)


class TrimError(RuntimeError):
    """The search can't give a code."""


def signed(code):
    sign, magnitude = code
    return -magnitude if sign else magnitude


def unsigned(value):
    return (1, -value) if value < 0 else (0, value)


def bench_params(code=(0, 0), lo_on=0, if_dbm=-200):
    """The fixture's parameters: the LO at rest and no IF for the operating points."""
    sign, magnitude = code
    bits = " ".join(f"code_mag{bit}={magnitude >> bit & 1}" for bit in range(6))
    return (f".param if_dbm={if_dbm} if_hz=290e6 if2_dbm=-200 if2_hz=319e6\n"
            f".param lo_dbm=0 lo_on={lo_on} lo_hz=5.51e9 port_ac=0\n"
            f".param code_sign={sign} {bits}\n")


def apply_code(code, vdd):
    """Control lines that set the bit sources to a code."""
    sign, magnitude = code
    lines = [f"alter vtrim_sign dc = {sign * vdd}"]
    lines += [f"alter {name} dc = {(magnitude >> bit & 1) * vdd}" for bit, name in enumerate(BITS)]
    return lines


def probes(netlist_text):
    """Collector-current probes of every Gilbert IF-pair unit on each side, found in the netlist given."""
    nets = ["vcc", "0", "if_in", "lo_in", "rf_out", "iref", "trim_sign", *(f"trim_mag{bit}" for bit in range(6))]
    devices = netlist.npn_devices(netlist_text + "\n" + (kit.ROOT / "ip/fenmix.spice").read_text(), "fenmix", "xdut", nets)
    return {side: [device.current for device in units] for side, units in netlist.if_pair_sides(devices).items()}


def point_lines(sides, sign, magnitude):
    """Control lines that run one operating point and print its side currents."""
    return ["op", f"let side_p = {' + '.join(sides['p'])}", f"let side_n = {' + '.join(sides['n'])}",
            f"echo trim_point {sign} {magnitude} $&side_p $&side_n"]


def deck_head(title, header_path, netlist_path, elements=()):
    return [title, f".include {header_path}", f".include {netlist_path}", SOLVER, bench_params().rstrip(),
            f".include {FIXTURE}", *elements, ".control", "set noaskquit"]


def sweep_deck(header_path, netlist_path, sides, vdd, codes=CODES):
    """One ngspice session that visits every code given at the operating point, so the models load once and the draw is kept."""
    lines = deck_head("Fenmix trim sweep", header_path, netlist_path)
    for code in codes:
        lines += apply_code(code, vdd)
        lines += point_lines(sides, *code) + ["destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def slope_lines(sides):
    """Operating points at code 0 with and without a small DC step into if_in, for the imbalance per volt there."""
    lines = []
    for step, amps in enumerate((0.0, PROBE_A)):
        lines += [f"alter iprobe dc = {amps}", *point_lines(sides, 0, step)[:-1], "let across = v(if_in) - v(xdut.vb_if)",
                  f"echo slope_point {step} $&side_p $&side_n", f"echo across {step} $&across", "destroy all"]
    return lines + ["alter iprobe dc = 0"]


def coded_lines(expression, vdd):
    """Control lines that set the bit sources to the signed code held in a vector expression."""
    lines = [f"let code = {expression}", "let sign = code lt 0", "let magnitude = abs(code)",
             f"let level = sign * {vdd}", "alter vtrim_sign dc = $&level"]
    for bit, name in enumerate(BITS):
        lines += [f"let level = (floor(magnitude / {1 << bit}) - 2 * floor(magnitude / {2 << bit})) * {vdd}",
                  f"alter {name} dc = $&level"]
    return lines


def short_deck(header_path, netlist_path, sides, vdd):
    """The bit weights at eight operating points, then a bisection on the signed code and its neighbours, in one session."""
    lines = deck_head("Fenmix trim search", header_path, netlist_path, ["iprobe 0 if_in dc 0"])
    lines += ["let state = vector(3)", f"let state[0] = {-FULL_SCALE}", f"let state[1] = {FULL_SCALE}"]
    lines += slope_lines(sides)

    # bit weights
    for code in WEIGHT_CODES:
        lines += apply_code(code, vdd) + point_lines(sides, *code)
        if code == (1, FULL_SCALE):
            lines += ["let state[2] = side_p - side_n"]
        lines += ["destroy all"]

    # bisection, keeping the end whose imbalance has the sign of the lowest code's
    lines += [f"repeat {BISECTION_STEPS}", "if state[1] - state[0] gt 1"]
    lines += coded_lines("floor((state[0] + state[1]) / 2)", vdd) + point_lines(sides, "$&sign", "$&magnitude")
    lines += ["if (side_p - side_n) * state[2] gt 0", "let state[0] = code", "else", "let state[1] = code", "end",
              "destroy all", "end", "end"]

    # neighbours of the bracket
    below = f"(state[0] - 1 + {-FULL_SCALE} + abs(state[0] - 1 + {FULL_SCALE})) / 2"
    above = f"(state[1] + 1 + {FULL_SCALE} - abs(state[1] + 1 - {FULL_SCALE})) / 2"
    for expression in (below, "state[0]", "state[1]", above):
        lines += coded_lines(expression, vdd) + point_lines(sides, "$&sign", "$&magnitude")
        lines += ["destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_points(text, codes=CODES):
    """Side currents by code; every code asked for must have two numbers."""
    points = {}
    for match in POINT.finditer(text):
        try:
            points[(int(match[1]), int(match[2]))] = (float(match[3]), float(match[4]))
        except ValueError:
            raise TrimError(f"unreadable side currents: {match[0].strip()!r}") from None
    if missing := [code for code in codes if code not in points]:
        raise TrimError(f"{len(missing)} codes have no side currents, for example {signed(missing[0]):+d}")
    if not all(math.isfinite(value) and value > 0 for pair in points.values() for value in pair):
        raise TrimError("a side current is not a positive number, so a probe read nothing")
    return points


def probe_points(text):
    """Imbalance and the voltage across the termination at the two probe points at if_in."""
    sides, across = {}, {}
    for step, side_p, side_n in SLOPE.findall(text):
        sides[int(step)] = (side_p, side_n)
    for match in ACROSS.finditer(text):
        across[int(match[1])] = match[2]
    if sorted(sides) != [0, 1] or sorted(across) != [0, 1]:
        raise TrimError("the probe points at if_in were not printed")
    try:
        imbalances = [float(sides[step][0]) - float(sides[step][1]) for step in (0, 1)]
        volts = [float(across[step]) for step in (0, 1)]
    except ValueError:
        raise TrimError("unreadable probe point at if_in") from None
    if not all(math.isfinite(value) for value in imbalances + volts):
        raise TrimError("a probe point at if_in is not a number")
    if not all(float(value) > 0 for pair in sides.values() for value in pair):
        raise TrimError("a side current at a probe point is not positive, so a probe read nothing")
    return imbalances, volts


def parse_rest(text):
    """Imbalance at code 0 with no probe current."""
    return probe_points(text)[0][0]


def parse_slope(text):
    """Imbalance per volt across the termination at code 0, and that voltage at rest."""
    imbalances, volts = probe_points(text)
    if volts[1] == volts[0]:
        raise TrimError("the probe at if_in moved no voltage")
    slope = (imbalances[1] - imbalances[0]) / (volts[1] - volts[0])
    if slope == 0 or not math.isfinite(slope):
        raise TrimError("the IF pair does not respond to if_in")
    return slope, volts[0]


def imbalance(points, code):
    return points[code][0] - points[code][1]


def choose(points):
    """The code with the least |imbalance|, the smaller magnitude on a tie."""
    return min(points, key=lambda code: (abs(imbalance(points, code)), code[1], code[0]))


def estimates(points):
    """Imbalance at every signed code by superposition of the bit weights, the other sign scaled by its full scale."""
    missing = [code for code in WEIGHT_CODES if code not in points]
    if missing:
        raise TrimError(f"the weight point of code {signed(missing[0]):+d} is missing")
    rest = imbalance(points, (0, 0))
    weights = [imbalance(points, (0, 1 << bit)) - rest for bit in range(6)]
    full = sum(weights)
    if full == 0:
        raise TrimError("the DAC bits move no imbalance")
    other = (imbalance(points, (1, FULL_SCALE)) - rest) / full
    found = {}
    for value in range(-FULL_SCALE, FULL_SCALE + 1):
        sign, magnitude = unsigned(value)
        moved = sum(weight for bit, weight in enumerate(weights) if magnitude >> bit & 1)
        found[value] = rest + (other if sign else 1.0) * moved
    return found


def dac_figures(points, slope):
    """The smaller full scale of the two signs in mV at if_in, and the smallest step in LSB of the mean step."""
    found = estimates(points)
    if slope == 0 or not math.isfinite(slope):
        raise TrimError("no imbalance slope at if_in")
    reach = min(abs(found[FULL_SCALE] - found[0]), abs(found[-FULL_SCALE] - found[0])) / abs(slope) * 1e3
    mean = (found[FULL_SCALE] - found[-FULL_SCALE]) / (2 * FULL_SCALE)
    if mean == 0:
        raise TrimError("the two signs move the imbalance alike")
    worst = min((found[value + 1] - found[value]) / mean for value in range(-FULL_SCALE, FULL_SCALE))
    return reach, worst


def step_near(points, code):
    """Imbalance change of one step next to the code, from the bit weights."""
    found = estimates(points)
    value = signed(code)
    return max(abs(found[other] - found[value]) for other in (value - 1, value + 1) if -FULL_SCALE <= other <= FULL_SCALE)


def search(netlist_path, header_path, folder, vdd, environment=None, full=False):
    """Null the Gilbert IF-pair imbalance; returns the code, its imbalance, the step next to it, the points and the slope."""
    folder = Path(folder)
    sides = probes(Path(netlist_path).read_text())
    header_path, netlist_path = Path(header_path).resolve(), Path(netlist_path).resolve()
    deck = folder / "trim_search.spice"
    if full:
        print(f"trim: {len(sides['p'])} IF-pair units a side, all {len(CODES)} codes", flush=True)
        deck.write_text(sweep_deck(header_path, netlist_path, sides, vdd))
    else:
        print(f"trim: {len(sides['p'])} IF-pair units a side, bit weights and a bisection", flush=True)
        deck.write_text(short_deck(header_path, netlist_path, sides, vdd))
    try:
        output = kit.run(deck, environment)
    except kit.SimulationError as error:
        raise TrimError(str(error)) from None
    points = parse_points(output, CODES if full else WEIGHT_CODES)
    slope = None if full else parse_slope(output)[0]
    if not full and len(points) < len(WEIGHT_CODES) + 2:
        raise TrimError("the bisection printed no points")
    code = choose(points)
    trimmed, untrimmed = imbalance(points, code), imbalance(points, (0, 0))
    print(f"trim: code {signed(code):+d} from {len(points)} points, imbalance {untrimmed * 1e6:.3f} uA at code 0, "
          f"{trimmed * 1e6:.4f} uA trimmed", flush=True)
    return code, trimmed, step_near(points, code), points, slope


def main(argv=None):
    parser = argparse.ArgumentParser(description="Find the trim code that nulls the Gilbert IF-pair imbalance.")
    parser.add_argument("netlist", help="the cells, schematic or extracted")
    parser.add_argument("header", help="models, seed, temperature and vdd")
    parser.add_argument("--folder", default=".", help="where the search deck and its log go")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--full", action="store_true", help="visit all 127 codes instead of the bisection")
    arguments = parser.parse_args(argv)
    try:
        code, trimmed, step, _, _ = search(arguments.netlist, arguments.header, arguments.folder, arguments.vdd, full=arguments.full)
    except (TrimError, netlist.NetlistError, OSError) as error:
        print(f"error: trim: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {signed(code)}")
    print(f"trim_imbalance_ua = {trimmed * 1e6:.5f}")
    print(f"trim_step_ua = {step * 1e6:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
