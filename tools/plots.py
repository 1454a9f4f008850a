"""Datasheet plots from the recorded runs"""

import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tools")]

import records  # noqa: E402
from fenmix import benches  # noqa: E402

DOC = ROOT / "doc"
SIZE_IN, DPI = (6.0, 4.0), 100
CORNER_COLOURS = {"tt": "#1f4e9c", "slow_cold": "#16a085", "fast_hot": "#c0392b"}
LAYOUT_PNGS = ["gilbert_core.png", "output_balun.png"]
FEEDTHROUGH_LIMIT_DBC = -35.0
S22_LIMIT_DB = -8.0
S22_BAND_GHZ = (5.7, 5.9)


def column(rows, name):
    """One column as floats; a text cell where a number belongs fails."""
    values = [row[name] for row in rows]
    if not all(isinstance(value, float) for value in values):
        raise records.RecordError(f"column {name} holds a cell that is not a number")
    return values


def model_overlay(axes, columns, rows, x_name, y_name, **style):
    """Draw the model's column for a figure, where a record carries one."""
    name = f"model_{y_name}"
    if name in columns:
        axes.plot(column(rows, x_name), column(rows, name), linestyle="--", label=f"model, {style.pop('label', y_name)}", **style)


def figure_with_caption(header):
    """A figure whose caption names the run that made its record."""
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    netlist = header["Netlist"][0].split(" (")[0]
    revisions = ", ".join(dict.fromkeys(header["Revision"]))
    text = "; ".join(header["Command"]) + f". {revisions}, {netlist}."
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(text, 110)), fontsize=6, va="bottom", family="monospace")
    figure.subplots_adjust(left=0.12, right=0.97, top=0.91, bottom=0.24)
    return figure, axes


def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"plots: wrote {path.relative_to(ROOT)} ({path.stat().st_size / 1024:.0f} kB)", flush=True)


def conversion():
    header, columns, rows = records.read_table(records.DATA / "conversion.csv")
    sweep_header, _, sweep = records.read_table(records.DATA / "model_gain_power.csv")
    header = {name: header[name] + sweep_header[name] for name in ("Command", "Revision")} | {"Netlist": header["Netlist"]}
    figure, axes = figure_with_caption(header)
    power, gain = column(rows, "if_dbm"), column(rows, "conv_gain_db")
    axes.plot(power, gain, "o-", color=CORNER_COLOURS["tt"], label="tt, transistors")
    model = [row for row in sweep if row["source"] == "model" and row["corner"] == "tt"]
    if not model:
        raise records.RecordError("model_gain_power.csv holds no model rows at tt")
    axes.plot(column(model, "if_dbm"), column(model, "gain_db"), linestyle="--", color="#7f8c8d", label="tt, model")

    # Mark the 1 dB compression point, interpolated below the first point's gain
    target = gain[0] - 1
    for index in range(1, len(gain)):
        if gain[index] <= target < gain[index - 1]:
            share = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
            knee = power[index - 1] + share * (power[index] - power[index - 1])
            axes.axvline(knee, color="#7f8c8d", linestyle=":", linewidth=1)
            axes.annotate(f"1 dB compression\nnear {knee:.1f} dBm", (knee, target), xytext=(8, -28), textcoords="offset points",
                          fontsize=8)
            break
    axes.axvline(benches.IF_DBM, color="#b7950b", linestyle="--", linewidth=1, label=f"bench IF power, {benches.IF_DBM:g} dBm")
    axes.set(xlabel="IF power at if_in (dBm)", ylabel="Conversion gain into 50 ohm (dB)",
             title="Conversion gain against IF power, tt")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    save(figure, "plot_conversion_gain.png")


def trimmed():
    header, columns, rows = records.read_table(records.DATA / "trimmed_samples.csv")
    figure, axes = figure_with_caption(header)
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    kinds = [("lo_ft_untrimmed_dbc", {"marker": "o", "markerfacecolor": "none"}, "before trim"),
             ("lo_ft_dbc", {"marker": "o"}, "after trim"),
             ("model_lo_ft_dbc", {"marker": "x"}, "model, after trim")]
    kinds = [kind for kind in kinds if kind[0] in columns]
    for offset, corner in enumerate(corners):
        chosen = [row for row in rows if row["corner"] == corner]
        shift = (offset - (len(corners) - 1) / 2) * 0.15
        sample = [value + shift for value in column(chosen, "sample")]
        for name, style, _ in kinds:
            axes.plot(sample, column(chosen, name), linestyle="none", color=CORNER_COLOURS.get(corner, "#7f8c8d"), **style)
    axes.axhline(FEEDTHROUGH_LIMIT_DBC, color="black", linestyle="--", linewidth=1)

    # Give the legend one entry a corner and one a marker, above the samples
    handles = [Line2D([], [], color=CORNER_COLOURS.get(corner, "#7f8c8d"), marker="s", linestyle="none", label=corner)
               for corner in corners]
    handles += [Line2D([], [], color="black", linestyle="none", label=label, **style) for _, style, label in kinds]
    handles += [Line2D([], [], color="black", linestyle="--", linewidth=1, label=f"limit, {FEEDTHROUGH_LIMIT_DBC:g} dBc")]
    highest = max(max(column(rows, name)) for name, _, _ in kinds)
    axes.set_ylim(top=highest + 14)
    axes.legend(handles=handles, fontsize=7, ncol=4, loc="upper center")
    axes.set(xlabel="Mismatch sample", ylabel="LO feedthrough at rf_out (dBc)",
             title="LO feedthrough before and after trim, every sample")
    axes.set_xticks(sorted({int(value) for value in column(rows, "sample")}))
    axes.grid(alpha=0.3)
    save(figure, "plot_lo_feedthrough.png")


