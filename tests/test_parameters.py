"""Model parameter parsing on synthetic fixture output"""

import math

import numpy
import pytest

from fenmix import benches, kit, model, parameters

CASES = kit.ROOT / "tests" / "cases" / "model"
VT = 0.025865
POINTS = 48

FIGURES = {
    "side_p": 1.0005e-3, "side_n": 0.9995e-3, "quad_cbc": 0.5e-15,
    "input_per_emf": 0.48, "if_half": 0.4,
    "load_rf": 300.0, "output_rf": 0.5, "match_rf": 0.9, "load_lo": 310.0, "output_lo": 0.52, "match_lo": 0.85,
    "output_cm_gain": 0.01, "lo_input_per_emf": 0.49, "lo_gain_high": 0.72, "cm_lo_per_emf": 0.002,
    "emitter_cap_p": 30e-15, "emitter_cap_n": 29e-15,
    "ripple_p_re": -0.0125, "ripple_p_im": 0.004, "ripple_n_re": 0.0105, "ripple_n_im": -0.001,
    "core_voltage_gain": 8.0, "load_if": 400.0,
    "core_noise_if": 10e-9, "output_noise_rf": 2e-9,
    "tone_side_p": 1.0005e-3, "tone_side_n": 0.9995e-3,
}
WIRES = (0.1e-15, 0.05e-15)


def write_sweep(path, stop, vectors):
    """A wrdata file of a DC sweep from zero to stop, each vector a function of the swept value, beside its scale."""
    swept = numpy.linspace(0.0, stop, POINTS + 1)
    columns = []
    for vector in vectors:
        columns += [swept, vector(swept)]
    numpy.savetxt(path, numpy.column_stack(columns), fmt="% .6e")


def write_both(folder, name, stop, vectors):
    write_sweep(folder / f"{name}_up.txt", stop, vectors)
    write_sweep(folder / f"{name}_down.txt", -stop, vectors)


def write_fixture_sweeps(folder, mix_plus=None, pairs=None):
    """Sweep files of a part with linear baluns, a tanh IF pair and a quad that steers a tanh of the LO, and its tone record."""
    write_tone_record(folder)

    # the IF termination turns 4 mA into 0.2 V at if_in
    write_both(folder, "if_sweep", parameters.IF_SWEEP_A, [
        lambda amps: 50 * amps,
        lambda amps: 0.6 * 50 * amps,
        lambda amps: 2e-3 * numpy.tanh(0.6 * 50 * amps / (2 * VT)),
    ])

    # The plus imbalance pulls the mix outputs one way and the minus imbalance the other, by 50 mV when fully steered.
    lo = [lambda amps: 50 * amps, lambda amps: 0.8 * 50 * amps]
    emitter = lambda amps: 0.8 + 0.1 * (0.8 * 50 * amps) ** 2
    plus = mix_plus or (lambda amps: 1e-3 - 0.05 * numpy.tanh(0.8 * 50 * amps / 0.05))
    # a matched quad: pair_n steers toward mix_p exactly as pair_p steers away from it
    pairs = pairs or [lambda amps: numpy.tanh(0.8 * 50 * amps / 0.05), lambda amps: -numpy.tanh(0.8 * 50 * amps / 0.05)]
    write_both(folder, "lo_sweep_plus", parameters.LO_SWEEP_A, [*lo, plus, emitter, *pairs])
    write_both(folder, "lo_sweep_minus", parameters.LO_SWEEP_A,
               [*lo, lambda amps: 1e-3 + 0.05 * numpy.tanh(0.8 * 50 * amps / 0.05), emitter, *pairs])

    # the output balun moves ob_out 0.6 V a volt of mix differential
    write_both(folder, "output_sweep", parameters.OUTPUT_SWEEP_A, [lambda amps: 250 * amps, lambda amps: 0.6 * 250 * amps])


def write_tone_record(folder, record_a=1.2e-6, settled_a=1.1e-6, step=None, stop=None):
    """A tone record whose balance carries a 2 mA IF tone and its second harmonic on top of a DC level
    that steps from record_a to settled_a halfway to the settled window."""
    windows = parameters.tone_windows()
    step = step or 1 / (parameters.TONE_POINTS * benches.IF_HZ)
    stop = stop or windows["settled"][1]
    time = numpy.arange(0.0, stop + step / 2, step)
    tone = 2e-3 * numpy.sin(2 * math.pi * benches.IF_HZ * time) + 0.1e-3 * numpy.cos(4 * math.pi * benches.IF_HZ * time)
    level = numpy.where(time < windows["midway"][0], record_a, settled_a)
    numpy.savetxt(folder / "tone_balance.txt", numpy.column_stack([time, level + tone]), fmt="% .12e")


