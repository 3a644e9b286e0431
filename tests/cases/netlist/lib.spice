* .lib of a path
.lib /tmp/x.lib tt
.subckt branch in phi1 phi1d vcm vss cbot ctop
.ends branch
