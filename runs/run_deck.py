#!/usr/bin/env python3
# ==============================================================================
# run_deck.py   Plain ngspice run of a bench at any corner
# ==============================================================================
"""Run one bench deck in plain ngspice at any corner, with parameter overrides.

usage: python3 runs/run_deck.py DECK OUT [--process tt] [--res typ] [--cap typ] [--temp 27]
                                [--param NAME=VALUE ...] [--soa]

OUT receives the deck, run.log and figures.txt (the printed name = value lines). --soa turns
on the kit's safe-operating-area checks and folds their warnings into soa.txt and
soa_groups.txt.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

PROCESSES = {"tt", "ss", "ff", "sf", "fs"}
PASSIVES = {"typ", "bcs", "wcs"}
MODEL_LINE = re.compile(r"^\.lib\s+(cornerMOShv|cornerMOSlv|cornerRES|cornerCAP)\.lib\s+(\w+)\s*$", re.I)
SOA_LINE = re.compile(r"OSDI\(debug\)\s+(\S+):\s+\S+:\s+(\w+)=([-+.\deE]+) has exceeded (\w+)=([-+.\deE]+)")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


BIN = 0.02


def median(bins):
    """The middle value of a histogram of 20 mV bins, at the bin's centre."""
    half, seen = sum(bins) / 2, 0
    for index, count in enumerate(bins):
        seen += count
        if seen >= half:
            return (index + 0.5) * BIN
    return float("nan")


def soa_groups(soa):
    """One line per device role, with numbered instances (latch k, cell k) taken together."""
    groups = {}
    for (device, quantity, _), (bins, _) in soa.items():
        path = [re.sub(r"^(xl|xc|xls)\d+$", r"\1*", part) for part in device.split(".")[1:-1]]
        groups.setdefault(".".join(path), {}).setdefault(quantity, []).append(median(bins))
    lines = []
    for role in sorted(groups):
        quantities = groups[role]
        count = max(len(values) for values in quantities.values())
        spans = [f"{q} {min(v):.2f}" if min(v) == max(v) else f"{q} {min(v):.2f}-{max(v):.2f}"
                 for q, v in sorted(quantities.items())]
        lines.append(f"{role:28s} x{count:<3d} " + ", ".join(spans))
    return lines


def fail(message):
    sys.exit(f"run_deck.py: {message}")


