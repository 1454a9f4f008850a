"""Unit currents with and without wire resistance"""

import argparse
import pathlib
import re
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from fenmix import kit, netlist, trim  # noqa: E402

UNIT = re.compile(r"^unit (\S+) (\S+)\s*$", re.M)
END = re.compile(r"^end (\S+) (\S+)\s*$", re.M)
NETS = ["vcc", "0", "if_in", "lo_in", "rf_out", "iref", "trim_sign", *(f"trim_mag{bit}" for bit in range(6))]


def tail_ground_ends(cells):
    """Ground-end node of every tail resistor of the core, where the extraction names it apart from gnd."""
    core = cells.split(".subckt gilbert_core", 1)[1].split(".ends", 1)[0]
    tails = [line.split() for line in core.splitlines() if line.startswith("X") and " rppd " in line]
    return [words[2] for words in tails if words[2] != "gnd" and "__" in words[2] and words[2].startswith("gnd")]


def operating_point(cells_path, folder):
    """Tail and output-stack unit collector currents in uA, and the tail resistors' ground ends in mV, at fast_hot."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = cells_path.read_text()
    (folder / "cells.spice").write_text(cells)
    (folder / "header.spice").write_text(kit.header(kit.corners()["fast_hot"]))
    devices = netlist.npn_devices(cells + "\n" + (kit.ROOT / "ip" / "fenmix.spice").read_text(), "fenmix", "xdut", NETS)
    core = [d for d in devices if d.cell == "gilbert_core" and d.base != d.collector]
    tails = [d for d in core if not d.local_base.startswith(("lo_", "if_"))]
    stack = [d for d in devices if d.cell == "output_balun" and d.base != d.collector]
    if not tails or not stack:
        sys.exit(f"rc_currents: {cells_path} gives no tail or output-stack units")
    inside = tails[0].path.rsplit(".", 1)[0]
    ends = tail_ground_ends(cells)

    # Write and run the deck
    lines = ["Fenmix fast_hot operating point", ".include header.spice", ".include cells.spice", trim.SOLVER,
             trim.bench_params().rstrip(), f".include {trim.FIXTURE}", ".control", "op"]
    lines += [f"echo unit {d.path} $&@q.{d.path}.qnpn13g2[ic]" for d in tails + stack]
    lines += [f"echo end {node} $&v({inside}.{node})" for node in ends]
    lines += [".endc", ".end"]
    deck = folder / "operating_point.spice"
    deck.write_text("\n".join(lines) + "\n")
    print(f"rc_currents: operating point of {cells_path}", flush=True)
    output = kit.run(deck, kit.spiceinit(folder / "spice"))

    # Check that every figure was printed
    printed = {path: 1e6 * float(amps) for path, amps in UNIT.findall(output)}
    volts = {node: 1e3 * float(value) for node, value in END.findall(output)}
    missing = [d.path for d in tails + stack if d.path not in printed] + [node for node in ends if node not in volts]
    if missing:
        sys.exit(f"rc_currents: the operating point printed nothing for {missing[:3]}")
    followers = [printed[d.path] for d in stack if d.collector == "vcc"]
    common_emitter = [printed[d.path] for d in stack if d.collector != "vcc"]
    return [printed[d.path] for d in tails], followers, common_emitter, list(volts.values())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("capacitance", type=pathlib.Path, help="cells.spice of a fast_hot run with parasitics c")
    parser.add_argument("resistance", type=pathlib.Path, help="cells.spice of a fast_hot run with parasitics rc")
    parser.add_argument("--work", type=pathlib.Path, default=kit.ROOT / "build" / "rc_currents")
    arguments = parser.parse_args()
    # Resolve the work folder, because ngspice runs in the deck's folder and reads SPICE_USERINIT_DIR from there
    work = arguments.work.resolve()

    try:
        c_tail, c_q5, c_q4, _ = operating_point(arguments.capacitance, work / "c")
        rc_tail, rc_q5, rc_q4, ends = operating_point(arguments.resistance, work / "rc")
    except kit.SimulationError as error:
        sys.exit(f"rc_currents: {error}")
    if len(c_tail) != len(rc_tail) or not ends:
        sys.exit("rc_currents: the two netlists differ in tail units, or the rc netlist names no tail ground end")

    # Report
    shifts = [100 * (rc / c - 1) for rc, c in zip(sorted(rc_tail), sorted(c_tail))]
    print(f"tail unit current, c: {min(c_tail):.2f} to {max(c_tail):.2f} uA")
    print(f"tail unit current, rc: {min(rc_tail):.2f} to {max(rc_tail):.2f} uA")
    print(f"tail unit shift, rc against c: {min(shifts):.2f} to {max(shifts):.2f} %, mean {statistics.mean(shifts):.2f} %")
    print(f"tail resistor ground ends above the gnd port, rc: {min(ends):.3f} to {max(ends):.3f} mV")
    for name, c, rc in (("Q5", c_q5, rc_q5), ("Q4", c_q4, rc_q4)):
        print(f"{name} unit current: c {statistics.mean(c):.1f} uA, rc {min(rc):.1f} to {max(rc):.1f} uA, "
              f"sum {100 * (sum(rc) / sum(c) - 1):.2f} %")


if __name__ == "__main__":
    main()
