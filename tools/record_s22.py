"""S22 over frequency at three corners"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools")]

import records  # noqa: E402
from fenmix import kit, spectrum  # noqa: E402

TAG = "record_s22"
START_HZ, STOP_HZ, POINTS = 5.0e9, 6.6e9, 161
BAND_HZ = (5.7e9, 5.9e9)


def curve(run_folder, corner):
    """The bench's S22 curve at one corner, checked against its grid."""
    path = Path(run_folder) / "spec" / "s22" / corner / "s22_curve.txt"
    try:
        frequency, s22 = spectrum.read_wrdata(path)
    except spectrum.RecordError as error:
        raise records.RecordError(str(error)) from None
    if len(frequency) != POINTS or abs(frequency[0] - START_HZ) > 1 or abs(frequency[-1] - STOP_HZ) > 1:
        raise records.RecordError(f"{path}: {len(frequency)} points from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                                  f"expected {POINTS} from {START_HZ:.4g} to {STOP_HZ:.4g} Hz")
    return frequency, s22


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record S22 from 5.0 to 6.6 GHz at tt, slow_cold and fast_hot.")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/records/s22")
    parser.add_argument("--table", default=str(records.DATA / "s22.csv"))
    arguments = parser.parse_args(argv)
    revision = kit.revision()
    try:
        command = records.simulate(TAG, "s22", records.CORNERS, arguments.out, arguments.jobs)
        run_folder = ROOT / arguments.out
        netlist = records.netlist_label(run_folder)
        printed = records.values(run_folder, "s22")
        curves = {}
        for corner in records.CORNERS:
            frequency, curves[corner] = curve(run_folder, corner)

            # Check the curve against the bench's own band figure, which comes from a finer grid.
            band = curves[corner][(frequency >= BAND_HZ[0] - 1) & (frequency <= BAND_HZ[1] + 1)]
            if corner not in printed:
                raise records.RecordError(f"the s22 row has no value at {corner}")
            records.agree(TAG, f"{corner} s22_max_db", float(band.max()), printed[corner], 0.1)
    except records.RecordError as error:
        print(f"error: {TAG}: {error}", file=sys.stderr)
        return 1

    columns = ["frequency_ghz", *(f"s22_{corner}_db" for corner in records.CORNERS)]
    rows = [{"frequency_ghz": f"{hertz / 1e9:.3f}", **{f"s22_{corner}_db": f"{curves[corner][index]:.3f}" for corner in curves}}
            for index, hertz in enumerate(frequency)]
    commands = [records.invocation("record_s22.py", argv), command]
    records.write_table(arguments.table, "tools/record_s22.py (make record-s22)", commands, revision, netlist, columns, rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
