* Lab 9 (test vehicle) bench `step`: track-phase settling and the gain of the held sample.
* Clock (2.5 MHz, 1 ns edges): phi1 high 11..189 ns of each 400 ns cycle, phi1d the
* same 4 ns later (S2 opens first: bottom-plate sampling). Tracking through S1
* starts at the phi1d rising edge; the phi2 half (about 200..400 ns) is idle here.
* Input: vcm-0.25 V in cycles 0..1, vcm+0.25 V in cycle 2, vcm-0.25 V in cycle 3
* (the full 1 Vpp differential swing as one single-ended step, changed while held).
*   settle: from the phi1d 50 % rising edge of cycles 2 (rise) and 3 (fall) to the
*           last time |V(cbot,ctop) - (V(in)-V(vcm))| leaves 0.1 % of the step
*           (target taken at the end of tracking); the larger of the two.
*   gain:   (held in cycle 2 - held in cycle 1) / (0.5 V), held = V(cbot,ctop) at
*           250 ns into the cycle, after both switches opened.
* Results: RESULT settle <s>, RESULT gain <V/V>. Writes step.txt (for plots/step.gp).
* For the plot, each step as the settle measure found it, cycle 2
* (rise) and 3 (fall): RESULT e2/e3 <s> the phi1d 50 % rising edge, s2/s3 <V>
* V(cbot,ctop) at that edge, f2/f3 <V> the target V(in)-V(vcm) at the end of tracking;
* a step's three are left out when its edge was not found.
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ vcm={vdd/2} vstep=0.5 vlo={vcm-vstep/2} vhi={vcm+vstep/2}
.options reltol=1e-5 vntol=1e-7 abstol=1e-14

Vin   in    0 pwl(0 {vlo} 700n {vlo} 701n {vhi} 1100n {vhi} 1101n {vlo})
Vp1   phi1  0 pulse(0 {vdd} 10n 1n 1n 178n 400n)
Vp1d  phi1d 0 pulse(0 {vdd} 14n 1n 1n 178n 400n)
Vcm   vcm   0 dc {vcm}
Vss   vss   0 dc 0
@DUTLINE@

.control
set num_threads=1
* every measured vector starts at -1: a failed meas leaves it there, and the
* figure is then left out (absent, not zero)
foreach m e2 f2 s2 c2 e3 f3 s3 c3 h1 h2 u1 u2
  let $m = -1
end
tran 0.1n 1600n
let vd  = v(cbot) - v(ctop)
let tgt = v(in) - v(vcm)
let half = v(phi1d) - 0.5*@VDD@
* rising step, cycle 2
meas tran e2 when half=0 rise=3
meas tran f2 find tgt at=988n
meas tran s2 find vd at=e2
let err2 = abs(vd - f2)
let thr2 = 0.001*abs(f2 - s2)
meas tran c2 when err2=thr2 cross=last from=e2 to=988n
* falling step, cycle 3
meas tran e3 when half=0 rise=4
meas tran f3 find tgt at=1388n
meas tran s3 find vd at=e3
let err3 = abs(vd - f3)
let thr3 = 0.001*abs(f3 - s3)
meas tran c3 when err3=thr3 cross=last from=e3 to=1388n
if e2 > 0 & c2 > 0 & e3 > 0 & c3 > 0
  let tset = max(c2 - e2, c3 - e3)
  echo "RESULT settle $&tset"
end
* each step's edge, start and target, for plots/step.gp (f is +-vstep/2, never -1)
if e2 > 0 & f2 > -1
  echo "RESULT e2 $&e2"
  echo "RESULT s2 $&s2"
  echo "RESULT f2 $&f2"
end
if e3 > 0 & f3 > -1
  echo "RESULT e3 $&e3"
  echo "RESULT s3 $&s3"
  echo "RESULT f3 $&f3"
end
* held samples (both switches open)
meas tran h1 find vd at=650n
meas tran h2 find vd at=1050n
meas tran u1 find v(in) at=650n
meas tran u2 find v(in) at=1050n
if u1 > 0 & u2 > 0
  let gain = (h2 - h1)/(u2 - u1)
  echo "RESULT gain $&gain"
end
wrdata step.txt vd v(phi1) v(phi1d) tgt
.endc
.end
