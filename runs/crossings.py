#!/usr/bin/env python3
# ==============================================================================
# crossings.py   Shortest block benches at the crossings of the ranges
# ==============================================================================
"""Run each block's shortest bench at the crossings of the ranges.

usage: python3 runs/crossings.py [-j JOBS] [--only CROSSING,...] [BENCH ...]

Writes build/crossings/summary.md.
"""
import argparse
import concurrent.futures
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

BENCHES = ["bias_trim", "startup", "comp_offset", "dynamic"]
PROCESS_CROSSINGS = {
    "fast_hot_3v0": ("fast_hot", ["vdd=3.0", "vddd=1.08"]),
    "slow_hot":     ("slow_cold", ["temp=125"]),
    "fast_cold":    ("fast_hot", ["temp=-40"]),
}
# The locked corners pair typical devices only with typical passives, and signoff sim sets
# no model section, so the passive crossings run the same decks in plain ngspice with the
# kit's bcs or wcs sections, and the bench's post script after them.
PASSIVE_CROSSINGS = {
    "tt_bcs_cold": ["--process", "tt", "--res", "bcs", "--cap", "bcs", "--temp", "-40"],
    "tt_wcs_hot":  ["--process", "tt", "--res", "wcs", "--cap", "wcs", "--temp", "125"],
}
# the whole circuit at the passive crossings (design review R5)
PASSIVE_ONLY = ["top"]
OUT = Path("build/crossings")


def bench_table():
    config = tomllib.loads(Path("signoff/rhoda.toml").read_text())
    return {bench["name"]: bench for bench in config.get("bench", [])}


def figures_of(text):
    return dict(re.findall(r"^(\w+) = (\S+)\s*$", text, re.M))


def run_signoff(bench, crossing):
    corner, at = PROCESS_CROSSINGS[crossing]
    out = OUT / crossing / bench
    command = ["signoff", "sim", "signoff/rhoda.toml", bench, "--corner", corner,
               "--samples", "0", "--out", str(out)]
    for setting in at:
        command += ["--at", setting]
    result = subprocess.run(command, capture_output=True, text=True)
    log = result.stdout + result.stderr
    out.mkdir(parents=True, exist_ok=True)
    (out / "crossing.log").write_text(log)
    line = re.search(rf"^{bench} [^:]+: (.*)$", log, re.M)
    figures = dict(re.findall(r"(\w+)=(\S+?)(?:,|$)", line[1])) if line else {}
    return result.returncode, figures, log


def run_plain(bench, crossing, table):
    out = OUT / crossing / bench
    command = [sys.executable, "runs/run_deck.py", table[bench]["deck"], str(out)] + PASSIVE_CROSSINGS[crossing]
    result = subprocess.run(command, capture_output=True, text=True)
    log = result.stdout + result.stderr
    figures = figures_of(result.stdout)
    status = result.returncode
    post = table[bench].get("post")
    if status == 0 and post:
        done = subprocess.run(shlex.split(post), capture_output=True, text=True,
                              env={**__import__("os").environ, "SIGNOFF_DIR": str(out)})
        log += done.stdout + done.stderr
        figures.update(figures_of(done.stdout))
        status = done.returncode
    out.mkdir(parents=True, exist_ok=True)
    (out / "crossing.log").write_text(log)
    return status, figures, log


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings.py", description=__doc__.split("\n")[0])
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--only", help="these crossings, with commas between them")
    parser.add_argument("benches", nargs="*")
    args = parser.parse_args(argv)
    known = list(PROCESS_CROSSINGS) + list(PASSIVE_CROSSINGS)
    only = args.only.split(",") if args.only else known
    if any(c not in known for c in only):
        sys.exit(f"crossings.py: --only takes {', '.join(known)}")
    table = bench_table()
    wanted = args.benches or BENCHES + PASSIVE_ONLY
    unknown = [b for b in wanted if b not in table]
    if unknown:
        sys.exit(f"crossings.py: no bench {unknown} in signoff/rhoda.toml")
    jobs = []
    for bench in wanted:
        if bench not in PASSIVE_ONLY:
            jobs += [(bench, crossing, "signoff") for crossing in PROCESS_CROSSINGS if crossing in only]
        jobs += [(bench, crossing, "plain") for crossing in PASSIVE_CROSSINGS if crossing in only]
    OUT.mkdir(parents=True, exist_ok=True)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_signoff if how == "signoff" else run_plain, bench, crossing,
                               *([] if how == "signoff" else [table])): (bench, crossing)
                   for bench, crossing, how in jobs}
        for future in concurrent.futures.as_completed(futures):
            bench, crossing = futures[future]
            status, figures, _ = future.result()
            results[bench, crossing] = (status, figures)
            state = "ran" if status == 0 else f"FAILED (status {status})"
            print(f"{crossing:13s} {bench:12s} {state}: " + ", ".join(f"{k}={v}" for k, v in figures.items()), flush=True)
    lines = ["| crossing | bench | status | figures |", "|---|---|---|---|"]
    for bench, crossing, _ in jobs:
        status, figures = results[bench, crossing]
        lines.append(f"| {crossing} | {bench} | {'ran' if status == 0 else 'failed'} | "
                     + ", ".join(f"{k} {v}" for k, v in figures.items()) + " |")
    name = "summary.md" if not args.only else f"summary_{'_'.join(only)}.md"
    (OUT / name).write_text("\n".join(lines) + "\n")
    return 1 if any(status for status, _ in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
