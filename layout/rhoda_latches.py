#!/usr/bin/env python3
# ==============================================================================
# rhoda_latches.py   Latch row under the array's switch row
# ==============================================================================
"""usage: python3 layout/rhoda_latches.py [--gds build/layout/rhoda_latches.gds]"""
import argparse
import os
import sys
import tempfile
from pathlib import Path

import gdstk

import rhoda_array as array
from rhoda_array import CONT, GATPOLY, METAL, NWELL, TGO, box, label, snap, via

# Every driver and interlock stage has k + FIXED_UNITS units, so that the fixed wire of each
# gate line (about 25 um of jog and column in this row, about 10 um in the array) weighs alike
# on a cell of 1 and one of 16. Keep it equal to c in ip/rhoda_latches.spice.
FIXED_UNITS = 0
WEIGHTS = array.WEIGHTS
ORDER = array.BLOCK_ORDER
GROUP = 4                    # latches on one clock branch

TRACK_PITCH = 0.62
TRACK_FIRST = 0.35
TRACK_COUNT = 23
DEVICE_X = 0.4               # device origin within its slot
BAND_EXTRA = 2.4             # gate line below, two drain and source lines above
WELL_GAP = 1.5               # extra space where NWell meets NMOS
JOG_PITCH = 0.62


# ==============================================================================
# Kit devices
# ==============================================================================
def kit_devices(wanted):
    """The kit's PCells, drawn by KLayout one at a time and read back as gdstk cells."""
    base = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [str(base), str(base / "pycell4klayout-api/source/python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

    layout = pya.Layout()
    for name, (pcell, params) in wanted.items():
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            sys.exit(f"rhoda_latches.py: the kit has no PCell {pcell}")
        holder = layout.create_cell(f"rhoda_latches_{name}")
        holder.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        holder.flatten(True)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "devices.gds"
        layout.write(str(path))
        library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    return {name: cells[f"rhoda_latches_{name}"] for name in wanted}


# ==============================================================================
# Netlist of one slot
# ==============================================================================
def fingers(units):
    """Fingers for a device of so many unit widths: units, or a divisor that keeps 10 nm steps."""
    for count in range(min(units, 16), 0, -1):
        if (10 * units) % count == 0:
            return count
    return 1


def mos(kind, net_gate, net_even, net_odd, width, length, count=1):
    """A device band: kind n or p, total width in um, fingers; strips alternate even and odd."""
    return {"kind": kind, "gate": net_gate, "even": net_even, "odd": net_odd,
            "w": round(width, 3), "l": length, "ng": count}


def tap(kind, net):
    return {"kind": "ptap" if kind == "n" else "ntap", "net": net}


def slot_bands(number, branch, dummy):
    """Bands from the bottom of one slot, as regions of one kind: (kind, [bands])."""
    k = 0 if dummy else WEIGHTS[number]
    units = k + FIXED_UNITS
    ng = fingers(units) if units else 1
    spare = 17 - k
    p = f"x{number}_"
    latch = {net: p + net for net in ("A", "AB", "T", "X1", "X2", "SB", "RB", "Q", "QB", "Q1", "Q2",
                                      "B1", "B2", "P1", "N1", "SPB", "SPD", "SNB", "SND")}
    ckh = "CKHD" if dummy else f"CKH{number}"
    br = f"BR{branch}"

    clock_n = [tap("n", "VSS"), mos("n", br, "VSS", ckh, 0.6, 0.45)]
    clock_p = [mos("p", br, "VDDA", ckh, 1.5, 0.4), tap("p", "VDDA")]
    if dummy:
        clock_n.append(mos("n", ckh, "VSS", "VSS", 2.0, 0.45, 2))
        clock_p.insert(1, mos("p", ckh, "VDDA", "VDDA", 1.0, 0.4, 2))
        return [("n", clock_n), ("p", clock_p)]
    clock_n.append(mos("n", "CKR", "VSS", br, 1.0, 0.45) if branch_slot(number) else None)
    clock_p.insert(1, mos("p", "CKR", "VDDA", br, 2.5, 0.4, 2) if branch_slot(number) else None)


    n = latch
    core_p = [
        mos("p", ckh, "VDDA", n["SB"], 0.5, 0.4),
        mos("p", ckh, "VDDA", n["RB"], 0.5, 0.4),
        mos("p", n["RB"], "VDDA", n["SB"], 0.5, 0.4),
        mos("p", n["SB"], "VDDA", n["RB"], 0.5, 0.4),
        mos("p", n["SB"], "VDDA", "VDDA", 3.0, 0.4, 2),
        tap("p", "VDDA"),
        mos("p", n["AB"], "VDDA", n["A"], 0.3, 1.0),
        mos("p", n["A"], "VDDA", n["AB"], 0.3, 1.0),
        mos("p", n["SB"], "VDDA", n["Q"], 3.0, 0.4, 2),
        mos("p", "FRCB", "VDDA", n["Q"], 0.5, 0.4),
        mos("p", n["QB"], "VDDA", n["Q"], 0.5, 0.4),
        tap("p", "VDDA"),
        mos("p", "FRC", "VDDA", n["B1"], 6.0, 0.4, 4),
        mos("p", n["RB"], n["B1"], n["QB"], 6.0, 0.4, 4),
        mos("p", n["Q"], "VDDA", n["QB"], 0.5, 0.4),
    ]
    core_n = [
        mos("n", f"T{number}", "VSS", n["A"], 3.0, 0.45, 2),
        mos("n", f"TB{number}", "VSS", n["AB"], 3.0, 0.45, 2),
        mos("n", ckh, "VSS", n["T"], 2.0, 0.45, 2),
        mos("n", n["AB"], n["T"], n["X1"], 1.5, 0.45),
        mos("n", n["A"], n["T"], n["X2"], 1.5, 0.45),
        tap("n", "VSS"),
        mos("n", n["RB"], n["X1"], n["SB"], 1.0, 0.45),
        mos("n", n["SB"], n["X2"], n["RB"], 1.0, 0.45),
        mos("n", "FRCB", "VSS", n["Q2"], 1.5, 0.45),
        mos("n", n["SB"], n["Q2"], n["Q1"], 1.5, 0.45),
        mos("n", n["QB"], n["Q1"], n["Q"], 1.5, 0.45),
        tap("n", "VSS"),
        mos("n", n["RB"], "VSS", n["B2"], 1.5, 0.45),
        mos("n", "FRC", "VSS", n["B2"], 1.5, 0.45),
        mos("n", n["Q"], n["B2"], n["QB"], 1.5, 0.45),
        mos("n", n["Q"], "VSS", "VSS", 0.4 * spare, 0.45, spare),
        mos("n", n["QB"], "VSS", "VSS", 0.4 * spare, 0.45, spare),
    ]
    sp, sn = f"SP{number}", f"SN{number}"
    drive_n = [
        tap("n", "VSS"),
        mos("n", sp, "VSS", n["SPB"], 0.3 * units, 0.45, ng),
        mos("n", n["SPB"], "VSS", n["SPD"], 0.3 * units, 0.45, ng),
        mos("n", sn, "VSS", n["SNB"], 0.3 * units, 0.45, ng),
        mos("n", n["SNB"], "VSS", n["SND"], 0.3 * units, 0.45, ng),
        tap("n", "VSS"),
        mos("n", n["SND"], "VSS", sp, 0.3 * units, 0.45, ng),
        mos("n", n["SPD"], "VSS", sn, 0.3 * units, 0.45, ng),
        mos("n", n["Q"], "VSS", sp, 0.4 * units, 0.45, ng),
        mos("n", n["QB"], "VSS", sn, 0.4 * units, 0.45, ng),
    ]
    drive_p = [
        mos("p", n["Q"], "VDDA", n["P1"], 0.3 * units, 0.4, ng),
        mos("p", n["QB"], "VDDA", n["N1"], 0.3 * units, 0.4, ng),
        mos("p", n["SND"], n["P1"], sp, 0.4 * units, 0.4, ng),
        mos("p", n["SPD"], n["N1"], sn, 0.4 * units, 0.4, ng),
        tap("p", "VDDA"),
        mos("p", sp, "VDDA", n["SPB"], 0.3 * units, 0.4, ng),
        mos("p", n["SPB"], "VDDA", n["SPD"], 0.3 * units, 0.4, ng),
        mos("p", sn, "VDDA", n["SNB"], 0.3 * units, 0.4, ng),
        mos("p", n["SNB"], "VDDA", n["SND"], 0.3 * units, 0.4, ng),
        mos("p", n["Q"], "VDDA", "VDDA", 0.3 * spare, 0.4, spare),
        mos("p", n["QB"], "VDDA", "VDDA", 0.3 * spare, 0.4, spare),
        tap("p", "VDDA"),
    ]
    return [("n", clock_n), ("p", clock_p + core_p), ("n", core_n + drive_n), ("p", drive_p)]


def branch_slot(number):
    return ORDER.index(number) % GROUP == 1


# ==============================================================================
# Geometry of the row
# ==============================================================================
def switch_pins():
    """x of each cell's SP and SN pin on the array's bottom edge, and the switch row's ends."""
    total = sum(array.block_width(WEIGHTS[n]) for n in ORDER) + array.ROW_GAP * (len(ORDER) + 1)
    x = (array.WIDTH - total) / 2
    left, pins = x, {}
    for number in ORDER:
        x += array.ROW_GAP
        pins[number] = (snap(x + 0.3), snap(x + 2.7))
        x += array.block_width(WEIGHTS[number])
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
    """Draws the band at (x0, y0) and returns its Metal2 lines as (net, y, x_low, x_high)."""
    m1, lines = METAL[1], []
    if band["kind"] in ("ptap", "ntap"):
        size = 0.78 if band["kind"] == "ptap" else 1.0
        top.add(gdstk.Reference(devices[band["kind"]], (x0, y0)))
        x, y = x0 + size / 2, y0 + size + 0.55
        box(top, m1, x - 0.08, y0 + 0.2, x + 0.08, y)
        via(top, 1, x, y)
        return [(band["net"], y, x - 0.2, x + 0.2)]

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
    via(top, 1, first, y0 - 0.43)
    lines.append((band["gate"], y0 - 0.43, first - 0.2, last + 0.2))

    # strips up to two lines, even strips to the lower one
    for parity, net in ((0, band["even"]), (1, band["odd"])):
        y = y0 + finger + (0.55 if parity == 0 else 1.25)
        xs = [x0 + 0.15 + pitch * i for i in range(parity, count + 1, 2)]
        for x in xs:
            box(top, m1, x - 0.08, y0, x + 0.08, y)
            via(top, 1, x, y)
        lines.append((net, y, xs[0] - 0.2, xs[-1] + 0.2))
    return lines


# ==============================================================================
# Tracks: one vertical Metal3 line per net and slot, packed left to right
# ==============================================================================
def pack_tracks(needs, fixed):
    """needs: net -> (y_low, y_high). Returns net -> track index."""
    tracks = dict(fixed)
    ends = {index: [needs[net]] for net, index in fixed.items()}
    for net, (low, high) in sorted(needs.items(), key=lambda item: item[1][0]):
        if net in tracks:
            continue
        for index in range(TRACK_COUNT):
            if all(high + 0.8 < a or low - 0.8 > b for a, b in ends.get(index, [])):
                tracks[net] = index
                ends.setdefault(index, []).append((low, high))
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
    slot_x = {number: snap(row_left + pitch * i) for i, number in enumerate(ORDER)}
    slot_x["dummy"] = snap(row_left + pitch * len(ORDER))
    row_end = slot_x["dummy"] + pitch

    # rails in Metal4, over the bands that use them
    def gate_y(region, index):
        return band_y[(region, index)] - 0.43
    rails = {"VSS": [band_y[(0, 0)] + 1.0, y_bands + 0.6], "VDDA": [band_y[(1, 0)] + 1.2, y_bands + 2.0],
             "CKR": [gate_y(0, 2)], "FRCB": [gate_y(2, 8)], "FRC": [gate_y(2, 13)]}
    branch_y = gate_y(0, 1)
    wide = {"VSS": 0.5, "VDDA": 0.5}
    for net, ys in rails.items():
        for y in ys:
            half = wide.get(net, 0.2)
            box(top, METAL[4], row_left, y - half, row_end, y + half)
        label(top, 4, net, row_left, ys[0] - wide.get(net, 0.2), row_left + 1.0, ys[0] + wide.get(net, 0.2))

    y_slot_top = y_bands + 3.0
    jog_wires = []
    for number, bands in slots.items():
        x_slot = slot_x[number]
        needs, points = {}, []
        for r, (kind, members) in enumerate(bands):
            for i, band in enumerate(members):
                if band is None:
                    continue
                for net, y, low, high in draw_band(top, devices, band, x_slot + DEVICE_X, band_y[(r, i)]):
                    points.append((net, y, low, high))
        for net, y, _, _ in points:
            low, high = needs.get(net, (y, y))
            needs[net] = (min(low, y), max(high, y))
        for net, ys in rails.items():
            if net in needs:
                needs[net] = (min(needs[net][0], *ys), max(needs[net][1], *ys))
        for net in list(needs):
            if net.startswith("BR"):
                needs[net] = (min(needs[net][0], branch_y), max(needs[net][1], branch_y))
            if net.startswith("T"):
                needs[net] = (0.0, needs[net][1])
            if net.startswith("SP") or net.startswith("SN"):
                needs[net] = (needs[net][0], y_slot_top)
        branch = [net for net in needs if net.startswith("BR")]
        tracks = pack_tracks(needs, {branch[0]: 0})

        def track_x(net):
            return x_slot + TRACK_FIRST + TRACK_PITCH * tracks[net]

        for net, y, low, high in points:
            x = track_x(net)
            box(top, METAL[2], min(low, x - 0.2), y - 0.2, max(high, x + 0.2), y + 0.2)
            via(top, 2, x, y)
        for net, ys in list(rails.items()) + [(branch[0], [branch_y])]:
            if net in needs:
                for y in ys:
                    via(top, 3, track_x(net), y)
        for net, (low, high) in needs.items():
            x = track_x(net)
            if net.startswith("SP") or net.startswith("SN"):
                jog_wires.append((net, x, low))
                continue
            box(top, METAL[3], x - 0.15, low - 0.2, x + 0.15, high + 0.2)
            if net.startswith("T"):
                label(top, 3, net, x - 0.15, 0.0, x + 0.15, 0.5)
        slot_x[(number, "branch")] = track_x(branch[0])

    # branch lines in Metal4, one per group of four leaves, all of one length
    columns = ORDER + ["dummy"]
    for g in range(0, len(columns), GROUP):
        xs = [slot_x[(number, "branch")] for number in columns[g:g + GROUP]]
        box(top, METAL[4], min(xs) - 0.2, branch_y - 0.2, max(xs) + 0.2, branch_y + 0.2)

    # wells and thick oxide
    for kind, low, high in spans:
        if kind == "p":
            box(top, NWELL, row_left - 0.5, low - 0.3, row_end + 0.5, high + 0.3)
    y_top = draw_jogs(top, jog_wires, pins, y_slot_top)
    box(top, TGO, row_left - 0.5, 0.0, row_end + 0.5, y_bands)
    return top, y_top


def draw_jogs(top, wires, pins, y_start):
    """Each gate line from its slot track to its pin over one length of Metal2, padded with a
    stub where the jog is short, so that every line carries the same wire."""
    ends = {}
    for number, (x_sp, x_sn) in pins.items():
        ends[f"SP{number}"], ends[f"SN{number}"] = x_sp, x_sn
    span = max(abs(ends[net] - x) for net, x, _ in wires)

    # a wire whose track lies under another's pin column jogs below that one
    order, later = [], {net: set() for net, _, _ in wires}
    for net, x, _ in wires:
        for other, _, _ in wires:
            if other != net and abs(x - ends[other]) < 0.7:
                later[other].add(net)
    waiting = sorted(wires, key=lambda wire: wire[1])
    while waiting:
        for wire in waiting:
            if later[wire[0]] <= {w[0] for w in order}:
                order.append(wire)
                waiting.remove(wire)
                break
        else:
            sys.exit("rhoda_latches.py: the jogs cross")

    y_top = snap(y_start + 0.8 + JOG_PITCH * len(order) + 0.6)
    for level, (net, x, low) in enumerate(order):
        y = y_start + 0.8 + JOG_PITCH * level
        end = ends[net]
        step = 1 if end >= x else -1
        stub = end + step * (span - abs(end - x))
        box(top, METAL[3], x - 0.15, low - 0.2, x + 0.15, y + 0.2)
        via(top, 2, x, y)
        box(top, METAL[2], min(x, stub) - 0.2, y - 0.2, max(x, stub) + 0.2, y + 0.2)
        via(top, 2, end, y)
        box(top, METAL[3], end - 0.15, y - 0.2, end + 0.15, y_top)
        label(top, 3, net, end - 0.15, y_top - 0.5, end + 0.15, y_top)
    return y_top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=Path("build/layout/rhoda_latches.gds"))
    args = parser.parse_args()

    pins, _, _ = switch_pins()
    slots = {}
    for i, number in enumerate(ORDER):
        slots[number] = slot_bands(number, i // GROUP, False)
    slots["dummy"] = slot_bands(None, len(ORDER) // GROUP, True)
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
