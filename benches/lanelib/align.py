# Data and clock phase alignment

import math

import numpy as np

from .waveform import MeasurementError, check_trace, crossings


def circular_mean(times, period):
    """Mean phase of event times on a circle of one period, in [0, period)."""
    times = np.asarray(times, dtype=float)
    if times.size == 0 or not np.all(np.isfinite(times)) or not period > 0:
        raise MeasurementError("circular mean needs finite times and a positive period")
    angles = 2 * math.pi * (times % period) / period
    sine, cosine = np.mean(np.sin(angles)), np.mean(np.cos(angles))
    if math.hypot(sine, cosine) < 0.5:
        raise MeasurementError("event phases are spread over the whole period, so they have no mean")
    return (math.atan2(sine, cosine) / (2 * math.pi) * period) % period


def alignment_delay(t, clock, data, ui, t_start, t_stop, min_edges=8, min_crossings=4):
    """Delay to add to the data so that its crossings fall midway between the clock's edges.

    The clock is half rate, so its rising and falling edges both come once a UI.
    """
    t, clock, data = check_trace(t, clock, data)
    edges = crossings(t, clock, 0.0, "both", t_start, t_stop)
    transitions = crossings(t, data, 0.0, "both", t_start, t_stop)
    if edges.size < min_edges or transitions.size < min_crossings:
        raise MeasurementError(f"too few clock edges ({edges.size}) or data crossings ({transitions.size}) to align")
    clock_phase = circular_mean(edges, ui)
    data_phase = circular_mean(transitions, ui)
    return (clock_phase + ui / 2 - data_phase) % ui


def whole_bit_delay(t, data, ui, t_start):
    """Whole bits from t_start to the first crossing of the data."""
    t, data = check_trace(t, data)
    first = crossings(t, data, 0.0, "both", t_start, None)
    if first.size == 0:
        raise MeasurementError("no data crossing after the start")
    return math.floor((first[0] - t_start) / ui) * ui
