# Lane whole-deck start tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lane  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


@pytest.mark.parametrize("corner", CORNERS)
def test_word_start_adds_the_deserializer_to_the_preset_start(corner):
    print(f"reading the whole-deck start of {corner}", flush=True)
    words = lane.corner_starts(corner, lane.WORD_STARTS)
    if not words:
        pytest.fail(f"benches/start/words/lane_{corner}.txt is missing or empty")
    preset = lane.corner_starts(corner)
    assert not set(words) & set(preset)
    assert all(f"des{bit}" in words for bit in range(20))
    assert all(name not in words for name in ("vctl", "xfilter.zero", "dccint"))


def test_main_run_passes_word_start_under_a_neighbour_start(monkeypatch, tmp_path):
    print("checking that the main run's deck carries the whole-deck start", flush=True)
    decks = []
    monkeypatch.setattr(lane, "corner_starts", lambda corner, folder=None: (
        {"des0": 0.0, "xbias.vbg": 1.0} if folder == lane.WORD_STARTS else {"xbias.vbg": 1.036}))
    monkeypatch.setattr(lane, "run_ngspice", lambda folder, name, text: decks.append(text) or 1.0)
    monkeypatch.setattr(lane, "NODESETS", {})

    # Stop after the deck is written, before any waveform is read
    class Written(Exception):
        pass

    def stop(path, names):
        raise Written

    monkeypatch.setattr(lane.waveform, "read_wrdata", stop)
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VCC": "2.5"}
    options = {"solver": "sparse", "reltol": 1e-3, "trtol": 7.0, "method": "trap", "step_ps": 5.0, "pump_code": 1}
    with pytest.raises(Written):
        lane.main_run(env, options, tmp_path, 0.552, -0.34, [0, 1] * 8, 0.4e-9, 1e-9)
    assert len(decks) == 1
    assert ".nodeset v(des0)=0.000000" in decks[0]
    assert ".nodeset v(xbias.vbg)=1.000000" in decks[0]
