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


def test_positive_feedback_gives_a_negative_margin():
    freq = np.logspace(0, 6, 601)
    gain = -two_pole(freq, 100.0, 10.0, 1e5)
    assert loopgain.dc_sign(gain) == -1
    crossing = loopgain.unity_frequency(freq, gain)
    expected = -math.degrees(math.atan(crossing / 10.0) + math.atan(crossing / 1e5))
    assert loopgain.phase_margin_deg(freq, gain) == pytest.approx(expected, abs=0.2)
    assert expected < -80


def right_half_plane(freq, dc, pole, second):
    """Return ratio negative at DC with a right-half-plane pole, as a regenerative
    path closed by a common-mode loop gives."""
    s = 1j * freq
    return dc / ((s / pole - 1) * (1 + s / second))


@pytest.mark.parametrize("second", [1e5, 10.0])
def test_phase_margin_negative_at_dc(second):
    freq = np.logspace(-3, 8, 2201)
    gain = right_half_plane(freq, 1000.0, 1e-2, second)
    assert loopgain.dc_sign(gain) == -1
    crossing = loopgain.unity_frequency(freq, gain)
    # the RHP pole leads from -180 towards -90 degrees
    expected = math.degrees(math.atan(crossing / 1e-2) - math.atan(crossing / second))
    margin = loopgain.phase_margin_deg(freq, gain)
    assert margin == pytest.approx(expected, abs=0.2)
    assert (margin > 80) == (second > 1e4)
    assert margin > 45


def test_dc_sign_of_both_signs():
    freq = np.logspace(0, 6, 61)
    assert loopgain.dc_sign(two_pole(freq, 100.0, 10.0, 1e5)) == 1
    assert loopgain.dc_sign(-two_pole(freq, 100.0, 10.0, 1e5)) == -1


def test_dc_sign_off_axis_is_refused():
    freq = np.logspace(2, 6, 41)
    with pytest.raises(MeasureError):
        loopgain.dc_sign(two_pole(freq, 100.0, 1.0, 1e5))
    with pytest.raises(MeasureError):
        loopgain.phase_margin_deg(freq, two_pole(freq, 100.0, 1.0, 1e5))


def test_loop_that_never_crosses_is_refused():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError):
        loopgain.phase_margin_deg(freq, two_pole(freq, 100.0, 1e6, 1e7))
