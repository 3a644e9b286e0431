# Lab 2 datasheet: Folded-cascode OTA with CMFB

The reference through the grader (`zosdlab ref 2 --datasheet`): corners tt, ss, ff, sf, fs, ssc, ffh; every corner, pre and post layout. Each row at its worst line, with the margin to its limit in the row's unit.

| row | kind | worst (stage, corner) | measured | limit | margin | lines met | score |
|---|---|---|---|---|---|---|---|
| `gain` | lab | post ff | 80.88 dB | >= 75 dB | 5.875 | 14/14 | 1.000 |
| `gain_swing` | lab | post ss | 75.22 dB | >= 70 dB | 5.215 | 14/14 | 1.000 |
| `swing` | lab | post ss | 1.531 V | >= 1.400 V | 0.1311 | 14/14 | 1.000 |
| `pm` | lab | post ff | 78.19 deg | >= 70 deg | 8.195 | 14/14 | 1.000 |
| `fc` | lab | post ss | 16.75 MHz | >= 15 MHz | 1.753 | 14/14 | 1.000 |
| `i_total` | lab | post ffh | 73.92 uA | <= 80 uA | 6.083 | 14/14 | 1.000 |
| `cm_err` | lab | pre ff | 30.23 mV | <= 100 mV | 69.77 | 14/14 | 1.000 |
| `cm_pm` | lab | pre ss | 92.66 deg | >= 60 deg | 32.66 | 14/14 | 1.000 |
| `slew` | lab | post ss | 23.19 V/us | >= 20 V/us | 3.189 | 14/14 | 1.000 |
| `noise` | lab | pre ss | 8.874 uV | <= 10 uV | 1.126 | 14/14 | 1.000 |
| `settle` | lab | post ss | 113.3 ns | <= 130 ns | 16.73 | 14/14 | 1.000 |
| `vos_mean` | lab | post tt-mc30 | 0.2609 mV | in -1..1 mV | 0.7391 | 2/2 | 1.000 |
| `vos_sigma` | stretch | post tt-mc30 | 1.239 mV | <= 2 mV | 0.7608 | - | - |
| `vstress` | lab | post ss | 2.751 V | <= 3.300 V | 0.5489 | 14/14 | 1.000 |
| `drc` | lab | post - | 0 count | <= 0 count | 0 | 1/1 | 1.000 |
| `lvs` | lab | post - | 0 count | <= 0 count | 0 | 1/1 | 1.000 |
| `ring` | lab | post - | 1 count | >= 1 count | 0 | 1/1 | 1.000 |
| `pair_centroid` | lab | post - | 0 um | <= 0.005000 um | 0.005 | 1/1 | 1.000 |
| `pair_sides` | lab | post - | 0 count | <= 0 count | 0 | 1/1 | 1.000 |
| `mirror_alt` | lab | post - | 1 count | <= 1 count | 0 | 1/1 | 1.000 |

Total: 176 of 176 lines pass, 19 of 19 rows met, score 100.0 %.

Plots (gnuplot, in the reference's tt run folders): `pre-loop-tt/loop.svg`, `post-loop-tt/loop.svg`, `pre-noise-tt/noise.svg`, `post-noise-tt/noise.svg`, `pre-step-tt/step.svg`, `post-step-tt/step.svg`.
