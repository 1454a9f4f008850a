"""Fenmix error budget"""

import math
import sys

from fenmix import devices, sizing

AREA_SIGMA = 0.10          # the kit's npn13G2 area draw, every instance
RPPD_SIGMA_UM = 1.5e-2     # rppd sheet mismatch for 1 um2, scaled by 1/sqrt(area)
IF_DBM = -25.0
TWO_TONE_DBM = -31.0
TRIM_RANGE_V = 6.3e-3
STEP_AT_INPUT_V = 0.1e-3
QUAD_CBC_F = 1.86e-15      # base-collector capacitance of one unit at the quad's bias
LO_SIDE_V = 0.125          # LO swing at each quad base
LO_HZ = 5.51e9
QUAD_NODE_UNIT_F = 10e-15  # quad Cje and diffusion charge of one unit at 1 mA, at its emitter node
PAIR_NODE_UNIT_F = 2.5e-15 # IF-pair Cbc and Ccs of one unit, at the same node
NODE_RIPPLE_V = 0.04       # ripple at twice the LO frequency on each quad emitter node
OUTPUT_CMRR_DB = 20.0
CM_LO_AT_CORE_DBC = -25.0  # common-mode LO at the core outputs against the wanted sideband
LOAD_POLE_DB = -1.2
BIAS_TREE_MA = 0.35
DAC_FULL_SCALE_MA = 0.025


def db(ratio):
    return 20 * math.log10(ratio)


