# Recorded run: I/Q gain match of two calibrated instances (model)

A quadrature transmitter uses two RHODA instances, I and Q, calibrated against one VREF. The
ratio of their gains after calibration sets the image rejection. This run takes that ratio from
the model bench's replay of the calibration on each mismatch seed, so every figure here is the
model's, not a transistor-level simulation of two instances.

## Run

- Three `signoff sim` runs of the `model` bench on 2026-12-23, from 21:41 to 21:59 UTC, on
  commit 963947e, on this machine with two cores. They are the commands of `make iq`, which
  was added at a later commit and repeats them:

      signoff sim signoff/rhoda.toml model --corner tt --samples 10 -j 2 --out build/signoff/iq_tt
      signoff sim signoff/rhoda.toml model --corner slow_cold --samples 5 -j 2 --out build/signoff/iq_slow_cold
      signoff sim signoff/rhoda.toml model --corner fast_hot --samples 5 -j 2 --out build/signoff/iq_fast_hot
      python3 -m model.iq build/signoff/iq_tt build/signoff/iq_slow_cold build/signoff/iq_fast_hot

- The model's block data come from ngspice 45 on the drawn and extracted array with the bias,
  loads and comparator as schematics, one run per seed (and one without mismatch, which the
  pairing leaves out). Each seed's comparator offset comes from the comparator bench inside the
  same model run.
- Every run exited 0. CPU time was 15.9 minutes at tt (8 min 45 s of wall time), 9.6 minutes at
  slow_cold (4 min 53 s) and 7.0 minutes at fast_hot (3 min 37 s).
- Not run: more than 5 seeds at slow_cold and fast_hot, a phase error between I and Q, and two
  instances at transistor level.

## Method

The gain of a seed is its differential full scale after the replayed calibration,
(V(255) - V(0)) / (2 x 250 mV), from the model's transfer at the trim code that the replay
leaves (the bench's `fs_diff_cal_pct` is this gain minus one, in percent). Every pair of
distinct seeds at one corner stands for one I/Q pair, because two instances on one die share
process, supply and temperature but draw their own mismatch. The sigma of the ratio is sqrt(2)
times the sample sigma of the seeds' gains. With a gain error epsilon and no phase error, the
image rejection is IRR = 20 log10(2 / |epsilon|).

## Result

The first table gives each seed's `fs_diff_cal_pct` with its trim code and comparator offset.

| Seed | tt | slow_cold | fast_hot |
|---|---|---|---|
| 1 | +0.124 % (17, +0.18 mV) | +0.431 % (12, +0.10 mV) | +0.378 % (23, +0.14 mV) |
| 2 | +0.873 % (17, +0.57 mV) | +0.931 % (12, +0.41 mV) | -0.134 % (22, +0.92 mV) |
| 3 | +0.672 % (16, +0.25 mV) | -0.740 % (10, +0.10 mV) | +0.847 % (22, +0.53 mV) |
| 4 | -0.783 % (15, +0.10 mV) | -0.703 % (10, -0.10 mV) | +0.014 % (21, +0.49 mV) |
| 5 | +0.075 % (16, +0.41 mV) | +0.430 % (11, +0.29 mV) | +0.348 % (22, +0.68 mV) |
| 6 | +0.592 % (16, +0.88 mV) | | |
| 7 | +0.431 % (16, +0.57 mV) | | |
| 8 | -0.095 % (16, -0.41 mV) | | |
| 9 | +0.236 % (16, +0.45 mV) | | |
| 10 | -0.217 % (16, +0.37 mV) | | |

The second table gives the figures of `python3 -m model.iq` for each corner.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Seeds, pairs | 10, 45 | 5, 10 | 5, 10 |
| Sigma of one instance's gain | 0.486 % | 0.750 % | 0.379 % |
| Sigma of the gain ratio | 0.687 % | 1.061 % | 0.536 % |
| IRR at 3 sigma of the ratio | 39.7 dB | 36.0 dB | 41.9 dB |
| Worst pair (seeds) | 2 and 4 | 2 and 3 | 2 and 3 |
| Gain error of the worst pair | 1.669 % | 1.683 % | 0.982 % |
| IRR of the worst pair | 41.6 dB | 41.5 dB | 46.2 dB |

The residual gain error of one instance is the rounding of the trim search (one trim code is
1/64 of the nominal full scale, about 1.6 %) plus its comparator offset, so the seeds spread
more like a uniform than a normal distribution. The 3-sigma figure is the more cautious of the
two at every corner. With 5 seeds the sigma at slow_cold and fast_hot is a
rough estimate only. The error of VREF itself is common to both instances and cancels in the
ratio.
