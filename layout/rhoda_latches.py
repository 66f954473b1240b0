#!/usr/bin/env python3
# ==============================================================================
# rhoda_latches.py   Latch row under the array's switch row
# ==============================================================================
"""usage: python3 layout/rhoda_latches.py [--gds build/layout/rhoda_latches.gds]"""
import argparse
import re
import sys
from pathlib import Path

import gdstk

import rhoda_array as array
from rhoda_array import CONT, GATPOLY, METAL, NWELL, TGO, box, label, snap, via

# driver units u of each latch, one unit-width finger each
SCHEMATIC = Path(__file__).resolve().parent.parent / "ip/rhoda_latches.spice"
ORDER = array.BLOCK_ORDER
GROUP = 4                    # latches on one clock branch

TRACK_PITCH = 0.62
TRACK_FIRST = 0.35
TRACK_COUNT = 23
DEVICE_X = 0.4               # device origin within its slot
BAND_EXTRA = 2.4             # gate line below, two drain and source lines above
WELL_GAP = 1.5               # extra space where NWell meets NMOS
JOG_PITCH = 1.0


# ==============================================================================
# Kit devices
# ==============================================================================
def kit_devices(wanted):
    return array.draw_pcells(wanted, "rhoda_latches")


# ==============================================================================
# Netlist of one slot
# ==============================================================================
def mos(kind, net_gate, net_even, net_odd, width, length, count=1):
    """A device band: kind n or p, total width in um, fingers; strips alternate even and odd."""
    return {"kind": kind, "gate": net_gate, "even": net_even, "odd": net_odd,
            "w": round(width, 3), "l": length, "ng": count}


def tap(kind, net):
    return {"kind": "ptap" if kind == "n" else "ntap", "net": net}


def driver_units():
    """Driver units of each latch, as the schematic gives them."""
    found = re.findall(r"^X(\d+)\s.*rhoda_lsl u=(\d+)", SCHEMATIC.read_text(), re.M)
    if len(found) != len(ORDER):
        sys.exit(f"rhoda_latches.py: {SCHEMATIC} gives driver units for {len(found)} latches")
    return {int(number): int(units) for number, units in found}


