"""Loop gain by Tian's double injection"""

import math
from pathlib import Path

import numpy


class LoopError(ValueError):
    """The runs can't give a loop gain."""


def read_complex(path, vectors):
    """Frequency and complex vectors from an ngspice wrdata file of an AC run (frequency, real, imaginary per vector)."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no such AC record")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise LoopError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != 3 * vectors:
            raise LoopError(f"{path}:{number}: {len(values)} columns, expected {3 * vectors}")
        rows.append(values)
    if len(rows) < 2:
        raise LoopError(f"{path}: the record is empty")
    table = numpy.array(rows)
    frequency = table[:, 0]
    if numpy.any(numpy.diff(frequency) <= 0):
        raise LoopError(f"{path}: the frequencies do not rise")
    return frequency, [table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(vectors)]


def tian(voltage_run, current_run):
    """Return ratio T from the two injections at a break between the forward side t and the return side r.

    The voltage source (+ at t) gives voltage_run = (v_t, v_r). The current source of 1 A into t gives
    current_run = i, the current through that source from t into the return side.
    """
    forward, returned = voltage_run
    with numpy.errstate(divide="ignore", invalid="ignore"):
        voltage_ratio = -returned / forward
        current_ratio = current_run / (1 - current_run)
        loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    if not numpy.all(numpy.isfinite(loop)):
        raise LoopError("the injections give no finite loop gain, so the break point is open or shorted")
    return loop


def margins(frequency, loop):
    """DC loop gain and peak loop gain in dB, the crossover frequency and the phase margin in degrees.

    The phase is unwrapped from the lowest frequency. Where the magnitude stays under 1 at every
    frequency, the crossover is None and the margin is taken as 180 degrees, because such a loop
    can't encircle -1 whatever its sign.
    """
    magnitude = numpy.abs(loop)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    dc_db, peak_db = 20 * math.log10(magnitude[0]), 20 * math.log10(magnitude.max())
    if magnitude.max() < 1:
        return dc_db, peak_db, None, 180.0
    if loop[0].real <= 0:
        raise LoopError(f"the loop gain at {frequency[0]:.3g} Hz is {loop[0]:.3g}, so the loop is not negative feedback")
    below = numpy.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(below):
        raise LoopError(f"the loop gain is still {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz, so the sweep ends before crossover")
    index = below[0]
    low, high = math.log10(magnitude[index]), math.log10(magnitude[index + 1])
    share = low / (low - high)
    crossover = 10 ** (math.log10(frequency[index]) + share * (math.log10(frequency[index + 1]) - math.log10(frequency[index])))
    phase_at = phase[index] + share * (phase[index + 1] - phase[index])
    return dc_db, peak_db, crossover, 180.0 + phase_at


def worst(results):
    """The loop with the least phase margin, from a mapping of loop name to (dc_db, peak_db, crossover, margin)."""
    if not results:
        raise LoopError("no loop was measured")
    return min(results, key=lambda name: (results[name][3], name))
