"""Figure records for the datasheet plots"""

import csv
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fenmix import kit  # noqa: E402

DATA = ROOT / "doc" / "data"
CORNERS = ["tt", "slow_cold", "fast_hot"]
MAKERS = {"conversion.csv": "tools/record_conversion.py (make record-conversion)",
          "trimmed_samples.csv": "tools/record_trimmed.py (make record-trimmed)",
          "s22.csv": "tools/record_s22.py (make record-s22)",
          "two_tone.csv": "tools/record_two_tone.py (make record-two-tone)",
          "model_gain_power.csv": "tools/model_sweeps.py (make model-gain-power)"}
HEADER = re.compile(r"^# (\w[\w ]*): (.*)$")


class RecordError(RuntimeError):
    """A record can't be made or read."""


def invocation(script, argv):
    """The command line that ran a record tool, with a run folder outside the project named by its place in its clone."""
    words = list(sys.argv[1:] if argv is None else argv)
    return " ".join(["python3", f"tools/{script}", *(portable(word) for word in words)])


def portable(word):
    """A path argument as it reads in any clone: relative to its git tree's root, or to this project's."""
    path = Path(word)
    if not path.is_absolute():
        return word
    for root in (ROOT, *path.parents):
        if path.is_relative_to(root) and (root / ".git").exists():
            return str(path.relative_to(root))
    return path.name


def folder_revision(folder):
    """The commit of the git tree that holds a run folder, marked when the tree differs from it."""
    folder = Path(folder).resolve()
    if folder.is_relative_to(ROOT):
        return kit.revision()
    try:
        commit = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True)
        changed = subprocess.run(["git", "-C", str(folder), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        raise RecordError(f"{folder} is in no git tree, so its commit is unknown") from None
    return f"commit {commit.stdout.strip()}" + (" with uncommitted changes" if changed.stdout.strip() else "")


def simulate(tag, bench, corners, folder, jobs, samples=None):
    """One signoff sim of a bench of the whole-mixer configuration; returns its command."""
    command = ["signoff", "sim", "signoff/fenmix.toml", bench, "--corner", ",".join(corners)]
    command += ["--samples", str(samples)] if samples else []
    command += ["-j", str(jobs), "--out", str(folder)]
    print(f"{tag}: " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT)

    # Accept exit 1, which a missed row gives. A failed run shows as missing figures.
    if done.returncode not in (0, 1):
        raise RecordError(f"signoff sim exited with {done.returncode}")
    return " ".join(command)


def netlist_label(run_folder):
    """Extracted core or schematic, from the netlists that a signoff run folder holds."""
    folder = Path(run_folder) / "netlists"
    extracted = sorted(path.stem for path in folder.glob("*.spice") if not path.stem.endswith(".schematic"))
    schematic = sorted(path.name.split(".")[0] for path in folder.glob("*.schematic.spice"))
    if not extracted and not schematic:
        raise RecordError(f"{folder} holds no netlists, so the run does not say what it simulated")
    if not extracted:
        return "schematic"
    return f"extracted core ({' and '.join(extracted)} from capacitance extraction, {', '.join(schematic)} schematic)"


def values(run_folder, row):
    """Values of one row by place from the values.csv of a signoff run folder."""
    path = Path(run_folder) / "spec" / "values.csv"
    found = {}
    try:
        with open(path, newline="") as stream:
            for line in csv.DictReader(stream):
                if line.get("row") == row:
                    found[line["where"]] = float(line["value"])
    except OSError as error:
        raise RecordError(f"can't read {path}: {error}") from None
    except (TypeError, ValueError, KeyError):
        raise RecordError(f"{path}: row {row} has an unreadable line") from None
    if not found:
        raise RecordError(f"{path} holds no value of row {row}")
    return found


def agree(tag, name, recorded, printed, tolerance):
    """Stop when a recorded figure differs from the one that the bench printed."""
    print(f"{tag}: {name} {recorded:.4f} from the record, {printed:.4f} printed by the bench", flush=True)
    if not abs(recorded - printed) <= tolerance:
        raise RecordError(f"{name} reads {recorded:.4f} from the record against {printed:.4f} printed by the bench")


def sign_off_deck(run_deck, target, replacements):
    """The sign-off deck of a run with parameters replaced, the cells included from the run folder."""
    run_deck = Path(run_deck)
    text = run_deck.read_text()
    for old, new in replacements.items():
        pattern = re.compile(rf"^(\.param .*\b){re.escape(old)}(?=\s)", re.M)
        if len(pattern.findall(text)) != 1:
            raise RecordError(f"{run_deck}: {old} is not on exactly one .param line")
        text = pattern.sub(lambda match: match[1] + new, text)
    include = re.compile(r"^\.include cells\.spice$", re.M)
    if len(include.findall(text)) != 1:
        raise RecordError(f"{run_deck}: the cells are not included once from cells.spice")
    text = include.sub(f".include {run_deck.parent.resolve() / 'cells.spice'}", text)

    # Empty the deck's folder first, so a record left by an earlier run is never read
    target = Path(target)
    shutil.rmtree(target.parent, ignore_errors=True)
    target.parent.mkdir(parents=True)
    target.write_text(text)
    return target


def run_decks(tag, decks, jobs, spice_folder):
    """Run decks by hand, at most jobs at once, each in its own folder; a failed one stops the record."""
    environment = kit.spiceinit(spice_folder)

    def one(deck):
        print(f"{tag}: ngspice {Path(deck).relative_to(ROOT) if Path(deck).is_relative_to(ROOT) else deck}", flush=True)
        return kit.run(deck, environment)

    try:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            return list(pool.map(one, decks))
    except kit.SimulationError as error:
        raise RecordError(str(error)) from None


def write_table(path, tool, commands, revision, netlist, columns, rows, notes=()):
    """A CSV figure table under header comment lines that name its tool, commands, commit and netlist."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# Generated by: {tool}. Do not edit.", *(f"# Command: {command}" for command in commands),
             f"# Revision: {revision}", f"# Netlist: {netlist}", *(f"# Note: {note}" for note in notes)]
    with open(path, "w", newline="") as stream:
        stream.write("\n".join(lines) + "\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([row[column] for column in columns])
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} ({len(rows)} rows)", flush=True)


def read_table(path):
    """Header fields and rows of a figure table; numbers become floats, and a missing or garbled file fails."""
    path = Path(path)
    maker = MAKERS.get(path.name, "its record tool")
    if not path.is_file():
        raise RecordError(f"{path} is missing; {maker} makes it")
    header, body = {}, []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#"):
            match = HEADER.match(line)
            if not match:
                raise RecordError(f"{path}:{line_number}: unreadable header line {line[:60]!r}")
            header.setdefault(match[1], []).append(match[2])
        elif line.strip():
            body.append(line)
    for field in ("Generated by", "Command", "Revision", "Netlist"):
        if field not in header:
            raise RecordError(f"{path}: the header has no {field} line")
    reader = csv.reader(body)
    try:
        columns = next(reader)
    except StopIteration:
        raise RecordError(f"{path} holds no table") from None
    rows = []
    for cells in reader:
        if len(cells) != len(columns):
            raise RecordError(f"{path}: a row has {len(cells)} cells against {len(columns)} columns: {cells}")
        rows.append({column: number(cell) for column, cell in zip(columns, cells)})
    if not rows:
        raise RecordError(f"{path} holds no rows")
    return header, columns, rows


def number(cell):
    """A float where the cell holds one, else the text."""
    try:
        value = float(cell)
    except ValueError:
        return cell
    return value if math.isfinite(value) else cell
