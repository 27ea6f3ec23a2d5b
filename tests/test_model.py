# Lane model and blocks bench tests

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402

MODEL = ROOT / "build" / "model" / "bierate_model"
TESTS = ROOT / "build" / "model" / "model_tests"
HAND = ROOT / "tests" / "cases" / "model_params_hand.txt"


@pytest.fixture(scope="module", autouse=True)
def built():
    print("building the lane model", flush=True)
    subprocess.run(["make", "-s", "-C", str(ROOT / "model")], check=True)


def test_model_unit_tests():
    result = subprocess.run([str(TESTS)], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "0 of " in result.stdout


def run_model(path, command):
    return subprocess.run([str(MODEL), str(path), command], capture_output=True, text=True)


def figures(text):
    return blocks.printed_figures(text)


def test_hand_file_gives_every_figure():
    result = run_model(HAND, "all")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    for rate in blocks.RATES:
        assert 1 < found[f"jtran_bw_{rate}_mhz"] < 50
        assert abs(found[f"jtran_bw_{rate}_mhz"] / found[f"jtran_linear_bw_{rate}_mhz"] - 1) < 0.1
        for frequency in ("20m", "100m"):
            assert 0 < found[f"jtol_{frequency}_{rate}_ui"] <= 2
    assert 0.3 < found["model_eye_width_ui"] <= 1
    assert 0 < found["model_margin_mv"] < 245
    assert "estimate" in result.stdout


def test_codes_follow_the_bandwidth_targets():
    result = run_model(HAND, "codes")
    assert result.returncode == 0, result.stderr
    codes = [int(code) for code in result.stdout.split("=")[1].split()]
    assert len(codes) == 3 and all(0 <= code <= 7 for code in codes)


@pytest.mark.parametrize("edit", [
    ("filter_c1_f", None),
    ("ctle2_im", "ctle2_im = 0 0 0"),
    ("ring_r270_hz", "ring_r270_hz = 1e9 nan 1.3e9 1.57e9 1.75e9 1.8e9"),
    ("pd_r540_current_ua", "pd_r540_current_ua = 1 0.5 0.2 0.1 0 -0.1 -0.2 -0.5 -1"),
    ("pd_lag_ns", None),
    ("pd_lag_ns", "pd_lag_ns = 3 3 0"),
    ("pd_gain", "pd_gain = 0.9 0.9"),
    ("duty_pct", "duty_pct = fifty"),
])
def test_broken_parameter_files_fail(tmp_path, edit):
    key, line = edit
    lines = [text for text in HAND.read_text().splitlines() if not text.startswith(f"{key} =")]
    if line:
        lines.append(line)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    result = run_model(path, "all")
    assert result.returncode != 0
    assert "failed" in result.stderr


def test_missing_parameter_file_fails(tmp_path):
    result = run_model(tmp_path / "none.txt", "eye")
    assert result.returncode != 0
    assert "cannot open" in result.stderr


def test_filter_fit_known_answer():
    frequency = np.geomspace(1e4, 1e9, 101)
    s = 2j * np.pi * frequency
    r, c1, c2 = 2490.0, 32e-12, 1.6e-12
    admittance = s * c2 + s * c1 / (1 + s * r * c1)
    fitted = blocks.fit_filter(frequency, admittance)
    assert fitted[0] == pytest.approx(r, rel=1e-3)
    assert fitted[1] == pytest.approx(c1, rel=1e-3)
    assert fitted[2] == pytest.approx(c2, rel=1e-3)

    # Doubling R must show, both ways round
    assert blocks.fit_filter(frequency, s * c2 + s * c1 / (1 + 2 * s * r * c1))[0] == pytest.approx(2 * r, rel=1e-3)
    assert blocks.fit_filter(frequency, s * c1 + s * c2 / (1 + s * r * c2))[1] == pytest.approx(c2, rel=1e-2)


def test_filter_fit_refuses_a_plain_capacitor():
    frequency = np.geomspace(1e4, 1e9, 51)
    with pytest.raises(blocks.BlocksError):
        blocks.fit_filter(frequency, 2j * np.pi * frequency * 30e-12)


def test_read_table_refuses_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" x y\n 1 2\n 3 4\n")
    assert blocks.read_table(good, 2).shape == (2, 2)
    for name, text in {"short": " x y\n 1 2\n 3\n", "nan": " x y\n 1 2\n 3 nan\n", "empty": "",
                       "words": " x y\n 1 2\n 3 four\n"}.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        with pytest.raises(blocks.BlocksError):
            blocks.read_table(path, 2)
    with pytest.raises(blocks.BlocksError):
        blocks.read_table(tmp_path / "absent.txt", 2)


