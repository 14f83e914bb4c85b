"""Waveform files written by ngspice's wrdata, and edge finding on them."""

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, names):
    """Read a wrdata file of len(names) vectors into a dict of arrays, with 'time' from the first scale column.

    wrdata writes a scale column before every vector, so a file of n vectors has 2n columns.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"{path}: cannot read ({error})") from None
    if data.shape[1] != 2 * len(names):
        raise WaveError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {len(names)} vectors")
    if data.shape[0] < 3:
        raise WaveError(f"{path}: only {data.shape[0]} points")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: holds values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or np.any(data[:, 0::2] != time[:, None]):
        raise WaveError(f"{path}: the time columns disagree or run backwards")
    waves = {"time": time}
    waves.update({name: data[:, 2 * index + 1] for index, name in enumerate(names)})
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