def collect(folder, figures=None):
    return parameters.collect(folder, FIGURES if figures is None else figures, WIRES, 27.0, 290e6, 5.51e9)


# printed figures

def test_scalars_reads_model_lines_only():
    found = parameters.scalars((CASES / "scalars.log").read_text())
    print(found)
    assert found == {"side_p": 1.0005e-3, "side_n": 0.9995e-3, "if_half": 0.4, "ripple_p_re": -0.0125}


@pytest.mark.parametrize("case", ["scalars_garbled.log", "scalars_nan.log", "scalars_infinite.log", "scalars_complex.log"])
def test_unreadable_figure_is_refused(case):
    with pytest.raises(parameters.MeasureError, match="if_half"):
        parameters.scalars((CASES / case).read_text())


def test_figure_with_two_words_is_not_taken(tmp_path):
    # A value of two words does not match a model line at all, so the figure goes missing and collect names it.
    write_fixture_sweeps(tmp_path)
    text = (CASES / "scalars.log").read_text().replace("model if_half 4.000000e-01", "model if_half 4.000000e-01 V")
    found = parameters.scalars(text)
    assert "if_half" not in found
    figures = {**FIGURES, **found}
    del figures["if_half"]
    with pytest.raises(parameters.MeasureError, match="printed no if_half"):
        collect(tmp_path, figures)


# sweep files

def test_sweep_columns_are_the_values():
    drive, response = parameters.read_columns(CASES / "sweep_up.txt", 2)
    assert list(drive) == pytest.approx([0.0, 0.05, 0.1, 0.15, 0.2])
    assert list(response) == pytest.approx([0.0, 0.03, 0.06, 0.09, 0.12])


def test_missing_sweep_file_is_refused():
    with pytest.raises(parameters.MeasureError, match="sweep_sideways.txt was not written"):
        parameters.read_columns(CASES / "sweep_sideways.txt", 2)


@pytest.mark.parametrize("case, count", [("sweep_three_vectors.txt", 2), ("sweep_up.txt", 3), ("sweep_up.txt", 1),
                                         ("sweep_garbled.txt", 2), ("sweep_ragged.txt", 2), ("sweep_one_row.txt", 2)])
def test_wrong_or_garbled_sweep_file_is_refused(case, count):
    with pytest.raises(parameters.MeasureError, match=case):
        parameters.read_columns(CASES / case, count)


