#!/usr/bin/env python3
# ==============================================================================
# gradient.py   Array linearity under a linear temperature gradient
# ==============================================================================
"""Linearity of the tile-expanded array under a linear temperature gradient.

usage: python3 runs/gradient.py [--tiles build/layout/rhoda_array_tiles.csv] [--delta 5]
                                [--out build/runs/gradient]

DELTA is the temperature difference in K between the outermost tile centres, dummy ring
included, across the width, across the height or from corner to corner. The array's centre
stays at 27 C. The figures are printed as name = value and kept in OUT with the decks.
"""
import argparse
import concurrent.futures
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from rhoda.linearity import from_file  # noqa: E402
from rhoda.wrdata import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
ARRAY = ROOT / "ip/rhoda_array.spice"
BENCH = ROOT / "benches/linearity.sp"
RUN_DECK = ROOT / "runs/run_deck.py"
TILE_ROLES = ("xm1", "xm6", "xm7")
GATE_LINE_ROLES = ("xm6", "xm7")
DUMMY = -1
HEADER = ["cell", "row", "col", "x_um", "y_um"]
# uncompensated: every M1u gate on one gate line from a single M6/M7 pair at 27 C
VARIANTS = ("compensated", "uncompensated")
# uniform: 1 K on every tile, each variant's temperature coefficient at fixed bias
CASES = ("none", "width", "height", "diagonal", "uniform")
UNIFORM_K = 1.0
JOBS = 2


def fail(message):
    sys.exit(f"gradient.py: {message}")


# ==============================================================================
# Netlist reading
# ==============================================================================
def spice_lines(text):
    """Logical lines with '+' continuations joined and comments removed."""
    lines = []
    for raw in text.split("\n"):
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt(lines, name):
    """Header words and body lines of one .subckt."""
    start = next((i for i, l in enumerate(lines) if re.match(rf"\.subckt\s+{name}\b", l, re.I)), None)
    if start is None:
        fail(f"{ARRAY}: no subckt {name}")
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        fail(f"{ARRAY}: subckt {name} has no .ends")
    return lines[start].split()[2:], lines[start + 1:end]


def read_array(path):
    """Ports of rhoda_array, its cells (index -> nodes, weight), and rhoda_cell's devices."""
    lines = spice_lines(path.read_text())
    array_ports, array_body = subckt(lines, "rhoda_array")
    cell_header, cell_body = subckt(lines, "rhoda_cell")
    cell_ports = [word for word in cell_header if "=" not in word]

    cells = {}
    for line in array_body:
        words = line.split()
        match = re.fullmatch(r"xc(\d+)", words[0], re.I)
        weight = re.fullmatch(r"k=(\d+)", words[-1])
        if not match or words[-2] != "rhoda_cell" or not weight or len(words) != len(cell_ports) + 3:
            fail(f"{path}: unexpected line in rhoda_array: {line}")
        cells[int(match[1])] = (dict(zip(cell_ports, words[1:-2])), int(weight[1]))

    devices = []
    for line in cell_body:
        words = line.split()
        if "m={k}" not in words:
            fail(f"{path}: rhoda_cell device without m={{k}}: {line}")
        devices.append((words[0].lower(), words[1:5], words[5], [w for w in words[6:] if w != "m={k}"]))
    roles = {device[0] for device in devices}
    if not set(TILE_ROLES) <= roles:
        fail(f"{path}: rhoda_cell lacks a tile device of {TILE_ROLES}")
    return array_ports, cells, devices


