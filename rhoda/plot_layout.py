# ==============================================================================
# plot_layout.py   Datasheet plot of a drawn block
# ==============================================================================
"""usage: python3 -m rhoda.plot_layout --gds build/layout/rhoda_array.gds --out FILE.png
"""
import argparse
import sys
from pathlib import Path

from .plotting import pyplot, save

LAYERS = [((31, 0), "NWell", "#e8d870"), ((1, 0), "Activ", "#2e9e4a"), ((5, 0), "GatPoly", "#d03030"),
          ((8, 0), "Metal1", "#3050d0"), ((10, 0), "Metal2", "#e08020"), ((30, 0), "Metal3", "#9040b0"),
          ((50, 0), "Metal4", "#20b0c0")]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhoda.plot_layout")
    parser.add_argument("--gds", default="build/layout/rhoda_array.gds")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        sys.exit(f"rhoda.plot_layout: no layout {args.gds} (make layout)")
    import gdstk
    from matplotlib.collections import PolyCollection

    top = gdstk.read_gds(args.gds).top_level()
    if len(top) != 1:
        sys.exit(f"rhoda.plot_layout: {args.gds} holds {len(top)} top cells")
    polygons = top[0].get_polygons()
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6.5, 8))
    for key, name, colour in LAYERS:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == key]
        ax.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none",
                                         alpha=0.15 if name == "NWell" else 0.45, label=name))
    ax.autoscale()
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"{top[0].name}, drawn (layout/{top[0].name}.py)")
    ax.legend(loc="upper right", fontsize=7, framealpha=0.9)
    return save(fig, args.out, "rhoda.plot_layout")


if __name__ == "__main__":
    sys.exit(main())
