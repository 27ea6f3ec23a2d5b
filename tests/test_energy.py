# Supply power and energy per bit

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from lanelib.energy import energy_pj_per_bit, supply_power_w  # noqa: E402
from lanelib.waveform import MeasurementError, read_wrdata  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BIT_RATE = 5.4e9
T_START = 1.2345e-9
T_STOP = 20.5e-9


def lane_supplies():
    """VCC delivers a constant 30 mA at 2.5 V, VDD a ramp from 4 to 6 mA at 1.2 V."""
    t = np.arange(0.0, 25e-9, 1e-12)
    currents = {"vcc": np.full_like(t, -30e-3), "vdd": -(4e-3 + 2e-3 * t / 25e-9)}
    voltages = {"vcc": 2.5, "vdd": np.full_like(t, 1.2)}
    return t, currents, voltages


def test_known_power_gives_known_energy():
    t, currents, voltages = lane_supplies()
    mean_vdd_current = 4e-3 + 2e-3 * (T_START + T_STOP) / 2 / 25e-9
    power = supply_power_w(t, currents, voltages, T_START, T_STOP)
    assert power["vcc"] == pytest.approx(75e-3, rel=1e-9)
    assert power["vdd"] == pytest.approx(1.2 * mean_vdd_current, rel=1e-9)

    energy = energy_pj_per_bit(t, currents, voltages, T_START, T_STOP, BIT_RATE)
    expected = (75e-3 + 1.2 * mean_vdd_current) / BIT_RATE * 1e12
    print(f"energy {energy:.4f} pJ/bit, expected {expected:.4f}")
    assert energy == pytest.approx(expected, rel=1e-9)
    assert 14.9 < energy < 15.2


def test_energy_from_ngspice_file():
    # 1.2 V across 1 kOhm delivers 1.44 mW
    data = read_wrdata(CASES / "wrdata_divider.txt")
    energy = energy_pj_per_bit(data["time"], {"vdd": data["i(vdd)"]}, {"vdd": 1.2}, 0.0, data["time"][-1], BIT_RATE)
    assert energy == pytest.approx(1.44e-3 / BIT_RATE * 1e12, rel=1e-9)


def test_flipped_current_sign_raises():
    t, currents, voltages = lane_supplies()
    currents["vdd"] = -currents["vdd"]
    with pytest.raises(MeasurementError, match="vdd.*negative"):
        energy_pj_per_bit(t, currents, voltages, T_START, T_STOP, BIT_RATE)


def test_garbled_supplies_raise():
    t, currents, voltages = lane_supplies()
    with pytest.raises(MeasurementError, match="vdd"):
        energy_pj_per_bit(t, currents, {"vcc": 2.5}, T_START, T_STOP, BIT_RATE)
    with pytest.raises(MeasurementError, match="no supply currents"):
        energy_pj_per_bit(t, {}, {}, T_START, T_STOP, BIT_RATE)
    with pytest.raises(MeasurementError, match="outside the trace"):
        energy_pj_per_bit(t, currents, voltages, T_START, 30e-9, BIT_RATE)
    with pytest.raises(MeasurementError, match="bad bit rate"):
        energy_pj_per_bit(t, currents, voltages, T_START, T_STOP, 0.0)
    currents["vcc"][5000] = np.nan
    with pytest.raises(MeasurementError, match="vcc.*not finite"):
        energy_pj_per_bit(t, currents, voltages, T_START, T_STOP, BIT_RATE)
    with pytest.raises(MeasurementError, match="shape"):
        energy_pj_per_bit(t, {"vdd": currents["vdd"][:-10]}, {"vdd": 1.2}, T_START, T_STOP, BIT_RATE)
