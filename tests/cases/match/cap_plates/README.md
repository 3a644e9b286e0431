cap_array with its nets named by labels on the plates themselves (`label NAME c metal6` on
a top plate, `c metal5` on a bottom plate's rim), no wiring: the same figures.
