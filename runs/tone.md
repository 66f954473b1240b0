# Recorded run: tone at transistor level at the three corners

The `tone` bench drives the whole signal path (decoder, clock tree, 19 latches, the drawn and
extracted array, bias, isolated comparator, loads with 2 pF each) at trim code 16 with a
coherent record of 13 cycles in 128 samples at 100 MS/s, after 8 warm-up samples. Its spectrum
is that of the continuous differential output over exactly one record, from the clock edge of
the record's first sample, in the first Nyquist zone. The same run then switches single cells
(the model's switching sequence), and the model predicts the record from those events. The
sign-off runs the bench at tt only (rows `tone_agreement` and `tone_sfdr`); this record holds
all three corners.

## Run

- `make tone CORNER=tt`, `CORNER=slow_cold` and `CORNER=fast_hot` (the `signoff sim ... tone
  --corner C --samples 0` runs that the target makes, with the plot for tt), on 2026-12-23
  between 22:27 and 22:50 UTC, on commit 96b99aa (the array with the VDDA shield of its cascode
  row), side by side on this machine with other work, about 22 minutes of wall time each.
- ngspice 45 at reltol 1e-3 (the bench's own option), the drawn and extracted array with the
  other blocks as schematics, no mismatch. Every run exited 0.
- The record's quantisation floor is the same analysis on the ideal codes held one period
  each: SFDR 65.0 dBc, H2 -74.6 dBc, H3 -76.1 dBc.

## Results

The table gives each run's figures. Transistors is the circuit; model is the model's prediction
of the same record from the same run's switching events.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| SFDR, transistors (dBc) | 64.96 | 65.06 | 64.97 |
| H2, transistors (dBc) | -70.0 | -70.8 | -68.4 |
| H3, transistors (dBc) | -73.6 | -73.5 | -73.5 |
| SFDR, model (dBc) | 65.07 | 65.08 | 65.03 |
| H2, model (dBc) | -69.0 | -70.2 | -68.1 |
| H3, model (dBc) | -74.2 | -73.9 | -73.8 |
| Agreement (dB, at most 3) | 0.11 | 0.03 | 0.06 |

At every corner the circuit's SFDR is the record's floor, within 0.1 dB. Its own second and
third harmonics stand 3 to 6 dB below that floor and above the ideal codes' own H2 and H3, and
the model places them within 1.1 dB. No harmonic stands above the floor, so the agreement
figure is that of SFDR alone.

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
