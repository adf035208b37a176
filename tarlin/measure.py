import math
from pathlib import Path

import numpy as np

from .prototype import default as default_prototype


class MeasureError(RuntimeError):
    pass


# DATA FILES

def read_table(path, names, axis=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of float arrays keyed by the header's names. Every name
    asked for must be present and every value finite. With axis, the name of
    a transient's time column, a row whose time equals the row before is
    dropped in favour of the later one: ngspice can write a time point twice
    at a breakpoint. A time that runs backwards is still refused."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    header = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header {header}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: value that is not finite")
    if axis is not None:
        if axis.lower() not in header:
            raise MeasureError(f"{path}: no column {axis} (has {header})")
        time = rows[:, header.index(axis.lower())]
        step = np.diff(time)
        if np.any(step < 0):
            raise MeasureError(f"{path}: {axis} runs backwards")
        keep = np.append(step > 0, True)
        rows = rows[keep]
    table = {}
    for name in names:
        key = name.lower()
        if key not in header:
            raise MeasureError(f"{path}: no column {name} (has {header})")
        table[name] = rows[:, header.index(key)]
    return table


def _check_axis(axis, label):
    axis = np.asarray(axis, dtype=float)
    if axis.ndim != 1 or axis.size < 3:
        raise MeasureError(f"{label}: too few points")
    if not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
        raise MeasureError(f"{label}: not strictly increasing")
    return axis


# FREQUENCY RESPONSE

def _normalised_phase(response):
    phase = np.unwrap(np.angle(response))
    # an inverting path reads as a half-turn offset at DC
    phase = phase - 2 * math.pi * np.round(phase[0] / (2 * math.pi))
    if abs(phase[0]) > math.pi / 2:
        phase = phase - math.copysign(math.pi, phase[0])
    return phase


def _crossing(x, y, level):
    """First x at which y falls through level, interpolated in log x."""
    below = np.where(y <= level)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError(f"response never crosses {level:.4g}")
    k = below[0]
    lx = np.log(x[k - 1 : k + 1])
    fraction = (y[k - 1] - level) / (y[k - 1] - y[k])
    return float(np.exp(lx[0] + fraction * (lx[1] - lx[0])))


def cutoff_from_phase(freq, response, prototype=None):
    """Cutoff as the frequency at which the phase reaches the prototype's
    phase at its -3 dB point."""
    prototype = prototype or default_prototype()
    freq = _check_axis(freq, "frequency")
    phase = _normalised_phase(np.asarray(response))
    return _crossing(freq, phase, prototype.cutoff_phase())


def cutoff_from_magnitude(freq, response):
    freq = _check_axis(freq, "frequency")
    gain = 20 * np.log10(np.abs(response))
    return _crossing(freq, gain - gain[0], -10 * math.log10(2))


def group_delay(freq, response):
    freq = _check_axis(freq, "frequency")
    phase = _normalised_phase(np.asarray(response))
    return -np.gradient(phase, 2 * math.pi * freq)


def group_delay_spread_pct(freq, response, cutoff):
    """Largest less smallest group delay from DC to the cutoff, over its DC value."""
    freq = _check_axis(freq, "frequency")
    delay = group_delay(freq, response)
    band = freq <= cutoff
    if band.sum() < 3:
        raise MeasureError("too few points below the cutoff")
    return float((delay[band].max() - delay[band].min()) / delay[0] * 100)


def magnitude_error_db(freq, response, cutoff, prototype=None):
    """Largest deviation from the prototype scaled to the cutoff, DC to cutoff."""
    prototype = prototype or default_prototype()
    freq = _check_axis(freq, "frequency")
    band = freq <= cutoff
    if band.sum() < 3:
        raise MeasureError("too few points below the cutoff")
    gain = 20 * np.log10(np.abs(np.asarray(response)[band]))
    return float(np.max(np.abs(gain - prototype.gain_db(freq[band] / cutoff))))


def cutoff_figures(freq, response, nominal, prototype=None):
    """Cutoff from the AC phase, with the -3 dB cutoff beside it, and the magnitude
    error and delay spread up to the phase cutoff."""
    prototype = prototype or default_prototype()
    cutoff = cutoff_from_phase(freq, response, prototype)
    magnitude_cutoff = cutoff_from_magnitude(freq, response)
    return {
        "cutoff_hz": cutoff,
        "cutoff_error_pct": (cutoff / nominal - 1) * 100,
        "cutoff_magnitude_hz": magnitude_cutoff,
        "cutoff_magnitude_error_pct": (magnitude_cutoff / nominal - 1) * 100,
        "mag_error_db": magnitude_error_db(freq, response, cutoff, prototype),
        "gd_var_pct": group_delay_spread_pct(freq, response, cutoff),
    }


def gain_at_db(freq, response, at):
    freq = _check_axis(freq, "frequency")
    gain = 20 * np.log10(np.abs(response))
    return float(np.interp(np.log(at), np.log(freq), gain))


def cmrr_db(freq, differential, common_to_differential, at):
    return gain_at_db(freq, differential, at) - gain_at_db(freq, common_to_differential, at)


# TRANSIENT SIGNALS

def _uniform(time, signal, start, stop, points):
    time = _check_axis(time, "time")
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise MeasureError(f"window {start:.6g}..{stop:.6g} s outside the run {time[0]:.6g}..{time[-1]:.6g} s")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(np.clip(grid, time[0], time[-1]), time, np.asarray(signal, dtype=float))


def _whole_periods(start, stop, frequency):
    periods = (stop - start) * frequency
    # one period computed from sums of times can fall a few ulp below 1
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise MeasureError(f"window holds {periods:.6g} periods of {frequency:g} Hz, not a whole number")


