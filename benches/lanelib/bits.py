# Deserializer words and bit comparison

from typing import NamedTuple

import numpy as np

from .waveform import MeasurementError, check_trace, crossings, sample

WORD_BITS = 20
UNRESOLVED = -1


class Comparison(NamedTuple):
    errors: int
    bits: int
    latency: int


def word_instants(t, wclk, vdd, delay, t_start, t_stop):
    """Instants a fixed delay after each rising WCLK crossing of vdd / 2 inside the window."""
    t, wclk = check_trace(t, wclk)
    edges = crossings(t, wclk, vdd / 2, "rising", t_start, t_stop)
    if edges.size == 0:
        raise MeasurementError("no rising WCLK edge in the window")
    instants = edges + delay
    if instants[0] < t[0] or instants[-1] > t[-1]:
        raise MeasurementError(
            f"sampling instants {instants[0]:.6g} to {instants[-1]:.6g} s lie outside the trace "
            f"({t[0]:.6g} to {t[-1]:.6g} s)"
        )
    return instants


def sample_words(t, des, instants, vdd, unresolved_fraction=0.1):
    """Sample DES[19:0] at each instant by a VDD/2 threshold.

    des holds the 20 traces by bit number (des[i] is DES[i]), as a list or a dict. Returns one
    row per instant with column i for DES[i], each 0, 1 or UNRESOLVED when the input lies within
    unresolved_fraction of VDD/2 from VDD/2.
    """
    if len(des) != WORD_BITS:
        raise MeasurementError(f"{len(des)} DES traces, {WORD_BITS} needed")
    try:
        traces = [des[bit] for bit in range(WORD_BITS)]
    except KeyError as error:
        raise MeasurementError(f"no DES trace for bit {error}") from None
    if not (np.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"bad VDD {vdd!r}")
    threshold = vdd / 2

    # Threshold every bit at every instant
    levels = np.stack([sample(t, trace, instants) for trace in traces], axis=-1)
    words = (levels > threshold).astype(np.int8)
    words[np.abs(levels - threshold) <= unresolved_fraction * threshold] = UNRESOLVED
    return words


def serial_order(words, mapping):
    """Flatten words into a serial stream, bit j of each word taken from column mapping[j]."""
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != WORD_BITS or words.shape[0] == 0:
        raise MeasurementError(f"words must have shape (n, {WORD_BITS}), got {words.shape}")
    if sorted(mapping) != list(range(WORD_BITS)):
        raise MeasurementError(f"mapping must hold each of 0 to {WORD_BITS - 1} once, got {list(mapping)}")
    return words[:, list(mapping)].reshape(-1)


def compare(sent, received, settle, min_count, align_bits=32, latencies=None):
    """Count received bits that differ from the sent bits they align with.

    Received bit i aligns with sent bit i + latency. The latency is found once, as the unique
    best match over the first align_bits received bits past the first settle sent bits, among
    latencies (default: all) that leave at least min_count bits to count. Every received bit
    aligned with a sent bit from index settle on is counted, and an unresolved bit is an error.
    """
    sent = np.asarray(sent)
    received = np.asarray(received)
    if sent.ndim != 1 or not np.all((sent == 0) | (sent == 1)):
        raise MeasurementError("sent bits must be a sequence of 0 and 1")
    if received.ndim != 1 or not np.all((received == 0) | (received == 1) | (received == UNRESOLVED)):
        raise MeasurementError("received bits must be a sequence of 0, 1 and unresolved")
    if settle < 0 or min_count < 1 or align_bits < 1:
        raise MeasurementError(f"bad settle {settle}, min_count {min_count} or align_bits {align_bits}")

    # List counted bits at a latency
    def counted(latency):
        return np.arange(max(0, settle - latency), min(received.size, sent.size - latency))

    # Keep latencies with enough bits
    if latencies is None:
        latencies = range(-received.size + 1, sent.size)
    needed = max(min_count, align_bits)
    candidates = [latency for latency in latencies if counted(latency).size >= needed]
    if not candidates:
        raise MeasurementError(f"fewer than {needed} bits can be counted at any latency")

    # Match the first counted bits
    matches = []
    for latency in candidates:
        first = counted(latency)[:align_bits]
        matches.append(int(np.sum(received[first] == sent[first + latency])))
    best = max(matches)
    if matches.count(best) > 1:
        tied = ", ".join(str(latency) for latency, match in zip(candidates, matches) if match == best)
        raise MeasurementError(f"no unique latency: {tied} each match {best} of {align_bits} bits")
    latency = candidates[matches.index(best)]

    # Count errors at that latency
    index = counted(latency)
    errors = int(np.sum(received[index] != sent[index + latency]))
    return Comparison(errors, int(index.size), int(latency))
