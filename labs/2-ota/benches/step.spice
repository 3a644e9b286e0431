* Lab 2 bench `step`: slew rate and settling of the integrator's largest step, phi2 network wired
* What: the OTA, clocks static in phi2, in the phi2 network without switches: Cs 1 pF from a
*   bottom-plate source to each input, Ci 2 pF from each output to the opposite input, 60 fF at each
*   input, CLOAD on each output; 1 Gohm from each output to its feedback input sets the DC (its leak
*   moves vod by 0.1 mV in 300 ns). cmg (cms tied) held by a servo through 10 Mohm, slow against the
*   CMFB capacitors' own loop. The bottom plates step by 2 V differential (1 ns edges, 50 % at 100.5
*   and 400.5 ns): vod goes -0.5 -> +0.5 V (rise) and back (fall), each for 300 ns.
* Capacitors: Ci, Cs and CLOAD scale with the kit's MIM corner (cap_carea / 1.5 fF/um2) as the
*   cap_cmim units of analysis/ota_step.spice do; the 60 fF does not.
* Results (SI):
*   slew (V/s): the smaller of rise and fall, differential: 0.4 of the step over its 30..70 % time
*   settle (s): the slower sign, from the source edge (50 %) to the last exit of vod from 0.1 % of
*     the step around its final value (vod at 399 / 699 ns)
* Data (for the plots): step.txt, 4 columns: time, vod = v(outp) - v(outn), time, v(bp) - v(bn).
* Checks: each step 1.0 V within 10 % and the outputs' common mode within 0.3 V of vcm (else a NOTE
*   and no figure); each step ending settled, vod moving less than 0.1 % of the step over its last
*   20 ns (else a NOTE and no settle).
* Time step at most 0.2 ns, reltol 1e-5: against 0.05 ns and 1e-6, settle moves by 0.001 ns and slew
*   by < 1e-5 (tt, the reference).
* Placeholders (each between @ signs): LIBS TEMP VDD DUT DUTLINE CLOAD. Run time (one core, CPU):
*   1.5..3.4 s.
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ vcm=1.35 kc={cap_carea/1.5e-15} cl={@CLOAD@*1e-12}
* rshunt: a DC path for floating nodes (an open sense capacitor, an empty DUT)
.options reltol=1e-5 vntol=1e-7 abstol=1e-14 rshunt=1e12

Vvdd  vdd  0 dc {vdd}
Vvss  vss  0 dc 0
Vdr   vdr  0 dc {vdd}
Vvcm  vcm  0 dc {vcm}
* the 5 uA reference sunk by iref, from the bench's own supply (compliance up to vdr)
Biref vdr iref i='5u*min(1, max(0, (v(vdr) - v(iref))/0.1))'
Vp1   phi1 0 dc 0
Vp2   phi2 0 dc {vdd}
Vtie  cms  cmg dc 0
* bottom plates: -+0.5 V at 20 ns (vod -> -0.5 V: Ci from outn to inp, vod = (Cs/Ci) (bp - bn)),
* then the 2 V differential steps at 100 ns (vod -> +0.5 V) and 400 ns (back to -0.5 V)
Vbp   bp   0 pwl(0 1.35 20n 1.35 21n 0.85 100n 0.85 101n 1.85 400n 1.85 401n 0.85)
Vbn   bn   0 pwl(0 1.35 20n 1.35 21n 1.85 100n 1.85 101n 0.85 400n 0.85 401n 1.85)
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
* cmg's DC: servo vbn + 10 (vocm - vcm), within 0.4..1.4 V, through 10 Mohm
Bcm   cme  0   v='max(0.4, min(1.4, v(iref) + 10*((v(outp)+v(outn))/2 - {vcm})))'
Rsv   cme  cmg 10Meg
.nodeset v(outp)=1.35 v(outn)=1.35 v(inp)=1.35 v(inn)=1.35 v(cmg)=0.8 v(iref)=0.8

.control
set num_threads=1
tran 0.2n 700n 0 0.2n
let vod = v(outp)-v(outn)
* plot data: vod and the bottom plates' differential drive
let vbd = v(bp)-v(bn)
wrdata step.txt vod vbd
meas tran v0 find vod at=99n
meas tran v1 find vod at=399n
meas tran v2 find vod at=699n
meas tran w1 find vod at=379n
meas tran w2 find vod at=679n
let d1 = v1 - v0
let d2 = v2 - v1
let vocm = (v(outp)+v(outn))/2
meas tran m0 find vocm at=99n
meas tran m1 find vocm at=399n
meas tran m2 find vocm at=699n
let vc = v(vcm)[0]
let cmoff = max(max(abs(m0 - vc), abs(m1 - vc)), abs(m2 - vc))
let ok = (abs(d1 - 1) le 0.1) & (abs(d2 + 1) le 0.1) & (cmoff le 0.3)
if (abs(d1 - 1) gt 0.1) | (abs(d2 + 1) gt 0.1)
  echo "NOTE step: vod steps by $&d1 V and $&d2 V ($&v0 -> $&v1 -> $&v2 V) where the network asks +1.0 and -1.0 V: the OTA does not follow its feedback; no figure"
end
if cmoff gt 0.3
  echo "NOTE step: the outputs' common mode sits at $&m0, $&m1, $&m2 V, not near vcm = 1.35 V (the CM servo on cmg cannot hold it); no figure"
end
let ok2 = (abs(v1 - w1) le 0.001*abs(d1)) & (abs(v2 - w2) le 0.001*abs(d2))
if (ok = 1) & (ok2 = 0)
  echo "NOTE settle: vod still moves over the last 20 ns of each 300 ns step ($&w1 -> $&v1 V, $&w2 -> $&v2 V): not settled to 0.1 % within 300 ns"
end
if ok = 1
  * slew: 30 % .. 70 % of each step
  let y30 = v0 + 0.3*d1
  let y70 = v0 + 0.7*d1
  meas tran t30 when vod=y30 cross=last from=100.5n to=399n
  meas tran t70 when vod=y70 cross=last from=100.5n to=399n
  let z30 = v1 + 0.3*d2
  let z70 = v1 + 0.7*d2
  meas tran u30 when vod=z30 cross=last from=400.5n to=699n
  meas tran u70 when vod=z70 cross=last from=400.5n to=699n
  let slr = 0.4*abs(d1)/(t70-t30)
  let slf = 0.4*abs(d2)/(u70-u30)
  let slew = min(slr, slf)
  echo "RESULT slew $&slew"
end
if (ok = 1) & (ok2 = 1)
  * settle: the last exit from 0.1 % of the step around the final value
  let e1 = abs(vod - v1)
  let th1 = 0.001*abs(d1)
  meas tran c1 when e1=th1 cross=last from=100.5n to=399n
  let e2 = abs(vod - v2)
  let th2 = 0.001*abs(d2)
  meas tran c2 when e2=th2 cross=last from=400.5n to=699n
  let str = c1 - 100.5n
  let stf = c2 - 400.5n
  let settle = max(str, stf)
  echo "RESULT settle $&settle"
end
.endc
.end
