from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, least_squares

PHASE_RIPPLE_DEG = 0.05
ORDER = 4


@dataclass(frozen=True)
class Section:
    w0: float
    q: float


def _phase(w, sections):
    total = np.zeros_like(np.asarray(w, dtype=float))
    for w0, q in sections:
        total = total - np.arctan2(w * w0 / q, w0**2 - w**2)
    return total


def _response(w, sections):
    h = np.ones_like(np.asarray(w, dtype=float), dtype=complex)
    for w0, q in sections:
        h = h * w0**2 / (w0**2 - w**2 + 1j * w * w0 / q)
    return h


def _extrema(error, grid):
    slope = np.diff(error)
    turns = np.where(np.sign(slope[1:]) != np.sign(slope[:-1]))[0] + 1
    return error[turns]


def fit_sections(ripple_deg=PHASE_RIPPLE_DEG):
    """Fit two biquads so that the phase error against a unit delay ripples
    between +ripple and -ripple at its first four extrema, then scale the
    result to a -3 dB cutoff of 1 rad/s."""
    ripple = np.deg2rad(ripple_deg)
    grid = np.linspace(1e-4, 8.0, 80001)
    targets = ripple * (-1.0) ** np.arange(ORDER)

    def residual(x):
        w1, q1, w2, q2 = np.exp(x)
        error = _phase(grid, ((w1, q1), (w2, q2))) + grid
        peaks = _extrema(error, grid)[:ORDER]
        out = np.full(ORDER, 10.0)
        out[: len(peaks)] = (peaks - targets[: len(peaks)]) / ripple
        return out

    # start from a Bessel-like pair in unit-delay units
    start = np.log([2.44, 0.56, 3.59, 1.07])
    solution = least_squares(residual, start, xtol=1e-15, ftol=1e-15, gtol=1e-15)
    if np.max(np.abs(residual(solution.x))) > 1e-6:
        raise RuntimeError("prototype fit did not converge")
    w1, q1, w2, q2 = np.exp(solution.x)
    sections = ((w1, q1), (w2, q2))
    cutoff = brentq(lambda w: 20 * np.log10(abs(_response(w, sections))) + 10 * np.log10(2), 0.1, 20.0)
    ordered = sorted(((w1 / cutoff, q1), (w2 / cutoff, q2)), key=lambda s: s[1])
    return tuple(Section(w0, q) for w0, q in ordered)


class Prototype:
    """Prototype normalised to a -3 dB cutoff of 1, evaluated at f / fc."""

    def __init__(self, sections=None):
        self.sections = sections if sections is not None else fit_sections()
        self._pairs = tuple((s.w0, s.q) for s in self.sections)

    def response(self, ratio):
        return _response(np.asarray(ratio, dtype=float), self._pairs)

    def gain_db(self, ratio):
        return 20 * np.log10(np.abs(self.response(ratio)))

    def phase(self, ratio):
        return _phase(np.asarray(ratio, dtype=float), self._pairs)

    def group_delay(self, ratio):
        """Group delay in units of 1 / wc."""
        ratio = np.asarray(ratio, dtype=float)
        total = np.zeros_like(ratio)
        for w0, q in self._pairs:
            a = w0 / q
            b = w0**2 - ratio**2
            total = total + a * (w0**2 + ratio**2) / (b**2 + (a * ratio) ** 2)
        return total

    def cutoff_phase(self):
        return float(self.phase(1.0))


_DEFAULT = None


def default():
    global _DEFAULT
    if _DEFAULT is None:
        _DEFAULT = Prototype()
    return _DEFAULT
