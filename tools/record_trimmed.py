"""LO feedthrough of the trimmed samples"""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools")]

import records  # noqa: E402
from fenmix import kit  # noqa: E402

TAG = "record_trimmed"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
REQUIRED = ["lo_ft_untrimmed_dbc", "lo_ft_dbc", "trim_code"]
LOGS = ["command.log", "run.log"]


def sample_figures(folder):
    """Every "name = value" line that one sample's run printed, in order."""
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise records.RecordError(f"{folder} holds no run log ({' or '.join(LOGS)})")
    found = {}
    for name, text in FIGURE.findall(logs[0].read_text()):
        try:
            finite = math.isfinite(float(text))
        except ValueError:
            finite = False
        if not finite:
            raise records.RecordError(f"{logs[0]}: {name} = {text!r} is not a number")
        if name in found:
            raise records.RecordError(f"{logs[0]}: {name} is printed twice")
        found[name] = text
    if missing := [name for name in REQUIRED if name not in found]:
        raise records.RecordError(f"{logs[0]} prints no {', '.join(missing)}, so the sample did not finish")
    return found


def collect(run_folder, corners, samples):
    """Figures of every sample at every corner; each sample must print the same names."""
    table, names = [], []
    for corner in corners:
        for sample in range(1, samples + 1):
            folder = Path(run_folder) / "spec" / "trimmed" / f"{corner}_sample_{sample}"
            if not folder.is_dir():
                raise records.RecordError(f"{folder} is missing, so {corner} sample {sample} did not run")
            found = sample_figures(folder)
            names += [name for name in found if name not in names]
            table.append({"corner": corner, "sample": str(sample), **found})
    for row in table:
        if missing := [name for name in names if name not in row]:
            raise records.RecordError(f"{row['corner']} sample {row['sample']} prints no {', '.join(missing)}")
    return names, table


def check_rows(run_folder, table):
    """Check the logs against the lo_feedthrough row that the run judged."""
    judged = records.values(run_folder, "lo_feedthrough")
    for row in table:
        where = f"{row['corner']} sample {row['sample']}"
        if where not in judged:
            raise records.RecordError(f"the lo_feedthrough row has no value at {where}")
        if abs(judged[where] - float(row["lo_ft_dbc"])) > 1e-3:
            raise records.RecordError(f"{where}: lo_ft_dbc {row['lo_ft_dbc']} in the log against {judged[where]} in values.csv")
    print(f"{TAG}: {len(table)} samples agree with the lo_feedthrough row", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record the trimmed bench's figures for every sample at every corner.")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--corner", default=",".join(records.CORNERS), help="comma-separated corners")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/records/trimmed")
    parser.add_argument("--from", dest="source", help="collect from this run folder, which holds the trimmed bench's runs, "
                                                      "instead of simulating")
    parser.add_argument("--table", default=str(records.DATA / "trimmed_samples.csv"))
    arguments = parser.parse_args(argv)
    corners = arguments.corner.split(",")
    commands = [records.invocation("record_trimmed.py", argv)]
    try:
        if arguments.source:
            run_folder = Path(arguments.source).resolve()
            revision = records.folder_revision(run_folder)
            made_by = "signoff run signoff/fenmix.toml" if (run_folder / "report.json").is_file() else "signoff sim"
            commands.append(f"{made_by}, run folder {records.portable(str(run_folder))} of that clone")
            print(f"{TAG}: collecting from {run_folder}", flush=True)
        else:
            run_folder, revision = ROOT / arguments.out, kit.revision()
            commands.append(records.simulate(TAG, "trimmed", corners, arguments.out, arguments.jobs, arguments.samples))
        netlist = records.netlist_label(run_folder)
        names, table = collect(run_folder, corners, arguments.samples)
        check_rows(run_folder, table)
    except records.RecordError as error:
        print(f"error: {TAG}: {error}", file=sys.stderr)
        return 1

    worst = max(table, key=lambda row: float(row["lo_ft_dbc"]))
    print(f"{TAG}: {len(table)} samples, {len(names)} figures each, worst trimmed {worst['lo_ft_dbc']} dBc "
          f"({worst['corner']} sample {worst['sample']})")
    notes = ["every name = value line that each sample's run printed, as printed"]
    records.write_table(arguments.table, "tools/record_trimmed.py (make record-trimmed)", commands, revision, netlist,
                        ["corner", "sample", *names], table, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
