# ==============================================================================
# wrdata.py   Reader of ngspice wrdata files
# ==============================================================================
import math
from pathlib import Path


class MeasureError(Exception):
    """A measurement that can't be made: a missing, short or garbled input."""


# a pair of columns (scale, value) for each vector
def read(path, vectors):
    """The scale and `vectors` value columns of a wrdata file, checked for shape and numbers."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no file {path}")
    rows = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != 2 * vectors:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {2 * vectors}")
        if not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        if any(values[2 * k] != values[0] for k in range(vectors)):
            raise MeasureError(f"{path}:{number}: the scale columns differ")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path} holds no data")
    scale = [row[0] for row in rows]
    columns = [[row[2 * k + 1] for row in rows] for k in range(vectors)]
    return scale, columns
