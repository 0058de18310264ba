# ======================================================================
# waveform.py    reader for ngspice wrdata files
# ======================================================================
"""Read the single-scale, named-column files that the benches write."""

from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """A waveform file is missing, garbled or lacks a needed signal."""


def read_wrdata(path):
    """Return {column name: array} from a wrdata file with vector names."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")

    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty file")

    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveformError(f"{path}: first line is not a header starting with 'time'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None

    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")

    return {name: data[:, index] for index, name in enumerate(names)}


def signal(waves, name):
    """One named signal, with a clear error when the bench did not save it."""
    if name not in waves:
        raise WaveformError(f"signal {name} not in the waveform file ({', '.join(waves)})")
    return waves[name]


def window(time, start, stop):
    """Boolean mask of start <= t <= stop; the record must cover the window."""
    if stop <= start:
        raise WaveformError(f"empty window {start} to {stop}")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise WaveformError(f"record {time[0]:.3g} to {time[-1]:.3g} s does not cover {start:.3g} to {stop:.3g} s")
    return (time >= start) & (time <= stop)


def average(time, values, start, stop):
    """Time average over [start, stop] on a non-uniform time grid."""
    grid = np.linspace(start, stop, 20001)
    sampled = np.interp(grid, time, values)
    return np.trapezoid(sampled, grid) / (stop - start)
