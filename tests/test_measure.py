import math

import numpy as np
import pytest

from tarlin import measure
from tarlin.prototype import Prototype


@pytest.fixture(scope="module")
def prototype():
    return Prototype()


def biquad(freq, f0, q):
    s = 2j * math.pi * freq
    w0 = 2 * math.pi * f0
    return w0**2 / (s**2 + s * w0 / q + w0**2)


def sweep(low=1.0, high=1e6, points=2001):
    return np.logspace(math.log10(low), math.log10(high), points)


# FREQUENCY RESPONSE

@pytest.mark.parametrize("cutoff", [730.0, 7300.0, 14600.0])
def test_cutoff_from_phase_of_scaled_prototype(prototype, cutoff):
    freq = sweep()
    response = prototype.response(freq / cutoff)
    assert measure.cutoff_from_phase(freq, response, prototype) == pytest.approx(cutoff, rel=2e-3)


def test_cutoff_ignores_inversion(prototype):
    freq = sweep()
    response = -prototype.response(freq / 9000.0)
    assert measure.cutoff_from_phase(freq, response, prototype) == pytest.approx(9000.0, rel=2e-3)


def test_cutoff_from_magnitude_of_butterworth_biquad():
    freq = sweep()
    assert measure.cutoff_from_magnitude(freq, biquad(freq, 4000.0, 1 / math.sqrt(2))) == pytest.approx(4000.0, rel=2e-3)


def test_group_delay_of_biquad():
    freq = sweep(10, 1e5, 4001)
    f0, q = 5000.0, 0.8
    w0 = 2 * math.pi * f0
    w = 2 * math.pi * freq
    expected = (w0 / q) * (w0**2 + w**2) / ((w0**2 - w**2) ** 2 + (w * w0 / q) ** 2)
    delay = measure.group_delay(freq, biquad(freq, f0, q))
    assert np.max(np.abs(delay[2:-2] / expected[2:-2] - 1)) < 1e-3
    assert delay[0] == pytest.approx(1 / (q * w0), rel=1e-3)


def test_delay_spread_of_prototype(prototype):
    freq = sweep(1, 1e5, 4001)
    response = prototype.response(freq / 10000.0)
    assert measure.group_delay_spread_pct(freq, response, 10000.0) == pytest.approx(0.63, abs=0.02)


@pytest.mark.parametrize("q, rising", [(0.9, True), (0.45, False)])
def test_delay_spread_rising_and_falling(q, rising):
    freq = sweep(1, 1e5, 4001)
    response = biquad(freq, 10000.0, q)
    delay = measure.group_delay(freq, response)
    band = freq <= 10000.0
    expected = (delay[band].max() - delay[band].min()) / delay[0] * 100
    assert (delay[band][-1] > delay[0]) == rising
    assert measure.group_delay_spread_pct(freq, response, 10000.0) == pytest.approx(expected)
    assert expected > 5


@pytest.mark.parametrize("bump_db", [0.3, -0.3])
def test_magnitude_error_either_sign(prototype, bump_db):
    freq = sweep(1, 1e5, 4001)
    shape = np.exp(-((np.log(freq / 5000.0)) ** 2) / 0.02)
    response = prototype.response(freq / 10000.0) * 10 ** (bump_db * shape / 20)
    assert measure.magnitude_error_db(freq, response, 10000.0, prototype) == pytest.approx(0.3, abs=0.005)


def test_magnitude_error_catches_wrong_cutoff(prototype):
    freq = sweep(1, 1e5, 4001)
    response = prototype.response(freq / 10000.0)
    assert measure.magnitude_error_db(freq, response, 10000.0, prototype) < 1e-6
    assert measure.magnitude_error_db(freq, response, 5000.0, prototype) > 2.0


def test_cmrr():
    freq = sweep()
    differential = biquad(freq, 10000.0, 0.7)
    common = 0.01 * biquad(freq, 20000.0, 0.7)
    expected = 20 * math.log10(abs(biquad(np.array([1e4]), 1e4, 0.7)[0]) / abs(0.01 * biquad(np.array([1e4]), 2e4, 0.7)[0]))
    assert measure.cmrr_db(freq, differential, common, 10000.0) == pytest.approx(expected, abs=0.01)


def test_response_that_never_falls_fails():
    freq = sweep()
    with pytest.raises(measure.MeasureError):
        measure.cutoff_from_magnitude(freq, np.ones_like(freq, dtype=complex))


# TRANSIENT SIGNALS

def jittered_time(stop, points, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, points)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time / time[-1] * stop


