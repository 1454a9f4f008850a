"""Behavioural model on synthetic parameters"""

import math

import numpy
import pytest

from fenmix import model, model_bench, trim

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
VT = BOLTZMANN * 300.15 / CHARGE
SIDE_A = 1e-3
GRID = numpy.linspace(-1.0, 1.0, 2001)
# A microvolt either side of zero steers the quad fully, so any LO of a few millivolts switches it as a square wave.
SIGN_X = (-1.0, -0.5, -0.2, -0.1, -1e-6, 0.0, 1e-6, 0.1, 0.2, 0.5, 1.0)
SIGN_Y = (-1.0, -1.0, -1.0, -1.0, -1.0, 0.0, 1.0, 1.0, 1.0, 1.0, 1.0)
# A sign-like table flips between samples of the model's LO period, so it fixes a phase only to a sample
# (0.09 degrees); the phase tests steer with a smooth tanh instead.
SMOOTH_X = numpy.linspace(-1.0, 1.0, 8001)
SMOOTH_WIDTH = 0.05
BINARY = [1e-6 * 2 ** bit for bit in range(6)]

# chain of the synthetic part
IF_BALUN = 0.8
CORE_GM_S = 0.02
LOAD_IF, LOAD_RF, LOAD_LO = 400.0, 300.0, 310.0
OUTPUT_RF, OUTPUT_LO = 0.5, 0.52
MATCH_RF, MATCH_LO = 0.9, 0.85
LO_PER_EMF = 0.5


def table(x, y):
    return model.Table(tuple(float(value) for value in x), tuple(float(value) for value in y))


def tanh_table(span, scale=1.0):
    """scale tanh(x / scale) on 48 points a side out to span scales, as a fixture sweep draws it."""
    x = numpy.linspace(-span, span, 2 * 48 + 1)
    return table(scale * x, scale * numpy.tanh(x))


def values(**changes):
    """A valid parameter mapping: linear IF, LO and output baluns, sign-like steering, negligible common mode."""
    found = {
        "temp_c": 27.0, "if_hz": 290e6, "lo_hz": 5.51e9,
        "input_per_emf": 0.5, "if_balun_gain": IF_BALUN, "core_gm_s": CORE_GM_S, "core_side_a": SIDE_A,
        "load_if_ohm": LOAD_IF, "load_rf_ohm": LOAD_RF, "load_lo_ohm": LOAD_LO,
        "output_rf": OUTPUT_RF, "output_lo": OUTPUT_LO, "match_rf": MATCH_RF, "match_lo": MATCH_LO,
        "lo_input_per_emf": LO_PER_EMF, "lo_pole": 1.0,
        "imbalance_a": 1e-6, "tone_shift_a": 0.0, "tone_shift_settled_a": 0.0, "if_dbm": -60.0,
        "emitter_cap_diff_f": 0.0, "quad_cbc_diff_f": 0.0, "ripple_coupling_re": 0.0, "ripple_coupling_im": 0.0,
        "cm_lo_per_emf": 1e-9, "output_cm_gain": 1e-9,
        "core_noise_if": 10e-9, "output_noise_rf": 2e-9,
        "if_table": table(0.5 * GRID, 0.3 * GRID),
        "pair_table": table(0.2 * GRID, 2 * SIDE_A * numpy.tanh(0.2 * GRID / (2 * VT))),
        "lo_table": table(GRID, GRID),
        "steering_table": table(SIGN_X, SIGN_Y),
        "emitter_table": table(GRID, 0.8 - 0.1 * GRID ** 2),
        "quad_offset_table": table(GRID, 0 * GRID),
        "output_table": table(2.0 * GRID, 1.5 * GRID),
    }
    found.update(changes)
    return found


def synthetic(**changes):
    return model.Parameters.from_mapping(values(**changes))


def bare_pair(**changes):
    """The synthetic part with an undegenerated IF pair, g_m = I / VT."""
    return synthetic(core_gm_s=SIDE_A / model.thermal_voltage(27.0), **changes)


