* Lab 5 bench `int`: the whole integrator clocked, its largest step both ways; the OTA's current
* What: the integrator (pins as lab.tsv) clocked as docs/system.md (400 ns period, 1 ns edges, phi1
*   high 10.5..189.5 ns, phi2 210.5..389.5 ns, phi1d / phi2d 4 ns later), vin and the bit d from PWL
*   sources changed between the phases. Two cycles: vin = -1 V, d = 1 (vdac = +1 V) takes vod =
*   v(outp) - v(outn) from 0 to -1.0 V in the first phi2, vin = +1 V, d = 0 back to 0 in the second:
*   vin - vdac = -+2 V, the largest step (1.0 V differential, g1 = Cs / Ci = 0.5), both signs.
* Load: the next stage's sampling capacitor on each output in phi2: a cap_cmim of CLOAD pF (sized at
*   the kit's typical 1.5 fF/um2, so it follows the MIM corner) through a transmission gate (nmos
*   2/0.45 on phi2, pmos 2/0.4 on phi2's complement), its plate reset to vcm in phi1 (nmos 2/0.45),
*   so that each phi2 starts it from vcm; 20 fF of wiring on each output.
* Start: the SC CMFB has no DC solution of its own, so the operating point is taken with phi1, phi2
*   and phi2d high (phi1d low): the CMFB's switches short each output to vcm and cms to iref (vbn),
*   Cs's top plate and the summing nodes sit at vcm, the DAC holds Cs's bottom plate at a reference,
*   and every capacitor holds a steady-state charge (Ci none, vod = 0). phi2 falls over 2..3 ns,
*   phi2d over 6..7 ns; from then on the clocks are the normal ones (phi1 stays high to 189.5 ns).
*   (With phi2d low at the start, Cs's bottom plate floated to a leakage value and S1's first
*   closing kicked the top plate to 3.06 V: a stress of the bench's making.)
* Results (SI):
*   int_settle (s): the slower sign, from the phi2d 50 % edge to the last exit of vod from 0.1 % of
*     the ideal step (1 mV) around its value at the end of phi2 (388 ns of the cycle, before phi2's
*     edge). Against the ideal final value: each step, vod(388 ns) - vod(209 ns) of its cycle, must
*     be within 3 % of g1 (vin - vdac) = -+1.0 V, else that sign counts as never settled: the whole
*     phase, 175 ns (phi2d's edge to phi2's fall), with a NOTE. An OTA that slews too slowly or is
*     starved lands short of the step, and against its own end value it could look settled. 3 %:
*     Cs / Ci is one unit ratio, exact in the kit's model at every corner, and the reference's steps
*     land within 0.03 % at every corner (S1's charge, the finite gain); a g1 off by 1 % is a gain
*     error lab 6's loop tolerates, not a settling failure; the planted tail_quarter fault lands at
*     9..14 % of its steps. The same whole phase when the outputs' common mode is more than 0.3 V
*     from vcm at a phase's end (the CMFB lost).
*   settle_f, settle_r (s): each sign's own figure; step_f, step_r (V): vod's change over each phi2
*   i_ota (A): the mean current into the vdd pin (the OTA's supply; vdd_sw, the switches' and the
*     DAC logic's, is not counted; the 5 uA reference at iref comes from the bench's own source;
*     the load's pmos body is on the bench's own supply) over both whole cycles, 0..800 ns
*   vstress (V): the largest |Vgs|, |Vgd| or |Vds| of any MOS of the DUT over the run (the grader's
*     stress lines, with a NOTE naming the device)
* Data (for the plots and checks/settle.tcl): int.txt, 6 columns: time, vod, time, v(phi2d), time, v(phi2).
* Checks: no figure at all and a NOTE when the DUT draws less than 1 uA from vdd.
* Time step at most 0.5 ns, reltol 1e-5 (tt, the reference): against 0.05 ns and reltol 1e-6 the
*   settle moves by 0.01 ns, i_ota and the steps by < 1e-5 (relative).
* Placeholders (each between @ signs): LIBS TEMP VDD DUT DUTLINE STRESS CLOAD. Run time (one core,
*   CPU): 7.9..8.5 s.
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ vcm=1.35 vrp=1.85 vrn=0.85 cl=@CLOAD@
* the load's cap_cmim side (um): cl pF = 1.5e-3 w^2 + 1.6e-4 w (area and perimeter terms, typical)
.param wcl={(sqrt(2.56e-8 + 6e-3*cl) - 1.6e-4)/3e-3}
* rshunt: a DC path for floating nodes (an open capacitor, an empty DUT)
.options reltol=1e-5 vntol=1e-7 abstol=1e-14 rshunt=1e12

Vvdd  vdd    0 dc {vdd}
Vvdsw vdd_sw 0 dc {vdd}
Vvss  vss    0 dc 0
Vdr   vdr    0 dc {vdd}
Vvcm  vcm    0 dc {vcm}
Vvrp  vrefp  0 dc {vrp}
Vvrn  vrefn  0 dc {vrn}
* the 5 uA reference sunk by iref, from the bench's own supply (compliance up to vdr)
Biref vdr iref i='5u*min(1, max(0, (v(vdr) - v(iref))/0.1))'
* clocks: phi1, phi2 and phi2d high at t = 0 (the operating point, see Start), then as docs/system.md
Vp1   phi1   0 pwl(0 {vdd} 189n {vdd} 190n 0 410n 0 411n {vdd} 589n {vdd} 590n 0 810n 0)
Vp2   phi2   0 pwl(0 {vdd} 2n {vdd} 3n 0 210n 0 211n {vdd} 389n {vdd} 390n 0 610n 0 611n {vdd} 789n {vdd} 790n 0)
Vp1d  phi1d  0 pulse(0 {vdd} 14n 1n 1n 178n 400n)
Vp2d  phi2d  0 pwl(0 {vdd} 6n {vdd} 7n 0 214n 0 215n {vdd} 392n {vdd} 393n 0 614n 0 615n {vdd} 792n {vdd} 793n 0)
Bp2b  phi2b  0 v='{vdd} - v(phi2)'
* vin = -1 V in cycle 0 and +1 V in cycle 1 (changed at 395..400 ns, S1 open); d = 1 then 0
* (changed at 595..600 ns, between phi2d's fall and its next rise)
Vinp  inp    0 pwl(0 {vcm-0.5} 395n {vcm-0.5} 400n {vcm+0.5})
Vinn  inn    0 pwl(0 {vcm+0.5} 395n {vcm+0.5} 400n {vcm-0.5})
Vd    d      0 pwl(0 {vdd} 595n {vdd} 600n 0)
@DUTLINE@
* the next stage's sampling capacitor on each output, connected in phi2, reset to vcm in phi1
XT1p  outp phi2  s2p vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XT1pp outp phi2b s2p vdr sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XT2p  s2p  phi1  vcm vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XC2p  s2p  vcm   cap_cmim w={wcl*1u} l={wcl*1u} m=1
XT1n  outn phi2  s2n vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XT1pn outn phi2b s2n vdr sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XT2n  s2n  phi1  vcm vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XC2n  s2n  vcm   cap_cmim w={wcl*1u} l={wcl*1u} m=1
Cwp   outp 0 20f
Cwn   outn 0 20f

.control
set num_threads=1
tran 0.5n 800n 0 0.5n
let vod = v(outp)-v(outn)
wrdata int.txt vod v(phi2d) v(phi2)
let ivdd = -i(vvdd)
meas tran iavg avg ivdd from=0 to=800n
if iavg < 1u
  echo "NOTE int: the DUT draws $&iavg A from vdd: no bias current; no figure"
end
if iavg ge 1u
  echo "RESULT i_ota $&iavg"
  let vocm = (v(outp)+v(outn))/2
  meas tran m0 find vocm at=188n
  meas tran m1 find vocm at=388n
  meas tran m2 find vocm at=588n
  meas tran m3 find vocm at=788n
  let vc = v(vcm)[0]
  let cmoff = max(max(abs(m0 - vc), abs(m1 - vc)), max(abs(m2 - vc), abs(m3 - vc)))
  if cmoff gt 0.3
    echo "NOTE int: the outputs' common mode sits at $&m0, $&m1, $&m2, $&m3 V at the phases' ends, not near vcm = 1.35 V: the CMFB does not hold it; int_settle counts both steps as the whole phase"
  end
  * each cycle's step: vod just before phi2 and at its end
  meas tran a0 find vod at=209n
  meas tran a1 find vod at=388n
  meas tran b0 find vod at=609n
  meas tran b1 find vod at=788n
  let sf = a1 - a0
  let sr = b1 - b0
  echo "RESULT step_f $&sf"
  echo "RESULT step_r $&sr"
  let p2d = v(phi2d) - 0.5*v(vdd)
  meas tran e0 when p2d=0 rise=1
  meas tran e1 when p2d=0 rise=2
  * not settled (a step more than 3 % off the ideal, or the CM lost): the whole phase, phi2d's
  * edge to phi2's fall
  let tf = 389.5n - e0
  let tr = 789.5n - e1
  let okf = (abs(sf + 1) le 0.03) & (cmoff le 0.3)
  let okr = (abs(sr - 1) le 0.03) & (cmoff le 0.3)
  if abs(sf + 1) gt 0.03
    echo "NOTE int_settle: vod moves by $&sf V in the falling step's phi2 where g1 (vin - vdac) asks -1.0 V (3 % allowed): it never reaches the ideal final value; counted as the whole phase"
  end
  if abs(sr - 1) gt 0.03
    echo "NOTE int_settle: vod moves by $&sr V in the rising step's phi2 where g1 (vin - vdac) asks +1.0 V (3 % allowed): it never reaches the ideal final value; counted as the whole phase"
  end
  * the last exit from 1 mV (0.1 % of the ideal 1.0 V step) around the end value
  if okf = 1
    let ea = abs(vod - a1)
    meas tran ca when ea=1m cross=last from=$&e0 to=388n
    let tf = ca - e0
  end
  if okr = 1
    let eb = abs(vod - b1)
    meas tran cb when eb=1m cross=last from=$&e1 to=788n
    let tr = cb - e1
  end
  let settle = max(tf, tr)
  echo "RESULT int_settle $&settle"
  echo "RESULT settle_f $&tf"
  echo "RESULT settle_r $&tr"
@STRESS@
  echo "RESULT vstress $&vstress"
end
.endc
.end
