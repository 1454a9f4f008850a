"""Datasheet figure table from a sign-off run"""

import argparse
import csv
import fnmatch
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import records  # noqa: E402

COLUMNS = ["row", "where", "value", "unit", "netlist"]
INSTANCE = re.compile(r"^x\S*\s", re.I)
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.I | re.M)
TERM = re.compile(r"\s*([-+]?)\s*spec\.(\w+)\s*")


class TableError(RuntimeError):
    """The table can't be made from these inputs."""


def load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise TableError(f"can't read {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def configuration(path):
    """Rows, goals, benches, cells and layout keys of a configuration and the files that it includes."""
    path = Path(path)
    tables = [load_toml(path)]
    included = tables[0].get("include", [])
    for name in [included] if isinstance(included, str) else included:
        tables.insert(0, load_toml(ROOT / name))
    merged = {"name": tables[-1].get("name", path.stem), "spec": [], "goal": [], "bench": {}, "layout": set(),
              "cells": set()}
    for table in tables:
        merged["spec"] += table.get("spec", [])
        merged["goal"] += table.get("goal", [])
        merged["bench"].update({bench["name"]: bench for bench in table.get("bench", [])})
        merged["layout"] |= {cell["name"] for cell in table.get("cell", []) if cell.get("layout")}
        merged["cells"] |= set(table.get("library", {}).get("cells", []))
    if not merged["spec"]:
        raise TableError(f"{path} and its includes hold no [[spec]] rows")
    return merged


def pending_keys(path):
    """The keys of a pending list, one row a line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"can't read {path}: {error}") from None
    return [line.split()[0] for line in lines if line.strip() and not line.startswith("#")]


def is_pending(row, name, keys):
    """A row stands in the pending list under its sign-off key or, for a stretch row, the project's own key."""
    wanted = [f"{name}:spec:{row['name']}"] + ([f"stretch-{row['name']}"] if row.get("stretch") else [])
    return any(fnmatch.fnmatchcase(target, key) for key in keys for target in wanted)


def read_values(path):
    """Values by row from a values.csv, each with its place and netlist; a garbled line fails."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing, so there is no sign-off run to read")
    found = {}
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != COLUMNS:
            raise TableError(f"{path}: the header is {header}, expected {COLUMNS}")
        for number, cells in enumerate(reader, 2):
            if len(cells) != len(COLUMNS):
                raise TableError(f"{path}:{number}: {len(cells)} cells, expected {len(COLUMNS)}")
            line = dict(zip(COLUMNS, cells))
            try:
                value = float(line["value"])
            except ValueError:
                raise TableError(f"{path}:{number}: the value {line['value']!r} is not a number") from None
            if not math.isfinite(value) or not line["row"] or not line["where"] or not line["netlist"]:
                raise TableError(f"{path}:{number}: an empty cell or a value that is not finite")
            found.setdefault(line["row"], []).append({"where": line["where"], "value": value, "unit": line["unit"]})
    return found


def run_netlists(run_folder):
    """Cells simulated from their extraction and from their schematic in a run folder."""
    folder = Path(run_folder) / "netlists"
    names = [path.name for path in folder.glob("*.spice")]
    if not names:
        raise TableError(f"{folder} holds no netlists, so the run does not say what it simulated")
    schematic = {name.removesuffix(".schematic.spice") for name in names if name.endswith(".schematic.spice")}
    return {name.removesuffix(".spice") for name in names if not name.endswith(".schematic.spice")}, schematic


def deck_cells(path, cells, seen=None):
    """Library cells that a deck instantiates, following its includes."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        return set()
    seen.add(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"can't read {path}: {error}") from None
    found = set()
    for line in text.splitlines():
        if INSTANCE.match(line):
            words = [word for word in line.split() if "=" not in word]
            if words[-1] in cells:
                found.add(words[-1])
    for name in INCLUDE.findall(text):
        found |= deck_cells(path.parent / name, cells, seen)
    return found


def bench_cells(config, bench_name):
    """Library cells that a bench simulates."""
    bench = config["bench"].get(bench_name)
    if bench is None:
        raise TableError(f"the configuration has no bench {bench_name}")
    if "command" in bench:
        listed = bench.get("cell", [])
        return set([listed] if isinstance(listed, str) else listed)
    return deck_cells(ROOT / bench["deck"], config["cells"])


def is_model(row):
    bench = row["figure"].split(".")[0]
    return bench == "model" or bench.startswith("model_")


def netlist_of(config, row, extracted):
    """Model, extracted core or schematic, for the run of a row."""
    if is_model(row):
        return "model"
    used = bench_cells(config, row["figure"].split(".")[0])
    netlist = "extracted core" if used & extracted & config["layout"] else "schematic"

    # a transistor bench's figure that compares the model with its own run
    return f"model and {netlist}" if row["figure"].split(".")[1].startswith("model_") else netlist


def margin(row, value):
    """Distance inside the nearer limit, so the lowest is the worst; a row with no limit ranks its highest value worst."""
    edges = []
    if "min" in row:
        edges.append(value - row["min"])
    if "max" in row:
        edges.append(row["max"] - value)
    return min(edges) if edges else -value


def worst(row, entries):
    """The entry nearest the row's limit, the first of equal ones."""
    return min(entries, key=lambda entry: margin(row, entry["value"]))


def number(value):
    return f"{value:.1f}" if abs(value) >= 100 else f"{value:.4g}"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g} {unit}"
    elif "min" in row:
        text = f"at least {row['min']:g} {unit}"
    elif "max" in row:
        text = f"at most {row['max']:g} {unit}"
    else:
        text = "reported"
    return text.strip() + (" (stretch)" if row.get("stretch") else "")


