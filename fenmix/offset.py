"""IF-referred offset bench"""

import os
import sys
from pathlib import Path

from fenmix import kit, netlist, trim


def sample_deck(header_path, netlist_path, sides):
    """Operating points at code 0 with and without a small DC step at if_in."""
    lines = trim.deck_head("Fenmix offset sample", header_path, netlist_path, ["iprobe 0 if_in dc 0"])
    lines += trim.slope_lines(sides) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def offset_mv(deck_path, header_path, netlist_path, environment=None):
    """The voltage across the termination, in mV, that nulls the Gilbert IF-pair imbalance at code 0, and the slope there."""
    sides = trim.probes(Path(netlist_path).read_text())
    Path(deck_path).write_text(sample_deck(Path(header_path).resolve(), Path(netlist_path).resolve(), sides))
    output = kit.run(deck_path, environment)
    slope, across = trim.parse_slope(output)
    rest = trim.parse_rest(output)
    return (across - rest / slope) * 1e3, slope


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
