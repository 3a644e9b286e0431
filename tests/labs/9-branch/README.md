# Test vehicle: the bottom-plate sampling branch (lab 9, lab 5's former spine)

Not a lab of the course. It is the small, fast block the grader's own tests drive through
every stage (Magic build, DRC, LVS, extraction, benches, plots, faults, Monte Carlo, a class
of folders, the cases): a netlist of three devices and a 30 x 27 um layout that check in
seconds. Lab 5 started as this branch (its "spine") and became the whole first integrator
in issue 11; the branch moved here, with its rows (kind `lab` only: the written spec's
binding rows stay lab 5's), benches, checks, plots, faults, cases and tests.

Only the tests see it: `tests/helpers.tcl` adds `tests/labs` to `ZOSDLAB_LABS`, so
`zosdlab list` in a teacher's shell shows labs 1 to 7 and no lab 9, and `docs/spec.md` and
`tests/unit/spec.test` (the project's labs, `labs/`) leave it out. `tests/all.tcl` runs
its own tests (`tests/`) with the labs' (`tclsh tests/all.tcl 9`, `make test-lab LAB=9`).
By hand: `ZOSDLAB_LABS=tests/labs bin/zosdlab ref 9`.

Its fault ids carry `br_` (`faults.tsv`), so that they never stand for lab 5's faults of
the written spec. The text below is lab 5's former spine section: the vehicle's hand
analysis, benches and measured figures (`zosdlab ref 5` there is `ref 9` here).

Its tests hold grader features, not the branch's design (it is no product; CI has 30
minutes on two cores). Issue 11 cut them from 466 s to 176 s on two cores (760 s to 298 s
of CPU, measured side by side on a busy machine): row thd_band (256 samples, 6-7 s a run,
two thirds of the vehicle's tool time) became thd_64 (64 samples, the same override of the
lab's fft by a row's own); ref.test runs `ref 9 --datasheet` once and checks the same files
once more at tt after layout (it checked them twice); mc.test one `--mc 8` and one `--mc 2`
(the seeds); gates.test one max row (ron) and one min row (cs_min) each side of its limit;
layout.test no longer cross-checks that each planted fault fails no other stage; the
independent checks of the spine's figures went, but for cs_charge; the planted faults
br_s1_quarter and br_metal_space went, and `zosdlab faults` (tests/tool/faults.test) runs
the product labs' faults only.

---

## The branch (lab 5's spine, as it stood)

`ref/branch.spice` is one half of the integrator's differential input branch: S1
(`sg13_hv_nmos` 6/0.6 um, in to cbot, gate phi1d), Cs (`cap_cmim` 25.8 x 25.8 um, ctop
to cbot) and S2 (6/0.6 um, ctop to vcm, gate phi1). S2 opens a few ns before S1, so its
charge does not depend on the input. The OTA, the phi2 switches and the compensated
switch are lab 5's whole integrator, and so are the binding rows
(`labs/5-integrator/spec.tsv`, kind `binding`).

Files: `spec.tsv` (rows and limits), `faults.tsv` (planted faults), `benches/` (the
grader's benches), `checks/` (`cs_charge`, the independent check `tests/benches.test`
still runs, at tt).

## Benches (placeholders @LIBS@ @TEMP@ @VDD@ @DUT@ @DUTLINE@ @FFT@)

The lab's conditions (lab.tsv) set fft=32 for every row; thd_64 sets its own fft=64.

| bench | what | results | run time |
|---|---|---|---|
| `dc` | 1 kHz AC at the op point (S1 on, in = cbot = vcm); 1 MHz AC with both switches open | `ron`, `cs` | 0.08 s |
| `step` | 2.5 MHz two-phase clock, 0.5 V input step while held, rising and falling | `settle`, `gain`; writes `step.txt` | 0.5-0.7 s |
| `order` | the clock of step; a 0.1 V input step 1 ns after phi1 falls, 2 ns before phi1d falls | `order` | 0.3 s |
| `thd` + `thd.py` | sine 0.5 Vpp around vcm, N = @FFT@ held samples, fin = fs/N, numpy FFT | `thd`, `fund_gain`; writes `thd_spectrum.txt` | 1.1 s (row thd: N = 32, fin = 78.1 kHz) / 2.2-2.5 s (row thd_64: N = 64, fin = 39.1 kHz) |

Clock in the benches: 400 ns period, 1 ns edges; phi1 high 10.5-189.5 ns (50 % points),
phi1d the same 4 ns later. The phi2 half (the other ~200 ns, 10 ns non-overlap) is idle
in this spine. Tracking runs from the phi1d rising edge (14.5 ns) to phi1 falling
(189.5 ns): a 175 ns window.

After a check the grader runs gnuplot on `plots/step.gp` and `plots/thd.gp` in the tt run
folders of their benches (SVG and PNG): `step`, both steps' tracking in % of the step with
the +-0.1 % band, the clocks and the bench's settle (from bench step's RESULT lines e2, e3,
s2, s3, f2, f3: the edges, the values there and the targets); `thd`, the spectrum of the
held samples with the harmonics marked (thd.py's thd_n and thd_m give N and the
fundamental's bin). The lab's own tests are in `tests/` (tests/plot.test holds the
pictures to the data).

## Hand calculation and limits

Device numbers from the kit at tt, 27 C: Cox = 3.9 e0 / 7.43 nm = 4.65 fF/um2;
Vt0 = 0.654 V, body effect gamma ~ 0.46 V^0.5 with 2phiF ~ 0.85 V; un Cox ~ 140 uA/V2
(from gds of the 6/0.6 device at Vsb = 0, Vgs = 2.7 V).

- **ron** (S1 at vin = vcm = 1.35 V, gate 2.7 V): Vt = 0.654 + 0.46 (sqrt(2.20) - sqrt(0.85))
  = 0.91 V, Vov = 2.7 - 1.35 - 0.91 = 0.44 V, ron = 1 / (140u x 10 x 0.44) = **1.6 kohm**
  (sim 1.58 kohm). Worst at ss, 125 C: mobility x (398/300)^-1.5 = 0.65 while the
  slow-corner and hot Vt shifts roughly cancel: 2.5 kohm (sim 2.50 kohm).
  **Limit max 3.0 kohm**: 1.2 x the worst corner, room for some tens of ohms of wiring.
  S1 at a quarter width: about 4 x (sim 3.4 x, 5.39 kohm at tt) misses.
- **cs_min**, **cs_max** (Cs): 1.5 fF/um2 x 25.8^2 + 40 aF/um x 103 um = 1.003 pF; cap_bcs / cap_wcs scale the
  area term by 0.9 / 1.1: 0.903 / 1.102 pF. Mismatch (1 % / sqrt(area)) is negligible.
  **Limits min 0.85 pF, max 1.16 pF**: 53 fF below bcs, 57 fF above wcs for parasitics.
- **settle**: tau = (ron1 + ron2) Cs. The slow case is the rising step ending at
  vin = 1.6 V: Vt = 0.95 V, Vov = 0.15 V, ron1 ~ 5 kohm (kit 5.7 kohm, moderate
  inversion), ron2 = 1.6 kohm (ctop at vcm), tau = 7.3 ns, settle <= tau ln(1000) +
  edge = 7.3 ns x 6.9 + 0.5 ns = 51 ns (an upper bound: ron1 is lower early in the step;
  sim 46.5 ns). Worst corner ssc (85.9 ns): at 1.6 V S1 has only 0.15 V of overdrive, so
  the cold, slow Vt rise nearly halves it. Phase: 200 ns less 2 x 10 ns non-overlap and
  the 4 ns phi1d delay leaves 175 ns. **Limit max 100 ns**: half the half-period, the
  rest kept for the compensated switch and real clock edges; 14 % above ssc. With S1 at
  a quarter width it takes 110 ns at tt and misses.
- **gain**: the held V(cbot,ctop) follows vin - vcm; S2's charge (1/2 W L Cox Vov =
  1/2 x 16.7 fF x 0.44 V = 3.7 fC, i.e. +3.7 mV; sim +4.7 mV with feedthrough) is an
  offset, not a gain error. When S1 then turns off, the phi1d feedthrough after
  turn-off moves the floating bottom plate by Cov (vin + Vt) / Cb, and the held
  difference by that times Cp,top / Cs: d/dvin ~ (Cov/Cb ~ 0.25) x 1.16 x (5 fF / 1 pF)
  ~ -0.15 %. Sim: gain 0.9971 (-0.29 %; -0.14 % of it scales with S1's width).
  **Limit min 0.99**: 3.4 x the error, room for a few fF more on ctop post-layout (ctop is
  the shielded top plate).
- **order**: in the 4 ns between phi1 falling (S2 opens) and phi1d falling (S1 opens)
  ctop floats while cbot still follows the input through S1 (ron Cp,bot ~ 1.6 kohm x 30 fF
  = 50 ps, settled in the 1.8 ns the bench waits). A step of the input then reaches ctop
  through Cs, divided by ctop's own capacitance to ground: order = Cs / (Cs + Cp,top).
  Cp,top is S2's drain junction and overlap (6 um x ~0.6 fF/um ~ 3.5 fF) and Cs's top-plate
  fringe (~1 fF): order ~ 1 pF / 1.0045 pF = **0.9955** (sim 0.9963 tt, 0.9961 ff worst).
  With the order swapped (S1 on phi1, S2 on phi1d) ctop is still held by S2, or, both
  switches on one clock, cbot floats too: order ~ 0 (sim 3e-5). The gain row cannot see
  the order (1.003 swapped: within its limit); this row can. **Limit min 0.9**: order
  drops to the limit when ctop carries Cs/9 = 111 fF of parasitic (a 8.8 um cap_cmim: the
  spine's sim cases order_inside 8.75 um, 0.9009, and order_past 8.85 um, 0.8991, which
  issue 11 dropped with its other design cases); 0.096 margin.
- **thd**: the sample lags the input by tau(v) dv/dt. With tau(1.1 V) = 2.5 ns,
  tau(1.35 V) = 3.2 ns, tau(1.6 V) = 7.3 ns: tau1 = 2.4 ns (odd part), tau2 = 1.7 ns
  (even part); HD2 = w tau1 / 2 = -64.5 dBc, HD3 = w tau2 / 4 = -73.5 dBc at fin = 78.1 kHz,
  THD ~ **-64 dBc** (sim -66.0 dBc). ssc scales tau by ~1.85: ~ -58.7 dBc (sim -60.3).
  **Limit max -57 dBc** (fin = fs/32): 3.3 dB from the worst corner.
- **thd_64**: the thd bench again with the row's own fft=64 over the lab's fft=32 (N = 64,
  fin = fs/64 = 39.1 kHz): a row that holds the grader's conditions (one bench run twice,
  each run its own folder and plot), not a design figure. The lag term of **thd** falls with
  w by 6 dB: HD2 ~ -70.5 dBc at tt, ~ -65 dBc at ssc (sim -70.3 / -66.3 dBc pre, -64.7 dBc
  post ssc, the worst line). **Limit max -61 dBc**: 3.7 dB from the worst line. (It replaced
  issue 7's thd_band, the same path in band at N = 256, -73.5 dBc tt against max -65 dBc:
  S1's turn-off charge, not the lag, set that one; lab 1's `thd_th` holds it for the
  compensated switch.)
