"""Waveforms that the benches write with ngspice's wrdata, and the crossings and levels read from them."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of a wrdata file, one (time, value) pair a vector, as {name: (time, value)}."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveError(f"{path}: not a wrdata table ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise WaveError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, "
                        f"where {2 * len(names)} columns for {len(names)} vectors were expected")
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: holds values that are not numbers")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: (table[:, 2 * index], table[:, 2 * index + 1]) for index, name in enumerate(names)}


def crossings(time, value, level, direction="rise"):
    """Times at which value crosses level, by linear interpolation, in order."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value >= level
    if direction == "rise":
        where = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        where = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"direction is rise or fall, not {direction!r}")
    before, after = value[where], value[where + 1]
    share = (level - before) / (after - before)
    return time[where] + share * (time[where + 1] - time[where])


def level_at(time, value, when):
    """The value at a given time, by linear interpolation; a time outside the record is an error."""
    time = np.asarray(time, float)
    if when < time[0] or when > time[-1]:
        raise WaveError(f"{when:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, value))


def bit_at(time, value, when, vdd):
    """A logic level read at mid-supply; a level more than 10 % of vdd from either rail is an error."""
    level = level_at(time, value, when)
    if abs(level - vdd / 2) < 0.4 * vdd:
        raise WaveError(f"level {level:.3f} V at {when:.4g} s is no valid logic level")
    return 1 if level > vdd / 2 else 0
