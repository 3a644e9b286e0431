pair_abba with one inp finger moved (+0.015, +0.010) um, from (0, 0) to (0.015, 0.01):
the centroids just inside the limit apart (max 0.005 um). Must pass.

Hand count: the inp centroid moves by a quarter of the move, (0.00375, 0.0025); inn's
stays. offset = sqrt(0.015^2 + 0.01^2) / 4 = sqrt(0.000325) / 4 = 0.0180278 / 4
= 0.0045069 um < 0.005. sides 0 as in pair_abba.
