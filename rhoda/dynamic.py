# ==============================================================================
# dynamic.py   Settling, glitch and held-code excursion of the output
# ==============================================================================
import argparse
import os
import sys
from typing import NamedTuple

import numpy as np

from .wrdata import MeasureError, read

# A hold window must sit this close to the code 0 or code 255 level.
END_TOLERANCE_LSB = 2.0


def rising_edges(t, clk):
    """Rising mid-level crossings of a clock, linearly interpolated."""
    t, clk = np.asarray(t, float), np.asarray(clk, float)
    if clk.max() - clk.min() <= 0:
        raise MeasureError("the clock does not move")
    mid = (clk.max() + clk.min()) / 2
    above = clk > mid
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return t[index] + (mid - clk[index]) * (t[index + 1] - t[index]) / (clk[index + 1] - clk[index])


def _window(t, start, end):
    window = (t >= start) & (t <= end)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"too few points between {start:.4g} s and {end:.4g} s")
    return window


def _mean(t, v, start, end):
    window = _window(t, start, end)
    return float(np.trapezoid(v[window], t[window]) / (t[window][-1] - t[window][0]))


def settle_time(t, v, t_edge, t_end, lsb, tail=1e-9):
    """Seconds from t_edge to the last exit from final +- lsb/2; final is the mean of the last `tail`.

    t_end closes the last period that still holds the new code, so a tail that outlasts the
    step's own period moves the final value and is judged against the band.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    if not lsb > 0:
        raise MeasureError(f"LSB must be positive, got {lsb:g}")
    if not t[0] <= t_edge < t_end - tail or t_end > t[-1]:
        raise MeasureError("the settling window lies outside the run")
    final = _mean(t, v, t_end - tail, t_end)
    window = (t >= t_edge) & (t <= t_end)
    tw, ew = t[window], np.abs(v[window] - final) - lsb / 2
    outside = np.nonzero(ew > 0)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == tw.size - 1:
        raise MeasureError("the output is still outside the band at the end of the window")

    # exit between the last point outside and the next one inside
    t_exit = tw[last] + ew[last] * (tw[last + 1] - tw[last]) / (ew[last] - ew[last + 1])
    return float(t_exit - t_edge)


def glitch_area(t, v, t_edge, period, v_old, v_new):
    """Integral of |v - v_ideal| over one period from t_edge, in V*s.

    v_ideal steps from v_old to v_new where v first crosses their midpoint.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t_edge < t[0] or t_edge + period > t[-1]:
        raise MeasureError("the glitch window lies outside the run")
    if v_new == v_old:
        raise MeasureError("old and new settled values are equal: no transition to judge")
    grid = np.linspace(t_edge, t_edge + period, 20001)
    vg = np.interp(grid, t, v)
    mid = (v_old + v_new) / 2
    crossed = np.nonzero(np.sign(v_new - v_old) * (vg - mid) >= 0)[0]
    if crossed.size == 0:
        raise MeasureError("the output never crosses the midpoint of its old and new values")
    ideal = np.where(grid < grid[crossed[0]], v_old, v_new)
    return float(np.trapezoid(np.abs(vg - ideal), grid))


