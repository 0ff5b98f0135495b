"""Reader for ngspice wrdata files"""
import warnings
from pathlib import Path

import numpy as np

from . import MeasureError


class Columns(dict):
    """Vectors by name; asking for a name the file lacks is a MeasureError."""

    def __init__(self, path, vectors):
        super().__init__(vectors)
        self.path = path

    def __missing__(self, name):
        raise MeasureError(f"{self.path}: no column '{name}' (has: {', '.join(self)})")


def read(path):
    """Vectors of a file written with wr_singlescale and wr_vecnames. The first line names the
    columns, the first column is the scale, and a complex vector takes two adjacent columns of
    the same name (real, then imaginary)."""
    path = Path(path)
    try:
        with path.open() as stream:
            names = stream.readline().split()
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")  # an empty file is reported below
                table = np.loadtxt(stream, ndmin=2)
    except OSError as err:
        raise MeasureError(f"{path}: cannot read ({err.strerror})") from None
    except ValueError as err:  # a garbled number or a short row, with where it is
        raise MeasureError(f"{path}: {err}") from None
    if not names or table.size == 0:
        raise MeasureError(f"{path}: no data rows")
    if table.shape[1] != len(names):
        raise MeasureError(f"{path}: {table.shape[1]} columns of data, {len(names)} names")
    bad = ~np.isfinite(table)
    if bad.any():
        row, col = np.argwhere(bad)[0]
        raise MeasureError(f"{path}: column '{names[col]}' is {table[row, col]} "
                           f"in data row {row + 1}")
    scale = table[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: scale '{names[0]}' is not increasing")

    vectors = {names[0]: scale}
    col = 1
    while col < len(names):
        name = names[col]
        if name in vectors:
            raise MeasureError(f"{path}: column '{name}' appears apart or more than twice")
        if col + 1 < len(names) and names[col + 1] == name:
            vectors[name] = table[:, col] + 1j * table[:, col + 1]
            col += 2
        else:
            vectors[name] = table[:, col]
            col += 1
    return Columns(path, vectors)
