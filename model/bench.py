# ==============================================================================
# bench.py   Model bench: characterise the blocks, run the model
# ==============================================================================
"""The model bench of the sign-off: one corner and seed a run.

usage: python3 -m model.bench

Run by signoff (command bench `model`) from the project root, with SIGNOFF_DIR, SIGNOFF_HEADER
and SIGNOFF_NETLIST set. Three ngspice runs in SIGNOFF_DIR: model/characterise.sp (the cells,
loads, trim legs, noise and the 256-code transistor sweep, in one netlist), model/switching.sp
(single cells switched through the clock tree, the latches and the drivers) and
benches/comp_offset.sp (the comparator's offset on the same seed). Each run draws its own
mismatch on the seed. Prints the model's figures as name = value, and writes spectrum.txt and
inl.txt beside them.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError
from . import switching
from .rhoda_model import (VREF, Load, Trim, calibrate, output_voltage, record_spectrum,
                          tone_codes, transfer)
from rhoda.dynamic import rising_edges
from rhoda.linearity import inl_dnl
from rhoda.tone import spurs
from rhoda.wrdata import read

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 10e-9
TONE_BIN = 409
SAMPLES = 4096
INCLUDE = re.compile(r"^\s*\.(lib|include)\b", re.I)


def deck(source, header, netlist, params=None):
    """A deck with its own models and cells dropped, the corner's header and netlist in, and
    each of `params` set in place of the deck's own `.param NAME=VALUE` line."""
    lines = [line for line in Path(source).read_text().splitlines() if not INCLUDE.match(line)]
    for name, value in (params or {}).items():
        own = re.compile(rf"^\.param\s+{name}\s*=\s*\S+\s*$", re.I)
        found = [k for k, line in enumerate(lines) if own.match(line)]
        if len(found) != 1:
            raise MeasureError(f"{source} has {len(found)} lines .param {name}=..., expected one")
        lines[found[0]] = f".param {name}={value}"
    return "\n".join(lines[:1] + [f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def ngspice(name, text, folder):
    # ngspice's notes go to stderr and could land inside a printed line, so the two streams
    # are kept in files of their own and only the printed lines are parsed
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as err:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=err)
    output = (folder / f"{name}.log").read_text()
    both = output + (folder / f"{name}.err").read_text()
    if result.returncode != 0 or re.search(r"^\s*Error|simulation interrupted|aborted", both,
                                           re.I | re.M):
        raise MeasureError(f"ngspice failed on {name}.sp (exit {result.returncode}); "
                           f"see {name}.log and {name}.err")
    # a failed operating point falls back to a transient one, which can land the bias in its
    # zero-current state and still give numbers
    if "source stepping failed" in both:
        raise MeasureError(f"an operating point of {name}.sp did not converge; see {name}.err")
    return output


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model.bench: {missing} is not set: run it as the sign-off's command bench", file=sys.stderr)
        return 2
    try:
        figures = run(folder, header, netlist)
    except (MeasureError, ValueError, ArithmeticError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("model.bench: noise_uvrms is an estimate from .noise at code 128, 10 kHz to 50 MHz")
    return 0


def run(folder, header, netlist):
    log = ngspice("characterise", deck(ROOT / "model/characterise.sp", header, netlist), folder)
    ngspice("switching", deck(ROOT / "model/switching.sp", header, netlist), folder)
    # the offset is all the replay needs: the decision-time trial is left out
    comparator = ngspice("comp_offset", deck(ROOT / "benches/comp_offset.sp", header, netlist,
                                             {"decision_trial": 0}), folder)

    #---- block data
    sweep = measure.read_table(folder / "cells_p.txt", ["v(cell)", "v(outp)", "i(vsp)"])
    cells_p = measure.cell_sources(sweep["v(cell)"], sweep["v(outp)"], sweep["i(vsp)"])
    sweep = measure.read_table(folder / "cells_n.txt", ["v(cell)", "v(outn)", "i(vsn)"])
    cells_n = measure.cell_sources(sweep["v(cell)"], sweep["v(outn)"], sweep["i(vsn)"])
    curve = measure.read_table(folder / "load_p.txt", ["v(outpl)", "i(vsp)"])
    load_p = Load(curve["i(vsp)"], curve["v(outpl)"])
    curve = measure.read_table(folder / "load_n.txt", ["v(outnl)", "i(vsn)"])
    load_n = Load(curve["i(vsn)"], curve["v(outnl)"])
    trim_points = {int(state): current for state, current in measure.tagged_points(log, "trim_point", 8)}
    trim = Trim(trim_points)
    (noise_vrms,), = measure.tagged_points(log, "noise_point", 1)
    offsets = [float(m) for m in re.findall(r"^offset_mv = (\S+)$", comparator, re.M)]
    if len(offsets) != 1:
        raise MeasureError(f"the comparator run printed {len(offsets)} offsets")
    offset_v = offsets[0] * 1e-3

    #---- static transfer, model against transistors
    _, _, v_model = transfer(cells_p, cells_n, load_p, load_n)
    inl_model, dnl_model = inl_dnl(v_model)
    sweep = measure.read_table(folder / "codes.txt", ["v(code)", "v(outp)", "v(outn)"])
    outp, outn = measure.whole_points(sweep["v(code)"], (sweep["v(outp)"], sweep["v(outn)"]), 0, 255)
    inl_transistors, _ = inl_dnl(outp - outn)

    #---- switching events through the real drive
    time, (vdiff, clk) = read(folder / "switching.txt", 2)
    events = switching.Switching(switching.measure_events(time, vdiff, rising_edges(time, clk),
                                                          switching.sequence()))

    #---- tone: the continuous output over one record
    codes = tone_codes(TONE_BIN, SAMPLES)
    spectrum = record_spectrum(codes, v_model, events, PERIOD)
    static = record_spectrum(codes, v_model, switching.Ideal(), PERIOD)
    np.savetxt(folder / "spectrum.txt", np.column_stack([np.arange(spectrum.size) / SAMPLES / PERIOD,
               10 * np.log10(np.maximum(spectrum, 1e-300) / spectrum[TONE_BIN])]),
               header="frequency_hz level_dbc")
    np.savetxt(folder / "inl.txt", np.column_stack([np.arange(256), inl_model, inl_transistors]),
               header="code inl_model_lsb inl_transistors_lsb")

    #---- calibration replayed on this seed
    def full_scale(code, half, cells, load):
        i0, g = cells
        return output_voltage(i0, g, load, trim.scale(code, half))

    code = calibrate(lambda c, h: full_scale(c, h, cells_p, load_p), offset_v)
    error_p = (full_scale(code, 0, cells_p, load_p) / VREF - 1) * 100
    error_n = (full_scale(code, 0, cells_n, load_n) / VREF - 1) * 100
    _, _, v_cal = transfer(cells_p, cells_n, load_p, load_n, trim.scale(code, 0))
    error_diff = ((v_cal[255] - v_cal[0]) / (2 * VREF) - 1) * 100
    trim_check = trim.current(31, 1) / trim_points[63] - 1
    tone = spurs(spectrum, TONE_BIN)

    return {
        "sfdr_dbc": tone["sfdr_dbc"],
        "h2_dbc": tone["h2_dbc"],
        "h3_dbc": tone["h3_dbc"],
        "sfdr_static_dbc": spurs(static, TONE_BIN)["sfdr_dbc"],
        "inl_agree_lsb": measure.largest_difference(inl_model, inl_transistors),
        "inl_model_lsb": float(np.max(np.abs(inl_model))),
        "dnl_model_lsb": float(np.max(np.abs(dnl_model))),
        "inl_transistors_lsb": float(np.max(np.abs(inl_transistors))),
        "r_out_unary_mohm": float(np.min(1 / np.maximum(np.concatenate([cells_p[1][4:], cells_n[1][4:]]), 1e-15)) / 1e6),
        "comp_offset_mv": offset_v * 1e3,
        "cal_code": code,
        "fs_error_cal_pct": measure.worse_side(error_p, error_n),
        "fs_diff_cal_pct": error_diff,
        "load_match_pct": abs(load_p.r() / load_n.r() - 1) * 100,
        "trim_sum_error_pct": trim_check * 100,
        "delay_spread_on_ps": events.spread(True) * 1e12,
        "delay_spread_off_ps": events.spread(False) * 1e12,
        "noise_uvrms": noise_vrms * 1e6,
    }


if __name__ == "__main__":
    sys.exit(main())
