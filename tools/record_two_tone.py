"""OIP3 extrapolation at tt"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools")]

import records  # noqa: E402
from fenmix import benches, kit, spectrum  # noqa: E402

TAG = "record_two_tone"
POWERS_DBM = [-37.0, -31.0, -25.0, -19.0]
CORNER = "tt"
COLUMNS = ["tone_dbm", "tone_low_dbm", "tone_high_dbm", "im3_low_dbm", "im3_high_dbm", "oip3_dbm", "oip3_side"]


def figures(record):
    """Tones, IM3 products and OIP3 of one two-tone record."""
    try:
        time, value = spectrum.read_wrdata(record)
        return spectrum.two_tone(time, value, benches.SETTLE_S, 1 / benches.TWO_TONE_GRID_HZ, 261e6, 319e6, benches.LO_HZ)
    except spectrum.RecordError as error:
        raise records.RecordError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record tone and IM3 output powers against tone power at tt on the extracted core.")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/records/two_tone")
    parser.add_argument("--table", default=str(records.DATA / "two_tone.csv"))
    arguments = parser.parse_args(argv)
    revision = kit.revision()
    out = ROOT / arguments.out
    bench_dbm = benches.TWO_TONE_DBM
    try:
        # Run the bench itself at its own tone power
        command = records.simulate(TAG, "two_tone", [CORNER], arguments.out, 1)
        netlist = records.netlist_label(out)
        bench_folder = out / "spec" / "two_tone" / CORNER
        found = {bench_dbm: figures(bench_folder / "two_tone.txt")}
        records.agree(TAG, "oip3_dbm", found[bench_dbm]["oip3_dbm"], records.values(out, "oip3")[CORNER], 1e-3)

        # Run the same deck with both tones at the other powers
        others = [power for power in POWERS_DBM if power != bench_dbm]
        decks = [records.sign_off_deck(bench_folder / "run.sp", out / f"tone_{power:+.0f}dbm" / "run.sp",
                                       {f"if_dbm={bench_dbm:g}": f"if_dbm={power:g}", f"if2_dbm={bench_dbm:g}": f"if2_dbm={power:g}"})
                 for power in others]
        records.run_decks(TAG, decks, arguments.jobs, out / "spice")
        for power, deck in zip(others, decks):
            found[power] = figures(deck.parent / "two_tone.txt")
    except records.RecordError as error:
        print(f"error: {TAG}: {error}", file=sys.stderr)
        return 1

    rows = []
    for power in POWERS_DBM:
        result = found[power]
        print(f"{TAG}: {power:+.0f} dBm a tone: tones {result['tone_low_dbm']:.2f} and {result['tone_high_dbm']:.2f} dBm, "
              f"IM3 {result['im3_low_dbm']:.2f} and {result['im3_high_dbm']:.2f} dBm, OIP3 {result['oip3_dbm']:.2f} dBm")
        rows.append({"tone_dbm": f"{power:g}", **{name: f"{result[name]:.3f}" for name in COLUMNS[1:-1]},
                     "oip3_side": result["oip3_side"]})
    others_text = ", ".join(f"{power:g}" for power in POWERS_DBM if power != bench_dbm)
    notes = [f"tones at 261 and 319 MHz IF; the {bench_dbm:g} dBm point is the bench's own run, and the points at {others_text} "
             "dBm are its deck from that run folder with both tone powers changed, run with ngspice by the tool",
             "oip3_side is the upper-sideband side (low or high) whose intercept is the lower"]
    commands = [records.invocation("record_two_tone.py", argv), command]
    records.write_table(arguments.table, "tools/record_two_tone.py (make record-two-tone)", commands, revision, netlist,
                        COLUMNS, rows, notes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
