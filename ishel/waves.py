"""Waveform files and crossings."""

import math
from pathlib import Path

import numpy as np


class WaveError(RuntimeError):
    """A waveform file is missing, garbled or lacks a signal."""


class Waves:
    """Columns of one ngspice wrdata file, keyed by vector name."""

    def __init__(self, columns):
        self.columns = columns

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.columns:
            raise WaveError(f"no vector {name} among {sorted(self.columns)}")
        return self.columns[key]

    def __contains__(self, name):
        return name.lower() in self.columns

    @property
    def scale(self):
        return next(iter(self.columns.values()))


def _lines(path):
    """The non-blank lines of a waveform file: a header and at least two rows."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two data rows")
    return path, lines


def read(path):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames."""
    path, lines = _lines(path)
    names = [name.lower() for name in lines[0].split()]
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: repeated vector names {names}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveError(f"{path}:{number}: value not finite")
        rows.append(row)
    table = np.array(rows)
    return Waves({name: table[:, index] for index, name in enumerate(names)})


def read_complex(path):
    """Read a wrdata file of an ac run, where a complex vector's name heads its real and imaginary columns."""
    path, lines = _lines(path)
    header = [name.lower() for name in lines[0].split()]
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise WaveError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: ragged or non-finite table")
    columns = {header[0]: table[:, 0]}
    index = 1
    while index < len(header):
        name = header[index]
        if name in columns:
            raise WaveError(f"{path}: vector {name} repeated")
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1
    return Waves(columns)


def crossings(time, value, level, direction=0):
    """Interpolated times where value crosses level; direction +1 rising, -1 falling, 0 both."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    above = value > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    start, stop = value[index], value[index + 1]
    fraction = start / (start - stop)
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, value, instants):
    """Linear interpolation of value at the given instants, which must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveError("sample instant outside the record")
    return np.interp(instants, time, value)