def test_empty_sweep_file_is_refused(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.warns(UserWarning), pytest.raises(parameters.MeasureError, match="empty.txt"):
        parameters.read_columns(tmp_path / "empty.txt", 2)


def test_both_directions_join_into_one_rising_run():
    drive, response = parameters.joined(CASES, "sweep", 2)
    print(f"joined drive {list(drive)}")
    assert list(drive) == pytest.approx([-0.2, -0.15, -0.1, -0.05, 0.0, 0.05, 0.1, 0.15, 0.2])
    assert list(response) == pytest.approx(list(0.6 * drive))
    assert numpy.count_nonzero(drive == 0) == 1
    assert numpy.all(numpy.diff(drive) > 0)


def test_missing_direction_is_refused(tmp_path):
    (tmp_path / "sweep_up.txt").write_text((CASES / "sweep_up.txt").read_text())
    with pytest.raises(parameters.MeasureError, match="sweep_down.txt was not written"):
        parameters.joined(tmp_path, "sweep", 2)


# parameters from the figures and sweeps

def test_collect_turns_figures_into_parameters(tmp_path):
    write_fixture_sweeps(tmp_path)
    found = collect(tmp_path)
    print(f"g_m {found.core_gm_s:.4f} S, pole {found.lo_pole:.4f}, tone shift {found.tone_shift_a * 1e6:.3f} uA")
    assert found.if_balun_gain == pytest.approx(0.8)
    assert found.core_gm_s == pytest.approx(8.0 / 400.0)
    assert found.core_side_a == pytest.approx(1e-3)
    assert found.imbalance_a == pytest.approx(1e-6)
    assert found.tone_shift_a == pytest.approx(0.2e-6, abs=2e-9)
    assert found.tone_shift_settled_a == pytest.approx(0.1e-6, abs=2e-9)
    assert found.emitter_cap_diff_f == pytest.approx(1.1e-15)
    assert found.quad_cbc_diff_f == pytest.approx(0.55e-15)
    assert found.ripple_coupling_re == pytest.approx(-0.002)
    assert found.ripple_coupling_im == pytest.approx(0.003)
    assert found.lo_pole == pytest.approx(0.72 / 0.8)
    assert found.if_dbm == benches.IF_DBM
    assert found.load_if_ohm == 400.0 and found.load_rf_ohm == 300.0 and found.load_lo_ohm == 310.0


def test_collect_builds_rising_tables(tmp_path):
    write_fixture_sweeps(tmp_path)
    found = collect(tmp_path)
    for name in ("if_table", "pair_table", "lo_table", "steering_table", "emitter_table", "output_table"):
        curve = getattr(found, name)
        assert len(curve.x) == 2 * POINTS + 1, name
        assert curve.x[0] < 0 < curve.x[-1], name
    assert found.if_table.slope() == pytest.approx(0.6, rel=1e-6)
    assert found.lo_table.slope() == pytest.approx(0.8, rel=1e-6)
    assert found.output_table.slope() == pytest.approx(0.6, rel=1e-6)
    assert (found.pair_table.x[0], found.pair_table.x[-1]) == pytest.approx((-0.12, 0.12))
    assert found.pair_table.y[-1] == pytest.approx(2e-3 * math.tanh(0.12 / (2 * VT)))
    assert (found.if_table.x[-1], found.if_table.y[-1]) == pytest.approx((0.2, 0.12))
    assert found.steering_table.y[0] == pytest.approx(-1.0) and found.steering_table.y[-1] == pytest.approx(1.0)
    assert found.steering_table(0.0) == pytest.approx(0.0, abs=1e-9)


def test_collected_parameters_run_the_model(tmp_path):
    write_fixture_sweeps(tmp_path)
    found = collect(tmp_path)
    gain = model.conversion_gain(found, -60.0)
    expected = 20 * math.log10(0.8 * 2 / math.pi * 0.02 * 300 * 0.5 * 0.9 * model.switching_factor(found))
    print(f"gain {gain['gain_db']:.3f} dB from the collected parameters")
    assert gain["gain_db"] == pytest.approx(expected, abs=0.005)


@pytest.mark.parametrize("name", [
    name for name in FIGURES])
def test_missing_figure_is_refused(tmp_path, name):
    write_fixture_sweeps(tmp_path)
    figures = dict(FIGURES)
    del figures[name]
    with pytest.raises(parameters.MeasureError, match=name):
        collect(tmp_path, figures)


def test_missing_sweep_is_refused(tmp_path):
    write_fixture_sweeps(tmp_path)
    (tmp_path / "output_sweep_down.txt").unlink()
    with pytest.raises(parameters.MeasureError, match="output_sweep_down.txt"):
        collect(tmp_path)


def test_quad_that_does_not_steer_is_refused(tmp_path):
    write_fixture_sweeps(tmp_path, mix_plus=lambda amps: 1e-3 + 0.05 * numpy.tanh(0.8 * 50 * amps / 0.05))
    with pytest.raises(parameters.MeasureError, match="does not steer"):
        collect(tmp_path)


def test_nan_in_a_sweep_is_refused(tmp_path):
    write_fixture_sweeps(tmp_path)
    path = tmp_path / "output_sweep_up.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0] + " nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(parameters.MeasureError, match="output balun sweep"):
        collect(tmp_path)


def test_negative_load_is_refused(tmp_path):
    write_fixture_sweeps(tmp_path)
    with pytest.raises(parameters.MeasureError, match="load_rf_ohm must be positive"):
        collect(tmp_path, {**FIGURES, "load_rf": -300.0})


# an unequal quad

OFFSET_V = 0.01
WIDTH_V = 0.05


@pytest.mark.parametrize("offset", [OFFSET_V, -OFFSET_V])
def test_unequal_quad_gives_the_mean_of_both_pairs(tmp_path, offset):
    # pair_p steers toward mix_p at an LO of +offset and pair_n away from it at -offset, so the mean steering
    # toward mix_p is (tanh((v - d) / w) - tanh((v + d) / w)) / 2, even in v and negative for a positive d
    lo = lambda amps: 0.8 * 50 * amps
    pairs = [lambda amps: numpy.tanh((lo(amps) - offset) / WIDTH_V), lambda amps: -numpy.tanh((lo(amps) + offset) / WIDTH_V)]
    write_fixture_sweeps(tmp_path, pairs=pairs)
    found = collect(tmp_path)
    for volts in (0.0, 0.02, -0.02, 0.1):
        expected = (math.tanh((volts - offset) / WIDTH_V) - math.tanh((volts + offset) / WIDTH_V)) / 2
        print(f"offset {offset:+.3f} V, LO {volts:+.2f} V: {found.quad_offset_table(volts):+.5f}, {expected:+.5f} by hand")
        assert found.quad_offset_table(volts) == pytest.approx(expected, abs=2e-3)
    assert (found.quad_offset_table(0.0) < 0) == (offset > 0)


def test_matched_quad_gives_no_offset(tmp_path):
    write_fixture_sweeps(tmp_path)
    found = collect(tmp_path)
    assert max(abs(value) for value in found.quad_offset_table.y) < 1e-9

# IF-tone windows

def test_tone_windows_are_the_record_and_whole_periods_later():
    windows = parameters.tone_windows()
    print({name: (start * 1e9, stop * 1e9) for name, (start, stop) in windows.items()})
    assert windows["record"] == pytest.approx((benches.SETTLE_S, benches.SETTLE_S + benches.RECORD_S), rel=1e-12)
    for name in ("midway", "settled"):
        start, stop = windows[name]
        assert start * benches.IF_HZ == pytest.approx(round(start * benches.IF_HZ), abs=1e-6)
        assert (stop - start) * benches.IF_HZ == pytest.approx(parameters.TONE_PERIODS)
    assert windows["settled"][0] >= parameters.TONE_SETTLED_S
    assert windows["midway"][1] < windows["settled"][0]


def test_tone_windows_follow_the_if_frequency():
    windows = parameters.tone_windows(400e6)
    print({name: (start * 1e9, stop * 1e9) for name, (start, stop) in windows.items()})
    for start, stop in windows.values():
        assert start * 400e6 == pytest.approx(round(start * 400e6), abs=1e-6)
        assert stop * 400e6 == pytest.approx(round(stop * 400e6), abs=1e-6)
    assert windows["settled"] == pytest.approx((187.5e-9, 197.5e-9))


def test_tone_deck_writes_the_balance_to_the_settled_window():
    sides = {"p": ["@q.a[ic]"], "n": ["@q.b[ic]"]}
    text = parameters.tone_deck("header.spice", "cells.spice", sides, (0, 0), 2.5)
    step, stop = 1 / (parameters.TONE_POINTS * benches.IF_HZ), parameters.tone_windows()["settled"][1]
    print(text)
    assert f"tran {step:.6e} {stop:.6e} 0 {step:.6e}" in text
    assert "let balance = @q.a[ic] - (@q.b[ic])" in text
    assert "wrdata tone_balance.txt balance" in text
    assert "meas" not in text


@pytest.mark.parametrize("step", [None, 10e-12, 33e-12])
def test_tone_balances_hold_the_dc_under_a_large_tone(tmp_path, step):
    # A 2 mA tone over a 1 uA level: an edge moved by one 10 ps step would add about 1.5 uA.
    write_tone_record(tmp_path, record_a=1.2e-6, settled_a=1.1e-6, step=step)
    found = parameters.tone_balances(tmp_path)
    print({name: value * 1e6 for name, value in found.items()})
    assert found["record"] == pytest.approx(1.2e-6, abs=2e-9)
    assert found["midway"] == pytest.approx(1.1e-6, abs=2e-9)
    assert found["settled"] == pytest.approx(1.1e-6, abs=2e-9)


def test_collect_reads_both_tone_windows(tmp_path):
    write_fixture_sweeps(tmp_path)
    write_tone_record(tmp_path, record_a=3.5e-6, settled_a=0.5e-6)
    found = collect(tmp_path)
    print(f"record {found.tone_shift_a * 1e6:.4f} uA, settled {found.tone_shift_settled_a * 1e6:.4f} uA")
    assert found.tone_shift_a == pytest.approx(2.5e-6, abs=2e-9)
    assert found.tone_shift_settled_a == pytest.approx(-0.5e-6, abs=2e-9)


def test_missing_tone_record_is_refused(tmp_path):
    write_fixture_sweeps(tmp_path)
    (tmp_path / "tone_balance.txt").unlink()
    with pytest.raises(parameters.MeasureError, match="IF-tone record.*no such record"):
        collect(tmp_path)


def test_short_tone_record_is_refused(tmp_path):
    write_fixture_sweeps(tmp_path)
    write_tone_record(tmp_path, stop=150e-9)
    with pytest.raises(parameters.MeasureError, match="IF-tone record.*does not cover"):
        collect(tmp_path)


def test_coarse_tone_record_is_refused(tmp_path):
    write_fixture_sweeps(tmp_path)
    write_tone_record(tmp_path, step=100e-12)
    with pytest.raises(parameters.MeasureError, match="IF-tone record.*coarser"):
        collect(tmp_path)


def test_garbled_tone_record_is_refused(tmp_path):
    write_fixture_sweeps(tmp_path)
    path = tmp_path / "tone_balance.txt"
    lines = path.read_text().splitlines()
    lines[100] = "1.0e-9 nan-ish"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(parameters.MeasureError, match="IF-tone record.*not a row of numbers"):
        collect(tmp_path)
