# Deserializer words and bit comparison

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from lanelib.bits import UNRESOLVED, compare, sample_words, serial_order, word_instants  # noqa: E402
from lanelib.waveform import MeasurementError  # noqa: E402
from lanelib.prbs import prbs7  # noqa: E402

VDD = 1.2
WCLK_PERIOD = 1 / 270e6


def test_word_instants_follow_rising_wclk():
    t = np.arange(0.0, 5 * WCLK_PERIOD, 1e-12)
    wclk = np.where(np.mod(t, WCLK_PERIOD) < WCLK_PERIOD / 2, 0.0, VDD)
    instants = word_instants(t, wclk, VDD, 0.5e-9, 0.1e-9, 4.9 * WCLK_PERIOD)
    # WCLK rises half a period into each cycle
    expected = (np.arange(5) + 0.5) * WCLK_PERIOD + 0.5e-9
    np.testing.assert_allclose(instants, expected, atol=1e-12)
    with pytest.raises(MeasurementError, match="outside the trace"):
        word_instants(t, wclk, VDD, WCLK_PERIOD, 0.1e-9, 4.9 * WCLK_PERIOD)
    with pytest.raises(MeasurementError, match="no rising WCLK edge"):
        word_instants(t, np.zeros_like(t), VDD, 0.5e-9, 0.1e-9, 4.9 * WCLK_PERIOD)


def test_sample_words_thresholds_at_half_vdd():
    # DES[i] holds level[i] at the second instant and 0 V at the others
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    levels = [1.08, 0.05, 0.62, 0.58, 0.67, 0.53] + [0.0] * 14
    des = [np.array([0.0, 0.0, level, 0.0, 0.0]) for level in levels]
    words = sample_words(t, des, [1e-9, 2e-9, 3e-9], VDD)
    assert words.shape == (3, 20)
    assert (sample_words(t, dict(enumerate(des)), [1e-9, 2e-9, 3e-9], VDD) == words).all()
    assert words[1, :6].tolist() == [1, 0, UNRESOLVED, UNRESOLVED, 1, 0]
    assert not words[[0, 2]].any() and not words[1, 6:].any()


def test_sample_words_rejects_bad_traces():
    t = np.array([0.0, 1.0, 2.0]) * 1e-9
    des = [np.zeros(3) for _ in range(20)]
    with pytest.raises(MeasurementError, match="19 DES traces"):
        sample_words(t, des[:19], [1e-9], VDD)
    by_name = {f"des{bit}": trace for bit, trace in enumerate(des)}
    with pytest.raises(MeasurementError, match="no DES trace for bit 0"):
        sample_words(t, by_name, [1e-9], VDD)
    des[7] = np.array([0.0, np.nan, 0.0])
    with pytest.raises(MeasurementError, match="not finite"):
        sample_words(t, des, [1e-9], VDD)


def test_serial_order_follows_mapping():
    words = np.zeros((2, 20), dtype=np.int8)
    words[0, 19] = 1
    words[1, 3] = 1
    mapping = list(range(19, -1, -1))
    stream = serial_order(words, mapping)
    assert np.flatnonzero(stream).tolist() == [0, 20 + 16]
    with pytest.raises(MeasurementError, match="mapping"):
        serial_order(words, [0] * 20)
    with pytest.raises(MeasurementError, match="shape"):
        serial_order(words[:, :19], mapping[:19])


def test_compare_counts_errors_after_settling():
    sent = prbs7(200)
    received = sent[37:197]
    received[2] ^= 1
    for index in (60, 61, 150):
        received[index] ^= 1
    result = compare(sent, received, settle=32, min_count=127)
    print(f"{result.errors} errors in {result.bits} bits at latency {result.latency}")
    assert result == (4, 160, 37)


def test_compare_skips_settling_bits_and_counts_unresolved():
    # Received bit 0 is the sent bit -5, so the first 37 received bits fall in settling
    sent = prbs7(200)
    received = [1, 1, 1, 1, 1] + sent[:150]
    received[10] ^= 1
    received[100] = UNRESOLVED
    result = compare(sent, received, settle=32, min_count=100)
    assert result == (1, 118, -5)


def test_compare_needs_bits_and_a_unique_latency():
    sent = prbs7(200)
    with pytest.raises(MeasurementError, match="fewer than 127 bits"):
        compare(sent, sent[40:150], settle=32, min_count=127)
    with pytest.raises(MeasurementError, match="no unique latency"):
        compare([0, 1] * 100, [0, 1] * 80, settle=32, min_count=100)
    with pytest.raises(MeasurementError, match="received bits"):
        compare(sent, [0, 1, 2] * 60, settle=32, min_count=100)
    with pytest.raises(MeasurementError, match="fewer than"):
        compare(sent, [], settle=32, min_count=100)
