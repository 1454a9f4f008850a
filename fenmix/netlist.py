"""SPICE netlist reading for probes"""

import dataclasses
import pathlib
import re

NPN_MODEL = re.compile(r"npn13g2\w*", re.I)
# Extraction with wire resistance names a net's other pieces NET__*, joined by small resistors
WIRE_OHMS = 100.0
PIECE = re.compile(r"^(.+?)__\w+$")


class NetlistError(ValueError):
    """The netlist can't give the devices asked for."""


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list  # (name, nodes, model)
    wires: list = dataclasses.field(default_factory=list)  # (node, node) joined by extracted wiring

    def port_of(self, node):
        """The port that a node belongs to, through net pieces (port__1) and wiring resistance, or the node itself."""
        if not hasattr(self, "_groups"):
            parent = {}

            def find(node):
                parent.setdefault(node, node)
                while parent[node] != node:
                    parent[node] = parent[parent[node]]
                    node = parent[node]
                return node

            for a, b in self.wires:
                parent[find(a)] = find(b)
            self._groups = {}
            for port in self.ports:
                self._groups.setdefault(find(port), port)
            self._find = find
        piece = PIECE.match(node)
        for candidate in (node, piece.group(1) if piece else None):
            if candidate is not None and self._find(candidate) in self._groups:
                return self._groups[self._find(candidate)]
        return node


@dataclasses.dataclass
class Device:
    """One npn13G2 unit, with its nodes as ngspice names them from the top of the deck."""

    path: str
    collector: str
    base: str
    emitter: str
    cell: str
    local_base: str

    @property
    def current(self):
        return f"@q.{self.path}.qnpn13g2[ic]"


def logical_lines(text):
    """Lines with continuations joined, comments and inline comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$\s|\s;", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Every .subckt of a text, by lower-case name."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = Subcircuit(words[1].lower(), ports, [])
            found[current.name] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xq":
            plain = [word.lower() for word in words if "=" not in word]
            current.instances.append((plain[0], plain[1:-1], plain[-1]))
        elif current is not None and keyword[0] == "r" and len(words) >= 4 and _ohms(words[3]) < WIRE_OHMS:
            current.wires.append((words[1].lower(), words[2].lower()))
    return found


def _ohms(word):
    match = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[munkpf])?", word, re.I)
    if not match:
        return float("inf")
    scale = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match.group(1)) * scale.get((match.group(2) or "").lower(), 1.0)


def npn_devices(text, top, instance, nets):
    """Every npn13G2 below one instance of the cell top, whose ports connect to the given deck nets."""
    cells = subcircuits(text)
    if top.lower() not in cells:
        raise NetlistError(f"the netlist has no subcircuit {top}")
    found = []
    _walk(cells, cells[top.lower()], instance.lower(), dict(zip(cells[top.lower()].ports, nets)), found)
    return found


def _walk(cells, cell, path, nets, found):
    def net(node):
        if node in ("0", "gnd!"):
            return "0"
        node = cell.port_of(node)
        return nets.get(node, f"{path}.{node}")

    for name, nodes, model in cell.instances:
        if NPN_MODEL.fullmatch(model):
            if len(nodes) < 3:
                raise NetlistError(f"{cell.name}: {name} has {len(nodes)} nodes")
            found.append(Device(f"{path}.{name}", net(nodes[0]), net(nodes[1]), net(nodes[2]), cell.name, cell.port_of(nodes[1])))
        elif model in cells:
            inner = cells[model]
            if len(nodes) != len(inner.ports):
                raise NetlistError(f"{cell.name}: {name} gives {len(nodes)} nodes to {model}, which has {len(inner.ports)} ports")
            _walk(cells, inner, f"{path}.{name}", {port: net(node) for port, node in zip(inner.ports, nodes)}, found)


def if_pair_sides(devices, cell="gilbert_core", expected=None):
    """The Gilbert IF-pair units of each side: every npn13G2 of the core whose base follows to the port if_p or if_n.

    With expected set, each side must hold exactly that many units (the schematic's count)."""
    sides = {"p": [d for d in devices if d.cell == cell and d.local_base == "if_p"],
             "n": [d for d in devices if d.cell == cell and d.local_base == "if_n"]}
    if not sides["p"] or not sides["n"]:
        raise NetlistError(f"no npn13G2 of {cell} has its base on " + " or ".join(f"if_{side}" for side in sides if not sides[side]))
    if len(sides["p"]) != len(sides["n"]):
        raise NetlistError(f"{cell} has {len(sides['p'])} IF-pair units on if_p and {len(sides['n'])} on if_n")
    if expected is not None and len(sides["p"]) != expected:
        raise NetlistError(f"{cell} has {len(sides['p'])} IF-pair units a side, not the {expected} of its schematic")
    return sides


def schematic_if_units(path, cell="gilbert_core"):
    """The IF-pair unit count a side that a schematic of the core draws."""
    found = subcircuits(pathlib.Path(path).read_text())
    if cell not in found:
        raise NetlistError(f"{path} has no subcircuit {cell}")
    units = {side: sum(1 for _, nodes, model in found[cell].instances
                       if NPN_MODEL.fullmatch(model) and len(nodes) > 1 and nodes[1] == f"if_{side}") for side in "pn"}
    if units["p"] != units["n"] or not units["p"]:
        raise NetlistError(f"{path} draws {units['p']} IF-pair units on if_p and {units['n']} on if_n")
    return units["p"]
