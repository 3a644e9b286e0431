# Lab 2 datasheet: Folded-cascode OTA with CMFB

The reference through the grader (`zosdlab ref 2 --datasheet`): corners tt, ss, ff, sf, fs, ssc, ffh; every corner (the lab has no layout yet). Each row at its worst line, with the margin to its limit in the row's unit.

| row | kind | worst (stage, corner) | measured | limit | margin | lines met | score |
|---|---|---|---|---|---|---|---|
| `gain` | lab | pre ff | 80.90 dB | >= 75 dB | 5.902 | 7/7 | 1.000 |
| `gain_swing` | lab | pre ss | 75.29 dB | >= 70 dB | 5.289 | 7/7 | 1.000 |
| `swing` | lab | pre ss | 1.533 V | >= 1.400 V | 0.1334 | 7/7 | 1.000 |
| `pm` | lab | pre ff | 82.00 deg | >= 70 deg | 12.0 | 7/7 | 1.000 |
| `fc` | lab | pre ss | 18.51 MHz | >= 15 MHz | 3.506 | 7/7 | 1.000 |
| `i_total` | lab | pre ffh | 73.84 uA | <= 80 uA | 6.16 | 7/7 | 1.000 |
| `cm_err` | lab | pre ff | 30.26 mV | <= 100 mV | 69.74 | 7/7 | 1.000 |
| `cm_pm` | lab | pre ss | 92.66 deg | >= 60 deg | 32.66 | 7/7 | 1.000 |
| `slew` | lab | pre ss | 25.75 V/us | >= 20 V/us | 5.75 | 7/7 | 1.000 |
| `noise` | lab | pre ss | 8.874 uV | <= 10 uV | 1.126 | 7/7 | 1.000 |
| `settle` | lab | pre ss | 110.6 ns | <= 130 ns | 19.43 | 7/7 | 1.000 |
| `vos_mean` | lab | pre tt-mc30 | -0.08697 mV | in -1..1 mV | 0.913 | 1/1 | 1.000 |
| `vos_sigma` | stretch | pre tt-mc30 | 1.223 mV | <= 2 mV | 0.7767 | - | - |
| `vstress` | lab | pre ss | 2.726 V | <= 3.300 V | 0.574 | 7/7 | 1.000 |

Total: 85 of 85 lines pass, 13 of 13 rows met, score 100.0 %.

Plots (gnuplot, in the reference's tt run folders): `pre-loop-tt/loop.svg`, `pre-noise-tt/noise.svg`, `pre-step-tt/step.svg`.
