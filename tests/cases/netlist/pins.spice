* a wrong pin list
.subckt branch in phi1 vcm vss cbot ctop
XS1 in phi1 cbot vss sg13_hv_nmos w=6u l=0.6u ng=1 m=1
.ends branch
