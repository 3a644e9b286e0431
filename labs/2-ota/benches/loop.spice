* Lab 2 bench `loop`: differential and common-mode loop gains in the integrator's phi2 network
* What: the OTA, clocks static in phi2 (the CMFB capacitors connected), in the phi2 network with
*   ideal wiring: Ci 2 pF from each output to the opposite input, Cs 1 pF + 60 fF from each input to
*   ground, CLOAD on each output; 100 Mohm from each output to its feedback input sets the DC. Two
*   probes, each Tian's (a voltage and a current injection, two AC runs, 1 kHz .. 1 GHz, 40 points a
*   decade):
*     DM: between the feedback nodes xp, xn and the inputs inp, inn (differential, +-0.5);
*     CM: between cms and cmg (the loop the integrator closes by tying them).
*   One DUT instance, the grader's DUT line: the four AC runs take turns by alter (DM voltage, DM
*   current, CM voltage, CM current injection), so each loop is measured with the other one closed,
*   as in the integrator, and no second instance has to repeat the pins by hand. cmg's DC comes from
*   a servo (vocm = vcm) low-passed by 1 Mohm / 1 F and fed through 1 Gohm: no AC path of its own
*   around the CM loop. With the CM loop AC-grounded at cmg instead (analysis/ota_loop.spice's X1)
*   the DM figures are the same to 1e-4 deg and 1e-5 relative (tt, the reference: a symmetric OTA's
*   DM signal does not move cms; cmfb_open's asymmetric CMFB moves pm by 0.14 deg).
* The capacitors: Ci, Cs and CLOAD (the next stage's cap_cmim 0.25 pF and 20 fF of wiring) scale
*   with the kit's MIM corner (cap_carea / 1.5 fF/um2: 1.1 at cap_wcs, 0.9 at cap_bcs), as the
*   cap_cmim units of analysis/ota_loop.spice do; the 60 fF at each input does not.
* Results (SI):
*   pm (deg), fc (Hz): DM loop gain T, at its last 0 dB crossing; pm = 180 + the phase of T there,
*     unwrapped from 1 kHz, where it is taken within +-180 deg (near 0: negative feedback)
*   cm_pm (deg), cm_fc (Hz): CM loop, likewise
* Data (for the plots): loop.txt, 8 columns: freq, DM |T| (dB), freq, DM phase (deg), freq, CM |T|
*   (dB), freq, CM phase (deg); the phases unwrapped from 1 kHz as pm counts them (pm = 180 + phase).
* Checks: the outputs held near vcm (within 0.1 V, vod within 0.1 V of 0); no loop with positive
*   feedback at 1 kHz (phase beyond +-90 deg: its operating point is an unstable equilibrium, e.g. a
*   DUT with outp and outn swapped); else a NOTE and no figure at all. A loop that never crosses
*   0 dB between 1 kHz and 1 GHz gives no figure of its own and a NOTE.
* Placeholders (each between @ signs): LIBS TEMP VDD DUT DUTLINE CLOAD. Run time (one core, CPU):
*   0.3..0.5 s (ssc 1.2 s).
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ vcm=1.35 kc={cap_carea/1.5e-15} cl={@CLOAD@*1e-12}
* reltol 1e-5: with the default 1e-3 the operating point may stop with the pair's common source
* ~1 mV off its solution (a node at 1.9 V passes the default test within 1.9 mV), 1.7 % of gm1: fc
* came out 0.4 % high at tt here, and analysis/ota_loop.spice (default reltol, other nodesets) gives
* 18.78 MHz at ss for the reference, 18.55 MHz with reltol 1e-5; 1e-4 and 1e-6 give the same
* figures to 3e-5
* rshunt: a DC path for floating nodes (an open sense capacitor, an empty DUT)
.options reltol=1e-5 vntol=1e-9 abstol=1e-15 rshunt=1e12

Vvdd  vdd  0 dc {vdd}
Vvss  vss  0 dc 0
Vdr   vdr  0 dc {vdd}
Vvcm  vcm  0 dc {vcm}
* the 5 uA reference sunk by iref, from the bench's own supply (compliance up to vdr)
Biref vdr iref i='5u*min(1, max(0, (v(vdr) - v(iref))/0.1))'
Vp1   phi1 0 dc 0
Vp2   phi2 0 dc {vdd}
@DUTLINE@
* phi2 network
Cip   outp xn {2p*kc}
Cin   outn xp {2p*kc}
Csp   xp   0  {1p*kc}
Csn   xn   0  {1p*kc}
Cpp   xp   0  60f
Cpn   xn   0  60f
Clp   outp 0  {cl*kc}
Cln   outn 0  {cl*kc}
Rdp   outp xn 100Meg
Rdn   outn xp 100Meg
* DM probe: V from the feedback node to the input (gate side inp/inn), I into the input
Vdp   inp  xp  dc 0 ac 0.5
Vdn   inn  xn  dc 0 ac -0.5
Idp   0    inp dc 0 ac 0
Idn   0    inn dc 0 ac 0
* CM probe: V from cms to cmg (gate side cmg), I into cmg
Vcp   cmg  cms dc 0 ac 0
Icp   0    cmg dc 0 ac 0
* cmg's DC: servo vbn + 10 (vocm - vcm), within 0.4..1.4 V, low-passed and through 1 Gohm
Ecm   cme  0   vol='max(0.4, min(1.4, v(iref) + 10*((v(outp)+v(outn))/2 - {vcm})))'
Rcf   cme  cmf 1Meg
Ccf   cmf  0   1
Rcm   cmf  cmg 1G
.nodeset v(outp)=1.35 v(outn)=1.35 v(xp)=1.35 v(xn)=1.35 v(cmg)=0.8 v(cms)=0.8 v(iref)=0.8

.control
set num_threads=1
op
let cm = (v(outp)+v(outn))/2
let vod = v(outp)-v(outn)
let ok = (abs(cm - v(vcm)) le 0.1) & (abs(vod) le 0.1)
set ok = "$&ok"
if $ok = 0
  echo "NOTE loop: the outputs sit at $&v(outp) V and $&v(outn) V (cmg $&v(cmg) V): not held near vcm = 1.35 V by the DC feedback and the CM servo on cmg; no figure"
end
if $ok = 1
  * runs 1, 2: DM voltage, DM current injection; runs 3, 4: CM voltage, CM current
  ac dec 40 1k 1g
  alter vdp acmag=0
  alter vdn acmag=0
  alter idp acmag=0.5
  alter idn acmag=-0.5
  ac dec 40 1k 1g
  alter idp acmag=0
  alter idn acmag=0
  alter vcp acmag=1
  ac dec 40 1k 1g
  alter vcp acmag=0
  alter icp acmag=1
  ac dec 40 1k 1g
  * Tian: T = -1/(1 - 1/(2 (i1 v2 - v1 i2) + v1 + i2)), v at the gate side, i through the V probe
  let v1 = ac1.v(inp)-ac1.v(inn)
  let i1 = ac1.i(vdp)-ac1.i(vdn)
  let v2 = ac2.v(inp)-ac2.v(inn)
  let i2 = ac2.i(vdp)-ac2.i(vdn)
  let tdm = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
  let v1 = ac3.v(cmg)
  let i1 = ac3.i(vcp)
  let v2 = ac4.v(cmg)
  let i2 = ac4.i(vcp)
  let tcm = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
  * the phase of each loop at 1 kHz, taken within +-180 deg: near 0 for negative feedback. A loop with
  * positive feedback there has its operating point only as an unstable equilibrium: no figure at all
  let pdm = 180/pi*cph(tdm)
  let pcm = 180/pi*cph(tcm)
  let p0dm = pdm[0] - 360*floor((pdm[0] + 180)/360)
  let p0cm = pcm[0] - 360*floor((pcm[0] + 180)/360)
  * plot data: the loops' magnitudes (dB) and phases (deg, as pm counts them) over frequency
  let dm_db = db(tdm)
  let dm_ph = pdm - (pdm[0] - p0dm)
  let cm_db = db(tcm)
  let cm_ph = pcm - (pcm[0] - p0cm)
  wrdata loop.txt dm_db dm_ph cm_db cm_ph
  set pos = 0
  if abs(p0dm) > 90
    echo "NOTE pm: the DM loop's phase at 1 kHz is $&p0dm deg: positive feedback (outp and outn, or inp and inn, swapped?); no loop figure"
    set pos = 1
  end
  if abs(p0cm) > 90
    echo "NOTE cm_pm: the CM loop's phase at 1 kHz is $&p0cm deg: positive feedback (cmg raising the outputs?); no loop figure"
    set pos = 1
  end
  if $pos = 0
    * DM loop: the last 0 dB crossing; pm = 180 + the phase there, counted from the 1 kHz phase
    let tdb = db(tdm)
    let tph = pdm - (pdm[0] - p0dm)
    let tmax = vecmax(tdb)
    let tmin = vecmin(tdb)
    if (tmax gt 0) & (tmin lt 0)
      meas ac fc when tdb=0 cross=last
      meas ac ph find tph when tdb=0 cross=last
      let pm = 180 + ph
      echo "RESULT pm $&pm"
      echo "RESULT fc $&fc"
    else
      echo "NOTE pm: the DM loop gain |T| stays between $&tmin and $&tmax dB from 1 kHz to 1 GHz: it never crosses 0 dB; no figure"
    end
    * CM loop, likewise
    let tdb = db(tcm)
    let tph = pcm - (pcm[0] - p0cm)
    let tmax = vecmax(tdb)
    let tmin = vecmin(tdb)
    if (tmax gt 0) & (tmin lt 0)
      meas ac cm_fc when tdb=0 cross=last
      meas ac ph find tph when tdb=0 cross=last
      let cm_pm = 180 + ph
      echo "RESULT cm_pm $&cm_pm"
      echo "RESULT cm_fc $&cm_fc"
    else
      echo "NOTE cm_pm: the CM loop gain |T| (cms to cmg) stays between $&tmin and $&tmax dB from 1 kHz to 1 GHz: it never crosses 0 dB; no figure"
    end
  end
end
.endc
.end
