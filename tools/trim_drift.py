"""LO feedthrough of a part trimmed once at 27 C"""

import argparse
import concurrent.futures
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fenmix import kit, netlist, spectrum, trim, trimmed  # noqa: E402

CELLS = ["bias", "if_balun", "lo_balun", "trim_dac", "gilbert_core", "output_balun", "rf_match"]
TRIM_TEMP = 27
HOLD_TEMPS = (-20, 85)
LIMIT_DBC = -35.0


class DriftError(RuntimeError):
    """A sample can't give its figures."""


def netlist_file(folder):
    """Every leaf cell's schematic in one file, as the sign-off command hands them to a bench."""
    path = folder / "cells.spice"
    path.write_text("\n".join((kit.ROOT / "ip" / f"{cell}.spice").read_text() for cell in CELLS))
    return path


def mean_step(points):
    found = trim.estimates(points)
    return (found[trim.FULL_SCALE] - found[-trim.FULL_SCALE]) / (2 * trim.FULL_SCALE)


def held(folder, corner, seed, temp, netlist_path, sides, code, environment):
    """Search at one temperature, then the trimmed transient with the code held; the figures of that temperature."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(kit.header(dict(corner, temp=temp), seed))
    best, best_imbalance, _, points, slope = trim.search(netlist_path, header, folder, corner["vdd"], environment)
    code = code or best
    deck = folder / "held.spice"
    deck.write_text(trimmed.transient_deck(header.resolve(), netlist_path.resolve(), sides, code, corner["vdd"], untrimmed=False))
    output = kit.run(deck, environment)
    again = trim.parse_points(output, [code])
    residual = trim.imbalance(again, code)
    step = mean_step(points)
    reach, _ = trim.dac_figures(points, slope)
    lo_ft = trimmed.feedthrough(folder / "trimmed.txt")["lo_ft_dbc"]
    print(f"trim_drift: seed {seed} at {temp:+d} C: code {trim.signed(code):+d} leaves {residual / step:+.2f} LSB and "
          f"{lo_ft:.2f} dBc, best code {trim.signed(best):+d}", flush=True)
    return {"code": code, "best": best, "residual_lsb": residual / step, "best_lsb": best_imbalance / step,
            "lo_ft_dbc": lo_ft, "reach_mv": reach}


def sample(folder, corner, seed, netlist_path, sides, environment):
    """Trim one draw at 27 C and read it at the temperature ends with the code held."""
    root = folder / f"seed_{seed}"
    found = {TRIM_TEMP: held(root / "trim", corner, seed, TRIM_TEMP, netlist_path, sides, None, environment)}
    code = found[TRIM_TEMP]["code"]
    for temp in HOLD_TEMPS:
        found[temp] = held(root / f"temp_{temp}", corner, seed, temp, netlist_path, sides, code, environment)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim samples once at 27 C and read the held code at -20 C and 85 C.")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--corner", default="tt", help="process, supply and models; the temperature is set here")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default="build/trim_drift")
    parser.add_argument("--record", help="reStructuredText file to write the result into")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    environment = kit.spiceinit(folder / "spice")
    netlist_path = netlist_file(folder)
    corner = kit.corners()[arguments.corner]
    started, revision = time.time(), kit.revision()
    try:
        sides = trim.probes(netlist_path.read_text())
        print(f"trim_drift: {arguments.samples} samples at {arguments.corner}, trimmed at {TRIM_TEMP} C", flush=True)
        with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
            futures = {seed: pool.submit(sample, folder, corner, seed, netlist_path, sides, environment)
                       for seed in range(1, arguments.samples + 1)}
            results = {seed: future.result() for seed, future in futures.items()}
    except (trim.TrimError, kit.SimulationError, netlist.NetlistError, spectrum.RecordError, DriftError) as error:
        print(f"error: trim_drift: {error}", file=sys.stderr)
        return 1
    minutes = (time.time() - started) / 60
    table = summary(results)
    for temp, row in table.items():
        print(f"trim_drift: {temp:+d} C: worst {row['worst_dbc']:.2f} dBc (seed {row['worst']}), "
              f"{row['passing']} of {row['samples']} under {LIMIT_DBC:.0f} dBc, largest residual {row['residual_lsb']:.2f} LSB")
    if arguments.record:
        write_record(Path(arguments.record), results, table, arguments, minutes, revision)
    return 0


def summary(results):
    """Worst feedthrough, its seed, the count under the limit and the largest residual at each temperature."""
    table = {}
    for temp in (TRIM_TEMP, *HOLD_TEMPS):
        values = {seed: found[temp]["lo_ft_dbc"] for seed, found in results.items()}
        worst = max(values, key=values.get)
        table[temp] = {"samples": len(values), "worst": worst, "worst_dbc": values[worst],
                       "passing": sum(value < LIMIT_DBC for value in values.values()),
                       "residual_lsb": max(abs(found[temp]["residual_lsb"]) for found in results.values())}
    return table


def write_record(path, results, table, arguments, minutes, revision):
    command = (f"python3 tools/trim_drift.py --samples {arguments.samples} --corner {arguments.corner} "
               f"--jobs {arguments.jobs} --record {arguments.record}")
    lines = ["Trim drift over temperature", "===========================", "",
             "This file is generated by tools/trim_drift.py (``make trim-drift``). Each sample is trimmed with the production",
             f"search at {arguments.corner} and {TRIM_TEMP} C. The same draw is then read at -20 C and 85 C with that code held,",
             "from the trimmed transient of the whole mixer on the schematic. The residual is the Gilbert IF-pair imbalance",
             "left at the held code, in steps of the DAC at that temperature, and the best code is what a new search there",
             f"would pick. Samples are the seeds 1 to {arguments.samples}.", "",
             f"Command: ``{command}``, on {revision}, {minutes:.1f} minutes on {arguments.jobs} workers.", "",
             ".. list-table:: Held code over temperature", "   :header-rows: 1", "",
             "   * - Temperature (C)", "     - Worst after trim (dBc)", "     - Under -35 dBc", "     - Largest residual (LSB)"]
    for temp, row in table.items():
        lines += [f"   * - {temp:+d}", f"     - {row['worst_dbc']:.2f} (seed {row['worst']})",
                  f"     - {row['passing']} of {row['samples']}", f"     - {row['residual_lsb']:.2f}"]
    lines += ["", ".. list-table:: Every sample", "   :header-rows: 1", "",
              "   * - Seed", f"     - Code at {TRIM_TEMP} C", f"     - {TRIM_TEMP} C (dBc)"]
    for temp in HOLD_TEMPS:
        lines += [f"     - {temp:+d} C (dBc)", f"     - Residual at {temp:+d} C (LSB)", f"     - Best code at {temp:+d} C"]
    for seed, found in results.items():
        lines += [f"   * - {seed}", f"     - {trim.signed(found[TRIM_TEMP]['code']):+d}", f"     - {found[TRIM_TEMP]['lo_ft_dbc']:.2f}"]
        for temp in HOLD_TEMPS:
            lines += [f"     - {found[temp]['lo_ft_dbc']:.2f}", f"     - {found[temp]['residual_lsb']:+.2f}",
                      f"     - {trim.signed(found[temp]['best']):+d}"]
    path.write_text("\n".join(lines) + "\n")
    print(f"trim_drift: wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
