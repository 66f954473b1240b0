# ==============================================================================
# plot_linearity.py   Datasheet plot of INL and DNL against code
# ==============================================================================
"""usage: python3 -m rhoda.plot_linearity --out FILE.png --title TEXT RUN_FOLDER...

Each RUN_FOLDER holds the linearity bench's linearity.txt, for example the signoff run folder
build/signoff/NAME/spec/linearity/tt_sample_1.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from .linearity import from_file
from .plotting import pyplot, save
from .wrdata import MeasureError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhoda.plot_linearity")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="RHODA static linearity (schematic)")
    parser.add_argument("runs", nargs="+")
    args = parser.parse_args(argv)
    curves = []
    try:
        for run in args.runs:
            inl, dnl = from_file(Path(run) / "linearity.txt")
            curves.append((Path(run).name, inl, dnl))
    except MeasureError as error:
        print(f"rhoda.plot_linearity: {error}", file=sys.stderr)
        return 1
    plt = pyplot()

    codes = np.arange(256)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for name, inl, dnl in curves:
        top.plot(codes, inl, lw=0.8, label=name)
        bottom.plot(codes[1:], dnl, lw=0.8)
    top.set_ylabel("INL (LSB)")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    for axis, limit in ((top, 1.0), (bottom, 0.6)):
        axis.axhline(limit, color="k", ls=":", lw=0.8)
        axis.axhline(-limit, color="k", ls=":", lw=0.8)
        axis.grid(alpha=0.3)
    top.set_title(args.title, fontsize=9)
    if len(curves) <= 10:
        top.legend(fontsize=6, ncol=5)
    return save(fig, args.out, "rhoda.plot_linearity")


if __name__ == "__main__":
    sys.exit(main())
