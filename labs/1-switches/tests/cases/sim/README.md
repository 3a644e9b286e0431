# Lab 1: real netlists just inside and just past the simulated limits

Each case is `base.spice` (the reference netlist as the cases were tuned on, before issue 8's
post-layout changes to the cells) with one edit of `edits.tsv` (find and replace, applied as the
planted faults are): one size moved, so that one row of `../../../spec.tsv` lands just inside
(`ROW_inside`) or just past (`ROW_past`) its limit at tt, plus `seed_literal`, the seed's
compensated switch taken literally. The edit's note says what changed and what it gives.
`expected.tsv` gives, for each case and row, the verdict
the grader must give (pass inside, miss past) and the figure at tt in the row's unit.
`../../cases.test` runs each case through the grader's own bench code (the netlist reader, the
benches its rows name, the verdict against spec.tsv's limit), and also checks that the pair of a row
changes the same line of base.spice and that each figure in expected.tsv is within 3 % of its
limit. Through the whole grader (`zosdlab check 1 DIR --corners tt`, all 16 rows, thd included) each
inside case meets every row and each past case misses its own row only, with one exception: both
ton_comp cases also miss gmin15_comp (below). seed_literal misses vstress only.

Figures: the benches `gsweep` and `cycle` as of this writing (gsweep with reltol 1e-4 and the step
bounded at 5 ns; cycle with reltol 1e-5 and the step bounded at 0.1 ns), corner tt (27 C, 2.7 V).
A change to either bench moves them; cases.test holds them within 0.2 %, so such a change shows up
and the sizes below must be checked again.

## The cases

| case | row (limit) | parameter (reference) | value | figure at tt | margin |
|---|---|---|---|---|---|
| ron_plain_inside | ron_plain (max 3.0 kohm) | sw_plain XSW w (6 um) | 2.98 um | 2.9685 kohm | 1.0 % inside |
| ron_plain_past | ron_plain | sw_plain XSW w | 2.91 um | 3.0257 kohm | 0.9 % past |
| ron_boot_inside | ron_boot (max 0.85 kohm) | sw_boot XSW w (6 um) | 3.05 um | 0.8419 kohm | 1.0 % inside |
| ron_boot_past | ron_boot | sw_boot XSW w | 2.98 um | 0.8614 kohm | 1.3 % past |
| flat_comp_inside | flat_comp (max 8 %) | sw_comp XCB2 w = l (18 um) | 8.45 um | 7.863 % | 1.7 % inside |
| flat_comp_past | flat_comp | sw_comp XCB2 w = l | 8.22 um | 8.082 % | 1.0 % past |
| idd_comp_inside | idd_comp (max 10 uA) | sw_comp XMP w (1 um) | 2.25 um | 9.847 uA | 1.5 % inside |
| idd_comp_past | idd_comp | sw_comp XMP w | 2.35 um | 10.138 uA | 1.4 % past |
| ton_comp_inside | ton_comp (max 60 ns) | sw_comp XMP w (1 um) | 0.385 um | 58.83 ns | 2.0 % inside |
| ton_comp_past | ton_comp | sw_comp XMP w | 0.37 um | 60.82 ns | 1.4 % past |
| gmin15_comp_inside | gmin15_comp (min 500 uS, VDD 1.5 V) | sw_comp XMP w (1 um) | 0.495 um | 503.3 uS | 0.7 % inside |
| gmin15_comp_past | gmin15_comp | sw_comp XMP w | 0.49 um | 495.0 uS | 1.0 % past |
| vstress_inside | vstress (max 3.3 V) | sw_comp XCK w = l (7 um) | 5.9 um | 3.2498 V | 1.5 % inside |
| vstress_past | vstress | sw_comp XCK w = l | 5.4 um | 3.3365 V | 1.1 % past |
| seed_literal | vstress (max 3.3 V) | sw_comp: two devices added (below) | - | 3.7095 V | 12 % past |

The figures were found by sweeping each parameter through the same benches (for the gsweep rows
also a copy of gsweep over 0.7..1.9 V only; some sweep points below were taken with cycle before it
got reltol 1e-5, which moves idd and vstress by < 0.3 % but ton_comp by several %, see ton_comp);
every one is monotonic and smooth in its parameter:

