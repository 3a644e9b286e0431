* Lab 5 bench `ratio`: the integrator's gain per cycle, the sampling capacitance at the input and the
* sampling order, all from the clocked integrator's charge transfer
* What: the whole integrator clocked as docs/system.md (400 ns period, 1 ns edges, phi1 high 10.5..189.5
*   ns, phi2 210.5..389.5 ns, phi1d / phi2d 4 ns later), 20 fF on each output. Start: the SC CMFB
*   has no DC solution of its own: the operating point is taken with phi1, phi2 and phi2d high
*   (phi1d low), as bench int does: the CMFB's switches short each output to vcm and its node to
*   iref (vbn), S2 and S4 hold the summing nodes at vcm, the DAC Cs's bottom plate at a reference;
*   phi2 falls at 2..3 ns, phi2d at 6..7 ns. (A DUT with S2 on phi1d starts too, its summing nodes
*   floating at the operating point; phi1d high there would hold them, but the compensated switch
*   closed at DC stops the operating point at fs.)
*   Five cycles, vin = v(inp) - v(inn) (around vcm) and the bit d changed only while S1 and the DAC
*   are open, except for the steps below:
*     c0  vin 0, d 0                                  warm-up (vod -> +0.5 V)
*     c1  vin 0, a ramp to +DL over 60..80 ns (S1 tracking), d 1  (vod -> +0.05 V)
*     c2  vin 0, d 0                                  (vod -> +0.55 V)
*     c3  vin 0, a ramp to -DL over 60..80 ns, d 1    (vod -> 0 V)
*     c4  vin 0, a step to +DOR at 191 ns (after phi1 falls at 189.5 ns, before phi1d falls at
*         193.5 ns: S2 open, S1 closed), d 0         (vod -> +0.5 V)
*   vod is read at the end of each phi2 (389 ns of the cycle; dvod_k: its change over cycle k).
* Results (SI):
*   ratio (V/V): the gain per cycle g = d(dvod) / d(vin - vdac) = (dvod_1 - dvod_3) / (2 DL): c1 and
*     c3 differ only in the held input (+-DL; the same d, the same start from vin = 0, outputs
*     starting 0.05 V apart), so vdac and every offset cancel. Ideally Cs / Ci = 0.5; the finite
*     gain takes (1 + (Cs + Cp) / Ci) / A ~ 2e-4 off it, S1's turn-off feed-through a few 1e-4
*   cs (F): the capacitance the input sees while S1 tracks: the charge each input source delivers
*     over the ramp (from 0.5 ns before it to 40 ns after its end, settled to 1e-6), c1 against c3
*     (the same window: the switch's own currents, the same in both, cancel; what changes with the
*     input level, 3e-11 A at the window's end, is 2e-5 of the charge), over the ramp's change DL
*     per side (p: +DL/2 against -DL/2; n the opposite); the mean of both sides. Cs plus
*     everything that moves with the bottom plate: its parasitic, S1's and the DAC switches'
*     junctions, the compensated switch's nodes that ride on the input
*   cs_p, cs_n (F): each side's
*   order_leak (V/V): (dvod_4 - dvod_2) / (g DOR): the share of a step after S2 opened that reaches
*     the transferred charge. Bottom-plate sampling (S2 on phi1 opens first, Cs's top plate floats):
*     ~0 (|order_leak| < 3e-5 at every corner). S2 on phi1d (opening with S1): 0.62 at tt (the 2 ns
*     of tracking before S2 opens settle 1 - e^-1 of the step). S1 on phi1 and S2 on phi1d (the
*     order swapped) is NOT seen here (-0.011): S1 is already open at the step and the sample is
*     taken at phi1's fall either way; its signal-dependent turn-off charge lands on Cs instead and
*     shows in ratio (0.4924 at tt; S2 on phi1d: 0.4929; the reference 0.4998)
* Data: ratio.txt (time, vod, time, i(inp), time, i(inn)).
* Checks: a NOTE and no figure when the DUT draws less than 1 uA from vdd or the outputs' common
*   mode leaves vcm by more than 0.3 V at a phi2's end; ratio, order_leak need |dvod_1 - dvod_3| >
*   DL / 10 (an integrator that moves charge at all).
* Time step: method gear (the trapezoidal rule's point-to-point ringing in the input sources'
*   currents took the charge integral up to 1.5 % off a side), reltol 1e-4, at most 10 ns, and four
*   breakpoints in each phi2's last 12 ns, the last at the read. Against reltol 1e-5 with 0.5 ns steps
*   (trapezoidal 17 s, gear 22 s, tt): cs within 0.1 %, ratio within 5e-6, order_leak within 2e-6.
* Placeholders (each between @ signs): LIBS TEMP VDD DUT DUTLINE. Run time (one core, CPU): 8..9 s
*   (5 cycles, 2 us), pre-layout, every corner.
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ vcm=1.35 vrp=1.85 vrn=0.85 dl=0.1 dor=0.2
.options method=gear reltol=1e-4 vntol=1e-8 abstol=1e-14 rshunt=1e12

Vvdd  vdd    0 dc {vdd}
Vvdsw vdd_sw 0 dc {vdd}
Vvss  vss    0 dc 0
Vdr   vdr    0 dc {vdd}
Vvcm  vcm    0 dc {vcm}
Vvrp  vrefp  0 dc {vrp}
Vvrn  vrefn  0 dc {vrn}
Biref vdr iref i='5u*min(1, max(0, (v(vdr) - v(iref))/0.1))'
* clocks: phi1, phi2 and phi2d high at t = 0 (the operating point), then as docs/system.md
Vp1   phi1   0 pwl(0 {vdd} 189n {vdd} 190n 0 410n 0 411n {vdd} 589n {vdd} 590n 0 810n 0) r=410n
Vp2   phi2   0 pwl(0 {vdd} 2n {vdd} 3n 0 210n 0 211n {vdd} 389n {vdd} 390n 0 610n 0) r=210n
Vp1d  phi1d  0 pwl(0 0 14n 0 15n {vdd} 193n {vdd} 194n 0 414n 0 415n {vdd} 593n {vdd} 594n 0 814n 0) r=414n
Vp2d  phi2d  0 pwl(0 {vdd} 6n {vdd} 7n 0 214n 0 215n {vdd} 393n {vdd} 394n 0 614n 0) r=214n
* d: 0, 1, 0, 1, 0 (changed at the cycles' starts, phi2d low)
Vd    d      0 pwl(0 0 400n 0 400.5n {vdd} 800n {vdd} 800.5n 0 1200n 0 1200.5n {vdd} 1600n {vdd} 1600.5n 0)
* vin: the steps of c1, c3 (20 ns ramps) and c4 (0.2 ns), back to 0 at the cycles' starts
Vstp  stp    0 pwl(0 0 460n 0 480n {dl} 800n {dl} 800.5n 0 1260n 0 1280n {-dl} 1600n {-dl} 1600.5n 0
+ 1791n 0 1791.2n {dor} 1999n {dor})
Binp  inpb   0 v='{vcm} + v(stp)/2'
Binn  innb   0 v='{vcm} - v(stp)/2'
* ammeters: the current each input source delivers into the DUT
Vmp   inpb   inp 0
Vmn   innb   inn 0
* four breakpoints in each phi2's last 12 ns, the last one at the read (Vbk drives nothing)
Vbk   bk     0 pwl(0 0 377n 0 381n 0 385n 0 389n 0 400n 0) r=0
Rbk   bk     0 1k
@DUTLINE@
Cwp   outp 0 20f
Cwn   outn 0 20f

.control
set num_threads=1
tran 0.1n 1990n 0 10n
let vod = v(outp)-v(outn)
let ip = i(vmp)
let in = i(vmn)
wrdata ratio.txt vod ip in
let ivdd = -i(vvdd)
meas tran iavg avg ivdd from=0 to=1990n
let vocm = (v(outp)+v(outn))/2
meas tran m0 find vocm at=389n
meas tran m1 find vocm at=789n
meas tran m2 find vocm at=1189n
meas tran m3 find vocm at=1589n
meas tran m4 find vocm at=1989n
let cmmax = max(max(max(abs(m0 - 1.35), abs(m1 - 1.35)), max(abs(m2 - 1.35), abs(m3 - 1.35))), abs(m4 - 1.35))
if iavg < 1u
  echo "NOTE ratio: the DUT draws $&iavg A from vdd: no bias current; no figure"
end
if cmmax > 0.3
  echo "NOTE ratio: the outputs' common mode leaves vcm by up to $&cmmax V: the CMFB does not hold it; no figure"
end
if (iavg ge 1u) & (cmmax le 0.3)
  meas tran e0 find vod at=389n
  meas tran e1 find vod at=789n
  meas tran e2 find vod at=1189n
  meas tran e3 find vod at=1589n
  meas tran e4 find vod at=1989n
  let d1 = e1 - e0
  let d2 = e2 - e1
  let d3 = e3 - e2
  let d4 = e4 - e3
  * the charge over each step's window: c1 (460 ns) against c3 (1260 ns)
  meas tran qp1 integ ip from=459.5n to=520n
  meas tran qp3 integ ip from=1259.5n to=1320n
  meas tran qn1 integ in from=459.5n to=520n
  meas tran qn3 integ in from=1259.5n to=1320n
  * DL = 0.1 V, DOR = 0.2 V (the .param line)
  let csp = (qp1 - qp3)/0.1
  let csn = (qn3 - qn1)/0.1
  let cs = (csp + csn)/2
  echo "RESULT cs $&cs"
  echo "RESULT cs_p $&csp"
  echo "RESULT cs_n $&csn"
  if abs(d1 - d3) > 0.01
    let g = (d1 - d3)/(2*0.1)
    let leak = (d4 - d2)/(g*0.2)
    echo "RESULT ratio $&g"
    echo "RESULT order_leak $&leak"
  else
    echo "NOTE ratio: vod moves by $&d1 V and $&d3 V in cycles 1 and 3, whose held inputs differ by 0.2 V: no charge transfer to speak of; no figure"
  end
end
.endc
.end
