# Clock duty cycle and frequency

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from lanelib.clock import (clock_period, duty_cycles_pct, duty_pct, frequency_error_ppm, ppm_error,  # noqa: E402
                           slope_over_cycles)
from lanelib.waveform import MeasurementError  # noqa: E402

PERIOD = 370.37e-12
EDGE = 20e-12


def clock_wave(duties_pct, period=PERIOD, amplitude=0.25, step=1e-12):
    """Differential clock with linear edges, rising through 0 V at k * period and falling duty later."""
    corners_t, corners_v = [], []
    for index, duty in enumerate(duties_pct):
        rise = (index + 1) * period
        fall = rise + duty / 100 * period
        corners_t += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        corners_v += [-amplitude, amplitude, amplitude, -amplitude]
    t = np.arange(0.0, (len(duties_pct) + 1.5) * period, step)
    return t, np.interp(t, corners_t, corners_v)


def test_forty_percent_clock():
    t, v = clock_wave([40.0] * 12)
    duty = duty_pct(t, v, 0.5 * PERIOD, 12.5 * PERIOD)
    print(f"duty mean {duty.mean_pct:.3f} %, worst {duty.worst_pct:.3f} % over {duty.cycles} cycles")
    assert duty.mean_pct == pytest.approx(40.0, abs=0.01)
    assert duty.worst_pct == pytest.approx(40.0, abs=0.01)
    assert duty.cycles == 11


def test_inverted_clock_gives_complement():
    t, v = clock_wave([40.0] * 12)
    assert duty_pct(t, -v, 0.5 * PERIOD, 12.5 * PERIOD).mean_pct == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize(
    "duties, worst", [([47.0, 52.0, 50.0, 50.0, 50.0], 47.0), ([53.0, 48.0, 50.0, 50.0, 50.0], 53.0)]
)
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_is_farthest_from_half(duties, worst, reverse):
    duties = duties[::-1] if reverse else duties
    t, v = clock_wave(duties + [50.0])
    duty = duty_pct(t, v, 0.5 * PERIOD, (len(duties) + 1.5) * PERIOD)
    assert duty.worst_pct == pytest.approx(worst, abs=0.01)
    assert duty.mean_pct == pytest.approx(np.mean(duties), abs=0.01)


def test_only_complete_cycles_count():
    # The 30% cycle starts before the window and the 70% cycle ends after it
    t, v = clock_wave([30.0, 45.0, 45.0, 45.0, 45.0, 70.0, 50.0])
    duty = duty_cycles_pct(t, v, 1.5 * PERIOD, 6.5 * PERIOD)
    np.testing.assert_allclose(duty, [45.0] * 4, atol=0.01)


def test_duty_needs_cycles():
    t, v = clock_wave([50.0] * 3)
    with pytest.raises(MeasurementError, match="2 complete cycles"):
        duty_pct(t, v, 0.5 * PERIOD, 3.5 * PERIOD)
    with pytest.raises(MeasurementError, match="no complete cycle"):
        duty_pct(t, np.full_like(t, 0.2), 0.5 * PERIOD, 3.5 * PERIOD)
    v[100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        duty_pct(t, v, 0.5 * PERIOD, 3.5 * PERIOD, min_cycles=2)


@pytest.mark.parametrize("offset_ppm", [150.0, -150.0])
def test_frequency_error_from_mean_period(offset_ppm):
    target = 2.7e9
    frequency = target * (1 + offset_ppm * 1e-6)
    t = np.arange(0.0, 40e-9, 1e-12)
    v = 0.25 * np.sin(2 * np.pi * frequency * t + 0.3)
    period = clock_period(t, v, 1e-9, 39e-9)
    assert period.period_s == pytest.approx(1 / frequency, rel=1e-7)
    assert period.cycles == 102
    assert frequency_error_ppm(t, v, target, 1e-9, 39e-9) == pytest.approx(offset_ppm, abs=0.2)


def test_frequency_rejects_bad_input():
    t = np.arange(0.0, 2e-9, 1e-12)
    v = 0.25 * np.sin(2 * np.pi * 2.7e9 * t)
    with pytest.raises(MeasurementError, match="at least 4 needed"):
        clock_period(t, v, 0.1e-9, 1.5e-9)
    with pytest.raises(MeasurementError, match="outside the trace"):
        clock_period(t, v, 0.1e-9, 3e-9)
    with pytest.raises(MeasurementError, match="bad frequencies"):
        ppm_error(2.7e9, 0.0)


def integrator(t, slope, ripple=2e-3):
    """A node that ramps at slope and carries a ripple at the clock's period."""
    return 2.1 + slope * t + ripple * np.sin(2 * np.pi * t / PERIOD + 0.3)


def test_slope_over_whole_cycles_ignores_ripple():
    t, v = clock_wave([46.0] * 12)
    for slope in (2.5e4, -6.0e5):
        found = slope_over_cycles(t, v, integrator(t, slope), 0.5 * PERIOD, 12.5 * PERIOD)
        print(f"slope {slope:.3g} V/s found {found:.4g} V/s")
        assert found == pytest.approx(slope, rel=1e-3)


def test_slope_sign_follows_the_node_not_the_clock():
    t, v = clock_wave([60.0] * 12)
    rising = slope_over_cycles(t, v, integrator(t, 1e5), 0.5 * PERIOD, 12.5 * PERIOD)
    inverted = slope_over_cycles(t, -v, integrator(t, 1e5), 0.5 * PERIOD, 12.5 * PERIOD)
    assert rising > 0 and inverted > 0
    assert rising == pytest.approx(inverted, rel=1e-3)


def test_slope_needs_a_whole_cycle():
    t, v = clock_wave([50.0] * 12)
    with pytest.raises(MeasurementError):
        slope_over_cycles(t, v, integrator(t, 1e5), 0.9 * PERIOD, 1.2 * PERIOD)


def test_slope_rejects_a_garbled_node():
    t, v = clock_wave([50.0] * 12)
    node = integrator(t, 1e5)
    node[40] = np.nan
    with pytest.raises(MeasurementError):
        slope_over_cycles(t, v, node, 0.5 * PERIOD, 12.5 * PERIOD)
    with pytest.raises(MeasurementError):
        slope_over_cycles(t, v, node[:-3], 0.5 * PERIOD, 12.5 * PERIOD)
