# Clock duty cycle and frequency

from typing import NamedTuple

import numpy as np

from .waveform import MeasurementError, check_trace, check_window, crossings


class DutyCycle(NamedTuple):
    mean_pct: float
    worst_pct: float
    cycles: int


class Period(NamedTuple):
    period_s: float
    frequency_hz: float
    cycles: int


def duty_cycles_pct(t, v, t_start, t_stop, level=0.0):
    """High time over period of each complete cycle (rising edge to rising edge) inside the window, in %."""
    t, v = check_trace(t, v)
    check_window(t, t_start, t_stop)
    rising = crossings(t, v, level, "rising", t_start, t_stop)
    falling = crossings(t, v, level, "falling", t_start, t_stop)
    if rising.size < 2:
        raise MeasurementError(f"{rising.size} rising crossings in the window, no complete cycle")

    # Pair each cycle with its falling edge
    # Crossings of one sampled trace alternate, so the first falling edge after each rising
    # edge always lies inside that cycle.
    following = np.searchsorted(falling, rising[:-1])
    high = falling[following] - rising[:-1]
    period = np.diff(rising)
    return 100.0 * high / period


def duty_pct(t, v_diff, t_start, t_stop, level=0.0, min_cycles=4):
    """Mean duty cycle and the cycle farthest from 50%, in %."""
    duty = duty_cycles_pct(t, v_diff, t_start, t_stop, level)
    if duty.size < min_cycles:
        raise MeasurementError(f"{duty.size} complete cycles in the window, at least {min_cycles} needed")
    worst = duty[np.argmax(np.abs(duty - 50.0))]
    return DutyCycle(float(np.mean(duty)), float(worst), int(duty.size))


def clock_period(t, v, t_start, t_stop, level=0.0, min_cycles=4):
    """Mean period between the first and last rising crossings inside the window."""
    t, v = check_trace(t, v)
    rising = crossings(t, v, level, "rising", t_start, t_stop)
    cycles = rising.size - 1
    if cycles < min_cycles:
        raise MeasurementError(f"{max(cycles, 0)} complete cycles in the window, at least {min_cycles} needed")
    period = (rising[-1] - rising[0]) / cycles
    return Period(float(period), float(1.0 / period), int(cycles))


def ppm_error(frequency_hz, target_hz):
    """Frequency error against the target in ppm (positive when fast)."""
    if not (np.isfinite(frequency_hz) and frequency_hz > 0 and np.isfinite(target_hz) and target_hz > 0):
        raise MeasurementError(f"bad frequencies {frequency_hz!r} and {target_hz!r} Hz")
    return 1e6 * (frequency_hz - target_hz) / target_hz


def frequency_error_ppm(t, v, target_hz, t_start, t_stop, level=0.0, min_cycles=4):
    """Error of the mean frequency of v against target_hz, in ppm."""
    return ppm_error(clock_period(t, v, t_start, t_stop, level, min_cycles).frequency_hz, target_hz)


def slope_over_cycles(t, v_clock, v_node, t_start, t_stop, level=0.0, min_cycles=1):
    """Mean slope of v_node in V/s between the first and last rising clock crossings inside the window.

    Whole cycles cancel the ripple that the clock puts on the node, such as on the duty
    corrector's integrator.
    """
    t, v_clock, v_node = check_trace(t, v_clock, v_node)
    check_window(t, t_start, t_stop)
    rising = crossings(t, v_clock, level, "rising", t_start, t_stop)
    if rising.size - 1 < min_cycles:
        raise MeasurementError(f"{max(rising.size - 1, 0)} complete cycles in the window, at least {min_cycles} needed")
    ends = np.interp(rising[[0, -1]], t, v_node)
    return float((ends[1] - ends[0]) / (rising[-1] - rising[0]))
