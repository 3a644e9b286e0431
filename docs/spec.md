# The spec of every lab, in one table

The rows below are each lab's `spec.tsv` (the data the grader reads); the hand analysis
behind every limit is in the lab's README.md, one bullet a row, and the coefficients it
rests on are pinned by decks in the lab's `analysis/` that CI re-runs
(tests/tool/analysis.test). tests/unit/spec.test holds this table to the spec.tsv files and the
binding and stretch rows to ../shared/spec/rows.tsv. Every row stands at every corner of
labs/corners.tsv (tt ss ff sf fs ssc ffh) unless its conditions say otherwise
(labs/conditions.tsv); a row not built yet prints `unmet` and stands in UNMET.md.

## The milestone's decisions on the written rows

Binding rows (../shared/spec/rows.tsv), confirmed or revised once from the hand analysis:

| lab | row | written | now | expected tt | expected worst | margin | why |
|---|---|---|---|---|---|---|---|
| 5 | ota_gain | >= 65 dB | >= 65 dB, confirmed | 78.5 dB (lowest over +-1.4 V) | 75.5 dB (ss) | 10.5 dB | lab 2's folded cascode with hv cascodes; the leak 1.5/A is 2.5e-4 at 75.5 dB |
| 5 | ota_pm | >= 60 deg | >= 60 deg, confirmed | 90.5 deg | 87.7 deg (ff) | 27.7 deg | one-stage OTA, folding pole 200-250 MHz against fc 19-32 MHz; the phi2 switches add a zero |
| 5 | int_settle | <= 150 ns | <= 150 ns, confirmed | 101.1 ns | 124.1 ns (ss) | 25.9 ns | 1.0 V differential step: ~59 ns slewing at ss, then 5.4 tau of 8.5 ns, switches and Cs2 |
| 5 | i_ota | <= 60 uA | **<= 80 uA** (x 1.33) | 73.5 uA | 73.7 uA (ffh) | 6.2 uA | a class-A folded cascode slews each side with I1 and draws >= 4 I1: at 60 uA the largest step settles in ~142 ns at ss (a 62 uA sizing: 145 ns), no margin on either row; see lab 5's README |
| 1, 5 | thd_th | <= -70 dBc | <= -70 dBc, confirmed | -140.8 dBc (charge readout) | -140.3 dBc | 70 dB | in band the on-resistance enters only through the tracking lag; the integrator adds < -85 dBc (lab 1's and lab 5's READMEs) |
| 5 | sndr_peak | >= 80 dB | >= 80 dB, confirmed | 86.1 dB (at -6 dBFS) | 84.6 dB (ffh) | 4.6 dB | kT/C of Cs = 1 pF and the OTA's noise; integrator 1 clips above -6 dBFS (lab 6's README) |

Stretch rows: measured and printed, gating nothing; their limits set here, once:

