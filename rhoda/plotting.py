# ==============================================================================
# plotting.py   Shared set-up of the datasheet plots
# ==============================================================================
from pathlib import Path


def pyplot():
    """matplotlib.pyplot on the Agg back end (no display)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(fig, out, prog):
    """Write fig as a small PNG at out, making its folder, and say so."""
    fig.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=90)
    print(f"{prog}: wrote {out}")
    return 0
