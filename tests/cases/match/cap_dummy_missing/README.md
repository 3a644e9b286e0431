cap_array without the ring's dummy at (0, 18): the Cs n unit at (9, 18) has no unit one
pitch to its left. Must miss on dummies, 1 just past max 0.

Hand count: the pitch is 9 um both ways (units 9 um apart in rows and columns). Every
active unit (the 4 x 3 core at x 9..36, y 9..27) has a 5 um unit 9 um left, right, below
and above, but (9, 18) on its left: dummies 1.
