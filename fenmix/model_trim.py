"""Trimmed LO feedthrough from the model"""

import sys

from fenmix import benches, kit, model, netlist, parameters, trim


def trimmed_figures(netlist_path, header_path, folder, vdd, temp_c, code, imbalance, step):
    """Model LO terms at a trimmed code, from this sample's parameters, after checking that the draw was kept."""
    found = parameters.measure(netlist_path, header_path, folder, vdd, temp_c, code)
    if abs(found.imbalance_a - imbalance) > 1e-3 * step + 1e-12:
        raise parameters.MeasureError(f"the parameter session reads {found.imbalance_a * 1e6:.4f} uA at the code against "
                                      f"{imbalance * 1e6:.4f} uA in the search, so the mismatch draw was not kept")
    return found, model.lo_feedthrough(found)


def main():
    folder, netlist_path, header_path, vdd, temp_c = benches.command_environment()
    try:
        code, imbalance, step, _, _ = trim.search(netlist_path, header_path, folder, vdd)
        found, terms = trimmed_figures(netlist_path, header_path, folder, vdd, temp_c, code, imbalance, step)
    except (parameters.MeasureError, model.ParameterError, trim.TrimError, kit.SimulationError,
            netlist.NetlistError) as error:
        print(f"error: model_trim: {error}", file=sys.stderr)
        return 1
    for name, value in terms.items():
        print(f"model_trim: {name} {value:.3f}")
    print(f"lo_ft_dbc = {terms['lo_ft_dbc']:.3f}")
    print(f"trim_code = {trim.signed(code)}")
    print(f"trim_imbalance_ua = {imbalance * 1e6:.5f}")
    print(f"tone_shift_ua = {found.tone_shift_a * 1e6:.4f}")
    print(f"tone_shift_settled_ua = {found.tone_shift_settled_a * 1e6:.4f}")
    print(f"emitter_cap_diff_ff = {found.emitter_cap_diff_f * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