# The deck's model lines are replaced by the corner's and relative includes made absolute.
# .temp and the parameters go last, because the last .param wins in ngspice.
def corner_deck(text, deck_dir, args):
    sections = {"cornerMOShv": f"mos_{args.process}", "cornerMOSlv": f"mos_{args.process}",
                "cornerRES": f"res_{args.res}", "cornerCAP": f"cap_{args.cap}"}
    lines, seen = [], set()
    for line in text.split("\n"):
        match = MODEL_LINE.match(line.strip())
        if match:
            seen.add(match[1])
            lines.append(f".lib {match[1]}.lib {sections[match[1]]}")
            continue
        include = re.match(r"^(\.include|\.inc)\s+(\S+)\s*$", line.strip(), re.I)
        if include and not Path(include[2]).is_absolute() and (deck_dir / include[2]).exists():
            line = f"{include[1]} {(deck_dir / include[2]).resolve()}"
        lines.append(line)
    if "cornerMOShv" not in seen:
        fail("the deck has no '.lib cornerMOShv.lib ...' line to set the corner")
    while lines and not lines[-1].strip():
        lines.pop()
    end = [".end"] if lines and lines[-1].strip().lower() == ".end" else []
    if end:
        lines.pop()
    tail = [f".temp {args.temp:g}"] + [f".param {p}" for p in args.param]
    if args.soa:
        tail += [".param SWSOA=1"]
    return "\n".join(lines + ["", "* corner and parameters of this run"] + tail + end) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="run_deck.py", description=__doc__.split("\n")[0])
    parser.add_argument("deck")
    parser.add_argument("out")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--res", default="typ")
    parser.add_argument("--cap", default="typ")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--param", action="append", default=[])
    parser.add_argument("--soa", action="store_true")
    args = parser.parse_args(argv)
    if args.process not in PROCESSES:
        fail(f"unknown process {args.process!r}: one of {sorted(PROCESSES)}")
    for kind in ("res", "cap"):
        if getattr(args, kind) not in PASSIVES:
            fail(f"unknown {kind} corner {getattr(args, kind)!r}: one of {sorted(PASSIVES)}")
    for item in args.param:
        if not re.fullmatch(r"\w+=\S+", item):
            fail(f"a parameter is NAME=VALUE, got {item!r}")
    deck = Path(args.deck)
    if not deck.is_file():
        fail(f"no deck {deck}")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    spiceinit = kit / "libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        fail(f"no {spiceinit}: the IHP SG13G2 kit is not installed")
    if shutil.which("ngspice") is None:
        fail("ngspice is not on PATH")

    out = Path(args.out)
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    shutil.copy(spiceinit, out / ".spiceinit")
    (out / "deck.sp").write_text(corner_deck(deck.read_text(), deck.parent.resolve(), args))

    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent))
    supply = max([float(p.split("=")[1]) for p in args.param if p.startswith("vdd=")] + [3.6])
    # The checks fire on every model evaluation, Newton iterates included. Only those inside
    # a transient count (from ngspice's initial transient solution to the next line of
    # output), because the operating point starts from 0 V and its iterates reach absurd
    # voltages.
    soa = {}
    figures = []
    garbled = 0
    phase = "other"
    transients = 0
    # stderr apart: its lines would otherwise cut into the checks' lines on stdout
    with open(out / "run.log", "w") as log, open(out / "stderr.log", "w") as errors:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=out, env=env, text=True,
                                   stdout=subprocess.PIPE, stderr=errors)
        for line in process.stdout:
            if "has exceeded" in line:
                match = SOA_LINE.search(line)
                if not match:
                    garbled += 1
                    continue
                if phase == "table":
                    phase = "transient"
                    transients += 1
                if phase != "transient":
                    continue
                device, quantity, value, limit = match[1], match[2], float(match[3]), float(match[5])
                entry = soa.setdefault((device, quantity, limit), [[0] * (int(2 * supply / BIN) + 2), 0.0])
                entry[0][min(int(abs(value) / BIN), len(entry[0]) - 1)] += 1
                entry[1] = max(entry[1], abs(value))
                continue
            if "Initial Transient Solution" in line:
                phase = "table"
            elif phase == "transient":
                phase = "other"
            log.write(line)
            figure = FIGURE.match(line.strip())
            if figure:
                figures.append(line.strip())
                print(line.strip())
        status = process.wait()
    (out / "figures.txt").write_text("\n".join(figures) + "\n")
    if args.soa:
        if transients == 0:
            fail("--soa needs a transient, and the run had none with a check in it")
        # one line per device and quantity: count over the limit, median, largest
        rows = [f"{device} {quantity} median {median(bins):.2f} V largest {largest:.2f} V limit {limit:g} V"
                f" ({sum(bins)} evaluations)"
                for (device, quantity, limit), (bins, largest) in sorted(soa.items())]
        (out / "soa.txt").write_text("\n".join(rows) + "\n")
        (out / "soa_groups.txt").write_text("\n".join(soa_groups(soa)) + "\n")
        print(f"soa_devices = {len({key[0] for key in soa})}")
        print(f"soa_warnings = {len(rows)}")
        if garbled:
            fail(f"{garbled} safe-operating-area lines could not be read; see {out / 'run.log'}")
    if status != 0:
        fail(f"ngspice exited with status {status}; see {out / 'run.log'}")
    if not figures:
        fail(f"the run printed no figures; see {out / 'run.log'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
