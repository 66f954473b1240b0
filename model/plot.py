# ==============================================================================
# plot.py   Model spectrum and INL plots for the datasheet
# ==============================================================================
"""usage: python3 -m model.plot --run FOLDER --out-spectrum PNG --out-inl PNG [--title TEXT]

FOLDER is a model bench's run folder (spectrum.txt and inl.txt)."""
import argparse
import sys
from pathlib import Path

import numpy as np

from rhoda.plotting import pyplot, save


def load(path, columns):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no file {path}")
    table = np.loadtxt(path, comments="#")
    if table.ndim != 2 or table.shape[1] != columns:
        raise ValueError(f"{path}: expected {columns} columns")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.plot")
    parser.add_argument("--run", required=True)
    parser.add_argument("--out-spectrum", required=True)
    parser.add_argument("--out-inl", required=True)
    parser.add_argument("--title", default="model")
    args = parser.parse_args(argv)
    try:
        spectrum = load(Path(args.run) / "spectrum.txt", 2)
        inl = load(Path(args.run) / "inl.txt", 3)
    except (OSError, ValueError) as error:
        print(f"model.plot: {error}", file=sys.stderr)
        return 1
    plt = pyplot()

    fig, ax = plt.subplots(figsize=(6.4, 3.2))
    ax.plot(spectrum[1:, 0] / 1e6, spectrum[1:, 1], lw=0.7)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("level (dBc)")
    ax.set_ylim(-110, 5)
    ax.set_xlim(0, 50)
    ax.grid(alpha=0.3)
    ax.set_title(f"Spectrum, 409/4096 x 100 MHz tone, 4096 samples ({args.title})", fontsize=9)
    save(fig, args.out_spectrum, "model.plot")

    fig, ax = plt.subplots(figsize=(6.4, 3.2))
    ax.plot(inl[:, 0], inl[:, 2], lw=1.2, label="transistors, extracted array")
    ax.plot(inl[:, 0], inl[:, 1], lw=0.8, ls="--", label="model")
    ax.set_xlabel("code")
    ax.set_ylabel("INL (LSB)")
    ax.set_xlim(0, 255)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    ax.set_title(f"INL, model against transistors on one seed ({args.title})", fontsize=9)
    return save(fig, args.out_inl, "model.plot")


if __name__ == "__main__":
    sys.exit(main())
