"""Settling time and glitch area of the DAC's differential output, from a transient.

Definitions (as the datasheet states them):
- settle_ns: from the clock edge (CLK's 50 % crossing at the IP's pin) to the last exit of the
  differential output from a band of +-0.5 LSB about its final value. The final value is the
  mean over the last `tail` seconds before the end of the window; LSB = (V(255) - V(0)) / 255 of
  the settled differential values before and after the 0 -> 255 step.
- glitch_pvs: the integral of |v(t) - v_ideal(t)| over one clock period from the clock edge,
  where v_ideal steps from the old to the new settled value when v first crosses their midpoint.

usage: python3 -m rhoda.dynamic --settle-edge N --glitch-edge M [--tail 1e-9] [FILE]
FILE (default $SIGNOFF_DIR/dynamic.txt) is `wrdata dynamic.txt vdiff v(clk)`: the differential
output and the IP's CLK pin. N and M count CLK's rising edges from 0: the code 0 -> 255 is
sampled at edge N, 127 -> 128 at edge M; each code before and after holds until the next edge
at least.
"""
import argparse
import os
import sys

import numpy as np

from .wrdata import MeasureError, read


def rising_edges(t, clk):
    """Times of the rising 50 % crossings of a clock, linearly interpolated."""
    t, clk = np.asarray(t, float), np.asarray(clk, float)
    mid = (clk.max() + clk.min()) / 2
    if clk.max() - clk.min() <= 0:
        raise MeasureError("the clock does not move")
    above = clk > mid
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return t[index] + (mid - clk[index]) * (t[index + 1] - t[index]) / (clk[index + 1] - clk[index])


def _mean(t, v, start, end):
    window = (t >= start) & (t <= end)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"too few points between {start:.4g} s and {end:.4g} s")
    return float(np.trapezoid(v[window], t[window]) / (t[window][-1] - t[window][0]))


def settle_time(t, v, t_edge, t_end, lsb, tail=1e-9):
    """Seconds from t_edge to the last exit from final +- lsb/2, final = mean of the last `tail`."""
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
    # interpolate the exit between the last point outside and the next one inside
    t_exit = tw[last] + ew[last] * (tw[last + 1] - tw[last]) / (ew[last] - ew[last + 1])
    return float(t_exit - t_edge)


def glitch_area(t, v, t_edge, period, v_old, v_new):
    """Integral over [t_edge, t_edge + period] of |v - v_ideal| in V*s."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t_edge < t[0] or t_edge + period > t[-1]:
        raise MeasureError("the glitch window lies outside the run")
    if v_new == v_old:
        raise MeasureError("old and new settled values are equal: no transition to judge")
    grid = np.linspace(t_edge, t_edge + period, 20001)
    vg = np.interp(grid, t, v)
    mid = (v_old + v_new) / 2
    side = np.sign(v_new - v_old) * (vg - mid) >= 0
    crossed = np.nonzero(side)[0]
    if crossed.size == 0:
        raise MeasureError("the output never crosses the midpoint of its old and new values")
    t_cross = grid[crossed[0]]
    ideal = np.where(grid < t_cross, v_old, v_new)
    return float(np.trapezoid(np.abs(vg - ideal), grid))


def measure(path, settle_edge, glitch_edge, tail=1e-9):
    t, (vdiff, clk) = read(path, 2)
    t, vdiff = np.asarray(t), np.asarray(vdiff)
    edges = rising_edges(t, clk)
    need = max(settle_edge, glitch_edge) + 1
    if edges.size <= need:
        raise MeasureError(f"{edges.size} rising CLK edges in the run, the bench needs more than {need}")
    # settling, 0 -> 255 at edge N: V(0) settled before edge N, V(255) at the end of its period
    e0, e1 = edges[settle_edge], edges[settle_edge + 1]
    v0 = _mean(t, vdiff, e0 - tail, e0)
    v255 = _mean(t, vdiff, e1 - tail, e1)
    lsb = (v255 - v0) / 255
    settle = settle_time(t, vdiff, e0, e1, lsb, tail)
    # glitch, 127 -> 128 at edge M: old value before the edge, new at the end of the next period
    g0, g1 = edges[glitch_edge], edges[glitch_edge + 1]
    period = g1 - g0
    v_old = _mean(t, vdiff, g0 - tail, g0)
    v_new = _mean(t, vdiff, g1 - tail, g1)
    if abs((v_new - v_old) / lsb - 1) > 0.5:
        raise MeasureError(f"the 127 -> 128 step is {(v_new - v_old) / lsb:.3g} LSB, not about 1: the code sequence is wrong")
    return settle, glitch_area(t, vdiff, g0, period, v_old, v_new), lsb


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhoda.dynamic", description=__doc__.split("\n")[0])
    parser.add_argument("--settle-edge", type=int, required=True)
    parser.add_argument("--glitch-edge", type=int, required=True)
    parser.add_argument("--tail", type=float, default=1e-9)
    parser.add_argument("file", nargs="?")
    args = parser.parse_args(argv)
    path = args.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dynamic.txt")
    try:
        settle, glitch, lsb = measure(path, args.settle_edge, args.glitch_edge, args.tail)
    except MeasureError as error:
        print(f"rhoda.dynamic: {error}", file=sys.stderr)
        return 1
    print(f"settle_ns = {settle * 1e9:.6g}")
    print(f"glitch_pvs = {glitch * 1e12:.6g}")
    print(f"lsb_mv = {lsb * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
