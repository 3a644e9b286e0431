The mirror of sinks_alternate with its fingers grouped, A A D B B: must miss, run 2 just
past max 1.

Hand count: the group's fingers along the row, the diode skipped: fp fp fn fn. Longest run
2 (the two fp fingers at x 0 and 2, and the two fn at 6 and 8; the first found is said).
