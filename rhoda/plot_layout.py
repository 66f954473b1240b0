# ==============================================================================
# plot_layout.py   Datasheet plot of a drawn block
# ==============================================================================
"""usage: python3 -m rhoda.plot_layout --gds FILE.gds[@X,Y] [--gds ...] --out FILE.png

Each --gds is one block's top cell, placed with its origin at X,Y um (default 0,0)."""
import argparse
import sys
from pathlib import Path

from .plotting import pyplot, save

LAYERS = [((31, 0), "NWell", "#e8d870"), ((28, 0), "SalBlock", "#b08060"), ((1, 0), "Activ", "#2e9e4a"), ((5, 0), "GatPoly", "#d03030"),
          ((8, 0), "Metal1", "#3050d0"), ((10, 0), "Metal2", "#e08020"), ((30, 0), "Metal3", "#9040b0"),
          ((50, 0), "Metal4", "#20b0c0")]


def placed(text):
    path, _, at = text.partition("@")
    try:
        x, y = (float(v) for v in at.split(",")) if at else (0.0, 0.0)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not FILE.gds or FILE.gds@X,Y") from None
    return Path(path), x, y


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhoda.plot_layout")
    parser.add_argument("--gds", type=placed, action="append")
    parser.add_argument("--title")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    blocks = args.gds or [placed("build/layout/rhoda_array.gds")]
    import gdstk
    from matplotlib.collections import PolyCollection

    polygons, names = [], []
    for path, dx, dy in blocks:
        if not path.is_file():
            sys.exit(f"rhoda.plot_layout: no layout {path} (make layout)")
        top = gdstk.read_gds(str(path)).top_level()
        if len(top) != 1:
            sys.exit(f"rhoda.plot_layout: {path} holds {len(top)} top cells")
        for polygon in top[0].get_polygons():
            polygon.translate(dx, dy)
            polygons.append(polygon)
        names.append(top[0].name)
    corners = [p.bounding_box() for p in polygons]
    x0, y0 = min(c[0][0] for c in corners), min(c[0][1] for c in corners)
    x1, y1 = max(c[1][0] for c in corners), max(c[1][1] for c in corners)

    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6.5, 8) if y1 - y0 > x1 - x0 else (8, 8 * (y1 - y0) / (x1 - x0) + 1.2))
    for key, name, colour in LAYERS:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == key]
        ax.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none",
                                         alpha=0.15 if name == "NWell" else 0.45, label=name))
    ax.autoscale()
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(args.title or f"{', '.join(names)}, drawn (layout/{names[0]}.py)")
    ax.legend(loc="upper right", fontsize=7, framealpha=0.9)
    return save(fig, args.out, "rhoda.plot_layout")


if __name__ == "__main__":
    sys.exit(main())
