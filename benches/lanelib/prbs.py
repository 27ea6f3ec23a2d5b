"""Pseudo-random bit sequences."""

PRBS7 = (7, 6)
PRBS31 = (31, 28)


def prbs(polynomial, count, seed):
    """Bits of the sequence x^order + x^tap + 1 that follows the start state seed.

    Bit 0 of seed is the most recent bit before the first output, so every new bit is
    the XOR of the bits tap and order places back.
    """
    order, tap = polynomial
    if not 0 < tap < order:
        raise ValueError(f"bad polynomial {polynomial}")
    if not isinstance(count, int) or count < 0:
        raise ValueError(f"bit count must be a non-negative integer, got {count!r}")
    mask = (1 << order) - 1
    if not isinstance(seed, int) or not 0 < seed <= mask:
        raise ValueError(f"seed must be a non-zero {order}-bit integer, got {seed!r}")

    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> (tap - 1)) ^ (state >> (order - 1))) & 1
        bits.append(bit)
        state = ((state << 1) | bit) & mask
    return bits


def prbs7(count, seed=0x7F):
    return prbs(PRBS7, count, seed)


def prbs31(count, seed=0x7FFFFFFF):
    return prbs(PRBS31, count, seed)