def available_amplitude(dbm):
    """Peak voltage that a 50 ohm source of that available power puts across a matched load."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def available_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)


def period_mean(function, points=200000):
    """Mean of function(cos theta) over one period, by the midpoint rule."""
    theta = (numpy.arange(points) + 0.5) * 2 * math.pi / points
    return numpy.mean(function(numpy.cos(theta)))


def fundamental_of(function):
    """Cosine coefficient of function(cos theta) at the first harmonic."""
    return 2 * period_mean(lambda cosine: function(cosine) * cosine)


def signal_current(if_dbm):
    """Small-signal IF-pair differential current of the synthetic part."""
    return CORE_GM_S * IF_BALUN * available_amplitude(if_dbm)


def smooth_steering():
    return table(SMOOTH_X, numpy.tanh(SMOOTH_X / SMOOTH_WIDTH))


def quad_crest(pole=0.9):
    """Peak LO at the quad bases at 0 dBm through the linear LO balun and its pole."""
    return pole * LO_PER_EMF * 2 * available_amplitude(0.0)


def usb_volts(if_dbm):
    """Upper sideband at rf_out of the synthetic part with full switching and no compression."""
    return signal_current(if_dbm) * 2 / math.pi * LOAD_RF * OUTPUT_RF * MATCH_RF


def weight_points(rest, weights, other):
    """Side currents at the eight weight codes of a DAC with the given bit weights, in amperes of imbalance."""
    imbalances = {(0, 0): rest, (1, trim.FULL_SCALE): rest + other * sum(weights)}
    imbalances.update({(0, 1 << bit): rest + weight for bit, weight in enumerate(weights)})
    return {code: (2e-3 + value / 2, 2e-3 - value / 2) for code, value in imbalances.items()}


# constants and tone levels

def test_thermal_voltage_at_27_c():
    assert model.thermal_voltage(27.0) == pytest.approx(VT, rel=1e-5)
    assert model.thermal_voltage(-40.0) == pytest.approx(BOLTZMANN * 233.15 / CHARGE, rel=1e-5)


def test_source_emf_is_twice_the_matched_amplitude():
    # 0 dBm into 50 ohm is 0.3162 V peak, behind an EMF of twice that
    assert model.source_emf(0.0) == pytest.approx(2 * 0.316228, rel=1e-5)
    assert model.source_emf(-20.0) == pytest.approx(2 * 0.0316228, rel=1e-5)


# tables

def test_polynomial_table_gives_its_own_terms():
    x = 0.5 * GRID
    curve = table(x, 0.1 + 2.0 * x - 0.5 * x ** 3)
    assert curve.slope() == pytest.approx(2.0, rel=1e-9)
    assert curve.cubic() == pytest.approx(-0.25, rel=1e-9)
    assert curve.shape(0.2) == pytest.approx((2.0 * 0.2 - 0.5 * 0.2 ** 3) / 2.0, rel=1e-6)


@pytest.mark.parametrize("span", [1.0, 3.0])
def test_tanh_table_passes_a_small_drive_with_unit_gain(span):
    curve = tanh_table(span)
    gain = curve.shape(1e-4) / 1e-4
    print(f"tanh drawn to {span:.0f} scales: small-signal gain {gain:.5f}, a3 / a1 {curve.cubic():.4f}")
    assert gain == pytest.approx(1.0, rel=2e-3)


@pytest.mark.parametrize("span", [1.0, 3.0])
def test_tanh_table_has_a_cubic_of_minus_a_third(span):
    assert tanh_table(span).cubic() == pytest.approx(-1 / 3, rel=0.05)


def test_compressive_output_balun_leaves_the_small_signal_gain():
    terms = model.conversion_gain(synthetic(output_table=tanh_table(3.0, scale=0.3)), if_dbm=-80.0)
    print(f"compression term {terms['compression_db']:+.4f} dB at -80 dBm")
    assert terms["compression_db"] == pytest.approx(0.0, abs=0.02)


# conversion gain

def test_small_tone_gain_is_the_product_of_the_chain():
    terms = model.conversion_gain(synthetic(), if_dbm=-80.0)
    expected = 20 * math.log10(IF_BALUN * 2 / math.pi * CORE_GM_S * LOAD_IF * (LOAD_RF / LOAD_IF) * OUTPUT_RF * MATCH_RF)
    print(f"gain {terms['gain_db']:.4f} dB against {expected:.4f} dB by hand")
    assert terms["gain_db"] == pytest.approx(expected, abs=0.002)


def test_each_gain_term_is_what_its_name_says():
    terms = model.conversion_gain(synthetic(), if_dbm=-80.0)
    for name, value in terms.items():
        print(f"{name} {value:+.4f}")
    assert terms["if_balun_db"] == pytest.approx(20 * math.log10(IF_BALUN), abs=1e-6)
    assert terms["core_db"] == pytest.approx(20 * math.log10(2 / math.pi * CORE_GM_S * LOAD_IF), abs=1e-6)
    assert terms["load_pole_db"] == pytest.approx(20 * math.log10(LOAD_RF / LOAD_IF), abs=1e-6)
    assert terms["switching_db"] == pytest.approx(0.0, abs=1e-4)
    assert terms["compression_db"] == pytest.approx(0.0, abs=1e-4)
    assert terms["output_balun_db"] == pytest.approx(20 * math.log10(OUTPUT_RF), abs=1e-6)
    assert terms["match_db"] == pytest.approx(20 * math.log10(MATCH_RF), abs=1e-6)
    assert terms["gain_db"] == pytest.approx(sum(value for name, value in terms.items() if name != "gain_db"), abs=1e-9)


def test_table_slopes_do_not_enter_the_gain():
    # The tables give shapes only, so a balun curve drawn at twice the slope leaves the small-signal gain alone.
    steep = synthetic(if_table=table(0.5 * GRID, 0.6 * GRID), output_table=table(2.0 * GRID, 3.0 * GRID))
    assert model.conversion_gain(steep, -80.0)["gain_db"] == pytest.approx(
        model.conversion_gain(synthetic(), -80.0)["gain_db"], abs=1e-6)


def test_usb_power_is_the_tone_plus_the_gain():
    found = synthetic()
    expected = available_dbm(usb_volts(-80.0))
    assert model.usb_dbm(found, -80.0) == pytest.approx(expected, abs=0.002)


# IF pair

def test_undegenerated_pair_is_a_tanh():
    thermal = model.thermal_voltage(27.0)
    drive = numpy.array([-3.0, -1.0, -0.2, 0.2, 1.0, 3.0]) * 2 * thermal
    current = model.degenerated_pair(drive, SIDE_A, SIDE_A / thermal, 27.0)
    assert current == pytest.approx(2 * SIDE_A * numpy.tanh(drive / (2 * thermal)), rel=1e-9)


def test_degenerated_pair_meets_a_hand_solved_point():
    # with 100 ohm of degeneration, a differential current of I needs 2 VT atanh(1/2) + 100 ohm x I
    thermal = model.thermal_voltage(27.0)
    resistance = 100.0
    gm = 1 / (thermal / SIDE_A + resistance)
    drive = 2 * thermal * math.atanh(0.5) + resistance * SIDE_A
    print(f"drive {drive * 1e3:.3f} mV for {SIDE_A * 1e3:.1f} mA")
    assert model.degenerated_pair(drive, SIDE_A, gm, 27.0) == pytest.approx(SIDE_A, rel=1e-9)
    assert model.degenerated_pair(-drive, SIDE_A, gm, 27.0) == pytest.approx(-SIDE_A, rel=1e-9)
    assert model.degenerated_pair(1e-7, SIDE_A, gm, 27.0) / 1e-7 == pytest.approx(gm, rel=1e-5)


def test_pair_compression_at_two_vt():
    # The core sees 2 VT peak, so the pair gives 2 I tanh(cos) against a linear 2 I cos.
    thermal = model.thermal_voltage(27.0)
    if_dbm = available_dbm(2 * thermal / IF_BALUN)
    terms = model.conversion_gain(bare_pair(), if_dbm)
    expected = 20 * math.log10(fundamental_of(numpy.tanh))
    print(f"compression {terms['compression_db']:.4f} dB at {if_dbm:.2f} dBm, {expected:.4f} dB by hand")
    assert terms["compression_db"] == pytest.approx(expected, abs=0.002)


def test_pair_with_gm_above_i_over_vt_is_refused():
    thermal = model.thermal_voltage(27.0)
    with pytest.raises(model.ParameterError, match="above I/VT"):
        model.degenerated_pair(0.01, SIDE_A, 1.01 * SIDE_A / thermal, 27.0)


# output balun

def test_output_balun_compression_counts_both_sidebands():
    # With the load equal at lo_hz - if_hz and lo_hz + if_hz, the output balun sees two tones of amplitude A, and
    # y = x + c x^3 gives each of them A (1 + 9/4 c A^2).
    cubic = -1.25
    x = 0.4 * GRID
    linear = synthetic()
    bent = synthetic(output_table=table(x, x + cubic * x ** 3))
    if_dbm = available_dbm(0.2 / (IF_BALUN * 2 / math.pi * CORE_GM_S * LOAD_RF))
    straight = model.conversion_gain(linear, if_dbm)
    mix = available_amplitude(if_dbm) * 10 ** (sum(straight[name] for name in (
        "if_balun_db", "core_db", "load_pole_db", "switching_db", "compression_db")) / 20)
    found = model.conversion_gain(bent, if_dbm)["compression_db"] - straight["compression_db"]
    expected = 20 * math.log10(1 + 2.25 * cubic * mix ** 2)
    print(f"output balun compression {found:.3f} dB at {mix:.3f} V a sideband, {expected:.3f} dB with both sidebands")
    assert found == pytest.approx(expected, abs=0.02)


# switching

def test_sign_steering_switches_fully():
    found = synthetic()
    factor = model.switching_factor(found)
    print(f"switching factor {factor:.7f}")
    assert factor == pytest.approx(1.0, abs=1e-4)
    assert model.switching_factor(found, lo_dbm=-20.0) == pytest.approx(1.0, abs=1e-4)


def test_soft_steering_gives_the_fundamental_of_tanh():
    # A linear LO balun and a pole of 0.9 put 0.9 x 0.5 x 0.632 V peak at the quad, and the steering is tanh(v / 0.2 V).
    crest = 0.9 * LO_PER_EMF * 2 * available_amplitude(0.0)
    width = 0.2
    found = synthetic(lo_pole=0.9, steering_table=table(GRID, numpy.tanh(GRID / width)))
    expected = fundamental_of(lambda cosine: numpy.tanh(crest / width * cosine)) / (4 / math.pi)
    factor = model.switching_factor(found)
    print(f"switching factor {factor:.5f}, {expected:.5f} by hand")
    assert factor == pytest.approx(expected, rel=1e-4)


def test_lo_pole_scales_a_linear_steering():
    crest = LO_PER_EMF * 2 * available_amplitude(-20.0)
    for pole in (0.5, 0.25):
        found = synthetic(lo_pole=pole, steering_table=table(GRID, GRID))
        assert model.switching_factor(found, -20.0) == pytest.approx(pole * crest / (4 / math.pi), rel=1e-6)


# LO feedthrough

@pytest.mark.parametrize("steering", ["sign", "soft"])
def test_in_phase_term_is_twice_the_imbalance_over_the_signal(steering):
    # The steering's fundamental carries dI to the LO as (4/pi) dI and the IF current I_s to the upper sideband as
    # (2/pi) I_s, so the LO is 2 dI / I_s of the sideband times the LO chain over the RF chain.
    shape = table(SIGN_X, SIGN_Y) if steering == "sign" else table(GRID, numpy.tanh(GRID / 0.2))
    imbalance = 1e-6
    terms = model.lo_feedthrough(synthetic(imbalance_a=imbalance, steering_table=shape))
    chain = (LOAD_LO * OUTPUT_LO * MATCH_LO) / (LOAD_RF * OUTPUT_RF * MATCH_RF)
    expected = 20 * math.log10(2 * imbalance / signal_current(-60.0) * chain)
    print(f"{steering} steering: in-phase {terms['in_phase_dbc']:.4f} dBc, {expected:.4f} dBc by hand")
    assert terms["in_phase_dbc"] == pytest.approx(expected, abs=0.002)
    assert terms["lo_ft_dbc"] == pytest.approx(expected, abs=0.002)


def test_imbalance_sign_flips_the_in_phase_phasor():
    # tanh(b cos) of the smooth steering has its fundamental in phase with the LO
    crest = quad_crest()
    plus = model.lo_current(synthetic(imbalance_a=2e-6, lo_pole=0.9, steering_table=smooth_steering()))["in_phase"]
    minus = model.lo_current(synthetic(imbalance_a=-2e-6, lo_pole=0.9, steering_table=smooth_steering()))["in_phase"]
    expected = 2e-6 * fundamental_of(lambda cosine: numpy.tanh(crest / SMOOTH_WIDTH * cosine))
    print(f"in-phase {plus.real * 1e6:+.5f} {plus.imag * 1e6:+.5f}j uA, {expected * 1e6:+.5f} uA by hand")
    assert plus.real == pytest.approx(expected, rel=1e-4)
    assert abs(plus.imag) < 1e-6 * abs(plus)
    assert minus == pytest.approx(-plus, rel=1e-9)


@pytest.mark.parametrize("imbalance, shift", [(3e-6, -3e-6), (-3e-6, 3e-6)])
def test_equal_and_opposite_tone_shift_cancels(imbalance, shift):
    terms = model.lo_feedthrough(synthetic(imbalance_a=imbalance, tone_shift_a=shift))
    print(f"imbalance {imbalance * 1e6:+.1f} uA, tone shift {shift * 1e6:+.1f} uA: {terms['in_phase_dbc']:.1f} dBc")
    assert terms["in_phase_dbc"] < -200


def test_tone_shift_of_the_same_sign_adds():
    alone = model.lo_feedthrough(synthetic(imbalance_a=1e-6))["in_phase_dbc"]
    doubled = model.lo_feedthrough(synthetic(imbalance_a=1e-6, tone_shift_a=1e-6))["in_phase_dbc"]
    assert doubled - alone == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_settled_tone_shift_leaves_the_lo_term():
    record = model.lo_feedthrough(synthetic(imbalance_a=1e-6, tone_shift_a=1e-6))
    settled = model.lo_feedthrough(synthetic(imbalance_a=1e-6, tone_shift_a=1e-6, tone_shift_settled_a=-5e-6))
    print(f"record window only: {record['in_phase_dbc']:.3f} dBc, with a settled shift of -5 uA: {settled['in_phase_dbc']:.3f} dBc")
    assert settled == record


def quad_lo_volts(capacitance, lo_hz=5.51e9):
    """LO at rf_out from a crossed Cbc difference: (C/2) dv/dt of the LO at the quad, through the LO chain."""
    return capacitance / 2 * 2 * math.pi * lo_hz * quad_crest() * LOAD_LO * OUTPUT_LO * MATCH_LO


def test_quad_cbc_term_has_known_size():
    capacitance = 2e-15
    terms = model.lo_feedthrough(synthetic(imbalance_a=0.0, lo_pole=0.9, quad_cbc_diff_f=capacitance))
    expected = 20 * math.log10(quad_lo_volts(capacitance) / usb_volts(-60.0))
    print(f"quad Cbc term {terms['quad_cbc_dbc']:.4f} dBc, {expected:.4f} dBc by hand")
    assert terms["quad_cbc_dbc"] == pytest.approx(expected, abs=0.002)
    assert terms["lo_ft_dbc"] == pytest.approx(expected, abs=0.002)


def test_quad_cbc_term_scales_with_omega_and_capacitance():
    base = model.lo_feedthrough(synthetic(imbalance_a=0.0, quad_cbc_diff_f=1e-15))["quad_cbc_dbc"]
    wider = model.lo_feedthrough(synthetic(imbalance_a=0.0, quad_cbc_diff_f=2e-15))["quad_cbc_dbc"]
    faster = model.lo_feedthrough(synthetic(imbalance_a=0.0, quad_cbc_diff_f=1e-15, lo_hz=11.02e9))["quad_cbc_dbc"]
    assert wider - base == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert faster - base == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_quad_cbc_term_is_in_quadrature_with_the_in_phase_term():
    found = synthetic(imbalance_a=1e-6, quad_cbc_diff_f=1e-15, steering_table=smooth_steering())
    currents = model.lo_current(found)
    ratio = currents["quad_cbc"] / currents["in_phase"]
    print(f"quad Cbc against in-phase: {abs(ratio):.4f} at {math.degrees(numpy.angle(ratio)):+.4f} degrees")
    assert abs(numpy.angle(ratio)) == pytest.approx(math.pi / 2, abs=1e-6)
    flipped = model.lo_current(synthetic(imbalance_a=1e-6, quad_cbc_diff_f=-1e-15))["quad_cbc"]
    assert flipped == pytest.approx(-currents["quad_cbc"], rel=1e-9)


def test_equal_quadrature_terms_add_in_power():
    # The smooth steering carries dI to the LO as dI F(b), equal to (C/2) omega V_lo when dI = (C/2) omega V_lo / F(b).
    capacitance = 2e-15
    crest = quad_crest()
    steering = fundamental_of(lambda cosine: numpy.tanh(crest / SMOOTH_WIDTH * cosine))
    imbalance = capacitance / 2 * 2 * math.pi * 5.51e9 * crest / steering
    terms = model.lo_feedthrough(synthetic(imbalance_a=imbalance, lo_pole=0.9, quad_cbc_diff_f=capacitance,
                                           steering_table=smooth_steering()))
    print(f"in-phase {terms['in_phase_dbc']:.4f}, quad Cbc {terms['quad_cbc_dbc']:.4f}, total {terms['lo_ft_dbc']:.4f} dBc")
    assert terms["quad_cbc_dbc"] == pytest.approx(terms["in_phase_dbc"], abs=0.002)
    assert terms["lo_ft_dbc"] - terms["in_phase_dbc"] == pytest.approx(10 * math.log10(2), abs=0.002)


def test_emitter_node_term_has_known_size():
    # The emitter table 0.8 - 0.1 v^2 moves at 0.1 V^2 omega sin(2 theta) under V cos(theta); steered by sign(cos),
    # 2 sin(theta) |cos(theta)| has a fundamental of 8 / (3 pi).
    capacitance = 1e-15
    crest = quad_crest()
    found = synthetic(imbalance_a=0.0, lo_pole=0.9, emitter_cap_diff_f=capacitance)
    current = capacitance * 0.1 * crest ** 2 * 2 * math.pi * 5.51e9 * 8 / (3 * math.pi)
    expected = 20 * math.log10(current * LOAD_LO * OUTPUT_LO * MATCH_LO / usb_volts(-60.0))
    terms = model.lo_feedthrough(found)
    print(f"emitter-node term {terms['emitter_node_dbc']:.4f} dBc, {expected:.4f} dBc by hand")
    assert terms["emitter_node_dbc"] == pytest.approx(expected, abs=0.002)


def test_common_mode_term_adds_in_power():
    # 0.01 of the 0.632 V EMF at mix, times 0.1 to rf_out
    common = 0.01 * 2 * available_amplitude(0.0) * 0.1
    imbalance = common / (4 / math.pi * LOAD_LO * OUTPUT_LO * MATCH_LO)
    terms = model.lo_feedthrough(synthetic(imbalance_a=imbalance, cm_lo_per_emf=0.01, output_cm_gain=0.1))
    assert terms["common_mode_dbc"] == pytest.approx(20 * math.log10(common / usb_volts(-60.0)), abs=0.002)
    assert terms["lo_ft_dbc"] - terms["in_phase_dbc"] == pytest.approx(10 * math.log10(2), abs=0.002)


def ripple_parts(coupling):
    """Cosine and sine parts of the ripple term for a coupling k under the smooth steering."""
    # The ripple -0.05 V^2 cos(2 theta) reaches the bases as k times that, with an imaginary k turning it into
    # +0.05 |k| V^2 sin(2 theta); g_m makes it a current and tanh(b cos theta) steers it.
    crest = quad_crest()
    size = CORE_GM_S * 0.05 * crest ** 2
    b = crest / SMOOTH_WIDTH
    cosine_part = -size * coupling.real * fundamental_of(lambda c: (2 * c ** 2 - 1) * numpy.tanh(b * c))
    sine_part = size * coupling.imag * 2 * period_mean(lambda c: 2 * (1 - c ** 2) * c * numpy.tanh(b * c))
    return cosine_part, sine_part


@pytest.mark.parametrize("coupling", [0.2, 0.2j, -0.1 + 0.3j])
def test_ripple_term_has_known_phasor(coupling):
    found = synthetic(imbalance_a=0.0, lo_pole=0.9, steering_table=smooth_steering(),
                      ripple_coupling_re=coupling.real, ripple_coupling_im=coupling.imag)
    current = model.lo_current(found)["emitter_node"]
    cosine_part, sine_part = ripple_parts(complex(coupling))
    # a sine part shows as a negative imaginary amplitude against the cosine reference
    expected = complex(cosine_part, -sine_part)
    print(f"coupling {coupling}: ripple term {current * 1e6:.5f} uA, {expected * 1e6:.5f} uA by hand")
    assert current == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("coupling", [0.2, -0.2])
def test_matching_imbalance_cancels_a_real_ripple_term(coupling):
    crest = quad_crest()
    steering = fundamental_of(lambda cosine: numpy.tanh(crest / SMOOTH_WIDTH * cosine))
    imbalance = -ripple_parts(complex(coupling))[0] / steering
    terms = model.lo_feedthrough(synthetic(imbalance_a=imbalance, lo_pole=0.9, steering_table=smooth_steering(),
                                           ripple_coupling_re=coupling))
    print(f"coupling {coupling:+.1f}: in-phase {terms['in_phase_dbc']:.2f}, ripple {terms['emitter_node_dbc']:.2f}, "
          f"total {terms['lo_ft_dbc']:.2f} dBc")
    assert terms["in_phase_dbc"] == pytest.approx(terms["emitter_node_dbc"], abs=0.002)
    assert terms["lo_ft_dbc"] < terms["in_phase_dbc"] - 60


# intermodulation

def test_oip3_of_a_bare_pair_is_4vt_at_the_core():
    # tanh(v / 2 VT) has a3 / a1 = -1 / (12 VT^2), so its IIP3 amplitude sqrt(4 / (3 |a3 / a1|)) is 4 VT
    found = bare_pair()
    iip3 = available_dbm(4 * model.thermal_voltage(27.0) / IF_BALUN)
    small = model.conversion_gain(found, -80.0)["gain_db"]
    oip3 = model.oip3_dbm(found)
    print(f"OIP3 {oip3:.3f} dBm, IIP3 {oip3 - small:.3f} dBm against {iip3:.3f} dBm by hand")
    assert oip3 - small == pytest.approx(iip3, abs=0.005)


def test_equal_if_balun_cubic_lowers_oip3_by_3_db():
    # The IF balun sees twice input_per_emf of the available amplitude and the core 0.8 of it, so an IF balun cubic of
    # 0.8^2 / (2 x 0.5)^2 of the pair's matches it, and the two add in amplitude.
    thermal = model.thermal_voltage(27.0)
    cubic = -(IF_BALUN / (2 * 0.5)) ** 2 / (12 * thermal ** 2)
    x = 0.06 * GRID
    bent = bare_pair(if_table=table(x, x + cubic * x ** 3))
    drop = model.oip3_dbm(bare_pair()) - model.oip3_dbm(bent)
    print(f"OIP3 falls {drop:.3f} dB with an equal IF balun cubic")
    assert drop == pytest.approx(10 * math.log10(2), abs=0.005)


def test_output_balun_cubic_counts_both_sidebands():
    # Four tones at the balun (both sidebands of both IF tones, load equal at each) give an IM3 of 9/4 a3 A^3 at
    # lo_hz + 2 f1 - f2, three times the 3/4 a3 A^3 of the upper pair alone.
    thermal = model.thermal_voltage(27.0)
    to_output = IF_BALUN * 2 / math.pi * (SIDE_A / thermal) * LOAD_RF
    cubic = -(IF_BALUN / to_output) ** 2 / (12 * thermal ** 2)
    x = 0.35 * GRID
    bent = bare_pair(output_table=table(x, x + cubic * x ** 3))
    drop = model.oip3_dbm(bare_pair()) - model.oip3_dbm(bent)
    print(f"OIP3 falls {drop:.3f} dB with the output balun cubic")
    assert drop == pytest.approx(10 * math.log10(4), abs=0.005)


def test_im3_at_30_db_below_the_intercept():
    found = bare_pair()
    iip3 = available_dbm(4 * model.thermal_voltage(27.0) / IF_BALUN)
    assert model.im3_dbc(found, iip3 - 30.0) == pytest.approx(-60.0, abs=0.005)


def test_im3_agrees_with_a_two_tone_tanh():
    # two tones 30 dB under the intercept at the core, through 2 I tanh(v / 2 VT), over one common period
    thermal = model.thermal_voltage(27.0)
    iip3 = available_dbm(4 * thermal / IF_BALUN)
    amplitude = IF_BALUN * available_amplitude(iip3 - 30.0)
    theta = 2 * math.pi * numpy.arange(8192) / 8192
    current = numpy.tanh(amplitude * (numpy.cos(10 * theta) + numpy.cos(11 * theta)) / (2 * thermal))
    spectrum = numpy.abs(numpy.fft.rfft(current))
    two_tone = 20 * math.log10(spectrum[12] / spectrum[11])
    found = model.im3_dbc(bare_pair(), iip3 - 30.0)
    print(f"IM3 {found:.3f} dBc from the intercept, {two_tone:.3f} dBc from two tones")
    assert found == pytest.approx(two_tone, abs=0.05)


# noise

def test_output_noise_has_a_hand_value():
    # (2/pi) 10 nV x 300/400 x 0.5 x 0.9 converted, 2 nV at rest, added in power into 50 ohm
    converted = 2 / math.pi * 10e-9 * LOAD_RF / LOAD_IF * OUTPUT_RF * MATCH_RF
    expected = 10 * math.log10((converted ** 2 + 2e-9 ** 2) / 50 / 1e-3)
    found = model.output_noise_dbm_hz(synthetic())
    print(f"output noise {found:.3f} dBm/Hz, {expected:.3f} dBm/Hz by hand")
    assert found == pytest.approx(expected, abs=0.002)


@pytest.mark.parametrize("core, rest, expected", [(1e-15, 2e-9, -160.969), (1e-9, 1e-15, -180.347)])
def test_each_noise_part_alone(core, rest, expected):
    # 2 nV/rtHz into 50 ohm is 8e-20 W/Hz, and 1 nV/rtHz at the core reaches rf_out as 0.2149 nV/rtHz
    found = model.output_noise_dbm_hz(synthetic(core_noise_if=core, output_noise_rf=rest))
    assert found == pytest.approx(expected, abs=0.002)


# DAC gaps and the trimmed residual

def test_binary_dac_has_a_gap_of_one_step():
    assert model_bench.widest_gap(weight_points(0.3e-6, BINARY, -1.0)) == pytest.approx(1e-6, rel=1e-6)


@pytest.mark.parametrize("scale, other", [(2.0, -0.5), (1.0, -2.0)])
def test_widest_gap_is_the_coarser_sign_in_either_order(scale, other):
    points = weight_points(0.3e-6, [scale * weight for weight in BINARY], other)
    gap = model_bench.widest_gap(points)
    print(f"steps of {scale:.0f} uA on the plus sign, {scale * abs(other):.0f} uA on the minus sign: gap {gap * 1e6:.3f} uA")
    assert gap == pytest.approx(2e-6, rel=1e-6)


@pytest.mark.parametrize("weights, expected", [
    ([1, 2, 4, 8, 16, 40], 9),
    ([1, 2, 4, 8, 20, 32], 5),
    ([1, 2, 4, 12, 12, 32], 5),
])
def test_wrong_bit_weight_leaves_a_wider_gap(weights, expected):
    # A heavy bit jumps past the codes below it, so 40 LSB in bit 5 leaves nothing between 31 and 40. Bit 4 with a
    # cell on the bit 3 pin weighs 12 and 12, so 7 to 12 is open.
    gap = model_bench.widest_gap(weight_points(0.0, [1e-6 * weight for weight in weights], -1.0))
    print(f"bit weights {weights}: gap {gap * 1e6:.3f} uA")
    assert gap == pytest.approx(expected * 1e-6, rel=1e-6)


def test_missing_weight_point_is_refused():
    points = weight_points(0.0, BINARY, -1.0)
    del points[(0, 8)]
    with pytest.raises(trim.TrimError, match="missing"):
        model_bench.widest_gap(points)


def test_trim_residual_is_the_in_phase_term_of_half_the_gap():
    # an offset of gap / 2 leaves (4/pi) gap / 2 of LO against the (2/pi) I_s of the sideband
    found = synthetic(imbalance_a=5e-6)
    gap = 1e-6
    chain = (LOAD_LO * OUTPUT_LO * MATCH_LO) / (LOAD_RF * OUTPUT_RF * MATCH_RF)
    expected = 20 * math.log10(gap / signal_current(-60.0) * chain)
    residual = model_bench.trim_residual_dbc(found, gap)
    print(f"residual {residual:.4f} dBc for a 1 uA gap, {expected:.4f} dBc by hand")
    assert residual == pytest.approx(expected, abs=0.002)
    assert residual == pytest.approx(model.lo_feedthrough(synthetic(imbalance_a=gap / 2))["in_phase_dbc"], abs=1e-9)


def test_heavy_bit_raises_the_trim_residual():
    found = synthetic()
    weights = list(BINARY)
    weights[5] = 40e-6
    binary = model_bench.trim_residual_dbc(found, model_bench.widest_gap(weight_points(0.0, BINARY, -1.0)))
    heavy = model_bench.trim_residual_dbc(found, model_bench.widest_gap(weight_points(0.0, weights, -1.0)))
    print(f"residual {binary:.3f} dBc binary, {heavy:.3f} dBc with a heavy bit 5")
    assert heavy - binary == pytest.approx(20 * math.log10(9), abs=1e-6)


# refusals

def test_complete_mapping_is_accepted():
    found = synthetic(imbalance_a=-2e-6, tone_shift_a=-1e-7, quad_cbc_diff_f=-1e-15, emitter_cap_diff_f=-1e-15,
                      temp_c=-40.0)
    assert found.rf_hz == pytest.approx(5.8e9)


def test_missing_name_is_refused():
    mapping = values()
    del mapping["match_lo"]
    with pytest.raises(model.ParameterError, match="missing parameters: match_lo"):
        model.Parameters.from_mapping(mapping)


def test_unknown_name_is_refused():
    with pytest.raises(model.ParameterError, match="unknown parameters: match_if"):
        model.Parameters.from_mapping(values(match_if=0.9))


@pytest.mark.parametrize("name, value", [("core_gm_s", math.nan), ("load_rf_ohm", math.inf), ("output_rf", "0.5"),
                                         ("input_per_emf", True), ("imbalance_a", None)])
def test_garbled_value_is_refused(name, value):
    with pytest.raises(model.ParameterError, match=name):
        synthetic(**{name: value})


@pytest.mark.parametrize("name", ["load_rf_ohm", "output_rf", "core_side_a", "lo_pole", "core_noise_if"])
@pytest.mark.parametrize("value", [-1.0, 0.0])
def test_non_positive_value_is_refused(name, value):
    with pytest.raises(model.ParameterError, match=f"{name} must be positive"):
        synthetic(**{name: value})


def test_temperature_outside_the_range_is_refused():
    with pytest.raises(model.ParameterError, match="temp_c"):
        synthetic(temp_c=200.0)


def test_table_field_that_is_not_a_table_is_refused():
    with pytest.raises(model.ParameterError, match="output_table is not a table"):
        synthetic(output_table=(tuple(GRID), tuple(GRID)))


@pytest.mark.parametrize("x, y, message", [
    ((-2, -1, 0, 1, 2, 3, 4, 5, 6), (0, 1, 2, 3, 4, 5, 6, 7), "nine or more"),
    ((-4, -3, -2, -1, 0, 1, 2, 3), (0, 1, 2, 3, 4, 5, 6, 7), "nine or more"),
    ((-4, -3, -2, -1, 0, 1, 3, 2, 4), tuple(range(9)), "does not rise"),
    ((-4, -3, -2, -1, 0, 1, 2, 2, 4), tuple(range(9)), "does not rise"),
    (tuple(range(1, 10)), tuple(range(9)), "both signs"),
    (tuple(range(-8, 1)), tuple(range(9)), "both signs"),
    ((-4, -3, -2, -1, 0, 1, 2, math.nan, 4), tuple(range(9)), "NaN"),
    ((-4, -3, -2, -1, 0, 1, 2, 3, 4), (0, 1, 2, 3, math.nan, 5, 6, 7, 8), "NaN"),
    ((-4, -3, -2, -1, 0, 1, 2, 3, 4), (0, 1, 2, 3, math.inf, 5, 6, 7, 8), "infinite"),
])
def test_bad_table_is_refused(x, y, message):
    with pytest.raises(model.ParameterError, match=message):
        model.Table(x, y)


def test_table_without_points_near_zero_is_refused():
    sparse = model.Table((-1.0, -0.9, -0.8, -0.7, 0.0, 0.7, 0.8, 0.9, 1.0), (-1.0, -0.9, -0.8, -0.7, 0.0, 0.7, 0.8, 0.9, 1.0))
    with pytest.raises(model.ParameterError, match="too few points near zero"):
        sparse.slope()


def test_drive_beyond_a_table_is_refused():
    found = synthetic()
    with pytest.raises(model.ParameterError, match="beyond"):
        found.if_table(0.6)
    with pytest.raises(model.ParameterError, match="beyond"):
        model.conversion_gain(found, if_dbm=10.0)
    with pytest.raises(model.ParameterError, match="beyond"):
        model.lo_feedthrough(found, lo_dbm=12.0)


# phases and sizes of the LO terms against the in-phase term, on an unequal quad

def phasor_of(function, points=200000):
    """Complex first-harmonic amplitude of function(theta) against cos(theta), as the model's fundamental takes it."""
    theta = (numpy.arange(points) + 0.5) * 2 * math.pi / points
    return 2 * numpy.mean(function(theta) * numpy.exp(-1j * theta))


