"""Bias-tree loop stability"""

import os
import re
import sys
from pathlib import Path

from fenmix import kit, loopgain, trim

# Each loop is broken where the listed device terminals leave the node, so those terminals form the
# forward side and the rest of the node the return side. Terminals count from 0 (collector, base, emitter).
# A follower is broken at its base, because its emitter alone is a passive 1/gm and closes no loop, while
# the base sees the decoupling capacitor through the device and the reference node's own impedance.
LOOPS = {
    "beta_helper": ("iref", [("xqhelp", 1)]),
    "vbn_follower": ("iref", [("xqvbn", 1)]),
    "vbp_follower": ("ref_tap", [(f"xqvbp{unit}", 1) for unit in range(1, 33)]),
    "vb_ob_follower": ("iref", [(f"xqob{unit}", 1) for unit in range(1, 13)]),
    "vb_dac_follower": ("iref", [(f"xqdac{unit}", 1) for unit in range(1, 17)]),
    "vb_if_follower": ("if_follower_base", [(f"xqiff{unit}", 1) for unit in range(1, 21)]),
    "vb_dac_multiplier": ("mul_base", [(f"xqmul{unit}", 1) for unit in range(1, 17)]),
}
BIAS_PATH = "xdut.xbias"
SWEEP = "ac dec 20 1e3 1e11"


def broken_netlist(text, loops=LOOPS, cell="bias"):
    """A copy of the netlist whose bias cell has a 0 V source and a 0 A source at every break point."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{cell}\s", line, re.I)), None)
    if start is None:
        raise loopgain.LoopError(f"the netlist has no subcircuit {cell}")
    end = next((index for index in range(start, len(lines)) if re.match(r"\s*\.ends", lines[index], re.I)), None)
    if end is None:
        raise loopgain.LoopError(f"the subcircuit {cell} has no .ends")
    body = lines[start + 1:end]
    for name, (node, terminals) in loops.items():
        forward = f"loop_{name}"
        for instance, terminal in terminals:
            found = [index for index, line in enumerate(body) if line.split() and line.split()[0].lower() == instance]
            if len(found) != 1:
                raise loopgain.LoopError(f"{cell} has {len(found)} instances named {instance}")
            words = body[found[0]].split()
            if terminal + 1 >= len(words) or words[terminal + 1].lower() != node:
                raise loopgain.LoopError(f"{instance} terminal {terminal} is not on {node}")
            words[terminal + 1] = forward
            body[found[0]] = " ".join(words)
        body += [f"vloop_{name} {forward} {node} dc 0 ac 0", f"iloop_{name} 0 {forward} dc 0 ac 0"]
    return "\n".join(lines[:start + 1] + body + lines[end:]) + "\n"


def deck(header_path, netlist_path, loops=LOOPS):
    """Two AC runs a loop on the whole mixer at rest, one with each injection."""
    lines = ["Fenmix bias loop gain", f".include {header_path}", f".include {netlist_path}", trim.bench_params().rstrip(),
             f".include {trim.FIXTURE}", ".control", "set noaskquit", "op",
             "alter @vif1[acmag] = 0", "alter @vport[acmag] = 0"]
    for name in loops:
        source, current = f"v.{BIAS_PATH}.vloop_{name}", f"i.{BIAS_PATH}.iloop_{name}"
        forward = f"v({BIAS_PATH}.loop_{name})"
        lines += [f"alter @{source}[acmag] = 1", SWEEP, f"wrdata {name}_voltage.txt {forward}", "destroy all",
                  f"alter @{source}[acmag] = 0", f"alter @{current}[acmag] = 1", SWEEP,
                  f"wrdata {name}_current.txt i({source})", "destroy all", f"alter @{current}[acmag] = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(folder, loops=LOOPS):
    """Loop gain at DC, crossover and phase margin of each loop, from the records of one run."""
    results = {}
    for name in loops:
        frequency, (forward,) = loopgain.read_complex(folder / f"{name}_voltage.txt", 1)
        again, (through,) = loopgain.read_complex(folder / f"{name}_current.txt", 1)
        if len(again) != len(frequency) or (abs(again - frequency) > 1e-6 * frequency).any():
            raise loopgain.LoopError(f"{name}: the two injections were swept on different frequencies")
        results[name] = loopgain.margins(frequency, loopgain.tian((forward, forward - 1), through))
    return results


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist_path, header_path = Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_HEADER"])
    try:
        copy = folder / "bias_broken.spice"
        copy.write_text(broken_netlist(netlist_path.read_text()))
        path = folder / "loop_gain.spice"
        path.write_text(deck(header_path.resolve(), copy.resolve()))
        print(f"stability: {len(LOOPS)} bias loops, two injections each", flush=True)
        kit.run(path)
        results = measure(folder)
    except (kit.SimulationError, loopgain.LoopError, OSError) as error:
        print(f"error: stability: {error}", file=sys.stderr)
        return 1
    for name, (dc_db, peak_db, crossover, margin) in results.items():
        where = f"crossover {crossover / 1e6:.4g} MHz" if crossover else "no crossover"
        print(f"stability: {name} loop gain {dc_db:.1f} dB at 1 kHz, {peak_db:.1f} dB at most, {where}, phase margin {margin:.1f} deg")
        print(f"{name}_pm_deg = {margin:.3f}")
        print(f"{name}_peak_db = {peak_db:.3f}")
    least = loopgain.worst(results)
    print(f"stability: least margin in {least}")
    print(f"phase_margin_deg = {results[least][3]:.3f}")
    followers = {name: results[name][1] for name in results if name.endswith("_follower")}
    if followers:
        print(f"follower_peak_db = {max(followers.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
