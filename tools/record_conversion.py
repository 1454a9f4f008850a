"""Conversion gain against IF power at tt"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools")]

import records  # noqa: E402
from fenmix import benches, kit, spectrum  # noqa: E402

TAG = "record_conversion"
POWERS_DBM = [-35.0, -30.0, -25.0, -20.0, -15.0, -10.0, -5.0]
CORNER = "tt"


def figures(record, if_dbm):
    """Sideband, gain and LO of one single-tone record at its own IF power."""
    try:
        time, value = spectrum.read_wrdata(record)
        return spectrum.single_tone(time, value, benches.SETTLE_S, benches.RECORD_S, benches.IF_HZ, benches.LO_HZ, if_dbm)
    except spectrum.RecordError as error:
        raise records.RecordError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record conversion gain against IF power at tt on the extracted core.")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/records/conversion")
    parser.add_argument("--table", default=str(records.DATA / "conversion.csv"))
    arguments = parser.parse_args(argv)
    revision = kit.revision()
    out = ROOT / arguments.out
    try:
        # Run the bench itself at its own IF power
        command = records.simulate(TAG, "conversion", [CORNER], arguments.out, 1)
        netlist = records.netlist_label(out)
        bench_folder = out / "spec" / "conversion" / CORNER
        found = {benches.IF_DBM: figures(bench_folder / "conversion.txt", benches.IF_DBM)}
        records.agree(TAG, "conv_gain_db", found[benches.IF_DBM]["conv_gain_db"], records.values(out, "conv_gain")[CORNER], 1e-3)

        # Run the same deck at the other IF powers
        others = [power for power in POWERS_DBM if power != benches.IF_DBM]
        decks = [records.sign_off_deck(bench_folder / "run.sp", out / f"if_{power:+.0f}dbm" / "run.sp",
                                       {f"if_dbm={benches.IF_DBM:g}": f"if_dbm={power:g}"}) for power in others]
        records.run_decks(TAG, decks, arguments.jobs, out / "spice")
        for power, deck in zip(others, decks):
            found[power] = figures(deck.parent / "conversion.txt", power)
    except records.RecordError as error:
        print(f"error: {TAG}: {error}", file=sys.stderr)
        return 1

    rows = []
    for power in POWERS_DBM:
        print(f"{TAG}: {power:+.0f} dBm IF: {found[power]['usb_dbm']:.2f} dBm at 5.800 GHz, gain {found[power]['conv_gain_db']:.2f} dB")
        rows.append({"if_dbm": f"{power:g}", "usb_dbm": f"{found[power]['usb_dbm']:.3f}",
                     "conv_gain_db": f"{found[power]['conv_gain_db']:.3f}", "lo_ft_dbc": f"{found[power]['lo_ft_dbc']:.2f}"})
    others_text = ", ".join(f"{power:g}" for power in POWERS_DBM if power != benches.IF_DBM)
    notes = [f"the {benches.IF_DBM:g} dBm point is the bench's own run; the points at {others_text} dBm are its deck from "
             f"that run folder with if_dbm changed, run with ngspice by the tool (LO feedthrough at code 0)"]
    commands = [records.invocation("record_conversion.py", argv), command]
    records.write_table(arguments.table, "tools/record_conversion.py (make record-conversion)", commands, revision, netlist,
                        ["if_dbm", "usb_dbm", "conv_gain_db", "lo_ft_dbc"], rows, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
