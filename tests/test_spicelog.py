# ngspice log check tests

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from lanelib.spicelog import trouble_lines  # noqa: E402

SINGULAR = "Warning: singular matrix:  check node q.xdcc.xqs1b.qnpn13g2#baseBI"


def test_clean_log_has_no_trouble():
    print("checking a log with a plain operating point", flush=True)
    assert trouble_lines("Note: no compatibility mode selected\nring: f 2.7E+09 Hz\n") == []


def test_singular_inside_completed_stepping_is_excused():
    print("checking a singular matrix inside gmin stepping that completes", flush=True)
    log = "\n".join(["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
                     "Note: Starting true gmin stepping", SINGULAR, "",
                     "Note: True gmin stepping completed", "ring: f 2.7E+09 Hz"])
    assert trouble_lines(log) == []


def test_singular_before_or_after_stepping_is_trouble():
    print("checking a singular matrix outside the stepping, in both orders", flush=True)
    after = "\n".join(["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed", SINGULAR])
    before = "\n".join([SINGULAR, "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"])
    assert trouble_lines(after) == [SINGULAR]
    assert trouble_lines(before) == [SINGULAR]


def test_singular_inside_failed_stepping_is_trouble():
    print("checking a singular matrix inside stepping that fails", flush=True)
    failed = "\n".join(["Note: Starting source stepping", SINGULAR, "Warning: source stepping failed",
                        "Error: Transient op failed, timestep too small"])
    assert trouble_lines(failed) == [SINGULAR, "Error: Transient op failed, timestep too small"]
    unfinished = "\n".join(["Note: Starting dynamic gmin stepping", SINGULAR])
    assert trouble_lines(unfinished) == [SINGULAR]


def test_excused_measures_and_other_errors():
    print("checking allowed measures against other errors", flush=True)
    excused = re.compile(r"^Error: measure\s+(ta|tb)\s")
    log = "Error: measure  ta  when(WHEN) : out of interval\nError: measure  tx  when(WHEN) : out of interval\n"
    assert trouble_lines(log, excused) == ["Error: measure  tx  when(WHEN) : out of interval"]
    assert len(trouble_lines(log)) == 2
    assert trouble_lines("doAnalyses: TRAN:  Timestep too small; initial timepoint") != []


def test_garbled_log_fails():
    print("checking that a log that is not text fails", flush=True)
    for garbled in (None, b"Note: Starting dynamic gmin stepping", 3):
        with pytest.raises(TypeError):
            trouble_lines(garbled)
