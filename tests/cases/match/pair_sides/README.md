The input pair A B A A B A in one row (four inp fingers, two inn, 2 um pitch): the two
centroids coincide, but the halves are not balanced. offset passes, sides must miss by 1.

Hand count: inp at x 0, 4, 6, 10: centroid 20/4 = 5; inn at 2, 8: 10/2 = 5; y 0 for all.
offset 0. The common centroid x = (20 + 10)/6 = 5: left of it A B A, two inp and one inn,
|2 - 1| = 1; right of it A B A, 1; all on y = 0. sides 1 (max 0).
