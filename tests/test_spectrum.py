"""Spectrum extraction on synthetic records"""

import math

import numpy
import pytest

from fenmix import spectrum

IF_HZ, LO_HZ = 290e6, 5.51e9
GRID_HZ = 290e6
RECORD_S = 4 / GRID_HZ
START_S = 2 / GRID_HZ


def volts(dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def uneven_record(tones, start=0.0, stop=START_S + RECORD_S, step=1e-12, seed=7):
    """A record on jittered time points, as ngspice writes one."""
    generator = numpy.random.default_rng(seed)
    count = int((stop - start) / step) + 1
    time = numpy.sort(start + (stop - start) * numpy.concatenate(([0, 1], generator.random(count - 2))))
    value = sum(volts(dbm) * numpy.sin(2 * math.pi * hz * time + phase) for hz, dbm, phase in tones)
    return time, value


# tone power

def test_zero_dbm_tone_reads_zero_dbm():
    print("0 dBm tone at 5.8 GHz")
    points = 1024
    time = RECORD_S / points * numpy.arange(points)
    samples = volts(0.0) * numpy.cos(2 * math.pi * 5.8e9 * time + 0.3)
    found = spectrum.uniform_tones(time, samples, {"rf": 5.8e9})
    assert found["rf"] == pytest.approx(0.0, abs=0.01)


def test_half_amplitude_reads_six_db_lower():
    points = 1024
    time = RECORD_S / points * numpy.arange(points)
    full = spectrum.uniform_tones(time, volts(-10) * numpy.sin(2 * math.pi * 5.8e9 * time), {"rf": 5.8e9})["rf"]
    half = spectrum.uniform_tones(time, volts(-10) / 2 * numpy.sin(2 * math.pi * 5.8e9 * time), {"rf": 5.8e9})["rf"]
    assert full == pytest.approx(-10.0, abs=0.01)
    assert half == pytest.approx(-10.0 - 20 * math.log10(2), abs=0.01)


def test_uneven_record_is_resampled():
    print("uneven record, three tones")
    time, value = uneven_record([(5.8e9, -20.0, 0.1), (5.51e9, -60.0, 1.0), (5.22e9, -45.0, 2.0)])
    found = spectrum.tones(time, value, START_S, RECORD_S, {"usb": 5.8e9, "lo": 5.51e9, "image": 5.22e9})
    assert found["usb"] == pytest.approx(-20.0, abs=0.05)
    assert found["lo"] == pytest.approx(-60.0, abs=0.3)
    assert found["image"] == pytest.approx(-45.0, abs=0.1)


# sidebands

def test_single_tone_reads_upper_sideband():
    time, value = uneven_record([(LO_HZ + IF_HZ, -22.0, 0.0), (LO_HZ - IF_HZ, -40.0, 0.5), (LO_HZ, -70.0, 0.2)])
    found = spectrum.single_tone(time, value, START_S, RECORD_S, IF_HZ, LO_HZ, -25.0)
    assert found["usb_dbm"] == pytest.approx(-22.0, abs=0.05)
    assert found["conv_gain_db"] == pytest.approx(3.0, abs=0.05)
    assert found["image_dbc"] == pytest.approx(-18.0, abs=0.1)
    assert found["lo_ft_dbc"] == pytest.approx(-48.0, abs=0.3)


def test_swapped_sideband_is_not_taken_as_wanted():
    time, value = uneven_record([(LO_HZ - IF_HZ, -22.0, 0.0), (LO_HZ + IF_HZ, -40.0, 0.5)])
    found = spectrum.single_tone(time, value, START_S, RECORD_S, IF_HZ, LO_HZ, -25.0)
    assert found["usb_dbm"] == pytest.approx(-40.0, abs=0.1)
    assert found["image_dbc"] == pytest.approx(18.0, abs=0.1)


# two tones, worst side in both orders

@pytest.mark.parametrize("im3_low, im3_high, side", [(-70.0, -60.0, "high"), (-60.0, -70.0, "low")])
def test_two_tone_takes_worse_side(im3_low, im3_high, side):
    print(f"IM3 {im3_low} dBm low, {im3_high} dBm high")
    record, start = 1 / 29e6, 6.9e-9
    low, high = LO_HZ + 261e6, LO_HZ + 319e6
    tones = [(low, -30.0, 0.0), (high, -30.0, 1.0), (2 * low - high, im3_low, 0.3), (2 * high - low, im3_high, 2.0)]
    time, value = uneven_record(tones, stop=start + record, step=1.5e-12)
    found = spectrum.two_tone(time, value, start, record, 261e6, 319e6, LO_HZ)
    worst = max(im3_low, im3_high)
    assert found["oip3_side"] == side
    assert found["oip3_dbm"] == pytest.approx(-30.0 + (-30.0 - worst) / 2, abs=0.1)
    assert found["im3_dbc"] == pytest.approx(worst + 30.0, abs=0.1)


# refusals

def test_incoherent_record_is_refused():
    time, value = uneven_record([(5.8e9, -20.0, 0.0)])
    with pytest.raises(spectrum.RecordError, match="whole number"):
        spectrum.tones(time, value, START_S, RECORD_S * 0.97, {"usb": 5.8e9})


def test_uneven_samples_are_refused_without_resampling():
    time = numpy.sort(numpy.random.default_rng(3).random(512)) * RECORD_S
    with pytest.raises(spectrum.RecordError, match="uniformly"):
        spectrum.uniform_tones(time, numpy.sin(2 * math.pi * 5.8e9 * time), {"usb": 5.8e9})


def test_short_record_is_refused():
    time, value = uneven_record([(5.8e9, -20.0, 0.0)], stop=START_S + RECORD_S / 2)
    with pytest.raises(spectrum.RecordError, match="does not cover"):
        spectrum.tones(time, value, START_S, RECORD_S, {"usb": 5.8e9})


def test_record_shorter_than_a_period_is_refused():
    points = 64
    time = 1e-9 / points * numpy.arange(points)
    with pytest.raises(spectrum.RecordError):
        spectrum.uniform_tones(time, numpy.zeros(points), {"if": 290e6})


def test_coarse_simulator_step_is_refused():
    time, value = uneven_record([(5.8e9, -20.0, 0.0)], step=50e-12)
    with pytest.raises(spectrum.RecordError, match="coarser"):
        spectrum.tones(time, value, START_S, RECORD_S, {"usb": 5.8e9}, points=2048)


def test_backward_time_is_refused():
    time, value = uneven_record([(5.8e9, -20.0, 0.0)])
    time[100], time[101] = time[101], time[100]
    with pytest.raises(spectrum.RecordError, match="monotonic"):
        spectrum.tones(time, value, START_S, RECORD_S, {"usb": 5.8e9})


def test_nan_is_refused():
    time, value = uneven_record([(5.8e9, -20.0, 0.0)])
    value[500] = numpy.nan
    with pytest.raises(spectrum.RecordError, match="NaN"):
        spectrum.tones(time, value, START_S, RECORD_S, {"usb": 5.8e9})


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(spectrum.RecordError, match="no such record"):
        spectrum.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, complaint", [
    ("", "empty"),
    ("1e-12 0.1\n2e-12 garbage\n", "not a row of numbers"),
    ("1e-12 0.1 0.2\n2e-12 0.1 0.3\n", "columns"),
    ("1e-12 0.1\n", "empty"),
])
def test_garbled_file_is_refused(tmp_path, text, complaint):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(spectrum.RecordError, match=complaint):
        spectrum.read_wrdata(path)


def test_wrdata_file_round_trip(tmp_path):
    time, value = uneven_record([(5.8e9, -25.0, 0.4)])
    path = tmp_path / "record.txt"
    numpy.savetxt(path, numpy.column_stack([time, value]))
    found = spectrum.tones(*spectrum.read_wrdata(path), START_S, RECORD_S, {"usb": 5.8e9})
    assert found["usb"] == pytest.approx(-25.0, abs=0.05)
