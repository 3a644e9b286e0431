* Lab 2 check `gain_dc`: the open-loop DC gain as the slope of a DC transfer (bench dc's gain is an AC
* ratio in the operating point its servo holds)
* What: the OTA open loop, clocks static in phi2, cms tied to cmg, the common mode held by bench dc's
*   servo on cmg; no servo on the differential input: a DC sweep of vid = v(inp) - v(inn) from -20 to
*   +20 uV in 0.5 uV steps (vod moves about 11.6 mV per uV at 81 dB). The gain is the slope of vod
*   against vid where vod crosses 0 (ngspice's deriv of the sweep, read at the crossing): for the
*   reference at a corner (no mismatch) that is vid = 0; a DUT whose offset puts the crossing outside
*   +-20 uV gives no figure.
* Results: RESULT gain_dc (dB), RESULT vid0 (V, vid at vod = 0)
* Placeholders: LIBS TEMP VDD DUT DUTLINE. Run time (one core): about 1 s.
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ vcm=1.35
* tolerances as bench dc's: vid steps of 0.5 uV need node voltages to ~1 nV
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 rshunt=1e12

Vvdd  vdd  0 dc {vdd}
Vvss  vss  0 dc 0
Vdr   vdr  0 dc {vdd}
Vvcm  vcm  0 dc {vcm}
Biref vdr iref i='5u*min(1, max(0, (v(vdr) - v(iref))/0.1))'
Vp1   phi1 0 dc 0
Vp2   phi2 0 dc {vdd}
Vtie  cms  cmg dc 0
Vid   vid  0 dc 0
Eip   inp  0 vol='{vcm} + v(vid)/2'
Ein   inn  0 vol='{vcm} - v(vid)/2'
Ecm   cmg  0 vol='max(0, min({vdd}, v(iref) + 100*((v(outp)+v(outn))/2 - {vcm})))'
@DUTLINE@
.nodeset v(outp)=1.35 v(outn)=1.35 v(cmg)=0.8 v(iref)=0.8

.control
set num_threads=1
dc vid -20u 20u 0.5u
let vod = v(outp)-v(outn)
let a = deriv(vod)
let lo = vecmin(vod)
let hi = vecmax(vod)
if (lo < 0) & (hi > 0)
  meas dc a0 find a when vod=0 cross=1
  meas dc vid0 find v(vid) when vod=0 cross=1
  let g = db(a0)
  echo "RESULT gain_dc $&g"
  echo "RESULT vid0 $&vid0"
else
  echo "NOTE gain_dc: vod stays between $&lo and $&hi V over vid = +-20 uV: no crossing of 0"
end
.endc
.end
