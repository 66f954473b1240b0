* rhoda tone bench
*==============================================================================
* tone.sp   Coherent 10 MHz tone through the whole signal path
*==============================================================================
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../ip/rhoda_bias.spice
.include ../ip/rhoda_decoder.spice
.include ../ip/rhoda_clkls.spice
.include ../ip/rhoda_latches.spice
.include ../ip/rhoda_array.spice
.include ../ip/rhoda_comp.spice
.include ../ip/rhoda_load.spice
.param vdd=3.3 vddd=1.2
* reltol 1e-3 in place of the sign-off's 1e-4: 21.5 CPU-minutes at tt against 48.8, and SFDR moved
* by 0.03 dB, H2 by 0.6 dB.
.options klu reltol=1e-3

*---- supplies ----------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

*---- references and static controls ------------------------------------------
* trim code 16, comparator isolated and idle, clock enabled
vrefsup refsup 0 {vdd}
iiref   refsup iref 10u
riref   refsup iref 100meg
ciref   iref 0 1p
vvref   vrefs 0 0.25
rvref   vrefs vref 50
vhigh   highs 0 {vddd}
rtrim4  highs trim4 50
rdone   highs done 50
rcken   highs cken 50
vlow    lows 0 0
rtrim0  lows trim0 50
rtrim1  lows trim1 50
rtrim2  lows trim2 50
rtrim3  lows trim3 50
rtrimh  lows trimh 50
rckc    lows ckc 50
rforce  lows force 50

