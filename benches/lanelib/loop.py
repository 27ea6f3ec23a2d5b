# Control voltage and pump offset

import numpy as np

from .energy import window_mean
from .waveform import MeasurementError, check_trace, check_window


def drift_mv(t, v, reference, t_start, t_stop):
    """Largest |v - reference| inside the window (samples and both ends), in mV."""
    t, v = check_trace(t, v)
    check_window(t, t_start, t_stop)
    if not np.isfinite(reference):
        raise MeasurementError(f"bad reference {reference!r}")
    inside = (t > t_start) & (t < t_stop)
    values = np.concatenate((np.interp([t_start, t_stop], t, v), v[inside]))
    return 1e3 * float(np.max(np.abs(values - reference)))


def mean_difference_mv(t, v_high, v_low, t_start, t_stop):
    """Mean of v_high - v_low over the window, in mV, such as the drop across the filter's resistor."""
    t, v_high, v_low = check_trace(t, v_high, v_low)
    return 1e3 * window_mean(t, v_high - v_low, t_start, t_stop)


def pump_offset_mv(t, vctl, zero, tau_ripple, t_start, t_stop, ends):
    """Mean pump current over the window times the filter resistor, in mV.

    The pump's current is the resistor's current, (VCTL - ZERO) / R, plus the ripple
    capacitor's, C2 dVCTL/dt. The second term is taken from VCTL averaged over ends at either
    end of the window, with tau_ripple = R C2, because VCTL still settles from the start-up
    while the data is measured.
    """
    t, vctl, zero = check_trace(t, vctl, zero)
    if not (np.isfinite(tau_ripple) and tau_ripple >= 0 and np.isfinite(ends) and ends > 0):
        raise MeasurementError(f"bad time constant {tau_ripple!r} or end span {ends!r}")
    if t_stop - t_start < 4 * ends:
        raise MeasurementError(f"window of {t_stop - t_start:.3g} s is too short for end spans of {ends:.3g} s")
    first = window_mean(t, vctl, t_start, t_start + ends)
    last = window_mean(t, vctl, t_stop - ends, t_stop)
    slope = (last - first) / (t_stop - t_start - ends)
    return mean_difference_mv(t, vctl, zero, t_start, t_stop) + 1e3 * tau_ripple * slope
