# Lab 2: real netlists just inside and just past the simulated limits

Each case is `base.spice` (a frozen copy of `../../../ref/ota.spice`, the reference the cases were
tuned on) with the edits of `edits.tsv` applied in order (find and replace, as the planted faults
are): the sizes of one device pair moved, or of a few devices together, or a capacitor added, so
that one row of `../../../spec.tsv` lands just inside (`ROW_inside`) or just past (`ROW_past`) its
limit at tt. Each edit's note says what changed and what it gives. `expected.tsv` gives, for each
case, every row of the bench(es) its own row needs, with the verdict the grader must give and the
figure at tt in the row's unit: a case may also miss a row other than its own (settle's cases miss
slew, the gain_swing and swing pairs move together), and that verdict is held too.
`../../cases.test` checks every case through the whole grader (`::zosdlab::check::runAll`, the
netlist reader, the benches, the Monte Carlo samples and their mean, the verdicts against spec.tsv's
limits) at corner tt, each case on the rows of its benches only; it also checks that the two cases
of a row change the same instances of base.spice, that each case's own figure is within 3 % of its
limit on the side its name says, and that every figure is within 0.2 % of expected.tsv's.

Only tt is graded. At ss some rows are tighter (gain_swing 75.5 dB, fc 18.7 MHz, slew 25.8 V/us,
noise 8.98 uV and settle 110 ns for the reference), so a case just inside at tt may miss at ss.