def excursion(t, v, start, end):
    """Largest |v - v_mean| over [start, end], v_mean being the time average of that window, in V."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if not end > start or start < t[0] or end > t[-1]:
        raise MeasureError("the hold window lies outside the run")
    grid = np.union1d(t[_window(t, start, end)], [start, end])
    vg = np.interp(grid, t, v)
    v_mean = np.trapezoid(vg, grid) / (end - start)
    return float(np.max(np.abs(vg - v_mean)))


def worst_excursion(t, v, windows):
    """The largest excursion over a list of (start, end) windows, in V."""
    if not windows:
        raise MeasureError("no hold window given")
    return max(excursion(t, v, start, end) for start, end in windows)


class Dynamic(NamedTuple):
    settle: float         # s
    glitch: float         # V*s
    lsb: float            # V
    excursion_lsb: float
    final: float          # V, settled code 255 at the end of its hold
    tail_lsb: float       # change of the settled 255 level from the step's own period to the last


def measure(path, settle_edge, settle_periods, glitch_edge, hold_edges, tail=1e-9):
    """Settling, glitch, LSB and the worst held-code excursion of one run.

    Code 255 is held for settle_periods periods from settle_edge. Its final value, and the
    LSB, come from the end of the last of them.
    """
    t, (vdiff, clk) = read(path, 2)
    t, vdiff = np.asarray(t), np.asarray(vdiff)
    if settle_periods < 1:
        raise MeasureError(f"code 255 must be held for at least one period, got {settle_periods}")
    edges = rising_edges(t, clk)
    need = max(settle_edge + settle_periods - 1, glitch_edge, *hold_edges) + 1
    if edges.size <= need:
        raise MeasureError(f"{edges.size} rising CLK edges in the run, the bench needs more than {need}")

    # settling, 0 -> 255 at the settle edge, final value from the last held period
    e0, e_end = edges[settle_edge], edges[settle_edge + settle_periods]
    v0 = _mean(t, vdiff, e0 - tail, e0)
    final = _mean(t, vdiff, e_end - tail, e_end)
    lsb = (final - v0) / 255
    if not lsb > 0:
        raise MeasureError("code 255 does not sit above code 0: the code sequence is wrong")
    for n in range(settle_edge + 1, settle_edge + settle_periods + 1):
        code = (_mean(t, vdiff, edges[n] - tail, edges[n]) - v0) / lsb
        if abs(code - 255) > END_TOLERANCE_LSB:
            raise MeasureError(f"the period before edge {n} ends at code {code:.1f}, not 255: "
                               f"code 255 is not held for {settle_periods} periods")
    settle = settle_time(t, vdiff, e0, e_end, lsb, tail)
    own_period = _mean(t, vdiff, edges[settle_edge + 1] - tail, edges[settle_edge + 1])
    tail_lsb = abs(final - own_period) / lsb

    # glitch, 127 -> 128 at the glitch edge
    g0, g1 = edges[glitch_edge], edges[glitch_edge + 1]
    v_old = _mean(t, vdiff, g0 - tail, g0)
    v_new = _mean(t, vdiff, g1 - tail, g1)
    step = (v_new - v_old) / lsb
    if abs(step - 1) > 0.5:
        raise MeasureError(f"the 127 -> 128 step is {step:.3g} LSB, not about 1: the code sequence is wrong")
    glitch = glitch_area(t, vdiff, g0, g1 - g0, v_old, v_new)

    # excursion over whole periods that hold code 0 or 255
    windows = [(edges[n], edges[n + 1]) for n in hold_edges]
    for n, (start, end) in zip(hold_edges, windows):
        code = (_mean(t, vdiff, start, end) - v0) / lsb
        if min(abs(code), abs(code - 255)) > END_TOLERANCE_LSB:
            raise MeasureError(f"the period after edge {n} holds code {code:.1f}, not an end of the range")
    excursion_lsb = worst_excursion(t, vdiff, windows) / lsb
    return Dynamic(settle, glitch, lsb, excursion_lsb, final, tail_lsb)


def _edge_list(text):
    try:
        edges = [int(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of edge numbers: {text!r}") from None
    if not edges or min(edges) < 0:
        raise argparse.ArgumentTypeError(f"not a list of edge numbers: {text!r}")
    return edges


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m rhoda.dynamic",
        description="Settling, glitch and held-code excursion from `wrdata dynamic.txt vdiff v(clk)`. "
        "Edges count CLK's rising edges from 0.")
    parser.add_argument("--settle-edge", type=int, required=True, help="edge that samples 0 -> 255")
    parser.add_argument("--settle-periods", type=int, required=True,
                        help="periods that hold 255 from the settle edge; the last gives the final value")
    parser.add_argument("--glitch-edge", type=int, required=True, help="edge that samples 127 -> 128")
    parser.add_argument("--hold-edges", type=_edge_list, required=True,
                        help="comma-separated edges whose following period holds code 0 or 255")
    parser.add_argument("--tail", type=float, default=1e-9, help="averaging time of a settled value, s")
    parser.add_argument("file", nargs="?", help="default $SIGNOFF_DIR/dynamic.txt")
    args = parser.parse_args(argv)
    path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dynamic.txt")
    try:
        result = measure(path, args.settle_edge, args.settle_periods, args.glitch_edge, args.hold_edges, args.tail)
    except MeasureError as error:
        print(f"rhoda.dynamic: {error}", file=sys.stderr)
        return 1
    print(f"settle_ns = {result.settle * 1e9:.6g}")
    print(f"settle_tail_lsb = {result.tail_lsb:.6g}")
    print(f"glitch_pvs = {result.glitch * 1e12:.6g}")
    print(f"excursion_lsb = {result.excursion_lsb:.6g}")
    print(f"lsb_mv = {result.lsb * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
