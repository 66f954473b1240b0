#!/usr/bin/env python3
#==============================================================================
# rhoda_array.py   Common-centroid drawing of the current-cell array
#==============================================================================
"""usage: python3 layout/rhoda_array.py [--gds build/layout/rhoda_array.gds]
                                      [--tiles build/layout/rhoda_array_tiles.csv]"""
import argparse
import csv
import sys
from pathlib import Path

GRID = 16                # active tiles a side; one ring of dummies around them
TILE_W, TILE_H = 13.0, 14.0

# Unary cells T1..T15 (cells 4..18) take slots in this order. A slot a is the upper half of
# column a with the lower half of column 15 - a, so every slot is point-symmetric about the
# centre. The order keeps the running sum of a quadratic error along x near its end-point line.
UNARY_SLOTS = [3, 12, 2, 4, 13, 11, 1, 5, 14, 10, 6, 0, 9, 15, 8]
BINARY_SLOT = 7
# binary slot: upper half of column 7 (rows 8..15), lower half of column 8 (rows 0..7); a tile
# (r, 7) pairs with (15 - r, 8). Cells 3, 2, 1 take 4, 2 and 1 pairs, cell 0 and the spare
# dummy the pair nearest the centre.
BINARY_ROWS = {3: [15, 14, 13, 12], 2: [11, 10], 1: [9]}
DUMMY = -1


def placement():
    """cell[(row, col)] for the 16 x 16 active tiles; row 0 at the bottom."""
    cell = {}
    for index, slot in enumerate(UNARY_SLOTS):
        for r in range(8, 16):
            cell[(r, slot)] = 4 + index
        for r in range(0, 8):
            cell[(r, 15 - slot)] = 4 + index
    for number, rows in BINARY_ROWS.items():
        for r in rows:
            cell[(r, BINARY_SLOT)] = number
            cell[(15 - r, 15 - BINARY_SLOT)] = number
    cell[(8, BINARY_SLOT)] = 0
    cell[(7, 15 - BINARY_SLOT)] = DUMMY
    return cell


def check_placement(cell):
    counts = {}
    for value in cell.values():
        counts[value] = counts.get(value, 0) + 1
    want = {0: 1, 1: 2, 2: 4, 3: 8, DUMMY: 1, **{c: 16 for c in range(4, 19)}}
    if len(cell) != GRID * GRID or counts != want:
        sys.exit(f"rhoda_array.py: placement holds {counts}, expected {want}")
    for (r, c), value in cell.items():
        if value >= 4 and cell[(GRID - 1 - r, GRID - 1 - c)] != value:
            sys.exit(f"rhoda_array.py: unary cell {value} not symmetric at row {r}, column {c}")


def write_tiles(cell, path):
    """Tile centres relative to the array's centre, dummy ring included (cell -1)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    side = GRID + 2
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["cell", "row", "col", "x_um", "y_um"])
        for r in range(side):
            for c in range(side):
                value = cell.get((r - 1, c - 1), DUMMY)
                x = (c + 0.5 - side / 2) * TILE_W
                y = (r + 0.5 - side / 2) * TILE_H
                out.writerow([value, r, c, f"{x:.3f}", f"{y:.3f}"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tiles", type=Path, default=Path("build/layout/rhoda_array_tiles.csv"))
    args = parser.parse_args()
    cell = placement()
    check_placement(cell)
    write_tiles(cell, args.tiles)


if __name__ == "__main__":
    main()
