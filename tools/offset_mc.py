"""Offset Monte Carlo at the IF input"""

import argparse
import concurrent.futures
import statistics
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fenmix import kit, offset, trim  # noqa: E402

CELLS = ["bias", "if_balun", "lo_balun", "trim_dac", "gilbert_core", "output_balun", "rf_match"]
TRIM_RANGE_MV = 6.3


def netlist_file(folder):
    """Every leaf cell's schematic in one file, as the sign-off command hands them to a bench."""
    path = folder / "cells.spice"
    path.write_text("\n".join((kit.ROOT / "ip" / f"{cell}.spice").read_text() for cell in CELLS))
    return path


def offset_mv(folder, corner, seed, netlist_path, environment):
    """IF-referred offset of one mismatch sample, in mV."""
    header = folder / f"header_{corner['name']}_{seed}.spice"
    header.write_text(kit.header(corner, seed))
    return offset.offset_mv(folder / f"offset_{corner['name']}_{seed}.spice", header, netlist_path, environment)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Operating-point offset Monte Carlo, referred to the IF input.")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--corners", nargs="+", default=["slow_cold", "fast_hot"])
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--folder", default="build/offset_mc")
    parser.add_argument("--record", help="reStructuredText file to write the result into")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    environment = kit.spiceinit(folder / "spice")
    netlist_path = netlist_file(folder)
    corners = kit.corners()
    started = time.time()
    results = {}
    for name in arguments.corners:
        corner = corners[name]
        print(f"offset_mc: {arguments.samples} samples at {name}", flush=True)
        with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
            futures = {seed: pool.submit(offset_mv, folder, corner, seed, netlist_path, environment)
                       for seed in range(1, arguments.samples + 1)}
            results[name] = {seed: future.result() for seed, future in futures.items()}
        values = list(results[name].values())
        print(f"offset_mc: {name}: mean {statistics.mean(values):+.3f} mV, sigma {statistics.stdev(values):.3f} mV, "
              f"largest {max(map(abs, values)):.3f} mV", flush=True)

    table = []
    for name, found in results.items():
        values = list(found.values())
        sigma = statistics.stdev(values)
        outside = sum(abs(value) > TRIM_RANGE_MV for value in values)
        worst = max(found, key=lambda seed: abs(found[seed]))
        table.append((name, len(values), statistics.mean(values), sigma, 3 * sigma, found[worst], worst, outside))
    minutes = (time.time() - started) / 60
    for row in table:
        print("offset_mc: {} n={} mean={:+.3f} sigma={:.3f} 3sigma={:.3f} worst={:+.3f} (seed {}) outside={}".format(*row))
    if arguments.record:
        write_record(Path(arguments.record), table, arguments, minutes)
    return 0


def write_record(path, table, arguments, minutes):
    command = f"make offset-mc (python3 tools/offset_mc.py --samples {arguments.samples} --corners {' '.join(arguments.corners)})"
    lines = ["Offset Monte Carlo", "==================", "",
             "This file is written by tools/offset_mc.py. The run below drew the kit's mismatch models at operating points,",
             "with the trim code at 0 and the LO at rest, and referred the Gilbert IF-pair imbalance to the IF input through its",
             f"response to {trim.PROBE_A * 1e6:.0f} uA of DC into if_in, about 0.5 mV across the termination. The sign is that of the",
             f"voltage across the termination that nulls the imbalance. Seeds are 1 to {arguments.samples} at each corner.", "",
             f"Command: ``{command}``, {minutes:.1f} minutes on {arguments.jobs} workers.", "",
             ".. list-table:: IF-referred offset against the +-6.3 mV trim range", "   :header-rows: 1", "",
             "   * - Corner", "     - Samples", "     - Mean (mV)", "     - Sigma (mV)", "     - 3 sigma (mV)",
             "     - Largest (mV)", "     - Outside the range"]
    for name, count, mean, sigma, three, worst, seed, outside in table:
        lines += [f"   * - {name}", f"     - {count}", f"     - {mean:+.3f}", f"     - {sigma:.3f}", f"     - {three:.3f}",
                  f"     - {worst:+.3f} (seed {seed})", f"     - {outside}"]
    path.write_text("\n".join(lines) + "\n")
    print(f"offset_mc: wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
