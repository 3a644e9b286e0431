cap_array with one 3 x 3 um capacitor more, at (60, 27), its plates on xp and outp (Ci p's
nets), outside the array: as a placed OTA's own CMFB capacitor on an output. A group's
members are the units of its unit size (the size most of its units have), so the figures
are cap_array's: offset 0, sides 0, dummies 0. Counted as a member, it would move Ci p's
centroid by (60 - 22.5) x 9 / (4 x 25 + 9) = 3.1 um in x, and lack neighbours.
