"""Model sweeps checked against transistors"""

import argparse
import concurrent.futures
import csv
import dataclasses
import re
import shutil
import subprocess
import sys
import textwrap
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fenmix import benches, kit, model, netlist, parameters, spectrum, trim, trimmed  # noqa: E402

CONFIG = "signoff/fenmix.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
DRAWN = ("gilbert_core", "output_balun")
EXTRACTED = re.compile(r"^\* (\w+), extracted by ", re.M)
TEMP_LINE = re.compile(r"^\.temp\s+\S+\s*$", re.M)
VDD_LINE = re.compile(r"^\.param vdd=(\S+)\s*$", re.M)
STOP_MARGIN_S = 20e-12  # past the record's end, so rounding the stop time never cuts it short
SIMULATION_ERRORS = (parameters.MeasureError, model.ParameterError, trim.TrimError, kit.SimulationError,
                     netlist.NetlistError, spectrum.RecordError, OSError)

# gain against IF power
POWER_START_DBM = -40.0
POWER_STOP_DBM = -5.0
POWER_STEP_DBM = 0.5
BRACKET_DB = 3.0

# OIP3 against tone power
TONE_DBM = [float(value) for value in range(-45, -19)]
TONE_CHECK_DBM = (-35.0, -27.0, -20.0)
OIP3_TOLERANCE_DB = 1.0

# gain against IF frequency, IF = 5510 MHz / k so the LO makes k cycles an IF period
DIVISORS = (55, 45, 38, 32, 29, 25, 22, 19, 17, 16, 14, 13, 12, 11)
DIVISOR_CHECKS = (55, 19, 11)
RECORD_TARGET_S = 16e-9
RECORD_LIMIT_S = 40e-9

# trimmed feedthrough against temperature
TRIM_TEMP = 27.0
HOLD_TEMPS = (-20.0, 0.0, 27.0, 50.0, 85.0)
HOLD_CHECK_TEMPS = (-20.0, 27.0, 85.0)
SAMPLES = 10
CHECK_SEEDS = 3
LO_TOLERANCE_DB = 2.0


class SweepError(RuntimeError):
    """A sweep can't give its figures."""


@dataclasses.dataclass(frozen=True)
class Run:
    """One run folder of the sign-off command: its cells, header, supply and temperature."""

    name: str
    netlist: Path
    header: Path
    vdd: float
    temp: float


