# Eye width, height and sampling margin

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from lanelib.eye import clock_sampling_margin_mv, eye_height_mv, eye_width_ui, sampling_margin_mv  # noqa: E402
from lanelib.waveform import MeasurementError  # noqa: E402
from lanelib.prbs import prbs7  # noqa: E402

UI = 185.19e-12
T_REF = 1.0e-9


def sine_edge_wave(levels, crossing_times, edge_time, step=UI / 200):
    """Levels joined by half-sine edges of edge_time (0 to 100%), each centred on its crossing time."""
    t = np.arange(0.0, crossing_times[-1] + 3 * UI, step)
    v = np.full_like(t, levels[0])
    for before, after, centre in zip(levels[:-1], levels[1:], crossing_times):
        x = np.clip(np.pi * (t - centre) / edge_time, -np.pi / 2, np.pi / 2)
        v += (after - before) * (1 + np.sin(x)) / 2
    return t, v


def received_eye(bits, latency, delay_ui, jitter_ui=(0.0, 0.0), levels=None):
    """Waveform of bits launched at T_REF + j * UI and seen latency + delay_ui bits later."""
    if levels is None:
        levels = [0.4 if bit else -0.4 for bit in bits]
    boundaries = np.arange(1, len(bits))
    crossing_times = T_REF + (boundaries + latency + delay_ui + np.where(boundaries % 2, *jitter_ui)) * UI
    return sine_edge_wave(levels, crossing_times, 0.5 * UI)


@pytest.mark.parametrize("delay_ui", [0.37, 0.95])
def test_width_from_known_crossing_jitter(delay_ui):
    # Odd boundaries cross 0.08 UI early and even ones 0.12 UI late, so 0.2 UI of the eye is closed
    t, v = received_eye(prbs7(160), 3, delay_ui, jitter_ui=(-0.08, 0.12))
    width = eye_width_ui(t, v, UI, T_REF, T_REF + 10 * UI, T_REF + 150 * UI)
    print(f"eye width {width:.4f} UI at delay {delay_ui} UI")
    assert width == pytest.approx(0.8, abs=1e-3)


def test_width_needs_crossings():
    t = np.linspace(0.0, 40e-9, 4001)
    with pytest.raises(MeasurementError, match="0 crossings"):
        eye_width_ui(t, np.full_like(t, 0.3), UI, T_REF, 2e-9, 30e-9)
    t, v = received_eye([0, 1, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1], 0, 0.5)
    with pytest.raises(MeasurementError, match="3 crossings"):
        eye_width_ui(t, v, UI, T_REF, T_REF, T_REF + 20 * UI)


def test_width_rejects_garbled_trace():
    t, v = received_eye(prbs7(60), 0, 0.5)
    v[len(v) // 2] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        eye_width_ui(t, v, UI, T_REF, T_REF + 5 * UI, T_REF + 50 * UI)
    with pytest.raises(MeasurementError, match="outside the trace"):
        eye_width_ui(t, np.nan_to_num(v), UI, T_REF, T_REF + 5 * UI, T_REF + 500 * UI)


@pytest.mark.parametrize("latency, delay_ui", [(5, 0.37), (9, 0.8)])
@pytest.mark.parametrize("low_one_first", [True, False])
def test_height_from_known_levels(latency, delay_ui, low_one_first):
    # Ones sit at 0.30 or 0.45 V and zeros at -0.20 or -0.35 V, so the eye is 500 mV high
    bits = prbs7(150)
    weak = [(index % 2 == 0) == low_one_first for index in range(len(bits))]
    levels = [(0.30 if w else 0.45) if bit else (-0.35 if w else -0.20) for bit, w in zip(bits, weak)]
    t, v = received_eye(bits, latency, delay_ui, levels=levels)
    height = eye_height_mv(t, v, UI, T_REF, bits, T_REF + 20 * UI, T_REF + 140 * UI)
    print(f"eye height {height.height_mv:.2f} mV at {height.phase_ui:.3f} UI, latency {height.latency_bits}")
    assert height.height_mv == pytest.approx(500.0, abs=1e-6)

    # Check that the best instant lies on a level, 0.25 to 0.75 UI after the crossing
    assert 0.0 <= height.phase_ui < 1.0
    assert 0.25 <= height.latency_bits + height.phase_ui - (latency + delay_ui) <= 0.75
    assert height.latency_bits == (latency if delay_ui < 0.5 else latency + 1)


def test_height_is_negative_when_closed():
    # One isolated 1 at -0.25 V lies below the highest 0 (-0.20 V)
    bits = prbs7(150)
    levels = [0.4 if bit else -0.2 for bit in bits]
    isolated = next(index for index in range(70, 140) if bits[index - 1 : index + 2] == [0, 1, 0])
    levels[isolated] = -0.25
    t, v = received_eye(bits, 4, 0.37, levels=levels)
    height = eye_height_mv(t, v, UI, T_REF, bits, T_REF + 20 * UI, T_REF + 140 * UI)
    assert height.height_mv == pytest.approx(-50.0, abs=1e-6)
    assert height.latency_bits == 4


def test_height_rejects_bad_input():
    bits = prbs7(150)
    t, v = received_eye(bits, 4, 0.37)
    with pytest.raises(MeasurementError, match="0 and 1"):
        eye_height_mv(t, v, UI, T_REF, [0, 1, 2], T_REF + 20 * UI, T_REF + 140 * UI)
    with pytest.raises(MeasurementError, match="no latency"):
        eye_height_mv(t, v, UI, T_REF, bits[:40], T_REF + 20 * UI, T_REF + 140 * UI)
    with pytest.raises(MeasurementError, match="bits in the window"):
        eye_height_mv(t, v, UI, T_REF, bits, T_REF + 20 * UI, T_REF + 30 * UI, min_crossings=2)
    # Either phase of 0101 matches exactly half of the 120 slots (20 to 139) of 0011
    t, v = received_eye([0, 0, 1, 1] * 40, 4, 0.37)
    with pytest.raises(MeasurementError, match="agree equally"):
        eye_height_mv(t, v, UI, T_REF, [0, 1] * 80, T_REF + 20 * UI, T_REF + 141 * UI)


@pytest.mark.parametrize("order", [1, -1])
def test_sampling_margin_is_smallest_magnitude(order):
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.1, -0.3, 0.5, 0.2])
    # Values at these instants: -0.06, 0.10, 0.23 V
    instants = [0.4, 1.5, 2.9][::order]
    assert sampling_margin_mv(t, v, instants) == pytest.approx(60.0)
    assert sampling_margin_mv(t, -v, instants) == pytest.approx(60.0)


