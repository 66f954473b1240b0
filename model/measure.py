# ==============================================================================
# measure.py   Reading the characterisation and the model's figures
# ==============================================================================
import math
from pathlib import Path

import numpy as np

from rhoda.wrdata import MeasureError

from .rhoda_model import CELLS


#---- files ---------------------------------------------------------------------
def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name,
    and its sweep or time under "scale"."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0]
    if header[1:] != list(names):
        raise MeasureError(f"{path}: columns {header[1:]}, expected {list(names)}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(header) or not all(math.isfinite(x) for x in row):
            raise MeasureError(f"{path}:{number}: {len(row)} values or a value not finite")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path} holds no data")
    table = np.array(rows)
    columns = {name: table[:, k + 1] for k, name in enumerate(names)}
    columns["scale"] = table[:, 0]
    return columns


def tagged_points(text, tag, count):
    """The numbers after each line `tag a b ...` of a log, in order; exactly `count` lines."""
    points = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [tag]:
            try:
                points.append([float(word) for word in words[1:]])
            except ValueError:
                raise MeasureError(f"garbled line {line!r}") from None
    if len(points) != count:
        raise MeasureError(f"{len(points)} lines '{tag}' in the log, expected {count}")
    return points


def whole_points(sweep, columns, first, last):
    """The rows at each whole value first..last of a sweep in whole or finer steps."""
    sweep = np.asarray(sweep, dtype=float)
    whole = np.abs(sweep - np.round(sweep)) < 1e-6
    values = np.round(sweep[whole])
    if not np.array_equal(values, np.arange(first, last + 1)):
        raise MeasureError(f"the sweep does not hold each whole value {first}..{last} once in order")
    return [np.asarray(c, dtype=float)[whole] for c in columns]


#---- cells ---------------------------------------------------------------------
def cell_sources(cell, v_out, i_out):
    """Each cell's i0 and output conductance g from a cell sweep at two output levels.

    The sweep runs over the cells 0..18 twice, once per output offset (a nested DC sweep);
    I = i0 - g V through both points."""
    cell = np.asarray(cell, dtype=float)
    half = cell.size // 2
    if cell.size % 2 or not np.array_equal(cell[:half], cell[half:]):
        raise MeasureError("the cell sweep is not two equal passes")
    (v1, i1) = whole_points(cell[:half], (v_out[:half], i_out[:half]), 0, CELLS - 1)
    (v2, i2) = whole_points(cell[half:], (v_out[half:], i_out[half:]), 0, CELLS - 1)
    if np.any(v2 - v1 < 0.1):
        raise MeasureError("the two output levels of the cell sweep are too close")
    g = -(i2 - i1) / (v2 - v1)
    return i1 + g * v1, g


#---- figures -------------------------------------------------------------------
def largest_difference(a, b):
    """Largest |a - b| over equal-length records."""
    a = np.asarray(a, dtype=float)
    b = np.asarray(b, dtype=float)
    if a.shape != b.shape or a.size == 0:
        raise MeasureError(f"records of {a.size} and {b.size} values")
    return float(np.max(np.abs(a - b)))


def worse_side(error_p, error_n):
    """The error of larger magnitude, with its sign."""
    return error_p if abs(error_p) >= abs(error_n) else error_n
