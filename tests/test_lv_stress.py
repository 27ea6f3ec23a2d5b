# Thin-oxide terminal voltage reader

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lv_stress  # noqa: E402
from lv_stress import StressError  # noqa: E402

NETLIST = """* test deck
.subckt pair a b VSS
XMN a b mid VSS sg13_lv_nmos w=1u l=0.13u
XMH a b VSS VSS sg13_hv_nmos w=1u
+ l=0.45u
R1 mid VSS 1k
.ends
X1 top gate 0 pair
XMP top gate vdd vdd sg13_lv_pmos w=1u l=0.13u
.control
xspice_command a b c d e
.endc
"""


def raw_text(values):
    names = list(values)
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names) + 1}",
             "No. Points: 1", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index + 1}\tv({name})\tvoltage" for index, name in enumerate(names)]
    lines += ["Values:", " 0\t0.0"] + [f"\t{value!r}" for value in values.values()]
    return "\n".join(lines) + "\n"


def devices(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(NETLIST)
    top, subckts = lv_stress.parse(lv_stress.read_netlist(deck))
    return lv_stress.lv_devices(top, subckts)


def test_finds_lv_devices_with_hierarchical_nets(tmp_path):
    found = dict(devices(tmp_path))
    assert found == {"x1.xmn": ["top", "gate", "x1.mid", "0"], "xmp": ["top", "gate", "vdd", "vdd"]}


def test_known_voltage(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text(raw_text({"top": 1.3, "gate": 0.2, "x1.mid": 0.1, "vdd": 1.2}))
    value, path, pair = lv_stress.worst(devices(tmp_path), lv_stress.read_raw(raw))
    assert value == pytest.approx(1.3)
    assert (path, pair) == ("x1.xmn", "db")


@pytest.mark.parametrize("top, vdd, expected", [(1.3, 2.8, ("xmp", "gs", 2.6)), (2.8, 1.2, ("x1.xmn", "db", 2.8))])
def test_picks_worst_in_either_order(tmp_path, top, vdd, expected):
    raw = tmp_path / "op.raw"
    raw.write_text(raw_text({"top": top, "gate": 0.2, "x1.mid": 0.1, "vdd": vdd}))
    value, path, pair = lv_stress.worst(devices(tmp_path), lv_stress.read_raw(raw))
    assert (path, pair) == expected[:2]
    assert value == pytest.approx(expected[2])


def test_missing_net_fails(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text(raw_text({"top": 1.0, "gate": 0.2, "vdd": 1.2}))
    with pytest.raises(StressError, match="x1.mid"):
        lv_stress.worst(devices(tmp_path), lv_stress.read_raw(raw))


def test_garbled_raw_fails(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text(raw_text({"top": 1.0, "gate": 0.2, "x1.mid": 0.1, "vdd": 1.2}).replace("0.2", "zero point two"))
    with pytest.raises(StressError):
        lv_stress.read_raw(raw)


def test_missing_raw_and_netlist_fail(tmp_path):
    with pytest.raises(StressError):
        lv_stress.read_raw(tmp_path / "none.raw")
    with pytest.raises(StressError):
        lv_stress.read_netlist(tmp_path / "none.sp")


def test_no_lv_device_fails():
    with pytest.raises(StressError):
        lv_stress.worst([], {})
