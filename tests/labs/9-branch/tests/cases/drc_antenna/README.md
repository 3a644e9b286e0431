The reference with a 29.5 x 30 um Metal2 plate added on S1's gate net (phi1d) and no diode: the kit's antenna rules (run with --antenna) must flag it (Ant.b, metal over gate area 246 against 200), and nothing else.
