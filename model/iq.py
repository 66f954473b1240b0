# ==============================================================================
# iq.py   Gain match of two calibrated instances (I and Q)
# ==============================================================================
"""usage: python3 -m model.iq FOLDER [FOLDER ...]

FOLDER is the output folder of `signoff sim signoff/rhoda.toml model --samples N` (or its
spec/model folder). Each seed's fs_diff_cal_pct is read from its command.log, because
spec/values.csv holds the rows' figures only. Every pair of distinct seeds at one corner is
taken as an I/Q pair, and the image rejection is 20 log10(2 / |epsilon|) with no phase error.
"""
import argparse
import itertools
import math
import re
import sys
from pathlib import Path

import numpy as np

FIGURE = "fs_diff_cal_pct"
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<seed>\d+)$")
LINE = re.compile(rf"^{FIGURE} = (.*)$", re.M)


class IQError(Exception):
    """A run that can't give the figure: a missing folder, log or line, or a garbled value."""


#---- reading the runs ----------------------------------------------------------
def sample_folders(path):
    path = Path(path)
    if path.is_file():
        raise IQError(f"{path} is a file: give the run folder ({FIGURE} is not in values.csv)")
    if not path.is_dir():
        raise IQError(f"no folder {path}")
    if (path / "spec" / "model").is_dir():
        path = path / "spec" / "model"
    folders = [folder for folder in sorted(path.iterdir())
               if folder.is_dir() and SAMPLE.match(folder.name)]
    if not folders:
        raise IQError(f"{path} holds no seed folders (CORNER_sample_N)")
    return folders


def read_gain(folder):
    """The differential full scale after calibration over its ideal 2 x VREF."""
    log = folder / "command.log"
    if not log.is_file():
        raise IQError(f"no file {log}")
    values = LINE.findall(log.read_text())
    if len(values) != 1:
        raise IQError(f"{log}: {len(values)} lines '{FIGURE} = ...', expected 1")
    try:
        percent = float(values[0])
    except ValueError:
        raise IQError(f"{log}: garbled value {values[0]!r} of {FIGURE}") from None
    if not math.isfinite(percent):
        raise IQError(f"{log}: {FIGURE} is {values[0]}")
    return 1 + percent / 100


def read_runs(paths):
    """Gains by corner, then by seed."""
    gains = {}
    for path in paths:
        for folder in sample_folders(path):
            match = SAMPLE.match(folder.name)
            corner, seed = match["corner"], int(match["seed"])
            if seed in gains.setdefault(corner, {}):
                raise IQError(f"seed {seed} at {corner} is given twice ({folder})")
            gains[corner][seed] = read_gain(folder)
    return gains


#---- the figures ---------------------------------------------------------------
def image_rejection_db(epsilon):
    return math.inf if epsilon == 0 else 20 * math.log10(2 / abs(epsilon))


def match(gains):
    """Ratio sigma, worst pair and their image rejection from {seed: gain}."""
    if len(gains) < 2:
        raise IQError(f"{len(gains)} seed: a pair needs two")
    seeds = sorted(gains)
    values = np.array([gains[seed] for seed in seeds])
    sigma_gain = float(np.std(values, ddof=1) / np.mean(values))
    sigma_ratio = math.sqrt(2) * sigma_gain

    # each pair's error taken as the larger gain over the smaller
    worst, worst_pair = -1.0, None
    for a, b in itertools.combinations(seeds, 2):
        epsilon = max(gains[a], gains[b]) / min(gains[a], gains[b]) - 1
        if epsilon > worst:
            worst, worst_pair = epsilon, (a, b)

    return {
        "seeds": len(seeds),
        "pairs": len(seeds) * (len(seeds) - 1) // 2,
        "gain_sigma_pct": sigma_gain * 100,
        "ratio_sigma_pct": sigma_ratio * 100,
        "irr_3sigma_db": image_rejection_db(3 * sigma_ratio),
        "worst_pair": worst_pair,
        "worst_ratio_error_pct": worst * 100,
        "irr_worst_db": image_rejection_db(worst),
    }


#---- report --------------------------------------------------------------------
def report(corner, figures):
    a, b = figures["worst_pair"]
    return "\n".join([
        f"{corner}: {figures['seeds']} seeds, {figures['pairs']} pairs (model, {FIGURE} of each seed)",
        f"  gain_sigma_pct         = {figures['gain_sigma_pct']:.4g}",
        f"  ratio_sigma_pct        = {figures['ratio_sigma_pct']:.4g}",
        f"  irr_3sigma_db          = {figures['irr_3sigma_db']:.4g}",
        f"  worst_pair             = seeds {a} and {b}",
        f"  worst_ratio_error_pct  = {figures['worst_ratio_error_pct']:.4g}",
        f"  irr_worst_db           = {figures['irr_worst_db']:.4g}",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.iq")
    parser.add_argument("folders", nargs="+", metavar="FOLDER")
    args = parser.parse_args(argv)
    try:
        runs = read_runs(args.folders)
        lines = [report(corner, match(gains)) for corner, gains in runs.items()]
    except IQError as error:
        print(f"model.iq: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print("model.iq: IRR = 20 log10(2 / |epsilon|), no phase error; ratio sigma = sqrt(2) x gain sigma")
    return 0


if __name__ == "__main__":
    sys.exit(main())
