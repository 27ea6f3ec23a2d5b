# Waveform files and crossings

from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """A waveform, bit stream or window that cannot give a valid figure."""


class Waveforms(dict):
    """Vectors of one wrdata file by name, with the scale under "time"."""

    def __init__(self, path, columns):
        super().__init__(columns)
        self.path = Path(path)

    def __missing__(self, name):
        raise MeasurementError(f"{self.path}: no vector {name!r} (file has {', '.join(self)})")


def read_wrdata(path, expected=()):
    """Read ngspice wrdata output written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read the waveform file ({error.strerror})") from error

    # Split header and rows
    numbered = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not numbered:
        raise MeasurementError(f"{path}: empty waveform file")
    _, names = numbered[0]
    rows = numbered[1:]

    # Check the header
    if names[0] != "time":
        raise MeasurementError(f"{path}: header must start with 'time', found {names[0]!r}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasurementError(f"{path}: repeated columns {', '.join(repeated)} (wr_singlescale not set?)")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least 2 needed")

    # Parse the rows
    values = np.empty((len(rows), len(names)))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            values[index] = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: unparsed row ({error})") from error

    # Check values and time
    bad = np.argwhere(~np.isfinite(values))
    if bad.size:
        row, column = bad[0]
        raise MeasurementError(f"{path}:{rows[row][0]}: {names[column]} is not finite")
    steps = np.diff(values[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasurementError(f"{path}:{rows[row][0]}: time does not increase")

    waveforms = Waveforms(path, {name: values[:, column] for column, name in enumerate(names)})
    missing = [name for name in expected if name not in waveforms]
    if missing:
        raise MeasurementError(f"{path}: missing vectors {', '.join(missing)}")
    return waveforms


def check_trace(t, *signals):
    """Return t and signals as float arrays after checking shape, values and time order."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise MeasurementError(f"time must be a 1-D array of at least 2 points, got shape {t.shape}")
    if not np.all(np.isfinite(t)):
        raise MeasurementError("time is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not increase")

    arrays = []
    for index, signal in enumerate(signals):
        signal = np.asarray(signal, dtype=float)
        if signal.shape != t.shape:
            raise MeasurementError(f"signal {index} has shape {signal.shape}, time has {t.shape}")
        if not np.all(np.isfinite(signal)):
            raise MeasurementError(f"signal {index} is not finite")
        arrays.append(signal)
    return (t, *arrays)


def check_window(t, t_start, t_stop):
    """Raise unless t_start < t_stop and both lie inside the trace."""
    if not (np.isfinite(t_start) and np.isfinite(t_stop) and t_start < t_stop):
        raise MeasurementError(f"bad window {t_start!r} to {t_stop!r} s")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasurementError(
            f"window {t_start:.6g} to {t_stop:.6g} s is outside the trace ({t[0]:.6g} to {t[-1]:.6g} s)"
        )


def differential(waveforms, positive, negative):
    """Return waveforms[positive] - waveforms[negative]."""
    missing = [name for name in (positive, negative) if name not in waveforms]
    if missing:
        raise MeasurementError(f"missing vectors {', '.join(missing)}")
    return np.asarray(waveforms[positive], dtype=float) - np.asarray(waveforms[negative], dtype=float)


def crossings(t, v, level=0.0, edge="both", t_start=None, t_stop=None):
    """Times at which v crosses level, by linear interpolation between samples.

    edge is "rising", "falling" or "both". A sample exactly at level counts as above it.
    With a window, only crossings inside [t_start, t_stop] are returned.
    """
    t, v = check_trace(t, v)
    if not np.isfinite(level):
        raise MeasurementError(f"bad crossing level {level!r}")

    # Find sign changes
    above = v >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    try:
        selected = {"rising": rising, "falling": falling, "both": rising | falling}[edge]
    except KeyError:
        raise MeasurementError(f"edge must be rising, falling or both, not {edge!r}") from None

    # Interpolate each crossing
    i = np.flatnonzero(selected)
    times = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])

    if t_start is not None or t_stop is not None:
        t_start = t[0] if t_start is None else t_start
        t_stop = t[-1] if t_stop is None else t_stop
        check_window(t, t_start, t_stop)
        times = times[(times >= t_start) & (times <= t_stop)]
    return times


def sample(t, v, instants):
    """Values of v at the given instants, by linear interpolation."""
    t, v = check_trace(t, v)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise MeasurementError("no sampling instants")
    if not np.all(np.isfinite(instants)):
        raise MeasurementError("sampling instants are not finite")
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise MeasurementError(
            f"sampling instants {instants.min():.6g} to {instants.max():.6g} s lie outside the trace "
            f"({t[0]:.6g} to {t[-1]:.6g} s)"
        )
    return np.interp(instants, t, v)
