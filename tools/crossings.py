"""Benches at the crossings of the ranges"""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fenmix import kit  # noqa: E402

BLOCKS = ["bias_op", "if_balun_gain", "lo_balun_drive", "trim_dac_codes", "gilbert_core_conversion", "output_balun_cmrr",
          "rf_match_s22"]
WHOLE = ["conversion", "headroom"]

# crossing, configuration, corner, --at, benches
CROSSINGS = [
    ("ss, -20 C, 2.625 V", "signoff/fenmix.toml", "slow_cold", "vdd=2.625", WHOLE),
    ("ss, -20 C, 2.625 V", "benches/blocks/blocks.toml", "slow_cold", "vdd=2.625", BLOCKS),
    ("ff, 85 C, 2.375 V", "signoff/fenmix.toml", "fast_hot", "vdd=2.375", WHOLE),
    ("ff, 85 C, 2.375 V", "benches/blocks/blocks.toml", "fast_hot", "vdd=2.375", BLOCKS),
    ("passives wcs, hbt bcs", "benches/crossings.toml", "passives_slow_hbt_fast", "temp=-20,27,85", BLOCKS + WHOLE),
    ("passives bcs, hbt wcs", "benches/crossings.toml", "passives_fast_hbt_slow", "temp=-20,27,85", BLOCKS + WHOLE),
]
TRIMMED = [("ss, -20 C, 2.625 V", "signoff/fenmix.toml", "slow_cold", "vdd=2.625"),
           ("ff, 85 C, 2.375 V", "signoff/fenmix.toml", "fast_hot", "vdd=2.375"),
           ("passives wcs, hbt bcs", "benches/crossings.toml", "passives_slow_hbt_fast", None),
           ("passives bcs, hbt wcs", "benches/crossings.toml", "passives_fast_hbt_slow", None)]
SUMMARY = re.compile(r"^(\w+) (\w+)((?: \w+=[-\d.e+]+)*)( mismatch)?: (.*)$")
NUMBER = r"-?\d+(?:\.\d*)?(?:e[-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?(?:\(sigma [^)]*\))?")


def limits():
    """Row bounds by figure, from the project's configuration and its locked limits."""
    rows = {}
    for path in ("signoff/fenmix.limits.toml", "signoff/fenmix.toml"):
        with open(ROOT / path, "rb") as stream:
            for row in tomllib.load(stream).get("spec", []):
                if not row.get("stretch"):
                    rows.setdefault(row["figure"], []).append((row["name"], row.get("min"), row.get("max")))
    return rows


