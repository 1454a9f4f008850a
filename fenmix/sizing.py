"""Fenmix first-cut sizing from the unit tables"""

import math
import re
import sys

from fenmix import devices, kit

# budgets and operating point
TAIL_UNIT_A = 250e-6
TAIL_UNIT_DROP_V = 0.10
PTAT_TAIL_DROP_V = 0.074
PTAT_SHARE = 0.6
IREF_A = 100e-6
IF_TAIL_UNITS, LO_TAIL_UNITS, CORE_TAIL_UNITS = 4, 10, 16
IF_TAIL_SCALE = 1.3
IF_PAIR_UNITS, LO_PAIR_UNITS, CORE_PAIR_UNITS, QUAD_UNITS = 8, 5, 8, 2
D_IF_V = 0.70
IF_GAIN = 6.0
RC_AREA_UM2 = 1000.0
IF_RESISTOR_WIDTH = 16e-6
D_L_V = 0.26
CORE_DEGENERATION_RATIO = 1.0
LO_SWING_V = 0.25
LO_DEGENERATION_V = 0.04
STACK_A = 4.5e-3
STACK_UNITS = 8
R3_DROP_V = 0.135
R3_WIDTH = 4e-6
SOURCE_OHM = 50.0
STEP_AT_INPUT_V = 0.1e-3
STEP_MARGIN = 1.2
DAC_CELL_LSB = 4
DAC_CELL_DROP_V = 0.145
MATCH_HZ = 5.8e9
MATCH_Q = 10.0
MATCH_L_H = 0.4e-9


def sizes(tables):
    """Every computed size, keyed by block and device, as (value, unit, reason)."""
    tt, hot = tables["tt"], tables["fast_hot"]
    found = {}

    # tail units, vbn for the LO balun and vbp for the IF balun and core
    tail_ohm = TAIL_UNIT_DROP_V / TAIL_UNIT_A
    found["tail unit R"] = (tail_ohm, "ohm", f"{TAIL_UNIT_DROP_V} V at {TAIL_UNIT_A * 1e6:.0f} uA, LO balun on vbn")
    ptat_ohm = PTAT_TAIL_DROP_V / TAIL_UNIT_A
    found["PTAT tail unit R"] = (ptat_ohm, "ohm", f"{PTAT_TAIL_DROP_V} V at {TAIL_UNIT_A * 1e6:.0f} uA, {PTAT_SHARE:.0%} PTAT from vbp")
    found["PTAT tail unit R length"] = (devices.length_for("rppd", ptat_ohm, 1e-6) * 1e6, "um", "rppd w=1u")

    # IF balun, its tail units at IF_TAIL_SCALE times the core's, so R_c loads less against the core's input
    if_side = IF_TAIL_UNITS * TAIL_UNIT_A * IF_TAIL_SCALE / 2
    r_c = D_IF_V / if_side
    r_e_if = tt.r_e(if_side, IF_PAIR_UNITS)
    found["if_balun R_c"] = (r_c, "ohm", f"D_IF {D_IF_V} V at {if_side * 1e3:.2f} mA")
    found["if_balun R_c length"] = (devices.length_for("rppd", r_c, IF_RESISTOR_WIDTH) * 1e6, "um", f"rppd w={IF_RESISTOR_WIDTH * 1e6:.0f}u")
    found["if_balun R_c area"] = (IF_RESISTOR_WIDTH * devices.length_for("rppd", r_c, IF_RESISTOR_WIDTH) * 1e12, "um2",
                                  f"at least {RC_AREA_UM2:.0f} um2 for offset")
    found["if_balun r_e"] = (r_e_if, "ohm", f"{IF_PAIR_UNITS} units at {if_side / IF_PAIR_UNITS * 1e6:.1f} uA")
    r_e_resistor = r_c / IF_GAIN - r_e_if
    found["if_balun R_e"] = (r_e_resistor, "ohm", f"R_c / (R_e + r_e) = {IF_GAIN}, before the core's loading")
    found["if_balun R_e length"] = (devices.length_for("rppd", r_e_resistor, IF_RESISTOR_WIDTH) * 1e6, "um", "same width as R_c")

    # LO balun
    lo_tail = LO_TAIL_UNITS * TAIL_UNIT_A
    found["lo_balun R_L"] = (LO_SWING_V / lo_tail, "ohm", f"{LO_SWING_V} V differential peak in limiting")
    found["lo_balun R_e"] = (LO_DEGENERATION_V / lo_tail, "ohm", "half drive still limits")
    found["lo_balun fT"] = (tt.ft(lo_tail / 2 / LO_PAIR_UNITS) / 1e9, "GHz", f"{LO_PAIR_UNITS} units a side")

    # Gilbert core
    core_side = CORE_TAIL_UNITS * TAIL_UNIT_A / 2
    r_e_core = tt.r_e(core_side, CORE_PAIR_UNITS)
    core_degeneration = CORE_DEGENERATION_RATIO * r_e_core
    r_l = D_L_V / core_side
    found["gilbert_core R_L"] = (r_l, "ohm", f"D_L {D_L_V} V at {core_side * 1e3:.1f} mA")
    found["gilbert_core R_e"] = (core_degeneration, "ohm", f"{CORE_DEGENERATION_RATIO} r_e at 27 C, held by the PTAT tail")
    found["gilbert_core R_e unit"] = (core_degeneration * CORE_PAIR_UNITS, "ohm", "one unit a device")
    found["gilbert_core R_e unit length"] = (devices.length_for("rppd", core_degeneration * CORE_PAIR_UNITS, 2e-6) * 1e6, "um", "rppd w=2u")
    found["gilbert_core R_L unit length"] = (devices.length_for("rppd", r_l * 3 / 2, 2e-6) * 1e6, "um", "rppd w=2u, three strings of two")
    found["gilbert_core gain"] = (20 * math.log10(2 / math.pi * r_l / (core_degeneration + r_e_core)), "dB", "(2/pi) R_L / (R_e + r_e)")
    found["gilbert_core quad fT"] = (tt.ft(core_side / 2 / QUAD_UNITS) / 1e9, "GHz", f"{QUAD_UNITS} units a device, the fewest")

    # output balun
    r3 = R3_DROP_V / STACK_A
    r_e_stack = tt.r_e(STACK_A, STACK_UNITS)
    beta = tt.beta(STACK_A / STACK_UNITS)
    found["output_balun R3 = R5"] = (r3, "ohm", f"R3 x I = {R3_DROP_V} V")
    found["output_balun R3 unit"] = (r3 * STACK_UNITS, "ohm", f"one rppd a unit, {STACK_UNITS} units")
    found["output_balun R3 unit length"] = (devices.length_for("rppd", r3 * STACK_UNITS, R3_WIDTH) * 1e6, "um", f"rppd w={R3_WIDTH * 1e6:.0f}u, as wide as R5")
    found["output_balun R4"] = (SOURCE_OHM - r3 - r_e_stack - r_l / beta, "ohm", "50 ohm - (R5 + r_e5 + R_L/beta)")

    # trim DAC
    lsb = STEP_MARGIN * STEP_AT_INPUT_V * IF_GAIN / r_c
    cell_a = DAC_CELL_LSB * lsb
    found["trim_dac LSB"] = (lsb * 1e9, "nA", f"{STEP_AT_INPUT_V * 1e3} mV at the IF input x {STEP_MARGIN}, flat over temperature")
    found["trim_dac cell R length"] = (devices.length_for("rppd", DAC_CELL_DROP_V / cell_a, 1e-6) * 1e6, "um",
                                       f"{DAC_CELL_DROP_V} V across it at {DAC_CELL_LSB} LSB, rppd w=1u")

    # bias and match
    found["bias reference R"] = (TAIL_UNIT_DROP_V / IREF_A, "ohm", "the tail unit's drop at iref")
    found["rf_match loss R"] = (2 * math.pi * MATCH_HZ * MATCH_L_H / MATCH_Q, "ohm", f"Q = {MATCH_Q:.0f} for {MATCH_L_H * 1e9} nH")
    return found


