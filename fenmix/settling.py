"""Trim DAC step response"""

import math
import os
import re
import sys
from pathlib import Path

from fenmix import kit, netlist, trim

# Each measured step is (from, to) in signed codes. The sequence starts at the first step's
# from-code, holds every from-code for HOLD_S and records WINDOW_S after every to-code.
STEPS = [(-32, 32), (3, 1), (0, 1), (0, -1)]
LEAD_S = 5e-9
HOLD_S = 30e-9
WINDOW_S = 40e-9
EDGE_S = 100e-12
STROBE_S = 8e-9
BAND_LSB = 0.1
SOURCES = ["vtrim_sign", *trim.BITS]
SOURCE_LINE = re.compile(r"^(vtrim_(?:sign|mag\d))\s+(\S+)\s+0\s+\{code_(?:sign|mag\d)\*vdd\}\s*$", re.M)
SETTLED = re.compile(r"^settled (\S+) (\S+) (\S+)\s*$", re.M)


class SettlingError(RuntimeError):
    """The step response can't be measured."""


def schedule(steps=STEPS):
    """The code sequence as (time, signed code) and the time of each measured step."""
    events, strobes = [(0.0, steps[0][0])], []
    now = LEAD_S
    for index, (start, end) in enumerate(steps):
        if index and start != events[-1][1]:
            events.append((now, start))
            now += HOLD_S
        events.append((now, end))
        strobes.append(now)
        now += WINDOW_S
    return events, strobes, now


def levels(value, vdd):
    """The source level of each bit, sign first, for a signed code."""
    sign, magnitude = trim.unsigned(value)
    return [sign * vdd] + [(magnitude >> bit & 1) * vdd for bit in range(6)]


def pwl_sources(events, vdd):
    """One PWL source a trim pin, with EDGE_S edges at each code change."""
    points = [[(0.0, level)] for level in levels(events[0][1], vdd)]
    for time, value in events[1:]:
        for source, level in zip(points, levels(value, vdd)):
            source += [(time, source[-1][1]), (time + EDGE_S, level)]
    return points


def fixture_text(events, vdd, text=None):
    """The whole-mixer fixture with its DC trim sources made PWL, still behind their 1 kohm resistors."""
    text = (text or trim.FIXTURE.read_text()).replace(".include ../ip/fenmix.spice", f".include {kit.ROOT / 'ip' / 'fenmix.spice'}")
    found = SOURCE_LINE.findall(text)
    if sorted(name for name, _ in found) != sorted(SOURCES):
        raise SettlingError(f"the fixture's trim sources are not the seven expected, found {[name for name, _ in found]}")
    waves = dict(zip(SOURCES, pwl_sources(events, vdd)))

    def replace(match):
        points = " ".join(f"{time:.6e} {level:.6g}" for time, level in waves[match[1]])
        return f"{match[1]} {match[2]} 0 dc {waves[match[1]][0][1]:.6g} pwl({points})"

    return SOURCE_LINE.sub(replace, text)


