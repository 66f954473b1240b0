#!/usr/bin/env python3
# ==============================================================================
# merge_extracted.py   Parallel devices of an extracted block as one
# ==============================================================================
"""usage: python3 layout/merge_extracted.py EXTRACTED OUT [--ground NET --below FARAD]"""
import argparse
import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$")
CAPACITOR = re.compile(r"^(C\S+)\s+(\S+)\s+(\S+)\s+([-+.\deE]+)\s*$")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def fail(message):
    sys.exit(f"merge_extracted.py: {message}")


def value(text):
    match = re.fullmatch(r"([-+.\deE]+)([munpf]?)", text)
    if not match:
        fail(f"unreadable value {text!r}")
    return float(match[1]) * SCALE[match[2]]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--ground", help="net that takes the small coupling capacitors")
    parser.add_argument("--below", type=value, default=0.0,
                        help="couplings smaller than this between two other nets go to ground at both ends")
    args = parser.parse_args()
    source, target = args.source, args.target
    if args.below and not args.ground:
        fail("--below needs --ground")
    if not source.is_file():
        fail(f"no extracted netlist {source}")
    header, devices, capacitors, order = None, {}, {}, []
    dropped = 0
    for number, line in enumerate(source.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*") or text.startswith(".ends"):
            continue
        if text.startswith(".subckt"):
            if header:
                fail(f"{source}:{number}: a second subcircuit")
            header = text
            continue
        device = DEVICE.match(text)
        if device:
            _, drain, gate, src, bulk, model, rest = device.groups()
            params = dict(item.split("=", 1) for item in rest.split())
            if not {"w", "l", "ad", "as", "pd", "ps"} <= set(params):
                fail(f"{source}:{number}: a device without w, l and junctions")
            # dummies, every terminal on one net, dropped as LVS drops them
            if len({drain, gate, src, bulk}) == 1:
                dropped += 1
                continue

            # same nets, model and other parameters: one device, m = count, mean junctions
            others = " ".join(f"{name}={text}" for name, text in params.items()
                              if name not in ("ad", "as", "pd", "ps"))
            # drain and source swap from finger to finger, and the model is symmetric
            junctions = ("ad", "as", "pd", "ps")
            if src < drain:
                drain, src = src, drain
                junctions = ("as", "ad", "ps", "pd")
            key = (drain, gate, src, bulk, model, others)
            if key not in devices:
                devices[key] = []
                order.append(key)
            devices[key].append([value(params[name]) for name in junctions])
            continue
        capacitor = CAPACITOR.match(text)
        if capacitor:
            # capacitors between the same two nets summed
            pair = tuple(sorted(capacitor.groups()[1:3]))
            capacitors[pair] = capacitors.get(pair, 0.0) + float(capacitor[4])
            continue
        fail(f"{source}:{number}: unread line {text[:60]!r}")
    if not header or not devices:
        fail(f"{source}: no subcircuit with devices")

    name = header.split()[1]
    lines = [f"* {name}, extracted by Magic; parallel devices merged by {Path(__file__).name}",
             header]
    for index, key in enumerate(order):
        drain, gate, src, bulk, model, others = key
        group = devices[key]
        ad, as_, pd, ps = (sum(item[i] for item in group) / len(group) for i in range(4))
        lines.append(f"X{index} {drain} {gate} {src} {bulk} {model} {others} m={len(group)}"
                     f" ad={ad:.5g} as={as_:.5g} pd={pd:.5g} ps={ps:.5g}")
    # Every net keeps its whole capacitance: a small coupling is moved to ground at both of its
    # ends. It saves the simulator the matrix entries between signal nets.
    grounded = {}
    for (a, b), farad in list(capacitors.items()):
        if farad < args.below and args.ground not in (a, b):
            del capacitors[(a, b)]
            for net in (a, b):
                pair = tuple(sorted((net, args.ground)))
                grounded[pair] = grounded.get(pair, 0.0) + farad
    for pair, farad in grounded.items():
        capacitors[pair] = capacitors.get(pair, 0.0) + farad
    for index, ((a, b), farad) in enumerate(sorted(capacitors.items())):
        lines.append(f"Cw{index} {a} {b} {farad:.6g}")
    lines.append(f".ends {name}")
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_suffix(".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(target)
    total = sum(len(group) for group in devices.values())
    print(f"merge_extracted.py: {total} devices as {len(devices)}, {dropped} dummies dropped,"
          f" {len(capacitors)} capacitors ({len(grounded)} nets took small couplings), wrote {target}")


if __name__ == "__main__":
    main()
