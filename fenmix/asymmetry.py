"""Wiring asymmetry of the extracted Gilbert core"""

import argparse
import collections
import os
import re
import sys

from fenmix.netlist import PIECE, logical_lines

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.I)
NETS = ("pair_p", "pair_n", "if_p", "if_n", "lo_p", "lo_n", "mix_p", "mix_n")
PAIRS = ("pair", "if", "lo", "mix")


class AsymmetryError(ValueError):
    """The netlist can't give the capacitances asked for."""


def value(word):
    match = NUMBER.match(word)
    if not match:
        raise AsymmetryError(f"unreadable capacitance {word!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def net_of(node):
    """A node's net, with the pieces that an extraction with wire resistance names NET__* folded into NET."""
    piece = PIECE.match(node.lower())
    return piece.group(1) if piece else node.lower()


def capacitors(text, cell):
    """Every two-terminal capacitor of one subcircuit, as (net, net, farads)."""
    found, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) != 3:
                raise AsymmetryError(f"capacitor line not of the form 'C a b value': {line!r}")
            found.append((net_of(plain[0]), net_of(plain[1]), value(plain[2])))
    return found


def measure(text, cell="gilbert_core"):
    """Each net pair's totals and each LO net's couplings to the mix and emitter-node pairs, with their differences, in fF."""
    if not re.search(rf"^\s*\.subckt\s+{cell}\b", text, re.I | re.M):
        raise AsymmetryError(f"the netlist has no subcircuit {cell}")
    total = collections.Counter()
    coupling = collections.Counter()
    for a, b, farads in capacitors(text, cell):
        total[a] += farads
        total[b] += farads
        coupling[frozenset((a, b))] += farads
    missing = [net for net in NETS if total[net] == 0]
    if missing:
        raise AsymmetryError(f"{cell} has no capacitance on {', '.join(missing)}")
    figures, differences = {}, []

    # Totals of each p and n net
    for name in PAIRS:
        figures[f"{name}_p_ff"] = total[f"{name}_p"] * 1e15
        figures[f"{name}_n_ff"] = total[f"{name}_n"] * 1e15
        figures[f"{name}_diff_ff"] = figures[f"{name}_p_ff"] - figures[f"{name}_n_ff"]
        differences.append(f"{name}_diff_ff")

    # Couplings of each LO net to the two nets of the mix and emitter-node pairs
    for target in ("mix", "pair"):
        for lo in ("lo_p", "lo_n"):
            to_p = coupling[frozenset((lo, f"{target}_p"))] * 1e15
            to_n = coupling[frozenset((lo, f"{target}_n"))] * 1e15
            figures[f"{lo}_{target}_p_ff"] = to_p
            figures[f"{lo}_{target}_n_ff"] = to_n
            figures[f"{lo}_{target}_diff_ff"] = to_p - to_n
            differences.append(f"{lo}_{target}_diff_ff")

    worst = max(differences, key=lambda name: abs(figures[name]))
    figures["asymmetry_ff"] = abs(figures[worst])
    figures["worst"] = worst
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--cell", default="gilbert_core")
    arguments = parser.parse_args()
    if not arguments.netlist:
        sys.exit("asymmetry: no netlist given and SIGNOFF_NETLIST is not set")
    try:
        with open(arguments.netlist) as handle:
            figures = measure(handle.read(), arguments.cell)
    except (OSError, AsymmetryError) as error:
        sys.exit(f"asymmetry: {error}")
    print(f"* asymmetry of {arguments.cell} from {arguments.netlist}, worst is {figures.pop('worst')}")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    main()
