# Control voltage drift and pump offset

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from lanelib.loop import drift_mv, mean_difference_mv, pump_offset_mv  # noqa: E402
from lanelib.waveform import MeasurementError  # noqa: E402

T = np.arange(0.0, 40e-9, 1e-12)


def bumps(first, second):
    """0.6 V with a Gaussian bump of first mV at 10 ns and second mV at 30 ns."""
    return 0.6 + 1e-3 * (first * np.exp(-((T - 10e-9) / 1e-9) ** 2) + second * np.exp(-((T - 30e-9) / 1e-9) ** 2))


@pytest.mark.parametrize("first, second", [(3.0, -5.0), (-5.0, 3.0)])
def test_drift_takes_the_largest_excursion_either_way(first, second):
    print(f"loop: bumps of {first} and {second} mV")
    assert drift_mv(T, bumps(first, second), 0.6, 5e-9, 35e-9) == pytest.approx(5.0, abs=1e-3)


def test_drift_is_against_the_reference_and_inside_the_window():
    v = bumps(3.0, -5.0)
    assert drift_mv(T, v, 0.598, 5e-9, 35e-9) == pytest.approx(5.0, abs=1e-3)
    assert drift_mv(T, v, 0.601, 5e-9, 35e-9) == pytest.approx(6.0, abs=1e-3)
    # Only the first bump lies in the window, and the window's ends count
    assert drift_mv(T, v, 0.6, 5e-9, 20e-9) == pytest.approx(3.0, abs=1e-3)
    ramp = 0.6 + 1e-3 * T / 1e-9
    assert drift_mv(T, ramp, 0.6, 2e-9, 12.5e-9) == pytest.approx(12.5, abs=1e-6)


def test_drift_rejects_garbled_input():
    with pytest.raises(MeasurementError, match="not finite"):
        drift_mv(T, np.where(T > 20e-9, np.nan, 0.6), 0.6, 5e-9, 35e-9)
    with pytest.raises(MeasurementError, match="outside the trace"):
        drift_mv(T, bumps(3.0, -5.0), 0.6, 5e-9, 45e-9)
    with pytest.raises(MeasurementError, match="bad reference"):
        drift_mv(T, bumps(3.0, -5.0), float("nan"), 5e-9, 35e-9)


def test_mean_difference_sign_and_size():
    print("loop: 2 mV square ripple on 1 mV of offset")
    high = 0.6 + 1e-3 + 2e-3 * np.sign(np.sin(2 * np.pi * T / 1e-9))
    low = np.full_like(T, 0.6)
    assert mean_difference_mv(T, high, low, 5e-9, 35e-9) == pytest.approx(1.0, abs=0.01)
    assert mean_difference_mv(T, low, high, 5e-9, 35e-9) == pytest.approx(-1.0, abs=0.01)


def test_mean_difference_rejects_garbled_input():
    with pytest.raises(MeasurementError, match="shape"):
        mean_difference_mv(T, np.zeros(10), np.zeros_like(T), 5e-9, 35e-9)
    with pytest.raises(MeasurementError, match="bad window"):
        mean_difference_mv(T, np.zeros_like(T), np.zeros_like(T), 35e-9, 5e-9)


def test_pump_offset_adds_the_ripple_capacitor():
    print("loop: VCTL ramps 1 mV/ns 0.5 mV above ZERO, R C2 = 4 ns")
    vctl = 0.6 + 0.5e-3 + 1e-3 * (T - 20e-9) / 1e-9
    zero = 0.6 + 1e-3 * (T - 20e-9) / 1e-9
    assert pump_offset_mv(T, vctl, zero, 4e-9, 5e-9, 35e-9, 0.4e-9) == pytest.approx(0.5 + 4.0, abs=1e-3)
    assert pump_offset_mv(T, zero, vctl, 4e-9, 5e-9, 35e-9, 0.4e-9) == pytest.approx(-0.5 + 4.0, abs=1e-3)
    falling = 1.2 - vctl
    assert pump_offset_mv(T, falling, 1.2 - zero, 4e-9, 5e-9, 35e-9, 0.4e-9) == pytest.approx(-4.5, abs=1e-3)


def test_pump_offset_rejects_bad_input():
    v = np.full_like(T, 0.6)
    with pytest.raises(MeasurementError, match="too short"):
        pump_offset_mv(T, v, v, 4e-9, 5e-9, 6e-9, 0.4e-9)
    with pytest.raises(MeasurementError, match="bad time constant"):
        pump_offset_mv(T, v, v, float("nan"), 5e-9, 35e-9, 0.4e-9)
    with pytest.raises(MeasurementError, match="not finite"):
        pump_offset_mv(T, np.where(T > 9e-9, np.nan, v), v, 4e-9, 5e-9, 35e-9, 0.4e-9)
