"""Fenmix error budget"""

import math
import sys

from fenmix import devices, quad_figures, sizing

AREA_SIGMA = 0.10          # the kit's npn13G2 area draw, every instance
RPPD_SIGMA_UM = 1.5e-2     # rppd sheet mismatch for 1 um2, scaled by 1/sqrt(area)
IF_DBM = -25.0
TWO_TONE_DBM = -31.0
TRIM_RANGE_V = 6.3e-3
LO_HZ = 5.51e9
RF_HZ = 5.8e9
OUTPUT_CMRR_DB = 30.0
CM_LO_AT_CORE_DBC = -25.0  # common-mode LO at the core outputs against the wanted sideband
BIAS_TREE_MA = 0.36
DAC_FULL_SCALE_MA = 0.025

# resistor and temperature law of the tails
# rppd moves by 10% over the res corners. The vbp tails are 60% PTAT, and that
# share also scales as 1/R, while the rest follows iref.
RES_FACTOR = {"tt": 1.0, "slow_cold": 1.10, "fast_hot": 0.90}
PTAT_SHARE = sizing.PTAT_SHARE
STACK_RES_LAW = True       # vb_ob and R3 are both rppd, so the stack current goes as 1/R and holds over temperature

# gain elements
CORE_R_L = 112.0           # three strings of two 168 ohm rppd units
CORE_R_E = 18.0            # eight 144 ohm rppd units
IF_R_C = 1080.0
IF_R_E = 140.0
R5_OHM, R4_OHM = 36.0, 5.0
MIX_NODE_F = 60e-15        # quad collectors 9 fF, follower 11 fF, wire 8 fF, and Q4's input on mix_n, averaged over both outputs
IF_NODE_F = 75e-15         # wire 25 fF, R_c to substrate about 28 fF, the IF balun and IF-pair collectors 22 fF
LO_SWING_V = {"tt": 0.294, "slow_cold": 0.320, "fast_hot": 0.266}
# LO differential peak at the quad bases, fundamental over the last IF period of the conversion deck at each corner.

# The quad's transit and the emitter-node charge take a loss that the switching and
# load-pole terms leave out. It is set once from the tt conversion run, so the other
# two corners test the budget.
TRANSIT_LOSS_DB = -0.45

# measured figures, schematic at commit 835ff29
MEASURED_GAIN_RUN = "signoff sim signoff/fenmix.toml conversion --schematic --corner tt,slow_cold,fast_hot"
MEASURED_GAIN_DB = {"tt": 13.032, "slow_cold": 12.870, "fast_hot": 12.891}
MEASURED_LO_RUN = "signoff sim signoff/fenmix.toml trimmed --schematic --samples 10 --corner tt,slow_cold,fast_hot -j 8"
MEASURED_LO_WORST = (-36.093, "tt sample 7")
MEASURED_LO_BY_CORNER = {"tt": (-36.093, "sample 7"), "slow_cold": (-40.973, "sample 6"), "fast_hot": (-38.654, "sample 7")}

# LO left after a trim at rest by one quad unit at 1.1 and at 0.9 times its area (its
# 1-sigma draw either way), read as lo_ft_dbc of the conversion deck without mismatch at
# code 0. The two readings and the deck's own residual give the unit's share by the
# parallelogram rule. Units a, b, c and d stand for both units of their device. The node
# term is read the same way from 2 fF added at pair_p and at pair_n.
QUAD_UNIT_RUN = "python3 tools/quad_terms.py, written to fenmix/quad_figures.py"
QUAD_UNIT_DBC = quad_figures.QUAD_UNIT_DBC
NODE_2FF_DBC = quad_figures.NODE_2FF_DBC
PAIR_NODE_UNIT_F = 2.45e-15  # IF-pair Cbc, Cbep and Ccs of one unit at its operating point

# The search nulls the IF-pair imbalance at rest, with no IF tone. Over the record window the
# -25 dBm tone moves the DC imbalance, so a part trimmed to zero at rest keeps that LO term in
# the bench. It is in phase with the trim residual and adds to the half step in amplitude. It is
# read as the LO of the conversion deck without mismatch, its rest imbalance nulled by an ideal
# source. The recorded figures date from the resistive vb_if sink, whose settling moved the
# imbalance by +3.7 uA at tt; the follower moves it by -0.2 uA, and they have not been read again.
REST_NULL_DBC = quad_figures.REST_NULL_DBC

# DAC reach at if_in over 63 LSB, the mean of the ten samples of the measured trimmed run
STEP_AT_INPUT_V = {"tt": 8.768e-3 / 63, "slow_cold": 7.627e-3 / 63, "fast_hot": 10.165e-3 / 63}
WORST_OF_10 = 1.83         # median of the largest |x| of ten normal draws, in sigma


