"""Waveform files from ngspice's wrdata and the edge and sample arithmetic on them."""

import math

import numpy as np


class WaveformError(Exception):
    pass


def read_wrdata(path, required):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if not header:
        raise WaveformError(f"{path} is empty")
    if not rows:
        raise WaveformError(f"{path} has no samples")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise WaveformError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds a value that is not finite")
    columns = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in required if name not in columns]
    if missing:
        raise WaveformError(f"{path} lacks {', '.join(missing)}")
    if np.any(np.diff(columns[header[0]]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return columns


def crossings(time, value, threshold, rising=True):
    """Times at which value crosses threshold, linearly interpolated."""
    above = value > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveformError("sample instant outside the waveform")
    return np.interp(instants, time, value)


def peak_abs(time, value, start, stop):
    """Largest |value| over [start, stop], including the interpolated end points."""
    if not start < stop:
        raise WaveformError("empty window")
    inside = (time > start) & (time < stop)
    ends = sample(time, value, [start, stop])
    candidates = np.concatenate([np.abs(value[inside]), np.abs(ends)])
    peak = float(candidates.max())
    if math.isnan(peak):
        raise WaveformError("no samples in the window")
    return peak
