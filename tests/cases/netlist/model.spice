* a model that is not a kit device
.subckt branch in phi1 phi1d vcm vss cbot ctop
XS1 in phi1d cbot vss nfet_01v8 w=6u l=0.6u
.ends branch
