* Lab 5 check `droop`: the OTA's gain from the integrator's leak, against bench gain's ota_gain
* What: two integrators (A: the grader's XDUT line; B: the same line on nodes of its own) clocked as
*   bench gain (1 us period: the phase ends static), both walked up to a level and held there: cycle 0
*   a step of +1.0 V (vin = +1 V, d = 0), cycle 1 a step to A's level LA = 1.4 V or B's LB = 1.25 V
*   (vin = 2 s - 1, d = 0), cycle 2 holds: vin = vdac = -1 V (d = 0, the inputs on vrefn and vrefp,
*   as the DAC puts them), so no charge but the leak moves vod = v(outp) - v(outn). vod is averaged
*   over the last 50 ns of phi2 in cycles 1 and 2 (938..988 ns of the cycle, as bench gain reads it),
*   its level subtracted first (meas keeps 6 digits); the droop is its change from 1 to 2.
* The leak (the relation read here). Per side, the summing node's island (Ci's top plate, the OTA's
*   input, S4's drain: Cx to the rest) holds its charge in phi1; in phi2 it takes in Cs's top plate
*   (and that node's parasitic Ct: S2's and S4's junctions, wiring), sampled at vcm in phi1 with the
*   bottom plate on vin, then on vref. Charge conservation from one phi2's end to the next, in
*   differential form (X = v(xp) - v(xn), O = vod, vin - vdac = 0):
*     Ci (O[n] - O[n-1]) = (Ci + Cx) (X[n] - X[n-1]) + (Cs + Ct) X[n]
*   and the OTA (its inp is xn) holds O = -A X. The first term is second order (X moves by dO / A from
*   cycle to cycle), so each cycle O loses dO = -(Cs + Ct) / Ci x O / A: the charge Cs and Ct take away
*   when S4 opens; the summing node's own parasitic Cx enters only through that second-order term
*   ((Ci + Cx) / (A Ci), 1e-4 of dO). Exactly: A = -(Cs + Ct) O[n] / (Ci dO) - (Ci + Cx) / Ci.
*   A level-independent charge per cycle (S1's and S2's sampling error, S2's and S4's injection, ~0.7
*   mV of vin, the same in A and B) moves both the same: B's droop less A's leaves the leak alone, so
*     A_droop = (Cs / Ci) (LA - LB) / (dB - dA)
*   over the chord LB..LA (the mean of 1 / A there), dA, dB the droops in cycle 2, LA, LB the held
*   levels as measured; Cs / Ci = 0.5 (2 and 4 units of one size: exact in the kit's model at every
*   corner); Ct / Cs (~1.5 % before layout: the switches' junctions) is left out. Measured, the leak's change between the levels is 0.98 (tt) and 0.90 (ss) of (Cs / Ci) x
*   vx's change: probed at tt, the top plates' differential voltage right after S4 opens moves by
*   0.92..0.94 of X's (S4's channel charge, split as it opens, takes some back); the first hold
*   leaks a few % more than the second (not traced). So A_droop reads above the chord's secant of
*   vx: +0.2 dB (tt), +0.9 dB (ss).
* Against ota_gain: the chord 1.25..1.4 V ends at bench gain's end segment (1.35..1.4 V); the gain
*   falls toward the swing's end, so the chord's mean is at or above the end segment's secant, and
*   ota_gain (the lowest secant) is at or below either. Measured: A_droop - ota_gain = +0.55 dB (tt:
*   the chord by vx +0.36, the leak +0.19), +2.14 dB (ss: +1.23, +0.90; the gain falls steeply over
*   the last 0.1 V at 125 C); the test's window and why: tests/benches.test.
*   Only the positive end is held (the reference is symmetric: its two end segments differ by 0.03 dB
*   (tt) and 0.3 dB (ss)).
* Results (SI): gain_droop (dB), droop_a, droop_b (V per cycle: each integrator's change of vod over
*   cycle 2), level_a, level_b (V: vod held, the mean of cycles 1 and 2), and vx_a, vx_b (V: v(xn) -
*   v(xp) at the hold's phase end, for comparison only). No gain_droop and a NOTE when dB - dA is not
*   positive (no leak that grows with the level: the gain's sign, or a latch).
* Why one hold: a second moves A_droop by 0.25 dB (tt) and 0.07 dB (ss), for 8 s more a corner.
* Time step at most 5 ns (as 2 ns within 0.01 uV of every droop, tt), reltol 1e-5; abstol 1e-14 (at
*   1e-15 the two integrators' first step stops on 'timestep too small').
* Placeholders (each between @ signs): LIBS TEMP VDD DUT DUTLINE. Run time (one core, CPU): 17..19 s.
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ vcm=1.35 vrp=1.85 vrn=0.85
* the levels and Cs / Ci; the inputs per cycle: vin = 2 s - 1 for a step s >= 0 with d = 0 (vdac = -1 V)
.param la=1.4 lb=1.25 csci=0.5
.param via1={2*(la-1.0)-1} vib1={2*(lb-1.0)-1}
.csparam la={la} lb={lb} csci={csci}
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 rshunt=1e12

Vvdd  vdd    0 dc {vdd}
Vvdsw vdd_sw 0 dc {vdd}
Vvss  vss    0 dc 0
Vdr   vdr    0 dc {vdd}
Vvcm  vcm    0 dc {vcm}
Vvrp  vrefp  0 dc {vrp}
Vvrn  vrefn  0 dc {vrn}
* the 5 uA reference of each integrator, from the bench's own supply (compliance up to vdr)
Biref vdr iref  i='5u*min(1, max(0, (v(vdr) - v(iref))/0.1))'
Birefb vdr irefb i='5u*min(1, max(0, (v(vdr) - v(irefb))/0.1))'
* clocks as bench gain's: phi1, phi2 and phi2d high at t = 0 (the operating point), then every 1 us
Vp1   phi1   0 pwl(0 {vdd} 489n {vdd} 490n 0 1010n 0 1011n {vdd} 1489n {vdd} 1490n 0 2010n 0) r=1010n
Vp2   phi2   0 pwl(0 {vdd} 2n {vdd} 3n 0 510n 0 511n {vdd} 989n {vdd} 990n 0 1510n 0) r=510n
Vp1d  phi1d  0 pulse(0 {vdd} 14n 1n 1n 478n 1000n)
Vp2d  phi2d  0 pwl(0 {vdd} 6n {vdd} 7n 0 514n 0 515n {vdd} 992n {vdd} 993n 0 1514n 0) r=514n
* vin for cycle k from 1000k - 5 ns (S1 open): +1 V, then the step to the level, then -1 V (held)
Vinp  inp    0 pwl(0 {vcm+0.5} 995n {vcm+0.5} 1000n {vcm+via1/2} 1995n {vcm+via1/2} 2000n {vcm-0.5})
Vinn  inn    0 pwl(0 {vcm-0.5} 995n {vcm-0.5} 1000n {vcm-via1/2} 1995n {vcm-via1/2} 2000n {vcm+0.5})
Vinpb inpb   0 pwl(0 {vcm+0.5} 995n {vcm+0.5} 1000n {vcm+vib1/2} 1995n {vcm+vib1/2} 2000n {vcm-0.5})
Vinnb innb   0 pwl(0 {vcm-0.5} 995n {vcm-0.5} 1000n {vcm-vib1/2} 1995n {vcm-vib1/2} 2000n {vcm+0.5})
* d = 0 throughout (vdac = -1 V): no change of the DAC between the steps and the holds
Vd    d      0 dc 0
Vdb   db     0 dc 0
@DUTLINE@
* B: the lab's pins in lab.tsv's order, its own inputs, outputs, summing nodes, reference and bit
XDUTB inpb innb outpb outnb xpb xnb vcm vrefp vrefn irefb phi1 phi1d phi2 phi2d db vdd vdd_sw vss integ

.control
set num_threads=1
tran 0.5n 3000n 0 5n
let ra = v(outp) - v(outn) - la
let rb = v(outpb) - v(outnb) - lb
let xa = v(xn) - v(xp)
let xb = v(xnb) - v(xpb)
meas tran a1 avg ra from=1938n to=1988n
meas tran a2 avg ra from=2938n to=2988n
meas tran b1 avg rb from=1938n to=1988n
meas tran b2 avg rb from=2938n to=2988n
meas tran vxa avg xa from=2938n to=2988n
meas tran vxb avg xb from=2938n to=2988n
let dra = a2 - a1
let drb = b2 - b1
let lva = la + (a1 + a2)/2
let lvb = lb + (b1 + b2)/2
echo "RESULT droop_a $&dra"
echo "RESULT droop_b $&drb"
echo "RESULT level_a $&lva"
echo "RESULT level_b $&lvb"
echo "RESULT vx_a $&vxa"
echo "RESULT vx_b $&vxb"
if drb - dra gt 0
  let g = db(csci*(lva - lvb)/(drb - dra))
  echo "RESULT gain_droop $&g"
else
  echo "NOTE droop: the higher level droops by $&dra V a cycle, the lower by $&drb V: no leak that grows with the level (the gain's sign, or a latch); no figure"
end
.endc
.end