def deck(header_path, netlist_path, fixture_path, sides, vdd, events, end_s, codes):
    """Operating points at the codes given, then one transient through the whole sequence."""
    lines = ["Fenmix trim DAC step response", f".include {header_path}", f".include {netlist_path}", trim.SOLVER,
             trim.bench_params().rstrip(), f".include {fixture_path}", ".options gear", ".control", "set noaskquit"]
    side_p, side_n = " + ".join(sides["p"]), " + ".join(sides["n"])

    # settled imbalance at each code
    for value in codes:
        lines += trim.apply_code(trim.unsigned(value), vdd)
        lines += ["op", f"let side_p = {side_p}", f"let side_n = {side_n}", f"echo settled {value} $&side_p $&side_n",
                  "destroy all"]

    # step response from the first code
    lines += trim.apply_code(trim.unsigned(events[0][1]), vdd)
    lines += [f"save {' '.join(sides['p'] + sides['n'])}", f"tran 10p {end_s:.6e} 0 50p",
              f"let imbalance = {side_p} - ({side_n})", "wrdata settling.txt imbalance", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_settled(text, codes):
    """Imbalance at each code from the operating points; every code asked for must be there."""
    found = {}
    for value, side_p, side_n in SETTLED.findall(text):
        try:
            found[int(value)] = float(side_p) - float(side_n)
            positive = float(side_p) > 0 and float(side_n) > 0
        except ValueError:
            raise SettlingError(f"unreadable operating point at code {value}") from None
        if not positive or not math.isfinite(found[int(value)]):
            raise SettlingError(f"a side current at code {value} is not a positive number, so a probe read nothing")
    if missing := [value for value in codes if value not in found]:
        raise SettlingError(f"no operating point at code {missing[0]:+d}")
    return found


def read_record(path):
    """Time and imbalance from wrdata, in time order."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        data = [(float(row[0]), float(row[1])) for row in rows]
    except (OSError, ValueError, IndexError):
        raise SettlingError(f"unreadable step record {path}") from None
    if len(data) < 10 or any(b[0] <= a[0] for a, b in zip(data, data[1:])):
        raise SettlingError(f"the step record {path} is too short or not in time order")
    return data


def value_at(data, time):
    """Linear interpolation of the record at a time inside it."""
    if not data[0][0] <= time <= data[-1][0]:
        raise SettlingError(f"{time * 1e9:.2f} ns lies outside the record")
    for (t0, v0), (t1, v1) in zip(data, data[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise SettlingError(f"{time * 1e9:.2f} ns was not found in the record")


def step_figures(data, strobe, settled, lsb):
    """Error at STROBE_S after the step in LSB, the time from the step to the last excursion past BAND_LSB, and the error at
    the window's end."""
    window = [(time, (value - settled) / lsb) for time, value in data if strobe <= time <= strobe + WINDOW_S]
    if data[-1][0] < strobe + WINDOW_S * (1 - 1e-3):
        raise SettlingError(f"the record ends before the window after the step at {strobe * 1e9:.1f} ns")
    if len(window) < 10:
        raise SettlingError(f"the record holds too few points after the step at {strobe * 1e9:.1f} ns")
    error = (value_at(data, strobe + STROBE_S) - settled) / lsb
    outside = [time for time, value in window if abs(value) > BAND_LSB]
    settle = (outside[-1] - strobe) if outside else 0.0
    return error, settle, window[-1][1]


def measure(data, strobes, settled, steps=STEPS):
    """Per-step figures, with the LSB as the sample's own mean step between codes -63 and +63."""
    lsb = (settled[trim.FULL_SCALE] - settled[-trim.FULL_SCALE]) / (2 * trim.FULL_SCALE)
    if lsb == 0 or not math.isfinite(lsb):
        raise SettlingError("the DAC's full scale moves no imbalance")
    figures = [step_figures(data, strobe, settled[end], lsb) for strobe, (_, end) in zip(strobes, steps)]
    return lsb, figures


def worst(figures):
    """The largest |error| at the strobe and the longest settling time over the steps."""
    if not figures:
        raise SettlingError("no step was measured")
    return max(abs(error) for error, _, _ in figures), max(settle for _, settle, _ in figures)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist_path, header_path = Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_HEADER"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    events, strobes, end_s = schedule()
    codes = sorted({end for _, end in STEPS} | {-trim.FULL_SCALE, trim.FULL_SCALE})
    try:
        sides = trim.probes(netlist_path.read_text())
        fixture = folder / "settling_fixture.spice"
        fixture.write_text(fixture_text(events, vdd))
        path = folder / "settling.spice"
        path.write_text(deck(header_path.resolve(), netlist_path.resolve(), fixture.resolve(), sides, vdd, events, end_s, codes))
        print(f"settling: {len(sides['p'])} IF-pair units a side, {len(STEPS)} steps in one {end_s * 1e9:.0f} ns transient, "
              "IF and LO at rest", flush=True)
        output = kit.run(path)
        settled = parse_settled(output, codes)
        lsb, figures = measure(read_record(folder / "settling.txt"), strobes, settled)
        error, settle = worst(figures)
    except (SettlingError, trim.TrimError, kit.SimulationError, netlist.NetlistError, OSError) as error:
        print(f"error: settling: {error}", file=sys.stderr)
        return 1
    print(f"settling: mean step {lsb * 1e6:.3f} uA of IF-pair imbalance")
    for (start, end), (step_error, step_settle, last) in zip(STEPS, figures):
        print(f"settling: {start:+d} to {end:+d}, {step_error:+.4f} LSB at {STROBE_S * 1e9:.0f} ns, within {BAND_LSB} LSB "
              f"after {step_settle * 1e9:.2f} ns, {last:+.4f} LSB at {WINDOW_S * 1e9:.0f} ns")
    unsettled = [(start, end) for (start, end), (_, _, last) in zip(STEPS, figures) if abs(last) > BAND_LSB]
    print(f"settling_lsb_ua = {abs(lsb) * 1e6:.4f}")
    print(f"settling_error_lsb = {error:.4f}")
    print(f"settling_time_ns = {settle * 1e9:.3f}")
    if unsettled:
        print(f"error: settling: the step from {unsettled[0][0]:+d} to {unsettled[0][1]:+d} is not within {BAND_LSB} LSB "
              f"of its operating point {WINDOW_S * 1e9:.0f} ns after the step, so its settling time is unknown", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
