The input pair drawn side by side: rows Q1 and Q2 each with all six M1 (inp) fingers left and all six M2 (inn) fingers right, so that pair_centroid and pair_sides must miss while mirror_alt still passes.

The reference's ota.tcl with its two pattern lines edited (edits.tsv): Q1 and Q2 both
`dumQ A A A A A A B B B B B B dumQ` instead of `ABBA ABBA ABBA` / `BAAB BAAB BAAB`. The same devices on
the same nets, only their order in the rows changes.

Hand count, from ota.tcl's numbers:

- x: a pmos unit of L = 0.5 um is half(L) = L/2 + 0.52 = 0.77 um wide on each side (proc half), so
  the pitch is 1.54 um; a row of 14 units centred on x = 0 puts unit i (0..13) at (i - 6.5) * 1.54.
  M1 at i = 1..6: mean i 3.5, x = -4.62; M2 at i = 7..12: mean i 9.5, x = +4.62 (both rows).
- y: yP1 = 0, yP2 = -1.8, the P ring's bottom yP2 - 8 - T(ring) 1.4 = -11.2, the pair's ring top
  -11.2 - T(nwgap) 3.34 = -14.54, yQ1 = -14.54 - 2.4 = -16.94, yQ2 = yQ1 - 10 - T(b2b) 1.4 - 10 =
  -38.34. A finger's gate is centred at ye - s * w / 2 (the cell at ye - s * (w/2 - 0.095), its
  Activ 0.095 off the cell's origin away from the gate contact): Q1 (faces up, s = 1, w = 10):
  -21.94; Q2 (s = -1): -33.34. Six of each side in each row: both centroids at y = -27.64.
- offset = |4.62 - (-4.62)| = 9.24 um (max 0.005).
- sides: the common centroid is (0, -27.64); left of x = 0: 12 M1, 0 M2, so 12 (max 0); above and
  below y = -27.64: 6 and 6 each.
- run: the mirrors are untouched, every row alternates: 1 (max 1, passes).

Measured (B, issue 10): match_check offset 9.240000, sides 12, run 1, the note's centroids
(-4.620, -27.640) and (4.620, -27.640); Magic 144 devices; through the grader with --post (DRC, LVS,
ring and match only): DRC 0, LVS 0 (KLayout and netgen match), ring 1. layout.test builds and
matches it only (no DRC or LVS there).