def entries_of(config, values, keys, extracted):
    """One entry a spec row, in the configuration's order."""
    known = {row["name"] for row in config["spec"]}
    if stray := sorted(set(values) - known):
        raise TableError(f"values.csv holds row {stray[0]}, which the configuration does not have")
    table = []
    for row in config["spec"]:
        found = values.get(row["name"], [])
        if not found:
            if not is_pending(row, config["name"], keys):
                raise TableError(f"spec row {row['name']} has no value in the run and is not in the pending list")
            table.append({"row": row, "worst": None, "netlist": "model, pending" if is_model(row) else "pending"})
            continue
        if units := {entry["unit"] for entry in found} - {row.get("unit", "")}:
            raise TableError(f"row {row['name']} is printed in {units.pop()!r}, not in its unit {row.get('unit', '')!r}")
        chosen = worst(row, found)
        table.append({"row": row, "worst": chosen["value"], "where": chosen["where"],
                      "least": min(entry["value"] for entry in found), "greatest": max(entry["value"] for entry in found),
                      "count": len(found), "netlist": netlist_of(config, row, extracted)})
    return table


def goal_entries(config, table):
    """Each goal from the worst values of the rows in its expression."""
    by_name = {entry["row"]["name"]: entry for entry in table}
    goals = []
    for goal in config["goal"]:
        expression = goal.get("value", "")
        terms = TERM.findall(expression)
        if not terms or "".join(f"{sign}spec.{name}" for sign, name in terms) != re.sub(r"\s+", "", expression):
            raise TableError(f"goal {goal.get('figure')}: can't read {expression!r}")
        if missing := [name for _, name in terms if name not in by_name]:
            raise TableError(f"goal {goal.get('figure')} names row {missing[0]}, which the configuration does not have")
        rows = [by_name[name] for _, name in terms]
        if any(entry["worst"] is None for entry in rows):
            goals.append({"goal": goal, "value": None, "netlist": "pending"})
            continue
        value = sum(-entry["worst"] if sign == "-" else entry["worst"] for (sign, _), entry in zip(terms, rows))
        netlists = sorted({entry["netlist"] for entry in rows})
        goals.append({"goal": goal, "value": value, "unit": rows[0]["row"].get("unit", ""), "netlist": ", ".join(netlists),
                      "rows": [name for _, name in terms]})
    return goals