def run(config, corner, at, benches, cores, samples=None):
    """One signoff sim; returns its command and the figures of each (bench, where)."""
    command = ["signoff", "sim", config, *benches, "--corner", corner, "-j", str(cores),
               "--out", f"build/crossings/{Path(config).stem}-{corner}"]
    command += ["--at", at] if at else []
    command += ["--samples", str(samples)] if samples else []
    print("crossings: " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures, failures = {}, []
    for line in done.stdout.splitlines():
        match = SUMMARY.match(line)
        if not match or match[1] not in benches:
            continue
        where = (match[3] + (match[4] or "")).strip() or corner
        pairs = FIGURE.findall(match[5])
        if pairs and re.fullmatch(rf"{FIGURE.pattern}(?:, {FIGURE.pattern})*", match[5]):
            figures[(match[1], where)] = {name: (float(low), float(high or low)) for name, low, high in pairs}
        else:
            failures.append(f"{match[1]} {where}: {match[5]}")
    missing = [bench for bench in benches if not any(key[0] == bench for key in figures)]
    failures += [f"{bench}: no figures printed" for bench in missing if not any(f.startswith(bench) for f in failures)]
    return " ".join(command), figures, failures


# Block-bench figures held to the row that they stand for in the block alone
BOUNDS = {
    "rf_match_s22.s22_max_db": ("s22 limit", None, -8.0),
    "rf_match_s22.s22_peak_db": ("RF port reflection", None, 0.0),
    "gilbert_core_conversion.lo_ft_dbc": ("lo_ft_coupling limit", None, -40.0),
    "trim_dac_codes.dac_step_min_lsb": ("dac_monotonic limit", 0.0, None),
    "lo_balun_drive.lo_fund_v": ("LO swing at the quad bases, 0.2 to 0.3 V", 0.2, 0.3),
}
HEADROOM = ("VCE within 0.4 to 1.5 V", 0.4, 1.5)


def bounds(figure):
    """The bound a figure is held to without a row of its own: a VCE, or one of the block-bench figures above."""
    if figure in BOUNDS:
        return BOUNDS[figure]
    if "vce" in figure.split(".")[1]:
        return HEADROOM
    return None


def judge(figure, values, rows):
    """Met or missed for each row on the figure, else for its bound; a range of samples is judged at both ends."""
    checks = rows.get(figure, [])
    if not checks and (bound := bounds(figure)):
        checks = [bound]
    if not checks:
        return "reported, no row or bound"
    verdicts = []
    for name, low, high in checks:
        missed = (low is not None and min(values) < low) or (high is not None and max(values) > high)
        verdicts.append(f"{name} {'missed' if missed else 'met'}")
    return ", ".join(verdicts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", type=Path, required=True)
    parser.add_argument("--cores", type=int, default=4)
    parser.add_argument("--trimmed-samples", type=int, default=3)
    arguments = parser.parse_args(argv)
    rows = limits()
    revision = kit.revision()
    table, commands, failures = [], [], []
    plan = [(label, config, corner, at, benches, None) for label, config, corner, at, benches in CROSSINGS]
    plan += [(label, config, corner, at, ["trimmed"], arguments.trimmed_samples) for label, config, corner, at in TRIMMED]
    for label, config, corner, at, benches, samples in plan:
        command, figures, missed = run(config, corner, at, benches, arguments.cores, samples)
        commands.append(command)
        failures += [f"{label}: {text}" for text in missed]
        for (bench, where), values in sorted(figures.items()):
            for name, value in values.items():
                table.append((label, where, f"{bench}.{name}", value, judge(f"{bench}.{name}", value, rows)))

    lines = ["Crossings", "=========", "",
             "This file is written by ``make crossings`` (tools/crossings.py) and lists every figure that the benches printed",
             "at the crossings of the supply, temperature and process ranges that the locked corners do not pair. The",
             "verdict column compares a figure with the project's rows on the same figure, else with the bound that the",
             "figure stands for in a block bench (every VCE within 0.4 to 1.5 V, the block's own S22, LO and DAC figures), and",
             "says where a figure is only reported. Runs from",
             "signoff/fenmix.toml simulate gilbert_core and output_balun from their capacitance extraction and the other",
             "blocks from their schematics. Runs from benches/blocks/blocks.toml and benches/crossings.toml are schematic.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Crossing", "     - Where", "     - Figure", "     - Value",
             "     - Rows"]
    for label, where, figure, value, verdict in table:
        shown = f"{value[0]:.4g}" if value[0] == value[1] else f"{value[0]:.4g} to {value[1]:.4g}"
        lines += [f"   * - {label}", f"     - {where}", f"     - {figure}", f"     - {shown}", f"     - {verdict}"]
    lines += ["", "Runs that gave no figure", "------------------------", ""]
    lines += [f"- {text}" for text in failures] or ["None."]
    lines += ["", "Commands", "--------", "", f"These ran on {revision}.", "", "::", ""] + [f"   {command}" for command in commands] + [""]
    arguments.record.write_text("\n".join(lines))
    print(f"crossings: {len(table)} figures, {len(failures)} runs without figures, written to {arguments.record}")
    missed = [row for row in table if "missed" in row[4]]
    for label, where, figure, value, verdict in missed:
        print(f"crossings: {label} {where} {figure} = {value[0]:.4g} to {value[1]:.4g}: {verdict}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
