pair_abba with one inp finger moved (+0.020, +0.005) um, from (0, 0) to (0.02, 0.005):
the centroids just over the limit apart (max 0.005 um). Must miss on offset alone.

Hand count: the inp centroid moves by a quarter of the finger's move (four fingers of
equal area): (0.005, 0.00125); inn's stays at (3, 3). offset = sqrt(0.02^2 + 0.005^2) / 4
= sqrt(0.000425) / 4 = 0.0206155 / 4 = 0.0051539 um > 0.005. The common centroid moves by
an eighth, to (3.0025, 3.000625): no finger comes near an axis, sides stays 0.
On the 5 nm grid a quarter of a move is a multiple of 1.25 nm in x and in y: no single
move along one axis lands between 5.0 and 6.25 nm, hence the diagonal one.