*---- clock and data, 200 ps edges through 50 ohm -----------------------------
* CLK rises at 2.5 + 10 n ns; each code is set on the falling edge before the rising edge that
* samples it. Eight warm-up samples (the record's last eight) come before the record. The
* section below is written by python3 -m rhoda.tone --write-deck benches/tone.sp.
vclk clks 0 pulse(0 {vddd} 2.4n 0.2n 0.2n 4.8n 10n)
rclk clks clk 50
*---- drive: generated, do not edit ----
vd0 ds0 0 pwl(
+ 0n 0 17.4n 0 17.6n {vddd} 37.4n {vddd} 37.6n 0 47.4n 0 47.6n {vddd} 57.4n {vddd}
+ 57.6n 0 67.4n 0 67.6n {vddd} 77.4n {vddd} 77.6n 0 107.4n 0 107.6n {vddd} 137.4n {vddd}
+ 137.6n 0 147.4n 0 147.6n {vddd} 177.4n {vddd} 177.6n 0 187.4n 0 187.6n {vddd} 207.4n {vddd}
+ 207.6n 0 227.4n 0 227.6n {vddd} 257.4n {vddd} 257.6n 0 317.4n 0 317.6n {vddd} 347.4n {vddd}
+ 347.6n 0 357.4n 0 357.6n {vddd} 377.4n {vddd} 377.6n 0 387.4n 0 387.6n {vddd} 417.4n {vddd}
+ 417.6n 0 427.4n 0 427.6n {vddd} 437.4n {vddd} 437.6n 0 467.4n 0 467.6n {vddd} 487.4n {vddd}
+ 487.6n 0 507.4n 0 507.6n {vddd} 517.4n {vddd} 517.6n 0 567.4n 0 567.6n {vddd} 577.4n {vddd}
+ 577.6n 0 617.4n 0 617.6n {vddd} 647.4n {vddd} 647.6n 0 677.4n 0 677.6n {vddd} 687.4n {vddd}
+ 687.6n 0 697.4n 0 697.6n {vddd} 707.4n {vddd} 707.6n 0 717.4n 0 717.6n {vddd} 747.4n {vddd}
+ 747.6n 0 777.4n 0 777.6n {vddd} 797.4n {vddd} 797.6n 0 817.4n 0 817.6n {vddd} 827.4n {vddd}
+ 827.6n 0 847.4n 0 847.6n {vddd} 857.4n {vddd} 857.6n 0 897.4n 0 897.6n {vddd} 957.4n {vddd}
+ 957.6n 0 987.4n 0 987.6n {vddd} 997.4n {vddd} 997.6n 0 1007n 0 1008n {vddd} 1037n {vddd}
+ 1038n 0 1057n 0 1058n {vddd} 1067n {vddd} 1068n 0 1077n 0 1078n {vddd} 1087n {vddd}
+ 1088n 0 1097n 0 1098n {vddd} 1107n {vddd} 1108n 0 1117n 0 1118n {vddd} 1147n {vddd}
+ 1148n 0 1157n 0 1158n {vddd} 1197n {vddd} 1198n 0 1207n 0 1208n {vddd} 1217n {vddd}
+ 1218n 0 1227n 0 1228n {vddd} 1267n {vddd} 1268n 0 1297n 0 1298n {vddd} 1317n {vddd}
+ 1318n 0 1327n 0 1328n {vddd} 1337n {vddd} 1338n 0 1347n 0 1348n {vddd} 1357n {vddd}
+ 1358n 0 1367n 0 1368n {vddd} 1407n {vddd} 1408n 0
+ )
rd0 ds0 d0 50
vd1 ds1 0 pwl(
+ 0n 0 27.4n 0 27.6n {vddd} 37.4n {vddd} 37.6n 0 67.4n 0 67.6n {vddd} 87.4n {vddd}
+ 87.6n 0 117.4n 0 117.6n {vddd} 147.4n {vddd} 147.6n 0 177.4n 0 177.6n {vddd} 187.4n {vddd}
+ 187.6n 0 197.4n 0 197.6n {vddd} 207.4n {vddd} 207.6n 0 227.4n 0 227.6n {vddd} 237.4n {vddd}
+ 237.6n 0 247.4n 0 247.6n {vddd} 267.4n {vddd} 267.6n 0 277.4n 0 277.6n {vddd} 297.4n {vddd}
+ 297.6n 0 307.4n 0 307.6n {vddd} 317.4n {vddd} 317.6n 0 327.4n 0 327.6n {vddd} 337.4n {vddd}
+ 337.6n 0 347.4n 0 347.6n {vddd} 357.4n {vddd} 357.6n 0 367.4n 0 367.6n {vddd} 387.4n {vddd}
+ 387.6n 0 407.4n 0 407.6n {vddd} 457.4n {vddd} 457.6n 0 467.4n 0 467.6n {vddd} 477.4n {vddd}
+ 477.6n 0 507.4n 0 507.6n {vddd} 527.4n {vddd} 527.6n 0 567.4n 0 567.6n {vddd} 577.4n {vddd}
+ 577.6n 0 587.4n 0 587.6n {vddd} 617.4n {vddd} 617.6n 0 637.4n 0 637.6n {vddd} 667.4n {vddd}
+ 667.6n 0 677.4n 0 677.6n {vddd} 707.4n {vddd} 707.6n 0 727.4n 0 727.6n {vddd} 757.4n {vddd}
+ 757.6n 0 797.4n 0 797.6n {vddd} 817.4n {vddd} 817.6n 0 827.4n 0 827.6n {vddd} 837.4n {vddd}
+ 837.6n 0 847.4n 0 847.6n {vddd} 867.4n {vddd} 867.6n 0 877.4n 0 877.6n {vddd} 887.4n {vddd}
+ 887.6n 0 907.4n 0 907.6n {vddd} 917.4n {vddd} 917.6n 0 937.4n 0 937.6n {vddd} 947.4n {vddd}
+ 947.6n 0 957.4n 0 957.6n {vddd} 967.4n {vddd} 967.6n 0 977.4n 0 977.6n {vddd} 987.4n {vddd}
+ 987.6n 0 997.4n 0 997.6n {vddd} 1017n {vddd} 1018n 0 1037n 0 1038n {vddd} 1047n {vddd}
+ 1048n 0 1097n 0 1098n {vddd} 1107n {vddd} 1108n 0 1127n 0 1128n {vddd} 1147n {vddd}
+ 1148n 0 1167n 0 1168n {vddd} 1227n {vddd} 1228n 0 1267n 0 1268n {vddd} 1277n {vddd}
+ 1278n 0 1307n 0 1308n {vddd} 1317n {vddd} 1318n 0 1347n 0 1348n {vddd} 1357n {vddd}
+ 1358n 0 1377n 0 1378n {vddd} 1417n {vddd} 1418n 0
+ )
rd1 ds1 d1 50
vd2 ds2 0 pwl(
+ 0n {vddd} 7.4n {vddd} 7.6n 0 17.4n 0 17.6n {vddd} 27.4n {vddd} 27.6n 0 67.4n 0
+ 67.6n {vddd} 77.4n {vddd} 77.6n 0 87.4n 0 87.6n {vddd} 97.4n {vddd} 97.6n 0 107.4n 0
+ 107.6n {vddd} 117.4n {vddd} 117.6n 0 127.4n 0 127.6n {vddd} 167.4n {vddd} 167.6n 0 177.4n 0
+ 177.6n {vddd} 197.4n {vddd} 197.6n 0 237.4n 0 237.6n {vddd} 247.4n {vddd} 247.6n 0 267.4n 0
+ 267.6n {vddd} 277.4n {vddd} 277.6n 0 287.4n 0 287.6n {vddd} 307.4n {vddd} 307.6n 0 317.4n 0
+ 317.6n {vddd} 347.4n {vddd} 347.6n 0 367.4n 0 367.6n {vddd} 407.4n {vddd} 407.6n 0 437.4n 0
+ 437.6n {vddd} 447.4n {vddd} 447.6n 0 487.4n 0 487.6n {vddd} 507.4n {vddd} 507.6n 0 517.4n 0
+ 517.6n {vddd} 527.4n {vddd} 527.6n 0 547.4n 0 547.6n {vddd} 557.4n {vddd} 557.6n 0 567.4n 0
+ 567.6n {vddd} 587.4n {vddd} 587.6n 0 627.4n 0 627.6n {vddd} 637.4n {vddd} 637.6n 0 647.4n 0
+ 647.6n {vddd} 657.4n {vddd} 657.6n 0 667.4n 0 667.6n {vddd} 707.4n {vddd} 707.6n 0 717.4n 0
+ 717.6n {vddd} 727.4n {vddd} 727.6n 0 737.4n 0 737.6n {vddd} 747.4n {vddd} 747.6n 0 757.4n 0
+ 757.6n {vddd} 767.4n {vddd} 767.6n 0 807.4n 0 807.6n {vddd} 817.4n {vddd} 817.6n 0 837.4n 0
+ 837.6n {vddd} 877.4n {vddd} 877.6n 0 887.4n 0 887.6n {vddd} 907.4n {vddd} 907.6n 0 917.4n 0
+ 917.6n {vddd} 927.4n {vddd} 927.6n 0 947.4n 0 947.6n {vddd} 957.4n {vddd} 957.6n 0 987.4n 0
+ 987.6n {vddd} 1017n {vddd} 1018n 0 1047n 0 1048n {vddd} 1077n {vddd} 1078n 0 1087n 0
+ 1088n {vddd} 1127n {vddd} 1128n 0 1147n 0 1148n {vddd} 1157n {vddd} 1158n 0 1167n 0
+ 1168n {vddd} 1187n {vddd} 1188n 0 1197n 0 1198n {vddd} 1217n {vddd} 1218n 0 1227n 0
+ 1228n {vddd} 1267n {vddd} 1268n 0 1277n 0 1278n {vddd} 1287n {vddd} 1288n 0 1297n 0
+ 1298n {vddd} 1307n {vddd} 1308n 0 1347n 0 1348n {vddd} 1357n {vddd} 1358n 0 1387n 0
+ 1388n {vddd} 1427n {vddd} 1428n 0
+ )
rd2 ds2 d2 50
vd3 ds3 0 pwl(
+ 0n 0 7.4n 0 7.6n {vddd} 27.4n {vddd} 27.6n 0 37.4n 0 37.6n {vddd} 67.4n {vddd}
+ 67.6n 0 87.4n 0 87.6n {vddd} 107.4n {vddd} 107.6n 0 137.4n 0 137.6n {vddd} 147.4n {vddd}
+ 147.6n 0 157.4n 0 157.6n {vddd} 167.4n {vddd} 167.6n 0 177.4n 0 177.6n {vddd} 187.4n {vddd}
+ 187.6n 0 197.4n 0 197.6n {vddd} 207.4n {vddd} 207.6n 0 217.4n 0 217.6n {vddd} 237.4n {vddd}
+ 237.6n 0 267.4n 0 267.6n {vddd} 347.4n {vddd} 347.6n 0 357.4n 0 357.6n {vddd} 367.4n {vddd}
+ 367.6n 0 397.4n 0 397.6n {vddd} 407.4n {vddd} 407.6n 0 487.4n 0 487.6n {vddd} 517.4n {vddd}
+ 517.6n 0 527.4n 0 527.6n {vddd} 537.4n {vddd} 537.6n 0 557.4n 0 557.6n {vddd} 587.4n {vddd}
+ 587.6n 0 597.4n 0 597.6n {vddd} 607.4n {vddd} 607.6n 0 617.4n 0 617.6n {vddd} 647.4n {vddd}
+ 647.6n 0 667.4n 0 667.6n {vddd} 677.4n {vddd} 677.6n 0 707.4n 0 707.6n {vddd} 727.4n {vddd}
+ 727.6n 0 747.4n 0 747.6n {vddd} 777.4n {vddd} 777.6n 0 787.4n 0 787.6n {vddd} 797.4n {vddd}
+ 797.6n 0 807.4n 0 807.6n {vddd} 817.4n {vddd} 817.6n 0 827.4n 0 827.6n {vddd} 837.4n {vddd}
+ 837.6n 0 847.4n 0 847.6n {vddd} 857.4n {vddd} 857.6n 0 877.4n 0 877.6n {vddd} 907.4n {vddd}
+ 907.6n 0 987.4n 0 987.6n {vddd} 997.4n {vddd} 997.6n 0 1017n 0 1018n {vddd} 1037n {vddd}
+ 1038n 0 1047n 0 1048n {vddd} 1127n {vddd} 1128n 0 1157n 0 1158n {vddd} 1167n {vddd}
+ 1168n 0 1177n 0 1178n {vddd} 1197n {vddd} 1198n 0 1207n 0 1208n {vddd} 1217n {vddd}
+ 1218n 0 1227n 0 1228n {vddd} 1237n {vddd} 1238n 0 1247n 0 1248n {vddd} 1257n {vddd}
+ 1258n 0 1287n 0 1288n {vddd} 1307n {vddd} 1308n 0 1317n 0 1318n {vddd} 1347n {vddd}
+ 1348n 0 1397n 0 1398n {vddd} 1437n {vddd} 1438n 0
+ )
rd3 ds3 d3 50
vd4 ds4 0 pwl(
+ 0n {vddd} 17.4n {vddd} 17.6n 0 37.4n 0 37.6n {vddd} 47.4n {vddd} 47.6n 0 67.4n 0
+ 67.6n {vddd} 77.4n {vddd} 77.6n 0 97.4n 0 97.6n {vddd} 117.4n {vddd} 117.6n 0 127.4n 0
+ 127.6n {vddd} 137.4n {vddd} 137.6n 0 187.4n 0 187.6n {vddd} 227.4n {vddd} 227.6n 0 257.4n 0
+ 257.6n {vddd} 267.4n {vddd} 267.6n 0 277.4n 0 277.6n {vddd} 307.4n {vddd} 307.6n 0 327.4n 0
+ 327.6n {vddd} 347.4n {vddd} 347.6n 0 357.4n 0 357.6n {vddd} 377.4n {vddd} 377.6n 0 397.4n 0
+ 397.6n {vddd} 407.4n {vddd} 407.6n 0 427.4n 0 427.6n {vddd} 447.4n {vddd} 447.6n 0 477.4n 0
+ 477.6n {vddd} 487.4n {vddd} 487.6n 0 497.4n 0 497.6n {vddd} 527.4n {vddd} 527.6n 0 537.4n 0
+ 537.6n {vddd} 547.4n {vddd} 547.6n 0 577.4n 0 577.6n {vddd} 617.4n {vddd} 617.6n 0 627.4n 0
+ 627.6n {vddd} 637.4n {vddd} 637.6n 0 657.4n 0 657.6n {vddd} 677.4n {vddd} 677.6n 0 687.4n 0
+ 687.6n {vddd} 707.4n {vddd} 707.6n 0 717.4n 0 717.6n {vddd} 737.4n {vddd} 737.6n 0 757.4n 0
+ 757.6n {vddd} 767.4n {vddd} 767.6n 0 777.4n 0 777.6n {vddd} 827.4n {vddd} 827.6n 0 867.4n 0
+ 867.6n {vddd} 897.4n {vddd} 897.6n 0 907.4n 0 907.6n {vddd} 917.4n {vddd} 917.6n 0 947.4n 0
+ 947.6n {vddd} 967.4n {vddd} 967.6n 0 987.4n 0 987.6n {vddd} 997.4n {vddd} 997.6n 0 1017n 0
+ 1018n {vddd} 1037n {vddd} 1038n 0 1047n 0 1048n {vddd} 1067n {vddd} 1068n 0 1087n 0
+ 1088n {vddd} 1117n {vddd} 1118n 0 1127n 0 1128n {vddd} 1137n {vddd} 1138n 0 1167n 0
+ 1168n {vddd} 1177n {vddd} 1178n 0 1187n 0 1188n {vddd} 1207n {vddd} 1208n 0 1257n 0
+ 1258n {vddd} 1267n {vddd} 1268n 0 1277n 0 1278n {vddd} 1297n {vddd} 1298n 0 1317n 0
+ 1318n {vddd} 1327n {vddd} 1328n 0 1347n 0 1348n {vddd} 1357n {vddd} 1358n 0 1447n 0
+ 1448n {vddd} 1457n {vddd} 1458n 0 1477n 0 1478n {vddd} 1487n {vddd} 1488n 0
+ )
rd4 ds4 d4 50
vd5 ds5 0 pwl(
+ 0n {vddd} 17.4n {vddd} 17.6n 0 37.4n 0 37.6n {vddd} 47.4n {vddd} 47.6n 0 67.4n 0
+ 67.6n {vddd} 77.4n {vddd} 77.6n 0 97.4n 0 97.6n {vddd} 117.4n {vddd} 117.6n 0 127.4n 0
+ 127.6n {vddd} 147.4n {vddd} 147.6n 0 197.4n 0 197.6n {vddd} 247.4n {vddd} 247.6n 0 297.4n 0
+ 297.6n {vddd} 327.4n {vddd} 327.6n 0 377.4n 0 377.6n {vddd} 427.4n {vddd} 427.6n 0 457.4n 0
+ 457.6n {vddd} 507.4n {vddd} 507.6n 0 557.4n 0 557.6n {vddd} 607.4n {vddd} 607.6n 0 627.4n 0
+ 627.6n {vddd} 637.4n {vddd} 637.6n 0 657.4n 0 657.6n {vddd} 677.4n {vddd} 677.6n 0 687.4n 0
+ 687.6n {vddd} 707.4n {vddd} 707.6n 0 717.4n 0 717.6n {vddd} 737.4n {vddd} 737.6n 0 757.4n 0
+ 757.6n {vddd} 767.4n {vddd} 767.6n 0 787.4n 0 787.6n {vddd} 837.4n {vddd} 837.6n 0 887.4n 0
+ 887.6n {vddd} 937.4n {vddd} 937.6n 0 967.4n 0 967.6n {vddd} 1017n {vddd} 1018n 0 1067n 0
+ 1068n {vddd} 1097n {vddd} 1098n 0 1147n 0 1148n {vddd} 1197n {vddd} 1198n 0 1247n 0
+ 1248n {vddd} 1267n {vddd} 1268n 0 1277n 0 1278n {vddd} 1297n {vddd} 1298n 0 1317n 0
+ 1318n {vddd} 1327n {vddd} 1328n 0 1347n 0 1348n {vddd} 1357n {vddd} 1358n 0 1467n 0
+ 1468n {vddd}
+ )
rd5 ds5 d5 50
vd6 ds6 0 pwl(
+ 0n {vddd} 27.4n {vddd} 27.6n 0 87.4n 0 87.6n {vddd} 137.4n {vddd} 137.6n 0 167.4n 0
+ 167.6n {vddd} 177.4n {vddd} 177.6n 0 187.4n 0 187.6n {vddd} 217.4n {vddd} 217.6n 0 227.4n 0
+ 227.6n {vddd} 237.4n {vddd} 237.6n 0 267.4n 0 267.6n {vddd} 277.4n {vddd} 277.6n 0 287.4n 0
+ 287.6n {vddd} 317.4n {vddd} 317.6n 0 327.4n 0 327.6n {vddd} 337.4n {vddd} 337.6n 0 367.4n 0
+ 367.6n {vddd} 377.4n {vddd} 377.6n 0 387.4n 0 387.6n {vddd} 417.4n {vddd} 417.6n 0 427.4n 0
+ 427.6n {vddd} 437.4n {vddd} 437.6n 0 467.4n 0 467.6n {vddd} 477.4n {vddd} 477.6n 0 487.4n 0
+ 487.6n {vddd} 517.4n {vddd} 517.6n 0 527.4n 0 527.6n {vddd} 537.4n {vddd} 537.6n 0 567.4n 0
+ 567.6n {vddd} 577.4n {vddd} 577.6n 0 587.4n 0 587.6n {vddd} 617.4n {vddd} 617.6n 0 667.4n 0
+ 667.6n {vddd} 727.4n {vddd} 727.6n 0 777.4n 0 777.6n {vddd} 807.4n {vddd} 807.6n 0 817.4n 0
+ 817.6n {vddd} 827.4n {vddd} 827.6n 0 857.4n 0 857.6n {vddd} 867.4n {vddd} 867.6n 0 877.4n 0
+ 877.6n {vddd} 907.4n {vddd} 907.6n 0 917.4n 0 917.6n {vddd} 927.4n {vddd} 927.6n 0 957.4n 0
+ 957.6n {vddd} 967.4n {vddd} 967.6n 0 977.4n 0 977.6n {vddd} 1007n {vddd} 1008n 0 1017n 0
+ 1018n {vddd} 1027n {vddd} 1028n 0 1057n 0 1058n {vddd} 1067n {vddd} 1068n 0 1077n 0
+ 1078n {vddd} 1107n {vddd} 1108n 0 1117n 0 1118n {vddd} 1127n {vddd} 1128n 0 1157n 0
+ 1158n {vddd} 1167n {vddd} 1168n 0 1177n 0 1178n {vddd} 1207n {vddd} 1208n 0 1217n 0
+ 1218n {vddd} 1227n {vddd} 1228n 0 1257n 0 1258n {vddd} 1307n {vddd} 1308n 0 1467n 0
+ 1468n {vddd}
+ )
rd6 ds6 d6 50
vd7 ds7 0 pwl(
+ 0n {vddd} 37.4n {vddd} 37.6n 0 77.4n 0 77.6n {vddd} 127.4n {vddd} 127.6n 0 177.4n 0
+ 177.6n {vddd} 227.4n {vddd} 227.6n 0 277.4n 0 277.6n {vddd} 327.4n {vddd} 327.6n 0 377.4n 0
+ 377.6n {vddd} 427.4n {vddd} 427.6n 0 477.4n 0 477.6n {vddd} 527.4n {vddd} 527.6n 0 577.4n 0
+ 577.6n {vddd} 627.4n {vddd} 627.6n 0 677.4n 0 677.6n {vddd} 717.4n {vddd} 717.6n 0 767.4n 0
+ 767.6n {vddd} 817.4n {vddd} 817.6n 0 867.4n 0 867.6n {vddd} 917.4n {vddd} 917.6n 0 967.4n 0
+ 967.6n {vddd} 1017n {vddd} 1018n 0 1067n 0 1068n {vddd} 1117n {vddd} 1118n 0 1167n 0
+ 1168n {vddd} 1217n {vddd} 1218n 0 1267n 0 1268n {vddd} 1317n {vddd} 1318n 0 1467n 0
+ 1468n {vddd}
+ )
rd7 ds7 d7 50
*---- end of drive ----

*---- circuit -----------------------------------------------------------------
xbias iref trim0 trim1 trim2 trim3 trim4 trimh 0 vb2 vb1 vcas vbpc vdda vddd 0 rhoda_bias
xdec d0 d1 d2 d3 d4 d5 d6 d7 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 vddd 0 rhoda_decoder
xclk clk cken force ckr frc frcb vdda vddd 0 rhoda_clkls
xlat ckr frc frcb
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18
+ sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18
+ vdda 0 rhoda_latches
xarr sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18 vb2 vb1 vcas outp outn vdda 0 rhoda_array
xcmp outp outn vref ckc done 0 vbpc cmp vdda vddd 0 rhoda_comp
ccmp cmp 0 10f
xload outp outn 0 rhoda_load
cop outp 0 2p
con outn 0 2p

.control
set num_threads=1
save outp outn clk
* The record ends at the 137th rising edge (1362.5 ns). The model's switching sequence follows.
tran 0.1n 1503n
let vdiff = v(outp) - v(outn)
wrdata tone.txt vdiff v(clk)
.endc
.end
