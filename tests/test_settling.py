"""Trim DAC step response"""

import math

import pytest

from fenmix import settling, trim

LSB = -12.0e-6


def decaying_record(strobe, start_lsb, tau, settled=100e-6, lsb=LSB, step=10e-12):
    """A record that sits at its settled value before the strobe and decays from start_lsb after it."""
    times = [index * step for index in range(int((strobe + settling.WINDOW_S + 2e-9) / step))]
    values = [settled + (start_lsb * lsb * math.exp(-(time - strobe) / tau) if time >= strobe else 0.0) for time in times]
    return list(zip(times, values))


# schedule and sources

def test_schedule_holds_each_start_code_before_its_step():
    events, strobes, end = settling.schedule([(-32, 32), (3, 1), (0, 1)])
    assert events[0] == (0.0, -32)
    assert strobes[0] == pytest.approx(settling.LEAD_S)
    assert (strobes[1] - settling.HOLD_S, 3) in events
    assert strobes == sorted(strobes) and len(strobes) == 3
    assert end == pytest.approx(strobes[-1] + settling.WINDOW_S)


def test_levels_carry_sign_and_magnitude():
    assert settling.levels(-32, 2.5) == [2.5, 0, 0, 0, 0, 0, 2.5]
    assert settling.levels(3, 2.5) == [0, 2.5, 2.5, 0, 0, 0, 0]


def test_sources_step_with_the_given_edge():
    events, _, _ = settling.schedule([(-1, 1)])
    sign = settling.pwl_sources(events, 2.0)[0]
    times = [time for time, _ in sign]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert sign[-1][0] - sign[-2][0] == pytest.approx(settling.EDGE_S)
    assert (sign[-2][1], sign[-1][1]) == (2.0, 0)


def test_fixture_sources_become_pwl_behind_their_resistors():
    events, _, _ = settling.schedule()
    text = settling.fixture_text(events, 2.375)
    assert text.count(" pwl(") == 7
    assert "rtrim_mag5 mag5_src trim_mag5 1k" in text


def test_fixture_without_a_trim_source_is_refused():
    events, _, _ = settling.schedule()
    text = "\n".join(line for line in trim.FIXTURE.read_text().splitlines() if not line.startswith("vtrim_mag5"))
    with pytest.raises(settling.SettlingError, match="seven"):
        settling.fixture_text(events, 2.375, text)


# figures

@pytest.mark.parametrize("start_lsb", [2.0, -2.0])
def test_decay_has_known_error_and_settling_time(start_lsb):
    strobe, tau = 20e-9, 3e-9
    error, settle, last = settling.step_figures(decaying_record(strobe, start_lsb, tau), strobe, 100e-6, LSB)
    assert error == pytest.approx(start_lsb * math.exp(-settling.STROBE_S / tau), rel=1e-3)
    assert settle == pytest.approx(tau * math.log(abs(start_lsb) / settling.BAND_LSB), abs=20e-12)
    assert abs(last) < 1e-4


def test_settled_record_reads_zero():
    error, settle, _ = settling.step_figures(decaying_record(20e-9, 0.0, 3e-9), 20e-9, 100e-6, LSB)
    assert error == 0.0 and settle == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_largest_error_and_longest_time_in_either_order(order):
    figures = [(0.3, 5e-9, 0.0), (-0.5, 2e-9, 0.0)][::order]
    assert settling.worst(figures) == (0.5, 5e-9)


def test_no_step_is_refused():
    with pytest.raises(settling.SettlingError):
        settling.worst([])


def test_lsb_is_the_mean_step_between_the_full_scales():
    settled = {-63: 100e-6 - 63 * LSB, 63: 100e-6 + 63 * LSB, -32: 0.0, 1: 0.0, -1: 0.0, 32: 0.0}
    record = decaying_record(settling.LEAD_S, 0.0, 1e-9)
    lsb, _ = settling.measure(record, [settling.LEAD_S], settled, [(-32, 32)])
    assert lsb == pytest.approx(LSB)


# refused inputs

def test_missing_operating_point_is_refused():
    text = "settled -63 1e-3 2e-3\nsettled 63 2e-3 1e-3\n"
    with pytest.raises(settling.SettlingError, match=r"\+1"):
        settling.parse_settled(text, [-63, 1, 63])


@pytest.mark.parametrize("line", ["settled 1 1e-3 nan\n", "settled 1 -1e-3 1e-3\n", "settled 1 1e-3 garbled\n"])
def test_garbled_operating_point_is_refused(line):
    with pytest.raises(settling.SettlingError):
        settling.parse_settled(line, [1])


def test_missing_or_garbled_record_is_refused(tmp_path):
    with pytest.raises(settling.SettlingError):
        settling.read_record(tmp_path / "absent.txt")
    (tmp_path / "garbled.txt").write_text("0 1\n1e-9 x\n")
    with pytest.raises(settling.SettlingError):
        settling.read_record(tmp_path / "garbled.txt")


def test_record_too_short_for_the_window_is_refused():
    record = decaying_record(20e-9, 1.0, 1e-9)
    with pytest.raises(settling.SettlingError):
        settling.step_figures(record[: len(record) // 2], 20e-9, 100e-6, LSB)