def in_phase_reference(imbalance=1e-6):
    """The in-phase current of a positive imbalance under the smooth steering, a positive real phasor."""
    found = synthetic(imbalance_a=imbalance, lo_pole=0.9, steering_table=smooth_steering())
    current = model.lo_current(found)["in_phase"]
    assert current.real > 0 and abs(current.imag) < 1e-6 * abs(current)
    return current


@pytest.mark.parametrize("capacitance", [2e-15, -2e-15])
def test_quad_cbc_current_has_its_known_phasor(capacitance):
    # C(lo_p, mix_p) + C(lo_n, mix_n) above the crossed pair injects (C/2) dv/dt into mix_p, which is the
    # opposite of a collector current drawn from it: -(C/2) d(V cos)/dt = (C/2) omega V sin, a phasor of -j.
    crest = quad_crest()
    found = synthetic(imbalance_a=0.0, lo_pole=0.9, quad_cbc_diff_f=capacitance, steering_table=smooth_steering())
    current = model.lo_current(found)["quad_cbc"]
    expected = -1j * capacitance / 2 * 2 * math.pi * 5.51e9 * crest
    ratio = current / in_phase_reference()
    print(f"quad Cbc {capacitance * 1e15:+.1f} fF: {current * 1e6:.5f} uA, {expected * 1e6:.5f} uA by hand, "
          f"{math.degrees(numpy.angle(ratio)):+.2f} degrees from the in-phase term")
    assert current == pytest.approx(expected, rel=1e-3)
    assert math.degrees(numpy.angle(ratio)) == pytest.approx(-90.0 if capacitance > 0 else 90.0, abs=0.01)


