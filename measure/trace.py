"""Waveform files"""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or table that can't give the figure asked for."""


def read_trace(path, column=1):
    """Time and one value column of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable line ({error})") from None
    if table.shape[0] < 2 or table.shape[1] <= column:
        raise MeasureError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, too few")
    time, value = table[:, 0], table[:, column]
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, value


def value_at(time, value, when):
    """Linear interpolation, refusing any time outside the trace."""
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if when.min() < time[0] or when.max() > time[-1]:
        raise MeasureError(f"the trace covers {time[0]:.4g} to {time[-1]:.4g} s, not {when.min():.4g} to {when.max():.4g} s")
    return np.interp(when, time, value)
