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
