# ==============================================================================
# plot_sleep.py   Plot of the recorded calibration, sleep and wake
# ==============================================================================
"""usage: python3 -m rhoda.plot_sleep [--run FOLDER] [--title TEXT] --out FILE.png

FOLDER holds record_sleep.txt, by default build/runs/sleep (make record-sleep).
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from .plotting import pyplot, save
from .wrdata import MeasureError, read


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhoda.plot_sleep")
    parser.add_argument("--run", default="build/runs/sleep", help="run folder holding record_sleep.txt")
    parser.add_argument("--title", default="RHODA whole circuit, tt: calibration, conversion, 2 us sleep, wake")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        t, columns = read(Path(args.run) / "record_sleep.txt", 7)
    except MeasureError as error:
        print(f"rhoda.plot_sleep: {error}", file=sys.stderr)
        return 1
    outp, outn, sleep, done, cken, ia, id_ = (np.asarray(c) for c in columns)
    t = np.asarray(t) * 1e6
    half = sleep.max() / 2
    plt = pyplot()

    fig, axes = plt.subplots(3, 1, figsize=(8, 7.5), sharex=True,
                             gridspec_kw={"height_ratios": [1, 2, 1.6]})

    # control lines
    for offset, (name, wave) in enumerate((("SLEEP", sleep), ("CAL_DONE", done), ("CKEN", cken))):
        axes[0].plot(t, (wave > half) * 0.8 + 2 - offset, lw=1)
        axes[0].text(t[0], 2.3 - offset, name, fontsize=8, va="bottom")
    axes[0].set_yticks([])
    axes[0].set_ylim(-0.2, 3.2)
    axes[0].set_title(args.title, fontsize=10)

    # outputs
    axes[1].plot(t, outp * 1e3, lw=0.6, label="OUTP")
    axes[1].plot(t, outn * 1e3, lw=0.6, label="OUTN")
    axes[1].set_ylabel("output (mV)")
    axes[1].legend(loc="upper left", fontsize=8)

    # supply currents, drawn currents positive
    # VDDD's clock spikes are drawn first, so VDDA stays visible over them
    axes[2].semilogy(t, np.maximum(-id_, 1e-10) * 1e6, lw=0.5, color="tab:orange", label="VDDD")
    axes[2].semilogy(t, np.maximum(-ia, 1e-10) * 1e6, lw=0.9, color="tab:blue", label="VDDA")
    axes[2].set_ylabel("supply current (uA)")
    axes[2].set_xlabel("time (us)")
    axes[2].set_ylim(1e-3, 1e4)
    axes[2].legend(loc="lower left", fontsize=8)
    return save(fig, args.out, "rhoda.plot_sleep")


if __name__ == "__main__":
    sys.exit(main())
