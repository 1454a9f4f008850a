"""Tests of the loop-gain measurement"""

import cmath
import math
import subprocess

import numpy
import pytest

from fenmix import loopgain


def injections(forward_ohm, return_ohm, gain):
    """The two injections of Tian's method on a loop whose forward side is forward_ohm to ground and whose
    return side is a source of -gain times the forward voltage behind return_ohm."""
    # voltage injection: v_t = v_r + 1 and v_r = -gain v_t - return_ohm i, with i = v_t / forward_ohm
    v_t = 1 / (1 + gain + return_ohm / forward_ohm)
    v_r = v_t - 1
    # current injection of 1 A into t: i_r = (1 + gain) v / return_ohm and v / forward_ohm + i_r = 1
    v = 1 / (1 / forward_ohm + (1 + gain) / return_ohm)
    through = (1 + gain) * v / return_ohm
    return (numpy.array([v_t]), numpy.array([v_r])), numpy.array([through])


def two_pole(frequency, dc, first_hz, second_hz):
    s = 1j * frequency
    return dc / ((1 + s / first_hz) * (1 + s / second_hz))


def test_tian_gives_the_loop_gain_of_a_known_loop():
    print("tian: 100 times 10k against 1k gives 90.9")
    voltage_run, current_run = injections(10e3, 1e3, 100)
    assert loopgain.tian(voltage_run, current_run)[0] == pytest.approx(100 * 10 / 11, rel=1e-9)


def test_tian_follows_the_gain_and_its_sign():
    doubled = loopgain.tian(*injections(10e3, 1e3, 200))[0]
    inverted = loopgain.tian(*injections(10e3, 1e3, -100))[0]
    assert doubled == pytest.approx(200 * 10 / 11, rel=1e-9)
    assert inverted == pytest.approx(-100 * 10 / 11, rel=1e-9)


def test_tian_refuses_an_open_break():
    with pytest.raises(loopgain.LoopError):
        loopgain.tian((numpy.array([0.0]), numpy.array([-1.0])), numpy.array([1.0]))


def test_margins_of_a_two_pole_loop():
    frequency = numpy.logspace(2, 10, 801)
    loop = two_pole(frequency, 1000, 1e3, 1e6)
    dc_db, peak_db, crossover, margin = loopgain.margins(frequency, loop)

    # crossover and margin by bisection on the exact expression
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle, 1000, 1e3, 1e6)) > 1 else (low, middle)
    expected = 180 + math.degrees(cmath.phase(two_pole(low, 1000, 1e3, 1e6)))
    print(f"margins: crossover {crossover:.4g} Hz against {low:.4g}, margin {margin:.2f} against {expected:.2f} deg")
    assert dc_db == pytest.approx(60, abs=0.1)
    assert crossover == pytest.approx(low, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.3)
    assert 45 < margin < 60


def test_margins_of_a_loop_under_unity_everywhere():
    frequency = numpy.logspace(2, 10, 81)
    dc_db, peak_db, crossover, margin = loopgain.margins(frequency, two_pole(frequency, -0.1, 1e3, 1e6))
    assert crossover is None and margin == 180
    assert peak_db == pytest.approx(-20, abs=0.1)


def test_margins_refuses_positive_feedback_and_a_short_sweep():
    frequency = numpy.logspace(2, 10, 81)
    with pytest.raises(loopgain.LoopError, match="not negative feedback"):
        loopgain.margins(frequency, two_pole(frequency, -10, 1e3, 1e6))
    with pytest.raises(loopgain.LoopError, match="before crossover"):
        loopgain.margins(frequency[:20], two_pole(frequency[:20], 1e6, 1e3, 1e9))


def test_worst_picks_the_least_margin_in_either_order():
    first = {"a": (40, 40, 1e6, 50.0), "b": (40, 40, 1e6, 70.0)}
    second = {"b": (40, 40, 1e6, 70.0), "a": (40, 40, 1e6, 50.0)}
    assert loopgain.worst(first) == "a" and loopgain.worst(second) == "a"
    assert loopgain.worst({"a": (40, 40, 1e6, 80.0), "b": (40, 40, 1e6, 70.0)}) == "b"
    with pytest.raises(loopgain.LoopError):
        loopgain.worst({})


def test_read_complex_refuses_bad_records(tmp_path):
    missing = tmp_path / "missing.txt"
    with pytest.raises(loopgain.LoopError, match="no such"):
        loopgain.read_complex(missing, 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e3 1 0\n1e4 one 0\n")
    with pytest.raises(loopgain.LoopError, match="not a row"):
        loopgain.read_complex(garbled, 1)
    short = tmp_path / "short.txt"
    short.write_text("1e3 1 0\n1e4 1\n")
    with pytest.raises(loopgain.LoopError, match="columns"):
        loopgain.read_complex(short, 1)


def test_the_injections_in_ngspice_give_the_known_loop(tmp_path):
    print("loop gain: an ideal loop in ngspice, broken as the bias bench breaks its loops")
    deck = tmp_path / "loop.spice"
    deck.write_text("""ideal loop, 100 times 10k || 1.59 nF against 1k
rforward t 0 10k
cforward t 0 1.5915n
eamp source 0 t 0 -100
rreturn source r 1k
vloop t r dc 0 ac 0
iloop 0 t dc 0 ac 0
.control
alter @vloop[acmag] = 1
ac dec 10 1e3 1e8
wrdata voltage.txt v(t)
destroy all
alter @vloop[acmag] = 0
alter @iloop[acmag] = 1
ac dec 10 1e3 1e8
wrdata current.txt i(vloop)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    frequency, (forward,) = loopgain.read_complex(tmp_path / "voltage.txt", 1)
    _, (through,) = loopgain.read_complex(tmp_path / "current.txt", 1)
    measured = loopgain.tian((forward, forward - 1), through)
    forward_ohm = 10e3 / (1 + 2j * math.pi * frequency * 10e3 * 1.5915e-9)
    expected = 100 * forward_ohm / (forward_ohm + 1e3)
    assert numpy.allclose(measured, expected, rtol=1e-4)