def tone_amplitude(time, signal, frequency, start, stop, points=8192):
    """Amplitude of one tone by a DFT over whole periods."""
    _whole_periods(start, stop, frequency)
    grid, values = _uniform(time, signal, start, stop, points)
    phasor = np.mean(values * np.exp(-2j * math.pi * frequency * grid))
    return float(2 * abs(phasor))


def tone_error_db(gain_low_db, gain_high_db, prototype=None):
    """Gain at 2 fc less gain at fc/4, against the prototype's."""
    prototype = prototype or default_prototype()
    expected = float(prototype.gain_db(2.0) - prototype.gain_db(0.25))
    return (gain_high_db - gain_low_db) - expected


def _harmonic_spectrum(time, signal, fundamental, start, stop, points):
    _whole_periods(start, stop, fundamental)
    _, values = _uniform(time, signal, start, stop, points)
    spectrum = np.abs(np.fft.rfft(values - values.mean()))
    periods = int(round((stop - start) * fundamental))
    if spectrum[periods] <= 0:
        raise MeasureError("no fundamental")
    return spectrum, periods


def thd_db(time, signal, fundamental, start, stop, harmonics=9, points=16384):
    """Total harmonic distortion by FFT over whole periods of the fundamental."""
    spectrum, periods = _harmonic_spectrum(time, signal, fundamental, start, stop, points)
    bins = [periods * k for k in range(1, harmonics + 1) if periods * k < spectrum.size]
    if len(bins) < 2:
        raise MeasureError("too few harmonics inside the sampled band")
    return float(20 * math.log10(math.sqrt(sum(spectrum[b] ** 2 for b in bins[1:])) / spectrum[bins[0]]))


def harmonics_dbc(time, signal, fundamental, start, stop, orders, points=16384):
    """Each harmonic's level against the fundamental, in dBc, by the FFT of thd_db."""
    spectrum, periods = _harmonic_spectrum(time, signal, fundamental, start, stop, points)
    levels = {}
    for order in orders:
        if order < 2 or periods * order >= spectrum.size:
            raise MeasureError(f"harmonic {order} outside the sampled band")
        levels[order] = float(20 * math.log10(max(spectrum[periods * order], 1e-300) / spectrum[periods]))
    return levels


def first_crossing(time, signal, level, rising, after=None):
    """Time at which the signal first crosses level in the given direction."""
    time = _check_axis(time, "time")
    signal = np.asarray(signal, dtype=float)
    start = 0 if after is None else int(np.searchsorted(time, after))
    above = signal[start:] > level
    edges = np.where(above[1:] & ~above[:-1])[0] if rising else np.where(~above[1:] & above[:-1])[0]
    if edges.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    k = start + edges[0]
    return float(time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k]))


def reset_cycles(time, rst_n, reset, level, frequency):
    """Reference cycles from the release of RST_N to the fall of RESET.

    A sequencer that never ran leaves RESET high, so a RESET that never falls fails."""
    released = first_crossing(time, rst_n, level, rising=True)
    try:
        end = first_crossing(time, reset, level, rising=False, after=released)
    except MeasureError:
        raise MeasureError("RESET never falls after RST_N rises, so the sequencer did not run") from None
    return (end - released) * frequency


def cycle_averages(time, signal, start, frequency, cycles, points=64):
    averages = []
    for k in range(cycles):
        _, values = _uniform(time, signal, start + k / frequency, start + (k + 1) / frequency, points)
        averages.append(values.mean())
    return np.array(averages)


def settle_cycles(time, signal, start, frequency, tolerance=0.01, cycles=None):
    """Reference cycles from start until the cycle-averaged signal stays within
    tolerance of its final value (the last cycle's average)."""
    time = _check_axis(time, "time")
    if cycles is None:
        cycles = int(math.floor((time[-1] - start) * frequency + 1e-9))
    if cycles < 4:
        raise MeasureError("fewer than four whole reference cycles")
    averages = cycle_averages(time, signal, start, frequency, cycles)
    final = averages[-1]
    if final == 0:
        raise MeasureError("final value is zero")
    outside = np.where(np.abs(averages - final) > tolerance * abs(final))[0]
    # the first settled cycle counts as elapsed
    return int(outside[-1] + 2) if outside.size else 1


def worst_magnitude(figures):
    """Name and value of the figure largest in magnitude, its sign kept."""
    if not figures:
        raise MeasureError("no figures to pick the worst from")
    name = max(figures, key=lambda key: abs(figures[key]))
    return name, figures[name]


def mean_power_uw(time, supply_current, vdd, start, stop):
    """Power drawn from a supply whose source current is negative when it delivers."""
    time = _check_axis(time, "time")
    window = (time >= start) & (time <= stop)
    if window.sum() < 3:
        raise MeasureError("too few points in the power window")
    energy = np.trapezoid(-np.asarray(supply_current)[window] * vdd, time[window])
    return float(energy / (time[window][-1] - time[window][0]) * 1e6)


# NOISE

def integrated_noise_uv(freq, density, low, high):
    """RMS noise in uV from a density in V/sqrt(Hz), integrated from low to high.

    The band edges are interpolated in log-log from the neighbouring points."""
    freq = _check_axis(freq, "frequency")
    density = np.asarray(density, dtype=float)
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise MeasureError(f"noise data {freq[0]:g}..{freq[-1]:g} Hz does not span {low:g}..{high:g} Hz")
    if np.any(density <= 0):
        raise MeasureError("noise density not positive")
    inside = (freq > low) & (freq < high)
    edges = np.exp(np.interp(np.log([low, high]), np.log(freq), np.log(density)))
    band = np.concatenate([[low], freq[inside], [high]])
    values = np.concatenate([[edges[0]], density[inside], [edges[1]]])
    return float(math.sqrt(np.trapezoid(values**2, band)) * 1e6)
