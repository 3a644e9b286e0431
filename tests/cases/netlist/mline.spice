* a transistor written as an M line (the kit devices are subcircuits)
.subckt branch in phi1 phi1d vcm vss cbot ctop
M1 in phi1d cbot vss sg13_hv_nmos w=6u l=0.6u
.ends branch