- **branch_area**: Cs with its Metal5 enclosure ~27 x 27 um = 730 um2; S1 and S2 (~8 x 4 um each
  with thick-oxide enclosure) side by side in a p+ ring ~12 x 9 um, placed along one
  side of Cs: ~27 x 38 um ~ 1050 um2 compact. **Limit max 1600 um2** (~1.5 x the compact
  estimate). The reference stacks S1 over S2 in one column beside Cs and measures
  29.7 x 27 um = 801.9 um2 (Magic and KLayout agree): half the limit, which leaves a
  student room for a less compact floor plan.
- **drc**, **lvs**: zero. **ring**: at least one closed p+ guard ring around the switches.

## Measured (reference, pre-layout)

| corner | ron (kohm) | cs (pF) | settle (ns) | gain (V/V) | thd (dBc) | thd_64 (dBc) |
|---|---|---|---|---|---|---|
| tt | 1.580 | 1.0026 | 46.5 | 0.99711 | -66.0 | -70.3 |
| ss | **2.505** | 1.1028 | 79.3 | 0.99783 | -62.1 | -68.1 |
| ff | 1.034 | **0.9025** | 25.9 | **0.99626** | -67.0 | -68.1 |
| sf | 1.759 | 1.0026 | 57.4 | 0.99732 | -64.3 | -69.7 |
| fs | 1.422 | 1.0026 | 38.5 | 0.99693 | -67.1 | -70.2 |
| ssc | 1.658 | **1.1022** | **85.9** | 0.99775 | **-60.3** | **-66.3** |
| ffh | 1.725 | 0.9031 | 35.2 | 0.99660 | -68.4 | -70.8 |
| MC tt, 10 seeds: mean | 1.575 | 1.0026 | 46.3 | 0.99712 | -66.05 | |
| MC sigma | 0.014 | 0.0004 | 0.75 | 0.00004 | 0.17 | |
| limit | max 3.0 | min 0.85 / max 1.16 | max 100 | min 0.99 | max -57 | max -61 |
| margin (worst) | 0.50 kohm (16.5 %) | 53 fF / 57 fF | 14.1 ns (14 %) | 0.0063 | 3.3 dB | 5.3 dB |
| S1 quarter, tt | **5.391 miss** | 1.0026 | **110.1 miss** | 0.99815 | -58.0 | |

