"""SPICE netlist reading for probes"""

import dataclasses
import re

NPN_MODEL = re.compile(r"npn13g2\w*", re.I)


class NetlistError(ValueError):
    """The netlist can't give the devices asked for."""


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list  # (name, nodes, model)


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
    return found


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
        return nets.get(node, f"{path}.{node}")

    for name, nodes, model in cell.instances:
        if NPN_MODEL.fullmatch(model):
            if len(nodes) < 3:
                raise NetlistError(f"{cell.name}: {name} has {len(nodes)} nodes")
            found.append(Device(f"{path}.{name}", net(nodes[0]), net(nodes[1]), net(nodes[2]), cell.name, nodes[1]))
        elif model in cells:
            inner = cells[model]
            if len(nodes) != len(inner.ports):
                raise NetlistError(f"{cell.name}: {name} gives {len(nodes)} nodes to {model}, which has {len(inner.ports)} ports")
            _walk(cells, inner, f"{path}.{name}", {port: net(node) for port, node in zip(inner.ports, nodes)}, found)


def if_pair_sides(devices, cell="gilbert_core"):
    """The Gilbert IF-pair units of each side: every npn13G2 of the core whose base is the port if_p or if_n."""
    sides = {"p": [d for d in devices if d.cell == cell and d.local_base == "if_p"],
             "n": [d for d in devices if d.cell == cell and d.local_base == "if_n"]}
    if not sides["p"] or not sides["n"]:
        raise NetlistError(f"no npn13G2 of {cell} has its base on " + " or ".join(f"if_{side}" for side in sides if not sides[side]))
    if len(sides["p"]) != len(sides["n"]):
        raise NetlistError(f"{cell} has {len(sides['p'])} IF-pair units on if_p and {len(sides['n'])} on if_n")
    return sides