def test_tone_amplitudes_of_two_tones():
    time = jittered_time(2e-3, 200000)
    signal = 0.3 * np.sin(2 * math.pi * 2500 * time) + 0.05 * np.cos(2 * math.pi * 20000 * time + 0.4)
    assert measure.tone_amplitude(time, signal, 2500, 0.4e-3, 2.0e-3) == pytest.approx(0.3, rel=1e-3)
    assert measure.tone_amplitude(time, signal, 20000, 0.4e-3, 2.0e-3) == pytest.approx(0.05, rel=1e-3)


def test_tone_window_must_hold_whole_periods():
    time = jittered_time(2e-3, 20000)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, np.sin(2 * math.pi * 2500 * time), 2500, 0.4e-3, 1.9e-3)


def test_tone_window_of_one_period_from_sums_of_times():
    time = jittered_time(5e-3, 50000)
    start = 20e-6 + 40 / 1e4
    stop = start + 1 / 2000
    assert (stop - start) * 2000 < 1
    signal = 0.2 * np.sin(2 * math.pi * 2000 * time)
    assert measure.tone_amplitude(time, signal, 2000, start, stop) == pytest.approx(0.2, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, signal, 2000, start, start + 0.4 / 2000)


def test_tone_window_outside_run_fails():
    time = jittered_time(2e-3, 20000)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, np.sin(2 * math.pi * 2500 * time), 2500, 0.8e-3, 2.4e-3)


def test_tone_error(prototype):
    low = float(prototype.gain_db(0.25))
    high = float(prototype.gain_db(2.0))
    assert measure.tone_error_db(low, high, prototype) == pytest.approx(0.0, abs=1e-9)
    assert measure.tone_error_db(low, high - 1.5, prototype) == pytest.approx(-1.5)
    assert measure.tone_error_db(high, low, prototype) == pytest.approx(2 * (low - high))


def test_thd_of_known_harmonics():
    time = jittered_time(5e-3, 200000)
    w = 2 * math.pi * 2000
    signal = 0.2 * np.sin(w * time) + 0.002 * np.sin(3 * w * time) + 0.0002 * np.sin(2 * w * time + 1)
    expected = 20 * math.log10(math.sqrt(0.002**2 + 0.0002**2) / 0.2)
    assert measure.thd_db(time, signal, 2000, 1e-3, 5e-3) == pytest.approx(expected, abs=0.05)


def test_thd_of_clean_and_clipped_sine():
    time = jittered_time(5e-3, 200000)
    clean = 0.2 * np.sin(2 * math.pi * 2000 * time)
    assert measure.thd_db(time, clean, 2000, 1e-3, 5e-3) < -80
    assert measure.thd_db(time, np.clip(clean, -0.15, 0.15), 2000, 1e-3, 5e-3) > -30


def exponential_settling(start_value, final_value, tau_cycles, cycles=96, frequency=10000.0):
    time = np.linspace(0, cycles / frequency, cycles * 200 + 1)
    value = final_value + (start_value - final_value) * np.exp(-time * frequency / tau_cycles)
    ripple = 0.002 * np.sin(2 * math.pi * frequency * time)
    return time, value + ripple


@pytest.mark.parametrize("start_value", [0.10, 0.34])
def test_settle_cycles_from_below_and_above(start_value):
    final_value, tau = 0.22, 6.0
    time, value = exponential_settling(start_value, final_value, tau)
    # cycle k averages exp(-t/tau) over [k, k+1]
    k = np.arange(96)
    averages = final_value + (start_value - final_value) * tau * (np.exp(-k / tau) - np.exp(-(k + 1) / tau))
    last_outside = np.where(np.abs(averages - final_value) > 0.01 * final_value)[0][-1]
    assert measure.settle_cycles(time, value, 0.0, 10000.0) == last_outside + 2


def test_settle_cycles_counts_from_start():
    time, value = exponential_settling(0.10, 0.22, 6.0)
    early = measure.settle_cycles(time, value, 0.0, 10000.0)
    assert measure.settle_cycles(time, value, 10 / 10000.0, 10000.0, cycles=86) == early - 10


def test_power_sign_and_scale():
    time = np.linspace(0, 1e-3, 1001)
    current = np.full_like(time, -12e-6)
    assert measure.mean_power_uw(time, current, 1.8, 0.2e-3, 1e-3) == pytest.approx(21.6)


# NOISE

def test_white_and_flicker_noise():
    freq = np.logspace(0, math.log10(20000), 4001)
    white = np.full_like(freq, 1e-6)
    assert measure.integrated_noise_uv(freq, white, 1, 20000) == pytest.approx(math.sqrt(19999), rel=1e-3)
    flicker = np.sqrt(1e-12 / freq)
    assert measure.integrated_noise_uv(freq, flicker, 1, 20000) == pytest.approx(math.sqrt(math.log(20000)), rel=1e-3)