def db(ratio):
    return 20 * math.log10(ratio)


def amplitude(dbc):
    return 10 ** (dbc / 20)


def peak(dbm):
    """Amplitude in volts of a tone of that power across 50 ohm."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def resistor_pair_sigma(area_um2):
    """Sigma of the ratio of two equal rppd resistors."""
    return math.sqrt(2) * RPPD_SIGMA_UM / math.sqrt(area_um2)


def pair_vbe_sigma(units, temp_c):
    """Sigma of the VBE difference of two sides of units each, from the area draw."""
    return devices.thermal_voltage(temp_c) * AREA_SIGMA * math.sqrt(2 / units)


def im3_dbc(amplitude_v, temp_c, degeneration, single_ended=False):
    """First-order IM3 of a degenerated pair (tanh) or single device (exp) for two tones of that amplitude."""
    thermal = devices.thermal_voltage(temp_c)
    ratio = (3 / 4) * amplitude_v ** 2 / thermal ** 2 / (6 if single_ended else 12)
    return db(ratio / degeneration ** 3)


def tail_law(table, corner):
    """Tail current of the vbp tails at a corner against 27 C and typical resistors."""
    kelvin = table.temp_c + 273.15
    return (1 - PTAT_SHARE) + PTAT_SHARE * kelvin / 300.15 / RES_FACTOR[corner]


def switching(swing, thermal):
    """Fundamental of a pair driven by swing (differential peak) against a square wave."""
    steps = 2000
    total = sum(math.tanh(swing * math.sin(angle) / (2 * thermal)) * math.sin(angle)
                for angle in (2 * math.pi * (k + 0.5) / steps for k in range(steps)))
    return (2 * total / steps) / (4 / math.pi)


def currents():
    return [("Bias tree with the 0.1 mA reference", BIAS_TREE_MA),
            ("IF balun tail", sizing.IF_TAIL_UNITS * sizing.TAIL_UNIT_A * sizing.IF_TAIL_SCALE * 1e3),
            ("LO balun tail", sizing.LO_TAIL_UNITS * sizing.TAIL_UNIT_A * 1e3),
            ("Gilbert tail", sizing.CORE_TAIL_UNITS * sizing.TAIL_UNIT_A * 1e3),
            ("Output balun stack", sizing.STACK_A * 1e3),
            ("Trim DAC at full scale", DAC_FULL_SCALE_MA)]


def gains(tables, corner="tt"):
    """Conversion gain terms at one corner, in dB."""
    table = tables[corner]
    thermal = devices.thermal_voltage(table.temp_c)
    res = RES_FACTOR[corner]
    law = tail_law(table, corner)
    if_side = sizing.IF_TAIL_UNITS * sizing.TAIL_UNIT_A * sizing.IF_TAIL_SCALE / 2 * law
    core_side = sizing.CORE_TAIL_UNITS * sizing.TAIL_UNIT_A / 2 * law
    r_e_if = table.r_e(if_side, sizing.IF_PAIR_UNITS)
    r_e_core = table.r_e(core_side, sizing.CORE_PAIR_UNITS)

    # IF balun into the core's input and its node capacitance
    core_input = table.beta(core_side / sizing.CORE_PAIR_UNITS) * (CORE_R_E * res + r_e_core)
    load = IF_R_C * res * core_input / (IF_R_C * res + core_input)
    if_pole = abs(1 / complex(1, 2 * math.pi * 290e6 * load * IF_NODE_F))
    if_gain = load / (IF_R_E * res + r_e_if) * if_pole

    # core, switched by a finite LO, into its load pole
    core_gain = 2 / math.pi * CORE_R_L * res / (CORE_R_E * res + r_e_core)
    switch = switching(LO_SWING_V[corner], thermal)
    pole = abs(1 / complex(1, 2 * math.pi * RF_HZ * CORE_R_L * res * MIX_NODE_F))

    # output balun into 50 ohm, both paths alike
    stack = sizing.STACK_A / res
    source = R4_OHM * res + R5_OHM * res + table.r_e(stack, sizing.STACK_UNITS)
    output = 50 / (50 + source)
    found = sizing.sizes(tables)
    match_loss = 10 * math.log10(1 + found["rf_match loss R"][0] / 50)
    return [(f"IF port to Gilbert input, R_c / (R_e + r_e) at {law:.2f} of the 27 C tail", db(if_gain)),
            ("Gilbert, (2/pi) R_L / (R_e + r_e)", db(core_gain)),
            (f"Switching by {LO_SWING_V[corner]:.3f} V of LO at VT = {thermal * 1e3:.1f} mV", db(switch)),
            (f"Load pole, R_L with {MIX_NODE_F * 1e15:.0f} fF", db(pole)),
            ("Quad transit and emitter-node loss, set at tt", TRANSIT_LOSS_DB),
            ("Output balun into 50 ohm, 50 / (50 + R4 + R5 + r_e)", db(output)),
            (f"rf_match loss at Q = {sizing.MATCH_Q:.0f}", -match_loss)]


def offsets(tables, corner):
    """One-sigma offset terms referred to the IF input, in volts."""
    table = tables[corner]
    found = sizing.sizes(tables)
    law = tail_law(table, corner)
    if_side = sizing.IF_TAIL_UNITS * sizing.TAIL_UNIT_A * sizing.IF_TAIL_SCALE / 2 * law
    core_side = sizing.CORE_TAIL_UNITS * sizing.TAIL_UNIT_A / 2 * law
    gain = sizing.IF_GAIN
    r_c_area = sizing.IF_RESISTOR_WIDTH * found["if_balun R_c length"][0] * 1e-6 * 1e12
    r_e_area = sizing.IF_RESISTOR_WIDTH * found["if_balun R_e length"][0] * 1e-6 * 1e12
    core_unit_area = 2.0 * 0.842
    return [(f"IF balun pair, {sizing.IF_PAIR_UNITS} units a side", pair_vbe_sigma(sizing.IF_PAIR_UNITS, table.temp_c)),
            (f"IF balun R_c pair, {r_c_area:.0f} um2 each, through the balun gain",
             if_side * IF_R_C * resistor_pair_sigma(r_c_area) / gain),
            (f"IF balun R_e pair, {r_e_area:.0f} um2 each", if_side * IF_R_E * resistor_pair_sigma(r_e_area)),
            (f"Gilbert IF pair, {sizing.CORE_PAIR_UNITS} units a side, through the balun gain",
             pair_vbe_sigma(sizing.CORE_PAIR_UNITS, table.temp_c) / gain),
            ("Gilbert degeneration, one unit a device, through the balun gain",
             core_side * CORE_R_E * resistor_pair_sigma(core_unit_area * sizing.CORE_PAIR_UNITS) / gain)]


def parallelogram_share(base, larger, smaller):
    """Amplitude of one change from the readings with it made either way and the reading without it."""
    base, larger, smaller = (amplitude(value) for value in (base, larger, smaller))
    return math.sqrt(max((larger ** 2 + smaller ** 2) / 2 - base ** 2, 0.0))


def quad_unit_sigma(corner):
    """LO amplitude against the wanted sideband of the eight quad units' draws together, one sigma."""
    figures = QUAD_UNIT_DBC[corner]
    if figures["base"] is None or any(None in figures[device] for device in "abcd"):
        return None
    shares = [parallelogram_share(figures["base"], *figures[device]) for device in "abcd"]
    return math.sqrt(sum(2 * share ** 2 for share in shares))


