* Lab 2 bench `dc`: open-loop differential gain at vod = 0 and over the output swing, supply current
* What: the OTA open loop, clocks static in phi2 (the CMFB capacitors connected, no switching), cms
*   tied to cmg. A servo (Ex, 100 V/V, clamped to +-1 V) drives the differential input vx = inp -
*   inn until vod = v(outp) - v(outn) = v(vt) (it leaves vt - vod = vx/100: 1.3 uV at vod = 1.4 V);
*   a servo on cmg holds the outputs' common mode at vcm (within 0.1 mV). The gain A = d vod / d vx
*   is the AC ratio vod / vx at 1 Hz in the operating points vt = 0, +1.4, -1.4 V (exact
*   small-signal); along DC sweeps of vt 0 -> +2.0 V and 0 -> -2.0 V in 2 mV steps it is deriv(vod)
*   / deriv(vx), against vod itself.
* Results (SI):
*   gain (dB): A at vod = 0
*   gain_swing (dB): the lower of A at vod = +1.4 and -1.4 V (where the operating point at vt =
*     +-1.4 V leaves vod more than 1 mV off, a low-gain DUT, the sweep's A where vod = +-1.4 V)
*   swing (V): the smaller over both signs of the |vod| up to which A stays >= 70 dB (the sweep's
*     first fall through 70 dB, interpolated); 2.0 and a NOTE when A stays above 70 dB out to 2.0 V;
*     0 and a NOTE when A is below 70 dB already at vod = 0
*   i_op (A): current from vdd at vod = 0 (the bench's 5 uA reference comes from its own supply)
* Checks (tt / ss, the reference): the AC gain against a finite difference of two operating points
*   at vt +-10 mV: 0.0001 / 0.0001 dB at vod = 0, 0.001 / 0.004 dB at +-1.4 V (at +-1 mV the
*   difference of the two vx, ~0.1 uV, is within Newton's tolerance: up to 0.03 dB off); the sweep's
*   deriv against the AC gain: < 0.008 dB at 0 and +-1.4 V with 1, 2 and 5 mV steps; the swing moves
*   by < 0.07 mV between 1 and 5 mV steps (the gain falls 8 dB per 10 mV at 70 dB).
* A figure is printed only where the servos hold (vx off its clamp, the common mode within 10 mV of
*   vcm) and inp raises outp (a DUT with the sign swapped holds in the operating point too,
*   unstably); else a NOTE says what the outputs do.
* Placeholders (each between @ signs): LIBS TEMP VDD DUT DUTLINE. Run time (one core, CPU):
*   1.6..3.6 s.
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ vcm=1.35
* tight tolerances: vx is vod / A (~0.2 mV at vod = 1.4 V) and its step is 0.2..0.4 uV per 2 mV of
* vt, below ngspice's default vntol of 1 uV: the sweep's derivative needs vx to ~1 nV (vntol 1e-12
* fails to converge at ssc)
* rshunt: a DC path for floating nodes (an empty or open DUT); moves the gain by < 0.001 dB
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 rshunt=1e12

Vvdd  vdd  0 dc {vdd}
Vvss  vss  0 dc 0
Vdr   vdr  0 dc {vdd}
Vvcm  vcm  0 dc {vcm}
* the 5 uA reference sunk by iref, from the bench's own supply; its compliance ends at vdr (an open
* iref would otherwise float to MV)
Biref vdr iref i='5u*min(1, max(0, (v(vdr) - v(iref))/0.1))'
Vp1   phi1 0 dc 0
Vp2   phi2 0 dc {vdd}
Vtie  cms  cmg dc 0
* differential servo: vx = 100 (vt - vod), the inputs at vcm +- vx/2; vt carries the AC probe
Vt    vt   0 dc 0 ac 1
Ex    vx   0 vol='max(-1, min(1, 100*(v(vt) - v(outp) + v(outn))))'
Eip   inp  0 vol='{vcm} + v(vx)/2'
Ein   inn  0 vol='{vcm} - v(vx)/2'
* common-mode servo on cmg (cms tied): vbn + 100 (vocm - vcm), within the rails; it holds vocm
* within 0.1 mV of vcm (10 V/V, as analysis/ota_dc.spice, left 0.7 mV and 0.01 dB at vod = 1.4 V)
Ecm   cmg  0 vol='max(0, min({vdd}, v(iref) + 100*((v(outp)+v(outn))/2 - {vcm})))'
@DUTLINE@
.nodeset v(outp)=1.35 v(outn)=1.35 v(cmg)=0.8 v(iref)=0.8

.control
set num_threads=1
* ---- vod = 0: the operating point (do the servos hold?), the gain, the supply current
op
let vod = v(outp)-v(outn)
let cm = (v(outp)+v(outn))/2
let iop = -i(vvdd)
let ok = (abs(vod) le 1m) & (abs(cm - v(vcm)) le 10m)
set ok0 = "$&ok"
set iop = "$&iop"
if ok = 0
  echo "NOTE dc: at vod = 0 the servos cannot hold the outputs: outp $&v(outp) V, outn $&v(outn) V (vx = $&v(vx) V, cmg = $&v(cmg) V, $&iop A from vdd): the outputs follow neither the input nor cmg; no figure"
end
if $ok0 = 1
  ac lin 1 1 1
  let a = (v(outp)-v(outn))/v(vx)
  let g = db(a)
  let ar = real(a)
  if ar < 0
    echo "NOTE gain: inp lowers outp (vod / vx = $&ar at 1 Hz): the gain has the wrong sign (outp and outn, or inp and inn, swapped); no figure"
    set ok0 = 0
  end
end
if $ok0 = 1
  echo "RESULT gain $&g"
  echo "RESULT i_op $iop"
  * ---- each sign: vt swept 0 -> +-2.0 V in 2 mV steps, the gain deriv(vod) / deriv(vx) against vod
  * itself (vod = vt - vx/100). A point counts only where the servos hold (vx off its clamp, the common
  * mode within 10 mV of vcm); elsewhere its gain is taken as 0 dB.
  set sw = 2.0
  set gsw = 1000
  set ngsw = 0
  foreach vend 2.0 -2.0
    let st = $vend/1000
    dc vt 0 $vend $&st
    let vod = v(outp)-v(outn)
    let cm = (v(outp)+v(outn))/2
    let hold = (abs(v(vx)) lt 0.99) & (abs(cm - v(vcm)) le 10m)
    * (1e-15: a flat vx, the servo on its clamp, must not divide by 0; hold drops such points anyway)
    let adb = db(abs(deriv(vod))/(abs(deriv(v(vx))) + 1e-15) + 1e-3)*hold
    let a0 = adb[0]
    let amin = vecmin(adb)
    let vodx = vecmax(abs(vod)*hold)
    * swing: |vod| at the gain's first fall through 70 dB
    let s = vodx
    if a0 < 70
      let s = 0
    end
    if (a0 ge 70) & (amin lt 70)
      meas dc s find vod when adb=70 fall=1
      let s = abs(s)
    end
    if s < $sw
      set sw = "$&s"
    end
    * gain_swing: the AC gain in the operating point at vt = +-1.4 V where the servos hold there
    * (exact); else the sweep's figure where vod = +-1.4 V (a low-gain DUT: vod = vt - vx/100)
    let v14 = 0.7*$vend
    if vodx lt 1.4
      echo "NOTE gain_swing: the servos hold vod only up to $&vodx V of $&v14 V: the outputs do not reach 0.65 and 2.05 V"
    end
    if vodx ge 1.4
      let g14 = 0
      meas dc g14 find adb when vod=$&v14 cross=1
      set g14 = "$&g14"
      set v14 = "$&v14"
      alter vt dc=$v14
      op
      let vod = v(outp)-v(outn)
      let cm = (v(outp)+v(outn))/2
      let ok = (abs(vod - $v14) le 1m) & (abs(cm - v(vcm)) le 10m)
      if ok = 1
        ac lin 1 1 1
        let g = db((v(outp)-v(outn))/v(vx))
        set g14 = "$&g"
      end
      if $g14 < $gsw
        set gsw = $g14
      end
      let ngsw = $ngsw + 1
      set ngsw = "$&ngsw"
    end
  end
  echo "RESULT swing $sw"
  if $sw = 0
    echo "NOTE swing: the gain is below 70 dB already at vod = 0"
  end
  if $sw ge 2.0
    echo "NOTE swing: the gain stays at or above 70 dB out to vod = +-2.0 V, the end of the sweep: swing = 2.0 V"
  end
  if $ngsw = 2
    echo "RESULT gain_swing $gsw"
  end
end
.endc
.end
