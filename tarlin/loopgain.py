"""Loop gain by Tian's double injection at a broken node."""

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


def phase_margin_deg(freq, gain):
    """Phase margin of a negative-feedback loop gain (positive at DC)."""
    freq = _check_axis(freq, "frequency")
    gain = np.asarray(gain, dtype=complex)
    magnitude = np.abs(gain)
    if gain[0].real <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency")
    if magnitude[0] <= 1:
        raise MeasureError("loop gain below unity at the lowest frequency")
    below = np.where(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls through unity")
    k = below[0]
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    phase = np.unwrap(np.angle(gain))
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
