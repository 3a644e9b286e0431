cap_array with one Ci p unit moved (+0.015, +0.010) um, from (9, 27) to (9.015, 27.01):
the centroids just inside the limit apart (max 0.005 um). Must pass.

Hand count: outp's centroid moves by a quarter of the unit's move (four units of equal
area): (0.00375, 0.0025); outn's stays at (22.5, 18). offset = sqrt(0.015^2 + 0.01^2) / 4
= 0.0180278 / 4 = 0.0045069 um <= 0.005. No unit comes near an axis: sides 0.
