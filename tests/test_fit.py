import math

import numpy as np
import pytest

from tarlin import fit


def sweep(low=100.0, high=1e5, points=61):
    return np.logspace(math.log10(low), math.log10(high), points)


# GM LAW

def test_gm_law_recovered():
    vtune = np.linspace(0.12, 0.30, 10)
    gm = 1.7e-6 + 8.3e-6 * (vtune - 0.2) - 1.7e-6 * (vtune - 0.2) ** 2
    law = fit.fit_gm_law(vtune, gm, 0.2)
    assert law.gm == pytest.approx(1.7e-6, rel=1e-9)
    assert law.slope == pytest.approx(8.3e-6, rel=1e-9)
    assert law.curve == pytest.approx(-1.7e-6, rel=1e-6)
    assert law(0.3) == pytest.approx(gm[-1], rel=1e-9)


def test_gm_law_refuses_falling_gm():
    vtune = np.linspace(0.12, 0.30, 10)
    with pytest.raises(fit.FitError, match="rise"):
        fit.fit_gm_law(vtune, 2e-6 - 4e-6 * (vtune - 0.12), 0.2)


def test_gm_law_refuses_a_point_off_the_law():
    vtune = np.linspace(0.12, 0.30, 10)
    gm = 8.5e-6 * vtune
    gm[4] *= 1.06
    with pytest.raises(fit.FitError, match="misses"):
        fit.fit_gm_law(vtune, gm, 0.2)


def test_gm_law_refuses_garbled_input():
    with pytest.raises(fit.FitError):
        fit.fit_gm_law([0.1, 0.2, float("nan"), 0.3], [1e-6, 2e-6, 3e-6, 4e-6], 0.2)
    with pytest.raises(fit.FitError):
        fit.fit_gm_law([0.1, 0.2, 0.3], [1e-6, 2e-6, 3e-6], 0.2)
    with pytest.raises(fit.FitError, match="outside"):
        fit.fit_gm_law([0.1, 0.2, 0.3, 0.4], [1e-6, 2e-6, 3e-6, 4e-6], 0.5)


# CUBIC

@pytest.mark.parametrize("ratio", [-0.2, 0.05])
def test_cubic_recovered_from_transfer_with_offset(ratio):
    vd = np.linspace(-0.25, 0.25, 101)
    current = 3e-9 + 1.7e-6 * (vd + ratio * vd**3) + 4e-8 * vd**2
    linear, cubic = fit.fit_cubic(vd, current, 0.2)
    assert linear == pytest.approx(1.7e-6, rel=1e-6)
    assert cubic == pytest.approx(ratio, rel=1e-4)


def test_cubic_refuses_short_sweep_and_inverted_transfer():
    vd = np.linspace(-0.1, 0.1, 41)
    with pytest.raises(fit.FitError, match="cover"):
        fit.fit_cubic(vd, 1e-6 * vd, 0.2)
    vd = np.linspace(-0.25, 0.25, 101)
    with pytest.raises(fit.FitError, match="rise"):
        fit.fit_cubic(vd, -1e-6 * vd, 0.2)


def test_hd3_of_a_cubic():
    # 0.1 V^-2 at 0.2 V: a3 A^2 / 4 = 1e-3 against 1 + 3e-3, so about -60 dB
    assert fit.hd3_db(0.1, 0.2) == pytest.approx(20 * math.log10(1e-3 / 1.003), abs=1e-9)
    assert fit.hd3_db(0.1, 0.4) == pytest.approx(fit.hd3_db(0.1, 0.2) + 12.0, abs=0.1)


# NOISE

def test_noise_white_and_flicker_recovered():
    freq = sweep(1.0, 2e4, 44)
    power = 2.3e-25 + 3.4e-22 / freq**1.14
    white, flicker, exponent = fit.fit_noise(freq, np.sqrt(power))
    assert exponent == pytest.approx(1.14, abs=1e-9)
    assert white == pytest.approx(2.3e-25, rel=1e-6)
    assert flicker == pytest.approx(3.4e-22, rel=1e-6)


def test_noise_refuses_a_peaked_spectrum_and_bad_values():
    freq = sweep(1.0, 2e4, 44)
    power = 1e-24 * (1 + 100 * np.exp(-(np.log(freq / 300)) ** 2))
    with pytest.raises(fit.FitError):
        fit.fit_noise(freq, np.sqrt(power))
    with pytest.raises(fit.FitError, match="positive"):
        fit.fit_noise(freq, np.zeros_like(freq))
    with pytest.raises(fit.FitError, match="length"):
        fit.fit_noise(freq, np.ones(10))


# NODES

def test_admittance_recovered():
    freq = sweep()
    conductance, capacitance = fit.fit_admittance(freq, 1.3e-7 + 2j * math.pi * freq * 13.4e-12)
    assert conductance == pytest.approx(1.3e-7, rel=1e-9)
    assert capacitance == pytest.approx(13.4e-12, rel=1e-9)