| lab | row | limit | written | expected tt | expected worst | margin | reason |
|---|---|---|---|---|---|---|---|
| 2 | vos_sigma | <= 2.0 mV | - | 1.49 mV (Pelgrom), 1.48 mV (75 Monte Carlo samples) | tt only (mismatch) | 0.51 mV (1.34 x) | pmos pair 120/0.5 um, the kit's A_VT; the mirrors add little (lab 2's README) |
| 3 | comp_vos | <= 20 mV | - | sigma 4.4 mV | worst of 30 samples ~10.5 mV | ~2 x | preamp gain 5.4 divides the latch's offset; a 1-bit loop shapes the offset out of band, so 20 mV (4.5 sigma) costs nothing measurable (lab 3's README) |
| 5 | area | <= 28000 um2 | - | ~19 000 um2 compact estimate | - | 1.47 x | 12 units of 0.5 pF in a common-centroid array with dummies, the OTA, two compensated switch cells, guard ring (lab 5's README) |
| 6 | dr | >= 89 dB | 90 dB | 92.4 dB | 90.8 dB (ffh) | 1.8 dB | revised by 1 dB (within 3.01 dB: a power ratio): against full scale, by the slope-1 fit's 0 dB crossing, the noise floor at 125 C leaves 0.8 dB above 90 with the OTA flicker budgeted at 10 uV (lab 2 measures 8.87 uV at ss; lab 6's README) |
| 7 | leak | <= 70 nW | - | 16.8 nW (tt at 125 C) | 45.4 nW (ffh) | 1.52 x | graded hot (temp=125): the standby budget matters when the part is hot, and leakage rises 130-450 x from 27 C; all devices at L = 0.6 um (lab 7's README) |
| 7 | t_read | <= 5 ns | - | 2.73 ns | 3.90 ns (ss) | 28 % | the decoder and the 16-cell read bitline set the access; the 2.5 MHz neighbour needs < 200 ns (lab 7's README) |

## Every row

| lab | row | kind | limit | stages | conditions | state | quantity |
|---|---|---|---|---|---|---|---|
| 1 | `ron_plain` | lab | <= 3.0 kohm | pre,post | - | built | plain switch on-resistance at mid-scale input (1.35 V), gate at VDD |
| 1 | `dead_plain` | lab | >= 0.5 V | pre,post | vdd=1.5 | built | plain switch dead zone at VDD 1.5 V: width of the input range in 0..VDD where the on-conductance is below 40 uS |
| 1 | `thd_plain` | lab | <= -76 dBc | pre,post | vin=1,fin=9.766,fft=32 | built | track-and-hold THD, plain switch as S1, 1 Vpp differential, fin = fs/256, bottom-plate sampled, charge readout |
| 1 | `ron_boot` | lab | <= 0.85 kohm | pre,post | - | built | bootstrapped switch on-resistance at mid-scale input (1.35 V), VDD 2.7 V |
| 1 | `flat_boot` | lab | <= 15 % | pre,post | - | built | bootstrapped switch on-conductance flatness over the full-scale input range 0.85..1.85 V at VDD 2.7 V: 100 (1 - gmin/gmax) |
| 1 | `gmin15_boot` | lab | >= 350 uS | pre,post | vdd=1.5 | built | bootstrapped switch lowest on-conductance over the input range 0..VDD at VDD 1.5 V |
| 1 | `thd_boot` | lab | <= -100 dBc | pre,post | vin=1,fin=9.766,fft=32 | built | track-and-hold THD, bootstrapped switch as S1, 1 Vpp differential, fin = fs/256, bottom-plate sampled, charge readout |
| 1 | `ton_boot` | lab | <= 6 ns | pre,post | - | built | bootstrapped switch turn-on time: clock rising edge (50 %) to 90 % of the end-of-phase conductance, input at 1.85 V |
| 1 | `idd_boot` | lab | <= 2.0 uA | pre,post | - | built | mean supply current of the bootstrapped cell's own circuitry at fs = 2.5 MHz, input at 1.35 V |
| 1 | `ron_comp` | lab | <= 0.75 kohm | pre,post | - | built | body-effect-compensated switch on-resistance at mid-scale input (1.35 V), VDD 2.7 V |
| 1 | `flat_comp` | lab | <= 8 % | pre,post | - | built | body-effect-compensated switch on-conductance flatness over the full-scale input range 0.85..1.85 V at VDD 2.7 V: 100 (1 - gmin/gmax) |
| 1 | `gmin15_comp` | lab | >= 500 uS | pre,post | vdd=1.5 | built | body-effect-compensated switch lowest on-conductance over the input range 0..VDD at VDD 1.5 V |
| 1 | `thd_th` | binding | <= -70 dBc | pre,post | vin=1,fin=9.766,fft=32 | built | track-and-hold THD, compensated switch, 1 Vpp differential |
| 1 | `ton_comp` | lab | <= 60 ns | pre,post | - | built | body-effect-compensated switch turn-on time: clock rising edge (50 %) to 90 % of the end-of-phase conductance, input at 1.85 V |
| 1 | `idd_comp` | lab | <= 10 uA | pre,post | - | built | mean supply current of the compensated cell's own circuitry at fs = 2.5 MHz, input at 1.35 V |
| 1 | `vstress` | lab | <= 3.3 V | pre,post | - | built | largest |Vgs|, |Vgd| or |Vds| of any device of the three cells over every transient bench, inputs up to VDD |
| 1 | `drc` | lab | <= 0 count | post | - | built | KLayout DRC violations, full deck with antenna rules |
| 1 | `lvs` | lab | <= 0 count | post | - | built | LVS errors, KLayout and netgen |
| 1 | `ring` | lab | >= 1 count | post | - | built | closed p+ guard ring tied to vss around every MOS of the three cells |
| 2 | `gain` | lab | >= 75 dB | pre,post | - | built | open-loop differential DC gain at vod = 0 (clocks static in phi2) |
| 2 | `gain_swing` | lab | >= 70 dB | pre,post | - | built | small-signal differential gain at vod = +-1.4 V, the worse sign (docs/system.md: the output range with the gain at its limit) |
| 2 | `swing` | lab | >= 1.4 V | pre,post | - | built | differential output swing, the smaller of both signs, up to which the small-signal gain stays at or above 70 dB (gain_swing's limit) |
| 2 | `pm` | lab | >= 70 deg | pre,post | - | built | phase margin of the loop in the integrator's phi2 network (Tian's injection at the inputs) |
| 2 | `fc` | lab | >= 15 MHz | pre,post | - | built | unity-gain frequency of the loop in the integrator's phi2 network |
| 2 | `i_total` | lab | <= 80 uA | pre,post | - | built | supply current from vdd: everything inside the block (the bench's 5 uA reference at iref excluded), clocked steady state |
| 2 | `cm_err` | lab | <= 100 mV | pre,post | - | built | output common-mode error abs(vocm - vcm), the worse of the ends of phi1 and phi2, clocked steady state, vod = +-1.0 V |
| 2 | `cm_pm` | lab | >= 60 deg | pre,post | - | built | phase margin of the common-mode loop, broken between cms and cmg, phi2 state, phi2 network |
| 2 | `slew` | lab | >= 20 V/us | pre,post | - | built | differential output slew rate, 30 % to 70 % of a 1.0 V differential step in the phi2 network (2 V differential on the bottom plates) |
| 2 | `noise` | lab | <= 10 uV | pre,post | - | built | input-referred differential noise integrated over 150 Hz .. 10 kHz (lab 6's band) |
| 2 | `settle` | lab | <= 130 ns | pre,post | - | built | closed-loop step in the phi2 network (capacitors hard-wired, no switches), 0.1 % of a 1.0 V differential step, the slower sign, from the source edge |
| 2 | `vos_mean` | lab | in -1.0..1.0 mV | pre,post | mc=30 | built | OTA input offset, mean over the Monte Carlo samples (unity-gain null of vod by the differential input) |
| 2 | `vos_sigma` | stretch | <= 2.0 mV | pre,post | mc=30 | built | OTA input offset sigma from Monte Carlo (unity-gain buffer, differential output) |
| 2 | `vstress` | lab | <= 3.3 V | pre,post | - | built | largest |Vgs|, |Vgd| or |Vds| of any device over the clocked bench (cm_err's) |
| 2 | `drc` | lab | <= 0 count | post | - | built | KLayout DRC violations, full deck with antenna rules |
| 2 | `lvs` | lab | <= 0 count | post | - | built | LVS errors, KLayout and netgen |
| 2 | `ring` | lab | >= 1 count | post | - | built | closed p+ guard ring tied to vss around every MOS |
| 2 | `pair_centroid` | lab | <= 0.005 um | post | - | built | input pair: distance between the centroids of M1's and M2's fingers (gate-area weighted) |
| 2 | `pair_sides` | lab | <= 0 count | post | - | built | input pair: the difference between M1's and M2's finger counts on one side of the vertical or the horizontal axis through the common centroid, the worst side |
| 2 | `mirror_alt` | lab | <= 1 count | post | - | built | current mirrors: the longest run of one side's fingers along a row |
| 3 | `comp_vos` | stretch | <= 20 mV | pre,post | mc=30 | not built | comparator input offset: |differential input at the trip point| at vcm = 1.35 V (Monte Carlo: the worst sample) |
| 3 | `tres` | lab | <= 4 ns | pre,post | vin=0.002 | not built | resolution time at fs: clk (phi1) falling edge to both outputs past VDD/2, input 1 mV beyond the trip point after a -1 V decision, either sign |
| 3 | `kick` | lab | <= 0.5 mV | pre,post | vin=0.002 | not built | kickback: peak |v(inp) - v(inm) - vin| from 1 ns before to 10 ns after the latching edge, 1 mV beyond the trip point, source 10 kohm with 0.25 pF per side |
| 3 | `i_comp` | lab | <= 6 uA | pre,post | - | not built | average supply current from vdd at fs = 2.5 MHz (the 2 uA at ibias comes from the bias, not counted) |
| 3 | `drc` | lab | <= 0 count | post | - | not built | KLayout DRC violations, full deck |
| 3 | `lvs` | lab | <= 0 count | post | - | not built | LVS errors, KLayout and netgen |
| 4 | `gap` | lab | >= 5 ns | pre,post | cload=0.2 | not built | non-overlap gap: the smaller of phi1d falling to phi2 rising and phi2d falling to phi1 rising (50 % points) |
| 4 | `td` | lab | >= 1.5 ns | pre,post | cload=0.2 | not built | delay of phi1d after phi1 and of phi2d after phi2: the smallest of the four edges (rising and falling, 50 % points) |
| 4 | `trf` | lab | <= 1.0 ns | pre,post | cload=0.2 | not built | slowest 10-90 % rise or fall time of the four phases into cload |
| 4 | `thigh` | lab | >= 175 ns | pre,post | cload=0.2 | not built | shortest high time of the four phases (50 % points), clk 2.5 MHz at 50 % duty |
| 4 | `i_clk` | lab | <= 15 uA | pre,post | cload=0.2 | not built | average supply current from vdd at 2.5 MHz, cload on each phase |
| 4 | `drc` | lab | <= 0 count | post | - | not built | KLayout DRC violations, full deck |
| 4 | `lvs` | lab | <= 0 count | post | - | not built | LVS errors, KLayout and netgen |
| 5 | `ota_gain` | binding | >= 65 dB | pre,post | - | built | OTA DC gain at 2.7 V: the integrator's OTA, the lowest small-signal gain d(vod)/d(vx) over vod = -1.4..+1.4 V differential (docs/system.md's swing), vx the residual at the OTA's inputs (xn - xp), read at the settled ends of phi2 (1 us clock) as secants between seven levels (end segments 0.05 V wide) |
| 5 | `ota_pm` | binding | >= 60 deg | pre,post | cload=0.25 | built | OTA phase margin in the integrator's phi2 configuration (clocks static in phi2, d = 1: Cs through S4 and the DAC switch, Ci 2 pF, the next stage's 0.25 pF + 20 fF on each output): the return ratio of the OTA's transconductance from the (x, o) port matrix of two current injections with the loop closed |
| 5 | `int_settle` | binding | <= 150 ns | pre,post | cload=0.25 | built | integrator step settling to 0.1 %: the largest step (vin - vdac = +-2 V differential, a 1.0 V differential output step), both signs, from the phi2d edge, against the ideal final value (a step more than 3 % off g1 (vin - vdac) counts as the whole phase, 175 ns), the next stage's 0.25 pF on each output in phi2 |
| 5 | `i_ota` | binding | <= 80 uA | pre,post | cload=0.25 | built | OTA plus CMFB supply current: everything the integrator draws from its vdd pin (the OTA cell; the switches and the DAC logic on vdd_sw not counted, the bench's reference at iref excluded), averaged over two clocked cycles of the int bench |
| 5 | `thd_th` | binding | <= -70 dBc | pre,post | vin=1,fin=9.766,fft=32 | built | track-and-hold THD of the integrator's sampling path (lab 1's compensated S1 on phi1d, S2, Cs), 1 Vpp differential at fin = fs/256 = 9.77 kHz, N = 32 equivalent-time samples read from the integrator's own output |
| 5 | `sndr_peak` | binding | >= 80 dB | post | level=-100:0:1,fin=2.594,fft=16384 | not built | behavioural-loop peak SNDR: lab 6's loop fed with the extracted integrator's OTA gain, settling and noise |
| 5 | `vstress` | lab | <= 3.3 V | pre,post | cload=0.25 | built | largest |Vgs|, |Vgd| or |Vds| of any MOS of the integrator over the clocked int bench |
| 5 | `ratio` | lab | in 0.495..0.505 V/V | pre,post | - | built | integrator gain per cycle g = d(vod) / d(vin - vdac), from the charge moved by two held inputs +-0.05 V differential apart (ideally Cs / Ci = 0.5) |
| 5 | `cs` | lab | in 0.85..1.40 pF | pre,post | - | built | sampling capacitance seen at each input while S1 tracks: the charge the input source delivers over a 0.05 V step, per volt (Cs and what rides on its bottom plate) |
| 5 | `order` | lab | <= 0.1 V/V | pre,post | - | built | sampling order: the share of an input step after phi1 falls and before phi1d falls (S2 open, S1 closed) that reaches the transferred charge |
| 5 | `area` | stretch | <= 28000 um2 | post | - | built | area of the whole integrator (bounding box): OTA, switches, Cs and Ci arrays with dummies, guard ring |
| 5 | `drc` | lab | <= 0 count | post | - | built | KLayout DRC violations, full deck with antenna rules |
| 5 | `lvs` | lab | <= 0 count | post | - | built | LVS errors, KLayout and netgen |
| 5 | `ring` | lab | >= 1 count | post | - | built | closed p+ guard ring tied to vss around every MOS |
| 5 | `cap_centroid` | lab | <= 0.005 um | post | - | built | capacitor array: the largest distance between the centroids of the two sides of a matched group (Cs p against n, Ci p against n, Cs against Ci), area weighted |
| 5 | `cap_sides` | lab | <= 0 count | post | - | built | capacitor array: the worst difference between the p and n units of Cs or of Ci on one side of either axis through their common centroid |
| 5 | `cap_dummies` | lab | <= 0 count | post | - | built | capacitor array: active units (Cs, Ci) without a unit of their size one pitch away on each of their four sides |
| 6 | `sqnr_peak` | lab | >= 110 dB | pre,post | level=-100:0:1,fin=2.594,fft=16384 | not built | peak SQNR of the ideal loop: ideal integrators with the netlist's capacitor ratios, the 2-1 digital cancellation, no noise |
| 6 | `sndr_m6` | lab | >= 82 dB | pre,post | level=-6,fin=2.594,fft=16384 | not built | SNDR at -6 dBFS (1 Vpp differential) of the behavioural loop fed with lab 5's OTA gain, settling and capacitor ratios, with kT/C and OTA noise |
| 6 | `tl_bal1` | lab | <= 5 mV | pre | - | not built | transistor-level short run, +0.4 V differential DC input, 64 periods from reset: stage-1 charge balance |mean(d1) x 1 V + (x1[64] - x1[0]) / (0.5 x 64) - 0.4 V| |
| 6 | `tl_bal2` | lab | <= 5 mV | pre | - | not built | same run: stage-2 charge balance |mean(d2) x 1 V + (x3[64] - x3[0]) / (0.5 x 64) - mean(x2)| |
| 6 | `dr` | stretch | >= 89 dB | pre,post | level=-100:0:1,fin=2.594,fft=16384 | not built | modulator dynamic range: full scale (0 dBFS) over the in-band noise, where the slope-1 fit of SNDR against level (levels below the peak's, SNDR 10..70 dB) crosses 0 dB |
| 7 | `leak` | stretch | <= 70 nW | pre,post | temp=125 | not built | standby power of the whole 16x8 array and periphery at 125 C: every input low, the array holding a checkerboard |
| 7 | `leak_rt` | lab | <= 1.0 nW | pre,post | temp=27 | not built | standby power of the whole 16x8 array and periphery at 27 C: every input low, the array holding a checkerboard |
| 7 | `t_read` | stretch | <= 5 ns | pre,post | cload=0.01 | not built | read access: rclk rising 50 % to rd 50 % for a 1 read after a 0, 10 fF on each rd |
| 7 | `t_write` | lab | <= 1.5 ns | pre,post | - | not built | shortest write-clock pulse (wclk high, 50 % to 50 %) that writes a word, checked by a read-back |
| 7 | `wmargin` | lab | >= 1.1 V | pre,post | - | not built | bitline write margin of the cell: with wwl = wblb = VDD, the highest wbl that flips a cell holding 1 |
| 7 | `pattern` | lab | <= 0 count | pre,post | rows=16,fclk=20 | not built | bit errors over the whole array: checkerboard, its inverse, walking ones, address-in-data (short form: checkerboard and inverse) |
| 7 | `drc` | lab | <= 0 count | post | - | not built | KLayout DRC violations, full deck |
| 7 | `lvs` | lab | <= 0 count | post | - | not built | LVS errors, KLayout and netgen |

## The match kind's figures

Rows of check `match` read the figures lib/flow/match_check.py measures on the built GDS
for the groups of the lab's `match.tsv` (`group kind gate a b note`, docs/lab-readme-form.md).
A group's members are MOS fingers (GatPoly AND Activ, weighed by gate area), or with gate
`cap_cmim` the MIM capacitor units (one MIM polygon each, 36/0, weighed by its area, its plate
nets the TopMetal1 its Vmim reaches and the Metal5 under it). A member is of side a when one
of its terminals (gate, source, drain; top or bottom plate) is on a net of a, of side b
likewise; a side is one net or several joined by commas. Each figure is the worst over the
groups of its kinds:

- `offset` (um; kinds `centroid`, `ratio`): the distance between the area-weighted centroids
  of side a and side b. A `ratio` group may hold different counts on its sides (Cs : Ci =
  2 : 4 units a side, lab 5) and gives only this figure.
- `sides` (count; kind `centroid`): the largest |a - b| member count on one side of the
  vertical or the horizontal line through the group's common centroid (a member within
  1 nm of the line on neither side).
- `run` (count; kind `alternate`, MOS only): the longest run of one side's fingers along a row.
- `dummies` (count; kind `array`, capacitor units only): the number of the group's active
  units (a plate on any net of a or b) that lack, on any of their four sides, a unit of
  their own size (active or dummy; the same bounding box to the nm) one array pitch away
  (centre within 10 nm of the place). The pitch along x is the smallest centre distance
  from an active unit to another unit of its size in its row (centres within 10 nm in y),
  along y likewise in its column; an axis with no such pair takes the other's. 0: every
  active unit sees the same surroundings; removing one dummy beside an active unit gives 1;
  corners are not looked at.

A figure is left out when a group it is taken over cannot be measured (a label missing, a
side with no member, a net named that reaches none): its rows miss with a note that says
what to label. tests/tool/match.test holds every figure on small cases just inside and
just past its limit (tests/cases/match; the cap_* cases use lab 5's groups as
`cap_array/match.tsv` writes them).
