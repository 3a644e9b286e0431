# Lab 5 datasheet: First integrator, laid out whole

The reference through the grader (`zosdlab ref 5 --datasheet --mc 30`): corners tt, ss, ff, sf, fs, ssc, ffh; every corner, pre and post layout; 30 Monte Carlo samples at tt before layout (fixed seeds). Each row at its worst line, with the margin to its limit in the row's unit.

| row | kind | worst (stage, corner) | measured | limit | margin | lines met | score |
|---|---|---|---|---|---|---|---|
| `ota_gain` | binding | pre tt-mc30 | 73.30 dB | >= 65 dB | 8.303 | 15/15 | 1.000 |
| `ota_pm` | binding | post ff | 83.58 deg | >= 60 deg | 23.58 | 15/15 | 1.000 |
| `int_settle` | binding | post ss | 134.9 ns | <= 150 ns | 15.13 | 15/15 | 1.000 |
| `i_ota` | binding | pre tt-mc30 | 76.46 uA | <= 80 (brief 60) uA | 3.54 | 15/15 | 1.000 |
| `thd_th` | binding | pre tt-mc30 | -74.41 dBc | <= -70 dBc | 4.407 | 15/15 | 1.000 |
| `vstress` | lab | pre ssc | 3.016 V | <= 3.300 V | 0.2843 | 15/15 | 1.000 |
| `ratio` | lab | pre tt-mc30 | 0.4989 V/V | in 0.4950..0.5050 V/V | 0.003877 | 15/15 | 1.000 |
| `cs` | lab | post ssc | 1.301 pF | in 0.8500..1.400 pF | 0.09855 | 15/15 | 1.000 |
| `order` | lab | pre tt-mc30 | 0.0004675 V/V | <= 0.1000 V/V | 0.09953 | 15/15 | 1.000 |
| `area` | stretch | post - | 36521 um2 | <= 28000 um2 | -8521 | - | - |
| `drc` | lab | post - | 0 count | <= 0 count | 0 | 1/1 | 1.000 |
| `lvs` | lab | post - | 0 count | <= 0 count | 0 | 1/1 | 1.000 |
| `ring` | lab | post - | 1 count | >= 1 count | 0 | 1/1 | 1.000 |
| `cap_centroid` | lab | post - | 0 um | <= 0.005000 um | 0.005 | 1/1 | 1.000 |
| `cap_sides` | lab | post - | 0 count | <= 0 count | 0 | 1/1 | 1.000 |
| `cap_dummies` | lab | post - | 0 count | <= 0 count | 0 | 1/1 | 1.000 |
| `sndr_peak` | binding | - | - dB | >= 80 dB | - | - | unmet |

Total: 141 of 141 lines pass, 15 of 15 rows met, score 100.0 %; 1 row not built yet (UNMET.md); not a sign-off: 1 binding row unmet.

Plots (gnuplot, in the reference's tt run folders): `pre-int-tt-cload0.25/int.svg`, `post-int-tt-cload0.25/int.svg`, `pre-th-tt-vin1-fin9.766-fft32/th.svg`, `post-th-tt-vin1-fin9.766-fft32/th.svg`.
