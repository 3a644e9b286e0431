# Lab 1 datasheet: Switches: plain, bootstrapped, body-effect-compensated

The reference through the grader (`zosdlab ref 1 --datasheet`): corners tt, ss, ff, sf, fs, ssc, ffh; every corner, pre and post layout. Each row at its worst line, with the margin to its limit in the row's unit.

| row | kind | worst (stage, corner) | measured | limit | margin | lines met | score |
|---|---|---|---|---|---|---|---|
| `ron_plain` | lab | post ss | 2.551 kohm | <= 3 kohm | 0.449 | 14/14 | 1.000 |
| `dead_plain` | lab | pre ffh | 0.7139 V | >= 0.5000 V | 0.2139 | 14/14 | 1.000 |
| `thd_plain` | lab | pre ssc | -83.07 dBc | <= -76 dBc | 7.072 | 14/14 | 1.000 |
| `ron_boot` | lab | post ss | 0.6969 kohm | <= 0.8500 kohm | 0.1531 | 14/14 | 1.000 |
| `flat_boot` | lab | post ssc | 13.12 % | <= 15 % | 1.881 | 14/14 | 1.000 |
| `gmin15_boot` | lab | post ss | 407.2 uS | >= 350 uS | 57.2 | 14/14 | 1.000 |
| `thd_boot` | lab | post sf | -138.6 dBc | <= -100 dBc | 38.64 | 14/14 | 1.000 |
| `ton_boot` | lab | post ss | 3.483 ns | <= 6 ns | 2.517 | 14/14 | 1.000 |
| `idd_boot` | lab | post ffh | 1.851 uA | <= 2 uA | 0.1491 | 14/14 | 1.000 |
| `ron_comp` | lab | post ss | 0.6315 kohm | <= 0.7500 kohm | 0.1185 | 14/14 | 1.000 |
| `flat_comp` | lab | post ssc | 7.022 % | <= 8 % | 0.9783 | 14/14 | 1.000 |
| `gmin15_comp` | lab | post ss | 630.9 uS | >= 500 uS | 130.9 | 14/14 | 1.000 |
| `thd_th` | binding | post ssc | -138.3 dBc | <= -70 dBc | 68.31 | 14/14 | 1.000 |
| `ton_comp` | lab | post ss | 32.74 ns | <= 60 ns | 27.26 | 14/14 | 1.000 |
| `idd_comp` | lab | post ff | 8.036 uA | <= 10 uA | 1.964 | 14/14 | 1.000 |
| `vstress` | lab | pre ssc | 3.128 V | <= 3.300 V | 0.1721 | 14/14 | 1.000 |
| `drc` | lab | post - | 0 count | <= 0 count | 0 | 1/1 | 1.000 |
| `lvs` | lab | post - | 0 count | <= 0 count | 0 | 1/1 | 1.000 |
| `ring` | lab | post - | 1 count | >= 1 count | 0 | 1/1 | 1.000 |

Total: 227 of 227 lines pass, 19 of 19 rows met, score 100.0 %.

Plots (gnuplot, in the reference's tt run folders): `pre-gsweep-tt/gds.svg`, `pre-gsweep-tt-vdd1.5/gds.svg`, `post-gsweep-tt/gds.svg`, `post-gsweep-tt-vdd1.5/gds.svg`, `pre-thd-tt-vin1-fin9.766-fft32/thd.svg`, `post-thd-tt-vin1-fin9.766-fft32/thd.svg`.