@pytest.mark.parametrize("capacitance", [1e-15, -1e-15])
def test_emitter_node_current_has_its_known_phasor(capacitance):
    # The extra capacitance on pair_p draws C dv_e/dt through the quad like more IF current on that side, so it is
    # steered as the imbalance is. Under V cos theta the table 0.8 - 0.1 v^2 moves at 0.1 V^2 omega sin(2 theta).
    crest = quad_crest()
    found = synthetic(imbalance_a=0.0, lo_pole=0.9, emitter_cap_diff_f=capacitance, steering_table=smooth_steering())
    current = model.lo_current(found)["emitter_node"]
    rate = 0.1 * crest ** 2 * 2 * math.pi * 5.51e9
    expected = capacitance * rate * phasor_of(lambda theta: numpy.sin(2 * theta) * numpy.tanh(crest / SMOOTH_WIDTH
                                                                                               * numpy.cos(theta)))
    ratio = current / in_phase_reference()
    print(f"emitter node {capacitance * 1e15:+.1f} fF: {current * 1e6:.5f} uA, {expected * 1e6:.5f} uA by hand, "
          f"{math.degrees(numpy.angle(ratio)):+.2f} degrees from the in-phase term")
    assert current == pytest.approx(expected, rel=1e-3)
    assert math.degrees(numpy.angle(ratio)) == pytest.approx(-90.0 if capacitance > 0 else 90.0, abs=0.5)


