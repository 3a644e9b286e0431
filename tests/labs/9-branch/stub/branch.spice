* Test vehicle (lab 9): the bottom-plate sampling branch of the first integrator.
*
* Draw one half of the integrator's input branch (see tests/labs/9-branch/README.md):
*   S1  sg13_hv_nmos W/L = 6/0.6 um from `in` to Cs's bottom plate `cbot`, gate phi1d
*   Cs  cap_cmim near 1 pF between `ctop` (first terminal) and `cbot`
*   S2  sg13_hv_nmos from `ctop` to `vcm`, gate phi1 (it opens first: bottom-plate sampling)
* Bodies go to vss. Write the kit's devices as X lines, e.g.
*   XS1 in phi1d cbot vss sg13_hv_nmos w=6u l=0.6u ng=1 m=1
*   XCS ctop cbot cap_cmim w=25u l=25u m=1
* A lab netlist holds only .subckt/.ends, X lines, .param name=number and comments:
* the grader supplies the models, the corners and the benches.
* Keep the pins and their order; the benches connect to them.
.subckt branch in phi1 phi1d vcm vss cbot ctop
* your devices here
.ends branch
