* Lab 2 bench `cm`: output common-mode error of the clocked SC CMFB, supply current, device stress
* What: the OTA clocked (docs/system.md: 400 ns period, 1 ns edges, phi1 high 10.5..189.5 ns, phi2
*   210.5..389.5 ns at 50 %), cms tied to cmg, in the phi2 network hard-wired as in bench step:
*   Cs 1 pF from a bottom-plate source to each input, Ci 2 pF from each output to the opposite
*   input, 60 fF at each input, CLOAD on each output, 1 Gohm from each output to its feedback input
*   for the DC. From 200 ns vod is +1, 0, -1, 0 V in turn, a period each (NPAT = 4 such patterns,
*   6.6 us): 1.0 V steps, the integrator's largest, at 200 ns of the period (in the gap before phi2:
*   the integrator's output moves in phi2). vod must change from period to period: with vod held for
*   many periods the Cc sense capacitors only keep their charge and the steady state rests on the
*   Csc pair alone, so a CMFB that senses one output more than the other (the planted fault
*   cmfb_open) would pass: 30 mV at tt with +1 V for 4 periods, then -1 V for 4 (the CM jumps by
*   0.44 V at the sign change and recovers).
* Start: the SC CMFB has no DC solution of its own. Over the first phi1 and phi2 a servo holds cmg
*   where the reference's charge balance puts it (vocm - cmg = vcm - v(iref): Csc's phi1 charge,
*   vcm - vbn, then moves nothing in phi2), through 1 kohm; it lets go over 384..386 ns and the CMFB
*   runs alone. (A servo that holds vocm = vcm at 100 V/V oscillates against the clocked CMFB.)
* Results (SI):
*   cm_err (V): the largest |(v(outp) + v(outn))/2 - vcm| at the end of phi2 (389 ns) and of the
*     next phi1 (589 ns) in the last period at vod = +1 V and the last at -1 V (4 samples)
*   i_total (A): the mean current from vdd over the last pattern (1.6 us, four whole periods; the
*     bench's 5 uA reference comes from its own source)
*   vstress (V): the largest |Vgs|, |Vgd| or |Vds| of any MOS of the DUT over the run (the grader's
*     stress lines, with a NOTE naming the device)
* NOTEs: vocm moving more than 20 mV between vod = +1 and -1 V at the same phase end (the CMFB
*   senses one output more than the other; cmfb_open at tt: 616 mV, cm_err 341 mV); the outputs' CM
*   below 0.85 V or above 1.85 V (one output of +-1 V within 0.35 V of a rail). No figure at all,
*   and a NOTE, when the DUT draws less than 1 uA from vdd or vod misses +-1.0 V by more than 0.1 V
*   at a sample (outputs clipped or latched: a DUT with the gain's sign swapped latches in the
*   network).
* Convergence (tt, the reference): NPAT = 8 (13 us) moves cm_err by 0.02 mV (21.14 -> 21.16 mV),
*   i_total and vstress by < 1e-4; reltol 1e-5: with 1e-4 the phase-end samples scatter by ~1 mV.
* Placeholders (each between @ signs): LIBS TEMP VDD DUT DUTLINE STRESS CLOAD. Run time (one core,
*   CPU): 7.5..11 s a corner (13..14 s for a DUT with its outputs near a rail).
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ vcm=1.35 kc={cap_carea/1.5e-15} cl={@CLOAD@*1e-12}
.param tper=400n npat=4 tend={200n + 4*npat*tper}
.csparam tend={tend} npat={npat}
* reltol 1e-5: with 1e-4 the phase-end samples scatter by ~1 mV from period to period
* rshunt: a DC path for floating nodes (the CMFB's plates in the operating point, with both clocks
* low; an open sense capacitor; an empty DUT)
.options reltol=1e-5 rshunt=1e12

Vvdd  vdd  0 dc {vdd}
Vvss  vss  0 dc 0
Vdr   vdr  0 dc {vdd}
Vvcm  vcm  0 dc {vcm}
* the 5 uA reference sunk by iref, from the bench's own supply (compliance up to vdr)
Biref vdr iref i='5u*min(1, max(0, (v(vdr) - v(iref))/0.1))'
Vp1   phi1 0 pulse(0 {vdd} 10n 1n 1n 178n {tper})
Vp2   phi2 0 pulse(0 {vdd} 210n 1n 1n 178n {tper})
Vtie  cms  cmg dc 0
* bottom plates: vod = (Cs/Ci) (bp - bn) (Ci from outn to inp). From 200 ns vod is +1, 0, -1, 0 V in
* turn,
* a period each: 1.0 V steps (the integrator's largest), 2 V differential on the plates; each step
* at 200 ns of its period (1 ns edges, in the gap before phi2: the integrator's output moves in
* phi2)
Vbp   bp   0 pwl(0 1.35 200n 1.35 201n 2.35 600n 2.35 601n 1.35 1000n 1.35 1001n 0.35 1400n 0.35 1401n 1.35 1800n 1.35 1801n 2.35) r=201n
Vbn   bn   0 pwl(0 1.35 200n 1.35 201n 0.35 600n 0.35 601n 1.35 1000n 1.35 1001n 2.35 1400n 2.35 1401n 1.35 1800n 1.35 1801n 0.35) r=201n
@DUTLINE@
* phi2 network
Csp   bp   inp {1p*kc}
Csn   bn   inn {1p*kc}
Cip   outn inp {2p*kc}
Cin   outp inn {2p*kc}
Cpp   inp  0   60f
Cpn   inn  0   60f
Clp   outp 0   {cl*kc}
Cln   outn 0   {cl*kc}
Rlp   outn inp 1G
Rln   outp inn 1G
* start-up hold: cme = vbn + 100 (vocm - vcm - (cmg - vbn)), i.e. vocm - cmg = vcm - vbn within 1 %,
* on cmg through 1 kohm over the first phi1 and phi2, let go over 384..386 ns
Bsv   cme  0   v='max(0, min({vdd}, v(iref) + 100*((v(outp)+v(outn))/2 - {vcm} - v(cmg) + v(iref))))'
Bhold cmg  0   i='(v(cmg) - v(cme))*1m*max(0, min(1, (386n - time)/2n))'
.nodeset v(outp)=1.35 v(outn)=1.35 v(inp)=1.35 v(inn)=1.35 v(cmg)=0.8 v(iref)=0.8

.control
set num_threads=1
tran 0.5n $&tend 0 0.5n
* the last pattern (4 periods, 1.6 us): a, its period at vod = +1 V; b, at vod = -1 V
let ivdd = -i(vvdd)
let t0 = tend - 1600n
meas tran itot avg ivdd from=$&t0 to=$&tend
if itot < 1u
  echo "NOTE cm: the DUT draws $&itot A from vdd: no bias current; no figure"
end
let vocm = (v(outp)+v(outn))/2
let vod = v(outp)-v(outn)
* the end of phi2 (389 ns) and of the next phi1 (589 ns) in each
let ta2 = tend - 1411n
let ta1 = tend - 1211n
let tb2 = tend - 611n
let tb1 = tend - 411n
meas tran ca1 find vocm at=$&ta1
meas tran ca2 find vocm at=$&ta2
meas tran cb1 find vocm at=$&tb1
meas tran cb2 find vocm at=$&tb2
meas tran da1 find vod at=$&ta1
meas tran da2 find vod at=$&ta2
meas tran db1 find vod at=$&tb1
meas tran db2 find vod at=$&tb2
let dmiss = max(max(abs(da1 - 1), abs(da2 - 1)), max(abs(db1 + 1), abs(db2 + 1)))
if (itot ge 1u) & (dmiss gt 0.1)
  echo "NOTE cm: vod is $&da1, $&da2 V (asked +1.0 V) and $&db1, $&db2 V (asked -1.0 V): the outputs do not follow the network (clipped, latched, or the gain's sign swapped); no figure"
end
if (itot ge 1u) & (dmiss le 0.1)
  let vc = v(vcm)[0]
  let cm_err = max(max(abs(ca1 - vc), abs(ca2 - vc)), max(abs(cb1 - vc), abs(cb2 - vc)))
  echo "RESULT cm_err $&cm_err"
  echo "RESULT i_total $&itot"
  let dsg = max(abs(ca1 - cb1), abs(ca2 - cb2))*1000
  if dsg > 20
    echo "NOTE cm_err: vocm moves $&dsg mV between vod = +1 and -1 V: the CMFB senses one output more than the other (check both Cc sense capacitors and the phi2 switches)"
  end
  let clo = min(min(ca1, ca2), min(cb1, cb2))
  let chi = max(max(ca1, ca2), max(cb1, cb2))
  if clo < 0.85
    echo "NOTE cm_err: the outputs' common mode falls to $&clo V, near the vss rail: with vod = +-1 V one output is within 0.35 V of vss"
  end
  if chi > 1.85
    echo "NOTE cm_err: the outputs' common mode rises to $&chi V, near the vdd rail: with vod = +-1 V one output is within 0.35 V of vdd"
  end
@STRESS@
  echo "RESULT vstress $&vstress"
end
.endc
.end
