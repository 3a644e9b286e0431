# Exactly one DRC violation: two Metal2 squares 0.20 um apart (M2.b is 0.21 um).
# Everything else is clean, so the kit deck must count 1.
box 0 0 1 1
paint metal2
box 1.2 0 2.2 1
paint metal2
