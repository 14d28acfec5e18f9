# ------------------------------------------------------------------------
# table.py   ngspice wrdata tables as numpy arrays
# ------------------------------------------------------------------------

import warnings
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file or signal that cannot give a measurement."""


def read_table(path, columns, until=None):
    """Read a wrdata table (wr_singlescale, wr_vecnames) into a dict of arrays.

    The dict holds "time" and each requested column under the name given.
    With until, the table must reach that time, so a truncated run fails.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")

    with path.open() as handle:
        names = handle.readline().lower().split()
        if not names:
            raise WaveformError(f"{path}: empty file")
        if names[0] != "time":
            raise WaveformError(f"{path}: first column is {names[0]!r}, not time (wr_singlescale unset?)")

        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", UserWarning)
                data = np.loadtxt(handle, ndmin=2, comments=None)
        except ValueError:
            raise WaveformError(f"{path}: {_bad_line(path, len(names))}") from None

    if data.size == 0:
        raise WaveformError(f"{path}: header but no rows")
    if data.shape[1] != len(names):
        raise WaveformError(f"{path}: rows have {data.shape[1]} values for {len(names)} columns")
    if not np.all(np.isfinite(data)):
        row = np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0]
        raise WaveformError(f"{path}: NaN or infinity in data row {row + 1}")

    time = data[:, 0]
    backward = np.flatnonzero(np.diff(time) <= 0)
    if backward.size:
        raise WaveformError(f"{path}: time does not increase after data row {backward[0] + 1}")

    # wrdata prints nine significant digits, so the last time point may round below tstop
    if until is not None and time[-1] < until - 1e-8 * abs(until):
        raise WaveformError(f"{path}: ends at {time[-1]:.6g} s, before {until:.6g} s (truncated run)")

    table = {"time": time}
    for column in columns:
        key = column.lower()
        if key not in names:
            raise WaveformError(f"{path}: no column {column!r} (has {', '.join(names[1:])})")
        table[column] = data[:, names.index(key)]
    return table


def _bad_line(path, width):
    """Name the first line that numpy refused, with its line number in the file."""
    with path.open() as handle:
        next(handle)
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                return f"line {number} has {len(fields)} values for {width} columns"
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    return f"line {number} has {field!r}, not a number"
    return "unreadable data"
