The reference layout with the phi1 and phi1d pin labels swapped (two `label` lines): both LVS tools pair nets by topology, so KLayout matched it until the pins were checked by name; KLayout and netgen must each name phi1 and phi1d (KLayout also S1's and S2's gates).
