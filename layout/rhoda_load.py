#!/usr/bin/env python3
# ==============================================================================
# rhoda_load.py   Interleaved rppd strings of the two output loads
# ==============================================================================
"""usage: python3 layout/rhoda_load.py [--gds build/layout/rhoda_load.gds]"""
import argparse
import math
import sys

import gdstk
from pathlib import Path

from rhoda_array import draw_pcells

SEGMENT_W, SEGMENT_L = "22.58u", "5.16u"     # as in ip/rhoda_load.spice

# Segments from left to right, dummies at both ends. OUTP takes 1, 4, 6, 7 and OUTN 2, 3, 5, 8
# (A B B A B A A B), so the two loads share their centroid and their second moment, and each
# string is the other turned by 180 degrees about the centre.
ORDER = "DPNNPNPPND"
STRING = {"P": "OUTP", "N": "OUTN"}
GAP = 1.0                                    # between segment outlines

# Metal2 straps the heads, Metal3 carries the tracks, Metal4 the VSS return
STUB_W, TRACK_W = 1.0, 2.0
TRACK_IN, TRACK_OUT = 2.2, 5.2               # track centres beyond the row's edge
TAP_W, TAP_L = 1.0, 20.0                     # substrate tap strip at each end
TAP_X0 = 0.5                                 # from the cell's edge


# ==============================================================================
# Layers and kit devices
# ==============================================================================
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}


def kit_devices():
    """The rppd segment and the tap strip, drawn by KLayout one at a time, as gdstk cells."""
    wanted = {"segment": ("rppd", {"w": SEGMENT_W, "l": SEGMENT_L, "b": "0"}),
              "tap": ("ptap1", {"w": f"{TAP_W:g}u", "l": f"{TAP_L:g}u"})}
    devices = draw_pcells(wanted, "rhoda_load")
    for cell in devices.values():
        # The PCells' texts (the value, sub!) would name nets in the extraction: drop them,
        # with the unlabelled pin shapes.
        for text in list(cell.labels):
            cell.remove(text)
        for shape in list(cell.polygons):
            if (shape.layer, shape.datatype) == PIN[1]:
                cell.remove(shape)
    return devices


# ==============================================================================
# Drawing primitives
# ==============================================================================
def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer[0], datatype=layer[1]))


def vias(cell, level, x0, y0, x1, y1):
    """Vias from metal level to level + 1 filling a rectangle that both metals cover."""
    size, pitch, margin = 0.19, 0.48, 0.1
    columns = max(1, int((abs(x1 - x0) - 2 * margin - size) / pitch) + 1)
    rows = max(1, int((abs(y1 - y0) - 2 * margin - size) / pitch) + 1)
    xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
    for i in range(columns):
        for j in range(rows):
            x = xc + (i - (columns - 1) / 2) * pitch
            y = yc + (j - (rows - 1) / 2) * pitch
            box(cell, VIA[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, level, name, x0, y0, x1, y1):
    box(cell, PIN[level], x0, y0, x1, y1)
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=TEXT[level][0], texttype=TEXT[level][1]))


# ==============================================================================
# Segment row
# ==============================================================================
def rotated(device):
    """The device turned by 90 degrees and moved so that its outline starts at (0, 0)."""
    reference = gdstk.Reference(device, rotation=math.pi / 2)
    (x0, y0), (x1, y1) = reference.bounding_box()
    reference.origin = (-x0, -y0)
    return reference, x1 - x0, y1 - y0


def segment_heads(device):
    """x centres of the two Metal1 heads, and their y span, in the turned segment."""
    reference, _, _ = rotated(device)
    heads = []
    for shape in reference.get_polygons():
        if (shape.layer, shape.datatype) == METAL[1]:
            (x0, y0), (x1, y1) = shape.bounding_box()
            heads.append(((x0 + x1) / 2, y0, y1))
    if len(heads) != 2:
        sys.exit(f"rhoda_load.py: the rppd PCell has {len(heads)} Metal1 heads, expected 2")
    heads.sort()
    return [x for x, _, _ in heads], (max(y for _, y, _ in heads), min(y for _, _, y in heads))


def strings():
    """Each output's segments in the order its current flows, from the output to VSS."""
    positions = {net: [i for i, kind in enumerate(ORDER) if kind == key] for key, net in STRING.items()}
    last = len(ORDER) - 1
    if ORDER[0] != "D" or ORDER[-1] != "D" or len(positions["OUTP"]) != len(positions["OUTN"]):
        sys.exit(f"rhoda_load.py: order {ORDER} lacks its end dummies or equal strings")
    if sorted(last - i for i in positions["OUTP"]) != positions["OUTN"]:
        sys.exit(f"rhoda_load.py: order {ORDER} is not point-symmetric")
    return {"OUTP": positions["OUTP"], "OUTN": positions["OUTN"][::-1]}


