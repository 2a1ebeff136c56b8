"""Waveform files written by ngspice's wrdata."""

import numpy as np


class WaveformError(ValueError):
    """A waveform file that cannot be read as the bench promised."""


def read_wrdata(path, names):
    """Read a wrdata file of len(names) vectors on one time axis.

    wrdata writes a time column before every vector, so a file of k vectors
    has 2k columns. Returns (time, {name: values}).
    """
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: cannot open ({error.strerror})") from None
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")

    columns = 2 * len(names)
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != columns:
            raise WaveformError(
                f"{path}:{number}: {len(fields)} columns, expected {columns} "
                f"(time and value for {', '.join(names)})")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None

    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, values, level, edge):
    """Times where values cross level, rising (edge=+1) or falling (edge=-1)."""
    above = values > level
    if edge > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, values, instants):
    """Values linearly interpolated at the given instants."""
    return np.interp(instants, time, values)