def s22():
    header, columns, rows = records.read_table(records.DATA / "s22.csv")
    figure, axes = figure_with_caption(header)
    frequency = column(rows, "frequency_ghz")
    axes.axvspan(*S22_BAND_GHZ, color="#b7950b", alpha=0.15, label="5.7 to 5.9 GHz")
    for name in columns:
        corner = name.removeprefix("s22_").removesuffix("_db")
        if name.startswith("s22_") and corner in CORNER_COLOURS:
            axes.plot(frequency, column(rows, name), color=CORNER_COLOURS[corner], label=corner)
            model_overlay(axes, columns, rows, "frequency_ghz", name, color=CORNER_COLOURS[corner], label=corner)
    axes.axhline(S22_LIMIT_DB, color="black", linestyle="--", linewidth=1, label=f"limit, {S22_LIMIT_DB:g} dB")
    axes.set(xlabel="Frequency (GHz)", ylabel="S22 at rf_out (dB)", title="Output reflection over frequency")
    axes.set_ylim(top=0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    save(figure, "plot_s22.png")


def oip3():
    header, columns, rows = records.read_table(records.DATA / "two_tone.csv")
    figure, axes = figure_with_caption(header)
    bench = [row for row in rows if row["tone_dbm"] == benches.TWO_TONE_DBM]
    if len(bench) != 1:
        raise records.RecordError(f"two_tone.csv has no single row at the bench's {benches.TWO_TONE_DBM:g} dBm a tone")
    side = bench[0]["oip3_side"]
    tone, fundamental, im3 = column(rows, "tone_dbm"), column(rows, f"tone_{side}_dbm"), column(rows, f"im3_{side}_dbm")
    axes.plot(tone, fundamental, "o", color=CORNER_COLOURS["tt"], label=f"tone at the {side} side")
    axes.plot(tone, im3, "s", color=CORNER_COLOURS["fast_hot"], label=f"IM3 at the {side} side")
    model_overlay(axes, columns, rows, "tone_dbm", f"im3_{side}_dbm", color="#7f8c8d", label="IM3")

    # Extrapolate from the bench's point with slopes 1 and 3
    anchor, tone_out, im3_out = benches.TWO_TONE_DBM, bench[0][f"tone_{side}_dbm"], bench[0][f"im3_{side}_dbm"]
    intercept_in = anchor + (tone_out - im3_out) / 2
    intercept_out = tone_out + (tone_out - im3_out) / 2
    span = [min(tone) - 3, intercept_in + 3]
    axes.plot(span, [tone_out + (x - anchor) for x in span], "-", color=CORNER_COLOURS["tt"], linewidth=1, label="slope 1")
    axes.plot(span, [im3_out + 3 * (x - anchor) for x in span], "-", color=CORNER_COLOURS["fast_hot"], linewidth=1,
              label="slope 3")
    axes.plot([intercept_in], [intercept_out], "k*", markersize=9)
    axes.annotate(f"OIP3 {intercept_out:.2f} dBm\nfrom {anchor:g} dBm a tone", (intercept_in, intercept_out), xytext=(-110, 4),
                  textcoords="offset points", fontsize=8)
    axes.set(xlabel="IF power a tone at if_in (dBm)", ylabel="Output power at rf_out (dBm)",
             title="OIP3 extrapolation, two tones at 261 and 319 MHz, tt")
    axes.set_ylim(bottom=min(im3) - 10, top=intercept_out + 12)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    save(figure, "plot_oip3.png")


def layout():
    """Name the layout pictures, which tools/layout_png.py draws from the GDS files."""
    for name in LAYOUT_PNGS:
        if not (DOC / name).is_file():
            raise records.RecordError(f"doc/{name} is missing; python3 tools/layout_png.py draws it after make layout")
        print(f"plots: doc/{name} is drawn by tools/layout_png.py", flush=True)


PLOTS = {"conversion": conversion, "trimmed": trimmed, "s22": s22, "oip3": oip3, "layout": layout}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from doc/data/*.csv.")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"some of {', '.join(PLOTS)}; default all")
    arguments = parser.parse_args(argv)
    chosen = arguments.plots or list(PLOTS)
    if unknown := [name for name in chosen if name not in PLOTS]:
        parser.error(f"no plot {unknown[0]}; the plots are {', '.join(PLOTS)}")
    failed = []
    for name in chosen:
        try:
            PLOTS[name]()
        except records.RecordError as error:
            print(f"error: plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots: {len(failed)} of {len(chosen)} not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
