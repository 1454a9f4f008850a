"""Kit models and ngspice runs outside the sign-off command"""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "fenmix.limits.toml"


class SimulationError(RuntimeError):
    """ngspice failed or printed an error."""


def corners():
    """The corners of the locked limits file, by name."""
    with open(LIMITS, "rb") as stream:
        table = tomllib.load(stream)
    return {entry["name"]: entry for entry in table["corner"]}


def model_lines(corner, mismatch=False):
    """The kit's model sections for a corner, as the sign-off command loads them."""
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if mismatch else ""
    process = corner.get("process", "tt")
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}", "RES": f"res_{corner.get('res', 'typ')}{end}",
                "CAP": f"cap_{corner.get('cap', 'typ')}{end}", "HBT": f"hbt_{corner.get('hbt', 'typ')}{end}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    return [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]


def header(corner, seed=None, vdd=None):
    """Models, seed, temperature and supply for a deck run by hand."""
    lines = model_lines(corner, seed is not None)
    lines += [f".option seed={seed or 1} reltol=1e-4", f".temp {corner['temp']}", f".param vdd={vdd or corner['vdd']}"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """A .spiceinit with the kit's OSDI models and one thread; returns the environment that finds it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2"}


ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to find definition|could not find|unknown subckt|is not a valid", re.I | re.M)
# ngspice falls back from plain iteration to dynamic gmin, true gmin, source stepping and last a transient
# operating point, which can leave latches or bias loops wherever the ramp left them and prints no error line
FALLBACK = re.compile(r"transient op started|(true|spice3) gmin stepping failed|source stepping failed", re.I)
DYNAMIC_GMIN = re.compile(r"dynamic gmin stepping (failed|completed)|true gmin stepping (failed|completed)", re.I)


def operating_point_failure(output):
    """Why an operating point in the output can't be trusted, or None when every one converged."""
    if found := FALLBACK.search(output):
        return found.group(0)

    # refuse a dynamic gmin failure that no true gmin stepping recovered
    pending = False
    for found in DYNAMIC_GMIN.finditer(output):
        text = found.group(0).lower()
        if text == "dynamic gmin stepping failed":
            pending = True
        elif text.startswith("true gmin"):
            pending = False
    return "dynamic gmin stepping failed and no true gmin stepping followed" if pending else None



def run(deck_path, environment=None, minutes=30):
    """Run one deck in batch mode in its own folder; returns the output, or raises on any error line."""
    deck_path = Path(deck_path)
    environment = os.environ | (environment or {})
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, env=environment,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck_path}: ngspice had not finished after {minutes} minutes") from None
    output = done.stdout + done.stderr
    deck_path.with_suffix(".log").write_text(output)
    if done.returncode != 0 or (found := ERROR.search(output)):
        reason = found.group(0) if done.returncode == 0 else f"exit code {done.returncode}"
        raise SimulationError(f"{deck_path}: ngspice failed ({reason}); see {deck_path.with_suffix('.log')}")
    if reason := operating_point_failure(output):
        raise SimulationError(f"{deck_path}: an operating point did not converge ({reason}); see {deck_path.with_suffix('.log')}")
    return output


def revision():
    """The commit that a record comes from, marked when the tree differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                                 text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {commit.stdout.strip()}" + (" with uncommitted changes" if changed.stdout.strip() else "")