- **ron_plain**, SW's width in sw_plain: 3.31 / 3.24 / 3.17 / 3.10 / 2.98 / 2.95 / 2.91 um give
  2.723 / 2.772 / 2.823 / 2.875 / 2.969 / 2.993 / 3.026 kohm. ron goes as W^-0.82, not 1/W (the
  narrow device's edges): the limit falls at 2.94 um, not at 6 x 1.604 / 3.0 = 3.21 um.
- **ron_boot**, SW's width in sw_boot: 3.16 / 3.09 / 3.05 / 3.02 / 2.98 / 2.95 um give 0.812 /
  0.830 / 0.842 / 0.849 / 0.861 / 0.869 kohm (limit at 3.016 um). Chosen over Cb's size because ron
  is nearly linear in 1/W; with Cb it goes through k = Cb / (Cb + Cp), steeper and curved. The gate
  load shrinks with SW, so flat_boot improves slightly (9.8 %); gmin15_boot (at 1.5 V) stays above
  its 350 uS min at both widths (408.9 / 401.5 uS).
- **flat_comp**, the side of the level-shift capacitor Cb2 (t2 to y): 6 / 8 / 8.22 / 8.33 / 8.45 /
  10 / 12 / 18 um give 11.66 / 8.33 / 8.08 / 8.00 / 7.86 / 6.82 / 6.03 / 5.09 %. The excess over
  the ideal drive's 4.4 % goes as 1/area (charge sharing between Cb2 and the gate load, which grows
  with the input), so ~250 %um2 / area: the limit falls at 8.33 um. ron_comp moves only from 0.396
  to 0.43 kohm.
- **idd_comp**, MP's width (MD's current): 1 / 1.8 / 1.9 / 2.0 / 2.2 / 2.25 / 2.3 / 2.35 um give
  5.84 / 8.50 / 8.81 / 9.12 / 9.71 / 9.86 / 10.005 / 10.15 uA (cycle at reltol 1e-3; 9.847 and
  10.138 uA at 2.25 and 2.35 um with reltol 1e-5), ~1.2 uA of logic plus 3.0 uA per um of MP (limit
  at 2.30 um).
- **ton_comp**, MP's width again, the other way: with cycle as it is (reltol 1e-5), 0.385 / 0.38 /
  0.375 / 0.37 / 0.365 / 0.36 um give 58.83 / 59.42 / 60.23 / 60.82 / 61.44 / 62.23 ns (limit at
  0.376 um; the steps are uneven by ~0.1 ns); at reltol 1e-3, 1 / 0.9 / 0.8 / 0.7 / 0.6 / 0.5 / 0.45
  / 0.40 um gave 27.2 / 29.6 / 32.6 / 36.4 / 41.6 / 48.4 / 53.0 / 58.4 ns. **Not a clean pair**, for
  two reasons:
  1. MP's current sets both ton_comp (the lift of y at 2.7 V) and gmin15_comp (the same lift at 1.5
     V, where MP gives 5.4 x less and the lift already takes most of the phase). gmin15_comp binds
     first: it crosses 500 uS at MP = 0.493 um, where ton_comp is only 49 ns. Both ton_comp cases
     miss gmin15_comp (324 and 298 uS at tt), so ton_comp_inside passes its own row but is not a
     passing cell. Every parameter that slows the lift (less current, more Ck, a longer clock delay)
     slows it more at 1.5 V, so we expect no one-parameter change of this cell to reach 60 ns with
     gmin15_comp met at tt. Only MP's width and Ck's size were simulated: a larger Ck lengthens
     ton_comp (5 / 6 / 7 um: 22.3 / 24.6 / 27.2 ns) but also slows the lift at 1.5 V (lab README: Ck
     10 x 10 um gives 0.78 mS there), the same trade as MP's width.
  2. ton_comp moves with the solver's tolerance by about as much as the pair's margin. The reference
     gives 27.20 / 24.33 / 26.79 / 27.14 ns at reltol 1e-3 / 1e-4 / 1e-5 / 1e-6; MP = 0.38 um gives
     61.00 / 56.73 / 59.42 ns at 1e-3 / 1e-4 / 1e-5, MP = 0.37 um 60.82 / 61.83 ns and 0.385 um 58.83
     / 59.87 ns at 1e-5 / 1e-6. The gate and y agree within 1 mV between 1e-4 and 1e-5 along the
     turn-on, but i(vtc) differs by up to 1.2 uA of its 25 uA: with the same terminal voltages the
     channel's current is the same, so the difference lies in the charge (capacitive) part of the
     current while the gate ramps, and the slow approach to the final current (80 to 90 % takes ~5.5
     ns) turns it into ns. The pair (0.385 / 0.37 um) was chosen so that it holds at reltol 1e-5 (the
     bench) and at 1e-6; at 1e-4 or 1e-3 it would not (0.38 um passed at 1e-4).