def test_admittance_refuses_an_inductive_node():
    freq = sweep()
    with pytest.raises(fit.FitError, match="capacitance"):
        fit.fit_admittance(freq, 1e-7 - 2j * math.pi * freq * 1e-12)


def biquad_nodes(freq, gm, input_scale, q_scale, loss_b, ca, cb):
    s = 2j * math.pi * freq
    ya = q_scale * gm + s * ca
    yb = loss_b * gm + s * cb
    vin = np.ones_like(s)
    # node A: ya va = gm (input_scale vin - vb), node B: yb vb = gm va
    va = gm * input_scale * vin / (ya + gm**2 / yb)
    vb = gm * va / yb
    return vin, va, vb


def test_biquad_nodes_recovered():
    freq = sweep(1e3, 3e4)
    vin, va, vb = biquad_nodes(freq, 1.7e-6, 0.99, 1.02, 0.003, 13.9e-12, 45e-12)
    input_scale, q_scale, ca = fit.fit_integrator_a(freq, 1.7e-6, vin, va, vb)
    loss_b, cb = fit.fit_integrator_b(freq, 1.7e-6, va, vb)
    assert input_scale == pytest.approx(0.99, rel=1e-9)
    assert q_scale == pytest.approx(1.02, rel=1e-9)
    assert ca == pytest.approx(13.9e-12, rel=1e-9)
    assert loss_b == pytest.approx(0.003, rel=1e-6)
    assert cb == pytest.approx(45e-12, rel=1e-9)


def test_biquad_node_a_refuses_an_inverted_node():
    freq = sweep(1e3, 3e4)
    vin, va, vb = biquad_nodes(freq, 1.7e-6, 1.0, 1.0, 0.0, 14e-12, 45e-12)
    with pytest.raises(fit.FitError):
        fit.fit_integrator_a(freq, 1.7e-6, vin, -va, vb)


def test_biquad_fit_refuses_missing_points():
    freq = sweep(1e3, 3e4)
    vin, va, vb = biquad_nodes(freq, 1.7e-6, 1.0, 1.0, 0.0, 14e-12, 45e-12)
    with pytest.raises(fit.FitError, match="frequencies"):
        fit.fit_integrator_b(freq, 1.7e-6, va[:-1], vb)


def test_single_pole_recovered():
    freq = sweep(100, 3e4)
    gain, pole = fit.fit_single_pole(freq, 0.994 / (1 + 1j * freq / 447e3))
    assert gain == pytest.approx(0.994, rel=1e-9)
    assert pole == pytest.approx(447e3, rel=1e-6)


# LOCK

def test_lock_vtune_solves_the_lock_rule():
    law = fit.GmLaw(0.2, 1.7e-6, 8.5e-6, 0.0)
    capacitance = 1.7e-6 / (2 * 2 * math.pi * 1e4)
    assert fit.lock_vtune(law, 0.0, capacitance, 1e4) == pytest.approx(0.2, abs=1e-6)
    # a loss of a tenth of w C asks for sqrt(1.01) times the gm
    vtune = fit.lock_vtune(law, 0.1 * 2 * math.pi * 1e4 * capacitance, capacitance, 1e4)
    assert law(vtune) == pytest.approx(1.7e-6 * math.sqrt(1.01), rel=1e-6)


def test_lock_vtune_refuses_an_unreachable_lock():
    law = fit.GmLaw(0.2, 1.7e-6, 8.5e-6, 0.0)
    with pytest.raises(fit.FitError, match="outside"):
        fit.lock_vtune(law, 0.0, 1e-9, 1e4)


def test_dynamic_range():
    # 400 mVpp is 141.4 mV rms, so 141.4 uV is 60 dB below it
    assert fit.dynamic_range_db(0.4, 0.4 / (2 * math.sqrt(2)) * 1e3) == pytest.approx(60.0, abs=1e-9)
    with pytest.raises(fit.FitError):
        fit.dynamic_range_db(0.4, 0.0)


def test_amplitude_at_thd_level():
    amplitudes = [0.1, 0.2, 0.4, 0.8]
    thd = [-70.0, -58.0, -46.0, -34.0]
    # -40 dB lies halfway from 0.4 to 0.8 in dB, so at 0.4 sqrt(2)
    assert fit.amplitude_at_level(amplitudes, thd, -40.0) == pytest.approx(0.4 * math.sqrt(2), rel=1e-9)
    assert fit.amplitude_at_level(amplitudes, [-70.0, -65.0, -60.0, -55.0], -40.0) is None
    with pytest.raises(fit.FitError, match="already"):
        fit.amplitude_at_level(amplitudes, [-30.0, -25.0, -20.0, -15.0], -40.0)
    with pytest.raises(fit.FitError, match="increasing"):
        fit.amplitude_at_level([0.4, 0.2, 0.1, 0.8], thd, -40.0)
