cap_array with one Ci p unit moved (+0.035, +0.010) um: Ci's centroid (eight units) just
inside the limit (max 0.005 um) from Cs's. Must pass.

Hand count: Cs (cbp, cbn: four units) centred at (22.5, 18); Ci (outp, outn: eight units)
moves by an eighth of the move: offset = sqrt(0.035^2 + 0.01^2) / 8 = 0.0364005 / 8 =
0.0045501 um <= 0.005. A ratio group gives no sides.