def test_noise_band_not_covered_fails():
    freq = np.logspace(1, 4, 100)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise_uv(freq, np.ones_like(freq) * 1e-6, 1, 20000)


# DATA FILES

def test_read_table(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time  v(vtune)  i(vdd)\n 0 0.2 -1e-6\n 1e-6 0.21 -2e-6\n 2e-6 0.22 -3e-6\n")
    table = measure.read_table(path, ["time", "v(vtune)"])
    assert table["v(vtune)"] == pytest.approx([0.2, 0.21, 0.22])


@pytest.mark.parametrize("text", [
    " time v(vtune)\n 0 0.2\n 1e-6 nan\n 2e-6 0.3\n",
    " time v(vtune)\n 0 0.2\n 1e-6 0.2x\n 2e-6 0.3\n",
    " time v(vtune)\n 0 0.2\n 1e-6\n 2e-6 0.3\n",
    " time v(out)\n 0 0.2\n 1e-6 0.2\n 2e-6 0.3\n",
    " time v(vtune)\n 0 0.2\n",
])
def test_read_table_garbled(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["time", "v(vtune)"])


def test_read_table_drops_a_repeated_time(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(vtune)\n 0 0.2\n 1e-6 0.21\n 1e-6 0.25\n 2e-6 0.22\n")
    table = measure.read_table(path, ["time", "v(vtune)"], axis="time")
    assert table["time"] == pytest.approx([0, 1e-6, 2e-6])
    assert table["v(vtune)"] == pytest.approx([0.2, 0.25, 0.22])
    # without the axis the repeat is kept, and the time axis check refuses it
    raw = measure.read_table(path, ["time", "v(vtune)"])
    assert len(raw["time"]) == 4
    measure.tone_amplitude(table["time"], table["v(vtune)"], 1e6, 0, 2e-6)
    with pytest.raises(measure.MeasureError, match="not strictly increasing"):
        measure.tone_amplitude(raw["time"], raw["v(vtune)"], 1e6, 0, 2e-6)


def test_read_table_refuses_time_running_backwards(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(vtune)\n 0 0.2\n 2e-6 0.21\n 1e-6 0.25\n 3e-6 0.22\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["time", "v(vtune)"], axis="time")


def test_read_table_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt", ["time"])


def test_noise_band_edges_are_interpolated():
    freq = np.logspace(0, math.log10(25000), 93)
    white = np.full_like(freq, 2e-6)
    assert measure.integrated_noise_uv(freq, white, 1, 20000) == pytest.approx(2 * math.sqrt(19999), rel=1e-6)


@pytest.mark.parametrize("rising", [True, False])
def test_first_crossing_direction(rising):
    time = np.linspace(0, 1e-3, 10001)
    signal = 0.9 + 0.9 * np.sin(2 * math.pi * 2000 * time)
    expected = 0.0 if rising else 0.25e-3
    found = measure.first_crossing(time, signal, 0.9, rising=rising, after=1e-6)
    assert found == pytest.approx(expected + (0.5e-3 if rising else 0.0), abs=1e-8)


def test_first_crossing_missing_edge_fails():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(time, np.zeros_like(time), 0.9, rising=True)


# CUTOFF FIGURES

def lagged(prototype, freq, cutoff, tau):
    return prototype.response(freq / cutoff) / (1 + 2j * math.pi * freq * tau)


def test_cutoff_figures_of_a_filter_with_an_extra_pole(prototype):
    from scipy.optimize import brentq
    freq = sweep(10, 2e5, 4301)
    tau = math.tan(math.radians(1.44)) / (2 * math.pi * 1e4)
    response = lagged(prototype, freq, 10000.0, tau)
    phase_cutoff = brentq(lambda f: float(prototype.phase(f / 1e4)) - math.atan(2 * math.pi * f * tau)
                          - prototype.cutoff_phase(), 5e3, 2e4)
    gain_cutoff = brentq(lambda f: float(prototype.gain_db(f / 1e4)) - 10 * math.log10(1 + (2 * math.pi * f * tau) ** 2)
                         + 10 * math.log10(2), 5e3, 2e4)
    figures = measure.cutoff_figures(freq, response, 10000.0, prototype)
    assert figures["cutoff_hz"] == pytest.approx(phase_cutoff, rel=2e-4)
    assert figures["cutoff_magnitude_hz"] == pytest.approx(gain_cutoff, rel=2e-4)
    # the lag reads the phase cutoff about 1.1% low and barely moves the -3 dB point
    assert figures["cutoff_error_pct"] == pytest.approx((phase_cutoff / 1e4 - 1) * 100, abs=0.02)
    assert -1.3 < figures["cutoff_error_pct"] < -0.9
    assert abs(figures["cutoff_magnitude_error_pct"]) < 0.1
    # band edges at the phase cutoff, so the prototype is compared at that cutoff
    assert figures["mag_error_db"] == pytest.approx(
        measure.magnitude_error_db(freq, response, phase_cutoff, prototype), abs=1e-3)
    assert figures["gd_var_pct"] == pytest.approx(measure.group_delay_spread_pct(freq, response, phase_cutoff), abs=1e-3)


@pytest.mark.parametrize("cutoff, error", [(5000.0, -50.0), (10500.0, 5.0), (9500.0, -5.0), (20000.0, 100.0)])
def test_cutoff_figures_scale_and_sign(prototype, cutoff, error):
    freq = sweep(1, 1e6, 6001)
    figures = measure.cutoff_figures(freq, prototype.response(freq / cutoff), 10000.0, prototype)
    assert figures["cutoff_error_pct"] == pytest.approx(error, abs=0.05)
    assert figures["cutoff_magnitude_error_pct"] == pytest.approx(error, abs=0.05)
    assert figures["mag_error_db"] < 0.01


def test_cutoff_figures_of_a_garbled_response_fail(prototype):
    freq = sweep(1, 1e6, 6001)
    with pytest.raises(measure.MeasureError):
        measure.cutoff_figures(freq[::-1], prototype.response(freq / 1e4), 1e4, prototype)
    with pytest.raises(measure.MeasureError):
        measure.cutoff_figures(freq, np.ones_like(freq, dtype=complex), 1e4, prototype)
    with pytest.raises(measure.MeasureError):
        measure.cutoff_figures(freq[:2], prototype.response(freq[:2] / 1e4), 1e4, prototype)


# HARMONICS, RESET AND WORST FIGURES

def test_harmonics_each_against_the_fundamental():
    time = jittered_time(1e-3, 100000)
    w = 2 * math.pi * 2000
    signal = 0.2 * np.sin(w * time) + 0.002 * np.sin(3 * w * time) + 0.0004 * np.sin(2 * w * time + 1) \
        + 0.001 * np.cos(5 * w * time)
    levels = measure.harmonics_dbc(time, signal, 2000, 0.5e-3, 1e-3, (2, 3, 4, 5))
    assert levels[2] == pytest.approx(20 * math.log10(0.002), abs=0.05)
    assert levels[3] == pytest.approx(-40.0, abs=0.05)
    assert levels[5] == pytest.approx(20 * math.log10(0.005), abs=0.05)
    assert levels[4] < -100
    expected = 20 * math.log10(math.sqrt(0.002**2 + 0.0004**2 + 0.001**2) / 0.2)
    assert measure.thd_db(time, signal, 2000, 0.5e-3, 1e-3) == pytest.approx(expected, abs=0.05)


def test_harmonic_outside_the_band_fails():
    time = jittered_time(1e-3, 1000)
    with pytest.raises(measure.MeasureError):
        measure.harmonics_dbc(time, np.sin(2 * math.pi * 2000 * time), 2000, 0.5e-3, 1e-3, (5,), points=8)


def sequencer(reset_falls_at=None):
    time = np.linspace(0, 1e-3, 10001)
    rst_n = np.where(time > 0.1e-3, 1.8, 0.0)
    reset = np.full_like(time, 1.8) if reset_falls_at is None else np.where(time > reset_falls_at, 0.0, 1.8)
    return time, rst_n, reset


def test_reset_cycles():
    time, rst_n, reset = sequencer(0.6e-3)
    assert measure.reset_cycles(time, rst_n, reset, 0.9, 10000.0) == pytest.approx(5.0, abs=0.01)
    assert measure.reset_cycles(time, rst_n, reset, 0.9, 1000.0) == pytest.approx(0.5, abs=0.001)


def test_reset_that_never_falls_fails():
    time, rst_n, reset = sequencer()
    with pytest.raises(measure.MeasureError, match="RESET never falls"):
        measure.reset_cycles(time, rst_n, reset, 0.9, 10000.0)


def test_reset_falling_before_release_does_not_count():
    time, rst_n, reset = sequencer(0.05e-3)
    with pytest.raises(measure.MeasureError):
        measure.reset_cycles(time, rst_n, reset, 0.9, 10000.0)


@pytest.mark.parametrize("figures, expected", [
    ({"a1": -7.03, "b1": 5.44}, ("a1", -7.03)),
    ({"b1": 5.44, "a1": -7.03}, ("a1", -7.03)),
    ({"a1": 3.0, "b1": -12.5, "replica": 12.0}, ("b1", -12.5)),
    ({"replica": 12.0, "b1": -12.5, "a1": 3.0}, ("b1", -12.5)),
])
def test_worst_magnitude_in_either_order(figures, expected):
    assert measure.worst_magnitude(figures) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst_magnitude({})
