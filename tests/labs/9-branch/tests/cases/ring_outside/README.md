The reference with its ring's top side moved down between S2 and S1: a closed ring tied to vss around S2 only, so the ring check must give 0 with S1 outside.
DRC misses too (pSD.j 2, pSD.j1 2: the 0.81 um between the switches leaves no room for a DRC-clean ring side); the case holds the ring check only.