def peak(dbm):
    """Amplitude in volts of a tone of that power across 50 ohm."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def resistor_pair_sigma(area_um2):
    """Sigma of the ratio of two equal rppd resistors."""
    return math.sqrt(2) * RPPD_SIGMA_UM / math.sqrt(area_um2)


def pair_vbe_sigma(units, temp_c):
    """Sigma of the VBE difference of two sides of units each, from the area draw."""
    return devices.thermal_voltage(temp_c) * AREA_SIGMA * math.sqrt(2 / units)


def im3_dbc(amplitude, temp_c, degeneration, single_ended=False):
    """First-order IM3 of a degenerated pair (tanh) or single device (exp) for two tones of that amplitude."""
    thermal = devices.thermal_voltage(temp_c)
    ratio = (3 / 4) * amplitude ** 2 / thermal ** 2 / (6 if single_ended else 12)
    return db(ratio / degeneration ** 3)


def currents():
    return [("Bias tree with the 0.1 mA reference", BIAS_TREE_MA),
            ("IF balun tail", sizing.IF_TAIL_UNITS * sizing.TAIL_UNIT_A * 1e3),
            ("LO balun tail", sizing.LO_TAIL_UNITS * sizing.TAIL_UNIT_A * 1e3),
            ("Gilbert tail", sizing.CORE_TAIL_UNITS * sizing.TAIL_UNIT_A * 1e3),
            ("Output balun stack", sizing.STACK_A * 1e3),
            ("Trim DAC at full scale", DAC_FULL_SCALE_MA)]


def gains(tables, corner="tt"):
    table = tables[corner]
    found = sizing.sizes(tables)
    if_side = sizing.IF_TAIL_UNITS * sizing.TAIL_UNIT_A / 2
    core_side = sizing.CORE_TAIL_UNITS * sizing.TAIL_UNIT_A / 2
    if_gain = found["if_balun R_c"][0] / (found["if_balun R_e"][0] + table.r_e(if_side, sizing.IF_PAIR_UNITS))
    core_gain = 2 / math.pi * found["gilbert_core R_L"][0] / (found["gilbert_core R_e"][0] + table.r_e(core_side, sizing.CORE_PAIR_UNITS))
    match_loss = 10 * math.log10(1 + found["rf_match loss R"][0] / 50)
    return [("IF port to Gilbert input, R_c / (R_e + r_e)", db(if_gain)),
            ("Gilbert, (2/pi) R_L / (R_e + r_e)", db(core_gain)),
            ("Load pole at 5.8 GHz and switching loss", LOAD_POLE_DB),
            ("Output balun into a matched 50 ohm load (v_load = v_d / 2)", db(0.5)),
            (f"rf_match loss at Q = {sizing.MATCH_Q:.0f}", -match_loss)]


def offsets(tables, temp_c):
    """One-sigma offset terms referred to the IF input, in volts."""
    found = sizing.sizes(tables)
    if_side = sizing.IF_TAIL_UNITS * sizing.TAIL_UNIT_A / 2
    core_side = sizing.CORE_TAIL_UNITS * sizing.TAIL_UNIT_A / 2
    gain = sizing.IF_GAIN
    r_c_area = found["if_balun R_c area"][0]
    r_e_area = sizing.IF_RESISTOR_WIDTH * found["if_balun R_e length"][0] * 1e-6 * 1e12
    core_unit_area = 2.0 * 1.59
    return [(f"IF balun pair, {sizing.IF_PAIR_UNITS} units a side", pair_vbe_sigma(sizing.IF_PAIR_UNITS, temp_c)),
            (f"IF balun R_c pair, {r_c_area:.0f} um2 each, through the balun gain",
             if_side * found["if_balun R_c"][0] * resistor_pair_sigma(r_c_area) / gain),
            (f"IF balun R_e pair, {r_e_area:.0f} um2 each", if_side * found["if_balun R_e"][0] * resistor_pair_sigma(r_e_area)),
            (f"Gilbert IF pair, {sizing.CORE_PAIR_UNITS} units a side, through the balun gain",
             pair_vbe_sigma(sizing.CORE_PAIR_UNITS, temp_c) / gain),
            ("Gilbert degeneration, one unit a device, through the balun gain",
             core_side * found["gilbert_core R_e"][0] * resistor_pair_sigma(core_unit_area * sizing.CORE_PAIR_UNITS) / gain)]


def feedthrough(tables):
    """LO feedthrough terms after trim against the wanted sideband, in dBc."""
    table = tables["tt"]
    found = sizing.sizes(tables)
    input_amplitude = peak(IF_DBM)
    core_side = sizing.CORE_TAIL_UNITS * sizing.TAIL_UNIT_A / 2
    side_current = input_amplitude * sizing.IF_GAIN / 2 / (found["gilbert_core R_e"][0] + table.r_e(core_side, sizing.CORE_PAIR_UNITS))
    wanted_current = 4 / math.pi * side_current
    quad_sigma = QUAD_CBC_F * AREA_SIGMA * math.sqrt(4 * sizing.QUAD_UNITS)
    leak = 2 * math.pi * LO_HZ * quad_sigma * LO_SIDE_V

    # emitter-node mismatch, switched back to the LO frequency by the quad
    node_variance = 2 * sizing.QUAD_UNITS * QUAD_NODE_UNIT_F ** 2 + sizing.CORE_PAIR_UNITS * PAIR_NODE_UNIT_F ** 2
    node_sigma = AREA_SIGMA * math.sqrt(2 * node_variance)
    node_leak = 2 / math.pi * 2 * math.pi * 2 * LO_HZ * node_sigma * NODE_RIPPLE_V
    return [("Trim residual, half a step, worst", db(2 * STEP_AT_INPUT_V / 2 / input_amplitude)),
            ("Trim residual, a quarter step, typical", db(2 * STEP_AT_INPUT_V / 4 / input_amplitude)),
            (f"Common-mode LO through the output balun, {OUTPUT_CMRR_DB:.0f} dB rejection", CM_LO_AT_CORE_DBC - OUTPUT_CMRR_DB),
            ("Quad Cbc mismatch, 3 sigma", db(3 * leak / wanted_current)),
            ("Quad emitter-node capacitance mismatch, 3 sigma", db(3 * node_leak / wanted_current))]


def linearity(tables):
    """IM3 of each stage at two tones of -31 dBm, first order."""
    table = tables["tt"]
    found = sizing.sizes(tables)
    thermal = devices.thermal_voltage(table.temp_c)
    if_side = sizing.IF_TAIL_UNITS * sizing.TAIL_UNIT_A / 2
    core_side = sizing.CORE_TAIL_UNITS * sizing.TAIL_UNIT_A / 2
    tone = peak(TWO_TONE_DBM)
    if_degeneration = 1 + if_side / thermal * found["if_balun R_e"][0]
    core_degeneration = 1 + core_side / thermal * found["gilbert_core R_e"][0]
    stack_degeneration = 1 + found["output_balun R3 = R5"][0] / (thermal / sizing.STACK_A)
    output_tone = tone * 10 ** (sum(value for _, value in gains(tables)) / 20)
    return [("IF balun", im3_dbc(tone, table.temp_c, if_degeneration)),
            ("Gilbert IF pair", im3_dbc(tone * sizing.IF_GAIN, table.temp_c, core_degeneration)),
            ("Output balun common-emitter device", im3_dbc(output_tone, table.temp_c, stack_degeneration, single_ended=True))]


def print_table(title, unit, rows, total=None):
    width = max(len(name) for name, _ in rows + ([total] if total else []))
    print(f"\n{title}")
    print(f"{'':<{width}}  {unit:>8}")
    for name, value in rows:
        print(f"{name:<{width}}  {value:8.2f}")
    if total:
        print(f"{total[0]:<{width}}  {total[1]:8.2f}")


def main():
    print("budget: reading the npn13G2 unit tables", flush=True)
    tables = devices.tables()

    rows = currents()
    total = sum(value for _, value in rows)
    print_table("Supply current, typical", "mA", rows, (f"Total, against 16 mA ({(1 - total / 16) * 100:.0f}% margin)", total))

    for corner in ("tt", "slow_cold", "fast_hot"):
        rows = gains(tables, corner)
        print_table(f"Conversion gain at 5.800 GHz, {corner}", "dB", rows, ("Total, against 0 dB", sum(v for _, v in rows)))

    for temp_c in (27, 85):
        rows = [(name, value * 1e3) for name, value in offsets(tables, temp_c)]
        sigma = math.sqrt(sum(value ** 2 for _, value in rows))
        print_table(f"Offset at the IF input, one sigma, {temp_c} C", "mV", rows,
                    (f"Total (3 sigma {3 * sigma:.2f} mV against +-{TRIM_RANGE_V * 1e3:.1f} mV)", sigma))

    rows = feedthrough(tables)
    power = 10 * math.log10(sum(10 ** (value / 10) for name, value in rows if "typical" not in name))
    print_table("LO feedthrough after trim, against the wanted sideband", "dBc", rows, ("Sum of powers, worst terms, against -35 dBc", power))

    rows = linearity(tables)
    im3 = db(sum(10 ** (value / 20) for _, value in rows))
    output_tone = TWO_TONE_DBM + sum(value for _, value in gains(tables))
    print_table("IM3 at two -31 dBm tones, first order", "dBc", rows, ("Sum of amplitudes, in phase", im3))
    print(f"\nOIP3 estimate {output_tone - im3 / 2:.1f} dBm against -10 dBm, from {output_tone:.1f} dBm a tone")
    return 0


if __name__ == "__main__":
    sys.exit(main())
