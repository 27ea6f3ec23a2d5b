"""PRBS generator tests."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from lanelib.prbs import prbs, prbs7, prbs31  # noqa: E402


def period(bits):
    for length in range(1, len(bits) // 2 + 1):
        if all(bits[index] == bits[index % length] for index in range(len(bits))):
            return length
    return None


def test_prbs7_period_and_weight():
    bits = prbs7(3 * 127)
    print(f"PRBS7 period {period(bits)}, {sum(bits[:127])} ones")
    assert period(bits) == 127
    assert sum(bits[:127]) == 64
    assert set(bits) == {0, 1}


def test_prbs7_first_bits():
    # From all ones, a(n) = a(n-6) xor a(n-7) gives six zeros, a one at bit 6, then ones at 12 and 13.
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert prbs7(16) == expected


def test_prbs7_longest_run():
    # A maximal-length sequence of order 7 holds one run of seven ones and one of six zeros.
    bits = prbs7(127)
    doubled = "".join(map(str, bits + bits))
    assert "1" * 7 in doubled and "1" * 8 not in doubled
    assert "0" * 6 in doubled and "0" * 7 not in doubled


def test_prbs31_first_bits():
    # From all ones, a(n) = a(n-28) xor a(n-31): bits 0..27 are 0, 28..30 are 1 (a(n-31) is still
    # the seed), 31..55 are 0, and 56..61 are 1 because a(n-28) or a(n-31) lands on bits 28..30.
    expected = [0] * 28 + [1] * 3 + [0] * 25 + [1] * 6 + [0] * 2
    assert prbs31(64) == expected


def test_prbs31_other_seed():
    # From a single one as the most recent bit, it comes back 28 and 31 bits later.
    bits = prbs31(40, seed=1)
    assert [index for index, bit in enumerate(bits) if bit] == [27, 30]


def test_seed_continues_sequence():
    bits = prbs7(20)
    state = 0
    for bit in bits[:7]:
        state = ((state << 1) | bit) & 0x7F
    assert prbs7(13, seed=state) == bits[7:]


@pytest.mark.parametrize("arguments", [
    ((7, 6), 10, 0),
    ((7, 6), 10, 1 << 7),
    ((7, 6), -1, 1),
    ((7, 8), 10, 1),
    ((7, 6), 2.0, 1),
])
def test_bad_arguments(arguments):
    with pytest.raises(ValueError):
        prbs(*arguments)
