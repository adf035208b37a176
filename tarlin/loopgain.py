import math

import numpy as np

from .measure import MeasureError, _check_axis


def return_ratios(v_driver, v_load, i_probe_current, injected=1.0):
    """Voltage and current return ratios from the two injection runs.

    v_driver and v_load are the node voltages on the driver and load sides in
    the voltage-injection run (probe source from driver to load). The probe
    source's current in the current-injection run is i_probe_current, in
    ngspice's sign (into its load-side terminal), with `injected` amperes
    pushed into the driver side."""
    v_driver = np.asarray(v_driver, dtype=complex)
    v_load = np.asarray(v_load, dtype=complex)
    load_current = -np.asarray(i_probe_current, dtype=complex)
    driver_current = injected - load_current
    if np.any(v_load == 0) or np.any(load_current == 0):
        raise MeasureError("probe node carries no signal")
    return -v_driver / v_load, driver_current / load_current


def loop_gain(v_driver, v_load, i_probe_current, injected=1.0):
    voltage_ratio, current_ratio = return_ratios(v_driver, v_load, i_probe_current, injected)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def dc_sign(gain):
    """Sign of the return ratio at the lowest frequency of the sweep."""
    first = complex(np.asarray(gain, dtype=complex)[0])
    # more than 60 degrees off the real axis, the sweep starts too high to tell
    if first.real == 0 or abs(first.imag) > math.sqrt(3) * abs(first.real):
        raise MeasureError("return ratio at the lowest frequency is far from the real axis, so its DC sign is unknown")
    return 1 if first.real > 0 else -1


def phase_margin_deg(freq, gain):
    """Phase margin at the first unity crossing.

    A loop that is negative at DC (a regenerative path closed by the loop, so a
    right-half-plane pole of the return ratio) starts from -180 degrees; the margin
    is still the distance of the crossing phase from -180 degrees."""
    freq = _check_axis(freq, "frequency")
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    sign = dc_sign(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain below unity at the lowest frequency")
    below = np.where(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls through unity")
    k = below[0]
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    phase = np.unwrap(np.angle(gain))
    start = 0.0 if sign > 0 else -math.pi
    phase = phase - 2 * math.pi * np.round((phase[0] - start) / (2 * math.pi))
    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return float(180.0 + math.degrees(crossing_phase))


def unity_frequency(freq, gain):
    freq = _check_axis(freq, "frequency")
    magnitude = np.abs(gain)
    below = np.where(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("loop gain does not cross unity inside the sweep")
    k = below[0]
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    return float(math.exp(math.log(freq[k - 1]) + fraction * math.log(freq[k] / freq[k - 1])))
