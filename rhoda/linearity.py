# ==============================================================================
# linearity.py   DNL and INL against the end-point line
# ==============================================================================
"""usage: python3 -m rhoda.linearity [FILE]

FILE is the linearity bench's `wrdata linearity.txt v(outp) v(outn)` over a sweep in whole codes or
finer steps, by default $SIGNOFF_DIR/linearity.txt.
"""
import os
import sys

import numpy as np

from .wrdata import MeasureError, read

CODES = 256


def inl_dnl(vdiff):
    """INL (256 values) and DNL (255 values) in LSB of the end-point line."""
    v = np.asarray(vdiff, dtype=float)
    if v.shape != (CODES,):
        raise MeasureError(f"expected {CODES} codes, got {v.size}")
    lsb = (v[-1] - v[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasureError(f"the full-scale step is not positive ({lsb:g} V per code): code order or sign is wrong")
    inl = (v - (v[0] + lsb * np.arange(CODES))) / lsb
    dnl = np.diff(v) / lsb - 1.0
    return inl, dnl


def whole_codes(codes, values, path="sweep"):
    """The rows of a code sweep at the whole codes 0..255, from a sweep in whole or finer steps."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < 2 or np.any(np.diff(codes) <= 0):
        raise MeasureError(f"{path}: the code sweep does not rise")
    if abs(codes[0]) > 1e-6 or abs(codes[-1] - (CODES - 1)) > 1e-6:
        raise MeasureError(f"{path}: the sweep runs {codes[0]:g}..{codes[-1]:g}, not 0..{CODES - 1}")
    whole = np.abs(codes - np.round(codes)) < 1e-6
    if not np.array_equal(np.round(codes[whole]), np.arange(CODES)):
        raise MeasureError(f"{path}: the sweep misses whole codes")
    return [np.asarray(v, dtype=float)[whole] for v in values]


def from_file(path):
    codes, columns = read(path, 2)
    outp, outn = whole_codes(codes, columns, path)
    return inl_dnl(outp - outn)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m rhoda.linearity [FILE]", file=sys.stderr)
        return 2
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "linearity.txt")
    try:
        inl, dnl = from_file(path)
    except MeasureError as error:
        print(f"rhoda.linearity: {error}", file=sys.stderr)
        return 1
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.6g}")
    print(f"inl_lsb = {np.max(np.abs(inl)):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
