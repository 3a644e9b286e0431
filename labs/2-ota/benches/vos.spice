* Lab 2 bench `vos`: input offset of the OTA (one Monte Carlo sample a run)
* What: the OTA open loop, clocks static in phi2 (the CMFB capacitors connected, no switching), cms
*   tied to cmg, operating point (and one AC point for the gain's sign). A servo (Ex, 100 V/V,
*   clamped to +-1 V) drives the differential input vx = inp - inn until vod = v(outp) - v(outn) = 0
*   (it leaves vod = -vx/100, ~10 uV: 1 nV at the input); a servo on cmg holds the outputs' common
*   mode at vcm, as in bench dc. The grader runs it once per Monte Carlo sample: the corner's
*   _mismatch sections and .options seed=N come in with the libraries (the kit draws each device's
*   mismatch per instance and seed).
* Results (SI):
*   vos (V, signed): v(inp) - v(inn) that brings vod to 0
* Checks: the servos must hold (|vod| <= 1 mV, the common mode within 10 mV of vcm, vx off its
*   clamp) and inp must raise outp (an AC point at 1 Hz); else a NOTE and no figure.
* The reference, 30 samples at tt, seeds 1001..1030 (the grader's): sigma 1.22 mV (n - 1), mean
*   -0.09 mV (the first five: 0.85 mV); the first sizing of README.md gives the same with these
*   seeds (1.22 mV), whose analysis/ota_mc.spice found 1.48 mV rms over 75 samples of other seeds (a
*   30-sample sigma spreads +-13 %). Each sample's vos equals minus the vod of the same DUT as a
*   unity-gain buffer (outp -> inn, outn -> inp; ota_mc.spice's method) to 3e-4 relative (seeds
*   1001..1005).
* Placeholders (each between @ signs): LIBS TEMP VDD DUT DUTLINE. Run time (one core, CPU):
*   0.2..0.8 s.
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ vcm=1.35
* rshunt: a DC path for floating nodes (an empty or open DUT); vntol: vx is ~1 mV, wanted to 1 nV
* (1e-12 fails to converge at ssc)
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 rshunt=1e12

Vvdd  vdd  0 dc {vdd}
Vvss  vss  0 dc 0
Vdr   vdr  0 dc {vdd}
Vvcm  vcm  0 dc {vcm}
* the 5 uA reference sunk by iref, from the bench's own supply (compliance up to vdr)
Biref vdr iref i='5u*min(1, max(0, (v(vdr) - v(iref))/0.1))'
Vp1   phi1 0 dc 0
Vp2   phi2 0 dc {vdd}
Vtie  cms  cmg dc 0
* differential servo: vx = 100 (vt - vod), vt = 0, the inputs at vcm +- vx/2; vt's AC checks the
* sign
Vt    vt   0 dc 0 ac 1
Ex    vx   0 vol='max(-1, min(1, 100*(v(vt) - v(outp) + v(outn))))'
Eip   inp  0 vol='{vcm} + v(vx)/2'
Ein   inn  0 vol='{vcm} - v(vx)/2'
* common-mode servo on cmg (cms tied): vbn + 100 (vocm - vcm), within the rails
Ecm   cmg  0 vol='max(0, min({vdd}, v(iref) + 100*((v(outp)+v(outn))/2 - {vcm})))'
@DUTLINE@
.nodeset v(outp)=1.35 v(outn)=1.35 v(cmg)=0.8 v(iref)=0.8

.control
set num_threads=1
op
let vod = v(outp)-v(outn)
let cm = (v(outp)+v(outn))/2
let vos = v(inp)-v(inn)
let ok = (abs(vod) le 1m) & (abs(cm - v(vcm)) le 10m) & (abs(v(vx)) lt 0.99)
set vos = "$&vos"
set ok = "$&ok"
if $ok = 0
  echo "NOTE vos: the servos cannot null the outputs: outp $&v(outp) V, outn $&v(outn) V with vinp - vinn = $&vos V and cmg $&v(cmg) V; no figure"
end
if $ok = 1
  * the sign: inp must raise outp (a swapped DUT holds in the operating point too, unstably)
  ac lin 1 1 1
  let ar = real((v(outp)-v(outn))/v(vx))
  if ar > 0
    echo "RESULT vos $vos"
  else
    echo "NOTE vos: inp lowers outp (vod / vx = $&ar): the gain has the wrong sign (outp and outn, or inp and inn, swapped); no figure"
  end
end
.endc
.end
