"""Waveforms written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

import math
import pathlib

import numpy as np


class WaveError(Exception):
    pass


class Waves:
    def __init__(self, time, columns):
        self.time = time
        self.columns = columns

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise WaveError(f"no vector {name} in the waveform file") from None

    def at(self, name, times):
        return np.interp(times, self.time, self[name])

    def energy(self, current, volts, start, stop):
        """Energy drawn from a supply whose source current is `current` (ngspice's sign: into the + node)."""
        inside = (self.time >= start) & (self.time <= stop)
        if inside.sum() < 2:
            raise WaveError(f"no samples between {start:g} and {stop:g} s")
        return -volts * np.trapezoid(self[current][inside], self.time[inside])


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = [name.lower() for name in lines[0].split()]
    if len(names) < 2 or names[0] != "time":
        raise WaveError(f"{path} has no wrdata header line")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise WaveError(f"{path} line {number} is not numeric") from None
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise WaveError(f"{path} line {number} has {len(values)} values for {len(names)} columns")
        rows.append(values)
    if len(rows) < 2:
        raise WaveError(f"{path} holds no samples")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path} has time running backwards")
    return Waves(data[:, 0], {name: data[:, column] for column, name in enumerate(names) if column})
