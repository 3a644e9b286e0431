* Test case: the test vehicle's (lab 9) reference netlist with S2 at w=5u (the layout has 6u).
.subckt branch in phi1 phi1d vcm vss cbot ctop
XS1 in phi1d cbot vss sg13_hv_nmos w=6u l=0.6u ng=1 m=1
XCS ctop cbot cap_cmim w=25.8u l=25.8u m=1
XS2 ctop phi1 vcm vss sg13_hv_nmos w=5u l=0.6u ng=1 m=1
.ends branch
