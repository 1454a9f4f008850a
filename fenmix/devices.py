"""npn13G2 unit tables and the kit's resistor geometry"""

import csv
import math
from pathlib import Path

from fenmix import kit

TABLES = kit.ROOT / "data" / "npn13g2_tables.csv"
BOLTZMANN_OVER_Q = 8.617333e-5

# rppd and rsil of the kit's typical corner: sheet ohms, end resistance in ohm-metres, width bias in metres
RESISTORS = {"rppd": (260.0, 35e-6, 0.006e-6), "rsil": (7.0, 4.5e-6, 0.01e-6)}


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def resistance(kind, width, length):
    sheet, end, bias = RESISTORS[kind]
    return sheet * length / (width + bias) + 2 * end / (width + bias)


def length_for(kind, ohms, width):
    """Length of a straight resistor of the kit that gives ohms at the typical corner."""
    sheet, end, bias = RESISTORS[kind]
    return (ohms - 2 * end / (width + bias)) * (width + bias) / sheet


class Table:
    """One corner of the unit table, interpolated in log collector current."""

    def __init__(self, rows):
        self.rows = sorted(rows, key=lambda row: row["ic_a"])
        self.temp_c = self.rows[0]["temp_c"]

    def at(self, current, column):
        rows = self.rows
        if not rows[0]["ic_a"] <= current <= rows[-1]["ic_a"]:
            raise ValueError(f"{current:.3g} A is outside the table ({rows[0]['ic_a']:.3g} to {rows[-1]['ic_a']:.3g} A)")
        for low, high in zip(rows, rows[1:]):
            if low["ic_a"] <= current <= high["ic_a"]:
                share = math.log(current / low["ic_a"]) / math.log(high["ic_a"] / low["ic_a"])
                return low[column] + share * (high[column] - low[column])
        return rows[-1][column]

    def vbe(self, current):
        return self.at(current, "vbe_v")

    def gm(self, current):
        return self.at(current, "gm_s")

    def ft(self, current):
        return self.at(current, "ft_hz")

    def beta(self, current):
        return self.at(current, "beta")

    def r_e(self, current, units=1):
        """Emitter resistance of a group of units sharing a current, from the terminal gm (the model's re included)."""
        return 1 / self.gm(current / units) / units


def tables(path=TABLES):
    """Unit tables by corner name."""
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    found = {}
    for row in csv.DictReader(lines):
        corner = row.pop("corner")
        found.setdefault(corner, []).append({key: float(value) for key, value in row.items()})
    if not found:
        raise ValueError(f"{path} holds no rows")
    return {corner: Table(rows) for corner, rows in found.items()}
