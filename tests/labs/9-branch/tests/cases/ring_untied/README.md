The reference with its vss tap ending 0.28 um short of the ring: the ring is closed and joins vss only through the substrate, so the ring check must give 0 (not tied through metal to vss).
