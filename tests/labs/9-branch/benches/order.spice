* Lab 9 (test vehicle) bench `order`: the sampling order, seen from ctop.
* Bottom-plate sampling: S2 (ctop to vcm, gate phi1) opens first, at the phi1 falling
* edge (189-190 ns), and S1 (in to cbot, gate phi1d) 4 ns later (193-194 ns). In those
* 4 ns ctop floats while cbot still follows the input through S1, so a step of the
* input at 191 ns reaches ctop through Cs, divided by ctop's parasitics:
*   order = dV(ctop) / dV(in) = Cs / (Cs + Cp,ctop)   (about 0.98)
* Top-plate order (S1 opens first, or both at once): ctop is held by S2 or cbot floats,
* and the step does not reach ctop: order about 0.
* The levels are read 0.8 ns before and 1.8 ns after the step's 0.2 ns edge.
* Results: RESULT order <V/V>.
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ vcm={vdd/2} vstep=0.1
.options reltol=1e-5 vntol=1e-7 abstol=1e-14

Vin   in    0 pwl(0 {vcm} 191n {vcm} 191.2n {vcm+vstep})
Vp1   phi1  0 pulse(0 {vdd} 10n 1n 1n 178n 400n)
Vp1d  phi1d 0 pulse(0 {vdd} 14n 1n 1n 178n 400n)
Vcm   vcm   0 dc {vcm}
Vss   vss   0 dc 0
@DUTLINE@

.control
set num_threads=1
tran 0.02n 194n
meas tran ct0 find v(ctop) at=190.4n
meas tran ct1 find v(ctop) at=193.0n
meas tran in0 find v(in) at=190.4n
meas tran in1 find v(in) at=193.0n
let order = (ct1 - ct0)/(in1 - in0)
echo "RESULT order $&order"
.endc
.end