Monte Carlo: `mos_tt_mismatch`, `cap_typ_mismatch`, `res_typ_mismatch`, 27 C,
`.options seed=1..10` (seed 1 run twice: identical).

## Measured after layout (`zosdlab ref 9`, Magic extraction with coupling capacitance)

(As first measured, before issue 7 put the wiring R in the extraction; `tests/ref.expected`
and `datasheet.md` hold the current figures, post ron included.)

The reference layout (`ref/branch.tcl`): S1 above S2 in one column inside one hv p+ ring,
Cs beside them; 29.7 x 27 um = 801.9 um2, KLayout DRC 0 on the full deck, KLayout and
netgen LVS match, ring closed. The extracted netlist carries capacitance only (no wiring
resistance: a few ohms of metal against 1.6 kohm of switch), so `ron` post equals pre.

| corner | cs (pF) | settle (ns) | gain (V/V) | thd (dBc) | thd_64 (dBc, issue 11) |
|---|---|---|---|---|---|
| tt | 1.006 | 46.9 | 0.9986 | -65.9 | -69.9 |
| ss | 1.106 | 79.9 | 0.9993 | -61.6 | -66.3 |
| ff | 0.9055 | 26.1 | 0.9976 | -71.7 | -76.6 |
| ssc | 1.105 | **86.7** | 0.9992 | **-59.9** | **-64.7** |

