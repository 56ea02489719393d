"""Waveforms from ngspice runs."""

from pathlib import Path

import numpy as np


def as_waveform(t, *columns):
    """t and each column as float arrays of one length, t strictly increasing, all finite."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("time must be a 1-D array of at least two points")
    arrays = [np.asarray(column, dtype=float) for column in columns]
    for array in arrays:
        if array.shape != t.shape:
            raise ValueError(f"a column of shape {array.shape} does not match time of shape {t.shape}")
    if not all(np.all(np.isfinite(array)) for array in [t, *arrays]):
        raise ValueError("waveform holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return (t, *arrays)


def crossings(t, v, level, rising=None):
    """Times (s) where v crosses level, linearly interpolated, in time order.

    rising True keeps the upward crossings, False the downward ones and None both.
    """
    t, v = as_waveform(t, v)
    level = float(level)
    if not np.isfinite(level):
        raise ValueError(f"level {level} is not finite")
    if rising is not None and not isinstance(rising, (bool, np.bool_)):
        raise ValueError(f"direction {rising!r} is not True, False or None")

    # A sample exactly at the level counts as below it. A dip onto the level and back is
    # then a falling and a rising crossing, so a differential pair that collapses to zero
    # for a moment shows up as a glitch.
    above = v > level
    index = np.flatnonzero(above[1:] != above[:-1])
    if rising is not None:
        index = index[above[index + 1] == bool(rising)]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def first_crossing(t, v, level, rising=None, after=None):
    """The first crossing (s) of level later than `after`; raises when there is none."""
    times = crossings(t, v, level, rising)
    if after is not None:
        times = times[times > after]
    if times.size == 0:
        direction = "" if rising is None else ("rising " if rising else "falling ")
        later = "" if after is None else f" after {after:.4g} s"
        raise ValueError(f"no {direction}crossing of {level:.4g} V{later}")
    return float(times[0])


def read_wrdata(path, names):
    """Columns of a file from ngspice's wrdata, written after `set wr_singlescale` and `set wr_vecnames`.

    Returns a dict with "time" and each requested name. ngspice writes vector names in
    lower case, so names are matched without regard to case.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    lines = path.read_text().splitlines()
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two rows of data")

    header = [name.lower() for name in lines[0].split()]
    if header[0] != "time":
        raise ValueError(f"{path}: first column is {header[0]!r}, not time (was wr_singlescale set?)")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise ValueError(f"{path}: no vector {name!r} among {header}")
        columns[name] = header.index(name.lower())

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsable row {line!r}") from None
    data = np.array(rows)

    time, *values = as_waveform(data[:, 0], *(data[:, index] for index in columns.values()))
    return {"time": time, **dict(zip(columns, values))}
