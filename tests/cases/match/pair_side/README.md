The input pair side by side, A A A A B B B B in one row at a 2 um pitch (A: gate on inp,
B: on inn): no common centroid, offset and sides must both miss.

Hand count: inp at x 0, 2, 4, 6: centroid x 12/4 = 3; inn at 8, 10, 12, 14: 44/4 = 11;
both at y 0. offset 11 - 3 = 8 um. The common centroid x = 7: left of it four inp, no inn,
|4 - 0| = 4; right, 0 and 4: 4; every finger on the line y = 0: none on either side of
it. sides 4.
