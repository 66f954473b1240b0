# ==============================================================================
# watch.py   Progress of a running ngspice simulation
# ==============================================================================
import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.I)
TRAN = re.compile(r"^\s*\.?tran\s+(\S+)\s+(\S+)", re.I)
REFERENCE = re.compile(r"Reference value\s*:\s*(\S+)")
TRANSIENT_START = "Initial Transient Solution"
ANALYSIS_END = "No. of Data Rows"


def spice_number(text):
    """Value of a SPICE number such as 3.99u, 1meg or 2e-9; None if it is not one."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        return None
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def stop_time(deck_text):
    """Stop time of the deck's first transient, in seconds, or None."""
    for line in deck_text.splitlines():
        match = TRAN.match(line)
        if match:
            return spice_number(match.group(2))
    return None


def progress(log_text):
    """Phase of the run and the simulated time that ngspice last printed in it (or None)."""
    start = log_text.rfind(TRANSIENT_START)
    if start < 0:
        return "operating point", None
    if log_text.rfind(ANALYSIS_END) > start:
        return "after the transient", None
    reached = None
    for value in REFERENCE.findall(log_text[start:]):
        number = spice_number(value)
        if number is not None:
            reached = number
    return "transient", reached


def time_text(seconds, unit_of):
    for unit, scale in (("us", 1e-6), ("ns", 1e-9), ("ps", 1e-12)):
        if unit_of >= scale:
            return f"{seconds / scale:.3f} {unit}"
    return f"{seconds:.3g} s"


def status(elapsed, phase, reached, stop):
    line = f"{elapsed / 60:.1f} min, {phase}"
    if phase != "transient":
        return line
    if reached is None:
        return line + ", no simulated time in the log"
    if not stop:
        return line + f", {time_text(reached, reached)} simulated"
    return line + f", {time_text(reached, stop)} of {time_text(stop, stop)} ({100 * reached / stop:.0f} %)"


def read_fresh(path, since):
    """Text of a file written since the watch began; a file left by an earlier run is ignored."""
    try:
        if path.stat().st_mtime < since:
            return None
        return path.read_text(errors="replace")
    except OSError:
        return None


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m rhoda.watch",
        usage="%(prog)s [--deck DECK] [--every SECONDS] [--name NAME] LOG -- COMMAND [ARGUMENT ...]",
        description="Runs COMMAND and, while it runs, prints the progress of the ngspice run that "
        "writes LOG: its phase, the simulated time against the deck's stop time where ngspice "
        "prints it, and the elapsed minutes. Exits with COMMAND's exit status.")
    parser.add_argument("log", help="the run's ngspice log, such as a signoff run folder's run.log")
    parser.add_argument("--deck", help="the deck that ngspice runs (default: run.sp beside LOG)")
    parser.add_argument("--every", type=float, default=30, help="seconds between progress lines")
    parser.add_argument("--name", default="watch", help="prefix of the progress lines")
    argv = sys.argv[1:] if argv is None else list(argv)
    split = argv.index("--") if "--" in argv else len(argv)
    args = parser.parse_args(argv[:split])
    command = argv[split + 1:]
    if not command:
        parser.error("no command given after --")
    log = Path(args.log)
    deck = Path(args.deck) if args.deck else log.with_name("run.sp")

    # file times have a coarse grain on some file systems
    began = time.time() - 1
    clock = time.monotonic()
    child = subprocess.Popen(command)
    stop = None
    try:
        while True:
            try:
                code = child.wait(timeout=args.every)
                break
            except subprocess.TimeoutExpired:
                pass
            text = read_fresh(log, began)
            if stop is None:
                stop = stop_time(read_fresh(deck, began) or "")
            phase, reached = progress(text) if text is not None else ("starting", None)
            print(f"{args.name}: {status(time.monotonic() - clock, phase, reached, stop)}",
                  file=sys.stderr, flush=True)
    except KeyboardInterrupt:
        # the interrupt reaches the command too; its own exit status is passed on
        code = child.wait()
    if code < 0:
        code = 128 - code
    print(f"{args.name}: ended after {(time.monotonic() - clock) / 60:.1f} min, exit status {code}",
          file=sys.stderr, flush=True)
    return code


if __name__ == "__main__":
    sys.exit(main())
