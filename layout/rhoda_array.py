#!/usr/bin/env python3
# ==============================================================================
# rhoda_array.py   Common-centroid drawing of the current-cell array
# ==============================================================================
"""usage: python3 layout/rhoda_array.py [--gds build/layout/rhoda_array.gds]
                                      [--tiles build/layout/rhoda_array_tiles.csv]"""
import argparse
import csv
import sys

import gdstk
from pathlib import Path

GRID = 16                # active tiles a side; one ring of dummies around them
TILE_W, TILE_H = 13.0, 14.0

# Unary cells T1..T15 (cells 4..18) take slots in this order. A slot a is the upper half of
# column a with the lower half of column 15 - a, so every slot is point-symmetric about the
# centre. The order keeps the running sum of a quadratic error along x near its end-point line.
UNARY_SLOTS = [3, 12, 2, 4, 13, 11, 1, 5, 14, 10, 6, 0, 9, 15, 8]
BINARY_SLOT = 7
# binary slot: upper half of column 7 (rows 8..15), lower half of column 8 (rows 0..7); a tile
# (r, 7) pairs with (15 - r, 8). Cells 3, 2, 1 take 4, 2 and 1 pairs, cell 0 and the spare
# dummy the pair nearest the centre.
BINARY_ROWS = {3: [15, 14, 13, 12], 2: [11, 10], 1: [9]}
DUMMY = -1


def placement():
    """cell[(row, col)] for the 16 x 16 active tiles; row 0 at the bottom."""
    cell = {}
    for index, slot in enumerate(UNARY_SLOTS):
        for r in range(8, 16):
            cell[(r, slot)] = 4 + index
        for r in range(0, 8):
            cell[(r, 15 - slot)] = 4 + index
    for number, rows in BINARY_ROWS.items():
        for r in rows:
            cell[(r, BINARY_SLOT)] = number
            cell[(15 - r, 15 - BINARY_SLOT)] = number
    cell[(8, BINARY_SLOT)] = 0
    cell[(7, 15 - BINARY_SLOT)] = DUMMY
    return cell


def check_placement(cell):
    counts = {}
    for value in cell.values():
        counts[value] = counts.get(value, 0) + 1
    want = {0: 1, 1: 2, 2: 4, 3: 8, DUMMY: 1, **{c: 16 for c in range(4, 19)}}
    if len(cell) != GRID * GRID or counts != want:
        sys.exit(f"rhoda_array.py: placement holds {counts}, expected {want}")
    for (r, c), value in cell.items():
        if value >= 4 and cell[(GRID - 1 - r, GRID - 1 - c)] != value:
            sys.exit(f"rhoda_array.py: unary cell {value} not symmetric at row {r}, column {c}")


