* an ideal voltage source and resistor inside the block
.subckt branch in phi1 phi1d vcm vss cbot ctop
V1 in cbot 0
R1 ctop vcm 1k
.ends branch
