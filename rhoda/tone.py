# ==============================================================================
# tone.py   Coherent tone record and its spectrum
# ==============================================================================
"""The tone bench's record and the spectrum of the continuous output over one record.

usage: python3 -m rhoda.tone [--folder DIR]           figures of a tone run (post script)
       python3 -m rhoda.tone --write-deck benches/tone.sp   rewrite the deck's drive section
       python3 -m rhoda.tone --search                  the record search, best floors first

The record is 13 cycles in 128 samples at 100 MS/s (10.16 MHz). Its amplitude, offset and
phase were chosen by a search over ideal 8-bit codes for the highest quantisation floor, so
that the circuit's own spurs can stand above it.
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from model import switching
from model.rhoda_model import record_spectrum as record_spectrum_model
from .dynamic import rising_edges
from .wrdata import MeasureError, read

#---- record --------------------------------------------------------------------
SAMPLES    = 128
CYCLES     = 13
AMPLITUDE  = 125.25            # codes
OFFSET     = 127.375           # codes
PHASE      = 3 * math.pi / 512  # rad
WARMUP     = 8                 # samples before the record
PERIOD     = 10e-9
FIRST_EDGE = 2.5e-9            # first rising CLK edge at mid level
EDGE       = 0.2e-9            # D edges, from the falling CLK edge
POINTS     = 64                # resampled points per sample period


def record_codes(samples=SAMPLES, cycles=CYCLES, amplitude=AMPLITUDE, offset=OFFSET, phase=PHASE):
    """The record's offset-binary codes."""
    n = np.arange(samples)
    codes = np.round(offset + amplitude * np.sin(2 * np.pi * cycles * n / samples + phase))
    return np.clip(codes, 0, 255).astype(int)


def drive_codes(warmup=WARMUP):
    """Warm-up samples (the record's last ones, so the drive is periodic), the record, then the
    model's switching sequence."""
    codes = record_codes()
    return np.concatenate([codes[SAMPLES - warmup:], codes, switching.sequence()])


#---- spectrum ------------------------------------------------------------------
def record_spectrum(t, v, start, period=PERIOD, samples=SAMPLES, points=POINTS):
    """Power of each bin 0 .. samples/2 of the continuous output over [start, start + N T).

    The window holds exactly one record, so a periodic output needs no window function."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    end = start + samples * period
    if start < t[0] or end > t[-1]:
        raise MeasureError(f"the record {start:.4g} s .. {end:.4g} s lies outside the run")
    grid = start + (np.arange(samples * points) + 0.5) * period / points
    spectrum = np.fft.rfft(np.interp(grid, t, v)) / grid.size
    return np.abs(spectrum[: samples // 2 + 1]) ** 2


def held_output(codes, period=PERIOD):
    """Ideal codes held for one period each: the record's quantisation floor."""
    t = np.arange(len(codes)) * period
    steps = np.repeat(t, 2)[1:]
    levels = np.repeat(np.asarray(codes, float), 2)[:-1]
    return np.append(steps, len(codes) * period), np.append(levels, levels[-1])


def spurs(power, cycles=CYCLES):
    """SFDR, H2 and H3 in dBc from bin powers; bins 1 .. N/2, harmonics folded into them."""
    bins = power.size - 1
    samples = 2 * bins
    if not 0 < cycles < bins or power[cycles] <= 0:
        raise MeasureError("the tone's bin is empty or outside the first Nyquist zone")

    def harmonic(h):
        k = h * cycles % samples
        return max(power[min(k, samples - k)], 1e-30 * power[cycles])

    others = np.delete(power[1:], cycles - 1)
    return {
        "sfdr_dbc": 10 * np.log10(power[cycles] / others.max()),
        "h2_dbc": 10 * np.log10(harmonic(2) / power[cycles]),
        "h3_dbc": 10 * np.log10(harmonic(3) / power[cycles]),
    }


def floor_figures():
    t, v = held_output(record_codes())
    return spurs(record_spectrum(t, v, 0.0))


def transistor_figures(t, vdiff, edges):
    """Spurs of the output over the record that starts at the first record sample's edge."""
    return spurs(record_spectrum(t, vdiff, edges[WARMUP]))


