# One row of Cs and Ci units between two dummies, no dummy row above or below.
cap 0 0 - -
cap 9 0 ctn cbn
cap 18 0 ctp cbp
cap 27 0 xp outp
cap 36 0 xn outn
cap 45 0 - -
capfinish
