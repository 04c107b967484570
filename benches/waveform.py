# ============================================================================
# waveform.py  ngspice wrdata reader and waveform check
# ============================================================================
"""Columns of ngspice wrdata files, and the time and value check of the measurement modules.

Every function raises the error class passed in by its caller, so a bad record ends in the
error that the caller catches.
"""

import re
import warnings
from pathlib import Path

import numpy as np

MIN_ROWS = 3


# ---------------------------------------------------------------- records
def _table(path, error, header=False):
    """Vector names of the first line when header is set, and the numeric rows below."""
    path = Path(path)
    if not path.is_file():
        raise error(f"cannot read {path}: no such file")
    try:
        with open(path) as handle:
            names = handle.readline().split() if header else []
            # An empty record is reported below as an error, so the warning of loadtxt is dropped.
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", UserWarning)
                data = np.loadtxt(handle, ndmin=2)
    except OSError as exception:
        raise error(f"cannot read {path}: {exception}") from None
    except ValueError as exception:
        raise error(f"{path} is not a numeric table: {exception}") from None
    if data.size == 0:
        raise error(f"{path} holds no data")
    if not np.all(np.isfinite(data)):
        raise error(f"{path} holds a value that is not finite")
    return names, data


def _enough_rows(path, data, error, rising):
    if data.shape[0] < MIN_ROWS:
        raise error(f"{path} holds {data.shape[0]} rows, {MIN_ROWS} needed")
    if rising and np.any(np.diff(data[:, 0]) <= 0):
        raise error(f"{path} has a time column that does not rise")


def read_pairs(path, count, error, rising=False):
    """Time and count vectors of a plain wrdata file, as [time, first, second, ...].

    Each vector comes as a time and value pair of columns. One vector written with
    wr_singlescale gives the same two columns. With rising set, a time column that
    does not rise is an error as well.
    """
    _, data = _table(path, error)
    if data.shape[1] != 2 * count:
        raise error(f"{path} holds {data.shape[1]} columns in {data.shape[0]} rows, expected {2 * count} columns")
    _enough_rows(path, data, error, rising)
    return [data[:, 0], *(data[:, 2 * index + 1] for index in range(count))]


def read_named(path, names, error, rising=False):
    """Time and the named vectors of a wrdata file written with wr_singlescale and wr_vecnames,
    or every vector when names is None.

    A node voltage may be named with or without v(), so v(stb0) is found as stb0. With rising
    set, a time column that does not rise is an error as well.
    """
    header, data = _table(path, error, header=True)
    if data.shape[1] != len(header):
        raise error(f"{path} has {data.shape[1]} columns under {len(header)} names")
    columns = {re.sub(r"^v\((.*)\)$", r"\1", name.lower()): data[:, index] for index, name in enumerate(header)}
    columns["time"] = data[:, 0]
    if names is None:
        names = [name for name in columns if name != "time"]
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise error(f"{path} lacks {', '.join(missing)}")
    _enough_rows(path, data, error, rising)
    return {name: columns[name.lower()] for name in ["time", *names]}


# ---------------------------------------------------------------- waveforms
def checked(time, value, error):
    """Time and value as float arrays of three points or more, finite, with time rising."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise error("time and value must be equal one-dimensional arrays of three points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise error("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise error("time does not increase")
    return time, value