def test_sampling_margin_rejects_bad_instants():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.1, -0.3, 0.5])
    with pytest.raises(MeasurementError, match="outside the trace"):
        sampling_margin_mv(t, v, [0.5, 2.5])
    with pytest.raises(MeasurementError, match="not finite"):
        sampling_margin_mv(t, v, [0.5, np.nan])
    with pytest.raises(MeasurementError, match="no sampling instants"):
        sampling_margin_mv(t, v, [])


def half_rate_clock(t, first_edge):
    """Clipped sine clock of two UI period with edges at first_edge + k * UI."""
    return np.clip(3 * np.sin(np.pi * (t - first_edge) / UI), -1, 1)


@pytest.mark.parametrize("sign", [1, -1])
def test_clock_sampling_margin_known_answer(sign):
    print("eye: data of +-0.3 V with one 0.1 V bit, sampled by both clock edges")
    t = np.arange(0.0, 9e-9, 0.5e-12)
    levels = np.array([0.3 if bit else -0.3 for bit in prbs7(40)])
    levels[17] = 0.1 if levels[17] > 0 else -0.1
    slot = np.clip(np.floor((t - T_REF) / UI).astype(int), 0, len(levels) - 1)
    data = sign * levels[slot]
    clock = sign * half_rate_clock(t, T_REF + 0.5 * UI)
    margin = clock_sampling_margin_mv(t, data, clock, T_REF + 2 * UI, T_REF + 38 * UI)
    assert margin == pytest.approx(100.0, abs=0.5)
    # The same data sampled half a UI away sits on the bit boundaries
    late = clock_sampling_margin_mv(t, data, sign * half_rate_clock(t, T_REF), T_REF + 2 * UI, T_REF + 38 * UI)
    assert late < 50.0


@pytest.mark.parametrize("first", [5, 30])
def test_clock_sampling_margin_takes_the_smallest_in_either_order(first):
    t = np.arange(0.0, 9e-9, 0.5e-12)
    levels = np.array([0.3 if bit else -0.3 for bit in prbs7(40)])
    levels[first] = 0.12 * np.sign(levels[first])
    levels[35 - first] = 0.08 * np.sign(levels[35 - first])
    slot = np.clip(np.floor((t - T_REF) / UI).astype(int), 0, len(levels) - 1)
    margin = clock_sampling_margin_mv(t, levels[slot], half_rate_clock(t, T_REF + 0.5 * UI), T_REF + 2 * UI,
                                      T_REF + 38 * UI)
    assert margin == pytest.approx(80.0, abs=0.5)


def test_clock_sampling_margin_rejects_garbled_input():
    t = np.arange(0.0, 9e-9, 0.5e-12)
    data = np.full_like(t, 0.3)
    clock = half_rate_clock(t, T_REF + 0.5 * UI)
    with pytest.raises(MeasurementError, match="clock edges"):
        clock_sampling_margin_mv(t, data, np.ones_like(t), T_REF, T_REF + 30 * UI)
    with pytest.raises(MeasurementError, match="not finite"):
        clock_sampling_margin_mv(t, np.where(t > 3e-9, np.nan, data), clock, T_REF, T_REF + 30 * UI)
    with pytest.raises(MeasurementError, match="outside the trace"):
        clock_sampling_margin_mv(t, data, clock, T_REF, 10e-9)
