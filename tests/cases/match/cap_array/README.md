Lab 5's capacitors as the match kind is to see them: Cs (2 units a side) and Ci (4 units a
side) of 5 x 5 um, 9 um apart, C D D C over B A A B over D C C D in a ring of floating
dummies (6 x 5 = 30 units, wired to a Metal4 spine on the left). The good array: must pass
all four groups (cs, ci, ratio, ring).

Hand count (every unit weighs 25 um2): the core spans x 9..36, y 9..27, centre (22.5, 18).
cbp at (18, 18), (27, 18) and cbn at (9, 18), (36, 18): both centred at (22.5, 18); outp at
(9, 27), (36, 27), (18, 9), (27, 9) and outn at (18, 27), (27, 27), (9, 9), (36, 9): both at
(22.5, 18). offset 0 for cs, ci and ratio (Cs and Ci both at (22.5, 18)). Left of x = 22.5:
one cbp and one cbn; two outp, two outn; below y = 18: no Cs unit, two outp and two outn:
sides 0. Each active unit has a 5 um unit 9 um away left, right, below and above: dummies 0.
