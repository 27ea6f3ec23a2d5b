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


def raw_text(*points):
    names = list(points[0])
    lines = ["Title: test", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(names) + 1}", f"No. Points: {len(points)}", "Variables:", "\t0\tv-sweep\tvoltage"]
    lines += [f"\t{index + 1}\tv({name})\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, values in enumerate(points):
        lines += [f" {index}\t{float(index)!r}"] + [f"\t{value!r}" for value in values.values()] + [""]
    return "\n".join(lines) + "\n"


RELEASED = {"vcc": 2.625, "vdd": 1.26, "hold_hot": 0.0}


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


def test_reads_the_last_point_of_a_sweep(tmp_path):
    raw = tmp_path / "dc.raw"
    raw.write_text(raw_text({**RELEASED, "vcc": 2.375, "top": 0.5, "hold_hot": 1.0}, {**RELEASED, "top": 1.25}))
    voltages = lv_stress.read_raw(raw)
    assert voltages["top"] == pytest.approx(1.25)
    lv_stress.check_released(voltages, "dc.raw")


@pytest.mark.parametrize("change", [{"vcc": 2.43}, {"hold_hot": 5e-4}, {"hold_hot": 1e-15}, {"vdd": 1.14}])
def test_sweep_that_stopped_or_still_holds_fails(change):
    with pytest.raises(StressError, match="did not reach its end"):
        lv_stress.check_released({**RELEASED, **change}, "dc.raw")


def test_missing_gain_fails():
    with pytest.raises(StressError, match="hold_hot"):
        lv_stress.check_released({"vcc": 2.625, "vdd": 1.26}, "dc.raw")


def test_short_or_unnumbered_sweep_fails(tmp_path):
    raw = tmp_path / "dc.raw"
    text = raw_text(RELEASED, RELEASED)
    raw.write_text(text.replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(StressError):
        lv_stress.read_raw(raw)
    raw.write_text(text.replace(" 1\t1.0", " 7\t1.0"))
    with pytest.raises(StressError, match="out of order"):
        lv_stress.read_raw(raw)
    raw.write_text(text.replace("0.0\n\n", "nan\n\n"))
    with pytest.raises(StressError):
        lv_stress.read_raw(raw)


def write_start(folder, corner, lane, words):
    (folder / "words").mkdir(parents=True, exist_ok=True)
    (folder / f"lane_{corner}.txt").write_text("* generated\n" + lane)
    (folder / "words" / f"lane_{corner}.txt").write_text("* generated\n" + words)


def test_holds_known_answer(tmp_path):
    print("writing the holds from a small start")
    write_start(tmp_path, "ss_hot", "vcc 2.375000\nckp 2.266616\nband2_drive 1.140000\nvccl 1.153857\n"
                "tx_outp 0.0\nvctl 0.678\nxq1#base 0.8\n", "des0 1.139500\n")
    output = tmp_path / "holds.sp"
    lv_stress.write_holds(tmp_path, output)
    lines = output.read_text().splitlines()
    assert lines[0].startswith("* Generated")
    held = {line.split()[1]: float(line.split()[-1].rstrip(")")) for line in lines[1:]}
    assert held == pytest.approx({"band2_drive": 1.26, "ckp": 2.266616, "des0": 1.2595, "vccl": 1.153857})
    assert "I = v(hold_hot) * (v(ckp) - 2.266616)" in output.read_text()


def test_holds_from_garbled_or_missing_start_fail(tmp_path):
    write_start(tmp_path, "ss_hot", "ckp two\n", "des0 0.0\n")
    with pytest.raises(StressError, match="cannot read"):
        lv_stress.write_holds(tmp_path, tmp_path / "holds.sp")
    (tmp_path / "lane_ss_hot.txt").unlink()
    with pytest.raises(StressError, match="missing"):
        lv_stress.write_holds(tmp_path, tmp_path / "holds.sp")
