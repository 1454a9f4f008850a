"""Probes on the extracted Gilbert core"""

import re

import pytest

from fenmix import kit, netlist, trim

EXTRACTED = kit.ROOT / "build" / "extracted" / "gilbert_core.spice"
SCHEMATIC = kit.ROOT / "ip" / "gilbert_core.spice"
PORTS = ["0" if port == "gnd" else port for port in netlist.subcircuits(SCHEMATIC.read_text())["gilbert_core"].ports]
CELLS = ["bias", "if_balun", "lo_balun", "trim_dac", "output_balun", "rf_match"]


@pytest.fixture(scope="module")
def extracted():
    assert EXTRACTED.exists(), f"{EXTRACTED} is missing; 'make extract' writes it"
    return EXTRACTED.read_text()


def core_lines(text):
    body = re.search(r"^\.subckt gilbert_core\b.*?^\.ends", text, re.M | re.S | re.I)
    assert body, "the extraction has no subcircuit gilbert_core"
    return body.group(0).splitlines()


def test_every_npn_of_the_cell_is_found(extracted):
    drawn = [line for line in core_lines(extracted) if re.search(r"\snpn13g2\b", line, re.I)]
    devices = netlist.npn_devices(extracted, "gilbert_core", "xcore", PORTS)
    schematic = netlist.npn_devices(SCHEMATIC.read_text(), "gilbert_core", "xcore", PORTS)
    dummies = [d for d in devices if d.collector == d.base == d.emitter == "0"]
    print(f"{len(devices)} npn13G2 found of {len(drawn)} drawn, {len(dummies)} shorted dummies, {len(schematic)} in the schematic")
    assert len(devices) == len(drawn)
    assert len(devices) - len(dummies) == len(schematic)


def test_every_if_pair_unit_a_side_is_found(extracted):
    expected = netlist.schematic_if_units(SCHEMATIC)
    devices = netlist.npn_devices(extracted, "gilbert_core", "xcore", PORTS)
    sides = netlist.if_pair_sides(devices, expected=expected)
    print(f"{len(sides['p'])} units on if_p, {len(sides['n'])} on if_n, {expected} a side in the schematic")
    assert len({d.path for d in sides["p"] + sides["n"]}) == 2 * expected
    assert {d.collector for d in sides["p"]} == {"xcore.pair_p"}
    assert {d.collector for d in sides["n"]} == {"xcore.pair_n"}


def test_trim_probes_every_unit_of_the_extracted_core(extracted):
    texts = [extracted] + [(kit.ROOT / "ip" / f"{cell}.spice").read_text() for cell in CELLS]
    sides = trim.probes("\n".join(texts))
    expected = netlist.schematic_if_units(SCHEMATIC)
    print(f"trim probes {len(sides['p'])} units on if_p and {len(sides['n'])} on if_n")
    assert len(sides["p"]) == len(sides["n"]) == expected


def split_base(text, port, piece, joined):
    """Move the first unit on a port onto another net, joined to the port by wiring resistance or not at all."""
    lines = core_lines(text)
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) > 4 and words[-2].lower() == "npn13g2" and words[2] == port:
            words[2] = piece
            lines[k] = " ".join(words)
            if joined:
                lines.insert(k + 1, f"Rwire0 {port} {piece} 0.4")
            break
    return "\n".join(lines)


def test_a_unit_on_a_piece_of_the_port_is_followed(extracted):
    text = split_base(extracted, "if_p", "n_417", joined=True)
    sides = netlist.if_pair_sides(netlist.npn_devices(text, "gilbert_core", "xcore", PORTS),
                                  expected=netlist.schematic_if_units(SCHEMATIC))
    assert len(sides["p"]) == netlist.schematic_if_units(SCHEMATIC)
    text = split_base(extracted, "if_p", "if_p__1", joined=True)
    sides = netlist.if_pair_sides(netlist.npn_devices(text, "gilbert_core", "xcore", PORTS),
                                  expected=netlist.schematic_if_units(SCHEMATIC))
    print(f"with if_p split into a piece: {len(sides['p'])} units on if_p")
    assert len(sides["p"]) == netlist.schematic_if_units(SCHEMATIC)


def test_a_unit_cut_off_the_port_is_refused(extracted):
    text = split_base(extracted, "if_p", "if_p_cut", joined=False)
    with pytest.raises(netlist.NetlistError, match="if_p"):
        netlist.if_pair_sides(netlist.npn_devices(text, "gilbert_core", "xcore", PORTS),
                              expected=netlist.schematic_if_units(SCHEMATIC))


def test_split_ports_are_followed_and_a_real_resistor_is_not():
    text = (kit.ROOT / "tests" / "cases" / "gilbert_core_split_ports.spice").read_text()
    devices = netlist.npn_devices(text, "gilbert_core", "xcore", PORTS)
    bases = {d.path: d.local_base for d in devices}
    print(bases)
    assert [bases[f"xcore.x{k}"] for k in range(4)] == ["if_p"] * 4
    assert [bases[f"xcore.x{k}"] for k in range(4, 8)] == ["if_n"] * 3 + ["n_40"]
    with pytest.raises(netlist.NetlistError, match="4 IF-pair units on if_p and 3 on if_n"):
        netlist.if_pair_sides(devices)
    wired = netlist.npn_devices(text.replace("R2 n_40 if_n 2k", "R2 n_40 if_n 0.2"), "gilbert_core", "xcore", PORTS)
    assert len(netlist.if_pair_sides(wired, expected=4)["n"]) == 4
    with pytest.raises(netlist.NetlistError, match="4 IF-pair units a side, not the 8 of its schematic"):
        netlist.if_pair_sides(wired, expected=8)
