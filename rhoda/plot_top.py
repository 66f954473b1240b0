# ==============================================================================
# plot_top.py   Plot of the whole-circuit calibration and output
# ==============================================================================
"""usage: python3 -m rhoda.plot_top [--corner tt] [--run FOLDER] --out FILE.png

FOLDER holds the top bench's top.txt, by default the folder that
`signoff sim signoff/rhoda.toml top --corner CORNER` leaves.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from .plotting import pyplot, save
from .wrdata import MeasureError, read


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhoda.plot_top")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", help="run folder holding top.txt")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    run = Path(args.run or f"build/signoff/rhoda.sim.top/spec/top/{args.corner}")
    try:
        t, (outp, outn, done, *bits) = read(run / "top.txt", 8)
    except MeasureError as error:
        print(f"rhoda.plot_top: {error}", file=sys.stderr)
        return 1
    plt = pyplot()

    t = np.asarray(t) * 1e6
    done = np.asarray(done)
    bits = [np.asarray(b) for b in bits]
    half = max(max(b.max() for b in bits), done.max()) / 2
    code = sum((np.asarray(b) > half) * 2**k for k, b in enumerate(bits))
    fig, axes = plt.subplots(3, 1, figsize=(8, 7), sharex=False)
    axes[0].plot(t, np.asarray(outp) * 1e3, label="OUTP")
    axes[0].plot(t, np.asarray(outn) * 1e3, label="OUTN")
    axes[0].axhline(250, color="grey", lw=0.6, ls="--", label="VREF 250 mV")
    axes[0].set_ylabel("output (mV)")
    axes[0].legend(loc="lower right", fontsize=8)
    axes[0].set_title(f"RHODA whole circuit, {args.corner}: calibration then codes at 100 MS/s")
    axes[1].step(t, code, where="post", label="TRIM[4:0]")
    axes[1].plot(t, (np.asarray(done) > half) * 31, lw=0.8, label="CAL_DONE (x31)")
    axes[1].set_ylabel("trim code")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(loc="upper left", fontsize=8)
    tail = t > t[-1] - 0.16
    axes[2].plot(t[tail] * 1e3, (np.asarray(outp) - np.asarray(outn))[tail] * 1e3)
    axes[2].set_ylabel("OUTP - OUTN (mV)")
    axes[2].set_xlabel("time (ns)")
    axes[2].set_title("code sequence 0 255 0 1 2 4 8 16 32 64 128 127 128 255", fontsize=9)
    return save(fig, args.out, "rhoda.plot_top")


if __name__ == "__main__":
    sys.exit(main())
