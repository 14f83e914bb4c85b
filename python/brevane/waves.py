"""Waveform files written by ngspice's wrdata, and edge finding on them."""

import numpy as np


class WaveError(ValueError):
    pass


def read_columns(path):
    """Time and the vectors of a plain wrdata file, which writes a scale column before every vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"{path}: cannot read ({error})") from None
    rows, columns = data.shape
    if columns < 2 or columns % 2:
        raise WaveError(f"{path}: {columns} columns, expected pairs of scale and value")
    if rows < 3:
        raise WaveError(f"{path}: only {rows} points")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: holds values that are not finite")
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise WaveError(f"{path}: the time columns disagree")
    if np.any(np.diff(time) <= 0):
        raise WaveError(f"{path}: time does not increase")
    return time, data[:, 1::2]


def read_wrdata(path, names):
    """A wrdata file of len(names) vectors as a dict of arrays, with 'time' as well."""
    time, vectors = read_columns(path)
    if vectors.shape[1] != len(names):
        raise WaveError(f"{path}: {vectors.shape[1]} vectors, expected {len(names)}")
    waves = {"time": time}
    waves.update({name: vectors[:, index] for index, name in enumerate(names)})
    return waves


def crossings(time, values, level, rising=True, start=None, stop=None):
    """Times where values cross level in the given direction, linearly interpolated, within [start, stop]."""
    above = values >= level
    edges = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    found = []
    for index in edges:
        v0, v1 = values[index], values[index + 1]
        t = time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])
        if (start is None or t >= start) and (stop is None or t <= stop):
            found.append(float(t))
    return found


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise WaveError(f"time {when:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, values))
