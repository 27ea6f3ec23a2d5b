# Solver choice tests

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


@pytest.fixture(autouse=True)
def no_overrides(monkeypatch):
    for name in lane.SETTINGS:
        monkeypatch.delenv(f"LANE_{name.upper()}", raising=False)


def test_lane_solver_follows_the_corner():
    print("checking the lane's solver at each corner", flush=True)
    chosen = {corner: lane.settings(corner)["solver"] for corner in CORNERS}
    assert chosen == {"tt": "klu", "ss_hot": "sparse", "ss_cold": "klu", "ff_cold": "sparse"}


def test_unknown_corner_gets_sparse():
    print("checking that a corner without an entry keeps Sparse", flush=True)
    assert lane.settings("ff_hot_low")["solver"] == "sparse"
    assert lane.settings("ss_cold_high")["step_ps"] == 5.0


def test_corner_step_and_solver_are_independent():
    print("checking that ff_cold keeps its step with Sparse and tt its step with KLU", flush=True)
    assert (lane.settings("ff_cold")["step_ps"], lane.settings("ff_cold")["solver"]) == (4.0, "sparse")
    assert (lane.settings("tt")["step_ps"], lane.settings("tt")["solver"]) == (5.0, "klu")


def test_environment_overrides_the_corner(monkeypatch):
    print("checking LANE_SOLVER over the corner's solver, both ways", flush=True)
    monkeypatch.setenv("LANE_SOLVER", "sparse")
    assert lane.settings("tt")["solver"] == "sparse"
    monkeypatch.setenv("LANE_SOLVER", "klu")
    assert lane.settings("ff_cold")["solver"] == "klu"


def test_bad_solver_fails(monkeypatch):
    print("checking that an unknown solver fails", flush=True)
    monkeypatch.setenv("LANE_SOLVER", "umfpack")
    with pytest.raises(lane.LaneError):
        lane.settings("tt")


def test_deck_carries_the_chosen_solver():
    print("checking the solver card of a lane deck at tt and ff_cold", flush=True)
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"}
    for corner, solver in (("tt", "klu"), ("ff_cold", "sparse")):
        text = lane.deck_text(dict(env, SIGNOFF_CORNER=corner), lane.settings(corner), "t", [], {}, {}, "",
                              ["quit"])
        assert f".option {solver} reltol=0.001 trtol=7 method=trap" in text.splitlines()


def control_section(path):
    text = path.read_text()
    found = re.search(r"^\.control$(.*?)^\.endc$", text, flags=re.MULTILINE | re.DOTALL)
    if not found:
        pytest.fail(f"{path.name} has no .control section")
    return text, [line.strip() for line in found.group(1).splitlines()]


def test_pdcp_picks_klu_below_zero_celsius_only():
    print("checking that benches/pdcp.sp sets KLU inside its -40 C branch, after the reset", flush=True)
    text, lines = control_section(ROOT / "benches" / "pdcp.sp")
    assert not re.search(r"^\s*\.options?\b.*\bklu\b", text, flags=re.MULTILINE | re.IGNORECASE)
    solver = [index for index, line in enumerate(lines) if line == "option klu"]
    assert len(solver) == 1
    index = solver[0]
    assert lines[index - 1] == "if $temp < 0" and lines[index + 1] == "end"
    assert lines.index("reset") < index < next(i for i, line in enumerate(lines) if line.startswith("tran "))