def test_printed_figures():
    found = figures("blocks: note\noffset_ps = -1.5\nicp_ua_code3 = 3.75e0\nnot = a number\n")
    assert found == {"offset_ps": -1.5, "icp_ua_code3": 3.75}


def test_bench_deck_keeps_parents_and_drops_leaf_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cp_hogge A B\n.ends\n.subckt loop_filter A\n.ends\n")
    env = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist)}
    deck = tmp_path / "benches" / "deck.sp"
    deck.parent.mkdir()
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "pd_hogge.sp").write_text("* detector\n")
    deck.write_text("Title line\n.include circuits/loop_filter.sp\n.include ../circuits/pd_hogge.sp\n"
                    "R1 a 0 1\n.end\n")
    saved = blocks.ROOT
    try:
        blocks.ROOT = tmp_path
        text = blocks.bench_deck(env, "benches/deck.sp")
    finally:
        blocks.ROOT = saved
    lines = text.splitlines()
    assert lines[0] == "Title line"
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert not any("loop_filter.sp" in line for line in lines)
    assert f".include {(tmp_path / 'circuits/pd_hogge.sp').resolve()}" in lines
    with pytest.raises(blocks.BlocksError):
        blocks.bench_deck(env, "absent.sp")
    deck.write_text("Title line\n.include ../circuits/absent.sp\n.end\n")
    blocks.ROOT = tmp_path
    try:
        with pytest.raises(blocks.BlocksError):
            blocks.bench_deck(env, "benches/deck.sp")
    finally:
        blocks.ROOT = saved


def test_comparison_sign_and_scale():
    assert blocks.error_pct(0.8, 1.0) == pytest.approx(-20.0)
    assert blocks.error_pct(1.0, 0.8) == pytest.approx(25.0)
    with pytest.raises(blocks.BlocksError):
        blocks.error_pct(1.0, 0.0)
    with pytest.raises(blocks.BlocksError):
        blocks.error_pct(float("nan"), 1.0)


def test_logic_codes(tmp_path):
    registers = tmp_path / "regs.sv"
    registers.write_text("parameter logic [2:0] ICP_BAND2 = 3'd1,\n ICP_BAND1 = 3'd3,\n ICP_BAND0 = 3'd2\n")
    assert blocks.logic_codes(registers) == [2, 3, 1]
    registers.write_text("parameter logic [2:0] ICP_BAND2 = 3'd1,\n ICP_BAND0 = 3'd2\n")
    with pytest.raises(blocks.BlocksError):
        blocks.logic_codes(registers)
    with pytest.raises(blocks.BlocksError):
        blocks.logic_codes(tmp_path / "absent.sv")


def test_pdcp_conditions_read_from_the_deck(tmp_path):
    assert blocks.pdcp_conditions(blocks.PDCP_DECK) == pytest.approx(4 / 7)

    # A deck without its rate parameter or its pattern comment must fail
    text = (blocks.ROOT / blocks.PDCP_DECK).read_text()
    saved = blocks.ROOT
    try:
        blocks.ROOT = tmp_path
        for broken in (text.replace(".param rate=", ".param speed="), text.replace("PRBS3 (1110010)", "PRBS3")):
            (tmp_path / "deck.sp").write_text(broken)
            with pytest.raises(blocks.BlocksError):
                blocks.pdcp_conditions("deck.sp")
    finally:
        blocks.ROOT = saved


def test_code_bits():
    assert blocks.code_bits(6) == {"icp2": 1, "icp1": 1, "icp0": 0}
    assert blocks.code_bits(1) == {"icp2": 0, "icp1": 0, "icp0": 1}
    for code in (8, -1, 2.0, "3"):
        with pytest.raises(blocks.BlocksError):
            blocks.code_bits(code)


