# Recorded run: device stress at fast_hot (design review R9)

The specification allows VDDA up to 3.6 V, while the kit rates sg13_hv at 3.3 V and its
safe-operating-area checks (SWSOA = 1) warn above 3.0 V across gate and source, gate and drain,
gate and bulk or drain and source, and above 1.6 V from drain or source to bulk. This run lists
what those checks report in the working circuit at fast_hot.

## Run

- `make record-soa` on 2026-12-23 at the commit that adds this page, on this machine. Plain
  ngspice 45 through `runs/run_deck.py` at fast_hot: ff devices, bcs resistors and capacitors,
  125 C, VDDA 3.6 V, VDDD 1.32 V, with `.param SWSOA=1`. Schematic netlists of ip/ with
  estimated wire loads; no mismatch.
- Three benches cover every analog block in its working states: `dynamic` (decoder, clock
  gate and tree, 19 latches, array, bias, loads, the isolated comparator and its dummy, codes
  0, 255, 127 and 128 at 100 MS/s), `comp_offset` (the comparator deciding, with its input
  networks, 12 trials) and `bias_trim` (the bias and array at all 33 trim settings, then a trim
  step).
- The checks fire on every model evaluation, Newton iterates included. Only evaluations inside
  a transient are counted, because the operating points start from 0 V and their iterates
  reach absurd voltages. For each device and quantity the record keeps the count of
  evaluations over the limit and their median, which stands for the operating value. The
  whole circuit was not run with the checks on: its 3.8 us transient would print the checks of
  about 2,900 devices at every evaluation.
- The calibration logic and the decoder (lv devices at 1.32 V) report nothing.

## Result

Every block at VDDA reports warnings. The table counts the devices of each block that report
each quantity (a device can report several).

| Block | Devices | Vgs | Vgd | Vgb | Vds | Vdb | Vsb |
|---|---|---|---|---|---|---|---|
| 19 level-shifting latches (dynamic) | 684 | 361 | 608 | 418 | 228 | 323 | 76 |
| clock gate, shift and tree (dynamic) | 69 | 34 | 69 | 34 | 35 | 35 | 0 |
| array (dynamic; bias_trim alike) | 76 | 0 | 19 | 19 | 0 | 76 | 38 |
| bias (dynamic; bias_trim alike) | 58 | 10 | 26 | 19 | 15 | 47 | 14 |
| comparator, isolated (dynamic) | 54 | 29 | 51 | 31 | 22 | 25 | 2 |
| comparator, deciding (comp_offset) | 58 | 34 | 52 | 37 | 27 | 34 | 5 |

What they mean:

- The latches, drivers, clock tree, trim shifters and the comparator's logic swing the full
  VDDA, so their gates see 3.6 V against the 3.0 V check on every on or off device. The switch
  gates of the array (SP, SN) do the same.
- Drain-to-bulk and source-to-bulk above 1.6 V are reported by nearly every hv device whose
  drain or source sits far from its well or substrate: the array's switches and sinks, the
  bias legs and every NMOS pull-down. The check's 1.6 V limit for hv devices lies below every
  supply of the specification's range, so it would fire at 3.0 V too (not run).
- The array's current sources M1 and compensation diodes M6 report nothing, its cascodes only
  drain to bulk.

Design review R9's fix, switch gates that swing only as far as needed, is not made. The
conflict between the specification's 3.6 V and the kit's 3.3 V rating stands and is stated in
the datasheet.

## Every warning, by device role

`soa_groups.txt` of the three runs, as `make record-soa` writes it into build/runs/: one line per
device role, numbered instances (latch k, cell k, shifter k) taken together with their count,
each quantity with the range of the medians in volts.

