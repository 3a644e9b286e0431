The input pair drawn A B B A over B A A B (A: gate on inp, B: on inn), eight fingers of
w 2 l 0.5 at a 2 um pitch, rows at y 0 and 6, sources on tail. The good pattern: must pass.

Hand count (every finger weighs 1 um2): inp at x 0, 6, 2, 4 and y 0, 0, 6, 6: centroid
(12/4, 12/4) = (3, 3); inn at x 2, 4, 0, 6 and y 0, 0, 6, 6: (3, 3). offset 0. Axes x = 3,
y = 3: left of x = 3 the fingers at x 0 and 2, two of each side; right, likewise; below
y = 3 the bottom row A B B A, two and two; above, B A A B. sides 0.