def slot_bands(number, branch, dummy, units):
    """Bands from the bottom of one slot, as regions of one kind: (kind, [bands])."""
    spare = 17 - units
    n = {net: f"x{number}_{net}" for net in ("A", "AB", "T", "X1", "X2", "SB", "RB", "Q", "QB", "Q1",
                                              "Q2", "B1", "B2", "P1", "N1", "SPB", "SPD", "SNB", "SND")}
    ckh = "CKHD" if dummy else f"CKH{number}"
    br = f"BR{branch}"
    sp, sn = f"SP{number}", f"SN{number}"

    # leaf and branch inverters between the up-shift and the flip-flop, which they clock
    if dummy:
        clock_n = [None, mos("n", br, "VSS", "VSS", 0.3, 0.45), tap("n", "VSS"), mos("n", br, "VSS", ckh, 0.6, 0.45),
                   mos("n", ckh, "VSS", "VSS", 2.0, 0.45, 2)]
        clock_p = [mos("p", br, "VDDA", ckh, 1.5, 0.4), mos("p", ckh, "VDDA", "VDDA", 1.0, 0.4, 2),
                   tap("p", "VDDA")]
        return [("n", clock_n), ("p", clock_p)]
    branch_n = mos("n", "CKR", "VSS", br, 1.0, 0.45) if branch_slot(number) else None
    branch_p = mos("p", "CKR", "VDDA", br, 2.5, 0.4, 2) if branch_slot(number) else None
    clock_n = [
        mos("n", f"T{number}", "VSS", n["A"], 3.0, 0.45, 2),
        mos("n", f"TB{number}", "VSS", n["AB"], 3.0, 0.45, 2),
        tap("n", "VSS"),
        mos("n", br, "VSS", ckh, 0.6, 0.45),
        branch_n,
        mos("n", ckh, "VSS", n["T"], 2.0, 0.45, 2),
        mos("n", n["AB"], n["T"], n["X1"], 1.5, 0.45),
        mos("n", n["A"], n["T"], n["X2"], 1.5, 0.45),
        tap("n", "VSS"),
        mos("n", n["RB"], n["X1"], n["SB"], 1.0, 0.45),
        mos("n", n["SB"], n["X2"], n["RB"], 1.0, 0.45),
    ]
    clock_p = [mos("p", br, "VDDA", ckh, 1.5, 0.4), branch_p, tap("p", "VDDA")]

    # flip-flop load, up-shift, set-reset latch and the PMOS half of the load equaliser
    core_p = [
        mos("p", ckh, "VDDA", n["SB"], 0.5, 0.4),
        mos("p", ckh, "VDDA", n["RB"], 0.5, 0.4),
        mos("p", n["RB"], "VDDA", n["SB"], 0.5, 0.4),
        mos("p", n["SB"], "VDDA", n["RB"], 0.5, 0.4),
        mos("p", n["SB"], "VDDA", "VDDA", 3.0, 0.4, 2),
        mos("p", n["AB"], "VDDA", n["A"], 0.3, 1.0),
        mos("p", n["A"], "VDDA", n["AB"], 0.3, 1.0),
        tap("p", "VDDA"),
        mos("p", n["SB"], "VDDA", n["Q"], 3.0, 0.4, 2),
        mos("p", n["RB"], n["B1"], n["QB"], 6.0, 0.4, 4),
        mos("p", "FRC", "VDDA", n["B1"], 6.0, 0.4, 4),
        mos("p", "FRCB", "VDDA", n["Q"], 0.5, 0.4),
        mos("p", n["QB"], "VDDA", n["Q"], 0.5, 0.4),
        mos("p", n["Q"], "VDDA", n["QB"], 0.5, 0.4),
        tap("p", "VDDA"),
        mos("p", n["Q"], "VDDA", "VDDA", 0.3 * spare, 0.4, spare),
        mos("p", n["QB"], "VDDA", "VDDA", 0.3 * spare, 0.4, spare),
    ]
    core_n = [
        mos("n", n["Q"], n["B2"], n["QB"], 1.5, 0.45),
        mos("n", n["QB"], n["Q1"], n["Q"], 1.5, 0.45),
        mos("n", n["SB"], n["Q2"], n["Q1"], 1.5, 0.45),
        tap("n", "VSS"),
        mos("n", n["RB"], "VSS", n["B2"], 1.5, 0.45),
        mos("n", "FRC", "VSS", n["B2"], 1.5, 0.45),
        mos("n", "FRCB", "VSS", n["Q2"], 1.5, 0.45),
    ]

    # drivers and interlock in the last two regions, the interlock on both sides of their border
    drive_n = [
        mos("n", n["Q"], "VSS", "VSS", 0.4 * spare, 0.45, spare),
        mos("n", n["QB"], "VSS", "VSS", 0.4 * spare, 0.45, spare),
        tap("n", "VSS"),
        mos("n", n["Q"], "VSS", sp, 0.4 * units, 0.45, units),
        mos("n", n["QB"], "VSS", sn, 0.4 * units, 0.45, units),
        mos("n", n["SND"], "VSS", sp, 0.3 * units, 0.45, units),
        mos("n", n["SPD"], "VSS", sn, 0.3 * units, 0.45, units),
        tap("n", "VSS"),
        mos("n", n["SPB"], "VSS", n["SPD"], 0.3 * units, 0.45, units),
        mos("n", n["SNB"], "VSS", n["SND"], 0.3 * units, 0.45, units),
        mos("n", sp, "VSS", n["SPB"], 0.3 * units, 0.45, units),
        mos("n", sn, "VSS", n["SNB"], 0.3 * units, 0.45, units),
    ]
    drive_p = [
        mos("p", sp, "VDDA", n["SPB"], 0.3 * units, 0.4, units),
        mos("p", sn, "VDDA", n["SNB"], 0.3 * units, 0.4, units),
        mos("p", n["SPB"], "VDDA", n["SPD"], 0.3 * units, 0.4, units),
        mos("p", n["SNB"], "VDDA", n["SND"], 0.3 * units, 0.4, units),
        tap("p", "VDDA"),
        mos("p", n["SND"], n["P1"], sp, 0.4 * units, 0.4, units),
        mos("p", n["SPD"], n["N1"], sn, 0.4 * units, 0.4, units),
        mos("p", n["Q"], "VDDA", n["P1"], 0.3 * units, 0.4, units),
        mos("p", n["QB"], "VDDA", n["N1"], 0.3 * units, 0.4, units),
    ]
    return [("n", clock_n), ("p", clock_p + core_p), ("n", core_n + drive_n), ("p", drive_p)]


