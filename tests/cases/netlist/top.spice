* the netlist has no .subckt branch
.subckt sampler in phi1 phi1d vcm vss cbot ctop
.ends sampler