UNEVEN = 0.3  # second-order term of the LO balun's static curve, per volt


@pytest.mark.parametrize("curvature", [0.05, -0.05])
def test_unequal_quad_current_has_its_known_phasor(curvature):
    # Pairs that steer at offsets +-d leave a mean steering toward mix_p even in the LO, here c v^2. The balun's
    # curve x + a x^2 makes the LO A cos + B + B cos 2 with B = a A^2 / 2, whose square has a fundamental of
    # 3 A B cos, so the two sides' 2 I of current give 2 I c 3 A B in phase with the LO.
    drive = LO_PER_EMF * 2 * available_amplitude(0.0)
    lo_curve = table(GRID, GRID + UNEVEN * GRID ** 2)
    found = synthetic(imbalance_a=0.0, lo_pole=1.0, lo_table=lo_curve, steering_table=smooth_steering(),
                      quad_offset_table=table(GRID, curvature * GRID ** 2))
    current = model.lo_current(found)["quad_offset"]
    amplitude, offset = drive, UNEVEN * drive ** 2 / 2
    expected = 2 * SIDE_A * curvature * 3 * amplitude * offset
    print(f"unequal quad, c = {curvature:+.2f}: {current * 1e6:.5f} uA, {expected * 1e6:.5f} uA by hand")

    # the model's LO keeps a pole far above the LO, which turns the second harmonic by about two degrees
    assert abs(current) == pytest.approx(abs(expected), rel=0.02)
    assert math.degrees(numpy.angle(current / expected)) == pytest.approx(0.0, abs=2.0)