def branch_slot(number):
    return ORDER.index(number) % GROUP == 1


# ==============================================================================
# Geometry of the row
# ==============================================================================
def switch_pins():
    """x of each cell's SP and SN pin on the array's bottom edge, and the switch row's ends."""
    total = sum(array.block_width(array.WEIGHTS[n]) for n in ORDER) + array.ROW_GAP * (len(ORDER) + 1)
    x = (array.WIDTH - total) / 2
    left, pins = x, {}
    for number in ORDER:
        x += array.ROW_GAP
        pins[number] = (snap(x + 0.3), snap(x + 2.7))
        x += array.block_width(array.WEIGHTS[number])
    return pins, left, x + array.ROW_GAP


def finger_pitch(length):
    return length + 0.38


def band_height(band):
    if band is None:
        return 0.0
    if band["kind"] == "ptap":
        return 0.78 + BAND_EXTRA
    if band["kind"] == "ntap":
        return 1.0 + BAND_EXTRA
    return band["w"] / band["ng"] + BAND_EXTRA


def device_key(band):
    return f"{band['kind']}mos_{band['w']:g}_{band['l']:g}_{band['ng']}"


def plan(slots):
    """y of every band, common to all slots, and the y span of each region."""
    regions = max(len(bands) for bands in slots.values())
    y, band_y, spans = 1.0, {}, []
    for r in range(regions):
        kinds = {bands[r][0] for bands in slots.values() if r < len(bands)}
        if len(kinds) != 1:
            sys.exit(f"rhoda_latches.py: region {r} mixes {kinds}")
        count = max(len(bands[r][1]) for bands in slots.values() if r < len(bands))
        start = y
        for i in range(count):
            y += 0.68
            band_y[(r, i)] = y
            y += max(band_height(bands[r][1][i]) for bands in slots.values()
                     if r < len(bands) and i < len(bands[r][1])) - 0.68
        spans.append((kinds.pop(), start, y))
        y += WELL_GAP
    return band_y, spans, y


# ==============================================================================
# One band: a kit device with its gate line below and its strip lines above
# ==============================================================================
def draw_band(top, devices, band, x0, y0):
    """Draws the band at (x0, y0) and returns its Metal2 lines as (net, y, x_low, x_high, gates):
    gates lists the contacts of a gate bar, whose via goes where its track is nearest."""
    m1, lines = METAL[1], []
    if band["kind"] in ("ptap", "ntap"):
        size = 0.78 if band["kind"] == "ptap" else 1.0
        top.add(gdstk.Reference(devices[band["kind"]], (x0, y0)))
        x, y = x0 + size / 2, y0 + size + 0.55
        box(top, m1, x - 0.08, y0 + 0.2, x + 0.08, y)
        via(top, 1, x, y)
        return [(band["net"], y, x - 0.2, x + 0.2, None)]

    finger, length, count = band["w"] / band["ng"], band["l"], band["ng"]
    pitch = finger_pitch(length)
    top.add(gdstk.Reference(devices[device_key(band)], (x0, y0)))

    # gate bar under the fingers
    first = x0 + 0.34 + length / 2
    last = first + pitch * (count - 1)
    box(top, GATPOLY, x0 + 0.34, y0 - 0.68, x0 + 0.34 + length + pitch * (count - 1), y0 - 0.18)
    box(top, m1, first - 0.2, y0 - 0.63, last + 0.2, y0 - 0.23)
    for i in range(count):
        x = first + pitch * i
        box(top, CONT, x - 0.08, y0 - 0.51, x + 0.08, y0 - 0.35)
    lines.append((band["gate"], y0 - 0.43, None, None, [first + pitch * i for i in range(count)]))

    # strips up to two lines, even strips to the lower one
    for parity, net in ((0, band["even"]), (1, band["odd"])):
        y = y0 + finger + (0.55 if parity == 0 else 1.25)
        xs = [x0 + 0.15 + pitch * i for i in range(parity, count + 1, 2)]
        for x in xs:
            box(top, m1, x - 0.08, y0, x + 0.08, y)
            via(top, 1, x, y)
        lines.append((net, y, xs[0] - 0.2, xs[-1] + 0.2, None))
    return lines


