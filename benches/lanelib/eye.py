# Eye width, height and sampling margin

from typing import NamedTuple

import numpy as np

from .waveform import MeasurementError, check_trace, check_window, crossings, sample


class EyeHeight(NamedTuple):
    height_mv: float
    phase_ui: float
    latency_bits: int


def crossing_phases(t, v, ui, t_ref, t_start, t_stop, min_crossings=20):
    """Sorted phases in [0, 1) UI of the 0 V crossings of v, folded on bit boundaries t_ref + k * ui."""
    t, v = check_trace(t, v)
    check_window(t, t_start, t_stop)
    if not (np.isfinite(ui) and ui > 0 and np.isfinite(t_ref)):
        raise MeasurementError(f"bad bit clock: ui {ui!r}, t_ref {t_ref!r}")

    times = crossings(t, v, 0.0, "both", t_start, t_stop)
    if times.size < min_crossings:
        raise MeasurementError(f"{times.size} crossings of 0 V in the window, at least {min_crossings} needed")
    return np.sort(np.mod((times - t_ref) / ui, 1.0))


def widest_gap(phases):
    """Width and centre phase (UI) of the widest empty gap between sorted phases on the unit circle."""
    gaps = np.diff(np.append(phases, phases[0] + 1.0))
    widest = int(np.argmax(gaps))
    return float(gaps[widest]), float(np.mod(phases[widest] + gaps[widest] / 2, 1.0))


def eye_width_ui(t, v, ui, t_ref, t_start, t_stop, min_crossings=20):
    """Widest horizontal opening of v at 0 V, folded on the bit clock, in UI."""
    width, _ = widest_gap(crossing_phases(t, v, ui, t_ref, t_start, t_stop, min_crossings))
    return width


def eye_height_mv(t, v, ui, t_ref, bits_expected, t_start, t_stop,
                  latencies=None, steps_per_ui=64, min_crossings=20, min_bits=20):
    """Vertical opening of the eye at its best phase, in mV (negative when closed).

    Bit j of bits_expected is taken to occupy bit slot j + latency, the slot k lying between
    t_ref + k * ui and t_ref + (k + 1) * ui. The latency that makes the most bits agree at the
    best phase is chosen from latencies (default: every latency that covers the counted slots).
    Returns the height, the best phase and the latency, so that bit j is best sampled at
    t_ref + (j + latency + phase_ui) * ui with phase_ui in [0, 1).
    """
    t, v = check_trace(t, v)
    bits = np.asarray(bits_expected)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("expected bits must be a non-empty sequence of 0 and 1")
    bits = bits.astype(np.int8)
    if steps_per_ui < 4:
        raise MeasurementError(f"steps_per_ui must be at least 4, got {steps_per_ui}")

    # Centre the phase span on the eye
    # The span stops just short of half a UI either side of the widest gap's centre, so an open
    # eye is never split across a slot boundary and no phase sits on the mean crossing.
    _, centre = widest_gap(crossing_phases(t, v, ui, t_ref, t_start, t_stop, min_crossings))
    half = steps_per_ui // 2
    offsets = centre + np.arange(1 - half, half) / steps_per_ui

    # Take every slot whose span lies inside the window
    first = int(np.ceil((t_start - t_ref) / ui - offsets[0]))
    last = int(np.floor((t_stop - t_ref) / ui - offsets[-1]))
    slots = np.arange(first, last + 1)
    if slots.size < min_bits:
        raise MeasurementError(f"{slots.size} bits in the window, at least {min_bits} needed")
    samples = sample(t, v, t_ref + (slots[None, :] + offsets[:, None]) * ui)

    # Keep latencies that cover every slot
    valid = range(slots[-1] - bits.size + 1, slots[0] + 1)
    candidates = np.array([d for d in (valid if latencies is None else latencies) if d in valid], dtype=int)
    if candidates.size == 0:
        raise MeasurementError(f"no latency covers slots {slots[0]} to {slots[-1]} with {bits.size} expected bits")
    expected = bits[slots[None, :] - candidates[:, None]]

    # Score each latency at its best phase
    decisions = (samples > 0).astype(np.int8)
    agreement = np.array([(decisions == pattern).sum(axis=1).max() for pattern in expected])
    best = np.flatnonzero(agreement == agreement.max())
    if len(np.unique(expected[best], axis=0)) > 1:
        tied = ", ".join(str(d) for d in candidates[best])
        raise MeasurementError(f"latencies {tied} agree equally well ({agreement.max()} of {slots.size} bits)")
    latency = int(candidates[best[0]])
    pattern = expected[best[0]]

    # Measure the opening at each phase
    ones, zeros = pattern == 1, pattern == 0
    if not ones.any() or not zeros.any():
        raise MeasurementError("the counted bits hold only one value")
    heights = samples[:, ones].min(axis=1) - samples[:, zeros].max(axis=1)
    best_phase = int(np.argmax(heights))
    whole_slots = int(np.floor(offsets[best_phase]))
    return EyeHeight(1e3 * float(heights[best_phase]), float(offsets[best_phase] - whole_slots), latency + whole_slots)


def sampling_margin_mv(t, v, sample_times):
    """Smallest |v| at the given instants, in mV."""
    return 1e3 * float(np.min(np.abs(sample(t, v, sample_times))))


def clock_sampling_margin_mv(t, data, clock, t_start, t_stop, min_edges=8):
    """Smallest |data| at the clock's edges (both directions) inside the window, in mV."""
    t, data, clock = check_trace(t, data, clock)
    edges = crossings(t, clock, 0.0, "both", t_start, t_stop)
    if edges.size < min_edges:
        raise MeasurementError(f"{edges.size} clock edges in the window, at least {min_edges} needed")
    return sampling_margin_mv(t, data, edges)
