"""Bench transmitter."""

import numbers

SWING = 0.4
SOURCE_RESISTANCE = 50.0
COUPLING = 100e-9
RAMP = 50e-12
POINTS_PER_LINE = 4


def _check(bits, ui, t_start):
    if not isinstance(bits, (list, tuple)) or len(bits) == 0:
        raise ValueError("bit list is empty")
    for index, bit in enumerate(bits):
        if not isinstance(bit, numbers.Integral) or bit not in (0, 1):
            raise ValueError(f"bit {index} is {bit!r}, not 0 or 1")
    if not ui > 0:
        raise ValueError(f"ui must be positive, got {ui!r}")
    if ui < RAMP:
        raise ValueError(f"ui of {ui:g} s is shorter than the {RAMP:g} s edge")
    if not t_start >= 0:
        raise ValueError(f"start time must not be negative, got {t_start!r}")


def waveform(bits, ui, t_start, polarity=1):
    """PWL corner points of one side, open-circuit volts.

    The source holds the differential mean (0 V) until t_start, which is the first bit boundary.
    Each edge is a linear ramp of RAMP centred on its bit boundary, so its 20 to 80% time is
    0.6 RAMP (30 ps). The first edge leaves the mean at t_start with the same slope.
    """
    _check(bits, ui, t_start)
    points = [(0.0, 0.0)] if t_start > 0 else []
    level = 0.0
    for index, bit in enumerate(bits):
        new_level = polarity * SWING * (1 if bit else -1)
        boundary = t_start + index * ui
        if index == 0:
            points.append((t_start, level))
            points.append((t_start + RAMP / 2, new_level))
        elif new_level != level:
            points.append((boundary - RAMP / 2, level))
            points.append((boundary + RAMP / 2, new_level))
        level = new_level
    return points


def bit_centres(bits, ui, t_start):
    _check(bits, ui, t_start)
    return [t_start + (index + 0.5) * ui for index in range(len(bits))]


def _pwl(points):
    pairs = [f"{time:.6e} {value:g}" for time, value in points]
    lines = []
    for first in range(0, len(pairs), POINTS_PER_LINE):
        lines.append("+ " + " ".join(pairs[first:first + POINTS_PER_LINE]))
    lines[-1] += ")"
    return lines


def transmitter_lines(bits, ui, t_start, node_p, node_n, name="TX"):
    """SPICE lines of the bench transmitter and its coupling capacitors, and the bit-centre times.

    The sources swing 0.4 V a side open circuit behind 50 ohm, which is 800 mVppd across a
    100 ohm differential load.
    """
    centres = bit_centres(bits, ui, t_start)
    source_p, source_n = f"{name.lower()}_sourcep", f"{name.lower()}_sourcen"
    out_p, out_n = f"{name.lower()}_outp", f"{name.lower()}_outn"

    lines = [f"* bench transmitter {name}"]
    lines.append(f"V{name}P {source_p} 0 PWL(")
    lines += _pwl(waveform(bits, ui, t_start, polarity=1))
    lines.append(f"V{name}N {source_n} 0 PWL(")
    lines += _pwl(waveform(bits, ui, t_start, polarity=-1))
    lines.append(f"R{name}P {source_p} {out_p} {SOURCE_RESISTANCE:g}")
    lines.append(f"R{name}N {source_n} {out_n} {SOURCE_RESISTANCE:g}")

    # ideal coupling capacitors, part of the bench
    lines.append(f"C{name}P {out_p} {node_p} {COUPLING:g}")
    lines.append(f"C{name}N {out_n} {node_n} {COUPLING:g}")
    return "\n".join(lines) + "\n", centres
