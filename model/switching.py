# ==============================================================================
# switching.py   Switching events of single cells through the real drive
# ==============================================================================
"""Switching characterisation: one cell changes at a clock edge, driven through the clock
tree, the latches and the drivers into the array.

Each event gives the cell's step height h, its delay d from the clock edge to the output's
midpoint crossing, and its error area A against the ideal step delayed to that crossing (the
glitch row's definition, signed). Each binary cell keeps its own delay and area per direction
against the base code. The unary cells switch with the family's mean delay and area, and every
cell steps by its own height at its own output level.
"""
import numpy as np

from .measure import MeasureError
from .rhoda_model import CELLS, WEIGHTS, cells_on

PERIOD = 10e-9
SETTLED = 1e-9        # each level is the mean of the last nanosecond of its period


#---- sequence ------------------------------------------------------------------
# Codes, one a clock period. Each binary cell turns on and off at the bottom of the range, and
# the first and last unary cells turn on and off at their own levels. The jump to 224 only sets
# a base code and is not measured.
SEQUENCE = [0, 1, 3, 7, 15, 14, 12, 8, 0, 16, 0, 224, 240, 224]
SETUP = {(0, 224)}


def sequence():
    return list(SEQUENCE)


def event_cells(codes):
    """(cell, on) of each step, None for a held code or a set-up jump; a step that moves more
    than one cell otherwise is an error."""
    events = []
    for before, after in zip(codes[:-1], codes[1:]):
        change = cells_on(after) ^ cells_on(before)
        if before == after or (before, after) in SETUP:
            events.append(None)
            continue
        if np.count_nonzero(change) != 1:
            raise MeasureError(f"the step {before} -> {after} moves {np.count_nonzero(change)} cells")
        cell = int(np.argmax(change))
        events.append((cell, bool(cells_on(after)[cell])))
    return events


#---- drive ---------------------------------------------------------------------
def logic_source(name, pin, node, levels, first_edge, edge=0.2e-9):
    """A PWL source v<name> of one logic input through 50 ohm, changing on the falling CLK edge
    before each sample whose level differs from the last."""
    points = [(0.0, levels[0])]
    for s in range(1, len(levels)):
        if levels[s] != levels[s - 1]:
            fall = first_edge + (s - 0.5) * PERIOD - edge / 2
            points += [(fall, levels[s - 1]), (fall + edge, levels[s])]
    words = [f"{t * 1e9:.4g}n {'{vddd}' if level else '0'}" for t, level in points]
    lines = [f"v{name} {pin} 0 pwl("]
    lines += ["+ " + " ".join(words[k:k + 8]) for k in range(0, len(words), 8)]
    return lines + ["+ )", f"r{name} {pin} {node} 50"]


def latch_drive_lines(codes, first_edge, edge=0.2e-9):
    """PWL sources of the latch inputs T and TB of each cell."""
    lines = []
    on = np.array([cells_on(c) for c in codes])
    for cell in range(CELLS):
        for name, levels in (("t", on[:, cell]), ("tb", ~on[:, cell])):
            lines += logic_source(f"{name}{cell}", f"{name}{cell}s", f"{name}{cell}", levels,
                                  first_edge, edge)
    return lines


#---- events --------------------------------------------------------------------
def _mean(t, v, start, end):
    grid = np.linspace(start, end, 201)
    return float(np.mean(np.interp(grid, t, v)))


def settled(t, vdiff, edge):
    """The level held before a clock edge."""
    return _mean(np.asarray(t, float), np.asarray(vdiff, float), edge - SETTLED, edge)


