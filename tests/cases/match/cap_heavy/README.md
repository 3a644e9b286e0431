cap_array with the ring's dummies at (0, 18) and (45, 18) made Cs n units (ctn, cbn): four
cbn units against two cbp, both centred at (22.5, 18). Must miss on sides, 1 just past
max 0.

Hand count: cbp at x 18, 27; cbn at x 0, 9, 36, 45, all at y 18: centroids (22.5, 18)
each, offset 0. Left of x = 22.5: cbp 1 (18), cbn 2 (0, 9): sides 1; right likewise;
every unit on y = 18, so none below or above.