def draw(devices):
    """Each string is wired by the same drawing, OUTP's above the row and OUTN's turned by
    180 degrees about the centre, so both see the same wire lengths, metals and vias."""
    chains = strings()
    reference, seg_x, seg_y = rotated(devices["segment"])
    heads, (head_y0, head_y1) = segment_heads(devices["segment"])
    pitch = seg_x + GAP
    row_x0 = TAP_X0 + TAP_W + GAP
    row_x1 = row_x0 + len(ORDER) * pitch - GAP
    width = row_x1 + GAP + TAP_W + TAP_X0
    track_in, track_out = seg_y + TRACK_IN, seg_y + TRACK_OUT
    centre = (width / 2, seg_y / 2)
    last = len(ORDER) - 1

    def head_x(index, side):
        return row_x0 + index * pitch + heads[side]

    def wiring(net, chain):
        """One string's wiring in its own frame, where its chain runs left to right."""
        half = gdstk.Cell(f"rhoda_load_{net.lower()}")

        def stub(x, y_track):
            box(half, METAL[2], x - STUB_W / 2, head_y1 - 1.0, x + STUB_W / 2, y_track + TRACK_W / 2)
            vias(half, 2, x - STUB_W / 2, y_track - TRACK_W / 2, x + STUB_W / 2, y_track + TRACK_W / 2)

        def track(x0, x1, y):
            box(half, METAL[3], x0 - STUB_W / 2, y - TRACK_W / 2, x1 + STUB_W / 2, y + TRACK_W / 2)

        # from the left edge to the first left head, each right head to the next left head,
        # the last right head to VSS on the outer track
        x_first = head_x(chain[0], 0)
        stub(x_first, track_in)
        box(half, METAL[3], 0.0, track_in - TRACK_W / 2, x_first + STUB_W / 2, track_in + TRACK_W / 2)
        for a, b in zip(chain, chain[1:]):
            x0, x1 = head_x(a, 1), head_x(b, 0)
            stub(x0, track_in)
            stub(x1, track_in)
            track(x0, x1, track_in)
        stub(head_x(chain[-1], 1), track_out)

        # VSS on the outer track: the string's end, the right dummy and the right tap strip
        for side in (0, 1):
            stub(head_x(last, side), track_out)
        x_tap = row_x1 + GAP + TAP_W / 2
        tap_top = (seg_y + TAP_L) / 2
        half.add(gdstk.Reference(devices["tap"], (x_tap - TAP_W / 2, (seg_y - TAP_L) / 2)))
        box(half, METAL[1], x_tap - 0.42, tap_top - 2.0, x_tap + 0.42, tap_top)
        vias(half, 1, x_tap - 0.42, tap_top - 2.0, x_tap + 0.42, tap_top)
        box(half, METAL[2], x_tap - STUB_W / 2, tap_top - 2.0, x_tap + STUB_W / 2, track_out + TRACK_W / 2)
        vias(half, 2, x_tap - STUB_W / 2, track_out - TRACK_W / 2, x_tap + STUB_W / 2, track_out + TRACK_W / 2)
        track(centre[0] - TRACK_W / 2 + STUB_W / 2, x_tap, track_out)

        # VSS return: Metal4 from the outer track down to the centre of the cell
        box(half, METAL[4], centre[0] - TRACK_W / 2, centre[1], centre[0] + TRACK_W / 2, track_out + TRACK_W / 2)
        vias(half, 3, centre[0] - TRACK_W / 2, track_out - TRACK_W / 2, centre[0] + TRACK_W / 2,
             track_out + TRACK_W / 2)

        # Metal2 straps over the heads of the string and of the right dummy
        for index in chain + [last]:
            for side in (0, 1):
                x = head_x(index, side)
                box(half, METAL[2], x - 0.2, head_y0, x + 0.2, head_y1)
                vias(half, 1, x - 0.15, head_y0, x + 0.15, head_y1)
        return half

    top = gdstk.Cell("rhoda_load")
    for index in range(len(ORDER)):
        top.add(gdstk.Reference(devices["segment"], (row_x0 + index * pitch + reference.origin[0],
                                                     reference.origin[1]), rotation=math.pi / 2))
    top.add(gdstk.Reference(wiring("OUTP", chains["OUTP"])))
    top.add(gdstk.Reference(wiring("OUTN", [last - i for i in chains["OUTN"]]), (width, seg_y),
                            rotation=math.pi))
    top.flatten()

    # pins: OUTP and OUTN at the outer ends of their inner tracks, VSS at the centre
    label(top, 3, "OUTP", 0.0, track_in - TRACK_W / 2, 1.0, track_in + TRACK_W / 2)
    label(top, 3, "OUTN", width - 1.0, seg_y - track_in - TRACK_W / 2, width, seg_y - track_in + TRACK_W / 2)
    label(top, 4, "VSS", centre[0] - TRACK_W / 2, centre[1] - 1.0, centre[0] + TRACK_W / 2, centre[1] + 1.0)
    return top


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=Path("build/layout/rhoda_load.gds"))
    args = parser.parse_args()
    library = gdstk.Library("rhoda_load", unit=1e-6, precision=1e-9)
    top = draw(kit_devices())
    library.add(top)
    (x0, y0), (x1, y1) = top.bounding_box()
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    partial = args.gds.with_suffix(".partial.gds")
    library.write_gds(str(partial))
    partial.replace(args.gds)
    print(f"rhoda_load.py: wrote {args.gds} ({x1 - x0:.1f} x {y1 - y0:.1f} um)")


if __name__ == "__main__":
    main()
