"""Production trim search"""

import argparse
import math
import re
import sys
from pathlib import Path

from fenmix import kit, netlist

FIXTURE = kit.ROOT / "benches" / "fixture.spice"
BITS = ["vtrim_mag0", "vtrim_mag1", "vtrim_mag2", "vtrim_mag3", "vtrim_mag4", "vtrim_mag5"]
CODES = [(sign, magnitude) for sign in (0, 1) for magnitude in range(64) if sign == 0 or magnitude]
POINT = re.compile(r"^trim_point (\d) (\d+) (\S+) (\S+)\s*$", re.M)


class TrimError(RuntimeError):
    """The search can't give a code."""


def signed(code):
    sign, magnitude = code
    return -magnitude if sign else magnitude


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


def sweep_deck(header_path, netlist_path, sides, vdd, codes=CODES):
    """One ngspice session that visits every code at the operating point, so the models load once and the draw is kept."""
    lines = ["Fenmix trim search", f".include {header_path}", f".include {netlist_path}", bench_params().rstrip(),
             f".include {FIXTURE}", ".control", "set noaskquit"]
    for code in codes:
        lines += apply_code(code, vdd)
        lines += ["op", f"let side_p = {' + '.join(sides['p'])}", f"let side_n = {' + '.join(sides['n'])}",
                  f"echo trim_point {code[0]} {code[1]} $&side_p $&side_n", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_points(text, codes=CODES):
    """Side currents by code; every code must have two numbers."""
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


def choose(points):
    """The code with the least |imbalance|, the smaller magnitude on a tie."""
    return min(points, key=lambda code: (abs(points[code][0] - points[code][1]), code[1], code[0]))


def step_near(points, code):
    """Imbalance change of one step next to the code, on its own sign's side."""
    neighbours = [other for other in points if other[0] == code[0] and abs(other[1] - code[1]) == 1]
    neighbours += [(1 - code[0], 1)] if code[1] == 0 else []
    changes = [abs((points[other][0] - points[other][1]) - (points[code][0] - points[code][1])) for other in neighbours]
    return max(changes)


def search(netlist_path, header_path, folder, vdd, environment=None):
    """Null the Gilbert IF-pair imbalance; returns the code, its imbalance and the step next to it, in amperes."""
    folder = Path(folder)
    sides = probes(Path(netlist_path).read_text())
    print(f"trim: {len(sides['p'])} IF-pair units a side, {len(CODES)} codes", flush=True)
    deck = folder / "trim_search.spice"
    deck.write_text(sweep_deck(Path(header_path).resolve(), Path(netlist_path).resolve(), sides, vdd))
    try:
        points = parse_points(kit.run(deck, environment))
    except kit.SimulationError as error:
        raise TrimError(str(error)) from None
    code = choose(points)
    imbalance = points[code][0] - points[code][1]
    untrimmed = points[(0, 0)][0] - points[(0, 0)][1]
    print(f"trim: code {signed(code):+d}, imbalance {untrimmed * 1e6:.3f} uA at code 0, {imbalance * 1e6:.4f} uA trimmed", flush=True)
    return code, imbalance, step_near(points, code), points


def main(argv=None):
    parser = argparse.ArgumentParser(description="Find the trim code that nulls the Gilbert IF-pair imbalance.")
    parser.add_argument("netlist", help="the cells, schematic or extracted")
    parser.add_argument("header", help="models, seed, temperature and vdd")
    parser.add_argument("--folder", default=".", help="where the search deck and its log go")
    parser.add_argument("--vdd", type=float, required=True)
    arguments = parser.parse_args(argv)
    try:
        code, imbalance, step, _ = search(arguments.netlist, arguments.header, arguments.folder, arguments.vdd)
    except (TrimError, netlist.NetlistError, OSError) as error:
        print(f"error: trim: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {signed(code)}")
    print(f"trim_imbalance_ua = {imbalance * 1e6:.5f}")
    print(f"trim_step_ua = {step * 1e6:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