def row_max(name):
    """The upper limit of one row of the locked limits."""
    with open(kit.LIMITS, "rb") as stream:
        rows = [row for row in tomllib.load(stream).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or "max" not in rows[0]:
        raise SweepError(f"the locked limits hold no {name} row with a max")
    return float(rows[0]["max"])


def netlist_label(path):
    """How the cells of a run are simulated, refusing a run whose drawn core is not extracted."""
    extracted = EXTRACTED.findall(Path(path).read_text())
    if missing := [cell for cell in DRAWN if cell not in extracted]:
        raise SweepError(f"{path} does not hold the extraction of {', '.join(missing)}")
    return f"{' and '.join(DRAWN)} from their capacitance extraction, the other blocks from their schematics"


# sign-off runs

def header_figures(path):
    text = Path(path).read_text()
    vdd, temp = VDD_LINE.findall(text), TEMP_LINE.findall(text)
    if len(vdd) != 1 or len(temp) != 1:
        raise SweepError(f"{path} does not hold exactly one .param vdd line and one .temp line")
    return float(vdd[0]), float(temp[0].split()[1])


def signoff_runs(bench, corners, folder, jobs, samples=None):
    """Run one bench through the sign-off command and return its run folders by name."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", str(jobs), "--out", str(folder)]
    command += ["--samples", str(samples)] if samples else []
    print("model_sweeps: " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=kit.ROOT, capture_output=True, text=True)
    (Path(folder).parent / f"{bench}_signoff.log").write_text(done.stdout + done.stderr)

    # Accept exit 1, which a missed row gives; a run that made no netlist is caught below.
    if done.returncode not in (0, 1):
        raise SweepError(f"signoff sim exited with {done.returncode}: {done.stderr.strip()[-300:]}")
    names = [f"{corner}_sample_{sample}" for corner in corners for sample in range(1, samples + 1)] if samples else corners
    runs = {}
    for name in names:
        where = Path(folder) / "spec" / bench / name
        netlist_path, header_path = where / "cells.spice", where / "header.spice"
        if not (netlist_path.is_file() and header_path.is_file()):
            raise SweepError(f"signoff sim left no cells.spice and header.spice in {where}")
        runs[name] = Run(name, netlist_path, header_path, *header_figures(header_path))
    return runs


def signoff_values(folder, row):
    """Values of one row by place from the sign-off command's values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    with open(path, newline="") as stream:
        try:
            return {line["where"]: float(line["value"]) for line in csv.DictReader(stream) if line.get("row") == row}
        except (KeyError, TypeError, ValueError):
            raise SweepError(f"{path} holds an unreadable {row} line") from None


def environment(signoff_folder, folder):
    """A copy of the sign-off command's .spiceinit, so every run here loads the same OSDI models on one thread."""
    source = Path(signoff_folder) / "spice" / ".spiceinit"
    if not source.is_file():
        raise SweepError(f"signoff sim left no {source}")
    target = Path(folder) / "spice"
    target.mkdir(parents=True, exist_ok=True)
    shutil.copy(source, target / ".spiceinit")
    return {"SPICE_USERINIT_DIR": str(target), "PDK": "ihp-sg13g2"}


def retempered(run, temp, folder):
    """The run's own header with only its .temp line changed."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(TEMP_LINE.sub(f".temp {temp:g}", run.header.read_text(), count=1))
    return dataclasses.replace(run, header=path, temp=temp)


# runs in parallel

def parallel(jobs, tasks):
    """Run named tasks on a pool; each result is its value or the error it raised."""
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = {name: pool.submit(task) for name, task in tasks.items()}
        results = {}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except SIMULATION_ERRORS + (SweepError,) as error:
                print(f"model_sweeps: {name} failed: {error}", flush=True)
                results[name] = error
    return results


def failed(results):
    return {name: value for name, value in results.items() if isinstance(value, Exception)}


# model parameters and transistor transients

def measured(run, folder, env, code=(0, 0), if_hz=benches.IF_HZ):
    folder.mkdir(parents=True, exist_ok=True)
    print(f"model_sweeps: parameters of {run.name} at {run.temp:g} C, IF {if_hz / 1e6:.2f} MHz, "
          f"code {trim.signed(code):+d}", flush=True)
    return parameters.measure(run.netlist, run.header, folder, run.vdd, run.temp, code, env, if_hz=if_hz)


def tone_deck(run, tones, settle_s, record_s):
    """The conversion bench's shape on the whole-mixer fixture at code 0: one or two IF tones, settle, then record."""
    (first_hz, first_dbm), (second_hz, second_dbm) = (list(tones) + [(319e6, -200.0)])[:2]
    code = " ".join(f"code_mag{bit}=0" for bit in range(6))
    lines = [f"Fenmix model sweep check, {' and '.join(f'{dbm:g} dBm at {hz / 1e6:.4f} MHz' for hz, dbm in tones)}",
             f".include {run.header.resolve()}", f".include {run.netlist.resolve()}", trim.SOLVER,
             f".param if_dbm={first_dbm:.6g} if_hz={first_hz:.9e} if2_dbm={second_dbm:.6g} if2_hz={second_hz:.9e}",
             f".param lo_dbm=0 lo_on=1 lo_hz={benches.LO_HZ:.9e} port_ac=0", f".param code_sign=0 {code}",
             f".include {trim.FIXTURE}", ".control", "set noaskquit",
             f"tran 1p {settle_s + record_s + STOP_MARGIN_S:.6e} 0 2p", "wrdata record.txt v(rf_out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transient(run, folder, env, tones, settle_s, record_s):
    """Run one tone deck in its own folder; returns the time and rf_out columns."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "check.spice"
    deck.write_text(tone_deck(run, tones, settle_s, record_s))
    print(f"model_sweeps: transient of {run.name} in {folder.name}", flush=True)
    kit.run(deck, env)
    return spectrum.read_wrdata(folder / "record.txt")


# gain against IF power

def gain_curve(found):
    """Model gain from -40 dBm up in half-dB steps until the tables end, and the 1 dB compression point."""
    curve = []
    for index in range(int(round((POWER_STOP_DBM - POWER_START_DBM) / POWER_STEP_DBM)) + 1):
        if_dbm = POWER_START_DBM + index * POWER_STEP_DBM
        try:
            curve.append((if_dbm, model.conversion_gain(found, if_dbm)["gain_db"]))
        except model.ParameterError:
            break
    if len(curve) < 2:
        raise SweepError("the model's tables end below -39.5 dBm")
    small = curve[0][1]
    for (low_dbm, low_gain), (high_dbm, high_gain) in zip(curve, curve[1:]):
        if high_gain <= small - 1 < low_gain:
            input_dbm = low_dbm + (low_gain - (small - 1)) / (low_gain - high_gain) * (high_dbm - low_dbm)
            return curve, {"small_db": small, "input_dbm": input_dbm, "output_dbm": input_dbm + small - 1,
                           "reach_dbm": curve[-1][0]}
    raise SweepError(f"the model compresses {small - curve[-1][1]:.2f} dB by {curve[-1][0]:g} dBm, short of 1 dB, "
                     "where its tables end")


def transistor_p1db(points, small):
    """The transistor's input P1dB between the two upper check points, when they bracket it."""
    (_, _), (middle_dbm, middle), (top_dbm, top) = sorted(points)
    if middle - small <= -1:
        return f"below {middle_dbm:.2f} dBm"
    if top - small > -1:
        return f"above {top_dbm:.2f} dBm"
    return f"{middle_dbm + (middle - (small - 1)) / (middle - top) * (top_dbm - middle_dbm):.2f}"


def gain_power(arguments, folder, env, runs):
    found = parallel(arguments.jobs, {name: (lambda run=run: measured(run, folder / run.name / "parameters", env))
                                      for name, run in runs.items()})
    curves, compression, failures = {}, {}, failed(found)
    for name in runs:
        if name in failures:
            continue
        try:
            curves[name], compression[name] = gain_curve(found[name])
        except SweepError as error:
            failures[name] = error
    for name, point in compression.items():
        print(f"model_sweeps: {name}: small-signal gain {point['small_db']:.3f} dB, input P1dB "
              f"{point['input_dbm']:.2f} dBm, output P1dB {point['output_dbm']:.2f} dBm", flush=True)

    def task(run, if_dbm):
        return lambda: spectrum.single_tone(
            *transient(run, folder / run.name / f"if_{if_dbm:+.2f}dBm", env, [(benches.IF_HZ, if_dbm)],
                       benches.SETTLE_S, benches.RECORD_S),
            benches.SETTLE_S, benches.RECORD_S, benches.IF_HZ, benches.LO_HZ, if_dbm)

    # transistor checks at -40 dBm and at the model's P1dB
    wanted = {}
    for name, point in compression.items():
        for if_dbm in (POWER_START_DBM, round(point["input_dbm"], 2)):
            wanted[f"{name} {if_dbm:+.2f} dBm"] = (name, if_dbm)
    measured_checks = parallel(arguments.jobs, {key: task(runs[name], if_dbm) for key, (name, if_dbm) in wanted.items()})
    failures.update(failed(measured_checks))

    # third check 3 dB to the side of the model's P1dB where the transistors' own lies, so the two bracket it
    third = {}
    for name, point in compression.items():
        at_p1db, at_start = (measured_checks.get(f"{name} {if_dbm:+.2f} dBm")
                             for if_dbm in (round(point["input_dbm"], 2), POWER_START_DBM))
        if isinstance(at_p1db, dict) and isinstance(at_start, dict):
            side = 1 if at_p1db["conv_gain_db"] - at_start["conv_gain_db"] > -1 else -1
            if_dbm = round(point["input_dbm"] + side * BRACKET_DB, 2)
            third[f"{name} {if_dbm:+.2f} dBm"] = (name, if_dbm)
    wanted.update(third)
    measured_checks.update(parallel(arguments.jobs, {key: task(runs[name], if_dbm) for key, (name, if_dbm) in third.items()}))
    failures.update(failed(measured_checks))
    checks = []
    for key, (name, if_dbm) in wanted.items():
        if key in failures:
            continue
        try:
            modelled = model.conversion_gain(found[name], if_dbm)["gain_db"]
        except model.ParameterError as error:
            failures[key] = error
            continue
        checks.append({"corner": name, "if_dbm": if_dbm, "model_db": modelled,
                       "transistor_db": measured_checks[key]["conv_gain_db"]})
    return {"curves": curves, "compression": compression, "checks": checks, "failures": failures}


def gain_power_rows(result):
    rows = [["model", name, f"{if_dbm:.2f}", f"{gain:.4f}", f"{if_dbm + gain:.4f}"]
            for name, curve in result["curves"].items() for if_dbm, gain in curve]
    rows += [["transistor", check["corner"], f"{check['if_dbm']:.2f}", f"{check['transistor_db']:.4f}",
              f"{check['if_dbm'] + check['transistor_db']:.4f}"] for check in result["checks"]]
    return ["source", "corner", "if_dbm", "gain_db", "usb_dbm"], rows


def gain_power_record(result, tolerance):
    lines = ["The model's conversion gain is read from a -40 dBm IF tone at 290 MHz up to past the 1 dB compression "
             f"point, in steps of {POWER_STEP_DBM:g} dB, to {POWER_STOP_DBM:g} dBm or where the model's static tables "
             "end, with the parameters that the model measures on the "
             "whole-mixer fixture at each corner (code 0, no mismatch). The input P1dB is the IF power at which the "
             "gain has fallen 1 dB below its value at -40 dBm, interpolated between steps, and the output P1dB is "
             "the wanted sideband there.", ""]
    lines += table("Model compression by corner", ["Corner", "Gain at -40 dBm (dB)", "Input P1dB (dBm)",
                                                   "Output P1dB (dBm)", "Sweep ends at (dBm)"],
                   [[name, f"{point['small_db']:.3f}", f"{point['input_dbm']:.2f}", f"{point['output_dbm']:.2f}",
                     f"{point['reach_dbm']:g}"] for name, point in result["compression"].items()])
    lines += ["The transistor check runs the conversion transient of the whole mixer at -40 dBm and at the model's "
              f"input P1dB at each corner, and a third time {BRACKET_DB:g} dB above or below the model's P1dB, on the "
              "side where the transistors' gain has not yet or has already fallen by 1 dB, so the two upper points "
              "bracket the transistors' own P1dB. Each gain is read from the 5.800 GHz "
              "tone of a 4-period record after 6.9 ns of settling, as the conversion bench reads it. The agreement "
              f"criterion is the model agreement row's limit, {tolerance:g} dB.", ""]
    rows, small = [], {}
    for check in result["checks"]:
        if check["if_dbm"] == POWER_START_DBM:
            small[check["corner"]] = check["transistor_db"]
    for check in result["checks"]:
        difference = check["model_db"] - check["transistor_db"]
        compression = (f"{check['transistor_db'] - small[check['corner']]:+.2f}" if check["corner"] in small else "not run")
        rows.append([check["corner"], f"{check['if_dbm']:+.2f}", f"{check['model_db']:.3f}", f"{check['transistor_db']:.3f}",
                     f"{difference:+.3f}", compression, verdict(difference, tolerance)])
    lines += table("Model against transistors", ["Corner", "IF (dBm)", "Model gain (dB)", "Transistor gain (dB)",
                                                 "Model - transistor (dB)", "Transistor gain change from -40 dBm (dB)",
                                                 "Agreement"], rows)
    estimates = []
    for name in result["compression"]:
        points = [(check["if_dbm"], check["transistor_db"]) for check in result["checks"] if check["corner"] == name]
        if len(points) == 3 and name in small:
            estimates.append([name, f"{result['compression'][name]['input_dbm']:.2f}", transistor_p1db(points, small[name])])
    if estimates:
        lines += ["The transistors' own input P1dB is interpolated in dB between the two upper check points, so it "
                  "is an estimate from three points, not a sweep.", ""]
        lines += table("Input P1dB", ["Corner", "Model (dBm)", "Transistors, from the check points (dBm)"], estimates)
    return lines + summary_lines(result, tolerance, "model_db", "transistor_db", "gain")


# OIP3 against tone power

def two_tone_sweep(arguments, folder, env, runs):
    found = parallel(arguments.jobs, {name: (lambda run=run: measured(run, folder / run.name / "parameters", env))
                                      for name, run in runs.items()})
    failures = failed(found)
    curves = {}
    for name in runs:
        if name in failures:
            continue
        try:
            curves[name] = {"cubic_dbm": model.oip3_dbm(found[name]),
                            "pair_formula": model.cubic_terms(found[name])["gilbert"],
                            "pair_table": found[name].pair_table.cubic(),
                            "points": [(tone, model.two_tone(found[name], tone), model.im3_dbc(found[name], tone))
                                       for tone in TONE_DBM]}
        except model.ParameterError as error:
            failures[name] = error
    for name, curve in curves.items():
        values = [result["oip3_dbm"] for _, result, _ in curve["points"]]
        print(f"model_sweeps: {name}: two-tone OIP3 {min(values):.2f} to {max(values):.2f} dBm, cubic term "
              f"{curve['cubic_dbm']:.2f} dBm", flush=True)

    # transistor two-tone records, one 29 MHz period after settling
    record_s = 1 / benches.TWO_TONE_GRID_HZ
    tasks, wanted = {}, {}
    for name in curves:
        for tone in TONE_CHECK_DBM:
            key = f"{name} {tone:+g} dBm"
            wanted[key] = (name, tone)
            tasks[key] = (lambda run=runs[name], tone=tone: spectrum.two_tone(
                *transient(run, folder / run.name / f"tones_{tone:+g}dBm", env, [(261e6, tone), (319e6, tone)],
                           benches.SETTLE_S, record_s),
                benches.SETTLE_S, record_s, 261e6, 319e6, benches.LO_HZ))
    measured_checks = parallel(arguments.jobs, tasks)
    failures.update(failed(measured_checks))
    checks = []
    for key, (name, tone) in wanted.items():
        if key in failures:
            continue
        try:
            modelled = model.two_tone(found[name], tone)
        except model.ParameterError as error:
            failures[key] = error
            continue
        checks.append({"corner": name, "tone_dbm": tone, "model": modelled, "transistor": measured_checks[key],
                       "model_db": modelled["oip3_dbm"], "transistor_db": measured_checks[key]["oip3_dbm"],
                       "cubic_dbm": curves[name]["cubic_dbm"]})
    return {"curves": curves, "checks": checks, "failures": failures}


def two_tone_rows(result):
    header = ["source", "corner", "tone_dbm", "tone_out_dbm", "im3_dbc", "oip3_dbm", "cubic_oip3_dbm", "cubic_im3_dbc"]
    rows = []
    for name, curve in result["curves"].items():
        for tone, found, cubic_im3 in curve["points"]:
            rows.append(["model", name, f"{tone:.1f}", f"{(found['tone_low_dbm'] + found['tone_high_dbm']) / 2:.4f}",
                         f"{found['im3_dbc']:.4f}", f"{found['oip3_dbm']:.4f}", f"{curve['cubic_dbm']:.4f}",
                         f"{cubic_im3:.4f}"])
    for check in result["checks"]:
        found = check["transistor"]
        rows.append(["transistor", check["corner"], f"{check['tone_dbm']:.1f}",
                     f"{(found['tone_low_dbm'] + found['tone_high_dbm']) / 2:.4f}", f"{found['im3_dbc']:.4f}",
                     f"{found['oip3_dbm']:.4f}", "", ""])
    return header, rows


def two_tone_record(result, tolerance):
    lines = ["Two IF tones at 261 and 319 MHz are put through the model's large-signal cascade (the IF balun's static "
             "curve, the degenerated IF pair, the quad steering and the output balun's static curve on the band of "
             "the LO's first harmonic) on one period of the 29 MHz grid, 190 LO cycles. The output tones, the IM3 "
             "products at 5.713 and 5.887 GHz and the OIP3 are read from that waveform as the two_tone bench reads "
             "its record, the worse of the two sides. The cubic-term OIP3 beside it adds the three stages' a3 "
             "terms in amplitude and does not depend on the tone power. Parameters are measured on the "
             "whole-mixer fixture at each corner (code 0, no mismatch).", ""]
    rows = []
    for name, curve in result["curves"].items():
        by_tone = {tone: found for tone, found, _ in curve["points"]}
        values = [found["oip3_dbm"] for found in by_tone.values()]
        rows.append([name, f"{curve['cubic_dbm']:.2f}", f"{by_tone[-45.0]['oip3_dbm']:.2f}",
                     f"{by_tone[-31.0]['oip3_dbm']:.2f}", f"{by_tone[-20.0]['oip3_dbm']:.2f}",
                     f"{min(values):.2f} to {max(values):.2f}"])
    lines += table("Model OIP3 by corner", ["Corner", "Cubic terms (dBm)", "Two-tone at -45 dBm (dBm)",
                                            "Two-tone at -31 dBm (dBm)", "Two-tone at -20 dBm (dBm)",
                                            "Two-tone, -45 to -20 dBm (dBm)"], rows)
    lines += ["The transistor check runs the two-tone transient of the whole mixer at three tone powers at each "
              "corner and reads it as the two_tone bench does (one 34.48 ns record after 6.9 ns of settling). The "
              f"agreement criterion is {tolerance:g} dB on the OIP3.", ""]
    rows = []
    for check in result["checks"]:
        modelled, found = check["model"], check["transistor"]
        difference = check["model_db"] - check["transistor_db"]
        rows.append([check["corner"], f"{check['tone_dbm']:+g}",
                     f"{modelled['tone_low_dbm']:.2f} / {found['tone_low_dbm']:.2f}",
                     f"{modelled['im3_dbc']:.2f} / {found['im3_dbc']:.2f}",
                     f"{check['model_db']:.2f}", f"{check['cubic_dbm']:.2f}", f"{check['transistor_db']:.2f}",
                     f"{difference:+.2f}", verdict(difference, tolerance)])
    lines += table("Model against transistors", ["Corner", "Tones (dBm)", "Output tone, model / transistor (dBm)",
                                                 "IM3, model / transistor (dBc)", "Two-tone OIP3, model (dBm)",
                                                 "Cubic OIP3 (dBm)", "Transistor OIP3 (dBm)",
                                                 "Two-tone model - transistor (dB)", "Agreement"], rows)
    lines += summary_lines(result, tolerance, "model_db", "transistor_db", "OIP3")
    lines += ["The model's IF pair is the ideal degenerated pair, with its degeneration taken from the measured g_m. "
              "The parameter session also measures the pair's own static curve (the pair table), which the model "
              "does not use for intermodulation. Its cubic term is listed beside the ideal pair's, with the change "
              "of the pair's IM3 that it would make. It points at one cause of a difference at low tone power and "
              "is no correction of the model.", ""]
    rows = [[name, f"{curve['pair_formula']:.3f}", f"{curve['pair_table']:.3f}",
             f"{model.db(abs(curve['pair_table'] / curve['pair_formula'])):+.2f}"]
            for name, curve in result["curves"].items()]
    return lines + table("IF pair cubic term, a3 / a1 at the pair's input", [
        "Corner", "Ideal degenerated pair (1/V^2)", "Pair table (1/V^2)", "IM3 of the pair table against the ideal pair (dB)"],
        rows)


# gain against IF frequency

def record_periods(if_hz):
    """Whole IF periods of about 16 ns, four or more, and 40 ns or less."""
    period = 1 / if_hz
    count = max(4, int(RECORD_TARGET_S / period))
    if count * period > RECORD_LIMIT_S * (1 + 1e-9):
        raise SweepError(f"{count} periods of {if_hz / 1e6:.2f} MHz last {count * period * 1e9:.2f} ns, over 40 ns")
    return count


def gain_frequency(arguments, folder, env, runs):
    tasks = {}
    for name, run in runs.items():
        for divisor in DIVISORS:
            if_hz = benches.LO_HZ / divisor
            tasks[(name, divisor)] = (lambda run=run, if_hz=if_hz, divisor=divisor: measured(
                run, folder / run.name / f"parameters_k{divisor}", env, if_hz=if_hz))
    found = parallel(arguments.jobs, tasks)
    failures = failed(found)
    curves = {}
    for (name, divisor), value in found.items():
        if (name, divisor) in failures:
            continue
        try:
            curves.setdefault(name, []).append((divisor, model.conversion_gain(value, benches.IF_DBM)))
        except model.ParameterError as error:
            failures[(name, divisor)] = error
    for name, curve in curves.items():
        gains = [terms["gain_db"] for _, terms in curve]
        print(f"model_sweeps: {name}: gain {min(gains):.3f} to {max(gains):.3f} dB from 100 to 500 MHz", flush=True)

    # transistor records of whole IF periods
    tasks, wanted = {}, {}
    for name in curves:
        for divisor in DIVISOR_CHECKS:
            if_hz = benches.LO_HZ / divisor
            record_s = record_periods(if_hz) / if_hz
            key = f"{name} k={divisor}"
            wanted[key] = (name, divisor, record_s)
            tasks[key] = (lambda run=runs[name], if_hz=if_hz, record_s=record_s, divisor=divisor: spectrum.single_tone(
                *transient(run, folder / run.name / f"if_k{divisor}", env, [(if_hz, benches.IF_DBM)], benches.SETTLE_S,
                           record_s),
                benches.SETTLE_S, record_s, if_hz, benches.LO_HZ, benches.IF_DBM))
    measured_checks = parallel(arguments.jobs, tasks)
    failures.update(failed(measured_checks))
    checks = []
    for key, (name, divisor, record_s) in wanted.items():
        if key in failures or (name, divisor) in failures:
            continue
        checks.append({"corner": name, "divisor": divisor, "if_hz": benches.LO_HZ / divisor, "record_s": record_s,
                       "model_db": model.conversion_gain(found[(name, divisor)], benches.IF_DBM)["gain_db"],
                       "transistor_db": measured_checks[key]["conv_gain_db"]})
    return {"curves": curves, "checks": checks, "failures": failures}


def gain_frequency_rows(result):
    header = ["source", "corner", "if_mhz", "gain_db", "if_balun_db", "core_db", "load_pole_db", "output_balun_db"]
    rows = []
    for name, curve in result["curves"].items():
        for divisor, terms in curve:
            rows.append(["model", name, f"{benches.LO_HZ / divisor / 1e6:.3f}", f"{terms['gain_db']:.4f}",
                         f"{terms['if_balun_db']:.4f}", f"{terms['core_db']:.4f}", f"{terms['load_pole_db']:.4f}",
                         f"{terms['output_balun_db']:.4f}"])
    rows += [["transistor", check["corner"], f"{check['if_hz'] / 1e6:.3f}", f"{check['transistor_db']:.4f}", "", "", "", ""]
             for check in result["checks"]]
    return header, rows


def gain_frequency_record(result, tolerance):
    lines = ["The model's conversion gain at a -25 dBm IF tone is read at IF frequencies of 5510 MHz / k from 100.2 "
             "to 500.9 MHz, so the LO makes k whole cycles an IF period. At each frequency the model measures its "
             "parameters again on the whole-mixer fixture (code 0, no mismatch), which moves the AC figures of the "
             "IF balun, the core and the loads to that IF and its upper sideband. The LO stays at 5.510 GHz.", ""]
    by_corner = {name: dict(curve) for name, curve in result["curves"].items()}
    rows = []
    for divisor in DIVISORS:
        row = [f"{benches.LO_HZ / divisor / 1e6:.1f}", str(divisor)]
        row += [f"{by_corner[name][divisor]['gain_db']:.3f}" if divisor in by_corner.get(name, {}) else "failed"
                for name in CORNERS if name in by_corner]
        rows.append(row)
    lines += table("Model gain against IF frequency", ["IF (MHz)", "k", *(f"{name} (dB)" for name in CORNERS
                                                                          if name in by_corner)], rows)
    lines += ["The transistor check runs the conversion transient of the whole mixer at three of those frequencies "
              "at each corner, with a record of whole IF periods (four or more, about 16 ns, 40 ns at most) after "
              "6.9 ns of settling, so the upper sideband, the LO and the image all sit on exact bins. The agreement "
              f"criterion is the model agreement row's limit, {tolerance:g} dB.", ""]
    rows = []
    for check in result["checks"]:
        difference = check["model_db"] - check["transistor_db"]
        rows.append([check["corner"], f"{check['if_hz'] / 1e6:.2f}",
                     f"{check['record_s'] * 1e9:.2f} ({round(check['record_s'] * check['if_hz'])} periods)",
                     f"{check['model_db']:.3f}", f"{check['transistor_db']:.3f}", f"{difference:+.3f}",
                     verdict(difference, tolerance)])
    lines += table("Model against transistors", ["Corner", "IF (MHz)", "Record (ns)", "Model gain (dB)",
                                                 "Transistor gain (dB)", "Model - transistor (dB)", "Agreement"], rows)
    return lines + summary_lines(result, tolerance, "model_db", "transistor_db", "gain")


# trimmed feedthrough against temperature

def held_sample(run, folder, env):
    """Trim one sample at 27 C, then the model's feedthrough at every temperature with that code held."""
    if run.temp != TRIM_TEMP:
        raise SweepError(f"{run.name} runs at {run.temp:g} C, not at the trim temperature of {TRIM_TEMP:g} C")
    root = folder / run.name
    (root / "trim").mkdir(parents=True, exist_ok=True)
    print(f"model_sweeps: trim search of {run.name} at {run.temp:g} C", flush=True)
    code, imbalance, step, _, _ = trim.search(run.netlist, run.header, root / "trim", run.vdd, env)
    temps = {}
    for temp in HOLD_TEMPS:
        held_run = retempered(run, temp, root / f"temp_{temp:+g}")
        found = measured(held_run, root / f"temp_{temp:+g}", env, code)

        # check at the trim temperature that the parameter session kept the search's draw
        if temp == TRIM_TEMP and abs(found.imbalance_a - imbalance) > 1e-3 * step + 1e-12:
            raise SweepError(f"the parameter session reads {found.imbalance_a * 1e6:.4f} uA at the code against "
                             f"{imbalance * 1e6:.4f} uA in the search, so the mismatch draw was not kept")
        temps[temp] = {"terms": model.lo_feedthrough(found), "imbalance_a": found.imbalance_a,
                       "tone_shift_a": found.tone_shift_a, "run": held_run}
    return {"code": code, "imbalance_a": imbalance, "step_a": step, "temps": temps}


def check_seeds(samples, count):
    """The samples whose model figure is highest at 85 C, at -20 C and at 27 C, then the next highest at 85 C."""
    chosen = []
    order = [HOLD_TEMPS[-1], HOLD_TEMPS[0], TRIM_TEMP]
    ranked = {temp: sorted(samples, key=lambda name: samples[name]["temps"][temp]["terms"]["lo_ft_dbc"], reverse=True)
              for temp in order}
    for temp in order:
        for name in ranked[temp]:
            if name not in chosen:
                chosen.append(name)
                break
    for name in ranked[HOLD_TEMPS[-1]]:
        if name not in chosen:
            chosen.append(name)
    return chosen[:count]


def held_transient(run, sample, temp, folder, env):
    """The trimmed transient of the whole mixer at the held code, with its imbalance read again."""
    held_run = sample["temps"][temp]["run"]
    place = folder / run.name / f"transistor_{temp:+g}"
    place.mkdir(parents=True, exist_ok=True)
    sides = trim.probes(run.netlist.read_text())
    deck = place / "held.spice"
    deck.write_text(trimmed.transient_deck(held_run.header.resolve(), run.netlist.resolve(), sides, sample["code"],
                                           run.vdd, untrimmed=False))
    print(f"model_sweeps: trimmed transient of {run.name} at {temp:+g} C", flush=True)
    again = trim.parse_points(kit.run(deck, env), [sample["code"]])
    expected = sample["temps"][temp]["imbalance_a"]
    if abs(trim.imbalance(again, sample["code"]) - expected) > 1e-3 * sample["step_a"] + 1e-12:
        raise SweepError(f"the transient session reads {trim.imbalance(again, sample['code']) * 1e6:.4f} uA at the code "
                         f"against {expected * 1e6:.4f} uA in the parameter session, so the mismatch draw was not kept")
    return trimmed.feedthrough(place / "trimmed.txt")


def trim_temperature(arguments, folder, env, runs, signoff_folder):
    samples = parallel(arguments.jobs, {name: (lambda run=run: held_sample(run, folder, env)) for name, run in runs.items()})
    failures = failed(samples)
    good = {name: value for name, value in samples.items() if name not in failures}
    signoff_figures = signoff_values(signoff_folder, "lo_feedthrough_model")
    for temp in HOLD_TEMPS:
        values = [sample["temps"][temp]["terms"]["lo_ft_dbc"] for sample in good.values()]
        if values:
            print(f"model_sweeps: {temp:+g} C: model worst {max(values):.2f} dBc over {len(values)} samples", flush=True)

    # transistor checks at the samples that the model puts highest
    chosen = check_seeds(good, arguments.check_seeds) if good else []
    tasks = {(name, temp): (lambda name=name, temp=temp: held_transient(runs[name], good[name], temp, folder, env))
             for name in chosen for temp in HOLD_CHECK_TEMPS}
    measured_checks = parallel(arguments.jobs, tasks)
    failures.update(failed(measured_checks))
    checks = []
    for (name, temp), value in measured_checks.items():
        if (name, temp) in failures:
            continue
        checks.append({"corner": name, "temp": temp, "code": good[name]["code"],
                       "model_db": good[name]["temps"][temp]["terms"]["lo_ft_dbc"], "transistor_db": value["lo_ft_dbc"],
                       "terms": good[name]["temps"][temp]["terms"]})
    return {"samples": good, "signoff": signoff_figures, "checks": checks, "failures": failures,
            "limit_dbc": row_max("lo_feedthrough")}


def seed_of(name):
    return int(name.rsplit("_", 1)[1])


def trim_temperature_rows(result):
    header = ["source", "seed", "code", "temp_c", "lo_ft_dbc", "in_phase_dbc", "emitter_node_dbc", "quad_cbc_dbc",
              "common_mode_dbc", "imbalance_ua"]
    rows = []
    for name, sample in result["samples"].items():
        for temp, found in sample["temps"].items():
            terms = found["terms"]
            rows.append(["model", seed_of(name), trim.signed(sample["code"]), f"{temp:g}", f"{terms['lo_ft_dbc']:.4f}",
                         f"{terms['in_phase_dbc']:.4f}", f"{terms['emitter_node_dbc']:.4f}",
                         f"{terms['quad_cbc_dbc']:.4f}", f"{terms['common_mode_dbc']:.4f}",
                         f"{found['imbalance_a'] * 1e6:.5f}"])
    rows += [["transistor", seed_of(check["corner"]), trim.signed(check["code"]), f"{check['temp']:g}",
              f"{check['transistor_db']:.4f}", "", "", "", "", ""] for check in result["checks"]]
    return header, rows


def trim_temperature_record(result, tolerance):
    samples = result["samples"]
    lines = [f"Each of {SAMPLES} mismatch samples at tt is trimmed once at 27 C with the production search, on the "
             "sign-off header of that sample. The same draw is then measured by the model at each temperature with "
             "that code held, on a copy of the sample's sign-off header in which only the .temp line is changed, "
             "and the model gives its trimmed feedthrough there. The seeds are the sign-off command's sample "
             f"numbers, 1 to {SAMPLES}. The record \"Trim drift over temperature\" holds transistor figures of the "
             "same kind of run on the schematic, with a search of its own at each temperature. Its draws were made "
             "on the schematic, so its codes and figures are not those of this run.", ""]
    rows = []
    for temp in HOLD_TEMPS:
        values = {name: sample["temps"][temp]["terms"]["lo_ft_dbc"] for name, sample in samples.items()}
        if not values:
            continue
        worst = max(values, key=values.get)
        rows.append([f"{temp:+g}", f"{values[worst]:.2f} (seed {seed_of(worst)})",
                     f"{sum(value < result['limit_dbc'] for value in values.values())} of {len(values)}"])
    lines += table("Model feedthrough with the code held", [
        "Temperature (C)", "Worst after trim (dBc)", f"Under the specification's limit of {result['limit_dbc']:g} dBc"], rows)
    rows = []
    for name, sample in samples.items():
        at_trim = sample["temps"][TRIM_TEMP]["terms"]["lo_ft_dbc"]
        signoff = result["signoff"].get(f"tt sample {seed_of(name)}")
        rows.append([str(seed_of(name)), f"{trim.signed(sample['code']):+d}",
                     *(f"{sample['temps'][temp]['terms']['lo_ft_dbc']:.2f}" for temp in HOLD_TEMPS),
                     f"{signoff:.2f}" if signoff is not None else "none",
                     f"{at_trim - signoff + 0.0:+.2f}".replace("-0.00", "+0.00") if signoff is not None else ""])
    lines += ["The model_trim bench of the same sign-off run gives each sample's figure at 27 C from its own search "
              "and parameter session, and it is listed beside this run's 27 C figure, which must repeat it.", ""]
    lines += table("Every sample, model (dBc)", ["Seed", "Code", *(f"{temp:+g} C" for temp in HOLD_TEMPS),
                                                 "model_trim bench at 27 C", "Difference"], rows)
    lines += ["The transistor check runs the trimmed transient of the whole mixer (the trimmed bench's transient at "
              "the held code, a -25 dBm IF tone, 4 IF periods after 6.9 ns of settling) at three temperatures for the "
              "samples that the model puts highest at 85 C, at -20 C and at 27 C, on the same netlist, header and "
              "code. Each session reads the IF-pair imbalance at the code again and must repeat the parameter "
              f"session's figure. The agreement criterion is {tolerance:g} dB, the error budget's standard against "
              "the measured worst sample.", ""]
    rows = []
    for check in result["checks"]:
        difference = check["model_db"] - check["transistor_db"]
        terms = check["terms"]
        rows.append([str(seed_of(check["corner"])), f"{trim.signed(check['code']):+d}", f"{check['temp']:+g}",
                     f"{check['model_db']:.2f}", f"{check['transistor_db']:.2f}", f"{difference:+.2f}",
                     verdict(difference, tolerance),
                     f"{terms['in_phase_dbc']:.1f} / {terms['emitter_node_dbc']:.1f} / {terms['quad_cbc_dbc']:.1f} / "
                     f"{terms['common_mode_dbc']:.1f}"])
    lines += table("Model against transistors", ["Seed", "Code", "Temperature (C)", "Model (dBc)", "Transistor (dBc)",
                                                 "Model - transistor (dB)", "Agreement",
                                                 "Model terms: in phase / emitter node / quad Cbc / common mode (dBc)"],
                   rows)
    return lines + summary_lines(result, tolerance, "model_db", "transistor_db", "feedthrough")


# records

def verdict(difference, tolerance):
    return "within" if abs(difference) <= tolerance else f"off by {abs(difference):.2f} dB"


def table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *(f"     - {cell}" for cell in row[1:])]
    return lines + [""]


def summary_lines(result, tolerance, model_key, transistor_key, figure):
    checks = result["checks"]
    off = [check for check in checks if abs(check[model_key] - check[transistor_key]) > tolerance]
    lines = []
    if checks and not off:
        lines += [f"Every one of the {len(checks)} transistor checks agrees with the model's {figure} within "
                  f"{tolerance:g} dB.", ""]
    elif checks:
        lines += [f"{len(off)} of the {len(checks)} transistor checks miss the {tolerance:g} dB criterion on the "
                  f"{figure}, the largest by {max(abs(check[model_key] - check[transistor_key]) for check in off):.2f} dB.", ""]
    else:
        lines += ["No transistor check finished, so the sweep is not checked.", ""]
    if result["failures"]:
        lines += ["These runs failed, and their points are missing above:", ""]
        lines += [f"- {name if isinstance(name, str) else ' '.join(map(str, name))}: {error}"
                  for name, error in result["failures"].items()]
        lines += [""]
    return lines


def write_csv(path, header, rows, command, revision, label):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# Generated by: tools/model_sweeps.py (make model-sweeps). Do not edit.\n# Command: {command}\n"
                     f"# Revision: {revision}\n# Netlist: {label}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)
    print(f"model_sweeps: wrote {path}", flush=True)


def write_record(path, title, body, command, revision, minutes, jobs, label, bench):
    lines = [title, "=" * len(title), "", f"This file is generated by tools/model_sweeps.py. The netlist is {label}, "
             "as the sign-off command simulates it. Every model and transistor run uses the cells and header that "
             f"``signoff sim signoff/fenmix.toml {bench}`` wrote into its run folder.", "",
             f"Command: ``{command}``, on {revision}, {minutes:.1f} minutes with {jobs} ngspice runs at once.", "",
             *body]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(wrapped(lines)).rstrip() + "\n")
    print(f"model_sweeps: wrote {path}", flush=True)


