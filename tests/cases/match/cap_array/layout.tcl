# Lab 5's Cs and Ci as 5 um units, 9 um apart: C D D C over B A A B over D C C D
# (A, B: Cs p, n, top ctp/ctn, bottom cbp/cbn; C, D: Ci p, n, top xp/xn, bottom
# outp/outn), with a ring of floating dummies: 6 x 5 = 30 units.
cap 0 36 - -
cap 9 36 - -
cap 18 36 - -
cap 27 36 - -
cap 36 36 - -
cap 45 36 - -
cap 0 27 - -
cap 9 27 xp outp
cap 18 27 xn outn
cap 27 27 xn outn
cap 36 27 xp outp
cap 45 27 - -
cap 0 18 - -
cap 9 18 ctn cbn
cap 18 18 ctp cbp
cap 27 18 ctp cbp
cap 36 18 ctn cbn
cap 45 18 - -
cap 0 9 - -
cap 9 9 xn outn
cap 18 9 xp outp
cap 27 9 xp outp
cap 36 9 xn outn
cap 45 9 - -
cap 0 0 - -
cap 9 0 - -
cap 18 0 - -
cap 27 0 - -
cap 36 0 - -
cap 45 0 - -
capfinish
