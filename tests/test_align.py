# Data and clock phase alignment

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from lanelib import align  # noqa: E402
from lanelib.align import alignment_delay, circular_mean, whole_bit_delay  # noqa: E402
from lanelib.waveform import MeasurementError  # noqa: E402

UI = 185.185e-12


def square(t, period, delay):
    """Clipped sine of +-1, crossing 0 at delay + k * period / 2."""
    return np.clip(3 * np.sin(2 * np.pi * (t - delay) / period), -1, 1)


def data_wave(t, bits, ui, start):
    """NRZ of +-1 with bit k from start + k * ui, with 10 ps linear edges centred on each boundary."""
    levels = np.where(np.asarray(bits) > 0, 1.0, -1.0)
    edges = start + np.arange(len(bits)) * ui
    v = np.full_like(t, levels[0])
    for index in range(1, len(bits)):
        step = np.clip((t - edges[index]) / 10e-12 + 0.5, 0, 1)
        v = v + (levels[index] - levels[index - 1]) * step
    return v


def test_circular_mean_across_the_wrap():
    print("align: circular mean of phases on both sides of zero")
    mean = circular_mean([0.95 * UI, 0.05 * UI, 1.0 * UI + 0.01 * UI], UI)
    assert min(mean, UI - mean) < 0.02 * UI


def test_circular_mean_plain():
    assert circular_mean([0.30 * UI, 0.32 * UI, 1.31 * UI], UI) == pytest.approx(0.31 * UI, rel=1e-3)


def test_circular_mean_rejects_spread_and_empty():
    with pytest.raises(MeasurementError):
        circular_mean([0, 0.25 * UI, 0.5 * UI, 0.75 * UI], UI)
    with pytest.raises(MeasurementError):
        circular_mean([], UI)
    with pytest.raises(MeasurementError):
        circular_mean([0.1, float("nan")], UI)


def test_alignment_delay_known_answer():
    print("align: clock edges 30 ps into each UI, data crossings 100 ps into each UI")
    t = np.arange(0, 6e-9, 0.5e-12)
    clock = square(t, 2 * UI, 30e-12)
    bits = [1, 0, 1, 1, 0, 0, 1, 0, 1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 1]
    data = data_wave(t, bits, UI, 100e-12)
    delay = alignment_delay(t, clock, data, UI, 0.5e-9, 5.5e-9)

    # Data crossings must move to 30 + UI/2 = 122.6 ps, so 22.6 ps later
    assert delay == pytest.approx(30e-12 + UI / 2 - 100e-12, abs=1e-12)


def test_alignment_delay_is_not_symmetric_in_clock_and_data():
    t = np.arange(0, 6e-9, 0.5e-12)
    bits = [1, 0, 1, 1, 0, 0, 1, 0, 1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 1]
    early = alignment_delay(t, square(t, 2 * UI, 30e-12), data_wave(t, bits, UI, 150e-12), UI, 0.5e-9, 5.5e-9)
    late = alignment_delay(t, square(t, 2 * UI, 150e-12), data_wave(t, bits, UI, 30e-12), UI, 0.5e-9, 5.5e-9)
    assert early == pytest.approx((30e-12 + UI / 2 - 150e-12) % UI, abs=1e-12)
    assert late == pytest.approx((150e-12 + UI / 2 - 30e-12) % UI, abs=1e-12)


def test_alignment_delay_needs_crossings():
    t = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(MeasurementError):
        alignment_delay(t, square(t, 2 * UI, 0), np.ones_like(t), UI, 0.5e-9, 2.5e-9)
    with pytest.raises(MeasurementError):
        alignment_delay(t, square(t, 2 * UI, 0), np.full_like(t, np.nan), UI, 0.5e-9, 2.5e-9)


def test_whole_bit_delay():
    t = np.arange(0, 3e-9, 1e-12)
    data = data_wave(t, [0, 0, 0, 0, 0, 0, 0, 1, 1, 0], UI, 0.2e-9)
    # First crossing 7.3 UI after the start
    assert whole_bit_delay(t, data, UI, 0.2e-9 - 0.3 * UI) == pytest.approx(7 * UI, rel=1e-6)
    with pytest.raises(MeasurementError):
        whole_bit_delay(t, -np.ones_like(t), UI, 0.2e-9)


def test_arrival_of_data_after_a_quiet_start():
    print("align: data leaves 2 mV of noise at 1.5 ns and reaches 0.4 V")
    t = np.arange(0, 4e-9, 1e-12)
    quiet = 0.002 * np.sin(2 * np.pi * t / 37e-12)
    ramp = np.clip((t - 1.5e-9) / 100e-12, 0, 1) * 0.4
    arrival = align.data_arrival(t, quiet + ramp, 0.3e-9)
    assert arrival == pytest.approx(1.55e-9, abs=2e-12)
    assert align.data_arrival(t, -(quiet + ramp), 0.3e-9) == pytest.approx(arrival, abs=2e-12)


