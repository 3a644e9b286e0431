* .include of a path outside the run folder
.include /etc/passwd
.subckt branch in phi1 phi1d vcm vss cbot ctop
.ends branch
