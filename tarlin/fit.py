import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq


class FitError(RuntimeError):
    pass


def _real_array(values, label, minimum=3):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise FitError(f"{label}: fewer than {minimum} points")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{label}: value that is not finite")
    return array


def _complex_array(values, size, label):
    array = np.asarray(values, dtype=complex)
    if array.shape != (size,):
        raise FitError(f"{label}: {array.size} points against {size} frequencies")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{label}: value that is not finite")
    if np.any(array == 0):
        raise FitError(f"{label}: zero response")
    return array


def _frequencies(freq):
    freq = _real_array(freq, "frequency")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise FitError("frequency: not positive and strictly increasing")
    return freq


# GM AGAINST VTUNE

@dataclass(frozen=True)
class GmLaw:
    reference: float
    gm: float
    slope: float
    curve: float

    def __call__(self, vtune):
        offset = np.asarray(vtune, dtype=float) - self.reference
        return self.gm + self.slope * offset + self.curve * offset**2


def fit_gm_law(vtune, gm, reference, tolerance=0.02):
    """Quadratic gm(VTUNE) about reference, by least squares.

    Every point must lie within tolerance of the fitted law, and gm must rise with VTUNE."""
    vtune = _real_array(vtune, "vtune", minimum=4)
    gm = _real_array(gm, "gm", minimum=4)
    if vtune.size != gm.size:
        raise FitError("vtune and gm differ in length")
    if np.any(np.diff(vtune) <= 0):
        raise FitError("vtune: not strictly increasing")
    if np.any(gm <= 0) or np.any(np.diff(gm) <= 0):
        raise FitError("gm does not rise with VTUNE")
    if not vtune[0] <= reference <= vtune[-1]:
        raise FitError(f"reference {reference:g} V outside the sweep {vtune[0]:g}..{vtune[-1]:g} V")
    curve, slope, value = np.polyfit(vtune - reference, gm, 2)
    law = GmLaw(reference, float(value), float(slope), float(curve))
    error = np.max(np.abs(law(vtune) / gm - 1))
    if error > tolerance:
        raise FitError(f"gm law misses a point by {100 * error:.2f}%")
    return law


# DISTORTION

def fit_cubic(vd, current, span):
    """Linear term and cubic-over-linear ratio (1/V^2) of an odd transfer.

    A fifth-order polynomial is fitted over |vd| <= span; its even terms take up the
    offset and any asymmetry."""
    vd = _real_array(vd, "vd", minimum=9)
    current = _real_array(current, "current", minimum=9)
    if vd.size != current.size:
        raise FitError("vd and current differ in length")
    inside = np.abs(vd) <= span * (1 + 1e-9)
    if inside.sum() < 9 or vd[inside].min() > -0.9 * span or vd[inside].max() < 0.9 * span:
        raise FitError(f"sweep does not cover +-{span:g} V")
    coefficients = np.polyfit(vd[inside], current[inside], 5)[::-1]
    linear, cubic = coefficients[1], coefficients[3]
    if linear <= 0:
        raise FitError("transfer does not rise through zero")
    return float(linear), float(cubic / linear)


def hd3_db(ratio, amplitude):
    """Third harmonic of a cubic transfer against its fundamental, for a sine of amplitude."""
    if ratio == 0:
        return -math.inf
    return 20 * math.log10(abs(ratio) * amplitude**2 / 4 / abs(1 + 0.75 * ratio * amplitude**2))


# NOISE

def fit_noise(freq, density, exponents=np.linspace(0.7, 1.4, 71)):
    """White and flicker parts of a power density S(f) = white + flicker / f^exponent,
    from an amplitude density in units/sqrt(Hz).

    Each point is weighted by its own level. The exponent is taken from a grid, and
    every point must lie within 30% of the fitted power."""
    freq = _frequencies(freq)
    density = _real_array(density, "noise density")
    if density.size != freq.size:
        raise FitError("noise density and frequency differ in length")
    if np.any(density <= 0):
        raise FitError("noise density not positive")
    power = density**2
    best = None
    for exponent in exponents:
        matrix = np.column_stack([1 / power, 1 / (freq**exponent * power)])
        (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(freq), rcond=None)
        if white <= 0 or flicker < 0:
            continue
        error = float(np.max(np.abs((white + flicker / freq**exponent) / power - 1)))
        if best is None or error < best[0]:
            best = (error, float(white), float(flicker), float(exponent))
    if best is None:
        raise FitError("noise spectrum is not white plus flicker")
    if best[0] > 0.3:
        raise FitError(f"noise spectrum departs from white plus flicker by {100 * best[0]:.0f}%")
    return best[1:]


# SMALL-SIGNAL NODES