- **gmin15_comp** (added: the row that binds MP's width from below), MP's width: 0.48 / 0.485 /
  0.49 / 0.495 / 0.5 / 0.6 / 0.7 / 0.8 / 0.9 um give 478.2 / 486.6 / 495.0 / 503.3 / 511.7 / 680.6
  / 844.8 / 997.7 / 1110.6 uS (limit at 0.493 um; 1.67 uS per 5 nm). A clean pair: in `zosdlab
  check 1 --corners tt` the inside case meets all 16 rows and the past case misses gmin15_comp only
  (ton_comp 48.8 / 49.2 ns, idd_comp 3.91 / 3.88 uA, with cycle at reltol 1e-3). At tt MP's width must lie within 0.493..2.30
  um (gmin15_comp, idd_comp).
- **vstress**, the side of Ck (y to b1): 3 / 4 / 5 / 5.4 / 5.5 / 5.6 / 5.7 / 5.8 / 5.9 / 5.95 / 6 um
  give 4.00 / 3.68 / 3.43 / 3.344 / 3.326 / 3.307 / 3.290 / 3.273 / 3.257 / 3.249 / 3.241 V (limit
  at 5.64 um; these at reltol 1e-3, 3.2498 / 3.3365 V at 5.9 / 5.4 um with 1e-5), always |Vds| of MP
  (t1 - y at turn-on with the input at VDD: the smaller Ck, the less y follows b1 up). At 7 um (the
  reference) the worst device is sw_boot's M9b, 3.176 V. The figure hardly moves with the solver's
  tolerance (vstress_past: 3.3444 / 3.3379 / 3.3365 / 3.3362 V at reltol 1e-3 / 1e-4 / 1e-5 / 1e-6).

The ron, flat_comp, idd_comp and vstress figures move by less than 0.3 % over the tolerances tried
(gsweep at reltol 1e-4 and 1e-5: flat_comp_inside / past 7.863 / 8.082 % and 7.885 / 8.106 %, the
ron figures within 0.01 %; cycle at 1e-3 to 1e-5, vstress also at 1e-6), inside their pairs'
margins.

## seed_literal

sw_comp as the seed's body-effect-compensated switch taken literally (`../../../README.md`, "Which
circuit is the body-effect-compensated switch"): the gate at VDD + vin + Vgs_MD(vin), with no
subtraction of Vgs_MD(0). In the reference the level-shift capacitor Cb2 (t2 to y) is charged in the
off phase to VDD - VR over the replica level y = VR = Vgs_MD(0); here it is charged to VDD over
ground. The change, and the only one: y is held at ground while the switch is off, by two added
devices in sw_comp, `XMYc y vdd nyc vss` (a cascode, gate at VDD, as M9c) and `XMY nyc tenb vss
vss` (gate tenb: high while off, low from the moment the bottom plate b1 joins the input until it
leaves it), both hv nmos 2/0.45 um. MP's current flows to ground through them while off. Everything
else is the reference.

The cascode keeps the pull-down itself within its rating, so that what breaks the rating is the
seed's principle, not a helper device: with a single pull-down from y to ground, that device takes
|Vds| = y = vin + Vgs_MD(vin) = 3.90 V at vin = VDD and is the worst device.

What it gives at tt (benches gsweep and cycle):

- a working switch: ron_comp 0.340 kohm (the reference 0.396: it has Vgs_MD(0) more overdrive),
  flat_comp 4.94 %, ton_comp 28.1 ns, idd_comp 6.06 uA: every compensated row passes
  (`zosdlab check 1 --corners tt` also gives gmin15_comp 1897 uS);
- **vstress 3.7095 V, a miss by 0.41 V**, at vin = VDD, the top of the input range: SW's gate to
  its input, |Vgd| of xdut.xcomp.xsw (d is the input, SW being `XSW in g out`), 3.7095 V; its |Vgs|
  to the output (10 mV higher) is 3.6995 V. The hand figure is VDD + Vgs_MD(VDD) = 2.7 + 0.686 +
  0.468 = 3.85 V; charge sharing between Cb2 and the gate load takes ~0.14 V. At vin = VDD every
  device between the gate and VDD sees the same g - VDD (|Vgd| of MC1, MC2, M5 and M7, |Vds| of M7:
  3.7095 V; |Vds| of MC2, t2 - VDD: 3.70952 V), so the grader's note names whichever is largest by
  a few tens of uV: with cycle as it is, `|vds| of xdut.xcomp.xmc2` (at reltol 1e-3 it named SW's
  |Vgd|). cases.test requires only that it names a device of sw_comp. MP also goes past the
  rating, 3.42 V (t1 - y at turn-on, y starting from ground rather than from VR).

## Not made

- **dead_plain**, **gmin15_boot**, **flat_boot**, **ron_comp**, **ton_boot**, **idd_boot** and the
  THD rows: not asked for here. gmin15_boot and ron_comp would follow the same pattern (SW's width
  or Cb in sw_boot, SW's width in sw_comp). thd_boot and thd_th sit 40..70 dB inside their limits
  at the simulator's floor, so a pair just at their limits would need a deliberately degraded cell.
