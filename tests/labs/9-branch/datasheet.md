# Lab 9 datasheet: Test vehicle: the bottom-plate sampling branch (lab 5's spine)

The reference through the grader (`zosdlab ref 9 --datasheet`): corners tt, ss, ff, sf, fs, ssc, ffh; every corner, pre and post layout. Each row at its worst line, with the margin to its limit in the row's unit.

| row | kind | worst (stage, corner) | measured | limit | margin | lines met | score |
|---|---|---|---|---|---|---|---|
| `ron` | lab | post ss | 2.536 kohm | <= 3 kohm | 0.4644 | 14/14 | 1.000 |
| `cs_min` | lab | pre ff | 0.9025 pF | >= 0.8500 pF | 0.05253 | 14/14 | 1.000 |
| `cs_max` | lab | post ss | 1.106 pF | <= 1.160 pF | 0.05422 | 14/14 | 1.000 |
| `settle` | lab | post ssc | 87.20 ns | <= 100 ns | 12.8 | 14/14 | 1.000 |
| `gain` | lab | pre ff | 0.9963 V/V | >= 0.9900 V/V | 0.006259 | 14/14 | 1.000 |
| `order` | lab | post ff | 0.9899 V/V | >= 0.9000 V/V | 0.08991 | 14/14 | 1.000 |
| `thd` | lab | post ssc | -59.86 dBc | <= -57 dBc | 2.858 | 14/14 | 1.000 |
| `thd_64` | lab | post ssc | -64.66 dBc | <= -61 dBc | 3.665 | 14/14 | 1.000 |
| `branch_area` | lab | post - | 801.9 um2 | <= 1600 um2 | 798.1 | 1/1 | 1.000 |
| `drc` | lab | post - | 0 count | <= 0 count | 0 | 1/1 | 1.000 |
| `lvs` | lab | post - | 0 count | <= 0 count | 0 | 1/1 | 1.000 |
| `ring` | lab | post - | 1 count | >= 1 count | 0 | 1/1 | 1.000 |

Total: 116 of 116 lines pass, 12 of 12 rows met, score 100.0 %.

Plots (gnuplot, in the reference's tt run folders): `pre-step-tt/step.svg`, `post-step-tt/step.svg`, `pre-thd-tt/thd.svg`, `pre-thd-tt-fft64/thd.svg`, `post-thd-tt/thd.svg`, `post-thd-tt-fft64/thd.svg`.
