"""Waveform tables written by ngspice's wrdata"""

import warnings

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path):
    # Load the header and the columns
    try:
        with open(path) as handle:
            names = handle.readline().split()
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            table = np.loadtxt(path, skiprows=1, ndmin=2)
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: no header starting with time")
    if table.size == 0 or table.shape[1] != len(names):
        raise MeasureError(f"{path}: {table.shape[1] if table.size else 0} columns, header names {len(names)}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite value")
    time = table[:, 0]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    return {name: table[:, index] for index, name in enumerate(names)}


def column(table, name, path):
    if name not in table:
        raise MeasureError(f"{path}: missing vector {name}")
    return table[name]


def crossings(time, value, level, rising):
    # Linear interpolation between the samples either side of the level
    below = value < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
