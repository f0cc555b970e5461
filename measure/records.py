"""Reading ngspice wrdata records and finding edges in them."""
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    pass


def read_wrdata(path, names=None, t_end=None, scale="time"):
    """Read a record written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the header's names. scale is the
    first column's name: time for a transient, v-sweep or temp-sweep for a DC
    sweep. A missing file, a missing column, a short or unparsable row, or a
    record that stops before t_end raises RecordError.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if not lines:
        raise RecordError(f"{path}: empty record")

    header = lines[0].split()
    if not header or header[0] != scale:
        raise RecordError(f"{path}:1: header must start with {scale!r}, got {lines[0][:60]!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise RecordError(f"{path}:{number}: unparsable line {line[:60]!r}") from None
    if not rows:
        raise RecordError(f"{path}: header only, no data")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise RecordError(f"{path}: {scale} goes backwards")
    if t_end is not None and data[-1, 0] < t_end * (1 - 1e-6):
        raise RecordError(f"{path}: record ends at {data[-1, 0]:.4g} s, expected {t_end:.4g} s")

    columns = {name: data[:, index] for index, name in enumerate(header)}
    for name in names or []:
        if name not in columns:
            raise RecordError(f"{path}: no column {name!r} (has {', '.join(header)})")
    return columns


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level on the given edge, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise RecordError(f"time {when:.4g} s lies outside the record")
    return float(np.interp(when, time, value))


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)
