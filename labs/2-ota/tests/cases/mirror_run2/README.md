Row N1's first two sinks swapped: one run of exactly 2 (just past mirror_alt's max 1), the smallest edit that breaks the alternation; mirror_alt misses, the pair passes.

The reference's ota.tcl with the start of N1's pattern edited (edits.tsv): `dumN SN SP SP SN SP SN SP SN
dumN` instead of `dumN SP SN SP SN SP SN SP SN dumN`: two neighbouring units swapped at the row's
end, so that only one run forms (a swap inside the row would make two: SP SP and SN SN).

Hand count, from ota.tcl's numbers:

- group sinks (gate iref, sides fp and fn): N1 reads fn fp fp fn fp fn fp fn: one run of 2 fp, every
  other row alternates as in the reference; run = 2 = max 1 + 1, and no other run longer than 1.
- where: nmos L = 4 um, pitch 2 * (4/2 + 0.61) = 5.22 um, unit i of N1 at (i - 4.5) * 5.22: the run's
  units i = 2 and 3 at x = -13.05 and -7.83, y = -68.18 (yN1 -72.18, facing down, w = 8: -72.18 + 4).
- the pair is untouched: offset 0, sides 0 (pass).

Measured (B, issue 10): match_check offset 0.000000, sides 0, run 2, "a run of 2 fp fingers from
(-13.050, -68.180) to (-7.830, -68.180) in a row of 8"; Magic 144 devices; through the grader with
--post (DRC, LVS, ring and match only): DRC 0, LVS 0 (both tools), ring 1.
