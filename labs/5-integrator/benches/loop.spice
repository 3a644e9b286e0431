* Lab 5 bench `loop`: the OTA's differential loop gain in the integrator's phi2 configuration
* What: the whole integrator, clocks static in phi2 (phi2 = phi2d = VDD, phi1d = 0, d = 1: Cs's
*   bottom plates on vrefp (p side, pmos) and vrefn (n side, nmos), S4 closing Cs's top plates on
*   the summing nodes xp, xn), CLOAD (the next stage's cap_cmim, scaled by the kit's MIM corner as
*   lab 2's bench does) + 20 fF on each output. The OTA's inputs are wired to xp, xn inside the
*   cell, so the loop cannot be cut: two AC runs (1 kHz .. 1 GHz, 40 points a decade) with the loop
*   closed, each a differential current (+-0.5 A) into one pair of pins, reading vo = v(outp) -
*   v(outn) and vx = v(xp) - v(xn):
*     run 1 into the outputs: z_oo = vo, z_xo = vx; run 2 into the summing nodes: z_ox = vo,
*     z_xx = vx.
*   Every other node eliminated, the circuit is two equations in vo and vx, i_o = y_oo vo + y_ox vx,
*   i_x = y_xo vo + y_xx vx, Y the inverse of the measured Z. The passive part of the network
*   (Ci, Cs through S4 and the DAC switch, the OTA's gate and drain capacitances, the loads) is
*   reciprocal; what is not is the OTA's forward transconductance, y_ox - y_xo. T is the return
*   ratio of that part: with it removed (y_ox -> y_xo) the determinant is D0 = y_oo y_xx - y_xo^2,
*   and T = D / D0 - 1 = -y_xo (y_ox - y_xo) / D0 = z_xo (z_xo - z_ox) / (z_oo z_xx - z_xo^2).
*   For an ideal OTA (gm, Ci, Cs + Cp, CL) it is the textbook gm beta / (s (CL + Ci (1 - beta))).
*   It agrees with Tian's probe at the OTA's gates (checks/loop_tian.spice, a copy of the cell cut
*   there) within 0.09 deg and 4.4e-4 of fc at every corner (DC below). NOT the product A beta of
*   a reference-driven run (A = -vo / vx) and an output-driven run (beta = vx / vo): that product
*   is y_ox y_xo / (y_oo y_xx), which counts Ci's feed-forward (x to o) as part of the forward
*   gain, a right-half-plane zero at gm / (2 pi Ci) ~ 25 MHz, and its load as CL + Ci instead of
*   CL + Ci (1 - beta): 57.3 deg at 15.2 MHz at tt against Tian's 90.7 deg at 25.9 MHz.
* DC (the AC runs' operating point), from the pins only:
*   - 1 Gohm from each output to its summing node (outp - xp, outn - xn: unity DC feedback; the
*     summing nodes float in phi2 otherwise). Against Ci (3.2 kohm at 25 MHz) it moves T by 3e-6.
*   - the output CM: in a static phase the SC CMFB has no DC path from the outputs to its node
*     (cms = cmg, only capacitors and gates): a servo current into each output, g = 1 mS times
*     (the outputs' CM low-passed by 1 Mohm / 1 F - vcm): no AC current at all (1.6e-10 of its
*     DC gain at 1 kHz), at DC it carries only the OTA's CM imbalance (tenths of a uA);
*   - the CMFB node: phi1 is not 0 but 2 v(iref) (~1.46 V at tt; set in the control block from
*     a first operating point, so it carries no AC): the CMFB's S2 (its source on iref) conducts
*     and puts the node at vbn, as phi1 leaves it in operation, while every phi1 switch with its
*     source at vcm (the CMFB's S1, the integrator's S2) stays 0.6 V or more below its threshold. With
*     phi1 = 0 instead the node floats to ground (rshunt), the CMFB sinks turn off and the servo
*     must carry 5 uA per side: another operating point (the folding cascodes at 12.5 uA).
*   The DM loop does not see the CMFB node (a DM signal does not move it; lab 2: grounding it for
*   AC moves pm by 1e-4 deg). checks/loop_tian.spice takes its DC another way (phi1 = 0, lab 2's
*   servo on the CMFB node, which its copy of the cell brings out, no output servo): pm within
*   0.03..0.09 deg (this bench lower), fc within 0.7e-4..4.4e-4, at every corner; on the check's own
*   operating point this bench's T gives pm within 0.005 deg, fc within 2e-4 (tt): the rest is the
*   two operating points (here the CMFB sinks' gate at vbn and 0.3..0.5 uA per side from the
*   servo; there the gate ~7 mV above vbn and no servo current). Moving phi1 by +-10 % moves pm by
*   at most 0.013 deg (tt, ssc, ffh).
* Results (SI):
*   pm (deg), fc (Hz): T at its last 0 dB crossing; pm = 180 + the phase of T there, unwrapped
*     from 1 kHz, where it is taken within +-180 deg (near 0: negative feedback)
* Data (for a plot): loop.txt, 4 columns: freq, |T| (dB), freq, phase (deg, as pm counts it).
* Checks: the outputs held near vcm (within 0.1 V, vod within 0.1 V of 0) and the CMFB node
*   near vbn (read as the gate of the CMFB sinks through the servo's current: within 4 uA per
*   side, under a quarter of an output branch's 17.4 uA: the reference's 0.3..0.5 uA grows to
*   1.1..2.2 uA with the kit's mismatch (30 samples at tt: the top sources against the sinks),
*   while the CMFB sinks off (phi1 = 0 above) take 5 uA); a loop with positive feedback at 1 kHz (phase beyond +-90 deg: outp and outn swapped);
*   a loop that never crosses 0 dB: a NOTE and no figure.
* Placeholders (each between @ signs): LIBS TEMP VDD DUT DUTLINE CLOAD. Run time (one core, CPU):
*   1.0..1.5 s (two operating points, two AC runs of 241 points).
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ vcm=1.35 kc={cap_carea/1.5e-15} cl={@CLOAD@*1e-12}
* reltol 1e-5: lab 2's loop bench found the default 1e-3 leaves the pair's common source ~1 mV
* off its solution (0.4 % of fc); rshunt: a DC path for floating nodes (the open S1's bootstrap
* plates, an empty DUT)
.options reltol=1e-5 vntol=1e-9 abstol=1e-15 rshunt=1e12

Vvdd  vdd    0 dc {vdd}
Vvsw  vdd_sw 0 dc {vdd}
Vvss  vss    0 dc 0
Vdr   vdr    0 dc {vdd}
Vvcm  vcm    0 dc {vcm}
Vrp   vrefp  0 dc 1.85
Vrn   vrefn  0 dc 0.85
* the 5 uA reference sunk by iref, from the bench's own supply (compliance up to vdr)
Biref vdr iref i='5u*min(1, max(0, (v(vdr) - v(iref))/0.1))'
* clocks static in phi2; phi1 set in the control block (see DC above)
Vp1   phi1   0 dc 0
Vp1d  phi1d  0 dc 0
Vp2   phi2   0 dc {vdd}
Vp2d  phi2d  0 dc {vdd}
Vd    d      0 dc {vdd}
* inputs at vcm (S1 open in phi2)
Vinp  inp    0 dc {vcm}
Vinn  inn    0 dc {vcm}
@DUTLINE@
Clp   outp 0 {cl*kc + 20f}
Cln   outn 0 {cl*kc + 20f}
Rfp   outp xp 1G
Rfn   outn xn 1G
* the test currents: run 1 into the outputs, run 2 into the summing nodes
Iop   0 outp dc 0 ac 0.5
Ion   0 outn dc 0 ac -0.5
Ixp   0 xp   dc 0 ac 0
Ixn   0 xn   dc 0 ac 0
* the outputs' CM servo: DC only
Ecs   cms0 0 vol='(v(outp) + v(outn))/2'
Rcs   cms0 cmlp 1Meg
Ccs   cmlp 0 1
Gsp   outp 0 cmlp vcm 1e-3
Gsn   outn 0 cmlp vcm 1e-3
.nodeset v(outp)=1.35 v(outn)=1.35 v(xp)=1.35 v(xn)=1.35 v(cmlp)=1.35 v(iref)=0.75

.control
set num_threads=1
* phi1 = 2 v(iref): the CMFB's S2 on (source at vbn), the phi1 switches at vcm off
op
let vph1 = 2*v(iref)
set vph1 = "$&vph1"
alter vp1 dc = $vph1
op
let cm = (v(outp)+v(outn))/2
let vod = v(outp)-v(outn)
let iserv = 1e-3*(v(cmlp) - v(vcm))
let ok = (abs(cm - v(vcm)) le 0.1) & (abs(vod) le 0.1) & (abs(iserv) le 4e-6)
set ok = "$&ok"
echo "NOTE loop: phi1 $vph1 V, outputs $&v(outp) V and $&v(outn) V, CM servo current $&iserv A per side"
if $ok = 0
  echo "NOTE loop: the outputs sit at $&v(outp) V and $&v(outn) V (the CM servo sinks $&iserv A per side): not held near vcm = 1.35 V by the DC feedback, the CMFB node and the servo; no figure"
end
if $ok = 1
  ac dec 40 1k 1g
  let zoo = v(outp)-v(outn)
  let zxo = v(xp)-v(xn)
  set p1 = "$curplot"
  alter iop acmag=0
  alter ion acmag=0
  alter ixp acmag=0.5
  alter ixn acmag=-0.5
  ac dec 40 1k 1g
  let zox = v(outp)-v(outn)
  let zxx = v(xp)-v(xn)
  * T: the return ratio of the non-reciprocal part (header)
  let t = {$p1}.zxo*({$p1}.zxo - zox)/({$p1}.zoo*zxx - {$p1}.zxo*{$p1}.zxo)
  let ph = 180/pi*cph(t)
  let p0 = ph[0] - 360*floor((ph[0] + 180)/360)
  let tdb = db(t)
  let tph = ph - (ph[0] - p0)
  wrdata loop.txt tdb tph
  if abs(p0) > 90
    echo "NOTE pm: the loop's phase at 1 kHz is $&p0 deg: positive feedback (outp and outn, or xp and xn, swapped?); no figure"
  else
    let tmax = vecmax(tdb)
    let tmin = vecmin(tdb)
    if (tmax gt 0) & (tmin lt 0)
      meas ac fc when tdb=0 cross=last
      meas ac phc find tph when tdb=0 cross=last
      let pm = 180 + phc
      echo "RESULT pm $&pm"
      echo "RESULT fc $&fc"
    else
      echo "NOTE pm: the loop gain |T| stays between $&tmin and $&tmax dB from 1 kHz to 1 GHz: it never crosses 0 dB; no figure"
    end
  end
end
.endc
.end
