import math

import numpy as np
import pytest

from tarlin import loopgain
from tarlin.measure import MeasureError


def two_pole(freq, dc, first, second):
    s = 1j * freq
    return dc / ((1 + s / first) * (1 + s / second))


def injections(freq, amplifier, resistance, conductance):
    """Both injection runs on an inverting amplifier of Thevenin resistance R
    driving a load of conductance G, broken between them."""
    # voltage injection: driver x, load y, v_y - v_x = 1, current x -> y is G v_y
    v_load = 1 / (1 + amplifier + conductance * resistance)
    v_driver = v_load - 1
    # current injection of 1 A into the joined node
    node = 1 / ((1 + amplifier) / resistance + conductance)
    probe_current = -conductance * node
    return v_driver, v_load, probe_current


def test_loaded_loop_gain_is_exact():
    freq = np.logspace(0, 8, 801)
    amplifier = two_pole(freq, 1000.0, 1e3, 1e6)
    v_driver, v_load, probe_current = injections(freq, amplifier, 2e4, 1 / 1e4)
    expected = amplifier / (1 + 2e4 / 1e4)
    assert np.max(np.abs(loopgain.loop_gain(v_driver, v_load, probe_current) / expected - 1)) < 1e-9


def test_return_ratio_signs():
    freq = np.array([1.0, 10.0, 100.0])
    v_driver, v_load, probe_current = injections(freq, np.full(3, 50.0 + 0j), 1e3, 1e-3)
    voltage_ratio, current_ratio = loopgain.return_ratios(v_driver, v_load, probe_current)
    assert voltage_ratio.real == pytest.approx([51.0] * 3)
    assert current_ratio.real == pytest.approx([51.0] * 3)


@pytest.mark.parametrize("second, expected", [(1e6, 90 - math.degrees(math.atan(1e4 / 1e6))), (1e4, None)])
def test_phase_margin_two_poles(second, expected):
    freq = np.logspace(0, 9, 9001)
    gain = two_pole(freq, 1e4, 1.0, second)
    margin = loopgain.phase_margin_deg(freq, gain)
    crossing = loopgain.unity_frequency(freq, gain)
    if expected is None:
        expected = 180 - math.degrees(math.atan(crossing / 1.0) + math.atan(crossing / second))
    assert margin == pytest.approx(expected, abs=0.1)


def test_unity_frequency_single_pole():
    freq = np.logspace(0, 9, 9001)
    assert loopgain.unity_frequency(freq, two_pole(freq, 1e3, 10.0, 1e12)) == pytest.approx(1e4, rel=1e-3)


def test_positive_feedback_is_refused():
    freq = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError):
        loopgain.phase_margin_deg(freq, -two_pole(freq, 100.0, 10.0, 1e5))


def test_loop_that_never_crosses_is_refused():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError):
        loopgain.phase_margin_deg(freq, two_pole(freq, 100.0, 1e6, 1e7))
