# Recorded run: tone at transistor level at the three corners

The `tone` bench drives the whole signal path (decoder, clock tree, the drawn and extracted
latch row and array, bias, isolated comparator, the drawn and extracted loads with 2 pF each) at trim code 16 with a
coherent record of 13 cycles in 128 samples at 100 MS/s, after 8 warm-up samples. Its spectrum
is that of the continuous differential output over exactly one record, from the clock edge of
the record's first sample, in the first Nyquist zone. The same run then switches single cells
(the model's switching sequence), and the model predicts the record from those events. The
sign-off runs the bench at tt only (rows `tone_agreement` and `tone_sfdr`); this record holds
all three corners.

## Run

- slow_cold and fast_hot: `make tone CORNER=slow_cold` and `CORNER=fast_hot` (the `signoff sim
  ... tone --corner C --samples 0` runs that the target makes) on 2026-12-24 between 04:09 and
  04:30 UTC, side by side on this machine with other work, about 21 minutes of wall time each,
  on the netlists and decks of commit 78c6881: the drawn and extracted array, latch row and
  loads, the other blocks as schematics, no mismatch. The model's figures are those of
  `python3 -m rhoda.tone --folder` of commit 1603fe3 on the same run folders (the unary family
  with the mean delay and area of the cells measured).
- tt: the `tone` bench of the CI run of commit 1603fe3 (2026-12-24, run at the end of that CI run).
- ngspice 45 at reltol 1e-3 (the bench's own option). Every run exited 0.
- The record's quantisation floor is the same analysis on the ideal codes held one period
  each: SFDR 65.0 dBc, H2 -74.6 dBc, H3 -76.1 dBc.

## Results

The table gives each run's figures. Transistors is the circuit; model is the model's prediction
of the same record from the same run's switching events.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| SFDR, transistors (dBc) | 65.08 | 65.05 | 65.07 |
| H2, transistors (dBc) | -69.4 | -69.1 | -68.1 |
| H3, transistors (dBc) | -73.3 | -73.6 | -73.5 |
| SFDR, model (dBc) | 65.22 | 65.25 | 65.15 |
| H2, model (dBc) | -70.3 | -72.9 | -69.0 |
| H3, model (dBc) | -75.4 | -75.3 | -75.4 |
| Agreement (dB, at most 3) | 0.13 | 0.20 | 0.08 |

At every corner the circuit's SFDR is the record's floor, within 0.1 dB. Its own second and
third harmonics stand 3 to 7 dB below that floor and above the ideal codes' own H2 and H3, so
the agreement figure is that of SFDR alone. The model places H2 within 0.9 dB at tt and
fast_hot and 3.7 dB low at slow_cold, and H3 2 dB low at each corner.

## The first runs with the drawn latch row

Before the last clock branch got its load (design note 10.9) and before the unary family took
the mean of its cells (note 10.11), the model read the unary cells' places in the row as a
trend with the output level. On the same record the agreement was then 4.46 dB at tt (commit
a23870a) and, with the branch loaded, 5.39 dB at slow_cold and 4.03 dB at fast_hot, each set by
a model H2 of -63.7 to -64.1 dBc against -68.1 to -69.1 dBc at transistor level.

## Before the drawn latch row

`make tone` at the three corners on commit 96b99aa (the drawn array with its VDDA shield, the
latch row and loads as schematics) gave SFDR 64.96, 65.06 and 64.97 dBc, H2 -70.0, -70.8 and
-68.4 dBc and H3 -73.6, -73.5 and -73.5 dBc at transistor level, with the model within 0.11,
0.03 and 0.06 dB.

## Before the shield, and the bench's tolerance

Two runs of the deck of commit 7ccec26 on the array before the VDDA shield, in plain ngspice
with the sign-off's header at tt, compared the bench's reltol of 1e-3 with the sign-off's 1e-4.

| Figure | reltol 1e-3 | reltol 1e-4 |
|---|---|---|
| SFDR, transistors (dBc) | 64.94 | 64.97 |
| H2, transistors (dBc) | -66.6 | -66.0 |
| H3, transistors (dBc) | -73.6 | -73.6 |
| SFDR, H2, H3 of the model (dBc) | 65.10, -67.7, -74.9 | 65.10, -67.4, -74.9 |
| CPU time (minutes) | 21.5 | 48.8 |

The looser tolerance moved SFDR by 0.03 dB and H2 by 0.6 dB at less than half the cost, so the
bench runs at 1e-3. Against the runs above, the VCAS kick that the shield removed (design review
R23) had raised H2 at tt from -70.0 to -66.6 dBc.