def measure_events(t, vdiff, edges, codes):
    """(cell, on, base code, h, d, A) of every switching step of `codes`.

    edges[s] is the clock edge that samples codes[s]."""
    t, vdiff = np.asarray(t, float), np.asarray(vdiff, float)
    if len(edges) < len(codes) + 1:
        raise MeasureError(f"{len(edges)} clock edges for {len(codes)} codes")
    rows = []
    for s, event in enumerate(event_cells(codes), 1):
        if event is None:
            continue
        cell, on = event
        start, end = edges[s], edges[s + 1]
        v0 = _mean(t, vdiff, start - SETTLED, start)
        v1 = _mean(t, vdiff, end - SETTLED, end)
        grid = np.linspace(start, end, 4001)
        wave = np.interp(grid, t, vdiff)
        mid = (v0 + v1) / 2
        beyond = np.nonzero((wave - mid) * np.sign(v1 - v0) > 0)[0]
        if beyond.size == 0 or beyond[0] == 0:
            raise MeasureError(f"the step of cell {cell} at {start * 1e9:.1f} ns has no midpoint crossing")
        k = beyond[0]
        crossing = grid[k - 1] + (mid - wave[k - 1]) * (grid[k] - grid[k - 1]) / (wave[k] - wave[k - 1])
        ideal = np.where(grid < crossing, v0, v1)
        area = float(np.trapezoid(wave - ideal, grid))
        rows.append((cell, on, codes[s - 1], v1 - v0, crossing - start, area))
    return rows


class Switching:
    """Step height, delay and area against the base code, per direction, for each binary cell
    and for the unary cells as one family.

    The unary cells are one layout and driver repeated, so the family's table holds the events
    of the unary cells measured. A unary cell takes the family's step height at its own base
    code, and the mean delay and area of the cells measured."""

    def __init__(self, rows):
        self.table = {}
        for cell, on, base, height, delay, area in rows:
            self.table.setdefault((self._key(cell), on), []).append((base, height, delay, area))
        needed = [(key, on) for key in (0, 1, 2, 3, "unary") for on in (True, False)]
        missing = [k for k in needed if k not in self.table]
        if missing:
            raise MeasureError(f"no switching event for (cell, on) {missing[:4]}")
        for key, points in self.table.items():
            self.table[key] = np.array(sorted(points))

    @staticmethod
    def _key(cell):
        if not 0 <= cell < CELLS:
            raise MeasureError(f"no cell {cell}")
        return cell if WEIGHTS[cell] < 16 else "unary"

    def _at(self, cell, on, base, column):
        key = self._key(cell)
        points = self.table[(key, on)]
        if key == "unary":
            # The unary cells' delays and areas differ by their place in the row and array, not
            # with the output level, so the family takes the mean of the cells measured.
            return float(np.mean(points[:, column]))
        return float(np.interp(base, points[:, 0], points[:, column]))

    def delay(self, cell, on, base):
        return self._at(cell, on, base, 2)

    def area(self, cell, on, base):
        return self._at(cell, on, base, 3)

    def spread(self, on):
        """Largest minus smallest delay over the binary cells and the unary family."""
        delays = [self.table[(key, on)][:, 2] for key in (0, 1, 2, 3, "unary")]
        return float(np.max(np.concatenate(delays)) - np.min(np.concatenate(delays)))

    def height_on(self, cell, base):
        """Step of the differential output when the cell turns on from `base` (off events too)."""
        key = self._key(cell)
        points = [(b, h) for b, h, _, _ in self.table[(key, True)]]
        points += [(b - WEIGHTS[cell], -h) for b, h, _, _ in self.table[(key, False)]]
        points.sort()
        return float(np.interp(base, [p[0] for p in points], [p[1] for p in points]))

    def levels(self, v_zero):
        """Static differential level of every code, built from code 0 by the cells' own steps."""
        v = np.empty(256)
        for code in range(256):
            level, base = v_zero, 0
            for cell in list(range(4, CELLS)) + [3, 2, 1, 0]:
                if cells_on(code)[cell]:
                    level += self.height_on(cell, base)
                    base += WEIGHTS[cell]
            v[code] = level
        return v


class Ideal:
    """Every cell steps at the clock edge with no error area: the static levels alone."""

    def delay(self, cell, on, base):
        return 0.0

    def area(self, cell, on, base):
        return 0.0


#---- deck ----------------------------------------------------------------------
def main(argv=None):
    """python3 -m model.switching --write-deck model/switching.sp: rewrite its drive section."""
    import argparse
    import sys

    from rhoda.tone import FIRST_EDGE, write_section

    parser = argparse.ArgumentParser(prog="python3 -m model.switching", description=main.__doc__)
    parser.add_argument("--write-deck", metavar="DECK", required=True)
    args = parser.parse_args(argv)
    try:
        write_section(args.write_deck, latch_drive_lines(sequence(), FIRST_EDGE))
    except (MeasureError, OSError) as error:
        print(f"model.switching: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
