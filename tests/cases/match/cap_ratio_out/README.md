cap_array with one Ci p unit moved (+0.040, +0.010) um: Ci's centroid just over the
limit (max 0.005 um) from Cs's. Must miss on offset.

Hand count: Ci's centroid moves by an eighth of the move: offset = sqrt(0.04^2 + 0.01^2)
/ 8 = 0.0412311 / 8 = 0.0051539 um > 0.005.
