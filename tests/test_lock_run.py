# Lock runner and its reading in the blocks bench

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402

LOCK_RUN = ROOT / "build" / "logic" / "lock_run"
TYPICAL = ROOT / "tests" / "cases" / "lane_params_typical.txt"
PUMP_FAULT = ROOT / "tests" / "cases" / "lane_params_pump_fault.txt"


@pytest.fixture(scope="module", autouse=True)
def built():
    print("building the lock runner", flush=True)
    subprocess.run(["make", "-s", "-C", str(ROOT), "logic-bench"], check=True)


def lock_run(path, rate):
    result = subprocess.run([str(LOCK_RUN), str(path), rate], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def slow_ring(tmp_path):
    """Typical parameters with the 2.7 Gb/s band at half speed, which can't reach its 1.35 GHz."""
    lines = []
    for line in TYPICAL.read_text().splitlines():
        if line.startswith("ring_r270_hz ="):
            line = "ring_r270_hz = " + " ".join(f"{float(value) / 2:g}" for value in line.split("=")[1].split())
        lines.append(line)
    path = tmp_path / "slow_ring.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_lock_time_known_answer():
    result = lock_run(TYPICAL, "r270")
    assert result.returncode == 0
    lock_us, code, locked = blocks.lock_result("r270", result.returncode, result.stdout)
    assert locked
    assert 30 < lock_us < 60
    assert code == blocks.logic_codes()[blocks.RATES.index("r270")]


def test_run_without_lock_is_a_measured_span(tmp_path):
    result = lock_run(slow_ring(tmp_path), "r270")
    assert result.returncode == 0
    assert "no lock with the phase loop tracking within 200.0" in result.stdout
    assert "ended in state FAIL, lock 0, fail 1, retried 1" in result.stdout
    assert "lock_r270_us" not in result.stdout
    lock_us, code, locked = blocks.lock_result("r270", result.returncode, result.stdout)
    assert not locked
    assert lock_us == pytest.approx(200.0, abs=0.5)
    assert code == blocks.logic_codes()[blocks.RATES.index("r270")]

    # The other rates keep their own curves and still lock
    result = lock_run(slow_ring(tmp_path), "r540")
    assert blocks.lock_result("r540", result.returncode, result.stdout)[2]


def unstable_loop(tmp_path):
    """Typical parameters with 30 times the detector's gain, so the phase loop never settles."""
    lines = [line for line in TYPICAL.read_text().splitlines() if not line.startswith("pd_gain =")]
    path = tmp_path / "unstable.txt"
    path.write_text("\n".join(lines + ["pd_gain = 21.6 21.6 21.6"]) + "\n")
    return path


def test_false_lock_is_a_run_without_lock(tmp_path):
    result = lock_run(unstable_loop(tmp_path), "r270")
    assert result.returncode == 0
    assert "lock first set at 43.670 us while the model's phase loop was not tracking" in result.stdout
    assert "phase loop not tracking" in result.stdout
    lock_us, code, locked = blocks.lock_result("r270", result.returncode, result.stdout)
    assert not locked
    assert lock_us == pytest.approx(200.0, abs=0.5)

    # The pump fault's parameters lock at every rate, because its loop is stable
    for rate in ("r540", "r270"):
        result = lock_run(PUMP_FAULT, rate)
        lock_us, code, locked = blocks.lock_result(rate, result.returncode, result.stdout)
        assert locked and 30 < lock_us < 60 and code == blocks.logic_codes()[blocks.RATES.index(rate)]


@pytest.mark.parametrize("edit", ["drop filter_r_ohm", "ring_r270_hz = 1e9 nan 1.3e9", "pd_gain = high", "pd_lag_ns = 3 3"])
def test_bad_parameter_file_fails(tmp_path, edit):
    lines = TYPICAL.read_text().splitlines()
    if edit.startswith("drop "):
        lines = [line for line in lines if not line.startswith(edit.split()[1] + " =")]
    else:
        key = edit.split(" =")[0]
        lines = [line for line in lines if not line.startswith(key + " =")] + [edit]
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    result = lock_run(path, "r270")
    assert result.returncode != 0
    with pytest.raises(blocks.BlocksError):
        blocks.lock_result("r270", result.returncode, result.stdout)


def test_missing_parameter_file_and_bad_rate_fail(tmp_path):
    assert lock_run(tmp_path / "absent.txt", "r270").returncode != 0
    assert lock_run(TYPICAL, "r300").returncode != 0


LOCKED = "lock_run: band 2, pump code 1, VCTL 0.5 V, ring 2.7 GHz at lock\nlock_r540_us = 43.670\n"
UNLOCKED = ("lock_run: no lock with the phase loop tracking within 200.041 us of simulated time after reset\n"
            "lock_run: ended in state ACQUIRE, lock 0, fail 0, retried 1, band 2, pump code 4, VCTL 0.1 V, ring 2.1 GHz, "
            "phase loop not tracking, lock rose 0 times and fell 0 times\nunlocked_r540_us = 200.041\n")


def test_lock_result_reads_both_outcomes():
    assert blocks.lock_result("r540", 0, LOCKED) == (pytest.approx(43.67), 1, True)
    assert blocks.lock_result("r540", 0, UNLOCKED) == (pytest.approx(200.041), 4, False)


@pytest.mark.parametrize("returncode, output", [
    (1, LOCKED),
    (2, UNLOCKED),
    (0, ""),
    (0, LOCKED.replace("lock_r540_us", "lock_r270_us")),
    (0, LOCKED + "unlocked_r540_us = 200.041\n"),
    (0, LOCKED.replace("43.670", "nan")),
    (0, LOCKED.replace("43.670", "-1")),
    (0, LOCKED.replace("pump code 1", "pump code 9")),
    (0, UNLOCKED.replace("ended in state ACQUIRE", "ended")),
    (0, UNLOCKED.splitlines()[-1]),
])
def test_lock_result_refuses_a_failed_or_garbled_run(returncode, output):
    with pytest.raises(blocks.BlocksError):
        blocks.lock_result("r540", returncode, output)
