The mirror with its sides apart, A A A A D B B B B: must miss, run 4.

Hand count: fp fp fp fp (x 0 to 6), the diode at 8 skipped, fn fn fn fn (10 to 16).
Longest run 4.
