"""Trimmed LO feedthrough yield at one corner"""

import argparse
import csv
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fenmix import kit  # noqa: E402

LIMIT_DBC = -35.0
ROW = "lo_feedthrough"
UNTRIMMED_ROW = "lo_feedthrough_untrimmed"
LAST_RUN = kit.ROOT / "build" / "signoff" / "fenmix" / "spec" / "values.csv"
WHERE = re.compile(r"^(\w+) sample (\d+)$")


class YieldError(RuntimeError):
    """The yield run can't give a figure."""


def read_values(path, row):
    """Values of one row by (corner, sample) from a values.csv that the sign-off command wrote."""
    found = {}
    try:
        with open(path, newline="") as stream:
            for line in csv.DictReader(stream):
                if line.get("row") != row:
                    continue
                where = WHERE.match(line.get("where", ""))
                if not where:
                    raise YieldError(f"{path}: row {row} has a place that names no sample: {line.get('where')!r}")
                try:
                    found[(where[1], int(where[2]))] = float(line["value"])
                except (TypeError, ValueError):
                    raise YieldError(f"{path}: row {row} has an unreadable value: {line.get('value')!r}") from None
    except OSError as error:
        raise YieldError(f"can't read {path}: {error}") from None
    return found


def worst_corner(path):
    """The corner of the highest trimmed feedthrough in a recorded run."""
    values = read_values(path, ROW)
    if not values:
        raise YieldError(f"{path} holds no {ROW} values")
    return max(values, key=values.get)[0]


def summary(values, samples, limit=LIMIT_DBC):
    """Count, fraction under the limit and the worst sample, with every sample required."""
    if missing := [sample for sample in range(1, samples + 1) if sample not in values]:
        raise YieldError(f"{len(missing)} of {samples} samples have no figure, for example sample {missing[0]}")
    passing = sum(value < limit for value in values.values())
    worst = max(values, key=values.get)
    return {"samples": samples, "passing": passing, "fraction": passing / samples, "worst": worst, "worst_dbc": values[worst]}


def simulate(corner, samples, jobs, folder):
    """The trimmed bench through the sign-off command; returns its values.csv."""
    command = ["signoff", "sim", "signoff/fenmix.toml", "trimmed", "--corner", corner, "--samples", str(samples),
               "-j", str(jobs), "--out", str(folder)]
    print("trim_yield: " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=kit.ROOT)

    # Accept exit 1, which a missed row gives; a failed sample is caught by its missing value.
    if done.returncode not in (0, 1):
        raise YieldError(f"signoff sim exited with {done.returncode}")
    return Path(folder) / "spec" / "values.csv"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim many samples at one corner and count those under -35 dBc.")
    parser.add_argument("--corner", help=f"default: the worst corner of {ROW} in {LAST_RUN.relative_to(kit.ROOT)}")
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--folder", default="build/trim_yield")
    parser.add_argument("--record", help="reStructuredText file to write the result into")
    arguments = parser.parse_args(argv)
    try:
        corner = arguments.corner or worst_corner(LAST_RUN)
        if corner not in kit.corners():
            raise YieldError(f"no corner {corner} in the limits")
        print(f"trim_yield: {arguments.samples} samples at {corner}", flush=True)
        started, revision = time.time(), kit.revision()
        values_path = simulate(corner, arguments.samples, arguments.jobs, Path(arguments.folder).resolve())
        trimmed = {sample: value for (name, sample), value in read_values(values_path, ROW).items() if name == corner}
        untrimmed = {sample: value for (name, sample), value in read_values(values_path, UNTRIMMED_ROW).items() if name == corner}
        result = summary(trimmed, arguments.samples)
        before = summary(untrimmed, arguments.samples, limit=float("inf"))
    except YieldError as error:
        print(f"error: trim_yield: {error}", file=sys.stderr)
        return 1
    minutes = (time.time() - started) / 60
    print(f"trim_yield: {result['passing']} of {result['samples']} under {LIMIT_DBC:.0f} dBc ({result['fraction'] * 100:.1f}%), "
          f"worst {result['worst_dbc']:.2f} dBc (sample {result['worst']}), untrimmed worst {before['worst_dbc']:.2f} dBc")
    if arguments.record:
        write_record(Path(arguments.record), corner, result, before, trimmed, arguments, minutes, revision)
    return 0


def write_record(path, corner, result, before, trimmed, arguments, minutes, revision):
    command = (f"python3 tools/trim_yield.py --corner {corner} --samples {arguments.samples} "
               f"--jobs {arguments.jobs} --record {arguments.record}")
    ordered = sorted(trimmed.items(), key=lambda item: item[1], reverse=True)[:5]
    lines = ["Trimmed LO feedthrough yield", "============================", "",
             "This file is generated by tools/trim_yield.py (``make trim-yield``). It trims every sample at one corner",
             "with the production search and reads the trimmed transient of the whole mixer, through the trimmed bench of",
             "the sign-off configuration (``signoff sim signoff/fenmix.toml trimmed``), with gilbert_core and output_balun",
             "simulated from their capacitance extraction and the other blocks from their schematics. Samples are the",
             f"seeds 1 to {result['samples']}.", "",
             f"Command: ``{command}``, on {revision}, {minutes:.1f} minutes.", "",
             ".. list-table:: LO feedthrough after trim against -35 dBc", "   :header-rows: 1", "",
             "   * - Corner", "     - Samples", "     - Under -35 dBc", "     - Fraction", "     - Worst after trim (dBc)",
             "     - Worst before trim (dBc)",
             f"   * - {corner}", f"     - {result['samples']}", f"     - {result['passing']}", f"     - {result['fraction'] * 100:.1f}%",
             f"     - {result['worst_dbc']:.2f} (sample {result['worst']})",
             f"     - {before['worst_dbc']:.2f} (sample {before['worst']})", "",
             ".. list-table:: Highest five samples after trim", "   :header-rows: 1", "",
             "   * - Sample", "     - After trim (dBc)"]
    for sample, value in ordered:
        lines += [f"   * - {sample}", f"     - {value:.2f}"]
    path.write_text("\n".join(lines) + "\n")
    print(f"trim_yield: wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