def model_spectrum(t, vdiff, edges):
    """The model's record, from the switching events that follow the record in the same run."""
    first = WARMUP + SAMPLES
    codes = switching.sequence()
    events = switching.Switching(switching.measure_events(t, vdiff, edges[first:], codes))
    levels = events.levels(switching.settled(t, vdiff, edges[first + 1]))
    return record_spectrum_model(record_codes(), levels, events, PERIOD)


def model_figures(t, vdiff, edges):
    return spurs(model_spectrum(t, vdiff, edges))


def agreement(model, transistors, floor):
    """Largest |model - transistors| of SFDR, and of H2 and H3 where either stands above the
    record's quantisation floor; and how many harmonics were judged."""
    worst = abs(model["sfdr_dbc"] - transistors["sfdr_dbc"])
    judged = 0
    for name in ("h2_dbc", "h3_dbc"):
        if max(model[name], transistors[name]) > -floor["sfdr_dbc"]:
            worst = max(worst, abs(model[name] - transistors[name]))
            judged += 1
    return worst, judged


def search(best=5):
    """Floors of ideal codes over amplitude, offset and phase (phase within one sample step,
    since 13 and 128 share no factor), highest first."""
    t, _ = held_output(np.zeros(SAMPLES))
    results = []
    for amplitude in np.arange(118, 127.51, 0.25):
        for offset in np.arange(127, 128.01, 0.125):
            for phase in np.arange(8) * math.pi / 512:
                codes = record_codes(amplitude=amplitude, offset=offset, phase=phase)
                _, v = held_output(codes)
                floor = spurs(record_spectrum(t, v, 0.0))["sfdr_dbc"]
                results.append((floor, amplitude, offset, phase))
    results.sort(reverse=True)
    return results[:best]


#---- deck ----------------------------------------------------------------------
BEGIN = "*---- drive: generated, do not edit ----"
END = "*---- end of drive ----"


def drive_lines(codes):
    """PWL sources of D0 .. D7."""
    lines = []
    for bit in range(8):
        lines += switching.logic_source(f"d{bit}", f"ds{bit}", f"d{bit}", (codes >> bit) & 1,
                                        FIRST_EDGE, EDGE)
    return lines


def write_section(path, lines):
    """Replace the generated section of a deck, between its BEGIN and END lines."""
    path = Path(path)
    text = path.read_text()
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if len(pattern.findall(text)) != 1:
        raise MeasureError(f"{path} holds no single generated section to rewrite")
    path.write_text(pattern.sub(lambda _: "\n".join([BEGIN] + lines + [END]), text))


#---- post script ---------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rhoda.tone", description=__doc__.split("\n")[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--write-deck", metavar="DECK")
    parser.add_argument("--search", action="store_true")
    args = parser.parse_args(argv)
    try:
        if args.search:
            for floor, amplitude, offset, phase in search():
                print(f"floor {floor:.2f} dBc  amplitude {amplitude:g}  offset {offset:g}  "
                      f"phase {phase * 512 / math.pi:g} pi/512")
            return 0
        if args.write_deck:
            write_section(args.write_deck, drive_lines(drive_codes()))
            return 0
        t, (vdiff, clk) = read(Path(args.folder) / "tone.txt", 2)
        edges = rising_edges(t, clk)
        if edges.size < len(drive_codes()) + 1:
            raise MeasureError(f"{edges.size} clock edges, the drive needs {len(drive_codes()) + 1}")
        figures = transistor_figures(t, vdiff, edges)
        floor = floor_figures()
        model = model_figures(t, vdiff, edges)
        worst, judged = agreement(model, figures, floor)
    except (MeasureError, OSError, ValueError) as error:
        print(f"rhoda.tone: {error}", file=sys.stderr)
        return 1
    for prefix, group in (("", figures), ("floor_", floor), ("model_", model)):
        for name, value in group.items():
            print(f"{prefix}{name} = {value:.4g}")
    print(f"agree_db = {worst:.4g}")
    print(f"harmonics_judged = {judged}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