def test_unequal_quad_with_an_even_lo_leaks_nothing():
    found = synthetic(imbalance_a=0.0, lo_pole=1.0, steering_table=smooth_steering(),
                      quad_offset_table=table(GRID, 0.05 * GRID ** 2))
    current = model.lo_current(found)["quad_offset"]
    print(f"unequal quad under an even LO: {abs(current) * 1e9:.3g} nA")
    assert abs(current) < 1e-6 * 2 * SIDE_A * 0.05


def test_unequal_quad_term_is_counted_in_the_total():
    drive = LO_PER_EMF * 2 * available_amplitude(0.0)
    lo_curve = table(GRID, GRID + UNEVEN * GRID ** 2)
    expected = 2 * SIDE_A * 0.05 * 3 * drive * UNEVEN * drive ** 2 / 2
    found = synthetic(imbalance_a=1e-12, lo_pole=1.0, lo_table=lo_curve, steering_table=smooth_steering(),
                      quad_offset_table=table(GRID, 0.05 * GRID ** 2))
    terms = model.lo_feedthrough(found)
    by_hand = 20 * math.log10(expected * LOAD_LO * OUTPUT_LO * MATCH_LO / usb_volts(-60.0))
    print(f"quad offset {terms['quad_offset_dbc']:.3f} dBc, total {terms['lo_ft_dbc']:.3f} dBc, {by_hand:.3f} dBc by hand")
    assert terms["quad_offset_dbc"] == pytest.approx(by_hand, abs=0.2)
    assert terms["lo_ft_dbc"] == pytest.approx(terms["quad_offset_dbc"], abs=0.01)
