"""Reading ngspice wrdata tables and finding events in them."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: too few rows")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")
    width = len(header)
    if any(len(row) != width for row in lines[1:]):
        raise WaveformError(f"{path}: a row has the wrong number of values, so the file is cut or garbled")
    try:
        data = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {name: data[:, header.index(name.lower())] for name in names}


def rising_edges(time, wave, threshold):
    """Times at which the wave rises through the threshold, by linear interpolation."""
    above = wave >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, wave, at):
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise WaveformError("a sample time lies outside the run")
    return np.interp(at, time, wave)


def time_above(time, wave, threshold, start, stop):
    """How long the wave stays above the threshold between start and stop."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError("the window lies outside the run")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    edges = np.concatenate([rising_edges(time, wave, threshold), rising_edges(time, -wave, -threshold)])
    edges = edges[(edges > start) & (edges < stop)]
    grid = np.union1d(grid, edges)
    middle = np.interp((grid[:-1] + grid[1:]) / 2, time, wave) >= threshold
    return float(np.sum(np.diff(grid) * middle))
