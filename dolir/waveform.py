# ----------------------------------------------------------------------------------------------------
# waveform.py: read ngspice wrdata tables
# ----------------------------------------------------------------------------------------------------
"""Tables written by ngspice's wrdata with wr_singlescale, with or without wr_vecnames."""
from pathlib import Path

import numpy as np

from . import MeasurementError


def read_table(path, columns=None):
    """Return the columns of a wrdata file as float arrays, first the scale (time or frequency).

    Every line must hold the same count of numbers. A file with fewer than two rows, a count of columns
    other than `columns`, or a value that is not finite is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            if rows or number > 1:
                raise MeasurementError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows of data")
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise MeasurementError(f"{path}: rows of {sorted(widths)} columns")
    table = np.array(rows).T
    if columns is not None and len(table) != columns:
        raise MeasurementError(f"{path}: {len(table)} columns, expected {columns}")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.diff(table[0]) <= 0):
        raise MeasurementError(f"{path}: the scale does not rise")
    return table