# ==============================================================================
# Tracks: one vertical Metal3 line per net, the same in every slot
# ==============================================================================
# SP and SN keep fixed tracks four apart (their pins are 2.4 um apart), and the tracks beside
# them stay empty over the drivers. Supply shields there doubled the lines' fixed capacitance,
# and a neighbour at one pitch coupled the interlock's inverse onto each line. The trunk keeps
# clear of the leaf clock, which it loaded by 3.4 fF in the five slots with a branch. The
# flip-flop's and the latch's complementary nets sit in pairs between empty tracks: packed
# among the others, RB and QB drew 10 and 13 fF more than SB and Q, and the cells' off edges
# came 77 ps after their on edges.
FIXED_TRACKS = {"BR": 0, "CKH": 2, "x_SB": 4, "x_RB": 6, "x_Q": 9, "x_QB": 11, "CKR": 12,
                "SP": 17, "SN": 21}
GUARDS = {("SP", "SN"): (16, 18, 20, 22), ("x_SB", "x_RB"): (3, 5, 7), ("x_Q", "x_QB"): (8, 10)}


def generic(net):
    """A slot's net under the name that every slot shares."""
    for prefix in ("TB", "T", "SP", "SN", "CKH", "BR"):
        if net.startswith(prefix) and (net[len(prefix):].isdigit() or net == "CKHD"):
            return prefix
    return "x_" + net.split("_", 1)[1] if net.startswith("x") else net


def pack_tracks(needs):
    """needs: net -> (y_low, y_high). Returns net -> track index, packed from the left."""
    tracks = {net: index for net, index in FIXED_TRACKS.items() if net in needs}
    taken = {index: [needs[net]] for net, index in tracks.items()}
    for pair, indices in GUARDS.items():
        span = (min(needs[net][0] for net in pair) - 1.0, max(needs[net][1] for net in pair) + 1.0)
        for index in indices:
            taken.setdefault(index, []).append(span)
    for net, (low, high) in sorted(needs.items(), key=lambda item: item[1][0]):
        if net in tracks:
            continue
        for index in range(TRACK_COUNT):
            if all(high + 0.8 < a or low - 0.8 > b for a, b in taken.get(index, [])):
                tracks[net] = index
                taken.setdefault(index, []).append((low, high))
                break
        else:
            sys.exit(f"rhoda_latches.py: no free track for {net}")
    return tracks


