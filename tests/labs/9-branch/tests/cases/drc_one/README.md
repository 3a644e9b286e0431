One Metal2 space of 0.20 um against M2.b 0.21 um, nothing else: DRC must count exactly 1, which misses the max-0 gate.