def test_bench_deck_sets_the_decks_own_parameters(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cp_hogge A B\n.ends\n")
    env = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist)}
    (tmp_path / "deck.sp").write_text("Title line\n.param icp2=1 icp1=1 icp0=1\n.param xicp1=5\nV1 a 0 {vctl}\n.end\n")
    saved = blocks.ROOT
    try:
        blocks.ROOT = tmp_path
        text = blocks.bench_deck(env, "deck.sp", {"vctl": "0.69670", **blocks.code_bits(4)})
    finally:
        blocks.ROOT = saved
    lines = text.splitlines()
    assert ".param icp2=1 icp1=0 icp0=0" in lines
    assert ".param xicp1=5" in lines
    assert ".param vctl=0.69670" in lines
    assert not any(line.startswith(".param icp") and line != ".param icp2=1 icp1=0 icp0=0" for line in lines)


def detector_output(offset=2.25, gain=1.5, lag=3.1):
    return f"pdcp: clock 1 ps\noffset_ps = {offset}\ngain_ua_per_ui = {gain}\nlag_ns = {lag}\n"


def test_detector_figures_known_answer():
    curve = np.array([[10.0, 0.5], [-10.0, -0.5], [0.0, 0.0]])
    currents = [1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5, 2.75]
    found = blocks.detector_figures(detector_output(), curve, 4, currents, 4 / 7, 185.0)
    assert found["gain"] == pytest.approx(1.5 / (2 * 2.0 * 4 / 7))
    assert found["offset_ps"] == pytest.approx(2.25)
    assert found["lag_ns"] == pytest.approx(3.1)
    assert list(found["phase_ps"]) == [-10.0, 0.0, 10.0]
    assert list(found["current_ua"]) == [-0.5, 0.0, 0.5]

    # The gain is taken at the run's own code, so a lower code gives a higher ratio
    assert blocks.detector_figures(detector_output(), curve, 0, currents, 4 / 7, 185.0)["gain"] == pytest.approx(
        2 * found["gain"])


def test_detector_curve_is_unwrapped_about_its_zero():
    # Windows past +UI/2 come back at -UI/2; each end's wrapped points must return to the other end
    currents = [2.0] * 8
    for wrapped, expected in (([-97.0, 0.36], [88.0, 0.36]), ([95.0, -0.4], [-90.0, -0.4])):
        curve = np.array([wrapped, [-60.0, -0.4], [0.0, 0.0], [60.0, 0.4]])
        found = blocks.detector_figures(detector_output(offset=2.0), curve, 4, currents, 4 / 7, 185.0)
        pairs = sorted(zip(found["phase_ps"], found["current_ua"]))
        assert expected in [[pytest.approx(phase), pytest.approx(current)] for phase, current in pairs]
        assert list(found["phase_ps"]) == sorted(found["phase_ps"])
        assert min(found["phase_ps"]) >= 2.0 - 92.5 and max(found["phase_ps"]) <= 2.0 + 92.5


@pytest.mark.parametrize("output", [
    "offset_ps = 1\ngain_ua_per_ui = 1.5\n",
    "offset_ps = 1\nlag_ns = 3\n",
    detector_output(lag=0),
    detector_output(lag=-2),
    detector_output(gain=-1),
    detector_output(offset="nan"),
])
def test_detector_figures_refuse_missing_or_bad_figures(output):
    curve = np.array([[-10.0, -0.5], [0.0, 0.0], [10.0, 0.5]])
    with pytest.raises(blocks.BlocksError):
        blocks.detector_figures(output, curve, 4, [1.0] * 8, 4 / 7, 185.0)