Figures: the benches of `../../../benches` as of this writing, corner tt (27 C, 2.7 V), cload 0.27
pF (the lab's `conditions`). A change to a bench moves them; cases.test holds them within 0.2 %, so
such a change shows up and the sizes below must be checked again. The sweeps were found with the
analysis decks of `../../../analysis` (the OTA inlined between their markers; they agree with the
benches within 0.3 %, the noise deck 0.8 % above bench `noise`), then run through the benches; the
figures below are the benches'.

## The cases

| case | row (limit) | edit (reference) | value | figure at tt | margin |
|---|---|---|---|---|---|
| gain_inside | gain (min 75 dB) | MNKp/n L (28/1 um) | 28/0.53 um | 75.78 dB | 1.0 % inside |
| gain_past | gain |  | 28/0.46 um | 74.31 dB | 0.9 % past |
| gain_swing_inside | gain_swing (min 70 dB) | MNB3, the vbnc diode (0.5/5 um) | 0.52/10 um | 71.14 dB | 1.6 % inside |
| gain_swing_past | gain_swing |  | 0.495/10 um | 69.24 dB | 1.1 % past |
| swing_inside | swing (min 1.4 V) | MPB3, the vbpc diode (1/4 um) | 0.83/10 um | 1.431 V | 2.2 % inside |
| swing_past | swing |  | 0.7/10 um | 1.37 V | 2.2 % past |
| pm_inside | pm (min 70 deg) | cap_cmim added, fp and fn to vss (none) | 17.8 x 17.8 um | 70.96 deg | 1.4 % inside |
| pm_past | pm |  | 19.2 x 19.2 um | 69.25 deg | 1.1 % past |
| fc_inside | fc (min 15 MHz) | M1/M2 L (120/0.5 um) | 120/1.45 um | 15.2 MHz | 1.4 % inside |
| fc_past | fc |  | 120/1.53 um | 14.69 MHz | 2.1 % past |
| cm_pm_inside | cm_pm (min 60 deg) | Csc side (5 um), with S4 0.3/10 um and Cc 2 x 2 um | 15 um | 61.01 deg | 1.7 % inside |
| cm_pm_past | cm_pm |  | 16 um | 59.24 deg | 1.3 % past |
| slew_inside | slew (min 20 V/us) | MPT, 10 units (14 of 8/2 um), sinks 10 units a side (12) | 10 x 8.2/2 um | 20.31 V/us | 1.6 % inside |
| slew_past | slew |  | 10 x 7.95/2 um | 19.7 V/us | 1.5 % past |
| settle_inside | settle (max 130 ns) | MPSp/n, 5 units (7 of 8/2 um), sinks 10 units a side (12) | 5 x 7/2 um | 128.1 ns | 1.5 % inside |
| settle_past | settle |  | 5 x 6.75/2 um | 132.2 ns | 1.7 % past |
| noise_inside | noise (max 10 uV) | M1/M2 W (120/0.5 um) | 62/0.5 um | 9.866 uV | 1.3 % inside |
| noise_past | noise |  | 58.5/0.5 um | 10.16 uV | 1.6 % past |
| i_total_inside | i_total (max 80 uA) | vbpc branch x k: MNB2 4k/4, MPB3 k/4 um (k = 1) | k = 5.5 | 78.98 uA | 1.3 % inside |
| i_total_past | i_total |  | k = 7 | 80.93 uA | 1.2 % past |
| cm_err_inside | cm_err (max 100 mV) | MNCp/n W (8/4 um) | 4.18/4 um | 98.09 mV | 1.9 % inside |
| cm_err_past | cm_err |  | 4.08/4 um | 101.3 mV | 1.3 % past |
| vos_mean_inside | vos_mean (range -1.0..1.0 mV) | MNCp W alone (8/4 um) | 7.585/4 um | -0.9793 mV | 2.1 % inside |
| vos_mean_past | vos_mean |  | 7.565/4 um | -1.024 mV | 2.4 % past |

Sweeps through the benches (the parameter, then the figures); each is monotonic and smooth:

- **gain**, L of the nmos cascodes MNKp/MNKn (W 28 um, 4 fingers): 0.45 / 0.46 / 0.48 / 0.5 / 0.53 /
  0.55 / 0.6 / 0.8 / 1 um give 74.07 / 74.31 / 74.75 / 75.18 / 75.78 / 76.16 / 77.04 / 79.62 / 81.32
  dB (limit at L = 0.49 um). Their gm/gds sets Rn, the lower of the two output resistances (README
  "gain": Rn 31 Mohm against Rp 1.7 Gohm). The other rows of bench dc stay met (gain_swing 74.4 /
  73.2 dB, swing 1.69 / 1.65 V). At 0.45 um, the kit's shortest hv nmos, the gain is 74.1 dB: a
  shorter cascode alone cannot go much further past.
- **gain_swing**, the vbnc diode MNB3 at L = 10 um (the reference 0.5/5 um; L alone reaches the
  limit only at the kit's longest L, 10 um, so W moves the figure there): W 0.48 / 0.49 / 0.495 /
  0.5 / 0.51 / 0.52 / 0.53 um give 67.93 / 68.82 / 69.24 / 69.65 / 70.42 / 71.14 / 71.80 dB, the
  swing 1.373 / 1.384 / 1.390 / 1.395 / 1.406 / 1.416 / 1.427 V (at 0.5/5 um: 78.3 dB, 1.724 V;
  0.5/6, 7, 8, 9.5 um: 78.4, 77.7, 76.1, 71.7 dB with the analysis deck). A weaker diode raises vbnc
  and with it the folding nodes (vbnc - Vgs of the cascodes): the nmos cascode of the output at 0.65
  V leaves saturation first. gain_swing and swing are one edge of the same curve (the gain falls
  through 70 dB at 1.4 V exactly when swing is 1.4 V), so this pair brackets both rows: the inside
  case passes both, the past case misses both.
- **swing**, the vbpc diode MPB3 at L = 10 um (the reference 1/4 um): W 0.6 / 0.7 / 0.75 / 0.8 /
  0.83 / 0.85 / 0.9 um give a swing of 1.318 / 1.370 / 1.394 / 1.418 / 1.431 / 1.440 / 1.461 V and
  gain_swing 69.12 / 69.57 / 69.91 / 70.34 / 70.65 / 70.88 / 71.55 dB (limit at W = 0.76 um). A
  weaker diode lowers vbpc, and the pmos cascode of the output at 2.05 V leaves saturation (the top
  sources get the headroom it loses). The gain falls more slowly with vod on this side than on the
  nmos side (about 20 dB/V at 1.4 V against 70 dB/V), so swing moves 2.2 % where gain_swing moves
  0.9 and 0.6 %: the other edge, for the swing row. This pair also brackets gain_swing, with less
  margin.
- **pm**, a cap_cmim from each folding node to vss, side: none / 10 / 14 / 17 / 17.8 / 18.5 / 19.2 /
  20 / 22 um give 83.2 / 79.04 / 75.29 / 71.92 / 70.96 / 70.11 / 69.25 / 68.25 / 65.72 deg (limit at
  18.6 um, ~0.52 pF a node against the node's own ~0.155 pF): the folding pole falls from ~250 MHz
  towards the loop's crossover (the README's PM = 90 - atan(fc / f_nd)). fc falls only to 24 MHz and
  cm_pm to 90 deg: one row only. This is the layout's folding-node wiring, grossly overdone.
- **fc**, L of the input pair M1/M2 (W 120 um): 0.5 / 1 / 1.4 / 1.45 / 1.5 / 1.53 / 1.6 / 2 um give
  25.20 / 18.82 / 15.54 / 15.20 / 14.87 / 14.69 / 14.26 / 12.21 MHz (limit at 1.48 um): gm/Id falls
  (stronger inversion at the same 17.4 uA) and the pair's Cgg grows, lowering beta. pm stays at 83
  deg. Bench step is not run for these cases: the settling slows with fc (at 1.45 / 1.55 um, 112.2 /
  114.4 ns with the analysis deck, still inside 130 ns).
- **cm_pm**, the CMFB's sense moved onto Csc behind a weak switch: S4p/S4n from 0.5/0.45 to 0.3/10
  um (on-resistance in the hundreds of kohm), Cc from 7 x 7 down to 2 x 2 um (the direct sense path
  nearly gone), and Csc enlarged, the pair's parameter: Csc side 5 / 10 / 12 / 14 / 15 / 15.5 / 16 /
  18 / 20 um give 94.2 / 74.87 / 68.17 / 63.06 / 61.01 / 60.10 / 59.24 / 56.39 / 54.23 deg (limit at
  15.6 um). In the reference the CM loop has no pole of its own (cms is reached through capacitors
  only, and the loop crosses at 2.6 MHz, a tenth of the DM loop's, far below the folding pole): S4's
  resistance with Csc puts one in the CM loop's band, and a larger Csc both lowers it and raises the
  loop's crossover (3.6 -> 3.7 MHz). Neither change alone reaches 60 deg: S4 at 0.3/10 um with the
  reference's Cc and Csc gives 91.7 deg (analysis deck), Cc 2 x 2 and Csc 12 x 12 or 16 x 16 with
  the reference's S4 89.3 and 87.2 deg. The DM loop is not touched (pm 83.7 deg). Bench loop holds
  phi2 static, so the clocked CMFB's own behaviour with so weak an S4 (Csc's settling within the 180
  ns of phi2) is not graded by these cases.
- **slew**, the tail cut to 10 units (from 14) and the folding sinks on vbn to 10 a side (from 12),
  so that the halves stay balanced (four tail units fewer take 5 uA from each side, two sink units
  fewer a side give it back: I1 12.5 uA, I2 17.3 uA, the CMFB sinks' 5.3 uA unchanged). The tail's
  unit width, the pair's parameter: 7.8 / 7.9 / 7.95 / 8 / 8.1 / 8.2 / 8.3 um give 19.33 / 19.58 /
  19.70 / 19.82 / 20.07 / 20.31 / 20.56 V/us (limit at 8.07 um; 2 I1 / C_L), settle 131.3 / 129.7 /
  128.9 / 128.2 / 126.6 / 125.2 / 123.7 ns. Slew and settle cross their limits close together when
  the tail shrinks (the limits were set from the same charge budget, README "slew"): both slew cases
  pass settle, by 3.7 and 0.8 %.
- **settle**, the top sources cut to 5 units a side (from 7) with the sinks on vbn at 10 a side, so
  that I2 (~11 uA) < I1 (17.4 uA): while slewing, the branch that loses current starves (its cascode
  would need I2 - I1 < 0), so one output slews on I2 alone, and the last part of the step is slower.
  The top sources' unit width: 6.6 / 6.75 / 6.8 / 6.9 / 7 / 7.2 / 7.5 / 8 um give 134.9 / 132.2 /
  131.4 / 129.7 / 128.1 / 125.2 / 121.3 / 115.3 ns (limit at 6.88 um), slew 14.9 / 15.5 / 15.6 /
  16.1 / 16.5 / 17.4 / 18.9 / 21.9 V/us. Both settle cases **miss slew** (by 17 and 23 %). We found
  no one-parameter edit that takes settle to 130 ns with slew, fc and pm met: the tail (the slew
  pair's knob) reaches 130 ns at slew 19.5 V/us, a longer pair (fc's) at fc 11.4 MHz (analysis
  deck), a load capacitor on the outputs at slew ~20 V/us (estimated from two points); settle is the
  sum of the slewing (slew) and the linear settling (fc), and the limits of the three rows sit close
  together by design.
- **noise**, W of the input pair M1/M2 (L 0.5 um): 56 / 58 / 58.5 / 60 / 62 / 64 / 70 / 90 / 120 um
  give 10.39 / 10.21 / 10.16 / 10.03 / 9.866 / 9.709 / 9.282 / 8.213 / 7.193 uV (limit at 60.4 um):
  the pair's flicker goes as 1/area, and gm1 falls with W, raising the sinks' and top sources'
  share.
- **i_total**, the vbpc bias branch run at k times its current: MNB2 (the half unit on vbn that
  feeds MPB3) from 4/4 um to 4k/4 um in 4 fingers, and the vbpc diode MPB3 from 1/4 to k/4 um, so
  that vbpc stays where it is and nothing but the current changes. k = 1 / 4 / 5 / 5.5 / 6 / 6.5 / 7
  / 8 give 73.23 / 77.04 / 78.34 / 78.98 / 79.63 / 80.28 / 80.93 / 82.23 uA (1.30 uA per unit of k;
  limit at k = 6.3). cm_err stays at 20 mV.
- **cm_err**, W of the CMFB sinks MNCp/MNCn (both, L 4 um): 3 / 4 / 4.05 / 4.08 / 4.15 / 4.18 / 4.25
  / 5 / 8 um give 145.4 / 104.1 / 102.3 / 101.3 / 99.1 / 98.1 / 95.9 / 75.0 / 21.1 mV (limit at 4.12
  um). In the clocked steady state the SC CMFB moves no charge when vocm - cms = vcm - vbn (README
  "cm_err"), so vocm = vcm + (cmg - vbn): narrower CMFB sinks need cmg higher above vbn to carry the
  same 5.3 uA, and vocm rises with it (above vcm, as the reference's 21 mV is). i_total and vstress
  do not move.
- **vos_mean**, W of the p side's CMFB sink MNCp alone (MNCn stays 8/4 um): the halves differ, a
  systematic offset, the same in every Monte Carlo sample: mean over the grader's 30 samples (seeds
  1001..1030) 7.5 / 7.55 / 7.565 / 7.585 / 7.6 / 8 um give -1.168 / -1.057 / -1.024 / -0.979 /
  -0.946 / -0.087 mV (7.565, 7.585 and 8 um through the grader; the others with a one-copy version
  of the analysis deck ota_mc.spice, one sample a run with the grader's seeds, its sign turned to
  the bench's: it gives the grader's three figures to 0.1 %). 2.2 mV/um: 0.11 mV of systematic
  offset per 0.05 um, ~ (0.66 uA/um x dW) / gm1. The sign: MNCp sinks less at fp, outp rises, and
  the servo answers with vinp < vinn. The pair tests the lower bound (-1.0 mV); the upper one would
  be MNCp wider by about the same. vos_sigma stays at 1.22 mV (pass) in both cases. The sink's width
  is touchy (5 nm is 0.011 mV, 1.1 % of the limit): MNCp was chosen over the fixed sinks MNBp (12
  units, 12 mV/um, 6 % of the limit per 5 nm).

## Rows with no case here

- **vstress** (max 3.3 V): the OTA runs from 2.7 V and no node of it leaves 0..VDD by more than the
  clock edges' coupling: the reference's worst is 2.7188 V (|Vds| of the phi2b inverter's nmos XIN
  at an edge); the four cases of bench cm give the same, and the row is recorded (pass) in them. No
  sizing edit of this circuit takes a device 0.6 V beyond the rails; only a change of topology could
  (a capacitor that bootstraps a node above VDD or below ground, as lab 1's seed_literal does), and
  the OTA has no such node to misuse.
- **vos_sigma** (max 2.0 mV, stretch): not in cases.test, for CI's time (a case is 30 samples of
  bench vos, ~12 s of CPU; the lab's budget allowed one such pair, and it went to vos_mean, a graded
  row). The pair is ready: the input pair M1/M2 narrowed from 120/0.5 um to W/0.5 um (both sides;
  the Vt mismatch grows as 1/sqrt(area), the dL term stays) gives, through the grader, 30 samples,
  seeds 1001..1030: W 28 um 1.975 mV (1.3 % inside), 26 um 2.034 mV (1.7 % past) (with the analysis
  deck's copy: 25 / 26 / 27 / 28 / 30 / 20 / 12 um: 2.066 / 2.034 / 2.003 / 1.975 / 1.922 / 2.263 /
  2.813 mV; the reference 1.22 mV over these seeds). Its vos_mean stays at -0.18 mV (pass). The
  limits.tsv score cases cover the row's verdict at and past 2.0 mV meanwhile. To add it: two lines
  in edits.tsv, `vos_sigma_inside` and `vos_sigma_past`, each replacing the two lines XM1, XM2 with
  w=28u (w=26u) for w=120u, as noise's cases do; their four lines (vos_mean, vos_sigma) in
  expected.tsv; cases-1.1's count 26 and cases-1.6's 13.

## Cost

cases.test grades 24 cases in six groups, one a bench, each group side by side in the pool: 6 cases
of bench dc (~2 s of CPU each), 6 of loop (~0.4 s), 4 of step (~2 s), 2 of noise (~0.4 s), 4 of cm
(~8 s: a clocked transient of 6.6 us) and 2 of vos (30 samples each, ~0.36 s a sample): 82 runs, 76
s of tool CPU; the whole file 41 s wall and 77 s of CPU with ZOSDLAB_JOBS=2 (measured on the
development machine; group by group: dc 12.5 s, loop 2.2, step 7.8, noise 0.7, cm 31.4, vos 21.4 s
of tool CPU). Bench cm and the Monte Carlo samples are two thirds of it: the vos_sigma pair above
would add ~24 s.
