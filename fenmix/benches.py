"""Post-processing of the Fenmix benches"""

import argparse
import os
import sys
from pathlib import Path

from fenmix import spectrum

IF_HZ = 290e6
LO_HZ = 5.51e9
IF_DBM = -25.0
SETTLE_S = 2 / IF_HZ
RECORD_S = 4 / IF_HZ
TWO_TONE_GRID_HZ = 29e6
TWO_TONE_DBM = -31.0


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set; run this after a bench")
    return Path(folder)


def command_environment():
    """Run folder, netlist, header, supply and temperature that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_HEADER"]),
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set; this command runs as a sign-off bench") from None


def conversion(folder):
    """Wanted sideband, gain and LO feedthrough of the single-tone record."""
    time, value = spectrum.read_wrdata(folder / "conversion.txt")
    return spectrum.single_tone(time, value, SETTLE_S, RECORD_S, IF_HZ, LO_HZ, IF_DBM)


def two_tone(folder):
    """Output IP3 of the two-tone record, one period of the 29 MHz grid after settling."""
    time, value = spectrum.read_wrdata(folder / "two_tone.txt")
    return spectrum.two_tone(time, value, SETTLE_S, 1 / TWO_TONE_GRID_HZ, 261e6, 319e6, LO_HZ)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["conversion", "two_tone"])
    arguments = parser.parse_args(argv)
    folder = run_folder()
    try:
        figures = {"conversion": conversion, "two_tone": two_tone}[arguments.bench](folder)
    except spectrum.RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
