"""Waveform files written by ngspice."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that is missing, empty or cannot be read."""


def read_columns(path, columns):
    """Read a wrdata file into an array of shape (rows, columns).

    ngspice's wrdata writes a scale column before every vector, so a file of
    k vectors holds 2k numbers a row.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != columns:
            raise WaveformError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two rows")
    return np.array(rows)


def read_trace(path):
    """Read one vector (time or frequency, value) written by wrdata."""
    data = read_columns(path, 2)
    return check_scale(data[:, 0], path), data[:, 1]


def read_traces(path, count):
    """Read several vectors that share one scale; returns the scale and a list of values."""
    data = read_columns(path, 2 * count)
    scale = check_scale(data[:, 0], path)
    for index in range(1, count):
        if not np.array_equal(data[:, 2 * index], scale):
            raise WaveformError(f"{path}: vector {index + 1} has another scale")
    return scale, [data[:, 2 * index + 1] for index in range(count)]


def check_scale(scale, path="waveform"):
    """Refuse a scale that does not rise."""
    if np.any(np.diff(scale) <= 0):
        raise WaveformError(f"{path}: scale does not rise strictly")
    return scale