def write_tiles(cell, path):
    """Tile centres relative to the array's centre, dummy ring included (cell -1)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    side = GRID + 2
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["cell", "row", "col", "x_um", "y_um"])
        for r in range(side):
            for c in range(side):
                value = cell.get((r - 1, c - 1), DUMMY)
                x = (c + 0.5 - side / 2) * TILE_W
                y = (r + 0.5 - side / 2) * TILE_H
                out.writerow([value, r, c, f"{x:.3f}", f"{y:.3f}"])


# ==============================================================================
# Layers and kit devices
# ==============================================================================
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}

UNIT = {"m1u": ("pmosHV", "2.7u", "4u", 1), "m6u": ("pmosHV", "10.4u", "1.15u", 1),
        "m7u": ("nmosHV", "0.87u", "9.3u", 1)}
WEIGHTS = [1, 2, 4, 8] + [16] * 15
CASCODE_FINGER, SWITCH_FINGER = 0.88, 0.78     # finger pitch of the PCells at l 0.5u and 0.4u


def draw_pcells(wanted, prefix):
    """The kit's PCells {name: (pcell, params)}, drawn by KLayout one at a time and read back as
    gdstk cells named prefix_name."""
    import os
    import tempfile
    base = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path[:0] = [str(base), str(base / "pycell4klayout-api/source/python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

    layout = pya.Layout()
    for name, (pcell, params) in wanted.items():
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            sys.exit(f"layout: the kit has no PCell {pcell} ({prefix})")
        holder = layout.create_cell(f"{prefix}_{name}")
        holder.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        holder.flatten(True)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "devices.gds"
        layout.write(str(path))
        library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    return {name: cells[f"{prefix}_{name}"] for name in wanted}


def kit_devices():
    wanted = {name: (pcell, {"w": w, "l": l, "ng": str(ng)}) for name, (pcell, w, l, ng) in UNIT.items()}
    wanted["ptap"] = ("ptap1", {})
    wanted["ntap"] = ("ntap1", {"w": "1u", "l": "1u"})
    for k in sorted(set(WEIGHTS)):
        wanted[f"cascode{k}"] = ("pmosHV", {"w": f"{2 * k}u", "l": "0.5u", "ng": str(k)})
        wanted[f"switch{k}"] = ("pmosHV", {"w": f"{0.5 * k:g}u", "l": "0.4u", "ng": str(k)})
    return draw_pcells(wanted, "rhoda")


# ==============================================================================
# Drawing primitives
# ==============================================================================
def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer[0], datatype=layer[1]))


def via(cell, level, x, y):
    """One via from metal level to level + 1, with 0.4 um pads on both."""
    box(cell, VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (level, level + 1):
        box(cell, METAL[metal], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def stack(cell, low, high, x, y):
    for level in range(low, high):
        via(cell, level, x, y)


def label(cell, level, name, x0, y0, x1, y1):
    box(cell, PIN[level], x0, y0, x1, y1)
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=TEXT[level][0], texttype=TEXT[level][1]))


def poly_contact(cell, x, y):
    """A gate contact on a 0.5 um poly pad, with its Metal1 pad."""
    box(cell, GATPOLY, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, METAL[1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# ==============================================================================
# Unit tile
# ==============================================================================
# Tile rows from the bottom: VSS and VB1 rails, M7u with its tap, the NWell with the VDDA
# rail, M1u and the tap, M6u under the VB2 rail. Rails and the G and A stubs are drawn by
# the array; the tile gives its G pad at G_PAD and its A pad at A_PAD on Metal2. The rails
# are 0.4 um wide, over the 0.39 um of the kit's M2.e, so VSS and VB1, which run side by side
# along the whole row, stand 0.24 um apart.
RAIL = {"VSS": (0.05, 0.45), "VB1": (0.69, 1.09), "VDDA": (5.0, 5.4), "VB2": (12.68, 13.08)}
A_PAD, G_PAD = (10.93, 8.0), (11.95, 10.3)
TRACK_X0, TRACK_PITCH = 2.4, 0.8


def rail_y(net):
    low, high = RAIL[net]
    return (low + high) / 2


def tile(devices, dummy):
    """One unit tile. A dummy ties every terminal of M1u and M6u to VDDA and of M7u to VSS."""
    cell = gdstk.Cell("rhoda_tile_dummy" if dummy else "rhoda_tile")
    m1 = METAL[1]

    # sink M7u and its substrate tap
    cell.add(gdstk.Reference(devices["m7u"], (1.6, 1.75)))
    cell.add(gdstk.Reference(devices["ptap"], (0.35, 1.6)))
    box(cell, m1, 0.49, 0.05, 0.99, 1.69)
    via(cell, 1, 0.74, 0.25)
    box(cell, m1, 0.49, 1.9, 1.83, 2.2)
    box(cell, GATPOLY, 6.0, 1.1, 6.5, 1.6)
    poly_contact(cell, 6.25, 0.95)
    if dummy:
        box(cell, m1, 6.05, 0.05, 6.45, 1.15)
        via(cell, 1, 6.25, 0.25)
        box(cell, m1, 1.67, 2.62, 1.83, 3.25)
        box(cell, m1, 11.35, 2.62, 11.51, 3.25)
        box(cell, m1, 1.67, 2.95, 11.51, 3.25)
    else:
        via(cell, 1, 6.25, 0.95)
        box(cell, m1, 11.35, 1.9, 12.1, 2.4)

    # NWell band, its tap and the VDDA rail
    box(cell, NWELL, 0.0, 3.9, TILE_W, 13.75)
    cell.add(gdstk.Reference(devices["ntap"], (1.0, 6.0)))
    box(cell, m1, 1.3, 5.0, 1.7, 6.05)
    via(cell, 1, 1.5, 5.2)

    # source M1u: source to VDDA, gate up to G
    cell.add(gdstk.Reference(devices["m1u"], (6.4, 6.6)))
    box(cell, m1, 6.47, 5.2, 6.63, 6.6)
    via(cell, 1, 6.55, 5.2)
    box(cell, GATPOLY, 8.0, 9.4, 8.5, 9.7)
    poly_contact(cell, 8.25, 9.85)
    box(cell, m1, 8.1, 9.65, 8.4, 11.43)
    if dummy:
        box(cell, m1, 10.85, 6.0, 11.01, 6.6)
        box(cell, m1, 6.47, 6.0, 11.01, 6.3)
    else:
        via(cell, 1, *A_PAD)

    # compensation M6u, turned so that its 10.4 um run along the tile
    cell.add(gdstk.Reference(devices["m6u"], (11.45, 11.2), rotation=1.5707963267948966))
    box(cell, GATPOLY, 11.55, 11.865, 11.8, 12.365)
    poly_contact(cell, 12.0, 12.115)
    box(cell, m1, 11.45, 11.27, 12.1, 11.43)
    if dummy:
        box(cell, m1, 11.8, 5.0, 12.1, 12.96)
        box(cell, m1, 11.45, 12.8, 12.1, 12.96)
        via(cell, 1, 11.95, 5.2)
    else:
        box(cell, m1, 11.8, 1.9, 12.1, 12.315)
        via(cell, 1, *G_PAD)
        for x in (2.0, 4.0, 6.0, 8.0, 10.0):
            via(cell, 1, x, 12.88)
    return cell


# ==============================================================================
# Cascode and switch row
# ==============================================================================
ROW_TOP = -29.5               # below the 38 trunks
ROW_GAP = 2.0                 # between blocks, with an NWell tap in each gap
BLOCK_ORDER = list(range(4, 12)) + [0, 1, 2, 3] + list(range(12, 19))
BUS = {"OUTP": ROW_TOP - 13.0, "OUTN": ROW_TOP - 15.5}
PIN_Y = ROW_TOP - 17.5
SHIELD_Y = ROW_TOP - 4.65


def block_width(k):
    return max(CASCODE_FINGER * k + 0.3, 3.4)


def draw_block(top, devices, number, x0):
    """Cascode M3 over the switches M2 (to OUTP) and M5 (to OUTN) of one cell, k fingers each."""
    k = WEIGHTS[number]
    y0, width, m1 = ROW_TOP, block_width(k), METAL[1]

    top.add(gdstk.Reference(devices[f"cascode{k}"], (x0, y0 - 4.0)))
    box(top, GATPOLY, x0 + 0.34, y0 - 1.82, x0 + CASCODE_FINGER * (k - 1) + 0.84, y0 - 1.42)
    box(top, m1, x0 + 0.34, y0 - 1.77, x0 + CASCODE_FINGER * (k - 1) + 0.84, y0 - 1.47)
    for i in range(k):
        x = x0 + 0.59 + CASCODE_FINGER * i
        box(top, CONT, x - 0.08, y0 - 1.70, x + 0.08, y0 - 1.54)
    via(top, 1, x0 + 0.59 + CASCODE_FINGER * (k // 2), y0 - 1.62)
    for i in range(k + 1):
        via(top, 1, x0 + 0.15 + CASCODE_FINGER * i, y0 - (2.5 if i % 2 == 0 else 3.5))
    box(top, METAL[2], x0, y0 - 3.7, x0 + width, y0 - 3.3)

    for device, ya, lines in ((f"switch{k}", y0 - 7.0, (5.4, 6.1)), (f"switch{k}", y0 - 10.5, (8.9, 9.6))):
        top.add(gdstk.Reference(devices[device], (x0, ya)))
        for i in range(k + 1):
            x = x0 + 0.15 + SWITCH_FINGER * i
            y = y0 - lines[i % 2]
            box(top, m1, x - 0.08, ya + 0.5, x + 0.08, y)
            via(top, 1, x, y)
        for line in lines:
            box(top, METAL[2], x0, y0 - line - 0.2, x0 + width, y0 - line + 0.2)
        box(top, GATPOLY, x0 + 0.34, ya - 0.58, x0 + SWITCH_FINGER * (k - 1) + 0.74, ya - 0.18)
        box(top, m1, x0 + 0.1, ya - 0.53, max(x0 + SWITCH_FINGER * (k - 1) + 0.74, x0 + 2.9), ya - 0.23)
        for i in range(k):
            x = x0 + 0.54 + SWITCH_FINGER * i
            box(top, CONT, x - 0.08, ya - 0.46, x + 0.08, ya - 0.30)

    # vertical Metal3: X, OUTP, OUTN and the two gates
    x_sp, x_x, x_p, x_n, x_sn = (x0 + 0.3 + 0.6 * i for i in range(5))
    for y in (3.5, 5.4, 8.9):
        via(top, 2, x_x, y0 - y)
    box(top, METAL[3], x_x - 0.15, y0 - 9.1, x_x + 0.15, y0 - 3.3)
    via(top, 2, x_p, y0 - 6.1)
    box(top, METAL[3], x_p - 0.15, BUS["OUTP"] - 0.2, x_p + 0.15, y0 - 5.9)
    via(top, 3, x_p, BUS["OUTP"])
    via(top, 2, x_n, y0 - 9.6)
    box(top, METAL[3], x_n - 0.15, BUS["OUTN"] - 0.2, x_n + 0.15, y0 - 9.4)
    via(top, 3, x_n, BUS["OUTN"])
    for x, y, name in ((x_sp, y0 - 7.38, f"SP{number}"), (x_sn, y0 - 10.88, f"SN{number}")):
        stack(top, 1, 3, x, y)
        box(top, METAL[3], x - 0.15, PIN_Y, x + 0.15, y)
        label(top, 3, name, x - 0.15, PIN_Y, x + 0.15, PIN_Y + 0.5)
    return width


# ==============================================================================
# Array
# ==============================================================================
SIDE = GRID + 2
WIDTH, HEIGHT = SIDE * TILE_W, SIDE * TILE_H
STRAP_NETS = ["VSS", "VB1", "VDDA", "VB2"]
TRUNK_Y0, TRUNK_PITCH = -1.5, 0.7


def trunk_y(number, kind):
    return TRUNK_Y0 - TRUNK_PITCH * (2 * number + (kind == "A"))


def column_tracks(cell):
    """Metal3 tracks of each active column: (cell, kind) -> x, cells in order from the top."""
    tracks = {}
    for c in range(GRID):
        order = []
        for r in reversed(range(GRID)):
            value = cell[(r, c)]
            if value != DUMMY and value not in order:
                order.append(value)
        x_left = (c + 1) * TILE_W
        for index, value in enumerate(order):
            for offset, kind in enumerate(("G", "A")):
                tracks[(c, value, kind)] = x_left + TRACK_X0 + TRACK_PITCH * (2 * index + offset)
    return tracks


def draw(devices, cell):
    top = gdstk.Cell("rhoda_array")
    tiles = {False: tile(devices, False), True: tile(devices, True)}

    # tiles and their rails
    for r in range(SIDE):
        for c in range(SIDE):
            value = cell.get((r - 1, c - 1), DUMMY)
            top.add(gdstk.Reference(tiles[value == DUMMY], (c * TILE_W, r * TILE_H)))
        for net, (low, high) in RAIL.items():
            box(top, METAL[2], -0.6, r * TILE_H + low, WIDTH + 0.6, r * TILE_H + high)
    box(top, TGO, -0.6, 0.3, WIDTH + 0.6, HEIGHT)

    # bias and supply grid: a Metal4 strap on every tile boundary
    for b in range(SIDE + 1):
        net, x = STRAP_NETS[b % 4], b * TILE_W
        bottom = ROW_TOP - 0.6 if net == "VDDA" else 0.0
        box(top, METAL[4], x - 0.3, bottom, x + 0.3, HEIGHT)
        for r in range(SIDE):
            stack(top, 2, 4, x, r * TILE_H + rail_y(net))
        if net == "VDDA":
            stack(top, 2, 4, x, ROW_TOP - 0.6)
        if b < 4:
            label(top, 4, net, x - 0.3, HEIGHT - 0.6, x + 0.3, HEIGHT)

    # G and A of each tile to its column's Metal3 tracks, the tracks to the trunks
    tracks = column_tracks(cell)
    reach = {}
    for (r, c), value in cell.items():
        if value == DUMMY:
            continue
        x_tile, y_tile = (c + 1) * TILE_W, (r + 1) * TILE_H
        for kind, (px, py) in (("G", G_PAD), ("A", A_PAD)):
            x = tracks[(c, value, kind)]
            box(top, METAL[2], x - 0.2, y_tile + py - 0.2, x_tile + px, y_tile + py + 0.2)
            via(top, 2, x, y_tile + py)
            reach[(c, value, kind)] = max(reach.get((c, value, kind), -1e9), y_tile + py)
    spans = {}
    for (c, value, kind), x in tracks.items():
        y = trunk_y(value, kind)
        box(top, METAL[3], x - 0.15, y - 0.2, x + 0.15, reach[(c, value, kind)] + 0.2)
        via(top, 2, x, y)
        spans.setdefault((value, kind), []).append(x)

    # cascode row, each cell's A trunk dropped to its block
    forbidden = [x for x in tracks.values()] + [b * TILE_W for b in range(SIDE + 1)]
    total = sum(block_width(WEIGHTS[n]) for n in BLOCK_ORDER) + ROW_GAP * (len(BLOCK_ORDER) + 1)
    x = (WIDTH - total) / 2
    row_left = x
    for number in BLOCK_ORDER:
        draw_ntap(top, devices, x + ROW_GAP / 2)
        x += ROW_GAP
        width = draw_block(top, devices, number, x)
        drop = free_x(x + width / 2, forbidden)
        y = trunk_y(number, "A")
        box(top, METAL[3], drop - 0.15, ROW_TOP - 2.7, drop + 0.15, y + 0.2)
        via(top, 2, drop, y)
        via(top, 2, drop, ROW_TOP - 2.5)
        box(top, METAL[2], min(x, drop - 0.2), ROW_TOP - 2.7, max(x + width, drop + 0.2), ROW_TOP - 2.3)
        spans[(number, "A")].append(drop)
        x += width
    draw_ntap(top, devices, x + ROW_GAP / 2)
    row_right = x + ROW_GAP

    # VDDA shield between the cascodes and the OUTP switches. Without it the SP gates alone
    # couple to VCAS (1.2 fF over the row, SN lies beyond the side halo), so a full-scale step
    # kicked VCAS by 3 mV, and the output took 36 ns to recover.
    box(top, METAL[1], row_left, SHIELD_Y - 0.17, row_right, SHIELD_Y + 0.17)
    box(top, GATPOLY, row_left, SHIELD_Y - 0.15, row_right, SHIELD_Y + 0.15)
    for i in range(int((row_right - row_left - 0.4) / 2.0) + 1):
        x = row_left + 0.2 + 2.0 * i
        box(top, CONT, x - 0.08, SHIELD_Y - 0.08, x + 0.08, SHIELD_Y + 0.08)

    for (value, kind), xs in spans.items():
        y = trunk_y(value, kind)
        box(top, METAL[2], min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)

    # row wells, VDDA and VCAS lines, output buses
    box(top, NWELL, row_left - 0.5, ROW_TOP - 12.0, row_right + 0.5, ROW_TOP - 0.2)
    box(top, TGO, row_left - 0.5, ROW_TOP - 12.0, row_right + 0.5, ROW_TOP - 0.2)
    box(top, METAL[2], row_left, ROW_TOP - 0.8, row_right, ROW_TOP - 0.4)
    box(top, METAL[2], row_left, ROW_TOP - 1.82, row_right, ROW_TOP - 1.42)
    label(top, 2, "VCAS", row_left, ROW_TOP - 1.82, row_left + 0.4, ROW_TOP - 1.42)
    for net, y in BUS.items():
        box(top, METAL[4], row_left, y - 0.75, row_right, y + 0.75)
        label(top, 4, net, row_left, y - 0.75, row_left + 1.0, y + 0.75)
    return top


def draw_ntap(top, devices, x):
    top.add(gdstk.Reference(devices["ntap"], (x - 0.5, ROW_TOP - 4.0)))
    box(top, METAL[1], x - 0.2, SHIELD_Y - 0.17, x + 0.2, ROW_TOP - 0.6)
    via(top, 1, x, ROW_TOP - 0.6)


def free_x(x, forbidden, clearance=0.7):
    """The nearest x to the given one that keeps a Metal3 drop clear of tracks and straps."""
    for step in range(400):
        for candidate in (x + 0.05 * step, x - 0.05 * step):
            if all(abs(candidate - f) >= clearance for f in forbidden):
                return snap(candidate)
    sys.exit("rhoda_array.py: no room for a trunk drop")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=Path("build/layout/rhoda_array.gds"))
    parser.add_argument("--tiles", type=Path, default=Path("build/layout/rhoda_array_tiles.csv"))
    args = parser.parse_args()
    cell = placement()
    check_placement(cell)
    library = gdstk.Library("rhoda_array", unit=1e-6, precision=1e-9)
    devices = kit_devices()
    top = draw(devices, cell)
    library.add(top, *top.dependencies(True))
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    partial = args.gds.with_suffix(".partial.gds")
    library.write_gds(str(partial))
    partial.replace(args.gds)
    write_tiles(cell, args.tiles)
    print(f"rhoda_array.py: wrote {args.gds} ({WIDTH:.0f} x {HEIGHT - PIN_Y:.0f} um)")


if __name__ == "__main__":
    main()
