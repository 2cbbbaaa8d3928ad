"""ngspice waveforms: wrdata files and threshold crossings."""
from pathlib import Path

import numpy as np


def _key(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_wrdata(path, names=None):
    """Time and vectors of a wrdata file written with wr_singlescale and wr_vecnames.

    Vectors are looked up without case, and "p1" finds "v(p1)". Returns a dict
    with "time" and one array for each name asked for (every column if None).
    """
    path = Path(path)
    with open(path) as file:
        header = file.readline().split()
    if not header or header[0].lower() != "time":
        raise ValueError(f"{path}: no header line starting with 'time'")
    if any(name.lower() == "time" for name in header[1:]):
        raise ValueError(f"{path}: one time column per vector, wr_singlescale was not set")

    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2, comments=None)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[0] < 2:
        raise ValueError(f"{path}: fewer than two time points")
    if data.shape[1] != len(header):
        raise ValueError(f"{path}: {len(header)} names but {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: value not finite")

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        row = int(np.argmax(np.diff(time) < 0)) + 2
        raise ValueError(f"{path}: time goes backwards after line {row}")

    columns = {}
    for index, name in enumerate(header[1:], start=1):
        columns.setdefault(_key(name), data[:, index])
    if names is None:
        names = header[1:]
    waves = {"time": time}
    for name in names:
        if _key(name) not in columns:
            raise KeyError(f"{path}: no vector {name!r} (has {', '.join(header[1:])})")
        waves[name] = columns[_key(name)]
    return waves


def crossings(t, v, level, direction="rise"):
    """Times where v crosses level going up ('rise') or down ('fall'), linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape:
        raise ValueError(f"time has shape {t.shape}, wave {v.shape}")
    above = v > level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
