* Lab 2 bench `noise`: input-referred differential noise of the OTA over lab 6's band
* What: the OTA open loop, clocks static in phi2, CLOAD on each output; the DC feedback through
*   1 Gohm / 1 F from each output to the opposite input holds the outputs and is open for AC. cmg
*   (cms tied) held by a servo through 10 Gohm (open for AC). The differential input source Vid
*   (+-0.5 on the two inputs) is the noise analysis' input: ngspice divides the output noise
*   v(outp, outn) by the gain.
* Results (SI):
*   noise (V rms): input-referred, differential, over 150 Hz .. 10 kHz: the density squared on 500
*     points a decade, integrated by trapezoids (integ), the last grid step short of 10 kHz at the
*     last density. At tt, the reference: 7.1926 uV, 7.1925 at 2000 points a decade, 7.1929 at 100.
*     ngspice's own inoise_total (a power-law fit between points, up to the last grid point) moves
*     with the grid (7.176 uV at 20 points a decade, 7.197 at 50, 7.190 at 500, 7.192 at 2000) and
*     gave NaN for a low-gain DUT (the cascodes shorted) at ssc.
*   noise_1k, noise_th (V/rtHz): the input-referred density at 1 kHz and at 10 MHz (the thermal
*     floor)
* Data (for the plots): noise.txt, 2 columns: frequency, input-referred density (V/rtHz), 150 Hz..
*   10.6 MHz, 20 points a decade.
* Checks: the outputs held near vcm, vod near 0, a gain of at least 20 dB at 1 kHz and of the right
*   sign (inp raises outp); else a NOTE and no figure (an input-referred figure of a circuit without
*   gain means nothing).
* Placeholders (each between @ signs): LIBS TEMP VDD DUT DUTLINE CLOAD. Run time (one core, CPU):
*   0.3..0.5 s (ssc 1.1 s).
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ vcm=1.35 cl={@CLOAD@*1e-12}
* reltol 1e-5: with the default 1e-3 the operating point may stop with the pair's common source
* ~1 mV off its solution (a node at 1.9 V passes the default test within 1.9 mV): noise_th came out
* 0.3 % low at tt; 1e-4 and 1e-6 give the same figures to 1e-5
* rshunt: a DC path for floating nodes (an open sense capacitor, an empty DUT); noiseless
.options reltol=1e-5 vntol=1e-9 abstol=1e-15 rshunt=1e12

Vvdd  vdd  0 dc {vdd}
Vvss  vss  0 dc 0
Vdr   vdr  0 dc {vdd}
Vvcm  vcm  0 dc {vcm}
* the 5 uA reference sunk by iref, from the bench's own supply (compliance up to vdr); noiseless
Biref vdr iref i='5u*min(1, max(0, (v(vdr) - v(iref))/0.1))'
Vp1   phi1 0 dc 0
Vp2   phi2 0 dc {vdd}
Vtie  cms  cmg dc 0
@DUTLINE@
* DC feedback, open for AC: each output low-passed (1 Gohm, 1 F) to the opposite input
Rfp   outp fbp 1G
Cfp   fbp  0   1
Rfn   outn fbn 1G
Cfn   fbn  0   1
Vid   vid  0   dc 0 ac 1
Eip   inp  fbn vid 0 0.5
Ein   inn  fbp vid 0 -0.5
* cmg's DC: servo vbn + 10 (vocm - vcm) through 10 Gohm (against rshunt's 1 Tohm to ground)
Ecm   cme  0   vol='max(0.4, min(1.4, v(iref) + 10*((v(outp)+v(outn))/2 - {vcm})))'
Rcm   cme  cmg 10G
Clp   outp 0   {cl}
Cln   outn 0   {cl}
.nodeset v(outp)=1.35 v(outn)=1.35 v(cmg)=0.8 v(iref)=0.8

.control
set num_threads=1
op
let cm = (v(outp)+v(outn))/2
let vod = v(outp)-v(outn)
let ok = (abs(cm - v(vcm)) le 0.1) & (abs(vod) le 0.1)
set ok = "$&ok"
if $ok = 0
  echo "NOTE noise: the outputs sit at $&v(outp) V and $&v(outn) V (cmg $&v(cmg) V): not held near vcm = 1.35 V by the DC feedback and the CM servo; no figure"
end
if $ok = 1
  ac lin 1 1k 1k
  let a = (v(outp)-v(outn))/v(vid)
  let g1k = db(a)
  let ar = real(a)
  if g1k < 20
    echo "NOTE noise: the open-loop gain at 1 kHz is $&g1k dB: an input-referred noise needs gain; no figure"
  end
  if ar < 0
    echo "NOTE noise: inp lowers outp (vod / vid = $&ar at 1 kHz): the gain has the wrong sign (outp and outn, or inp and inn, swapped); no figure"
    let g1k = 0
  end
  set g1k = "$&g1k"
end
if $ok = 1
  if $g1k ge 20
    noise v(outp,outn) vid dec 500 150 10k
    * the band's integral, trapezoidal over the density squared (not ngspice's inoise_total: see above)
    setplot noise1
    let s2 = inoise_spectrum*inoise_spectrum
    let is2 = integ(s2)
    let n = length(s2)
    * the grid's last point falls short of 10 kHz (by < 0.5 %): the rest of the band at its density
    let fl = real(frequency[n-1])
    let nb = sqrt(is2[n-1] + s2[n-1]*(10k - fl))
    echo "RESULT noise $&nb"
    noise v(outp,outn) vid lin 2 1k 10meg
    setplot noise3
    let n1 = inoise_spectrum[0]
    let n2 = inoise_spectrum[1]
    echo "RESULT noise_1k $&n1"
    echo "RESULT noise_th $&n2"
    * plot data: the input-referred density over 150 Hz .. 10 MHz
    noise v(outp,outn) vid dec 20 150 11meg
    setplot noise5
    wrdata noise.txt inoise_spectrum
  end
end
.endc
.end
