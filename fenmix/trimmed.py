"""Trimmed LO feedthrough bench"""

import os
import sys
from pathlib import Path

from fenmix import benches, kit, model, model_trim, netlist, parameters, spectrum, trim


def transient_deck(header_path, netlist_path, sides, code, vdd, untrimmed=True):
    """Conversion transients at code 0 and at the trimmed code, with the trimmed imbalance read again."""
    lines = ["Fenmix conversion before and after trim", f".include {header_path}", f".include {netlist_path}", trim.SOLVER,
             trim.bench_params(lo_on=1, if_dbm=benches.IF_DBM).rstrip(), f".include {trim.FIXTURE}",
             ".control", "set noaskquit"]
    if untrimmed:
        lines += [f"tran 1p {benches.SETTLE_S + benches.RECORD_S:.6e} 0 2p", "wrdata untrimmed.txt v(rf_out)", "destroy all"]
    lines += trim.apply_code(code, vdd)
    lines += ["op", f"let side_p = {' + '.join(sides['p'])}", f"let side_n = {' + '.join(sides['n'])}",
              f"echo trim_point {code[0]} {code[1]} $&side_p $&side_n", "destroy all",
              f"tran 1p {benches.SETTLE_S + benches.RECORD_S:.6e} 0 2p", "wrdata trimmed.txt v(rf_out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def feedthrough(path):
    time, value = spectrum.read_wrdata(path)
    return spectrum.single_tone(time, value, benches.SETTLE_S, benches.RECORD_S, benches.IF_HZ, benches.LO_HZ, benches.IF_DBM)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist_path, header_path = Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_HEADER"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        code, imbalance, step, points, slope = trim.search(netlist_path, header_path, folder, vdd)
        reach, worst = trim.dac_figures(points, slope)
        print(f"trimmed: DAC reach {reach:.3f} mV at if_in, worst step {worst:.3f} LSB, "
              f"slope {slope * 1e3:.3f} uA/mV", flush=True)
        sides = trim.probes(netlist_path.read_text())
        deck = folder / "trim_transient.spice"
        deck.write_text(transient_deck(header_path.resolve(), netlist_path.resolve(), sides, code, vdd))
        print("trimmed: conversion transients at code 0 and at the trimmed code", flush=True)
        again = trim.parse_points(kit.run(deck), [code])[code]
        if abs((again[0] - again[1]) - imbalance) > 1e-3 * step + 1e-12:
            raise trim.TrimError(f"the imbalance at the trimmed code reads {(again[0] - again[1]) * 1e6:.4f} uA in the second "
                                 f"session against {imbalance * 1e6:.4f} uA in the search, so the mismatch draw was not kept")
        before, after = feedthrough(folder / "untrimmed.txt"), feedthrough(folder / "trimmed.txt")

        # the model's figure for the same sample and code
        found, terms = model_trim.trimmed_figures(netlist_path, header_path, folder, vdd, float(os.environ["SIGNOFF_TEMP"]),
                                                  code, imbalance, step)
    except (trim.TrimError, kit.SimulationError, netlist.NetlistError, spectrum.RecordError, parameters.MeasureError,
            model.ParameterError) as error:
        print(f"error: trimmed: {error}", file=sys.stderr)
        return 1
    print(f"lo_ft_untrimmed_dbc = {before['lo_ft_dbc']:.3f}")
    print(f"lo_ft_dbc = {after['lo_ft_dbc']:.3f}")
    print(f"usb_trimmed_dbm = {after['usb_dbm']:.3f}")
    print(f"trim_code = {trim.signed(code)}")
    print(f"trim_imbalance_ua = {imbalance * 1e6:.5f}")
    print(f"trim_step_ua = {step * 1e6:.5f}")
    print(f"dac_reach_mv = {reach:.4f}")
    print(f"dac_step_mv = {reach / trim.FULL_SCALE:.5f}")
    print(f"dac_worst_step_lsb = {worst:.4f}")
    print(f"model_lo_ft_dbc = {terms['lo_ft_dbc']:.3f}")
    print(f"model_lo_ft_error_db = {terms['lo_ft_dbc'] - after['lo_ft_dbc']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
