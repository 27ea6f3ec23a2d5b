# Supply power and energy per bit

import numpy as np

from .waveform import MeasurementError, check_trace, check_window


def window_mean(t, y, t_start, t_stop):
    """Trapezoidal integral of y over [t_start, t_stop] divided by the window length."""
    t, y = check_trace(t, y)
    check_window(t, t_start, t_stop)
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.interp(times, t, y)
    integral = np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)
    return float(integral / (t_stop - t_start))


def supply_power_w(t, currents_by_supply, voltages_by_supply, t_start, t_stop):
    """Mean power delivered by each supply over the window, in W.

    Currents are as ngspice gives them for the supply's voltage source, negative while it
    delivers power. Voltages are arrays on t or constants.
    """
    t = check_trace(t)[0]
    if not currents_by_supply:
        raise MeasurementError("no supply currents")
    if set(currents_by_supply) != set(voltages_by_supply):
        unmatched = sorted(set(currents_by_supply) ^ set(voltages_by_supply))
        raise MeasurementError(f"supplies without both current and voltage: {', '.join(unmatched)}")

    power = {}
    for supply, current in currents_by_supply.items():
        current = np.asarray(current, dtype=float)
        voltage = np.asarray(voltages_by_supply[supply], dtype=float)
        if current.shape != t.shape or voltage.shape not in ((), t.shape):
            raise MeasurementError(
                f"{supply}: current of shape {current.shape} and voltage of shape {voltage.shape} "
                f"do not match time of shape {t.shape}"
            )
        if not (np.all(np.isfinite(current)) and np.all(np.isfinite(voltage))):
            raise MeasurementError(f"{supply}: current or voltage is not finite")
        power[supply] = window_mean(t, voltage * -current, t_start, t_stop)

        # Refuse negative power
        # Neither lane supply sinks power, so a negative mean means the current's sign was flipped.
        if power[supply] < 0:
            raise MeasurementError(f"{supply}: mean power {power[supply]:.4g} W is negative, check the current's sign")
    return power


def energy_pj_per_bit(t, currents_by_supply, voltages_by_supply, t_start, t_stop, bit_rate):
    """Mean power of all supplies over the window divided by the bit rate, in pJ."""
    if not (np.isfinite(bit_rate) and bit_rate > 0):
        raise MeasurementError(f"bad bit rate {bit_rate!r}")
    power = sum(supply_power_w(t, currents_by_supply, voltages_by_supply, t_start, t_stop).values())
    if power <= 0:
        raise MeasurementError("the supplies deliver no power")
    return 1e12 * power / bit_rate
