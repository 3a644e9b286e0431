# cap_array with the two dummies beside Cs's row made Cs n units: Cs n is the
# heavier side, its centroid still Cs p's.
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
cap 0 18 ctn cbn
cap 9 18 ctn cbn
cap 18 18 ctp cbp
cap 27 18 ctp cbp
cap 36 18 ctn cbn
cap 45 18 ctn cbn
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