def cell(text):
    return f"     - {text}" if text else "     -"


def render(table, goals, heading):
    """The list-table of every row and goal."""
    lines = [*heading, "", ".. list-table::", "   :header-rows: 1", "   :widths: 14 34 14 12 12 14", "",
             "   * - Row", cell("Figure"), cell("Limit"), cell("Worst"), cell("Where"), cell("Netlist")]
    for entry in table:
        row = entry["row"]
        unit = row.get("unit", "")
        if entry["worst"] is None:
            shown, where, netlist = "not measured", "", entry["netlist"]
        else:
            shown = f"{number(entry['worst'])} {unit}".strip()
            if entry["count"] > 1:
                shown += f" ({number(entry['least'])} to {number(entry['greatest'])})"
            where, netlist = entry["where"], entry["netlist"]
        lines += [f"   * - ``{row['name']}``", cell(row.get("about", row["figure"])), cell(limit_text(row)), cell(shown),
                  cell(where), cell(netlist)]
    for entry in goals:
        goal = entry["goal"]
        bounds = [f"at least {goal['min']:g}" if "min" in goal else "", f"at most {goal['max']:g}" if "max" in goal else ""]
        unit = entry.get("unit", "")
        limit = ", ".join(part for part in bounds if part) + f" {unit} (goal)"
        shown = "not computed" if entry["value"] is None else f"{number(entry['value'])} {unit}".strip()
        about = f"goal, {goal.get('value', '')}"
        lines += [f"   * - ``{goal['figure']}``", cell(about), cell(limit.strip()), cell(shown), cell(""), cell(entry["netlist"])]
    return lines


def build(run_folder, config_path, pending_path):
    """Every row's entry and every goal of one run folder."""
    values = read_values(Path(run_folder) / "spec" / "values.csv")
    config = configuration(config_path)
    keys = pending_keys(pending_path)
    extracted, _ = run_netlists(run_folder)
    table = entries_of(config, values, keys, extracted)
    return table, goal_entries(config, table)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's figure table from a sign-off run.")
    parser.add_argument("--run", default="build/signoff/fenmix", help="the run folder, which holds spec/values.csv")
    parser.add_argument("--config", default="signoff/fenmix.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--output", default="doc/datasheet_figures.inc")
    arguments = parser.parse_args(argv)
    run_folder = Path(arguments.run) if Path(arguments.run).is_absolute() else ROOT / arguments.run
    try:
        print(f"datasheet_table: reading {run_folder / 'spec' / 'values.csv'}", flush=True)
        table, goals = build(run_folder, ROOT / arguments.config, ROOT / arguments.pending)
        revision = records.folder_revision(run_folder)
    except (TableError, records.RecordError) as error:
        print(f"error: datasheet_table: {error}", file=sys.stderr)
        return 1

    command = records.invocation("datasheet_table.py", argv)
    folder = records.portable(str(run_folder))
    report = run_folder / "report.json"
    verdict = ""
    if report.is_file():
        try:
            verdict = f", verdict SIGNOFF {json.loads(report.read_text())['verdict']}"
        except (ValueError, KeyError):
            verdict = ""
    heading = [".. This file is generated by tools/datasheet_table.py. Do not edit it.",
               f".. Command: {command}",
               f".. Run folder: {folder} of the clone at {revision}",
               "",
               f"The figures below are read from the sign-off run ``signoff run signoff/fenmix.toml`` of {revision}{verdict}, "
               f"in its run folder {folder}, by ``{command}``."]
    output = ROOT / arguments.output if not Path(arguments.output).is_absolute() else Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(render(table, goals, heading)) + "\n")
    measured = sum(entry["worst"] is not None for entry in table)
    print(f"datasheet_table: {measured} of {len(table)} rows measured, {len(table) - measured} pending, {len(goals)} goals; "
          f"wrote {output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
