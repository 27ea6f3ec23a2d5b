# Ring stage node capacitance balance

import os
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import ring_balance  # noqa: E402
from ring_balance import BalanceError  # noqa: E402

PAIRS = (("s1p", "s1n"), ("ckp", "ckn"))


def extraction(caps, cell="vco_ring"):
    lines = [f".subckt {cell} CKP CKN VCC VSS", "X0 s1p a VSS VSS sg13_hv_nmos w=1u l=1u"]
    lines += [f"Cw{index} {a} {b} {farads}" for index, (a, b, farads) in enumerate(caps)]
    return "\n".join(lines + [".ends", "Cstray s1p 0 1p"]) + "\n"


def totals(tmp_path, text):
    (tmp_path / "cells.spice").write_text(text)
    (tmp_path / "run.sp").write_text("* deck\n.include cells.spice\n.end\n")
    return ring_balance.node_capacitance(ring_balance.read_netlist(tmp_path / "run.sp"))


def test_sums_every_capacitor_of_a_node_inside_the_cell_only(tmp_path):
    print("summing a small extraction")
    found = totals(tmp_path, extraction([("s1p", "VSS", "2e-15"), ("s1p", "s1n", "1f"), ("s1n", "VSS", "3fF")]))
    assert found["s1p"] == pytest.approx(3e-15)
    assert found["s1n"] == pytest.approx(4e-15)
    assert found["vss"] == pytest.approx(5e-15)


def test_known_balance():
    print("20 fF against 21 fF")
    rows = ring_balance.balance({"s1p": 20e-15, "s1n": 21e-15, "ckp": 30e-15, "ckn": 30e-15}, PAIRS)
    assert rows[0][4] == pytest.approx(100 / 20.5, rel=1e-9)
    assert rows[1][4] == 0.0


@pytest.mark.parametrize("larger", ["p", "n"])
def test_worst_pair_in_both_orders(larger):
    print(f"worst pair with its {larger.upper()} node larger")
    big, small = (24e-15, 20e-15) if larger == "p" else (20e-15, 24e-15)
    first = {"s1p": big, "s1n": small, "ckp": 30e-15, "ckn": 31e-15}
    second = {"s1p": 30e-15, "s1n": 31e-15, "ckp": big, "ckn": small}
    for caps in (first, second):
        worst = max(row[4] for row in ring_balance.balance(caps, PAIRS))
        assert worst == pytest.approx(400 / 22, rel=1e-9)


def test_values_with_prefixes():
    assert ring_balance.value("1.5e-14") == pytest.approx(15e-15)
    assert ring_balance.value("15f") == pytest.approx(15e-15)
    assert ring_balance.value("0.015p") == pytest.approx(15e-15)
    assert ring_balance.value("1meg") == pytest.approx(1e6)


@pytest.mark.parametrize("text", ["1.2x", "abc", "1e-15e", ""])
def test_garbled_value_fails(text):
    with pytest.raises(BalanceError):
        ring_balance.value(text)


def test_missing_stage_node_fails():
    with pytest.raises(BalanceError):
        ring_balance.balance({"s1p": 20e-15, "ckp": 30e-15, "ckn": 30e-15}, PAIRS)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(BalanceError):
        totals(tmp_path, extraction([("s1p", "VSS", "2e-15")], cell="vco_bias"))


def test_short_capacitor_line_fails(tmp_path):
    with pytest.raises(BalanceError):
        totals(tmp_path, ".subckt vco_ring a b\nCw0 s1p 1f\n.ends\n")


def test_script_prints_the_worst_pair_and_fails_without_a_deck(tmp_path):
    print("running the script on a folder with a deck and on an empty one")
    caps = [("s1p", "VSS", "20f"), ("s1n", "VSS", "21f"), ("s2p", "VSS", "20f"), ("s2n", "VSS", "20f"),
            ("s3p", "VSS", "22f"), ("s3n", "VSS", "20f"), ("CKP", "VSS", "30f"), ("CKN", "VSS", "30f")]
    (tmp_path / "cells.spice").write_text(extraction(caps))
    (tmp_path / "run.sp").write_text("* deck\n.include cells.spice\n.end\n")
    script = str(BENCHES / "ring_balance.py")
    done = subprocess.run([sys.executable, script], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    assert "pn_cap_balance_pct = 9.524" in done.stdout

    empty = tmp_path / "empty"
    empty.mkdir()
    done = subprocess.run([sys.executable, script], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(empty)})
    assert done.returncode != 0
    assert "pn_cap_balance_pct" not in done.stdout