def wrapped(lines, width=118):
    """Paragraphs and list items folded to the width, tables and titles as they are."""
    folded = []
    for line in lines:
        if line.startswith("Command: ") or line.startswith(("..", " ", "=")) or len(line) <= width:
            folded.append(line)
        elif line.startswith("- "):
            folded += textwrap.wrap(line, width, subsequent_indent="  ", break_on_hyphens=False, break_long_words=False)
        else:
            folded += textwrap.wrap(line, width, break_on_hyphens=False, break_long_words=False)
    return folded


SWEEPS = {
    "gain-power": ("Conversion gain against IF power", gain_power, gain_power_rows, gain_power_record),
    "two-tone": ("OIP3 against tone power", two_tone_sweep, two_tone_rows, two_tone_record),
    "gain-frequency": ("Conversion gain against IF frequency", gain_frequency, gain_frequency_rows,
                       gain_frequency_record),
    "trim-temperature": ("Trimmed LO feedthrough against temperature", trim_temperature, trim_temperature_rows,
                         trim_temperature_record),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long sweeps through the model, each checked against transistors.")
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--check-seeds", type=int, default=CHECK_SEEDS, help="samples checked on transistors (trim-temperature)")
    parser.add_argument("--folder", help="default: build/sweeps/SWEEP")
    parser.add_argument("--record", help="reStructuredText file to write the result into")
    parser.add_argument("--data", help="CSV file to write the curves and check points into")
    arguments = parser.parse_args(argv)
    title, sweep, rows_of, record_of = SWEEPS[arguments.sweep]
    folder = Path(arguments.folder or f"build/sweeps/{arguments.sweep}").resolve()
    command = " ".join(["python3 tools/model_sweeps.py", arguments.sweep, f"--jobs {arguments.jobs}",
                        *([f"--check-seeds {arguments.check_seeds}"] if arguments.sweep == "trim-temperature" else []),
                        *([f"--record {arguments.record}"] if arguments.record else []),
                        *([f"--data {arguments.data}"] if arguments.data else [])])
    started, revision = time.time(), kit.revision()
    try:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        signoff_folder = folder / "signoff"
        if arguments.sweep == "trim-temperature":
            runs = signoff_runs("model_trim", ["tt"], signoff_folder, arguments.jobs, samples=SAMPLES)
            tolerance = LO_TOLERANCE_DB
        else:
            runs = signoff_runs("model", CORNERS, signoff_folder, arguments.jobs)
            tolerance = OIP3_TOLERANCE_DB if arguments.sweep == "two-tone" else row_max("model_agreement")
        labels = {netlist_label(run.netlist) for run in runs.values()}
        if len(labels) != 1:
            raise SweepError("the run folders do not simulate the cells alike")
        env = environment(signoff_folder, folder)
        print(f"model_sweeps: {arguments.sweep} on {len(runs)} runs, {revision}", flush=True)
        if arguments.sweep == "trim-temperature":
            result = sweep(arguments, folder, env, runs, signoff_folder)
        else:
            result = sweep(arguments, folder, env, runs)
    except (SweepError, OSError) as error:
        print(f"error: model_sweeps: {error}", file=sys.stderr)
        return 1
    minutes = (time.time() - started) / 60
    label = labels.pop()
    if arguments.record:
        write_record(Path(arguments.record), title, record_of(result, tolerance), command, revision, minutes,
                     arguments.jobs, label, "model_trim" if arguments.sweep == "trim-temperature" else "model")
    if arguments.data:
        write_csv(Path(arguments.data), *rows_of(result), command, revision, label)
    if result["failures"]:
        print(f"error: model_sweeps: {len(result['failures'])} runs failed", file=sys.stderr)
        return 1
    for check in result["checks"]:
        where = {"if_dbm": "{:+.2f} dBm", "tone_dbm": "{:+g} dBm a tone", "temp": "{:+g} C"}
        where = " ".join(form.format(check[key]) for key, form in where.items() if key in check)
        where += f" {check['if_hz'] / 1e6:.2f} MHz" if "if_hz" in check else ""
        print(f"model_sweeps: {check['corner']} {where}: model {check['model_db']:.3f}, transistors "
              f"{check['transistor_db']:.3f}, difference {check['model_db'] - check['transistor_db']:+.3f} dB", flush=True)
    off = [check for check in result["checks"] if abs(check["model_db"] - check["transistor_db"]) > tolerance]
    print(f"model_sweeps: {len(result['checks']) - len(off)} of {len(result['checks'])} transistor checks within "
          f"{tolerance:g} dB", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
