A mirror on the gate net iref, one row A B D A B (A: drain on fp, B: drain on fn, D: the
diode, drain on iref; sources on vss). Alternating: must pass.

Hand count: the group (gate iref; fp or fn on a terminal) is the four fingers A, B, A, B
at x 0, 2, 6, 8; the diode has neither fp nor fn and is skipped. Longest run 1 (max 1).