def test_arrival_needs_data():
    t = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(MeasurementError, match="never leaves"):
        align.data_arrival(t, 0.002 * np.sin(2 * np.pi * t / 37e-12), 0.3e-9)
    with pytest.raises(MeasurementError, match="outside the trace"):
        align.data_arrival(t, np.ones_like(t), 5e-9)
    with pytest.raises(MeasurementError, match="not finite"):
        align.data_arrival(t, np.full_like(t, np.nan), 0.3e-9)


BITS = [1, 0, 1, 1, 0, 0, 1, 0, 1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0, 0, 1]


@pytest.mark.parametrize("sign", [1, -1])
def test_clock_to_crossing_known_answer(sign):
    print("align: clock edges 0.3 UI after each data boundary")
    t = np.arange(0, 6e-9, 0.5e-12)
    clock = sign * square(t, 2 * UI, 100e-12 + 0.3 * UI)
    data = sign * data_wave(t, BITS, UI, 100e-12)
    assert align.clock_to_crossing_min_ui(t, clock, data, UI, 1e-9, 5e-9) == pytest.approx(0.3, abs=0.01)
    assert align.clock_to_crossing_min_ui(t, clock, -data, UI, 1e-9, 5e-9) == pytest.approx(0.3, abs=0.01)


def wave_from_crossings(t, times):
    """Alternating +-1 with 10 ps linear edges centred on the given crossing times."""
    v = np.full_like(t, -1.0)
    for index, time in enumerate(times):
        v += 2 * (-1) ** index * np.clip((t - time) / 10e-12 + 0.5, 0, 1)
    return v


@pytest.mark.parametrize("late_first", [True, False])
def test_clock_to_crossing_takes_the_closest_edge(late_first):
    # Data crossings midway between clock edges, one moved 0.4 UI and another 0.2 UI towards an edge
    t = np.arange(0, 6e-9, 0.5e-12)
    clock = square(t, 2 * UI, 100e-12)
    times = 100e-12 + (np.arange(30) + 0.5) * UI
    times[8 if late_first else 20] += 0.4 * UI
    times[20 if late_first else 8] -= 0.2 * UI
    distances = align.clock_to_crossing_ui(t, clock, wave_from_crossings(t, times), UI, 1e-9, 5e-9)
    print(f"align: closest distances {np.sort(distances)[:3]} UI")
    assert np.sort(distances)[:3] == pytest.approx([0.1, 0.3, 0.5], abs=0.01)
    assert align.clock_to_crossing_min_ui(t, clock, wave_from_crossings(t, times), UI, 1e-9, 5e-9) == \
        pytest.approx(0.1, abs=0.01)


def test_clock_to_crossing_rejects_garbled_input():
    t = np.arange(0, 6e-9, 0.5e-12)
    clock = square(t, 2 * UI, 100e-12)
    data = data_wave(t, BITS, UI, 100e-12)
    with pytest.raises(MeasurementError, match="no data crossing"):
        align.clock_to_crossing_min_ui(t, clock, np.ones_like(t), UI, 1e-9, 5e-9)
    with pytest.raises(MeasurementError, match="clock edges"):
        align.clock_to_crossing_min_ui(t, np.ones_like(t), data, UI, 1e-9, 5e-9)
    with pytest.raises(MeasurementError, match="not finite"):
        align.clock_to_crossing_min_ui(t, np.where(t > 2e-9, np.nan, clock), data, UI, 1e-9, 5e-9)
    with pytest.raises(MeasurementError, match="outside the trace"):
        align.clock_to_crossing_min_ui(t, clock, data, UI, 1e-9, 7e-9)


def test_alignment_of_a_fast_clock_at_its_corrected_rate():
    print("align: a clock 2% fast from t = 0, data crossings 0.3 UI into each UI")
    t = np.arange(0, 6e-9, 0.5e-12)
    clock = np.clip(3 * np.sin(np.pi * t * 1.02 / UI), -1, 1)
    data = data_wave(t, BITS, UI, 0.3 * UI)
    delay = alignment_delay(t, clock, data, UI, 0.5e-9, 5.5e-9, clock_ppm=20000)
    assert delay == pytest.approx(0.2 * UI, abs=0.5e-12)
    with pytest.raises(MeasurementError, match="bad clock frequency"):
        alignment_delay(t, clock, data, UI, 0.5e-9, 5.5e-9, clock_ppm=float("nan"))
