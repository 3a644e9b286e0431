The reference layout with the in and vcm pin labels swapped (two `label` lines): the input would be sampled from the common mode. KLayout and netgen must each name in and vcm (KLayout also the S/D of S1 and S2).