def feedthrough(corner):
    """LO terms after trim at one corner against the wanted sideband, in dBc, for the median worst of ten samples."""
    input_amplitude = peak(IF_DBM)
    half_step = STEP_AT_INPUT_V[corner] / input_amplitude
    rows = [(f"Trim residual, half a step and the {REST_NULL_DBC[corner]:.1f} dBc IF-tone shift in phase",
             db(half_step + amplitude(REST_NULL_DBC[corner]))),
            (f"Common-mode LO through the output balun, {OUTPUT_CMRR_DB:.0f} dB rejection", CM_LO_AT_CORE_DBC - OUTPUT_CMRR_DB)]

    # quad units, counted one at a time
    quad = quad_unit_sigma(corner)
    if quad is not None:
        rows.append(("Quad units after a trim at rest, 8 units, worst of 10", db(WORST_OF_10 * quad)))

    # IF-pair units hang their collector capacitance on the emitter nodes
    if corner in NODE_2FF_DBC:
        node_sigma = AREA_SIGMA * PAIR_NODE_UNIT_F * math.sqrt(2 * sizing.CORE_PAIR_UNITS)
        share = parallelogram_share(QUAD_UNIT_DBC[corner]["base"], *NODE_2FF_DBC[corner])
        rows.append((f"IF-pair units at the emitter nodes, {2 * sizing.CORE_PAIR_UNITS} units, worst of 10",
                     db(share * WORST_OF_10 * node_sigma / 2e-15)))
    return rows


