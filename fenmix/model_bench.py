"""Model bench"""

import math
import sys

import numpy

from fenmix import benches, kit, model, netlist, parameters, spectrum, trim, trimmed


def widest_gap(points):
    """The largest distance between neighbouring imbalances that the signed codes reach, from the bit weights."""
    reached = numpy.sort(list(trim.estimates(points).values()))
    return float(numpy.max(numpy.diff(reached)))


def trim_residual_dbc(found, gap_a):
    """LO after trim, against the wanted sideband, for an offset that falls in the middle of the widest gap."""
    usb_volts = 10 ** (model.usb_dbm(found, found.if_dbm) / 20) * math.sqrt(2 * model.LOAD_OHM * 1e-3)
    steer = model.steering(found)
    current = abs(model.fundamental(gap_a / 2 * steer))
    return model.db(current * found.load_lo_ohm * found.output_lo * found.match_lo / usb_volts)


def main():
    folder, netlist_path, header_path, vdd, temp_c = benches.command_environment()
    try:
        found = parameters.measure(netlist_path, header_path, folder, vdd, temp_c)
        gain = model.conversion_gain(found)
        _, _, _, points, _ = trim.search(netlist_path, header_path, folder, vdd)
        residual = trim_residual_dbc(found, widest_gap(points))

        # transistor transient of the whole mixer at code 0
        sides = trim.probes(netlist_path.read_text())
        deck = folder / "model_transient.spice"
        deck.write_text(trimmed.transient_deck(header_path.resolve(), netlist_path.resolve(), sides, (0, 0), vdd,
                                               untrimmed=False))
        print("model: conversion transient of the whole mixer at code 0", flush=True)
        kit.run(deck)
        measured = trimmed.feedthrough(folder / "trimmed.txt")
        intercept, noise = model.oip3_dbm(found), model.output_noise_dbm_hz(found)
    except (parameters.MeasureError, model.ParameterError, trim.TrimError, kit.SimulationError, netlist.NetlistError,
            spectrum.RecordError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    for name, value in gain.items():
        print(f"model: {name} {value:+.3f}")
    print(f"model_gain_db = {gain['gain_db']:.4f}")
    print(f"transistor_gain_db = {measured['conv_gain_db']:.4f}")
    print(f"gain_error_db = {abs(gain['gain_db'] - measured['conv_gain_db']):.4f}")
    print(f"trim_residual_dbc = {residual:.3f}")
    print(f"tone_shift_record_ua = {found.tone_shift_a * 1e6:.4f}")
    print(f"tone_shift_settled_ua = {found.tone_shift_settled_a * 1e6:.4f}")
    print(f"oip3_dbm = {intercept:.3f}")
    print(f"out_noise_dbm_hz = {noise:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
