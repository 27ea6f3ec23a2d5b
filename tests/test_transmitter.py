"""Bench transmitter tests."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from lanelib.prbs import prbs7  # noqa: E402
from lanelib.transmitter import transmitter_lines  # noqa: E402

UI = 185.19e-12
T_START = 1e-9
BITS = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 0, 1]


def sources(text):
    """PWL corner points of each voltage source in text."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for line in joined.splitlines():
        match = re.match(r"^(V\S+)\s+\S+\s+0\s+PWL\((.*)\)\s*$", line)
        if match:
            numbers = [float(value) for value in match.group(2).split()]
            assert len(numbers) % 2 == 0, f"odd PWL list in {match.group(1)}"
            found[match.group(1)] = np.array(numbers).reshape(-1, 2)
    return found


def crossing(time, value, level, start):
    """First time after start at which value passes level, linearly interpolated."""
    for index in range(len(time) - 1):
        if time[index + 1] <= start:
            continue
        low, high = value[index], value[index + 1]
        if (low - level) * (high - level) <= 0 and low != high:
            return time[index] + (level - low) / (high - low) * (time[index + 1] - time[index])
    raise AssertionError(f"no crossing of {level} after {start}")


def edge_time(time, value, start, low_level, high_level):
    """20 to 80% time of the first edge after start between the two levels."""
    swing = high_level - low_level
    first = crossing(time, value, low_level + 0.2 * swing, start)
    second = crossing(time, value, low_level + 0.8 * swing, start)
    return abs(second - first)


@pytest.fixture
def lines():
    return transmitter_lines(BITS, UI, T_START, "chp", "chn")


def test_levels_and_mean(lines):
    text, centres = lines
    table = sources(text)
    assert set(table) == {"VTXP", "VTXN"}
    positive, negative = table["VTXP"], table["VTXN"]
    assert np.all(np.diff(positive[:, 0]) > 0) and np.all(np.diff(negative[:, 0]) > 0)

    # held at the differential mean until the start time
    time = np.linspace(0, T_START, 50)
    assert np.allclose(np.interp(time, *positive.T), 0.0)
    assert np.allclose(np.interp(time, *negative.T), 0.0)

    # 0.4 V a side open circuit, 0.8 Vppd into 100 ohm differential
    sample = np.linspace(0, T_START + (len(BITS) + 1) * UI, 5000)
    p_side = np.interp(sample, *positive.T)
    n_side = np.interp(sample, *negative.T)
    assert p_side.max() == pytest.approx(0.4) and p_side.min() == pytest.approx(-0.4)
    assert np.allclose(p_side + n_side, 0.0)
    loaded = (p_side - n_side) / 2
    print(f"differential swing into 100 ohm: {(loaded.max() - loaded.min()) * 1e3:.1f} mVppd")
    assert loaded.max() - loaded.min() == pytest.approx(0.8)

    # every bit at its centre
    for bit, centre in zip(BITS, centres):
        expected = 0.4 if bit else -0.4
        assert np.interp(centre, *positive.T) == pytest.approx(expected)
        assert np.interp(centre, *negative.T) == pytest.approx(-expected)


def test_edge_time(lines):
    text, centres = lines
    positive = sources(text)["VTXP"]
    falling = edge_time(positive[:, 0], -positive[:, 1], centres[0], -0.4, 0.4)
    rising = edge_time(positive[:, 0], positive[:, 1], centres[2], -0.4, 0.4)
    print(f"20-80% times: fall {falling * 1e12:.2f} ps, rise {rising * 1e12:.2f} ps")
    assert falling == pytest.approx(30e-12, abs=1e-12)
    assert rising == pytest.approx(30e-12, abs=1e-12)


def test_bit_centres_spacing(lines):
    text, centres = lines
    assert len(centres) == len(BITS)
    assert np.allclose(np.diff(centres), UI)
    assert centres[0] == pytest.approx(T_START + UI / 2)

    # first bit leaves the mean at the start time, later edges cross at whole UIs
    positive = sources(text)["VTXP"]
    assert np.interp(T_START, *positive.T) == pytest.approx(0.0)
    assert np.interp(T_START + 1e-12, *positive.T) == pytest.approx(0.4 * 1e-12 / 25e-12)
    assert crossing(positive[:, 0], positive[:, 1], 0.0, centres[0]) == pytest.approx(T_START + UI)


def test_coupling_and_source_resistance(lines):
    text, _ = lines
    assert re.search(r"^RTXP tx_sourcep tx_outp 50$", text, re.M)
    assert re.search(r"^RTXN tx_sourcen tx_outn 50$", text, re.M)
    assert re.search(r"^CTXP tx_outp chp 1e-07$", text, re.M)
    assert re.search(r"^CTXN tx_outn chn 1e-07$", text, re.M)


def test_start_at_zero():
    text, centres = transmitter_lines([0, 1], UI, 0.0, "a", "b")
    positive = sources(text)["VTXP"]
    assert positive[0, 0] == 0.0 and positive[0, 1] == 0.0
    assert np.all(np.diff(positive[:, 0]) > 0)


@pytest.mark.parametrize("bits, ui", [
    ([], UI),
    ([1, 0], 0.0),
    ([1, 0], -UI),
    ([1, 2, 0], UI),
    ([1, 0.5], UI),
    ([1, "0"], UI),
    ([1, -1], UI),
])
def test_bad_input(bits, ui):
    with pytest.raises(ValueError):
        transmitter_lines(bits, ui, T_START, "a", "b")


def test_ngspice_into_matched_load(tmp_path):
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on PATH")
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder:
        pytest.fail("SPICE_USERINIT_DIR is not set")

    bits = prbs7(40)
    text, centres = transmitter_lines(bits, UI, T_START, "loadp", "loadn")
    deck = tmp_path / "transmitter.sp"
    deck.write_text("* Bench transmitter into 100 ohm\n" + text + "\n".join([
        "RLP loadp 0 50",
        "RLN loadn 0 50",
        ".control",
        f"tran 1e-12 {centres[-1] + UI:g} 0 1e-12",
        "let y = v(loadp) - v(loadn)",
        "wrdata load.txt y",
        ".endc",
        ".end",
        "",
    ]))
    print("running ngspice on transmitter.sp")
    result = subprocess.run([executable, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300, env=dict(os.environ, SPICE_USERINIT_DIR=folder))
    assert result.returncode == 0, result.stderr[-2000:]
    assert (tmp_path / "load.txt").is_file(), result.stdout[-2000:]
    table = np.loadtxt(tmp_path / "load.txt", ndmin=2)
    time, load = table[:, 0], table[:, 1]

    # bits at the centres and 0.8 Vppd at the load
    sampled = np.interp(centres, time, load)
    assert [int(value > 0) for value in sampled] == bits
    assert np.allclose(np.abs(sampled), 0.4, atol=0.002)
    assert abs(np.interp(T_START * 0.9, time, load)) < 1e-3

    # 20 to 80% time of the first full-swing edge
    first_change = next(index for index in range(1, len(bits)) if bits[index] != bits[index - 1])
    sign = 1 if bits[first_change] else -1
    edge = edge_time(time, sign * load, centres[first_change - 1], -0.4, 0.4)
    print(f"simulated 20-80% time {edge * 1e12:.2f} ps")
    assert edge == pytest.approx(30e-12, abs=1e-12)
