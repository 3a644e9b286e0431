* a .subckt never closed
.subckt branch in phi1 phi1d vcm vss cbot ctop
XS1 in phi1d cbot vss sg13_hv_nmos w=6u l=0.6u ng=1 m=1
