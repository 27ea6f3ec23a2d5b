# Ring-alone margin measurement

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ring_alone.sp"
TARGETS = {"b0": 0.81e9, "b1": 1.35e9, "b2": 2.7e9}


def control_block():
    """The deck's own .control block, so the test runs the bench's measurement."""
    text = DECK.read_text()
    match = re.search(r"^\.control$.*?^\.endc$", text, flags=re.MULTILINE | re.DOTALL)
    assert match, "benches/ring_alone.sp has no .control block"
    return match.group(0)


def run(tmp_path, frequencies):
    """Run the measurement on a sine pair whose frequency the band and control parameters pick.

    frequencies maps (band, side) to a frequency in Hz, side "lo" at 0.35 V and "hi" at 0.85 V.
    """
    executable = shutil.which("ngspice")
    if executable is None:
        pytest.fail("ngspice is not on PATH")
    terms = []
    for band in range(3):
        low, high = frequencies[(f"b{band}", "lo")], frequencies[(f"b{band}", "hi")]
        terms.append(f"band{band}*(vctl_set < 0.6 ? {low:.6e} : {high:.6e})")
    deck = "\n".join([
        "Ring-alone measurement on a known sine pair",
        ".param band2=1 band1=0 band0=0 vctl_set=0.6",
        f".param fring={{{' + '.join(terms)}}}",
        "Bp ringp 0 V=0.2*sin(6.283185307*fring*time)",
        "Bn ringn 0 V=-0.2*sin(6.283185307*fring*time)",
        control_block(),
        ".end",
    ])
    path = tmp_path / "ring_alone_known.sp"
    path.write_text(deck + "\n")
    print(f"running ngspice on {path.name}")
    result = subprocess.run([executable, "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", result.stdout, flags=re.MULTILINE)}
    return result.returncode, figures, result.stdout + result.stderr


def frequencies_for(margins):
    """Band edges with the given margins in %, low side below and high side above each target."""
    table = {}
    for (band, side), margin in margins.items():
        sign = -1 if side == "lo" else 1
        table[(band, side)] = TARGETS[band] * (1 + sign * margin / 100)
    return table


MARGINS = {("b0", "lo"): 30.0, ("b0", "hi"): 55.0, ("b1", "lo"): 25.0,
           ("b1", "hi"): 40.0, ("b2", "lo"): 35.0, ("b2", "hi"): 20.0}


def test_known_margins_and_frequencies(tmp_path):
    code, figures, log = run(tmp_path, frequencies_for(MARGINS))
    assert code == 0, log[-2000:]
    for (band, side), margin in MARGINS.items():
        frequency = TARGETS[band] * (1 + (-1 if side == "lo" else 1) * margin / 100)
        assert figures[f"f_{band}_{side}_ghz"] == pytest.approx(frequency / 1e9, rel=0.01)
        assert figures[f"margin_{band}_{side}_pct"] == pytest.approx(margin, abs=1.0)
    assert figures["margin_min_pct"] == pytest.approx(20.0, abs=1.0)


def test_smallest_margin_is_found_in_either_order(tmp_path):
    # the low side of the first band smallest, then the high side of the last
    first = {**MARGINS, ("b0", "lo"): 12.0}
    code, figures, log = run(tmp_path, frequencies_for(first))
    assert code == 0, log[-2000:]
    assert figures["margin_min_pct"] == pytest.approx(12.0, abs=1.0)
    last = {**MARGINS, ("b2", "hi"): 15.0, ("b0", "lo"): 45.0}
    code, figures, log = run(tmp_path, frequencies_for(last))
    assert code == 0, log[-2000:]
    assert figures["margin_min_pct"] == pytest.approx(15.0, abs=1.0)


def test_band_edge_on_the_wrong_side_gives_a_negative_margin(tmp_path):
    # the top of the middle band falls short of its target
    margins = {**MARGINS, ("b1", "hi"): -8.0}
    code, figures, log = run(tmp_path, frequencies_for(margins))
    assert code == 0, log[-2000:]
    assert figures["margin_b1_hi_pct"] == pytest.approx(-8.0, abs=1.0)
    assert figures["margin_min_pct"] == pytest.approx(-8.0, abs=1.0)


def test_ring_that_does_not_run_fails_without_a_figure(tmp_path):
    # the slow end of the top band far too slow to give the crossings in the run
    table = frequencies_for(MARGINS)
    table[("b2", "lo")] = 0.05e9
    code, figures, log = run(tmp_path, table)
    assert code != 0
    assert "margin_min_pct" not in figures
