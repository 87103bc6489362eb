# ==============================================================================
# wrdata.py    reader for ngspice wrdata tables
# ==============================================================================

from pathlib import Path

import numpy as np


def load(path, columns, error):
    """Rows of a wrdata file with the given column count, all finite.

    Every fault raises the caller's error class, so a missing, garbled or short
    table never reads as data.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as reason:
        raise error(f"{path}: not numeric ({reason})") from None
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise error(f"{path}: expected {columns} columns and 2 rows or more, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise error(f"{path}: holds a value that is not finite")
    return data