def fake_detector_runs(monkeypatch, runs):
    """Stand in for ngspice: each run's offset is its code, its lag its rate, and only a curve run writes a curve."""
    gain_of_code = {1: 1.2, 3: 2.4, 6: 3.0}

    def fake_run(folder, name, text, allowed=()):
        folder.mkdir(parents=True, exist_ok=True)
        params = dict(item.split("=") for item in text.split())
        code = int(params["icp2"] + params["icp1"] + params["icp0"], 2)
        runs.append((float(params["rate"]), code, params["curve"]))
        if params["curve"] == "1":
            (folder / "pdcp_curve.txt").write_text("* phase current\n-10 -1\n0 0\n10 1\n")
        return detector_output(offset=code, gain=gain_of_code[code], lag=float(params["rate"]))

    monkeypatch.setattr(blocks, "run_ngspice", fake_run)
    monkeypatch.setattr(blocks, "bench_deck", lambda env, path, params=None: " ".join(f"{k}={v}" for k, v in params.items()))
    monkeypatch.setattr(blocks, "pdcp_conditions", lambda path: 4 / 7)
    return gain_of_code


def test_detector_runs_each_band_at_its_own_rate_and_code(tmp_path, monkeypatch):
    runs = []
    gain_of_code = fake_detector_runs(monkeypatch, runs)
    currents = [1.0] * 8
    for codes in ([1, 3, 6], [6, 1, 1]):
        runs.clear()
        values = blocks.detector({}, tmp_path / "".join(map(str, codes)), 0.7, currents, codes)

        # The top band runs first and alone ramps for the curve
        assert runs == [(5.4, codes[2], "1"), (2.7, codes[1], "0"), (1.62, codes[0], "0")]
        assert values["pd_code"] == codes
        assert values["pd_offset_ps"] == [float(code) for code in codes]
        assert values["pd_lag_ns"] == [1.62, 2.7, 5.4]
        assert values["pd_gain"] == [pytest.approx(gain_of_code[code] / (2 * 4 / 7)) for code in codes]

        # The lower bands take the top band's curve scaled to their own UI
        for rate, scale in (("r540", 1.0), ("r270", 2.0), ("r162", 5.4 / 1.62)):
            assert list(values[f"pd_{rate}_current_ua"]) == [-1, 0, 1]
            assert values[f"pd_{rate}_phase_ps"][0] == pytest.approx(-10 * scale)
            assert values[f"pd_{rate}_phase_ps"][2] == pytest.approx(10 * scale)


def test_detector_of_the_top_band_alone(tmp_path, monkeypatch):
    runs = []
    fake_detector_runs(monkeypatch, runs)
    values = blocks.detector({}, tmp_path, 0.7, [1.0] * 8, [6, 3, 1], rates=("r540",))
    assert runs == [(5.4, 1, "1")]
    assert values["pd_offset_ps"] == [1.0, 1.0, 1.0] and values["pd_lag_ns"] == [5.4, 5.4, 5.4]
    for rates in (("r270",), ("r540", "r999")):
        with pytest.raises(blocks.BlocksError):
            blocks.detector({}, tmp_path, 0.7, [1.0] * 8, [6, 3, 1], rates=rates)


def test_stage_fit_known_answer():
    frequency = np.geomspace(10e6, 40e9, 400)
    s = 1j * frequency
    for zero, pole in ((0.7e9, 2e9), (1.1e9, 3.5e9)):
        response = 1.3 * (1 + s / zero) / ((1 + s / pole) * (1 + s / 15e9))
        gain, found_zero, found_pole, load, error = blocks.fit_stage(frequency, response)
        assert gain == pytest.approx(1.3, rel=1e-3)
        assert found_zero == pytest.approx(zero, rel=1e-3)
        assert found_pole == pytest.approx(pole, rel=1e-3)
        assert load == pytest.approx(15e9, rel=1e-2)


def test_stage_fit_refuses_a_response_of_another_form():
    frequency = np.geomspace(10e6, 40e9, 400)
    s = 1j * frequency
    with pytest.raises(blocks.BlocksError):
        blocks.fit_stage(frequency, 1.3 * (1 + s / 0.7e9) / ((1 + s / 2e9) * (1 + s / 3e9) ** 3))