# ==============================================================================
# Row
# ==============================================================================
def draw(devices, slots, band_y, spans, y_bands):
    top = gdstk.Cell("rhoda_latches")
    pins, row_left, row_right = switch_pins()
    pitch = (row_right - row_left) / len(ORDER)

    # slots at one pitch, centred on the pins so that the longest jog is as short as it can be
    sp_offset = TRACK_FIRST + TRACK_PITCH * FIXED_TRACKS["SP"]
    offsets = [pins[number][0] - row_left - pitch * i - sp_offset for i, number in enumerate(ORDER)]
    start = row_left + (max(offsets) + min(offsets)) / 2
    slot_x = {number: snap(start + pitch * i) for i, number in enumerate(ORDER)}
    slot_x["dummy"] = snap(start + pitch * len(ORDER))
    row_low, row_high = min(row_left, slot_x[ORDER[0]]), slot_x["dummy"] + pitch

    # bands first, their lines kept for the routing
    lines = {}
    for number, bands in slots.items():
        lines[number] = []
        for r, (_, members) in enumerate(bands):
            for i, band in enumerate(members):
                if band is not None:
                    lines[number] += draw_band(top, devices, band, slot_x[number] + DEVICE_X, band_y[(r, i)])

    # rails in Metal4: supplies at both ends, each control over the band it drives
    def gate_line(net):
        return min(y for found in lines.values() for name, y, *_ in found if name == net)
    branch_y = min(y for found in lines.values() for name, y, *_ in found if name.startswith("BR"))
    rails = {"VSS": [band_y[(0, 0)] + 1.0, y_bands + 0.6], "VDDA": [band_y[(1, 0)] + 1.2, y_bands + 2.0],
             "CKR": [gate_line("CKR")], "FRCB": [gate_line("FRCB")], "FRC": [gate_line("FRC")]}
    wide = {"VSS": 0.5, "VDDA": 0.5}
    for net, ys in rails.items():
        half = wide.get(net, 0.2)
        for y in ys:
            box(top, METAL[4], row_low, y - half, row_high, y + half)
        label(top, 4, net, row_low, ys[0] - half, row_low + 1.0, ys[0] + half)

    # one track plan for every slot
    y_slot_top = y_bands + 3.0
    needs = {}
    for number, found in lines.items():
        for net, y, *_ in found:
            name = generic(net)
            low, high = needs.get(name, (y, y))
            needs[name] = (min(low, y), max(high, y))
    for net, ys in list(rails.items()) + [("BR", [branch_y])]:
        needs[net] = (min(needs[net][0], *ys), max(needs[net][1], *ys))
    needs["T"] = (0.0, needs["T"][1])
    needs["TB"] = (0.0, needs["TB"][1])
    needs["SP"] = (needs["SP"][0], y_slot_top)
    needs["SN"] = (needs["SN"][0], y_slot_top)
    tracks = pack_tracks(needs)

    jog_wires, branch_x = [], {}
    for number, found in lines.items():
        def track_x(net):
            return slot_x[number] + TRACK_FIRST + TRACK_PITCH * tracks[generic(net)]
        local = {}
        for net, y, low, high, gates in found:
            x = track_x(net)
            if gates:
                nearest = min(gates, key=lambda gate: abs(gate - x))
                via(top, 1, nearest, y)
                low, high = nearest - 0.2, nearest + 0.2
            box(top, METAL[2], min(low, x - 0.2), y - 0.2, max(high, x + 0.2), y + 0.2)
            via(top, 2, x, y)
            local.setdefault(net, []).append(y)
        for net in local:
            name = generic(net)
            x = track_x(net)
            for y in rails.get(name, []) + ([branch_y] if name == "BR" else []):
                via(top, 3, x, y)
            low, high = needs[name]
            if name in ("SP", "SN"):
                jog_wires.append((net, x, low))
                continue
            # the dummy leaf's clock line as long as a latch's
            if name not in rails and name not in ("BR", "T", "TB", "CKH"):
                low, high = min(local[net]), max(local[net])
            box(top, METAL[3], x - 0.15, low - 0.2, x + 0.15, high + 0.2)
            if name in ("T", "TB"):
                label(top, 3, net, x - 0.15, 0.0, x + 0.15, 0.5)
            if name == "BR":
                branch_x[number] = x

    # branch lines in Metal4, one per group of four leaves, all of one length
    columns = ORDER + ["dummy"]
    for g in range(0, len(columns), GROUP):
        xs = [branch_x[number] for number in columns[g:g + GROUP]]
        box(top, METAL[4], min(xs) - 0.2, branch_y - 0.2, max(xs) + 0.2, branch_y + 0.2)

    # wells and thick oxide
    for kind, low, high in spans:
        if kind == "p":
            box(top, NWELL, row_low - 0.5, low - 0.3, row_high + 0.5, high + 0.3)
    box(top, TGO, row_low - 0.5, 0.0, row_high + 0.5, y_bands)
    y_top = draw_jogs(top, jog_wires, pins, y_slot_top)
    return top, y_top