Worst margins over all corners, pre and post: ron 2.505 kohm (ss) against 3.0; cs 0.9025
pF (ff) against 0.85 and 1.106 pF (ss, post) against 1.16; settle 86.7 ns (ssc, post)
against 100; gain 0.9963 (ff, pre) against 0.99; thd -59.9 dBc (ssc, post) against -57.
The held-sample gain comes closer to 1 after layout (0.9986 against 0.9971 at tt): the
extracted capacitance at cbot and ctop changes the turn-off feedthrough. Not analysed
further yet; both sit well inside the 0.99 limit.

## Independent checks

Until issue 11 `tests/benches.test` held each figure of the table at tt and ss to a check by
another method: ron to tau / C of the track transient (agreement -0.5 %, tolerance 3 %), cs
to the charge over a 0.5 V ramp (`cs_charge.spice`, 1e-5, 1 %), settle to a Tcl reading of
bench step's waveform (0.004 ns / 0.014 ns, 0.5 ns; a phi1 edge instead of phi1d is 4 ns),
gain to the fundamental of bench thd (2e-5, 0.001), thd to ngspice `fourier` of an ideal
sample-and-hold's staircase (0.05 dB, 0.5 dB), order to an AC divider (1 %). Those checks
held the spine's design; they went with it, but for `cs_charge` (run at tt: a template from
`checks/`, one pool call, the figures read back). `tests/ref.test` still allows each figure
of `ref.expected` and `datasheet.md` the tolerance its check held it to.
