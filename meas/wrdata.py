#------------------------------------------------------------------------------
# wrdata.py  Reader for ngspice wrdata files
#------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np


class DataError(ValueError):
    pass


def read_columns(path, columns):
    """Rows of `columns` numbers each, from a wrdata file; anything else is an error."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != columns:
            raise DataError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number: {text!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: value not finite")
        rows.append(values)
    if len(rows) < 3:
        raise DataError(f"{path}: {len(rows)} rows, too few")
    return np.array(rows)


def read_complex(path):
    """Frequency and complex response from `wrdata FILE real(h) imag(h)`."""
    data = read_columns(path, 4)
    if not np.allclose(data[:, 0], data[:, 2]):
        raise DataError(f"{path}: the two frequency columns differ")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise DataError(f"{path}: frequency is not increasing")
    return frequency, data[:, 1] + 1j * data[:, 3]


def read_real(path):
    """Time and one real signal from `wrdata FILE v`."""
    data = read_columns(path, 2)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DataError(f"{path}: time is not increasing")
    return data[:, 0], data[:, 1]