def netlist_value(cell, device, parameter):
    """One parameter of one device in a block's netlist, in metres or farads as written."""
    text = (kit.ROOT / "ip" / f"{cell}.spice").read_text()
    match = re.search(rf"(?im)^{re.escape(device)}\s.*\b{parameter}=([\d.]+)([unpf]?)", text)
    if not match:
        return None
    return float(match[1]) * {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match[2].lower()]


CHECKS = [
    ("if_balun R_c length", "if_balun", "xrca", "l", 1e6),
    ("if_balun R_e length", "if_balun", "xrea", "l", 1e6),
    ("PTAT tail unit R length", "gilbert_core", "xr_tail1", "l", 1e6),
    ("gilbert_core R_e unit length", "gilbert_core", "xr_degen_p1", "l", 1e6),
    ("gilbert_core R_L unit length", "gilbert_core", "xr_load_p1a", "l", 1e6),
    ("output_balun R3 unit length", "output_balun", "xr3_1", "l", 1e6),
    ("trim_dac cell R length", "trim_dac", "xrbit0_1", "l", 1e6),
    ("trim_dac cell R length", "trim_dac", "xrbit5_8", "l", 1e6),
]


def main():
    print("sizing: reading the npn13G2 unit tables", flush=True)
    tables = devices.tables()
    found = sizes(tables)
    width = max(map(len, found))
    for name, (value, unit, reason) in found.items():
        print(f"{name:<{width}}  {value:10.4g} {unit:<4}  {reason}")
    print()
    print("sizing: computed against the netlists")
    for name, cell, device, parameter, scale in CHECKS:
        drawn = netlist_value(cell, device, parameter)
        if drawn is None:
            print(f"error: {cell} has no {device} with {parameter}=", file=sys.stderr)
            return 1
        computed = found[name][0]
        print(f"{name:<{width}}  computed {computed:8.4g}  drawn {drawn * scale:8.4g}  ({(drawn * scale / computed - 1) * 100:+.0f}%)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
