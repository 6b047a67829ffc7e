"""Waveform files written by ngspice's wrdata."""

import math
import pathlib

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give the figure asked of it."""


def read_wrdata(path, names):
    """Read a file from `wrdata FILE v1 v2 ...` (with wr_singlescale and wr_vecnames set) into a dict of arrays."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if len(header) != len(names) + 1:
        raise MeasureError(f"{path}: header has {len(header)} columns, expected time and {', '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line {line[:60]!r}") from None
        if len(row) != len(header) or not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: expected {len(header)} finite numbers, got {line[:60]!r}")
        rows.append(row)
    if len(rows) < 3:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {"time": time} | {name: data[:, k + 1] for k, name in enumerate(names)}