def _stacked_solve(columns, target):
    matrix = np.vstack([np.column_stack([c.real for c in columns]), np.column_stack([c.imag for c in columns])])
    solution, *_ = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)
    return solution


def fit_admittance(freq, admittance):
    """Conductance and capacitance of Y(f) = G + j 2 pi f C."""
    freq = _frequencies(freq)
    admittance = _complex_array(admittance, freq.size, "admittance")
    omega = 2 * math.pi * freq
    conductance, capacitance = _stacked_solve([np.ones_like(admittance), 1j * omega], admittance)
    if capacitance <= 0:
        raise FitError("admittance has no positive capacitance")
    return float(conductance), float(capacitance)


def fit_integrator_a(freq, gm, vin, va, vb):
    """Node A of a biquad: gm (s_in vin - vb) = (G + j w C) va.

    Returns the input cell's scale, the node's conductance over gm (the damping
    cell's scale with any loss) and the node capacitance."""
    freq = _frequencies(freq)
    if gm <= 0:
        raise FitError("gm not positive")
    vin = _complex_array(vin, freq.size, "biquad input")
    va = _complex_array(va, freq.size, "node A")
    vb = _complex_array(vb, freq.size, "node B")
    omega = 2 * math.pi * freq
    scale, conductance, capacitance = _stacked_solve([gm * vin, -va, -1j * omega * va], gm * vb)
    if scale <= 0 or capacitance <= 0:
        raise FitError("node A fit gives no positive input scale or capacitance")
    return float(scale), float(conductance / gm), float(capacitance)


def fit_integrator_b(freq, gm, va, vb):
    """Node B of a biquad: gm va = (G + j w C) vb. Returns G over gm and C."""
    if gm <= 0:
        raise FitError("gm not positive")
    freq = _frequencies(freq)
    va = _complex_array(va, freq.size, "node A")
    vb = _complex_array(vb, freq.size, "node B")
    conductance, capacitance = fit_admittance(freq, gm * va / vb)
    return float(conductance / gm), float(capacitance)


def fit_single_pole(freq, response):
    """Gain and pole frequency of H(f) = A / (1 + j f / fp)."""
    freq = _frequencies(freq)
    response = _complex_array(response, freq.size, "response")
    inverse_gain, inverse_product = _stacked_solve([np.ones_like(response), 1j * freq], 1 / response)
    if inverse_gain <= 0 or inverse_product <= 0:
        raise FitError("response is not a single real pole")
    return float(1 / inverse_gain), float(inverse_gain / inverse_product)


# LOCK

def lock_vtune(law, conductance, capacitance, frequency, ratio=2.0, low=0.02, high=0.6):
    """VTUNE at which gm / |G + j w C| equals ratio, the replica's lock condition."""
    if capacitance <= 0 or frequency <= 0 or conductance < 0:
        raise FitError("replica node needs a positive capacitance and frequency")
    target = ratio * abs(conductance + 2j * math.pi * frequency * capacitance)
    low_gm, high_gm = float(law(low)), float(law(high))
    if not low_gm < target < high_gm:
        raise FitError(f"lock needs gm {1e6 * target:.3f} uS, outside {1e6 * low_gm:.3f}..{1e6 * high_gm:.3f} uS")
    return float(brentq(lambda v: float(law(v)) - target, low, high, xtol=1e-7))


def amplitude_at_level(amplitudes, levels, level):
    """Smallest amplitude at which a rising figure (THD in dB) passes level, interpolated
    in log amplitude. None where the figure stays below level over the sweep."""
    amplitudes = _real_array(amplitudes, "amplitudes", minimum=2)
    levels = _real_array(levels, "levels", minimum=2)
    if amplitudes.size != levels.size:
        raise FitError("amplitudes and levels differ in length")
    if np.any(amplitudes <= 0) or np.any(np.diff(amplitudes) <= 0):
        raise FitError("amplitudes: not positive and strictly increasing")
    if levels[0] >= level:
        raise FitError(f"the smallest amplitude already reaches {level:g}")
    for k in range(1, levels.size):
        if levels[k] >= level:
            fraction = (level - levels[k - 1]) / (levels[k] - levels[k - 1])
            return float(amplitudes[k - 1] * (amplitudes[k] / amplitudes[k - 1]) ** fraction)
    return None


def dynamic_range_db(full_scale_vpp, noise_uv):
    """Full-scale sine against the integrated noise, both rms."""
    if full_scale_vpp <= 0 or noise_uv <= 0:
        raise FitError("full scale and noise must be positive")
    return 20 * math.log10(full_scale_vpp / (2 * math.sqrt(2)) / (noise_uv * 1e-6))
