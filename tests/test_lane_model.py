# Lane's own model run tests

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402

HAND = ROOT / "tests" / "cases" / "model_params_hand.txt"


@pytest.fixture(scope="module", autouse=True)
def built():
    print("building the lane model", flush=True)
    subprocess.run(["make", "-s", "-C", str(ROOT / "model")], check=True)


def eye(parameters):
    result = subprocess.run([str(blocks.MODEL), str(parameters), "eye"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return blocks.printed_figures(result.stdout)


def test_eye_reads_only_the_top_band(tmp_path):
    print("running the model's eye with the lower bands cut to their ends", flush=True)
    text = HAND.read_text()
    ends = text
    for rate in ("r162", "r270"):
        vctl = re.search(rf"^ring_{rate}_vctl_v = (.*)$", text, flags=re.MULTILINE).group(1).split()
        hz = re.search(rf"^ring_{rate}_hz = (.*)$", text, flags=re.MULTILINE).group(1).split()
        ends = ends.replace(f"ring_{rate}_vctl_v = {' '.join(vctl)}", f"ring_{rate}_vctl_v = 0.35 0.85")
        ends = ends.replace(f"ring_{rate}_hz = {' '.join(hz)}", f"ring_{rate}_hz = {hz[1]} {hz[-2]}")
    assert ends != text
    (tmp_path / "ends.txt").write_text(ends)
    full, cut = eye(HAND), eye(tmp_path / "ends.txt")
    for name in ("model_eye_width_ui", "model_margin_mv", "model_eye_height_mv", "model_margin_edges"):
        assert cut[name] == full[name], name

    # The margin does follow what the eye reads
    duty = ends.replace("duty_pct = 50.5", "duty_pct = 44")
    assert duty != ends
    (tmp_path / "duty.txt").write_text(duty)
    assert eye(tmp_path / "duty.txt")["model_margin_mv"] < full["model_margin_mv"] - 0.5


def without_lower_bands(text):
    """The parameter text with the ring and detector curves of bands 0 and 1 left out."""
    keys = [f"ring_{rate}_{kind}" for rate in ("r162", "r270") for kind in ("vctl_v", "hz")]
    keys += [f"pd_{rate}_{kind}" for rate in ("r162", "r270") for kind in ("phase_ps", "current_ua")]
    lines = [line for line in text.splitlines() if line.split(" = ")[0] not in keys]
    assert len(lines) == len(text.splitlines()) - len(keys)
    return "\n".join(lines) + "\n"


def test_eye_runs_without_the_lower_bands(tmp_path):
    print("running the model's eye without bands 0 and 1", flush=True)
    top = tmp_path / "top.txt"
    top.write_text(without_lower_bands(HAND.read_text()))
    full, cut = eye(HAND), eye(top)
    for name in ("model_eye_width_ui", "model_margin_mv", "model_eye_height_mv", "model_margin_edges"):
        assert cut[name] == full[name], name


@pytest.mark.parametrize("command", ["codes", "jtran", "jtol", "all"])
def test_commands_that_need_a_missing_band_fail(tmp_path, command):
    print(f"running the model's {command} without bands 0 and 1", flush=True)
    top = tmp_path / "top.txt"
    top.write_text(without_lower_bands(HAND.read_text()))
    result = subprocess.run([str(blocks.MODEL), str(top), command], capture_output=True, text=True)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "model: failed: band 0 (r162) is not measured" in result.stderr
    assert "ring_r162_vctl_v" in result.stderr


def test_preset_bands_deck():
    text = "set plan = ( 0 0.35 1 )\nset presetbands = ( 0 1 2 )\n"
    assert blocks.preset_bands_deck(text, (2,)) == "set plan = ( 0 0.35 1 )\nset presetbands = ( 2 )\n"
    assert blocks.preset_bands_deck(text, (2, 0)).endswith("set presetbands = ( 0 2 )\n")
    for bands in ((), (3,), (-1, 2)):
        with pytest.raises(blocks.BlocksError):
            blocks.preset_bands_deck(text, bands)
    with pytest.raises(blocks.BlocksError):
        blocks.preset_bands_deck("set plan = ( 0 0.35 1 )\n", (2,))


def test_curve_bands_deck():
    text = "set curvebands = ( 0 1 2 )\nset presetbands = ( 0 1 2 )\n"
    assert blocks.curve_bands_deck(text, (2,)) == "set curvebands = ( 2 )\nset presetbands = ( 0 1 2 )\n"
    assert blocks.curve_bands_deck(text, (2, 1)).startswith("set curvebands = ( 1 2 )\n")
    for bands in ((), (0, 1), (3, 2), (-1, 2)):
        with pytest.raises(blocks.BlocksError):
            blocks.curve_bands_deck(text, bands)
    with pytest.raises(blocks.BlocksError):
        blocks.curve_bands_deck("set presetbands = ( 0 1 2 )\n", (2,))


def test_curve_deck_lists_every_band():
    text = (ROOT / blocks.RING_DECK).read_text()
    assert text.count("set presetbands = ( 0 1 2 )") == 1
    assert text.count("set curvebands = ( 0 1 2 )") == 1


def fake_ring_run(written):
    """A stand-in for ngspice that writes the curve files of the given rates, and the deck it was given."""
    decks = []

    def run(folder, name, text, allowed=()):
        decks.append(text)
        folder.mkdir(parents=True, exist_ok=True)
        for rate in written:
            (folder / f"ring_curve_{rate}.txt").write_text("* vctl_v frequency_hz\n0.35 2.3e9\n0.85 3.5e9\n")
        return "vctl_preset_r540_v = 0.57\nduty_pct = 50.4\n"
    return run, decks


def test_ring_reads_only_the_bands_it_measures(tmp_path, monkeypatch):
    print("reading the curve deck's files with the lower bands left out", flush=True)
    deck = "set curvebands = ( 0 1 2 )\nset presetbands = ( 0 1 2 )\n"
    monkeypatch.setattr(blocks, "bench_deck", lambda env, path: deck)
    run, decks = fake_ring_run(("r540",))
    monkeypatch.setattr(blocks, "run_ngspice", run)

    # A full folder's old lower-band files are cleared before the run
    tmp_path.mkdir(exist_ok=True)
    (tmp_path / "ring_curve_r162.txt").write_text("* old\n0.35 1e9\n0.85 2e9\n")
    values, preset = blocks.ring({}, tmp_path, preset_bands=(2,), curve_bands=(2,))
    assert decks[-1] == "set curvebands = ( 2 )\nset presetbands = ( 2 )\n"
    assert preset == 0.57 and values["duty_pct"] == [50.4]
    assert sorted(values) == ["duty_pct", "ring_r540_hz", "ring_r540_vctl_v"]
    assert list(values["ring_r540_hz"]) == [2.3e9, 3.5e9]

    # Every band is read by default, and a missing file fails
    with pytest.raises(blocks.BlocksError, match="ring_curve_r162.txt"):
        blocks.ring({}, tmp_path)
    assert decks[-1] == deck
    run, decks = fake_ring_run(blocks.RATES)
    monkeypatch.setattr(blocks, "run_ngspice", run)
    assert len(blocks.ring({}, tmp_path)[0]) == 7

    # A file of a band left out, or runs near the preset outside the curves, fail
    with pytest.raises(blocks.BlocksError, match="not to measure"):
        blocks.ring({}, tmp_path, preset_bands=(2,), curve_bands=(2,))
    with pytest.raises(blocks.BlocksError, match="near the preset"):
        blocks.ring({}, tmp_path, preset_bands=(1, 2), curve_bands=(2,))


def test_top_band_detector():
    values = {f"pd_{rate}_{kind}": [1.0] for rate in blocks.RATES for kind in ("phase_ps", "current_ua")}
    values["pd_gain"] = [0.6, 0.6, 0.6]
    kept = blocks.top_band_detector(dict(values))
    assert sorted(kept) == ["pd_gain", "pd_r540_current_ua", "pd_r540_phase_ps"]
    with pytest.raises(blocks.BlocksError):
        blocks.top_band_detector(kept)


def test_lane_model_runs_the_eye_at_the_logic_codes(tmp_path, monkeypatch):
    calls = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VCC"):
        monkeypatch.setenv(name, "1")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(blocks, "front_end", lambda env, folder: {"ctle_limit_mv": [245.0]})
    monkeypatch.setattr(blocks, "loop_filter", lambda env, folder: {"filter_r_ohm": [2490.0]})
    monkeypatch.setattr(blocks, "frequency_pump", lambda env, folder: {"ifreq_ua": [97.0]})
    monkeypatch.setattr(blocks, "pump", lambda env, folder: {"icp_ua": [1.0 + code for code in range(8)]})

    def ring(env, folder, preset_bands=(0, 1, 2), curve_bands=(0, 1, 2)):
        calls["bands"] = tuple(preset_bands)
        calls["curve_bands"] = tuple(curve_bands)
        return {"duty_pct": [50.0], "ring_r540_vctl_v": [0.35, 0.85], "ring_r540_hz": [2.3e9, 3.5e9]}, 0.57

    def detector(env, folder, vctl, currents, codes, rates=blocks.RATES):
        calls["vctl"] = vctl
        calls["detector_codes"] = list(codes)
        calls["detector_rates"] = tuple(rates)
        curves = {f"pd_{rate}_{kind}": [-1.0, 0.0, 1.0] for rate in blocks.RATES for kind in ("phase_ps", "current_ua")}
        return {"pd_gain": [0.6, 0.6, 0.6], **curves}

    printed = "model_eye_width_ui = 0.75\nmodel_margin_mv = 233\n"

    def model(parameters, command):
        calls["command"] = command
        calls["parameters"] = Path(parameters).read_text()
        return printed

    monkeypatch.setattr(blocks, "ring", ring)
    monkeypatch.setattr(blocks, "detector", detector)
    monkeypatch.setattr(blocks, "logic_codes", lambda: [5, 7, 3])
    monkeypatch.setattr(blocks, "run_model", model)
    found = blocks.lane_model()
    assert calls["bands"] == (2,) and calls["vctl"] == 0.57 and calls["command"] == "eye"
    assert calls["curve_bands"] == (2,)
    keys = [line.split(" = ")[0] for line in calls["parameters"].splitlines()]
    assert "ring_r540_hz" in keys and "pd_r540_phase_ps" in keys and "pd_gain" in keys
    assert not [key for key in keys if "r162" in key or "r270" in key]
    assert "icp_code = 5 7 3\n" in calls["parameters"] and calls["detector_codes"] == [5, 7, 3]
    assert calls["detector_rates"] == ("r540",)
    assert found["pump_code_r540"] == 3
    assert found["model_eye_width_ui"] == 0.75 and found["model_margin_mv"] == 233

    # An eye without its margin must fail
    printed = "model_eye_width_ui = 0.75\n"
    with pytest.raises(blocks.BlocksError):
        blocks.lane_model()