def draw_jogs(top, wires, pins, y_start):
    """Each gate line from its slot track to its pin over one length of Metal2, padded with a
    stub where the jog is short, so that every line carries the same wire."""
    ends = {}
    for number, (x_sp, x_sn) in pins.items():
        ends[f"SP{number}"], ends[f"SN{number}"] = x_sp, x_sn
    span = max(abs(ends[net] - x) for net, x, _ in wires)

    # A wire whose track lies under another's pin column turns below that one. Levels are
    # shared where the horizontal runs are apart.
    below = {net: {other for other, x, _ in wires if other != net and abs(x - ends[net]) < 0.7}
             for net, _, _ in wires}
    level, runs = {}, {}
    waiting = sorted(wires, key=lambda wire: wire[1])
    while waiting:
        ready = [wire for wire in waiting if below[wire[0]] <= set(level)]
        if not ready:
            sys.exit("rhoda_latches.py: the jogs cross")
        for net, x, _ in ready:
            end = ends[net]
            step = 1 if end >= x else -1
            stub = end + step * (span - abs(end - x))
            run = (min(x, stub) - 0.2, max(x, stub) + 0.2)
            lowest = max([level[other] + 1 for other in below[net]], default=0)
            for candidate in range(lowest, 200):
                if all(run[1] + 0.4 < a or run[0] - 0.4 > b for a, b in runs.get(candidate, [])):
                    break
            level[net] = candidate
            runs.setdefault(candidate, []).append(run)
        waiting = [wire for wire in waiting if wire[0] not in level]

    y_top = snap(y_start + 0.8 + JOG_PITCH * (max(level.values()) + 1) + 0.6)
    for net, x, low in wires:
        y = y_start + 0.8 + JOG_PITCH * level[net]
        end = ends[net]
        step = 1 if end >= x else -1
        stub = end + step * (span - abs(end - x))
        box(top, METAL[3], x - 0.15, low - 0.2, x + 0.15, y + 0.2)
        via(top, 2, x, y)
        box(top, METAL[2], min(x, stub) - 0.2, y - 0.2, max(x, stub) + 0.2, y + 0.2)
        if abs(end - x) >= 0.4:
            via(top, 2, end, y)
        box(top, METAL[3], end - 0.15, y - 0.2, end + 0.15, y_top)
        label(top, 3, net, end - 0.15, y_top - 0.5, end + 0.15, y_top)
    return y_top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=Path("build/layout/rhoda_latches.gds"))
    args = parser.parse_args()

    pins, _, _ = switch_pins()
    units = driver_units()
    slots = {}
    for i, number in enumerate(ORDER):
        slots[number] = slot_bands(number, i // GROUP, False, units[number])
    slots["dummy"] = slot_bands(None, len(ORDER) // GROUP, True, 0)
    band_y, spans, y_bands = plan(slots)

    wanted = {"ptap": ("ptap1", {}), "ntap": ("ntap1", {"w": "1u", "l": "1u"})}
    for bands in slots.values():
        for _, members in bands:
            for band in members:
                if band and band["kind"] in ("n", "p"):
                    wanted[device_key(band)] = ("nmosHV" if band["kind"] == "n" else "pmosHV",
                                                {"w": f"{band['w']:g}u", "l": f"{band['l']:g}u",
                                                 "ng": str(band["ng"])})
    devices = kit_devices(wanted)
    top, y_top = draw(devices, slots, band_y, spans, y_bands)

    # the row's top edge on the array's bottom edge
    shift = snap(array.PIN_Y - y_top)
    for polygon in top.polygons:
        polygon.translate(0, shift)
    for reference in top.references:
        reference.origin = (reference.origin[0], reference.origin[1] + shift)
    for text in top.labels:
        text.origin = (text.origin[0], text.origin[1] + shift)

    library = gdstk.Library("rhoda_latches", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    partial = args.gds.with_suffix(".partial.gds")
    library.write_gds(str(partial))
    partial.replace(args.gds)
    (low_x, low_y), (high_x, high_y) = top.bounding_box()
    print(f"rhoda_latches.py: wrote {args.gds} ({high_x - low_x:.0f} x {high_y - low_y:.0f} um)")


if __name__ == "__main__":
    main()
