#!/usr/bin/env python3
# ==============================================================================
# write_lef.py   LEF abstract of a drawn block from its GDS
# ==============================================================================
"""usage: python3 layout/write_lef.py GDS CELL OUT.lef"""
import sys
from pathlib import Path

import gdstk

# kit routing layers: GDS layer number -> tech LEF name
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5",
          126: "TopMetal1", 134: "TopMetal2"}
DRAWING = 0
GRID = 0.005


class LefError(Exception):
    pass


def read_cell(gds, name):
    if not gds.is_file():
        raise LefError(f"no GDS {gds}")
    try:
        library = gdstk.read_gds(str(gds))
    except Exception as error:                 # gdstk raises plain errors on a damaged file
        raise LefError(f"{gds} is not a readable GDS ({error})") from None
    for cell in library.cells:
        if cell.name == name:
            return cell
    raise LefError(f"{gds} has no cell {name}")


def metal_shapes(cell):
    """Drawn metal of the flattened cell: layer -> polygons."""
    shapes = {layer: [] for layer in METALS}
    for polygon in cell.get_polygons():
        if polygon.layer in METALS and polygon.datatype == DRAWING:
            shapes[polygon.layer].append(polygon)
    return shapes


def pin_shapes(cell, shapes):
    """For each labelled port, the drawn shapes of the metal its label sits on that make up
    the label's piece of that metal: name -> [(layer, polygon)]."""
    pins, pieces = {}, {}
    for text in cell.labels:
        if text.layer not in METALS:
            continue
        if text.layer not in pieces:
            pieces[text.layer] = gdstk.boolean(shapes[text.layer], [], "or")
        under = [piece for piece in pieces[text.layer] if gdstk.inside([text.origin], piece)[0]]
        if not under:
            raise LefError(f"label {text.text} at {tuple(text.origin)} sits on no "
                           f"{METALS[text.layer]}")
        (ux0, uy0), (ux1, uy1) = under[0].bounding_box()
        for polygon in shapes[text.layer]:
            (px0, py0), (px1, py1) = polygon.bounding_box()
            if px0 > ux1 or px1 < ux0 or py0 > uy1 or py1 < uy0:
                continue
            if gdstk.boolean(polygon, under, "and"):
                pins.setdefault(text.text, []).append((text.layer, polygon))
    if not pins:
        raise LefError(f"cell {cell.name} has no label on metal")
    return pins


def rectangle(polygon):
    """The corners of an axis-parallel rectangle, or None for any other shape."""
    (x0, y0), (x1, y1) = polygon.bounding_box()
    corners = [(x, y) for x in (x0, x1) for y in (y0, y1)]
    if len(polygon.points) != 4:
        return None
    for x, y in polygon.points:
        if not any(abs(x - cx) < 1e-6 and abs(y - cy) < 1e-6 for cx, cy in corners):
            return None
    return (x0, y0, x1, y1)


def number(value):
    return f"{round(value / GRID) * GRID:.3f}"


def geometry(lines, entries, indent):
    """LAYER blocks with a RECT or POLYGON for each shape."""
    by_layer = {}
    for layer, polygon in entries:
        by_layer.setdefault(layer, []).append(polygon)
    for layer in sorted(by_layer, key=lambda item: list(METALS).index(item)):
        lines.append(f"{indent}LAYER {METALS[layer]} ;")
        for polygon in by_layer[layer]:
            box = rectangle(polygon)
            if box:
                x0, y0, x1, y1 = box
                lines.append(f"{indent}  RECT {number(x0)} {number(y0)} {number(x1)} {number(y1)} ;")
            else:
                points = " ".join(f"{number(x)} {number(y)}" for x, y in polygon.points)
                lines.append(f"{indent}  POLYGON {points} ;")


def use(name):
    if name.upper().startswith("VSS"):
        return "GROUND"
    if name.upper().startswith("VDD"):
        return "POWER"
    return "SIGNAL"


def write_lef(gds, name, out):
    cell = read_cell(gds, name)
    box = cell.bounding_box()
    if box is None:
        raise LefError(f"cell {name} in {gds} is empty")
    (x0, y0), (x1, y1) = box
    shapes = metal_shapes(cell)
    pins = pin_shapes(cell, shapes)
    taken = {id(polygon) for entries in pins.values() for _, polygon in entries}

    # Shapes keep the cell's own coordinates. ORIGIN is the shift that brings the bounding
    # box's lower-left corner to the placement point.
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {name} ;",
             f"  ORIGIN {number(-x0)} {number(-y0)} ;",
             f"  SIZE {number(x1 - x0)} BY {number(y1 - y0)} ;"]
    for pin in sorted(pins):
        lines += [f"  PIN {pin}", "    DIRECTION INOUT ;", f"    USE {use(pin)} ;", "    PORT"]
        geometry(lines, pins[pin], "      ")
        lines += ["    END", f"  END {pin}"]
    obstructions = [(layer, polygon) for layer, polygons in shapes.items()
                    for polygon in polygons if id(polygon) not in taken]
    if obstructions:
        lines.append("  OBS")
        geometry(lines, obstructions, "    ")
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]

    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_suffix(".partial")
    partial.write_text("\n".join(lines))
    partial.replace(out)
    return len(pins), len(obstructions), (x1 - x0, y1 - y0)


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__.strip())
    gds, name, out = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3])
    try:
        count, blocked, (width, height) = write_lef(gds, name, out)
    except LefError as error:
        sys.exit(f"write_lef.py: {error}")
    print(f"write_lef.py: wrote {out} ({width:.2f} x {height:.2f} um, {count} pins, "
          f"{blocked} obstruction shapes)")


if __name__ == "__main__":
    main()
