cap_array with one Ci p unit moved (+0.020, +0.005) um, from (9, 27) to (9.02, 27.005):
the centroids just over the limit apart (max 0.005 um). Must miss on offset alone.

Hand count: outp's centroid moves by a quarter of the move: (0.005, 0.00125); outn's
stays at (22.5, 18). offset = sqrt(0.02^2 + 0.005^2) / 4 = 0.0206155 / 4 = 0.0051539 um
> 0.005. sides stays 0.
