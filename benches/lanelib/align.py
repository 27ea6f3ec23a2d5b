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


def alignment_delay(t, clock, data, ui, t_start, t_stop, min_edges=8, min_crossings=4, clock_ppm=0.0):
    """Delay to add to the data so that its crossings fall midway between the clock's edges.

    The clock is half rate, so its rising and falling edges both come once a UI. A clock that
    started at t = 0 and runs clock_ppm fast is first brought to its nominal rate by stretching
    its edge times, so the delay holds once its frequency is corrected.
    """
    t, clock, data = check_trace(t, clock, data)
    if not (np.isfinite(clock_ppm) and abs(clock_ppm) < 1e5):
        raise MeasurementError(f"bad clock frequency error {clock_ppm!r} ppm")
    edges = crossings(t, clock, 0.0, "both", t_start, t_stop) * (1 + 1e-6 * clock_ppm)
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


def data_arrival(t, data, t_start, fraction=0.5, min_peak=0.01):
    """First time after t_start at which |data| reaches fraction of its largest |data| after t_start."""
    t, data = check_trace(t, data)
    if not (np.isfinite(t_start) and t[0] <= t_start < t[-1]):
        raise MeasurementError(f"start {t_start!r} s lies outside the trace ({t[0]:.6g} to {t[-1]:.6g} s)")
    if not 0 < fraction < 1:
        raise MeasurementError(f"fraction must lie between 0 and 1, got {fraction!r}")
    after = t >= t_start
    level = np.abs(data[after])
    peak = float(level.max())
    if peak < min_peak:
        raise MeasurementError(f"the data never leaves {peak * 1e3:.1f} mV after the start, so it has not arrived")
    return float(t[after][np.argmax(level >= fraction * peak)])


def clock_to_crossing_ui(t, clock, data, ui, t_start, t_stop, min_edges=8):
    """Distance of each clock edge inside the window from the nearest data crossing, in UI.

    Data crossings up to a UI either side of the window are taken, so an edge at the window's
    border still finds its neighbours.
    """
    t, clock, data = check_trace(t, clock, data)
    if not (np.isfinite(ui) and ui > 0):
        raise MeasurementError(f"bad ui {ui!r}")
    edges = crossings(t, clock, 0.0, "both", t_start, t_stop)
    transitions = crossings(t, data, 0.0, "both", max(t[0], t_start - ui), min(t[-1], t_stop + ui))
    if edges.size < min_edges:
        raise MeasurementError(f"{edges.size} clock edges in the window, at least {min_edges} needed")
    if transitions.size == 0:
        raise MeasurementError("no data crossing near the window")

    # Pair each edge with the crossings either side of it
    following = np.searchsorted(transitions, edges)
    before = transitions[np.clip(following - 1, 0, transitions.size - 1)]
    after = transitions[np.clip(following, 0, transitions.size - 1)]
    return np.minimum(np.abs(edges - before), np.abs(edges - after)) / ui


def clock_to_crossing_min_ui(t, clock, data, ui, t_start, t_stop, min_edges=8):
    """Smallest distance of a clock edge inside the window from a data crossing, in UI."""
    return float(np.min(clock_to_crossing_ui(t, clock, data, ui, t_start, t_stop, min_edges)))
