* Lab 5 bench `gain`: the OTA's DC gain inside the clocked integrator, over the output swing
* What: the integrator (pins as lab.tsv) clocked with docs/system.md's phase order and edges (1 ns
*   edges, phi1d / phi2d 4 ns later) but a 1 us period: phi1 high 10.5..489.5 ns, phi2 510.5..989.5
*   ns. vin and d walk vod = v(outp) - v(outn) through seven levels, one a cycle, each step g1 (vin -
*   vdac) at most 1.0 V (|vin| <= 1 V): -0.9, -1.4, -1.35, -0.35, +0.65, +1.4, +1.35 V. Over the last
*   50 ns of each phi2 the OTA's residual vx = v(xn) - v(xp) is averaged with vod: vx is the OTA's
*   differential input (its inp is xn: the p side's summing node xp is its inn, so vx rises with
*   vod). Sorted, the levels make six segments over vod = -1.4..+1.4 V; the gain of each is the
*   secant A = d(vod) / d(vx) between its two levels. The summing nodes have no DC path (capacitors
*   only), so there is no DC sweep: the settled phase ends are the static points.
* Why 1 us: the points must be static. At docs/system.md's 400 ns the OTA's SC CMFB is still
*   settling at the end of phi2, and at vod = +-1.4 V the common mode moves vod (the two sides'
*   output resistances differ there): vx carries a part that is no gain, comparable to its ~6 uV
*   change over an end segment. The end segments' secants (reference, tt): 400 ns 74.0 / 72.2 dB,
*   600 ns 77.5 / 76.5 dB, 1 us 78.7 / 78.8 dB; ss: 1 us 76.2 / 75.9 dB, 2 us 76.4 / 76.3 dB (the
*   CMFB's state still differs by a few mV between a segment's two levels at 1 us). Lab 2's gain
*   (benches/dc.spice's operating point, vocm held at vcm, AC) at +-1.375 V: 78.6 (tt), 75.9 (ss),
*   76.6 (ffh), 78.7 (ssc), 78.7 dB (ff), against this bench's 78.7, 75.9, 76.6, 78.9, 78.6 dB.
* No load on the outputs: the gain is static (the next stage's capacitor changes only the settling).
* The operating point as bench int: phi1, phi2 and phi2d high at t = 0 (the SC CMFB's switches
*   short each output to vcm and cms to iref, every capacitor at its steady charge, vod = 0).
* Results (SI):
*   ota_gain (dB): the lowest secant over the six segments. The end segments are 0.05 V wide
*     (-1.4..-1.35, +1.35..+1.4 V): their secant is the gain at about +-1.375 V (lab 2's AC gain
*     falls by 0.2 dB (tt) .. 0.6 dB (ss) from there to +-1.4 V).
*   gain_mid (dB): the secant over the segment -0.35..+0.65 V (around vod = 0)
*   A NOTE names the lowest segment.
* Checks: no figure and a NOTE when the DUT draws less than 1 uA from vdd, or when the levels are
*   not in the order the steps ask (a segment less than a third of its width: clipped, latched, or
*   the gain's sign swapped). A NOTE (the figure stays) when a level misses its target by more than
*   50 mV (a low gain leaks the charge: lab 2's cascode_short fault lands 0.1 V short and reads
*   43 dB at mid-swing, 7 dB at the top), and when vod moves by more than 1 uV between the two
*   halves of the 50 ns window (not static).
* Accuracy (tt, the reference): the trapezoidal rule rings point to point by ~1 uV on vx in the flat
*   phase, so each level is a 50 ns average (method=gear gives the same secants within 0.003 dB at
*   tt and ss, 1.4 x slower); reltol 1e-6 moved the secants by < 0.07 dB with a 2 us clock, and stops
*   on 'timestep too small' with this one (tt). A change of the start moved them by up to 0.03 dB.
* Placeholders (each between @ signs): LIBS TEMP VDD DUT DUTLINE. Run time (one core, CPU):
*   21.5..23 s.
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ vcm=1.35 vrp=1.85 vrn=0.85
* the levels (V, differential), one a cycle, and each cycle's step s = L(k) - L(k-1) (L(-1) = 0)
.param L0=-0.9 L1=-1.4 L2=-1.35 L3=-0.35 L4=0.65 L5=1.4 L6=1.35
.param s0={L0} s1={L1-L0} s2={L2-L1} s3={L3-L2} s4={L4-L3} s5={L5-L4} s6={L6-L5}
* a step s >= 0: vdac = -1 V (d = 0), vin = 2 s - 1; s < 0: vdac = +1 V (d = 1), vin = 2 s + 1
.param vi0={s0<0 ? 2*s0+1 : 2*s0-1} vi1={s1<0 ? 2*s1+1 : 2*s1-1} vi2={s2<0 ? 2*s2+1 : 2*s2-1}
.param vi3={s3<0 ? 2*s3+1 : 2*s3-1} vi4={s4<0 ? 2*s4+1 : 2*s4-1} vi5={s5<0 ? 2*s5+1 : 2*s5-1}
.param vi6={s6<0 ? 2*s6+1 : 2*s6-1}
.param d0={s0<0 ? vdd : 0} d1={s1<0 ? vdd : 0} d2={s2<0 ? vdd : 0} d3={s3<0 ? vdd : 0}
.param d4={s4<0 ? vdd : 0} d5={s5<0 ? vdd : 0} d6={s6<0 ? vdd : 0}
.csparam L0={L0} L1={L1} L2={L2} L3={L3} L4={L4} L5={L5} L6={L6}
* rshunt: a DC path for floating nodes (an open capacitor, an empty DUT); 1.35 pA at a summing
* node, a few nV of vx
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 rshunt=1e12

Vvdd  vdd    0 dc {vdd}
Vvdsw vdd_sw 0 dc {vdd}
Vvss  vss    0 dc 0
Vdr   vdr    0 dc {vdd}
Vvcm  vcm    0 dc {vcm}
Vvrp  vrefp  0 dc {vrp}
Vvrn  vrefn  0 dc {vrn}
* the 5 uA reference sunk by iref, from the bench's own supply (compliance up to vdr)
Biref vdr iref i='5u*min(1, max(0, (v(vdr) - v(iref))/0.1))'
* clocks: phi1 and phi2 both high at t = 0 (the operating point), then every 1 us (r: repeat)
Vp1   phi1   0 pwl(0 {vdd} 489n {vdd} 490n 0 1010n 0 1011n {vdd} 1489n {vdd} 1490n 0 2010n 0) r=1010n
Vp2   phi2   0 pwl(0 {vdd} 2n {vdd} 3n 0 510n 0 511n {vdd} 989n {vdd} 990n 0 1510n 0) r=510n
Vp1d  phi1d  0 pulse(0 {vdd} 14n 1n 1n 478n 1000n)
Vp2d  phi2d  0 pwl(0 {vdd} 6n {vdd} 7n 0 514n 0 515n {vdd} 992n {vdd} 993n 0 1514n 0) r=514n
* vin for cycle k from 1000k - 5 ns (S1 open), d from 1000k + 495 ns (phi2d low)
Vinp  inp    0 pwl(0 {vcm+vi0/2} 995n {vcm+vi0/2} 1000n {vcm+vi1/2} 1995n {vcm+vi1/2} 2000n {vcm+vi2/2}
+ 2995n {vcm+vi2/2} 3000n {vcm+vi3/2} 3995n {vcm+vi3/2} 4000n {vcm+vi4/2} 4995n {vcm+vi4/2}
+ 5000n {vcm+vi5/2} 5995n {vcm+vi5/2} 6000n {vcm+vi6/2})
Vinn  inn    0 pwl(0 {vcm-vi0/2} 995n {vcm-vi0/2} 1000n {vcm-vi1/2} 1995n {vcm-vi1/2} 2000n {vcm-vi2/2}
+ 2995n {vcm-vi2/2} 3000n {vcm-vi3/2} 3995n {vcm-vi3/2} 4000n {vcm-vi4/2} 4995n {vcm-vi4/2}
+ 5000n {vcm-vi5/2} 5995n {vcm-vi5/2} 6000n {vcm-vi6/2})
Vd    d      0 pwl(0 {d0} 1495n {d0} 1500n {d1} 2495n {d1} 2500n {d2} 3495n {d2} 3500n {d3}
+ 4495n {d3} 4500n {d4} 5495n {d4} 5500n {d5} 6495n {d5} 6500n {d6})
@DUTLINE@

.control
set num_threads=1
tran 0.5n 7000n 0 2n
let ivdd = -i(vvdd)
meas tran iavg avg ivdd from=0 to=7000n
if iavg < 1u
  echo "NOTE gain: the DUT draws $&iavg A from vdd: no bias current; no figure"
end
let vod = v(outp)-v(outn)
let vx = v(xn)-v(xp)
* each cycle k: vod (yk) and vx (xk) averaged over the last 50 ns of phi2 (938..988 ns of the cycle,
* phi2 falls from 989 ns; see Accuracy); vod's move between the window's halves (mk, read on vod
* less its level: meas keeps 6 digits)
meas tran y0 avg vod from=938n to=988n
meas tran x0 avg vx from=938n to=988n
let rv = vod - y0
meas tran ra avg rv from=938n to=963n
meas tran rb avg rv from=963n to=988n
let m0 = rb - ra
meas tran y1 avg vod from=1938n to=1988n
meas tran x1 avg vx from=1938n to=1988n
let rv = vod - y1
meas tran ra avg rv from=1938n to=1963n
meas tran rb avg rv from=1963n to=1988n
let m1 = rb - ra
meas tran y2 avg vod from=2938n to=2988n
meas tran x2 avg vx from=2938n to=2988n
let rv = vod - y2
meas tran ra avg rv from=2938n to=2963n
meas tran rb avg rv from=2963n to=2988n
let m2 = rb - ra
meas tran y3 avg vod from=3938n to=3988n
meas tran x3 avg vx from=3938n to=3988n
let rv = vod - y3
meas tran ra avg rv from=3938n to=3963n
meas tran rb avg rv from=3963n to=3988n
let m3 = rb - ra
meas tran y4 avg vod from=4938n to=4988n
meas tran x4 avg vx from=4938n to=4988n
let rv = vod - y4
meas tran ra avg rv from=4938n to=4963n
meas tran rb avg rv from=4963n to=4988n
let m4 = rb - ra
meas tran y5 avg vod from=5938n to=5988n
meas tran x5 avg vx from=5938n to=5988n
let rv = vod - y5
meas tran ra avg rv from=5938n to=5963n
meas tran rb avg rv from=5963n to=5988n
let m5 = rb - ra
meas tran y6 avg vod from=6938n to=6988n
meas tran x6 avg vx from=6938n to=6988n
let rv = vod - y6
meas tran ra avg rv from=6938n to=6963n
meas tran rb avg rv from=6963n to=6988n
let m6 = rb - ra
let move = max(max(max(abs(m0), abs(m1)), max(abs(m2), abs(m3))), max(max(abs(m4), abs(m5)), abs(m6)))
let miss = max(max(max(abs(y0 - L0), abs(y1 - L1)), max(abs(y2 - L2), abs(y3 - L3))), max(max(abs(y4 - L4), abs(y5 - L5)), abs(y6 - L6)))
* the levels in vod's order (cycles 1 2 0 3 4 6 5): each segment at least a third of its width
let ord = (y2 - y1 ge (L2 - L1)/3) & (y0 - y2 ge (L0 - L2)/3) & (y3 - y0 ge (L3 - L0)/3)
let ord = ord & (y4 - y3 ge (L4 - L3)/3) & (y6 - y4 ge (L6 - L4)/3) & (y5 - y6 ge (L5 - L6)/3)
if (iavg ge 1u) & (ord = 0)
  echo "NOTE gain: vod at the ends of phi2 is $&y0 $&y1 $&y2 $&y3 $&y4 $&y5 $&y6 V where the steps ask $&L0 $&L1 $&L2 $&L3 $&L4 $&L5 $&L6 V: the levels are not in the order the steps ask (clipped, latched, or the gain's sign swapped); no figure"
end
if (iavg ge 1u) & (ord = 1) & (miss gt 0.05)
  echo "NOTE gain: vod at the ends of phi2 is $&y0 $&y1 $&y2 $&y3 $&y4 $&y5 $&y6 V where the steps ask $&L0 $&L1 $&L2 $&L3 $&L4 $&L5 $&L6 V (off by up to $&miss V: a low gain leaks the integrator's charge, or the output clips): the segments cover less than the swing"
end
if (iavg ge 1u) & (ord = 1)
  * the segments in vod's order: cycles 1-2, 2-0, 0-3, 3-4, 4-6, 6-5 (-1.4 -1.35 -0.9 -0.35 +0.65
  * +1.35 +1.4 V); a secant of the wrong sign (vx falling as vod rises) counts as 0 dB
  let gmin = 1000
  set seg = ""
  let dy = y2 - y1
  let dx = x2 - x1
  let g = 0
  if dx*dy gt 0
    let g = db(dy/dx)
  end
  if dx*dy le 0
    echo "NOTE ota_gain: vx does not rise with vod between vod = $&y1 and $&y2 V (the OTA's residual has the wrong sign or does not move): 0 dB there"
  end
  if g < gmin
    let gmin = g
    set seg = "$&y1 .. $&y2"
  end
  let dy = y0 - y2
  let dx = x0 - x2
  let g = 0
  if dx*dy gt 0
    let g = db(dy/dx)
  end
  if dx*dy le 0
    echo "NOTE ota_gain: vx does not rise with vod between vod = $&y2 and $&y0 V (the OTA's residual has the wrong sign or does not move): 0 dB there"
  end
  if g < gmin
    let gmin = g
    set seg = "$&y2 .. $&y0"
  end
  let dy = y3 - y0
  let dx = x3 - x0
  let g = 0
  if dx*dy gt 0
    let g = db(dy/dx)
  end
  if dx*dy le 0
    echo "NOTE ota_gain: vx does not rise with vod between vod = $&y0 and $&y3 V (the OTA's residual has the wrong sign or does not move): 0 dB there"
  end
  if g < gmin
    let gmin = g
    set seg = "$&y0 .. $&y3"
  end
  let dy = y4 - y3
  let dx = x4 - x3
  let g = 0
  if dx*dy gt 0
    let g = db(dy/dx)
  end
  if dx*dy le 0
    echo "NOTE ota_gain: vx does not rise with vod between vod = $&y3 and $&y4 V (the OTA's residual has the wrong sign or does not move): 0 dB there"
  end
  if g < gmin
    let gmin = g
    set seg = "$&y3 .. $&y4"
  end
  echo "RESULT gain_mid $&g"
  let dy = y6 - y4
  let dx = x6 - x4
  let g = 0
  if dx*dy gt 0
    let g = db(dy/dx)
  end
  if dx*dy le 0
    echo "NOTE ota_gain: vx does not rise with vod between vod = $&y4 and $&y6 V (the OTA's residual has the wrong sign or does not move): 0 dB there"
  end
  if g < gmin
    let gmin = g
    set seg = "$&y4 .. $&y6"
  end
  let dy = y5 - y6
  let dx = x5 - x6
  let g = 0
  if dx*dy gt 0
    let g = db(dy/dx)
  end
  if dx*dy le 0
    echo "NOTE ota_gain: vx does not rise with vod between vod = $&y6 and $&y5 V (the OTA's residual has the wrong sign or does not move): 0 dB there"
  end
  if g < gmin
    let gmin = g
    set seg = "$&y6 .. $&y5"
  end
  echo "RESULT ota_gain $&gmin"
  echo "NOTE ota_gain: the lowest secant is over vod = $seg V"
  if move gt 1u
    echo "NOTE ota_gain: vod still moves by up to $&move V between the halves of the last 50 ns of a phi2 (the levels are not static: vx carries a dynamic part)"
  end
end
.endc
.end