def linearity(tables):
    """IM3 of each stage at two tones of -31 dBm, first order."""
    table = tables["tt"]
    thermal = devices.thermal_voltage(table.temp_c)
    if_side = sizing.IF_TAIL_UNITS * sizing.TAIL_UNIT_A * sizing.IF_TAIL_SCALE / 2
    core_side = sizing.CORE_TAIL_UNITS * sizing.TAIL_UNIT_A / 2
    tone = peak(TWO_TONE_DBM)
    found = sizing.sizes(tables)
    if_degeneration = 1 + if_side / thermal * IF_R_E
    core_degeneration = 1 + core_side / thermal * CORE_R_E
    stack_degeneration = 1 + found["output_balun R3 = R5"][0] / (thermal / sizing.STACK_A)
    output_tone = tone * 10 ** (sum(value for _, value in gains(tables)) / 20)
    return [("IF balun", im3_dbc(tone, table.temp_c, if_degeneration)),
            ("Gilbert IF pair", im3_dbc(tone * sizing.IF_GAIN, table.temp_c, core_degeneration)),
            ("Output balun common-emitter device", im3_dbc(output_tone, table.temp_c, stack_degeneration, single_ended=True))]


def power_sum(values):
    return 10 * math.log10(sum(10 ** (value / 10) for value in values))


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

    # conversion gain against the conversion bench
    print(f"\nbudget: measured gain from '{MEASURED_GAIN_RUN}', schematic")
    comparison = []
    for corner in ("tt", "slow_cold", "fast_hot"):
        rows = gains(tables, corner)
        total = sum(value for _, value in rows)
        print_table(f"Conversion gain at 5.800 GHz, {corner}", "dB", rows, ("Total, against 0 dB", total))
        comparison.append((corner, total, MEASURED_GAIN_DB[corner]))
    print("\nConversion gain, budget against the conversion bench")
    for corner, model, measured in comparison:
        verdict = "within" if abs(model - measured) <= 0.5 else "outside"
        print(f"{corner:<10} budget {model:6.2f} dB  measured {measured:6.2f} dB  difference {model - measured:+.2f} dB, {verdict} 0.5 dB")
    totals = [model for _, model, _ in comparison]
    print(f"Spread over the corners {max(totals) - min(totals):.2f} dB (budget), "
          f"{max(MEASURED_GAIN_DB.values()) - min(MEASURED_GAIN_DB.values()):.2f} dB (measured)")

    for corner in ("tt", "fast_hot"):
        rows = [(name, value * 1e3) for name, value in offsets(tables, corner)]
        sigma = math.sqrt(sum(value ** 2 for _, value in rows))
        print_table(f"Offset at the IF input, one sigma, {corner}", "mV", rows,
                    (f"Total (3 sigma {3 * sigma:.2f} mV against +-{TRIM_RANGE_V * 1e3:.1f} mV)", sigma))

    # LO feedthrough after trim against the trimmed bench
    print(f"\nbudget: quad unit terms from the {QUAD_UNIT_RUN}")
    worst = []
    for corner in ("tt", "slow_cold", "fast_hot"):
        rows = feedthrough(corner)
        total = power_sum([value for _, value in rows])
        print_table(f"LO feedthrough after trim, {corner}, against the wanted sideband", "dBc", rows,
                    ("Sum of powers, against -35 dBc", total))
        if quad_unit_sigma(corner) is None:
            print(f"budget: {corner} has no quad unit figures, so its sum leaves that term out")
        else:
            worst.append((total, corner))
    value, where = MEASURED_LO_WORST
    if not worst:
        print("\nerror: budget: no corner has its quad unit figures", file=sys.stderr)
        return 1
    model, corner = max(worst)
    print("\nLO feedthrough after trim, worst of 10 samples a corner, budget against the trimmed bench")
    for total, corner in worst:
        figure, sample = MEASURED_LO_BY_CORNER[corner]
        print(f"{corner:<10} budget {total:6.1f} dBc  measured {figure:6.1f} dBc at {sample}  difference {total - figure:+.1f} dB")
    print("\nLO feedthrough after trim, worst of 30 samples, budget against the trimmed bench")
    if value is None:
        print(f"budget {model:.1f} dBc at {corner}; no measured figure is recorded")
    else:
        verdict = "within" if abs(model - value) <= 2.0 else "outside"
        print(f"budget {model:.1f} dBc at {corner}  measured {value:.1f} dBc at {where} ('{MEASURED_LO_RUN}', schematic)  "
              f"difference {model - value:+.1f} dB, {verdict} 2 dB")

    rows = linearity(tables)
    im3 = db(sum(10 ** (value / 20) for _, value in rows))
    output_tone = TWO_TONE_DBM + sum(value for _, value in gains(tables))
    print_table("IM3 at two -31 dBm tones, first order", "dBc", rows, ("Sum of amplitudes, in phase", im3))
    print(f"\nOIP3 estimate {output_tone - im3 / 2:.1f} dBm against -10 dBm, from {output_tone:.1f} dBm a tone")
    return 0


if __name__ == "__main__":
    sys.exit(main())
