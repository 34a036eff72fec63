"""Reading ngspice `wrdata` files written with wr_singlescale and wr_vecnames.

The first line names the columns; a complex vector takes two columns with
the same name (real, imaginary). Every row must have as many numbers as the
header has columns, and every number must be finite.
"""
import math
import os

import numpy as np

from . import MeasurementError


def read_table(path, what="data file"):
    """(column names, data lines) of a wrdata file: a header and at least one row."""
    if not os.path.isfile(path):
        raise MeasurementError(f"missing {what}: {path}")
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"no data rows in {path}")
    return lines[0].split(), lines[1:]


def read_wrdata(path):
    """Return {name: numpy array} from one wrdata file; complex where paired."""
    names, lines = read_table(path)
    try:
        rows = [[float(x) for x in ln.split()] for ln in lines]
    except ValueError as err:
        raise MeasurementError(f"unparsed line in {path}: {err}") from None
    for k, row in enumerate(rows):
        if len(row) != len(names):
            raise MeasurementError(
                f"{path} row {k + 2}: {len(row)} numbers for {len(names)} columns")
        if not all(math.isfinite(x) for x in row):
            raise MeasurementError(f"{path} row {k + 2}: a value is not finite")
    table = np.array(rows)
    out = {}
    col = 0
    while col < len(names):
        name = names[col]
        if col + 1 < len(names) and names[col + 1] == name:
            out[name] = table[:, col] + 1j * table[:, col + 1]
            col += 2
        else:
            out[name] = table[:, col]
            col += 1
    return out


def column(data, name, path="data"):
    """One named column, or a MeasurementError naming what was there."""
    if name not in data:
        raise MeasurementError(f"{path}: no column {name!r} (have {sorted(data)})")
    return data[name]


def in_band(freq, lo, hi):
    """Boolean mask of points in [lo, hi]; fails if the sweep does not cover it."""
    freq = np.asarray(freq, dtype=float)
    if freq.size == 0 or freq.min() > lo * (1 + 1e-9) or freq.max() < hi * (1 - 1e-9):
        raise MeasurementError(
            f"sweep {freq.min() if freq.size else 'empty'}..{freq.max() if freq.size else ''} Hz"
            f" does not cover {lo:g}..{hi:g} Hz")
    mask = (freq >= lo * (1 - 1e-9)) & (freq <= hi * (1 + 1e-9))
    if mask.sum() < 2:
        raise MeasurementError(f"fewer than two points in {lo:g}..{hi:g} Hz")
    return mask


def at_frequency(freq, values, f0):
    """Value at f0, linearly interpolated (real and imaginary parts apart)."""
    freq = np.asarray(freq, dtype=float)
    if f0 < freq.min() or f0 > freq.max():
        raise MeasurementError(f"{f0:g} Hz is outside the sweep")
    values = np.asarray(values)
    if np.iscomplexobj(values):
        return np.interp(f0, freq, values.real) + 1j * np.interp(f0, freq, values.imag)
    return float(np.interp(f0, freq, values))