# ==============================================================================
# Tile map
# ==============================================================================
def read_tiles(path, weights):
    """Active tiles as (cell, row, col, x, y); the map is checked whole before anything is written."""
    if not path.is_file():
        fail(f"no tile map {path}: run python3 layout/rhoda_array.py --tiles {path}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [word.strip() for word in rows[0]] != HEADER:
        fail(f"{path}: the first line must be {','.join(HEADER)}")
    tiles, seen = [], set()
    for number, row in enumerate(rows[1:], 2):
        if not row or not "".join(row).strip():
            continue
        if len(row) != len(HEADER):
            fail(f"{path}:{number}: {len(row)} fields, expected {len(HEADER)}")
        try:
            cell, grid_row, grid_col = (int(word) for word in row[:3])
            x, y = (float(word) for word in row[3:])
        except ValueError:
            fail(f"{path}:{number}: not a tile: {','.join(row)}")
        if not (math.isfinite(x) and math.isfinite(y)):
            fail(f"{path}:{number}: a position is not finite")
        if cell != DUMMY and cell not in weights:
            fail(f"{path}:{number}: cell {cell} is not in the array")
        if (grid_row, grid_col) in seen:
            fail(f"{path}:{number}: tile at row {grid_row}, column {grid_col} is listed twice")
        seen.add((grid_row, grid_col))
        tiles.append((cell, grid_row, grid_col, x, y))
    grid_rows, grid_cols = {t[1] for t in tiles}, {t[2] for t in tiles}
    if len(tiles) != len(grid_rows) * len(grid_cols):
        fail(f"{path}: {len(tiles)} tiles do not fill a grid of {len(grid_rows)} rows and {len(grid_cols)} columns")
    counts = {cell: sum(1 for t in tiles if t[0] == cell) for cell in weights}
    wrong = {cell: (counts[cell], weight) for cell, weight in weights.items() if counts[cell] != weight}
    if wrong:
        fail(f"{path}: tiles per cell (found, weight): {wrong}")
    xs, ys = [t[3] for t in tiles], [t[4] for t in tiles]
    if max(xs) - min(xs) <= 0 or max(ys) - min(ys) <= 0:
        fail(f"{path}: the tiles span no area")
    return [t for t in tiles if t[0] != DUMMY], (max(xs) - min(xs), max(ys) - min(ys))


def gradient(case, delta, span):
    """Temperature slope (K/um in x, K/um in y) and common offset (K) of a case."""
    width, height = span
    if case == "none":
        return 0.0, 0.0, 0.0
    if case == "uniform":
        return 0.0, 0.0, UNIFORM_K
    if case == "width":
        return delta / width, 0.0, 0.0
    if case == "height":
        return 0.0, delta / height, 0.0
    # corner to corner: the slope lies along the diagonal and its two ends differ by delta
    scale = delta / (width ** 2 + height ** 2)
    return scale * width, scale * height, 0.0


# ==============================================================================
# Expanded array
# ==============================================================================
def device_line(name, nodes, model, params, mult, offset):
    return f"{name} {' '.join(nodes)} {model} {' '.join(params)} m={mult} trise={offset:.6f}"


def expanded_array(array_ports, cells, devices, tiles, slope, variant):
    """rhoda_array with every tile's M1u, M6u and M7u its own device at its own temperature."""
    lines = [f".subckt rhoda_array {' '.join(array_ports)}"]
    offset_of = {(r, c): slope[0] * x + slope[1] * y + slope[2] for _, r, c, x, y in tiles}
    total = sum(weight for _, weight in cells.values())

    if variant == "uncompensated":
        lines += ["", "*---- one gate line at the centre temperature ".ljust(79, "-")]
        # The pair carries every tile's bias current, so VB2 and VB1 see the same load as
        # in the compensated array.
        for name, nodes, model, params in devices:
            if name in GATE_LINE_ROLES:
                mapped = ["G_line" if n == "G" else n for n in nodes]
                lines.append(device_line(f"{name}_line", mapped, model, params, total, 0.0))

    for index in sorted(cells):
        ports, weight = cells[index]
        own = [(r, c) for cell, r, c, _, _ in tiles if cell == index]
        mean = sum(offset_of[t] for t in own) / len(own)
        lines += ["", f"*---- cell {index}, weight {weight} ".ljust(79, "-")]

        def node(n):
            if n in ports:
                return ports[n]
            if n == "G" and variant == "uncompensated":
                return "G_line"
            return f"{n}_c{index}"

        for name, nodes, model, params in devices:
            if name in TILE_ROLES:
                if variant == "uncompensated" and name in GATE_LINE_ROLES:
                    continue
                for r, c in own:
                    lines.append(device_line(f"{name}_c{index}_r{r}c{c}", [node(n) for n in nodes],
                                             model, params, 1, offset_of[(r, c)]))
            else:
                lines.append(device_line(f"{name}_c{index}", [node(n) for n in nodes], model, params,
                                         weight, mean))
    lines += ["", ".ends rhoda_array"]
    return "\n".join(lines) + "\n"


def bench_deck(array_text, title):
    """benches/linearity.sp with the expanded array in place of the schematic include."""
    out, replaced = [], False
    for line in BENCH.read_text().split("\n"):
        include = re.match(r"^\.include\s+(\S+)\s*$", line.strip(), re.I)
        if include and Path(include[1]).name == "rhoda_array.spice":
            out += ["* array expanded tile by tile by runs/gradient.py", array_text.rstrip()]
            replaced = True
            continue
        if include and not Path(include[1]).is_absolute():
            line = f".include {(BENCH.parent / include[1]).resolve()}"
        out.append(line)
    if not replaced:
        fail(f"{BENCH} has no .include of rhoda_array.spice to replace")
    out[0] = f"* {title}"
    return "\n".join(out)


# ==============================================================================
# Temperature handle check
# ==============================================================================
# The temperature handle is the kit's trise (PSP dta). A short run confirms that it moves the
# current exactly as a change of .temp does, before the gradient runs start.
HANDLE_DECK = """* gradient: trise against .temp on the kit's hv devices
.lib cornerMOShv.lib mos_tt
vdd vdda 0 3.3
vgp gp 0 2.0
vgn gn 0 1.3
vp0 p0 0 1.5
vp1 p1 0 1.5
vn0 vdda n0 1.5
vn1 vdda n1 1.5
xp0 p0 gp vdda vdda sg13_hv_pmos w=2.7u l=4u ng=1 m=1
xp1 p1 gp vdda vdda sg13_hv_pmos w=2.7u l=4u ng=1 m=1 trise={delta}
xn0 n0 gn 0 0 sg13_hv_nmos w=0.87u l=9.3u ng=1 m=1
xn1 n1 gn 0 0 sg13_hv_nmos w=0.87u l=9.3u ng=1 m=1 trise={delta}
xd0 d0 gp vdda vdda sg13_hv_pmos w=2.7u l=4u ng=1 m=1 dtemp={delta}
vd0 d0 0 1.5
.control
set num_threads=1
op
let p_trise = i(vp1)
let n_trise = i(vn1)
let p_base = i(vp0)
let n_base = i(vn0)
let p_dtemp = i(vd0)
echo "handle p_base $&p_base p_trise $&p_trise p_dtemp $&p_dtemp"
echo "handle n_base $&n_base n_trise $&n_trise"
option temp={hot}
op
let p_hot = i(vp0)
let n_hot = i(vn0)
echo "handle p_hot $&p_hot n_hot $&n_hot"
.endc
.end
"""


def check_handle(out, env, delta):
    folder = out / "handle"
    folder.mkdir(parents=True)
    shutil.copy(Path(env["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(HANDLE_DECK.format(delta=delta, hot=27 + delta))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    values = dict(re.findall(r"(\w+) ([-+.\deE]+)", " ".join(l for l in result.stdout.split("\n")
                                                           if l.startswith("handle "))))
    try:
        values = {k: abs(float(v)) for k, v in values.items()}
        figures = {}
        for kind in ("p", "n"):
            base, trise, hot = values[f"{kind}_base"], values[f"{kind}_trise"], values[f"{kind}_hot"]
            figures[kind] = ((trise - base) / base, (hot - base) / base)
        dtemp = (values["p_dtemp"] - values["p_base"]) / values["p_base"]
    except (KeyError, ValueError, ZeroDivisionError):
        fail(f"the temperature handle check printed no currents; see {folder / 'run.log'}")
    for kind, (moved, wanted) in figures.items():
        if abs(wanted) < 1e-4 or abs(moved - wanted) > 1e-3 * abs(wanted):
            fail(f"trise on sg13_hv_{kind}mos does not act as a temperature offset "
                 f"({moved:+.4%} against {wanted:+.4%} from .temp)")
    return figures, dtemp


# ==============================================================================
# Runs
# ==============================================================================
def run_one(deck, folder):
    result = subprocess.run([sys.executable, str(RUN_DECK), str(deck), str(folder)],
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figures_of(folder):
    figures = dict(re.findall(r"^(\w+) = (\S+)\s*$", (folder / "figures.txt").read_text(), re.M))
    inl, dnl = from_file(folder / "linearity.txt")
    return float(figures["ifs_ma"]), inl, dnl


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gradient.py", description=__doc__.split("\n")[0])
    parser.add_argument("--tiles", type=Path, default=ROOT / "build/layout/rhoda_array_tiles.csv")
    parser.add_argument("--delta", type=float, default=5.0)
    parser.add_argument("--out", type=Path, default=ROOT / "build/runs/gradient")
    args = parser.parse_args(argv)
    if not args.delta > 0:
        fail("--delta is a temperature difference in K, above 0")

    # inputs checked whole before the output folder is touched
    array_ports, cells, devices = read_array(ARRAY)
    tiles, span = read_tiles(args.tiles, {index: weight for index, (_, weight) in cells.items()})
    decks = {}
    for variant in VARIANTS:
        for case in CASES:
            slope = gradient(case, args.delta, span)
            title = (f"gradient: linearity, {variant} array, gradient {case} "
                     f"({slope[0] * 1e3:.3f} mK/um in x, {slope[1] * 1e3:.3f} mK/um in y, {slope[2]:g} K on every tile)")
            decks[variant, case] = bench_deck(
                expanded_array(array_ports, cells, devices, tiles, slope, variant), title)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (kit / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").is_file():
        fail(f"the IHP SG13G2 kit is not under {kit}")
    if shutil.which("ngspice") is None:
        fail("ngspice is not on PATH")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit))

    # Runs go to OUT.partial, which replaces OUT only when every figure is in, so a failed
    # run leaves the last complete record in place.
    out = args.out.parent / (args.out.name + ".partial")
    if out.exists():
        shutil.rmtree(out)
    (out / "decks").mkdir(parents=True)
    handle, dtemp = check_handle(out, env, args.delta)

    # schematic bench as the reference, then the expanded decks
    jobs = {("schematic", "none"): BENCH}
    for key, text in decks.items():
        path = out / "decks" / f"{key[0]}_{key[1]}.sp"
        path.write_text(text)
        jobs[key] = path
    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {pool.submit(run_one, deck, out / f"{key[0]}_{key[1]}"): key
                   for key, deck in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            status, log = future.result()
            if status != 0:
                failed.append((futures[future], log.strip().split("\n")[-1]))
    if failed:
        for key, last in failed:
            print(f"gradient.py: {key[0]} {key[1]} failed: {last}", file=sys.stderr)
        return 1

    results = {}
    try:
        for key in jobs:
            results[key] = figures_of(out / f"{key[0]}_{key[1]}")
    except (MeasureError, KeyError, ValueError) as error:
        fail(f"a run left no figures: {error}")

    # figures
    lines = [f"tiles = {len(tiles)}",
             f"span_x_um = {span[0]:.3f}",
             f"span_y_um = {span[1]:.3f}",
             f"delta_k = {args.delta:g}",
             f"trise_pmos_change_pct = {handle['p'][0] * 100:.4f}",
             f"temp_pmos_change_pct = {handle['p'][1] * 100:.4f}",
             f"trise_nmos_change_pct = {handle['n'][0] * 100:.4f}",
             f"temp_nmos_change_pct = {handle['n'][1] * 100:.4f}",
             f"dtemp_pmos_change_pct = {dtemp * 100:.4f}"]
    for key in jobs:
        ifs, inl, dnl = results[key]
        name = f"{key[0]}_{key[1]}"
        lines += [f"{name}_ifs_ma = {ifs:.6f}",
                  f"{name}_inl_lsb = {np.max(np.abs(inl)):.4e}",
                  f"{name}_dnl_lsb = {np.max(np.abs(dnl)):.4e}"]
        if key[1] == "uniform":
            flat_ifs = results[key[0], "none"][0]
            lines.append(f"{key[0]}_tile_tc_ppm_per_k = {(ifs / flat_ifs - 1) / UNIFORM_K * 1e6:.1f}")
        if key[0] != "schematic":
            _, flat_inl, flat_dnl = results[key[0], "none"]
            lines += [f"{name}_inl_shift_lsb = {np.max(np.abs(inl - flat_inl)):.4e}",
                      f"{name}_dnl_shift_lsb = {np.max(np.abs(dnl - flat_dnl)):.4e}"]
    _, schematic_inl, _ = results["schematic", "none"]
    _, expanded_inl, _ = results["compensated", "none"]
    lines.append(f"expanded_against_schematic_inl_lsb = {np.max(np.abs(expanded_inl - schematic_inl)):.4e}")
    for line in lines:
        print(line)
    (out / "figures.txt").write_text("\n".join(lines) + "\n")
    if args.out.exists():
        shutil.rmtree(args.out)
    out.rename(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