def test_compare_reads_the_lane_summary(tmp_path):
    model = {"model_eye_width_ui": 0.75, "model_margin_mv": 180.0}
    (tmp_path / "lane_summary.json").write_text('{"figures": {"eye_width_ui": 0.8, "sampling_margin_mv": 200.0}}')
    found = blocks.compare(model, tmp_path)
    assert found["model_eye_width_error_pct"] == pytest.approx(-6.25)
    assert found["model_margin_error_pct"] == pytest.approx(-10.0)
    (tmp_path / "lane_summary.json").write_text('{"figures": {"eye_width_ui": 0.8}}')
    with pytest.raises(blocks.BlocksError):
        blocks.compare(model, tmp_path)
    (tmp_path / "lane_summary.json").write_text("{not json")
    with pytest.raises(blocks.BlocksError):
        blocks.compare(model, tmp_path)


def test_ring_curve_deck_starts_the_ring_as_the_ring_bench():
    def lines(path, pattern):
        return [line for line in (ROOT / path).read_text().splitlines() if re.match(pattern, line)]

    for pattern in (r"^Ikick ", r"^\.option ", r"^\.ic ", r"^Xvcobias ", r"^Xbanddrv ", r"^Xvco ", r"^Xclkbuf ",
                    r"^Xdcc ", r"^Xdiv ", r"^Xpd ", r"^VCTL ", r"^RCTL ", r"^set targets = "):
        ring, curve = lines("benches/ring.sp", pattern), lines(blocks.RING_DECK, pattern)
        assert ring and ring == curve, pattern

    # The curve deck may take longer steps than the ring bench, but never above the VBIC model's 8 ps
    steps = lines(blocks.RING_DECK, r"^set steps = ")
    assert len(steps) == 1
    values = re.findall(r"(\d+)p", steps[0])
    assert len(values) == 3 and all(1 <= int(value) <= 8 for value in values), steps[0]

    # The ring alone keeps the same start and hookup up to the clock buffer, without the corrector
    for pattern in (r"^Ikick ", r"^\.option ", r"^\.ic v\(ckp\)", r"^Xvcobias ", r"^Xbanddrv ", r"^Xvco ", r"^Xclkbuf ",
                    r"^VCTL ", r"^RCTL ", r"^set (targets|steps) = "):
        ring, alone = lines("benches/ring.sp", pattern), lines("benches/ring_alone.sp", pattern)
        assert ring and ring == alone, pattern

    # Each deck starts from its own generated nodesets, because their nodes differ
    for path, start in (("benches/ring.sp", "ring"), (blocks.RING_DECK, "ring_curve"),
                        ("benches/ring_alone.sp", "ring_alone")):
        assert lines(path, r"^\.include start/") == [f".include start/{start}_nodesets.sp"], path
        first = (ROOT / "benches" / "start" / f"{start}_nodesets.sp").read_text().splitlines()[0]
        assert first.startswith(f"* Generated by benches/start_points.py {start} "), path


def test_ring_reads_the_curve_deck(tmp_path, monkeypatch):
    curve = "* vctl_v frequency_hz\n0.35 2.0e9\n0.53 2.64e9\n0.55 2.75e9\n0.85 4.0e9\n"
    printed = "ring_curve: band 2, VCTL 0.35 V, kind 1, f 2e9 Hz\nvctl_preset_r540_v = 0.5385\nduty_pct = 50.01\n"

    def fake_run(folder, name, text, allowed=()):
        folder.mkdir(parents=True, exist_ok=True)
        for rate in blocks.RATES:
            (folder / f"ring_curve_{rate}.txt").write_text(curve)
        return printed

    monkeypatch.setattr(blocks, "run_ngspice", fake_run)
    monkeypatch.setattr(blocks, "bench_deck", lambda env, path, params=None: "")
    values, preset = blocks.ring({}, tmp_path / "good")
    assert preset == pytest.approx(0.5385)
    assert values["duty_pct"] == [pytest.approx(50.01)]
    assert list(values["ring_r540_hz"]) == [2.0e9, 2.64e9, 2.75e9, 4.0e9]

    # A missing figure or a garbled curve must fail
    printed = "vctl_preset_r540_v = 0.5385\n"
    with pytest.raises(blocks.BlocksError):
        blocks.ring({}, tmp_path / "no_duty")
    printed = "vctl_preset_r540_v = 0.5385\nduty_pct = 50.01\n"
    curve = "* vctl_v frequency_hz\n0.35 2.0e9\n0.53\n"
    with pytest.raises(blocks.BlocksError):
        blocks.ring({}, tmp_path / "garbled")
