# Waveform reader and crossings

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from lanelib.waveform import MeasurementError, check_trace, crossings, differential, read_wrdata, sample  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_reads_ngspice_wrdata():
    data = read_wrdata(CASES / "wrdata_divider.txt", expected=("v(a)", "v(b)", "i(vdd)"))
    assert list(data) == ["time", "v(a)", "v(b)", "i(vdd)"]
    assert data["time"].size == 12
    assert data["time"][-1] == pytest.approx(4.28e-11)
    np.testing.assert_allclose(data["v(b)"], data["v(a)"] / 2, rtol=1e-6, atol=1e-15)
    np.testing.assert_allclose(data["i(vdd)"], -1.2e-3)


def test_missing_vector_raises():
    with pytest.raises(MeasurementError, match="v\\(c\\)"):
        read_wrdata(CASES / "wrdata_divider.txt", expected=("v(a)", "v(c)"))
    data = read_wrdata(CASES / "wrdata_divider.txt")
    with pytest.raises(MeasurementError, match="v\\(c\\)"):
        data["v(c)"]


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "name, message",
    [
        ("wrdata_empty.txt", "empty"),
        ("wrdata_header_only.txt", "0 data rows"),
        ("wrdata_truncated_row.txt", ":10: 3 fields"),
        ("wrdata_nan.txt", ":8: v\\(a\\) is not finite"),
        ("wrdata_time_repeated.txt", ":8: time does not increase"),
        ("wrdata_no_single_scale.txt", "repeated columns time"),
    ],
)
def test_garbled_file_raises(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(CASES / name)


def test_crossings_by_edge():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([-1.0, 1.0, 3.0, -1.0, -3.0])
    np.testing.assert_allclose(crossings(t, v, 0.0, "rising"), [0.5])
    np.testing.assert_allclose(crossings(t, v, 0.0, "falling"), [2.75])
    np.testing.assert_allclose(crossings(t, v, 2.0, "both"), [1.5, 2.25])
    assert crossings(t, v, 0.0, "both", t_start=1.0, t_stop=4.0).tolist() == [2.75]


def test_crossings_reject_bad_input():
    t = np.linspace(0.0, 1.0, 5)
    with pytest.raises(MeasurementError, match="edge"):
        crossings(t, t - 0.5, 0.0, "up")
    with pytest.raises(MeasurementError, match="outside the trace"):
        crossings(t, t - 0.5, 0.0, "rising", t_start=0.0, t_stop=2.0)


def test_differential_is_positive_minus_negative():
    data = {"v(dp)": np.array([1.0, 2.0]), "v(dn)": np.array([0.5, 0.5])}
    np.testing.assert_allclose(differential(data, "v(dp)", "v(dn)"), [0.5, 1.5])
    with pytest.raises(MeasurementError, match="v\\(xp\\)"):
        differential(data, "v(xp)", "v(dn)")


def test_trace_checks():
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasurementError, match="not finite"):
        check_trace(t, [0.0, np.nan, 1.0])
    with pytest.raises(MeasurementError, match="does not increase"):
        check_trace([0.0, 1.0, 1.0], [0.0, 1.0, 2.0])
    with pytest.raises(MeasurementError, match="shape"):
        check_trace(t, [0.0, 1.0])
    with pytest.raises(MeasurementError, match="at least 2 points"):
        check_trace([], [])


def test_sample_interpolates_inside_trace_only():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, -1.0])
    np.testing.assert_allclose(sample(t, v, [0.25, 1.5]), [0.25, 0.0])
    with pytest.raises(MeasurementError, match="outside the trace"):
        sample(t, v, [2.5])
    with pytest.raises(MeasurementError, match="no sampling instants"):
        sample(t, v, [])
