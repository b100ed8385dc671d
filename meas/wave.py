# ============================================================================
# wave.py : readers for ngspice data files
# ============================================================================

from pathlib import Path

import numpy as np

from meas.report import MeasureError


def read_wrdata(path):
    """Columns of an ngspice wrdata file, as a 2-D array (rows are points)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}")

    if not rows:
        raise MeasureError(f"{path} holds no data")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: rows of unequal length")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return data


def read_vectors(path, count):
    """The y columns of a wrdata file written with `count` vectors on one x axis.

    wrdata repeats the x column before every vector, so the file holds
    2 * count columns; the x columns must agree.
    """
    data = read_wrdata(path)
    if data.shape[1] != 2 * count:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {2 * count}")

    x = data[:, 0]
    for column in range(2, 2 * count, 2):
        if not np.allclose(data[:, column], x, rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: x columns disagree")
    return x, [data[:, 2 * k + 1] for k in range(count)]


def strictly_increasing(x, what="x"):
    if len(x) < 2 or np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what} is not strictly increasing")
