# Lab 5: the first integrator (spine form: the bottom-plate sampling branch)

`ref/branch.spice` is one half of the integrator's differential input branch: S1
(`sg13_hv_nmos` 6/0.6 um, in to cbot, gate phi1d), Cs (`cap_cmim` 25.8 x 25.8 um, ctop
to cbot) and S2 (6/0.6 um, ctop to vcm, gate phi1). S2 opens a few ns before S1, so its
charge does not depend on the input. The OTA, the phi2 switches and the compensated
switch come later; the six binding rows of lab 5 wait for them (`spec.tsv`, kind
`binding`).

Files: `spec.tsv` (rows and limits), `faults.tsv` (planted faults), `benches/` (the
grader's benches), `checks/` (independent checks, run by `../../tests/benches.test`).

## Benches (placeholders @LIBS@ @TEMP@ @VDD@ @DUT@ @LONG@)

| bench | what | results | short / long run time |
|---|---|---|---|
| `dc` | 1 kHz AC at the op point (S1 on, in = cbot = vcm); 1 MHz AC with both switches open | `ron`, `cs` | 0.08 s (no long form) |
| `step` | 2.5 MHz two-phase clock, 0.5 V input step while held, rising and falling | `settle`, `gain`; writes `step.txt` | 0.5-0.7 s (no long form) |
| `thd` + `thd.py` | sine 0.5 Vpp around vcm, N held samples, numpy FFT | `thd`, `fund_gain`; writes `thd_spectrum.txt` | 1.5 s (N = 32, fin = fs/32 = 78.1 kHz) / 7.5-7.9 s (N = 256, fin = fs/256 = 9.77 kHz, in band) |

Clock in the benches: 400 ns period, 1 ns edges; phi1 high 10.5-189.5 ns (50 % points),
phi1d the same 4 ns later. The phi2 half (the other ~200 ns, 10 ns non-overlap) is idle
in this spine. Tracking runs from the phi1d rising edge (14.5 ns) to phi1 falling
(189.5 ns): a 175 ns window.

After a check the grader draws `step` and `thd` (lab.tsv `plots`) from the tt run folders:
`step.svg`, both steps' tracking in % of the step with the +-0.1 % band, the clocks and the
bench's settle; `thd.svg`, the spectrum of the held samples with the harmonics marked.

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
- **cs**: 1.5 fF/um2 x 25.8^2 + 40 aF/um x 103 um = 1.003 pF; cap_bcs / cap_wcs scale the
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
- **thd**: the sample lags the input by tau(v) dv/dt. With tau(1.1 V) = 2.5 ns,
  tau(1.35 V) = 3.2 ns, tau(1.6 V) = 7.3 ns: tau1 = 2.4 ns (odd part), tau2 = 1.7 ns
  (even part); HD2 = w tau1 / 2 = -64.5 dBc, HD3 = w tau2 / 4 = -73.5 dBc at fin = 78.1 kHz,
  THD ~ **-64 dBc** (sim -66.0 dBc). ssc scales tau by ~1.85: ~ -58.7 dBc (sim -60.3).
  **Limit max -57 dBc** (short form, fin = fs/32): 3.3 dB from the worst corner. In band
  (long form, fs/256) the lag term falls 18 dB and turn-off feedthrough dominates:
  -68.5 dBc worst (ff). The binding -70 dBc (`thd_th`) is for the compensated switch.
- **area**: Cs with its Metal5 enclosure ~27 x 27 um = 730 um2; S1 and S2 (~8 x 4 um each
  with thick-oxide enclosure) side by side in a p+ ring ~12 x 9 um, placed along one
  side of Cs: ~27 x 38 um ~ 1050 um2 compact. **Limit max 1600 um2** (~1.5 x the compact
  estimate). The reference stacks S1 over S2 in one column beside Cs and measures
  29.7 x 27 um = 801.9 um2 (Magic and KLayout agree): half the limit, which leaves a
  student room for a less compact floor plan.
- **drc, lvs**: zero. **ring**: at least one closed p+ guard ring around the switches.

## Measured (reference, pre-layout, short form)

| corner | ron (kohm) | cs (pF) | settle (ns) | gain (V/V) | thd (dBc) | thd long (dBc) |
|---|---|---|---|---|---|---|
| tt | 1.580 | 1.0026 | 46.5 | 0.99711 | -66.0 | -73.5 |
| ss | **2.505** | 1.1028 | 79.3 | 0.99783 | -62.1 | -78.9 |
| ff | 1.034 | **0.9025** | 25.9 | **0.99626** | -67.0 | **-68.5** |
| sf | 1.759 | 1.0026 | 57.4 | 0.99732 | -64.3 | -75.9 |
| fs | 1.422 | 1.0026 | 38.5 | 0.99693 | -67.1 | -71.8 |
| ssc | 1.658 | **1.1022** | **85.9** | 0.99775 | **-60.3** | -76.5 |
| ffh | 1.725 | 0.9031 | 35.2 | 0.99660 | -68.4 | -72.0 |
| MC tt, 10 seeds: mean | 1.575 | 1.0026 | 46.3 | 0.99712 | -66.05 | |
| MC sigma | 0.014 | 0.0004 | 0.75 | 0.00004 | 0.17 | |
| limit | max 3.0 | min 0.85 / max 1.16 | max 100 | min 0.99 | max -57 | (max -57) |
| margin (worst) | 0.50 kohm (16.5 %) | 53 fF / 57 fF | 14.1 ns (14 %) | 0.0063 | 3.3 dB | 11.5 dB |
| S1 quarter, tt | **5.391 miss** | 1.0026 | **110.1 miss** | 0.99815 | -58.0 | |

Monte Carlo: `mos_tt_mismatch`, `cap_typ_mismatch`, `res_typ_mismatch`, 27 C,
`.options seed=1..10` (seed 1 run twice: identical).

## Measured after layout (`zosdlab ref 5`, Magic extraction with coupling capacitance)

The reference layout (`ref/branch.tcl`): S1 above S2 in one column inside one hv p+ ring,
Cs beside them; 29.7 x 27 um = 801.9 um2, KLayout DRC 0 on the full deck, KLayout and
netgen LVS match, ring closed. The extracted netlist carries capacitance only (no wiring
resistance: a few ohms of metal against 1.6 kohm of switch), so `ron` post equals pre.

| corner | cs (pF) | settle (ns) | gain (V/V) | thd (dBc) |
|---|---|---|---|---|
| tt | 1.006 | 46.9 | 0.9986 | -65.9 |
| ss | 1.106 | 79.9 | 0.9993 | -61.6 |
| ff | 0.9055 | 26.1 | 0.9976 | -71.7 |
| ssc | 1.105 | **86.7** | 0.9992 | **-59.9** |

Worst margins over all corners, pre and post: ron 2.505 kohm (ss) against 3.0; cs 0.9025
pF (ff) against 0.85 and 1.106 pF (ss, post) against 1.16; settle 86.7 ns (ssc, post)
against 100; gain 0.9963 (ff, pre) against 0.99; thd -59.9 dBc (ssc, post) against -57.
The held-sample gain comes closer to 1 after layout (0.9986 against 0.9971 at tt): the
extracted capacitance at cbot and ctop changes the turn-off feedthrough. Not analysed
further yet; both sit well inside the 0.99 limit.

## Independent checks (`checks/`, run by `tests/benches.test` at tt and ss)

| figure | check | agreement tt / ss (ssc) | tolerance |
|---|---|---|---|
| ron | `ron_tau.spice`: ctop held at vcm by an ideal source, 20 mV step; tau from the 4 mV to 0.4 mV decade, C from the charge through S1; ron = tau / C | -0.49 % / -0.45 % (-0.54 %) | 3 % |
| cs | `cs_charge.spice`: 0.5 V ramp on cbot, charge into ctop integrated | 1e-5 / 2e-5 | 1 % |
| settle | `settle.tcl`: Tcl re-derives from bench step's `step.txt` (its own phi1d crossing, end of tracking from phi1, no `meas`) | 0.004 ns / 0.014 ns (0.012 ns) | 0.5 ns (a phi1 edge instead of phi1d is 4 ns) |
| edge | `settle.tcl`: onset = phi1d edge to 1 % motion of the sample | 0.44 ns / 0.49 ns (0.47 ns) | 0 .. 1.5 ns (from phi1: ~4.4 ns) |
| gain | `fund_gain` of bench thd (fundamental / 0.25 V) vs bench step | 2e-5 / 4e-5 (7e-5) | 0.001 |
| thd | `thd_fourier.spice`: ideal bench sample-and-hold makes a staircase (fin = fs/N), ngspice `fourier`, harmonics 2..9 | 0.045 dB / 0.04 dB (0.06 dB) | 0.5 dB |

`settle.tcl` is a Tcl post-processor, not a bench: the test runs it on bench step's
waveform (`tclsh settle.tcl RUN/step.txt`). Planted mutations were caught: settle measured
from phi1, phi1/phi1d delays swapped in the step bench, ron doubled in the dc bench, and
the ron row's sense flipped in spec.tsv.
