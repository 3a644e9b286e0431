cap_array with the ring's dummy at (45, 18) drawn 4.5 x 4.5 um: the Cs n unit at (36, 18)
has a unit one pitch to its right, but not of its own size. Must miss on dummies, 1.

Hand count: the 4.5 um unit is not counted as a neighbour of a 5 um one; everything else
as cap_array: dummies 1.
