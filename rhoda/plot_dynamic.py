# ==============================================================================
# plot_dynamic.py   Plot of the full-scale settling step
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

from .dynamic import measure, rising_edges
from .plotting import pyplot, save
from .wrdata import MeasureError, read

# edges of the dynamic bench, as its post script counts them
SETTLE_EDGE = 3
SETTLE_PERIODS = 3
GLITCH_EDGE = 7
HOLD_EDGES = [1, 4]
TAIL = 1e-9


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m rhoda.plot_dynamic",
        description="Plot of the dynamic bench's 0 -> 255 step from the dynamic.txt of a run folder.")
    parser.add_argument("--run", default="build/signoff/rhoda.sim.dynamic/spec/dynamic/slow_cold",
                        help="run folder holding dynamic.txt")
    parser.add_argument("--title", default="RHODA full-scale step, code 0 to 255")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    path = Path(args.run) / "dynamic.txt"
    try:
        result = measure(path, SETTLE_EDGE, SETTLE_PERIODS, GLITCH_EDGE, HOLD_EDGES, TAIL)
        t, (vdiff, clk) = read(path, 2)
    except MeasureError as error:
        print(f"rhoda.plot_dynamic: {error}", file=sys.stderr)
        return 1
    t, vdiff, clk = np.asarray(t), np.asarray(vdiff), np.asarray(clk)
    edges = rising_edges(t, clk)
    start, end = edges[SETTLE_EDGE], edges[SETTLE_EDGE + 1]
    settle, lsb = result.settle, result.lsb
    plt = pyplot()

    # output and clock over the period of the step, error against the end of the hold
    shown = (t >= start - 1e-9) & (t <= end)
    x = (t[shown] - start) * 1e9
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    top.plot(x, vdiff[shown] * 1e3)
    clock = top.twinx()
    clock.plot(x, clk[shown], color="grey", lw=0.7)
    clock.set_ylabel("CLK (V)", color="grey")
    top.set_ylabel("OUTP - OUTN (mV)")
    top.set_title(args.title, fontsize=9)
    top.grid(alpha=0.3)

    # error against the settled value, with the 0.5 LSB band
    error = (vdiff[shown] - result.final) / lsb
    bottom.plot(x, error)
    bottom.axhspan(-0.5, 0.5, color="green", alpha=0.15, label="final value +- 0.5 LSB")
    bottom.axvline(settle * 1e9, color="k", ls="--", lw=0.8)
    bottom.annotate(f"settled {settle * 1e9:.2f} ns after CLK", (settle * 1e9, 2.5),
                    xytext=(4, 0), textcoords="offset points", fontsize=8)
    bottom.set_ylim(-4, 4)
    bottom.set_ylabel(f"error (LSB of {lsb * 1e3:.3f} mV)")
    bottom.set_xlabel("time from the CLK edge (ns)")
    bottom.legend(loc="lower right", fontsize=8)
    bottom.grid(alpha=0.3)
    return save(fig, args.out, "rhoda.plot_dynamic")


if __name__ == "__main__":
    sys.exit(main())
