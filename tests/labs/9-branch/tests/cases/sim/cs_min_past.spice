* gate case cs_min_past: Cs 23.7 um square: 0.8463 pF at tt, just past the 0.85 pF min
* Test vehicle (lab 9) reference: one half of the first integrator's input branch,
* bottom-plate sampled. S2 (phi1) opens before S1 (phi1d), so the charge S2
* injects does not depend on the input.
.subckt branch in phi1 phi1d vcm vss cbot ctop
* S1: input switch, plain hv nmos for now (the compensated switch comes later)
XS1 in phi1d cbot vss sg13_hv_nmos w=6u l=0.6u ng=1 m=1
* Cs: about 1 pF; its bottom plate (Metal5) faces the low-impedance input side
XCS ctop cbot cap_cmim w=23.7u l=23.7u m=1
* S2: bottom-plate switch to the common mode
XS2 ctop phi1 vcm vss sg13_hv_nmos w=6u l=0.6u ng=1 m=1
.ends branch
