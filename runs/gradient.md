# Recorded runs: the current-cell array under a temperature gradient (design review R4)

Every unit tile of the array holds its own source transistor M1u with its own compensation
pair M6u and M7u, so the gate of M1u sits one M6u source-gate voltage below VB2 and the
threshold shifts that M1u and M6u share cancel (D.-H. Lee et al., "A 10-bit 75-MHz CMOS
current-mode D/A converter for HDTV applications", section III). Review R4 asked whether this
per-tile compensation, together with the common-centroid order of the drawing, cancels a
temperature gradient across the array. These runs put a linear gradient on the tiles at their
drawn positions and compare the array as designed with one whose M1u gates share a single gate
line.

## 1 Runs

- `make gradient` (runs/gradient.py) on 2026-12-23 at the commit that adds this page, on this
  machine, in plain ngspice 45
  through `runs/run_deck.py`, at tt (mos_tt, res_typ, cap_typ, VDDA 3.3 V, VDDD 1.2 V, 27 C),
  no mismatch. A second call, `python3 runs/gradient.py --delta 2.5 --out
  build/runs/gradient_delta2.5`, halved the gradient to see how the errors scale.
- Netlist: the schematic array of `ip/rhoda_array.spice`, expanded tile by tile. Every tile has
  its own M1u, M6u and M7u (m = 1), and the k tiles of a cell share its gate node G and drain
  node A as in the schematic. The cascode and the two switches stay one device per cell (m = k)
  at the mean temperature of the cell's tiles. Device sizes are read from the schematic at run
  time.
- Tile positions come from the drawing's tile map, `build/layout/rhoda_array_tiles.csv`, which
  `layout/rhoda_array.py` writes beside the GDS (16 x 16 active tiles of 13 um x 14 um with a
  ring of dummies). The devices are the schematic's. The drawn array was not extracted, so
  the resistance of its source and gate lines is not included.
- The rest of the deck is `benches/linearity.sp` unchanged: rhoda_bias at trim code 16,
  rhoda_load, switch gates from the code through behavioural sources, a DC sweep of all 256
  codes. INL and DNL come from `rhoda/linearity.py` (differential output, end-point line).
- Temperature handle: the kit's hv MOS subcircuits take `trise`, which they pass to the PSP
  model's `dta`. A check run at the start of every call compares one device with `trise = 5`
  at 27 C against the same device at 32 C. An M1u-sized PMOS moved by -0.1944 % both ways
  and an M7u-sized NMOS by -0.5124 % both ways. The instance parameter `dtemp` is accepted
  without a warning but moves nothing (0.0000 %), so it must not be used on these devices.
- Variants: compensated (as designed) and uncompensated, where every M1u gate is tied to one
  gate line made by a single M6/M7 pair at zero temperature offset. That pair has m = 255, so
  VB2 and VB1 carry the same current as in the compensated array.
- Cases: no gradient, 5 K between the outermost tile centres (dummy ring included) across the
  width (221 um), across the height (238 um) and from corner to corner, and a uniform 1 K on
  every tile. The array's centre stays at 27 C, and the bias and loads stay at 27 C.
- Check of the inputs: a missing tile map, a wrong header, a short or non-numeric row, a
  non-finite position, an unknown cell, a repeated tile, a missing tile and a truncated file
  each stop the script with a message naming the file and line, before the output folder is
  touched. The runs go to a `.partial` folder that replaces `build/runs/gradient` only when
  every figure is in.

## 2 Results

The tile-expanded array without a gradient reproduces the schematic bench. The full scale is
the same 0.999823 mA and INL differs by 5.6e-7 LSB, so the expansion is the same circuit.

The table gives the figures for a 5 K gradient (transistors, schematic array at the drawing's
tile positions, `make gradient`). INL and DNL are the largest magnitudes in LSB. The full scale
is the current into OUTP at code 255.

| Case | Compensated INL | Compensated DNL | Compensated full scale | Uncompensated INL | Uncompensated DNL | Uncompensated full scale |
|---|---|---|---|---|---|---|
| no gradient | 2.3e-6 | 5.5e-7 | 0.999823 mA | 2.2e-6 | 5.0e-7 | 0.999823 mA |
| 5 K across the width | 1.79e-3 | 2.31e-3 | 0.999779 mA | 2.16e-4 | 2.29e-4 | 0.999830 mA |
| 5 K across the height | 7.09e-4 | 5.55e-4 | 0.999777 mA | 9.56e-5 | 1.41e-4 | 0.999830 mA |
| 5 K corner to corner | 7.59e-4 | 8.58e-4 | 0.999800 mA | 1.26e-4 | 1.49e-4 | 0.999827 mA |
| 1 K on every tile | 2.5e-6 | 5.9e-7 | 0.997420 mA | 2.1e-6 | 6.6e-7 | 0.999404 mA |

Halving the gradient to 2.5 K (second call) divides INL by the factors below, where a pure
first-order error would give 2 and a pure second-order one 4.

| Case | Compensated INL at 2.5 K | Factor | Uncompensated INL at 2.5 K | Factor |
|---|---|---|---|---|
| across the width | 5.61e-4 | 3.2 | 6.29e-5 | 3.4 |
| across the height | 3.00e-4 | 2.4 | 3.87e-5 | 2.5 |
| corner to corner | 1.94e-4 | 3.9 | 3.09e-5 | 4.1 |

## 3 What the runs show

The per-tile compensation does not cancel a temperature gradient. With the gradient on, the
compensated array has 4 to 10 times the INL and DNL of the uncompensated one. The uniform case
shows why: at fixed VB2 and VB1 a compensated tile loses 2403 ppm of its current per kelvin,
against 419 ppm for M1u alone on a fixed gate line. The compensation removes the threshold
drift that M1u and M6u share, but M6u runs in weak inversion (gm/ID 20.6), and the likely
cause is the rest of its source-gate drift, which moves the gate of M1u directly.

The gradient is cancelled by the drawing instead. Every unary cell is point-symmetric about the
array's centre, so its tiles' offsets sum to zero and the first-order error of each cell
vanishes in both variants. What remains is mostly of second order (the factors of 2.4 to 4.1
above), plus a first-order part that most likely comes from cell 0, whose single tile has the
spare dummy in place of a partner. The full scale moves by at most 46 ppm, also of
second order (44 ppm at 5 K and 11 ppm at 2.5 K across the width).

In every case the error is small. The worst figure, 0.0023 LSB of DNL for 5 K across the
width of a 221 um array, is about 1/70 of the DNL that mismatch gives over 10 seeds (0.164 LSB)
and shrinks faster than in proportion for a gentler gradient. On this drawing, a linear
gradient is therefore no reason to change the cell. The higher temperature coefficient of
the compensated tile matters only for the full scale over the die temperature, which the
start-up calibration trims and `runs/drift.md` covers for the whole circuit.

## 4 Not run

Gradients of higher order (a hot spot beside the array, a quadratic profile), other process and
supply corners, mismatch together with a gradient, the bias and loads at another temperature
than the array's centre, and the dynamic benches were not run. The cascode and switches take
the mean offset of their cell rather than a position of their own. The drawn array was not
extracted, so its wire resistance and any gradient it adds along the source lines are not
included.
