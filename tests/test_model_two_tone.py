"""Two-tone cascade of the behavioural model"""

import dataclasses
import math
import tomllib

import numpy
import pytest

from fenmix import kit, model

CASES = kit.ROOT / "tests" / "cases"


def load_case(name):
    """A case file, merged over its base, as a mapping of scalars, table shapes and extra entries."""
    with open(CASES / name, "rb") as stream:
        case = tomllib.load(stream)
    if "base" in case:
        base = load_case(case.pop("base"))
        base["scalars"].update(case.pop("scalars", {}))
        base["tables"].update(case.pop("tables", {}))
        base.update(case)
        return base
    return case


def table(shape):
    x = numpy.linspace(-shape["span"], shape["span"], shape["points"])
    if "scale" in shape:
        y = shape["slope"] * numpy.tanh(x / shape["scale"])
    else:
        y = shape["slope"] * (x + shape["cubic"] * x ** 3)
    return model.Table(tuple(x), tuple(y))


def parameters(case, **tables):
    """Parameters of a case, with the cubic term of any table named given."""
    shapes = {name: dict(shape) for name, shape in case["tables"].items()}
    for name, cubic in tables.items():
        shapes[name]["cubic"] = cubic
    return model.Parameters.from_mapping(case["scalars"] | {name: table(shape) for name, shape in shapes.items()})


def volts(dbm):
    return math.sqrt(2 * model.LOAD_OHM * 1e-3 * 10 ** (dbm / 10))


def sideband_amplitude(found, tone_dbm):
    """Linear amplitude of each sideband tone at the mix outputs: the chain's gains and the steering's fundamental."""
    core = found.if_balun_gain * model.source_emf(tone_dbm) / 2
    steer = abs(model.fundamental(model.steering(found)))
    return core * found.core_gm_s * steer / 2 * found.load_rf_ohm


# known answers

def test_linear_cascade_has_no_im3():
    print("linear tables and a linear IF pair, two -30 dBm tones")
    found = parameters(load_case("two_tone_linear.toml"))
    result = model.two_tone(found, -30.0)
    print(f"tones {result['tone_low_dbm']:.3f} dBm, IM3 {result['im3_dbc']:.1f} dBc")
    assert result["im3_dbc"] < -150


def test_linear_cascade_gives_the_chain_gain():
    found = parameters(load_case("two_tone_linear.toml"))
    result = model.two_tone(found, -30.0)
    expected = 10 * math.log10((sideband_amplitude(found, -30.0) * found.output_rf * found.match_rf) ** 2
                               / (2 * model.LOAD_OHM) / 1e-3)
    print(f"tone {result['tone_low_dbm']:.4f} dBm against {expected:.4f} dBm from the chain")
    assert result["tone_low_dbm"] == pytest.approx(expected, abs=0.01)
    assert result["tone_high_dbm"] == pytest.approx(expected, abs=0.01)


def test_cubic_if_table_gives_three_quarters_a3_a_cubed():
    # A factor of 2 in the IM3 is 6 dB, so the 0.1 dB tolerance catches it.
    cubic, tone_dbm = 10.0, -20.0
    found = parameters(load_case("two_tone_linear.toml"), if_table=cubic)
    amplitude = found.input_per_emf * model.source_emf(tone_dbm)
    expected = model.db(0.75 * cubic * amplitude ** 2 / (1 + 2.25 * cubic * amplitude ** 2))
    result = model.two_tone(found, tone_dbm)
    print(f"IF-table cubic {cubic} /V^2 at {amplitude * 1e3:.2f} mV a tone: IM3 {result['im3_dbc']:.3f} dBc, "
          f"(3/4) a3 A^3 gives {expected:.3f} dBc")
    assert result["im3_low_dbm"] - result["tone_low_dbm"] == pytest.approx(expected, abs=0.1)
    assert result["im3_high_dbm"] - result["tone_high_dbm"] == pytest.approx(expected, abs=0.1)
    assert result["oip3_dbm"] == pytest.approx(result["tone_low_dbm"] - expected / 2, abs=0.05)


def test_cubic_output_table_counts_both_sidebands():
    # Each IM3 product has a second path through the lower sideband (u1 + l2 - l1 lands on
    # 2 u1 - u2 in phase), so the output balun's IM3 is (9/4) a3 A^3, three times the two-tone figure.
    cubic, tone_dbm = -0.5, -30.0
    found = parameters(load_case("two_tone_linear.toml"), output_table=cubic)
    amplitude = sideband_amplitude(found, tone_dbm)
    expected = model.db(2.25 * abs(cubic) * amplitude ** 2 / abs(1 + 6.75 * cubic * amplitude ** 2))
    result = model.two_tone(found, tone_dbm)
    print(f"output-table cubic {cubic} /V^2 at {amplitude * 1e3:.2f} mV a sideband tone: IM3 {result['im3_dbc']:.3f} dBc, "
          f"(9/4) a3 A^3 gives {expected:.3f} dBc")
    assert result["im3_dbc"] == pytest.approx(expected, abs=0.1)


def test_gilbert_pair_agrees_with_its_cubic_term():
    print("realistic IF pair, straight tables, two -45 dBm tones")
    case = load_case("two_tone_linear.toml")
    case["scalars"].update(core_side_a=2e-3, core_gm_s=0.028)
    found = parameters(case)
    result = model.two_tone(found, -45.0)
    cubic = model.im3_dbc(found, -45.0)
    print(f"two_tone {result['im3_dbc']:.3f} dBc, cubic term {cubic:.3f} dBc")
    assert result["im3_dbc"] == pytest.approx(cubic, abs=0.3)


# inputs that must fail

def test_garbled_tone_power_is_refused():
    case = load_case("two_tone_garbled.toml")
    found = parameters(case)
    print(f"tone_dbm = {case['tone_dbm']!r}")
    with pytest.raises(model.ParameterError, match="not a finite number"):
        model.two_tone(found, case["tone_dbm"])
    with pytest.raises(model.ParameterError, match="not a finite number"):
        model.two_tone(found, float("nan"))


def test_lo_off_the_grid_is_refused():
    found = parameters(load_case("two_tone_off_grid.toml"))
    with pytest.raises(model.ParameterError, match="not a whole number"):
        model.two_tone(found, -30.0)


def test_drive_past_the_if_table_is_refused():
    found = parameters(load_case("two_tone_linear.toml"))
    with pytest.raises(model.ParameterError, match="beyond the table"):
        model.two_tone(found, 0.0)


def test_a_mapping_is_not_parameters():
    found = parameters(load_case("two_tone_linear.toml"))
    with pytest.raises(model.ParameterError, match="needs Parameters"):
        model.two_tone(dataclasses.asdict(found), -30.0)