```
# soa_dynamic
xarr.xc*.xm2                 x19  Vdb 3.37, Vgb 3.61, Vsb 2.07
xarr.xc*.xm3                 x19  Vdb 2.07
xarr.xc*.xm5                 x19  Vdb 3.61, Vgd 3.59, Vsb 2.07
xarr.xc*.xm7                 x19  Vdb 2.35
xbias.xc*                    x6   Vdb 2.35-2.69
xbias.xcbp                   x1   Vdb 2.67
xbias.xch                    x1   Vdb 2.73
xbias.xd1                    x1   Vdb 3.61, Vgb 3.59, Vsb 2.69
xbias.xd16                   x1   Vdb 3.61, Vgd 3.61, Vsb 2.35
xbias.xd2                    x1   Vdb 3.61, Vgb 3.59, Vsb 2.69
xbias.xd4                    x1   Vdb 3.61, Vgb 3.59, Vsb 2.69
xbias.xd8                    x1   Vdb 3.61, Vgb 3.59, Vsb 2.69
xbias.xdh                    x1   Vdb 3.61, Vgb 3.59, Vsb 2.73
xbias.xg1                    x1   Vdb 2.35, Vsb 2.69
xbias.xg16                   x1   Vdb 2.35, Vgb 3.59, Vsb 2.35
xbias.xg2                    x1   Vdb 2.35, Vsb 2.69
xbias.xg4                    x1   Vdb 2.35, Vsb 2.69
xbias.xg48                   x1   Vdb 2.35, Vgb 3.61, Vsb 2.35
xbias.xg8                    x1   Vdb 2.35, Vsb 2.69
xbias.xgh                    x1   Vdb 2.35, Vsb 2.73
xbias.xi1n                   x1   Vdb 3.61, Vds 3.61, Vgd 3.53
xbias.xi1p                   x1   Vgb 3.53, Vgd 3.53, Vgs 3.53
xbias.xi2n                   x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xbias.xi2p                   x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xbias.xkb1                   x1   Vdb 2.81
xbias.xkca                   x1   Vdb 1.81
xbias.xkdn                   x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xbias.xkpi                   x1   Vdb 3.61, Vgd 3.61, Vsb 1.75
xbias.xls*.xn1               x4   Vdb 3.59, Vds 3.59, Vgd 3.59
xbias.xls*.xn2               x1   Vdb 3.59, Vds 3.59, Vgd 3.59
xbias.xls*.xp1               x5   Vdb 3.61, Vds 3.61, Vgb 3.61, Vgd 3.59, Vgs 3.61
xbias.xls*.xp2               x5   Vdb 3.61, Vds 3.61, Vgb 3.61, Vgd 3.59, Vgs 3.61
xbias.xlsh.xn1               x1   Vdb 3.59, Vds 3.59, Vgd 3.59
xbias.xlsh.xp1               x1   Vgb 3.61, Vgd 3.59, Vgs 3.61
xbias.xlsh.xp2               x1   Vdb 3.61, Vds 3.61, Vgd 3.59
xbias.xmcc                   x1   Vdb 1.79
xbias.xmcl                   x1   Vdb 1.81
xbias.xmf                    x1   Vdb 3.59
xbias.xmpl                   x1   Vdb 2.85
xbias.xmrc                   x1   Vdb 1.75
xbias.xmx                    x1   Vdb 3.61
xbias.xmxb                   x1   Vdb 2.81
xbias.xsu1                   x1   Vgb 3.61, Vgd 3.29, Vgs 3.61
xbias.xsu2                   x1   Vgb 3.61, Vgs 3.29
xbias.xsu3                   x1   Vgb 3.61
xbias.xsu4                   x1   Vdb 3.53, Vgb 3.61
xclk.xb0.xmn                 x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xclk.xb0.xmp                 x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xclk.xb1.xmn                 x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xclk.xb1.xmp                 x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xclk.xb2.xmn                 x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xclk.xb2.xmp                 x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xclk.xb3.xmn                 x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xclk.xb3.xmp                 x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xclk.xb4.xmn                 x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xclk.xb4.xmp                 x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xclk.xdc                     x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xclk.xf1.xmn                 x1   Vgb 3.59, Vgd 3.59, Vgs 3.59
xclk.xf1.xmp                 x1   Vdb 3.61, Vds 3.61, Vgd 3.59
xclk.xf2.xmn                 x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xclk.xf2.xmp                 x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xclk.xg1.xmn                 x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xclk.xg1.xmp                 x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xclk.xg2.xmn                 x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xclk.xg2.xmp                 x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xclk.xl*.xmn                 x20  Vgb 3.61, Vgd 3.61, Vgs 3.61
xclk.xl*.xmp                 x20  Vdb 3.61, Vds 3.61, Vgd 3.61
xclk.xmna                    x1   Vdb 3.59, Vds 3.59, Vgd 3.59
xclk.xmnf                    x1   Vdb 3.59, Vds 3.59, Vgd 3.59
xclk.xmpa                    x1   Vgb 3.61, Vgd 3.59, Vgs 3.61
xclk.xmpb                    x1   Vdb 3.61, Vds 3.61, Vgd 3.59
xclk.xmpf                    x1   Vgb 3.61, Vgd 3.59, Vgs 3.61
xclk.xmpg                    x1   Vdb 3.61, Vds 3.61, Vgd 3.59
xclk.xr.xmn                  x1   Vgb 3.59, Vgd 3.59, Vgs 3.59
xclk.xr.xmp                  x1   Vdb 3.61, Vds 3.61, Vgd 3.59
xclk.xrd.xmn                 x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xclk.xrd.xmp                 x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xcmp.xbn1                    x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xcmp.xbn2                    x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xcmp.xbp2                    x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xcmp.xd2                     x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xcmp.xhd                     x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xcmp.xhn                     x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xcmp.xhp                     x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xcmp.xia1.xmn                x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xcmp.xia1.xmp                x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xcmp.xia2.xmn                x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xcmp.xia2.xmp                x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xcmp.xia3.xmn                x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xcmp.xia3.xmp                x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xcmp.xib1.xmn                x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xcmp.xib1.xmp                x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xcmp.xib2.xmn                x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xcmp.xib2.xmp                x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xcmp.xib3.xmn                x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xcmp.xib3.xmp                x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xcmp.xick1.xmn               x1   Vgb 3.59, Vgd 3.59, Vgs 3.59
xcmp.xick1.xmp               x1   Vdb 3.61, Vds 3.61, Vgd 3.59
xcmp.xick2.xmn               x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xcmp.xick2.xmp               x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xcmp.xick3.xmn               x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xcmp.xick3.xmp               x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xcmp.xick4.xmn               x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xcmp.xick4.xmp               x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xcmp.xick5.xmn               x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xcmp.xick5.xmp               x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xcmp.xick6.xmn               x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xcmp.xick6.xmp               x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xcmp.xidn1.xmn               x1   Vgb 3.59, Vgd 3.59, Vgs 3.59
xcmp.xidn1.xmp               x1   Vdb 3.61, Vds 3.61, Vgd 3.59
xcmp.xidn2.xmn               x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xcmp.xidn2.xmp               x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xcmp.xidn3.xmn               x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xcmp.xidn3.xmp               x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xcmp.xm1                     x1   Vdb 3.61, Vgb 3.61, Vsb 2.57
xcmp.xm2                     x1   Vdb 3.61, Vgb 3.61, Vsb 2.57
xcmp.xmck                    x1   Vdb 2.57
xcmp.xqn1                    x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xcmp.xqn2                    x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xcmp.xqp1                    x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xcmp.xqp2                    x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xcmp.xr1                     x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xcmp.xr2                     x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xcmp.xr3                     x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xcmp.xr4                     x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xcmp.xuck.xn1                x1   Vdb 3.59, Vds 3.59, Vgd 3.59
xcmp.xuck.xp1                x1   Vgb 3.61, Vgd 3.59, Vgs 3.61
xcmp.xuck.xp2                x1   Vdb 3.61, Vds 3.61, Vgd 3.59
xcmp.xudn.xn2                x1   Vdb 3.59, Vds 3.59, Vgd 3.59
xcmp.xudn.xp1                x1   Vdb 3.61, Vds 3.61, Vgd 3.59
xcmp.xudn.xp2                x1   Vgb 3.61, Vgd 3.59, Vgs 3.61
xl*.xbdp                     x19  Vgb 3.61, Vgd 3.61, Vgs 3.61
xl*.xbn1                     x19  Vgb 3.61, Vgd 3.61, Vgs 3.61
xl*.xbn2                     x19  Vgb 3.61, Vgd 3.61, Vgs 3.61
xl*.xbp1                     x19  Vgb 3.61, Vgd 3.61, Vgs 3.61
xl*.xbp2                     x19  Vdb 3.61, Vds 3.61, Vgd 3.61
xl*.xbp3                     x19  Vdb 3.61, Vds 3.61, Vgd 3.61
xl*.xdnn1                    x19  Vdb 3.59, Vds 3.59, Vgd 3.59
xl*.xdnn2                    x19  Vdb 3.59, Vds 3.59, Vgd 3.59
xl*.xdnp1                    x19  Vgb 3.61, Vgd 3.59, Vgs 3.61
xl*.xdnp2                    x19  Vgb 3.61, Vgd 3.59, Vgs 3.59
xl*.xdpn1                    x19  Vgb 3.61, Vgd 3.61, Vgs 3.61
xl*.xdpn2                    x19  Vgb 3.61, Vgd 3.61, Vgs 3.61
xl*.xdpp2                    x19  Vdb 3.61, Vds 3.57, Vgd 3.61
xl*.xen1n                    x19  Vgb 3.59, Vgd 3.59, Vgs 3.59
xl*.xen1p                    x19  Vdb 3.61, Vds 3.61, Vgd 3.59
xl*.xen2n                    x19  Vdb 3.61, Vds 3.61, Vgd 3.61
xl*.xen2p                    x19  Vgb 3.61, Vgd 3.61, Vgs 3.61
xl*.xep1n                    x19  Vdb 3.61, Vds 3.61, Vgd 3.61
xl*.xep1p                    x19  Vgb 3.61, Vgd 3.61, Vgs 3.61
xl*.xep2n                    x19  Vgb 3.61, Vgd 3.61, Vgs 3.61
xl*.xep2p                    x19  Vdb 3.61, Vds 3.61, Vgd 3.61
xl*.xmc1                     x19  Vgb 3.61, Vgd 3.61, Vgs 3.61
xl*.xmc2                     x19  Vgb 3.61, Vgd 3.61, Vgs 3.61
xl*.xmi1                     x19  Vdb 3.23, Vgd 3.23, Vsb 2.95
xl*.xmi2                     x19  Vdb 2.97, Vgb 3.59, Vsb 2.95
xl*.xmn1                     x19  Vdb 3.59, Vds 3.59, Vgd 3.59
xl*.xmn3                     x19  Vdb 3.61, Vgb 3.61, Vsb 3.23
xl*.xmn4                     x19  Vdb 3.61, Vgb 3.61, Vsb 2.97
xl*.xmp1                     x19  Vgb 3.61, Vgd 3.59, Vgs 3.61
xl*.xmp2                     x19  Vdb 3.61, Vds 3.61, Vgd 3.59
xl*.xmt                      x19  Vdb 2.95
xl*.xqdn                     x19  Vgb 3.61, Vgd 3.61, Vgs 3.61
xl*.xqn1                     x19  Vdb 3.61, Vds 3.61, Vgd 3.61
xl*.xqn2                     x19  Vgb 3.61, Vgd 3.61, Vgs 3.61
xl*.xqn3                     x19  Vgb 3.61, Vgd 3.61, Vgs 3.61
xl*.xqp3                     x19  Vgb 3.61, Vgd 3.61, Vgs 3.61
# soa_comp
xc.xbn1                      x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xc.xbn2                      x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xc.xbp2                      x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xc.xd2                       x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xc.xia1.xmn                  x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xc.xia1.xmp                  x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xc.xia2.xmn                  x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xc.xia2.xmp                  x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xc.xia3.xmn                  x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xc.xia3.xmp                  x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xc.xib1.xmn                  x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xc.xib1.xmp                  x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xc.xib2.xmn                  x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xc.xib2.xmp                  x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xc.xib3.xmn                  x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xc.xib3.xmp                  x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xc.xick1.xmn                 x1   Vdb 3.49, Vds 3.55, Vgb 3.59, Vgd 3.59, Vgs 3.59
xc.xick1.xmp                 x1   Vdb 3.61, Vds 3.61, Vgb 3.57, Vgd 3.59, Vgs 3.57
xc.xick2.xmn                 x1   Vdb 3.61, Vds 3.61, Vgb 3.55, Vgd 3.61, Vgs 3.55
xc.xick2.xmp                 x1   Vdb 3.59, Vds 3.59, Vgb 3.61, Vgd 3.61, Vgs 3.61
xc.xick3.xmn                 x1   Vdb 2.55, Vds 3.05, Vgb 3.61, Vgd 3.61, Vgs 3.61
xc.xick3.xmp                 x1   Vdb 3.61, Vds 3.61, Vgb 3.59, Vgd 3.61, Vgs 3.59
xc.xick4.xmn                 x1   Vdb 3.61, Vds 3.61, Vgb 3.05, Vgd 3.61, Vgs 3.05
xc.xick4.xmp                 x1   Vdb 1.67, Vgb 3.61, Vgd 3.61, Vgs 3.61
xc.xick5.xmn                 x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xc.xick5.xmp                 x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xc.xick6.xmn                 x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xc.xick6.xmp                 x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xc.xidn1.xmn                 x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xc.xidn1.xmp                 x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xc.xidn2.xmn                 x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xc.xidn2.xmp                 x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xc.xidn3.xmn                 x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xc.xidn3.xmp                 x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xc.xm1                       x1   Vdb 3.61, Vgb 3.35, Vsb 2.39
xc.xm2                       x1   Vdb 3.61, Vgb 3.35, Vsb 2.39
xc.xm3                       x1   Vdb 1.63, Vsb 1.65
xc.xm4                       x1   Vdb 1.63, Vsb 1.65
xc.xmck                      x1   Vdb 2.39, Vgb 3.59, Vsb 1.67
xc.xmt                       x1   Vdb 1.65
xc.xqn1                      x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xc.xqn2                      x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xc.xqp1                      x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xc.xqp2                      x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xc.xr1                       x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xc.xr2                       x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xc.xr3                       x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xc.xr4                       x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xc.xsd                       x1   Vgb 3.61, Vgd 3.35, Vgs 3.35
xc.xsp                       x1   Vgb 3.61, Vgd 3.35, Vgs 3.35
xc.xsr                       x1   Vgb 3.61, Vgd 3.35, Vgs 3.35
xc.xuck.xn1                  x1   Vdb 3.59, Vds 3.59, Vgd 3.59
xc.xuck.xn2                  x1   Vdb 2.79, Vds 3.05, Vgd 3.05
xc.xuck.xp1                  x1   Vdb 3.59, Vds 3.57, Vgb 3.61, Vgd 3.59, Vgs 3.61
xc.xuck.xp2                  x1   Vdb 3.61, Vds 3.61, Vgb 3.57, Vgd 3.59, Vgs 3.57
xc.xudn.xn1                  x1   Vdb 3.59, Vds 3.59, Vgd 3.59
xc.xudn.xp1                  x1   Vgb 3.61, Vgd 3.59, Vgs 3.61
xc.xudn.xp2                  x1   Vdb 3.61, Vds 3.61, Vgd 3.59
# soa_bias
xa.xc*.xm2                   x19  Vdb 3.37, Vgb 3.61, Vsb 2.07
xa.xc*.xm3                   x19  Vdb 2.07
xa.xc*.xm5                   x19  Vdb 3.61, Vgd 3.61, Vsb 2.07
xa.xc*.xm7                   x19  Vdb 2.35
xb.xc*                       x6   Vdb 2.35-2.69
xb.xcbp                      x1   Vdb 2.67
xb.xch                       x1   Vdb 2.73
xb.xd1                       x1   Vdb 3.61, Vgb 3.59, Vsb 2.69
xb.xd16                      x1   Vdb 3.61, Vgd 3.61, Vsb 2.35
xb.xd2                       x1   Vdb 3.61, Vgb 3.59, Vsb 2.69
xb.xd4                       x1   Vdb 3.61, Vgb 3.59, Vsb 2.69
xb.xd8                       x1   Vdb 3.61, Vgb 3.59, Vsb 2.69
xb.xdh                       x1   Vdb 3.61, Vgb 3.59, Vsb 2.73
xb.xg1                       x1   Vdb 2.35, Vsb 2.69
xb.xg16                      x1   Vdb 2.35, Vgb 3.59, Vsb 2.35
xb.xg2                       x1   Vdb 2.35, Vsb 2.69
xb.xg4                       x1   Vdb 2.35, Vsb 2.69
xb.xg48                      x1   Vdb 2.35, Vgb 3.61, Vsb 2.35
xb.xg8                       x1   Vdb 2.35, Vsb 2.69
xb.xgh                       x1   Vdb 2.35, Vsb 2.73
xb.xi1n                      x1   Vdb 3.61, Vds 3.61, Vgd 3.53
xb.xi1p                      x1   Vgb 3.53, Vgd 3.53, Vgs 3.53
xb.xi2n                      x1   Vgb 3.61, Vgd 3.61, Vgs 3.61
xb.xi2p                      x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xb.xkb1                      x1   Vdb 2.81
xb.xkca                      x1   Vdb 1.81
xb.xkdn                      x1   Vdb 3.61, Vds 3.61, Vgd 3.61
xb.xkpi                      x1   Vdb 3.61, Vgd 3.61, Vsb 1.75
xb.xls*.xn1                  x4   Vdb 3.59, Vds 3.59, Vgd 3.59
xb.xls*.xn2                  x1   Vdb 3.59, Vds 3.59, Vgd 3.59
xb.xls*.xp1                  x5   Vdb 3.61, Vds 3.61, Vgb 3.61, Vgd 3.59, Vgs 3.61
xb.xls*.xp2                  x5   Vdb 3.61, Vds 3.61, Vgb 3.61, Vgd 3.59, Vgs 3.61
xb.xlsh.xn1                  x1   Vdb 3.59, Vds 3.59, Vgd 3.59
xb.xlsh.xp1                  x1   Vgb 3.61, Vgd 3.59, Vgs 3.61
xb.xlsh.xp2                  x1   Vdb 3.61, Vds 3.61, Vgd 3.59
xb.xmcc                      x1   Vdb 1.79
xb.xmcl                      x1   Vdb 1.81
xb.xmf                       x1   Vdb 3.59
xb.xmpl                      x1   Vdb 2.85
xb.xmrc                      x1   Vdb 1.75
xb.xmx                       x1   Vdb 3.61
xb.xmxb                      x1   Vdb 2.81
xb.xsu1                      x1   Vgb 3.61, Vgd 3.29, Vgs 3.61
xb.xsu2                      x1   Vgb 3.61, Vgs 3.29
xb.xsu3                      x1   Vgb 3.61
xb.xsu4                      x1   Vdb 3.53, Vgb 3.61
```
