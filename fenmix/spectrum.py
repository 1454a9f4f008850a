"""Tone extraction from transient records"""

import math
from pathlib import Path

import numpy

LOAD_OHM = 50.0
COHERENCE_CYCLES = 1e-6  # how far from a whole number of cycles a tone may be


class RecordError(ValueError):
    """The record can't give a trustworthy spectrum."""


def read_wrdata(path, column=1):
    """Time and one signal from an ngspice wrdata file (pairs of time and value columns)."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) % 2 or len(values) < 2 * column:
            raise RecordError(f"{path}:{number}: {len(values)} columns, expected pairs of time and value")
        rows.append((values[0], values[2 * column - 1]))
    if len(rows) < 2:
        raise RecordError(f"{path}: the record is empty")
    time, value = numpy.array(rows).T
    return time, value


def resample(time, value, start, stop, points):
    """Uniform samples over [start, stop), linearly interpolated from ngspice's uneven time points."""
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1:
        raise RecordError("time and value differ in shape")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise RecordError("the record holds NaN or infinite values")
    if numpy.any(numpy.diff(time) <= 0):
        raise RecordError("time does not increase monotonically")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise RecordError(f"the record ({time[0]:.4g} to {time[-1]:.4g} s) does not cover {start:.4g} to {stop:.4g} s")
    step = (stop - start) / points
    inside = (time >= start - step) & (time <= stop + step)
    if numpy.max(numpy.diff(time[inside]), initial=0) > 2 * step:
        raise RecordError(f"the simulator's step reaches {numpy.max(numpy.diff(time[inside])):.3g} s, "
                          f"coarser than twice the resampling step of {step:.3g} s")
    grid = start + step * numpy.arange(points)
    return numpy.interp(grid, time, value)


def uniform_tones(time, samples, frequencies):
    """Powers in dBm of named tones from evenly spaced samples; the record runs one step past the last."""
    steps = numpy.diff(numpy.asarray(time, float))
    if len(steps) == 0 or len(time) != len(samples):
        raise RecordError("the record has no samples, or times and samples differ in number")
    if numpy.any(steps <= 0) or numpy.ptp(steps) > 1e-6 * numpy.mean(steps):
        raise RecordError("the samples are not uniformly spaced")
    duration = numpy.mean(steps) * len(samples)
    return {name: tone_dbm(samples, duration, frequency) for name, frequency in frequencies.items()}


def tone_dbm(samples, duration, frequency):
    """Power in dBm into 50 ohm of the tone at an exact bin of a coherent, uniformly sampled record."""
    samples = numpy.asarray(samples, float)
    count = len(samples)
    if count < 8:
        raise RecordError(f"{count} samples are too few for a spectrum")
    if not numpy.all(numpy.isfinite(samples)):
        raise RecordError("the samples hold NaN or infinite values")
    cycles = frequency * duration
    if abs(cycles - round(cycles)) > COHERENCE_CYCLES:
        raise RecordError(f"{frequency / 1e9:.6g} GHz makes {cycles:.6g} cycles in the record, not a whole number")
    index = int(round(cycles))
    if index < 1:
        raise RecordError(f"the record of {duration * 1e9:.4g} ns is too short for {frequency / 1e6:.6g} MHz")
    if 2 * index >= count:
        raise RecordError(f"{count} samples can't hold {frequency / 1e9:.6g} GHz (above Nyquist)")
    phase = numpy.exp(-2j * math.pi * index * numpy.arange(count) / count)
    amplitude = 2 * abs(numpy.dot(samples, phase)) / count
    watts = amplitude ** 2 / (2 * LOAD_OHM)
    return 10 * math.log10(watts / 1e-3) if watts > 0 else -math.inf


def tones(time, value, start, duration, frequencies, points=2048):
    """Powers in dBm of named tones from an uneven record, resampled uniformly inside the window."""
    samples = resample(time, value, start, start + duration, points)
    return uniform_tones(start + duration / points * numpy.arange(points), samples, frequencies)


def single_tone(time, value, start, duration, if_hz, lo_hz, if_dbm):
    """Wanted upper sideband, LO, image and conversion gain of one IF tone."""
    found = tones(time, value, start, duration, {"usb": lo_hz + if_hz, "lo": lo_hz, "image": lo_hz - if_hz})
    return {"usb_dbm": found["usb"], "lo_dbm": found["lo"], "image_dbm": found["image"],
            "conv_gain_db": found["usb"] - if_dbm, "lo_ft_dbc": found["lo"] - found["usb"],
            "image_dbc": found["image"] - found["usb"]}


def two_tone(time, value, start, duration, if_low_hz, if_high_hz, lo_hz):
    """Output IP3 from the upper-sideband tones and their IM3 products, the worse of the two sides."""
    low, high = lo_hz + if_low_hz, lo_hz + if_high_hz
    found = tones(time, value, start, duration,
                  {"low": low, "high": high, "im3_low": 2 * low - high, "im3_high": 2 * high - low})
    return intercept(found)


def intercept(found):
    """Output IP3 from the powers of the two tones and their IM3 products, the worse of the two sides."""
    sides = {"low": found["low"] + (found["low"] - found["im3_low"]) / 2,
             "high": found["high"] + (found["high"] - found["im3_high"]) / 2}
    worst = min(sides, key=sides.get)
    return {"tone_low_dbm": found["low"], "tone_high_dbm": found["high"],
            "im3_low_dbm": found["im3_low"], "im3_high_dbm": found["im3_high"],
            "im3_dbc": max(found["im3_low"] - found["low"], found["im3_high"] - found["high"]),
            "oip3_dbm": sides[worst], "oip3_side": worst}
