* Lab 9 (test vehicle) check `cs_charge`: the sampling capacitance from a charge measurement,
* independent of bench dc's 1 MHz AC admittance.
* Both switches open, ctop held at vcm by an ideal source, cbot ramped by an ideal
* source from vcm - 0.25 V to vcm + 0.25 V in 100 ns; the charge that arrives at
* the ctop source is integrated: cs_q = Q / 0.5 V (a large-signal average of Cs
* over the full input swing).
* Result: RESULT cs_q <F>.
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ vcm={vdd/2} sw=0.5
.options reltol=1e-6 vntol=1e-8 abstol=1e-15

Vcb   cbot  0 pwl(0 {vcm-sw/2} 50n {vcm-sw/2} 150n {vcm+sw/2})
Vct   ctop  0 dc {vcm}
Vin   in    0 dc {vcm}
Vp1   phi1  0 dc 0
Vp1d  phi1d 0 dc 0
Vcm   vcm   0 dc {vcm}
Vss   vss   0 dc 0
@DUTLINE@

.control
set num_threads=1
tran 0.1n 200n
let ict = i(vct)
meas tran q integ ict from=40n to=190n
meas tran va find v(cbot) at=40n
meas tran vb find v(cbot) at=190n
let cs = q/(vb - va)
echo "RESULT cs_q $&cs"
.endc
.end
