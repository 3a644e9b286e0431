Row N1's folding sinks grouped, the four fp units together and the four fn units together, so that mirror_alt misses with a run of 4 while the input pair still passes.

The reference's ota.tcl with N1's pattern line edited (edits.tsv): `dumN SP SP SP SP SN SN SN SN dumN`
instead of `dumN SP SN SP SN SP SN SP SN dumN` (SP: MNBp, drain fp; SN: MNBn, drain fn; both gates on
iref). The same devices on the same nets.

Hand count, from ota.tcl's numbers:

- group sinks (match.tsv: gate iref, sides fp and fn): N1's fingers along the row are fp fp fp fp fn
  fn fn fn: runs of 4. N2 still alternates; N3 and N4 have fp fn, then MNCp/MNB0/MNCn (not of this
  group: gate cmg, or no fp/fn), then fp fn: alternating. The groups cmfb_sinks and tops alternate.
  run = 4 (max 1): mirror_alt misses.
- where: an nmos unit of L = 4 um is half(L) = 4/2 + 0.61 = 2.61 um on each side, pitch 5.22; N1 has
  10 units centred on x = 0, unit i at (i - 4.5) * 5.22: the fp units i = 1..4 at x = -18.27 ..
  -2.61. yN1 = -72.18 (ota.tcl's chain below the pair's ring: -40.74 - 3.34 - 1.4 - 7 - 3.2 - 7 -
  1.5 - 8), N1 faces down (s = -1), w = 8: the gates' centre y = -72.18 + 4 = -68.18.
- the pair is untouched: offset 0, sides 0 (pass).

Measured (B, issue 10): match_check offset 0.000000, sides 0, run 4, "a run of 4 fp fingers from
(-18.270, -68.180) to (-2.610, -68.180) in a row of 8"; Magic 144 devices; through the grader with
--post (DRC, LVS, ring and match only): DRC 0, LVS 0 (both tools), ring 1.
