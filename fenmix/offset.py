"""IF-referred offset bench"""

import os
import re
import sys
from pathlib import Path

from fenmix import kit, netlist, trim

PROBE_A = 10e-6  # into the 50 ohm termination, about 0.5 mV at if_in


def sample_deck(header_path, netlist_path, sides):
    """Operating points at code 0 with and without a small DC step at if_in."""
    lines = ["Fenmix offset sample", f".include {header_path}", f".include {netlist_path}", trim.bench_params().rstrip(),
             f".include {trim.FIXTURE}", "iprobe 0 if_in dc 0", ".control", "set noaskquit"]
    for step, amps in enumerate((0.0, PROBE_A)):
        lines += [f"alter iprobe dc = {amps}", "op", f"let side_p = {' + '.join(sides['p'])}",
                  f"let side_n = {' + '.join(sides['n'])}", "let across = v(if_in) - v(xdut.vb_if)",
                  f"echo trim_point 0 {step} $&side_p $&side_n", f"echo across {step} $&across", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def offset_mv(deck_path, header_path, netlist_path, environment=None):
    """The voltage across the termination, in mV, that nulls the Gilbert IF-pair imbalance at code 0."""
    sides = trim.probes(Path(netlist_path).read_text())
    Path(deck_path).write_text(sample_deck(Path(header_path).resolve(), Path(netlist_path).resolve(), sides))
    output = kit.run(deck_path, environment)
    points = trim.parse_points(output, [(0, 0), (0, 1)])
    across = {int(step): float(value) for step, value in re.findall(r"(?m)^across (\d) (\S+)\s*$", output)}
    if sorted(across) != [0, 1]:
        raise trim.TrimError("the voltage across the termination was not printed")
    rest, probed = (points[(0, 0)][0] - points[(0, 0)][1]), (points[(0, 1)][0] - points[(0, 1)][1])
    slope = (probed - rest) / (across[1] - across[0])
    if slope == 0:
        raise trim.TrimError("the IF pair does not respond to if_in")
    return (across[0] - rest / slope) * 1e3, slope


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        offset, slope = offset_mv(folder / "offset.spice", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except (trim.TrimError, kit.SimulationError, netlist.NetlistError) as error:
        print(f"error: offset: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {offset:.4f}")
    print(f"imbalance_per_mv_ua = {slope * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
