# ==============================================================================
# plot_tone.py   Tone record spectra: transistors, model, floor
# ==============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

from . import tone
from .dynamic import rising_edges
from .plotting import pyplot, save
from .wrdata import MeasureError, read


def dbc(power):
    return 10 * np.log10(np.maximum(power, 1e-30) / power[tone.CYCLES])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m rhoda.plot_tone",
        description="Spectra of the tone bench's record from the tone.txt of a run folder.")
    parser.add_argument("--run", required=True, help="run folder holding tone.txt")
    parser.add_argument("--title", default="RHODA, 13 cycles in 128 samples at 100 MS/s")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        t, (vdiff, clk) = read(Path(args.run) / "tone.txt", 2)
        t, vdiff = np.asarray(t), np.asarray(vdiff)
        edges = rising_edges(t, clk)
        if edges.size < len(tone.drive_codes()) + 1:
            raise MeasureError(f"{edges.size} clock edges, the drive needs {len(tone.drive_codes()) + 1}")
        transistors = tone.record_spectrum(t, vdiff, edges[tone.WARMUP])
        model = tone.model_spectrum(t, vdiff, edges)
        floor = tone.record_spectrum(*tone.held_output(tone.record_codes()), 0.0)
    except (MeasureError, OSError, ValueError) as error:
        print(f"rhoda.plot_tone: {error}", file=sys.stderr)
        return 1

    plt = pyplot()
    fig, ax = plt.subplots(figsize=(7, 3.6))
    mhz = np.arange(transistors.size) / (tone.SAMPLES * tone.PERIOD) / 1e6
    ax.plot(mhz[1:], dbc(floor)[1:], "s", ms=4, mfc="none", color="0.6", label="ideal codes (floor)")
    ax.plot(mhz[1:], dbc(transistors)[1:], "o", ms=3.5, label="transistors")
    ax.plot(mhz[1:], dbc(model)[1:], "x", ms=4, label="model")
    ax.set_ylim(-100, 5)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("level (dBc)")
    ax.set_title(args.title, fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="upper right")
    return save(fig, args.out, "rhoda.plot_tone")


if __name__ == "__main__":
    sys.exit(main())
