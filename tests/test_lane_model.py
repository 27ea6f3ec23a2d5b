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


def test_preset_bands_deck():
    text = "set plan = ( 0 0.35 1 )\nset presetbands = ( 0 1 2 )\n"
    assert blocks.preset_bands_deck(text, (2,)) == "set plan = ( 0 0.35 1 )\nset presetbands = ( 2 )\n"
    assert blocks.preset_bands_deck(text, (2, 0)).endswith("set presetbands = ( 0 2 )\n")
    for bands in ((), (3,), (-1, 2)):
        with pytest.raises(blocks.BlocksError):
            blocks.preset_bands_deck(text, bands)
    with pytest.raises(blocks.BlocksError):
        blocks.preset_bands_deck("set plan = ( 0 0.35 1 )\n", (2,))


def test_curve_deck_lists_every_band_near_the_preset():
    text = (ROOT / blocks.RING_DECK).read_text()
    assert text.count("set presetbands = ( 0 1 2 )") == 1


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

    def ring(env, folder, preset_bands=(0, 1, 2)):
        calls["bands"] = tuple(preset_bands)
        return {"duty_pct": [50.0]}, 0.57

    def detector(env, folder, vctl, currents, codes, rates=blocks.RATES):
        calls["vctl"] = vctl
        calls["detector_codes"] = list(codes)
        calls["detector_rates"] = tuple(rates)
        return {"pd_gain": [0.6, 0.6, 0.6]}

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
    assert "icp_code = 5 7 3\n" in calls["parameters"] and calls["detector_codes"] == [5, 7, 3]
    assert calls["detector_rates"] == ("r540",)
    assert found["pump_code_r540"] == 3
    assert found["model_eye_width_ui"] == 0.75 and found["model_margin_mv"] == 233

    # An eye without its margin must fail
    printed = "model_eye_width_ui = 0.75\n"
    with pytest.raises(blocks.BlocksError):
        blocks.lane_model()
