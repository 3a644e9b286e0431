# Lab 2: the folded-cascode OTA with CMFB

A single-stage, fully differential folded-cascode OTA on sg13_hv_nmos and sg13_hv_pmos, with a
switched-capacitor CMFB and its own bias network fed by one reference current, sized for the
first integrator of docs/system.md (Cs 1 pF, Ci 2 pF, the next stage's 0.25 pF, fs = 2.5 MHz).
The reference (`ref/ota.spice`), the stub, the benches, the independent checks and the planted
faults are built (issue 9); every row is graded before layout, at every corner. The layout and
the rows after extraction come with issue 10 (`lab.tsv`: `layout -` until then). This README
holds the first sizing, the hand analysis behind every row of `spec.tsv`, the decks in
`analysis/` that pin the coefficients it uses, then the benches, the checks and what the
reference measures. The binding rows that rest on this OTA (ota_gain, ota_pm, int_settle,
i_ota) are lab 5's: their analysis is in `../5-integrator/README.md`, section "Whole
integrator", with the figures of this lab.

Files: `spec.tsv` (rows and limits), `lab.tsv` (settings), `ref/ota.spice` (the reference),
`stub/ota.spice` (what `zosdlab fetch 2` copies), `benches/`, `checks/`, `plots/`, `faults.tsv`,
`datasheet.md`, `tests/`, `analysis/` (the decks, `pinned.tsv`). Every analysis deck is
self-contained: the first-sizing netlist below is inlined in each deck that needs it (between
the lines `* ---- lab 2 first sizing` and `* ---- end of the first sizing`).

## 1. Block

```
   vbp -|MPT 14u (35 uA)                 vbp -|MPSp 7u            vbp -|MPSn 7u      (u: a 2.5 uA unit)
        |cs = bulk of M1, M2                  |tp                      |tn
 inp -|M1          M2|- inn           vbpc -|MPKp 56/1          vbpc -|MPKn 56/1
       |fn          |fp                       outp ------ Cc ------ outn     (Cc to cms)
       |            +-------- MNKp 28/1 ------+ (vbnc)                 |
       +---------------------------------------------- MNKn 28/1 -----+ (vbnc)
  fn: MNBn 12u (vbn) + MNCn 2u (cmg)      fp: MNBp 12u (vbn) + MNCp 2u (cmg)
```

inp raises outp (M1 drains into fn, whose cascode MNKn feeds outn). Pins (`lab.tsv`):
`inp inn outp outn vcm iref phi1 phi2 cms cmg vdd vss`.

- `iref`: 5 uA that the bench sinks into the block from its own supply (docs/system.md,
  "Bias"): it is not counted in the block's current. `vcm` (1.35 V) is the CMFB's target.
- `phi1 phi2`: the integrator's phases (docs/system.md's clock); they clock the CMFB.
- `cms` (the CMFB capacitors' sense node) and `cmg` (the gates of the CMFB-controlled sinks)
  are one node in use: the integrator (lab 5) ties them. They are brought out because no DC
  analysis can find the charge of a switched-capacitor CMFB: the AC and noise benches hold
  cmg's DC with a slow servo, and the CM loop's phase margin is measured by breaking it
  between cms and cmg (as `analysis/ota_loop.spice` does).

Choices:
- Single-stage folded cascode (the mission's and the seed's): one high-impedance node per
  side, no compensation capacitor, phase margin above 80 deg in the integrator's network; the
  output keeps two devices per rail, so each output can swing 0.65..2.05 V
  (docs/system.md's +-1.4 V differential) with every device saturated.
- PMOS input pair: the kit's mismatch is 4.5 mV um on Vt for the hv pmos against 7 mV um
  for the nmos (`sg13g2_moshv_mismatch.lib`), its flicker per area is lower (below), and the
  signal folds into nmos cascodes, whose gm per capacitance puts the folding pole at ~250 MHz.
- The pair's bulk is its common source (an n-well of its own): no body effect, so the tail
  keeps 0.6 V at ssc (|Vt| 0.74 V at -40 C) with the inputs at 1.35 V.
- Switched-capacitor CMFB (as in the seed), not continuous time: with hv thresholds of
  0.57..0.74 V at 2.7 V, a differential-pair sensor cannot follow outputs over 0.65..2.05 V
  (an nmos pair sensing 0.65 V needs its source below 0 V, a pmos pair sensing 2.05 V needs
  its source above VDD); resistive sensing would have to be well above the 30 Mohm output
  resistance (hundreds of Mohm of rppd) and a CMFB amplifier costs current the 60..80 uA
  budget does not have. Capacitors sense linearly over the whole swing, draw no static
  current, and the integrator's phases refresh them.
- The CMFB steers 2 of the 14 sink units per side (5.3 uA of 34.7 uA): cmg's gate
  capacitance stays small (0.35 pF), so the capacitive divider from the outputs to cmg is
  0.39 in phi2 and the CM loop crosses at ~2.6 MHz; the unit is the same as the fixed sinks',
  so splitting adds no noise and no mismatch of its own.
- I1 = I2 (17.4 uA in each input device and each output branch): the tail current then
  slews both outputs symmetrically (+-I1 per side) with no common-mode kick, and the folding
  sinks (I1 + I2) never starve a cascode.
- Own bias from one reference: the 5 uA into MNB0 (vbn) is mirrored into three 1.25 uA
  branches: MPB1 (vbp, for the tail and the top sources), MNB3 (vbnc) and MPB3 (vbpc), long
  diodes that put the folding node at 0.29..0.39 V and the top sources' Vsd at 0.29..0.40 V
  over the corners (operating point: tt 0.326 / 0.331 V, ss 0.390 / 0.399, ssc 0.300 / 0.290,
  ff 0.291 / 0.286), each at least 0.13 V above its Vdsat.

## 2. First sizing

Per side where a device pair is listed (p/n). Units: the pmos unit 8/2 and the nmos unit 8/4
carry 2.5 uA; currents at tt (`ota_dc.spice` operating point).

| device | type, W/L (um), ng, m | role, current |
|---|---|---|
| MNB0 | sg13_hv_nmos 8/4, 1, 2 | diode on iref: vbn (0.731 V), 5 uA from the bench |
| MNB1, MNB2 | sg13_hv_nmos 4/4, 1, 1 | half units on vbn: 1.25 uA into MPB1 and MPB3 |
| MPB1 | sg13_hv_pmos 4/2, 1, 1 | diode: vbp (1.855 V), 1.25 uA |
| MPB2 | sg13_hv_pmos 4/2, 1, 1 | half unit on vbp: 1.25 uA into MNB3 |
| MNB3 | sg13_hv_nmos 0.5/5, 1, 1 | diode: vbnc (1.118 V) for the nmos cascodes |
| MPB3 | sg13_hv_pmos 1/4, 1, 1 | diode: vbpc (1.461 V) for the pmos cascodes |
| MPT | sg13_hv_pmos 8/2, 1, 14 | tail, 34.8 uA |
| M1, M2 | sg13_hv_pmos 120/0.5, 12, 1 | input pair, 17.4 uA each, gm/Id 17.8, bulk at cs |
| MNBp/n | sg13_hv_nmos 8/4, 1, 12 | folding sinks on vbn, 29.5 uA |
| MNCp/n | sg13_hv_nmos 8/4, 1, 2 | folding sinks on cmg (CMFB), 5.3 uA |
| MNKp/n | sg13_hv_nmos 28/1, 4, 1 | nmos cascodes, 17.3 uA |
| MPKp/n | sg13_hv_pmos 56/1, 8, 1 | pmos cascodes, 17.3 uA |
| MPSp/n | sg13_hv_pmos 8/2, 1, 7 | top sources on vbp, 17.3 uA |
| Ccp/n | cap_cmim 7 x 7 | 75 fF from each output to cms |
| Csp/n | cap_cmim 5 x 5 | 38 fF: vcm - vbn in phi1, across output and cms in phi2 |
| S1p/n, S2p/n | sg13_hv_nmos 1/0.45 | phi1: Csc to vcm (S1) and to vbn (S2) |
| S3p/n | sg13_hv_nmos 1/0.45 + sg13_hv_pmos 1/0.4 | phi2: Csc to the output (a transmission gate: the output reaches 2.05 V) |
| S4p/n | sg13_hv_nmos 0.5/0.45 | phi2: Csc to cms (small: its charge injection moves the CM) |
| XIP, XIN | sg13_hv_pmos 1/0.4, sg13_hv_nmos 0.5/0.45 | inverter: phi2b for S3's pmos |

Fingers: the model's valid width is 0.3..10 um a finger (kit/ihp-sg13g2/devices.tsv), which the
grader's netlist reader enforces. The reference has the pair in 12 fingers of 10 um, the nmos
cascodes in 4 and the pmos cascodes in 8 of 7 um; the decks of `analysis/` keep the first
sizing's 15 and 14 um fingers (8, 2 and 4 fingers), which they pinned. The reference's figures
are the decks' within 0.3 % (tt and ss: gain 81.3 / 81.6 dB against 81.4 / 81.8, pm 83.2 / 84.1
deg against 83.1 / 84.0, settle 92.3 / 110.4 ns against 92.4 / 110.4).

Supply: tail 35 + two output branches 2 x 17.5 + bias 3 x 1.25 = 73.75 uA by the ratios; no
node leaves 0..2.7 V, so no device sees more than 2.7 V on any pair of terminals.

## 3. Hand analysis and limits

Coefficients from `analysis/devices.spice` at the devices' operating points (tt / ss 125 C):
input pair gm/Id 17.8 / 14.0 (gm1 = 310 / 243 uS at 17.4 uA), gm/gds 280 / 273; nmos
cascode gm/Id 14.0 / 11.4, gm/gds 112 / 114; folding sinks (14 units, 34.7 uA) gm/Id 10.0 /
8.1, gm/gds 138 / 106, Vdsat 0.178 / 0.216 V; top sources gm/Id 8.5 / 6.8, gm/gds 340 /
161, Vdsat 0.177 / 0.219 V; pmos cascode gm/gds 743 / 669, Vdsat 0.149 / 0.187 V. The
integrator's phi2 network (docs/system.md): beta = Ci / (Ci + Cs + Cp + Cin) = 2 / (2 + 1 +
0.06 + 0.13) = 0.627 with the pair's own Cgg 0.13 pF; load per side C_L = Cs2 0.25 + 0.02 +
Cc + Csc 0.113 + drains ~0.06 + Ci (Cs + Cp + Cin) / (Ci + Cs + Cp + Cin) 0.746 = 1.19 pF
(x ~1.1 at cap_wcs).

- **gain**: A = gm1 Rout, Rout = Rn || Rp with Rn = (gm/gds)_nk / (gds_sink + gds_1) =
  112 / (2.52 + 1.11) uS = 31 Mohm and Rp = (gm/gds)_pk / gds_top = 743 x 2.3 Mohm = 1.7 Gohm:
  A = 310 uS x 30.4 Mohm = 9400, **79.5 dB** at tt; at ss 243 uS x 30.9 Mohm = 77.5 dB
  (gm1 falls 22 %, the sinks' gds rises). The cascodes' body effect (Vsb 0.33 V, about +20 %
  on their gain) is left out: simulated 81.4 dB (tt), 81.8 dB (ss), 81.0 dB (ff, the lowest).
  **Limit min 75 dB**: the binding 65 dB (lab 5's ota_gain) plus 10 dB for the integrator's
  wiring and extraction; margin 6.0 dB at the worst corner. Two cascodes shorted drain to
  source (the planted fault `cascode_short`) leave gm1 (ro_sink || ro_1): 43.6 dB, a miss.
  Measured open loop, clocks static in phi2, with a servo on the differential input that holds
  vod (`ota_dc.spice`), A = d vod / d vid at vod = 0.
- **gain_swing**: at vod = +-1.4 V each output is at 0.65 or 2.05 V. Low side: the folding
  node sits at vbnc - Vgs_nk = 0.326 V (tt), 0.390 V (ss), so the nmos cascode keeps
  0.65 - 0.39 = 0.26 V against its Vdsat 0.18 V at ss (0.32 against 0.145 V at tt). High side:
  the top sources leave tp = 2.369 V (tt), 2.301 V (ss), so the pmos cascode keeps 0.32 V
  (tt) and 0.25 V (ss) against Vdsat 0.15 / 0.19 V. With 60..80 mV left at ss the cascodes'
  gm/gds falls: simulated 75.5 dB at ss, 76.2 dB at ffh, 78.4..78.7 dB elsewhere (80.2..80.6 dB
  at +-1.0 V). **Limit min 70 dB**: 5 dB above the binding 65 dB, which docs/system.md asks
  over the whole +-1.4 V (lab 6 puts integrator 1 at 1.36 V differential at -6 dBFS); margin
  5.5 dB at ss. A bias that puts the folding node 0.1 V higher would cost the low side about
  10 dB and miss.
- **swing** (added with the benches, issue 9): the differential output swing, the smaller of both
  signs, up to which the gain stays at or above gain_swing's 70 dB: where the modulator's range
  ends (docs/system.md). A cascode leaves saturation where its Vds reaches Vdsat: low side at
  vo = v_fold + Vdsat_nk = 0.326 + 0.145 = 0.47 V (tt), 0.390 + 0.180 = 0.57 V (ss), that is
  vod = 2 (1.35 - vo) = 1.76 / 1.56 V; high side at vo = tp - Vdsat_pk = 2.369 - 0.149 = 2.22 V
  (tt), 2.301 - 0.187 = 2.11 V (ss): vod = 1.74 / 1.53 V. The gain falls to 70 dB a little before
  (gm/gds of the cascode falls over the last 50..100 mV): about 1.6 V at tt and 1.45..1.5 V at
  ss. **Limit min 1.4 V**, docs/system.md's +-1.4 V; margin about 0.05..0.1 V at ss, the
  thinnest of the lab. The row says in volts what gain_swing says in dB: a bias that raises the
  folding node by 0.1 V moves swing by 0.2 V and misses both.
- **pm**: the only non-dominant pole is the folding node's: C_fold ~ Cgs_nk 65 fF + the pair's
  drain and Cgd ~45 fF + the sinks' drains (112 um) ~45 fF = 0.155 pF, f_nd = gm_nk /
  (2 pi C_fold) = 242 uS / (2 pi 0.155 pF) = 250 MHz (tt), 200 MHz (ss). PM = 90 -
  atan(fc / f_nd) = 84.3 deg (tt), 84.7 deg (ss); simulated 83.1 deg (tt), 84.0 (ss), 81.8
  (ff, the lowest: fc highest). **Limit min 70 deg**: 10 deg above the binding 60, room for
  the layout's folding-node wiring; margin 11.8 deg. Measured by Tian's method (a voltage and
  a current injection at the inputs, two AC runs) with the phi2 network hard-wired
  (`ota_loop.spice`, X1); the CMFB node held by a servo.
- **fc**: fc = beta gm1 / (2 pi C_L) = 0.627 x 310 uS / (2 pi 1.19 pF) = 26.0 MHz (tt);
  18.5 MHz at ss (243 uS, C_L x 1.1). Simulated 25.2 MHz (tt), 18.7 MHz (ss, the lowest),
  32.3 MHz (ff). The settling (below) needs tau = 1 / (2 pi fc) <= 10.6 ns so that the linear
  tail (5.2 tau from 0.2 V to 1 mV) fits in 55 ns. **Limit min 15 MHz**; margin 25 % at ss.
  The tail cut to a quarter (lab 5's planted fault) roughly thirds gm1: about 8 MHz (hand), a
  miss.
- **i_total**: 35 + 2 x 17.5 + 3 x 1.25 = 73.75 uA by the mirror ratios, the same at every
  corner (the reference is the bench's); the Vds differences between the diodes and the
  mirrors move it by 1 %: simulated 72.8 (ssc) .. 73.8 uA (ffh) at the operating point,
  73.0..73.7 uA averaged over clocked cycles (`int_settle.spice`). The CMFB draws only its
  switching charge (tens of nA). **Limit max 80 uA** (the mission's 60 uA is lab 5's i_ota,
  revised to 80 uA there, with the reason: the largest step's charge): margin 6.2 uA (8 %).
- **cm_err**: in the clocked steady state the SC CMFB moves no charge when (vocm - cms) in phi2
  equals (vcm - vbn) of phi1, so vocm = vcm + (cmg - vbn): the sinks on cmg must differ from
  vbn by the CM current imbalance over their gm (7 mV at tt, from the mirror ratios), plus the
  charge that S4 and S3 inject when phi2 opens: about 1 fC per switch into cms, which the CM
  loop answers with 2 fC / (2 Cc) = 15 mV at the outputs, and the phi1 equilibrium differs
  from phi2's by the Csc that is not there. Hand-run (8 us transients of the integrator of
  `int_settle.spice` with the CMFB alone, vin and the DAC alternating; too long for a pinned deck),
  worst of the end of phi1 and the end of phi2, vod up to 1.46 V: 37.7 mV (tt), 20.3 (ss),
  35.6 (ssc), 55.7 mV (ff -40 C, at the end of phi1; 19 mV at the end of phi2). **Limit max
  100 mV**, the worst of both phase ends (the next stage samples in phi1, lab 6): 44 mV of
  margin; a larger error eats the +-1.4 V swing's headroom (60 mV at ss, above). The grader's
  bench `cm` (section 7) runs the hard-wired phi2 network with vod stepping +1, 0, -1, 0 V a
  period each: 21.1 mV (tt), 30.3 mV (ff, the worst), 10.3 mV (ss); the hand-run's larger figures
  come from the switches of the whole integrator and vod up to 1.46 V, which lab 5 grades. With
  a sense tap opened (planted fault `cmfb_open`) the CMFB senses one output more than the other,
  and vocm follows vod while vod changes from period to period (with vod held for many periods
  the Cc plates keep their charge and the Csc pair alone restores the common mode: 30 mV, a
  pass; hence the bench's pattern): 341 mV at tt, 332..349 mV over the corners, a miss.
- **cm_pm**: in phi2 the outputs reach cmg through the divider k = 2 (Cc + Csc) / (2 (Cc + Csc)
  + C_cmg) = 0.226 / (0.226 + 0.35) = 0.39; the CMFB sinks' gm is 52 uS per side, so the CM
  loop crosses at k gm_cm / (2 pi C_L) = 0.39 x 52 uS / (2 pi 1.19 pF) = 2.7 MHz, a tenth of
  the DM loop's, far below the folding pole: PM ~ 89 deg. Simulated 2.6 MHz and 93 deg (tt),
  92.6..93.7 deg over the corners (the capacitors' feed-forward adds a little lead).
  **Limit min 60 deg** (the usual figure for a CM loop): margin 32 deg. Measured by Tian's
  method with the probe between cms and cmg (`ota_loop.spice`, X3).
- **slew**: when the tail goes all to one side, that output's branch takes +I1 and the other
  -I1 (I2 = I1 keeps both cascodes on): the differential slew is 2 I1 / C_L = 34.8 uA / 1.19 pF
  = 29 V/us (tt), 26.6 V/us at ss (C_L x 1.1). Simulated 28.6 V/us (tt), 25.8 V/us (ss, the
  lowest), 31.4 V/us (ff). **Limit min 20 V/us**: the largest step (1.0 V differential after a
  0.6 V kick the other way) must slew in about 60 ns of the 150 ns; margin 29 % at ss. The tail
  at a quarter: 4.8 V/us, a miss. Measured between 30 % and 70 % of the step in the phi2
  network with the capacitors hard-wired (`ota_step.spice`).
- **noise**: input-referred, differential, S = 2 [S_1 + (gm_sink/gm1)^2 S_sink + (gm_top/gm1)^2
  S_top] with the gate-referred densities of `devices.spice`. At 1 kHz (tt): input pair 63.6 nV,
  sinks 33.2 nV (x 347/310), top sources 53.0 nV (x 147/310): 2 (4.04 + 1.38 + 0.63) e-15 =
  1.21e-14 V^2/Hz, 110 nV/rtHz (simulated 110 nV); the flicker coefficient of the hv pmos is
  K ~ 2.4e-10 V^2 um^2 (the pair's 60 um^2 at 1 kHz), of the hv nmos ~4.9e-10 (the sinks' 448 um^2). Over lab 6's
  band, 150 Hz .. 10 kHz, for 1/f: S(1 kHz) x 1 kHz x ln(10 k / 150) = 5.1e-11 V^2, **7.1 uV**
  rms (simulated 7.26 uV); at ss 135.6 nV at 1 kHz, 8.8 uV (simulated 8.98 uV, the worst;
  ffh 8.36). The thermal floor: 2 (6.81^2 + 1.25 x 6.21^2 + 0.22 x 10.35^2) nV^2 = (15.4 nV)^2
  (simulated 15.5 nV/rtHz at tt, 20.6 at ss): the loads add 1.6 times the pair's own (nf =
  2.6). **Limit max 10 uV**: lab 6's budget for the OTA's flicker at 125 C (10.0 uV; 8.2 uV
  at 27 C), which with kT/C and the OTA's sampled thermal keeps the dynamic range at 91 dB at
  ss; margin 1.0 uV (10 %) at ss, 2.7 uV at tt. A pair of a quarter the area misses.
- **settle**: the charge the OTA must move per side is (Ci + C_L') dvo = (2 + 0.44 pF) x 0.5 V
  = 1.22 pC (C_L' the load without Ci's series part), at +-I1 = 17.4 uA: 70 ns if all of it
  slewed; the last 2 (I1 / gm1) / beta = 0.18 V differential (0.23 V at ss) settles linearly,
  5.2 tau = 32 ns (tt), 5.4 x 8.5 ns = 46 ns (ss). Total ~89 ns (tt), ~105 ns (ss); simulated
  92.4 ns (tt), 110.4 ns (ss, the worst), 79.0 ns (ff), both signs within 0.2 ns. **Limit max
  130 ns** (lab 2's network has no switches; lab 5's int_settle adds them, 150 ns): margin
  20 ns (15 %) at ss. The tail at a quarter: 281 ns, a miss.
- **vos_sigma**: Pelgrom with the kit's coefficients (sg13g2_moshv_mismatch.lib: delvto 7 /
  4.5 mV um for nmos / pmos on one device, 3 nm of dL and dW per device). Input pair 120/0.5:
  Vt sqrt(2) x 4.5 / sqrt(60) = 0.82 mV; dL: 3 nm moves Vsg by 0.74 mV (a 0.503 um device
  against a 0.5 um one at 17.4 uA, simulated) -> sqrt(2) x 0.74 = 1.05 mV; pair 1.33 mV
  (simulated 1.14, 1.08, 1.56 mV over seeds 1..3 of 30 pairs: 1.28 mV rms). Folding sinks
  (12 units of 8/4): sqrt(2) x 7 / sqrt(384) x gm/Id 10 = 0.51 % of 29.5 uA over gm1 310 uS =
  0.49 mV (simulated dI/I 0.61 / 0.56 / 0.60 %: 0.57 mV); top sources (7 units of 8/2):
  0.51 % x 17.3 uA / 310 uS = 0.29 mV; CMFB sinks 0.21 mV. Total sqrt(1.33^2 + 0.57^2 + 0.29^2
  + 0.21^2) = **1.49 mV**. The whole OTA in Monte Carlo (`ota_mc.spice`, 15 copies a seed,
  seeds 1..5): 1.25, 1.72, 1.62, 1.63, 1.11 mV, 1.48 mV rms over 75 samples. **Limit max
  2.0 mV** (the mission gives no figure): 34 % above the estimate; a 30-sample estimate spreads
  +-13 % (1 sigma), so the reference passes with 2.5 sigma to spare; a pair of a quarter the
  area (Vt term 1.64 mV) gives 2.06 mV, past the limit.

- **vos_mean** (added with the benches, issue 9): the mean of the 30 samples' offsets. The two
  halves are the same devices and connections, so the systematic offset is 0 before layout
  (the reference's vos at every corner without mismatch: 0 within 1 uV); the mean of 30 draws
  of sigma 1.5 mV spreads 1.5 / sqrt(30) = 0.27 mV. **Limit -1.0..1.0 mV**: 3.7 standard errors,
  so a symmetric circuit passes (two-sided, 2e-4 of seeds would fail) while one folding sink unit
  more on one side (2.5 uA / 310 uS = 8 mV) or a half finger of difference in a pair device
  misses.
- **vstress**: every node of the block stays inside 0..VDD: the supply and the clock phases are
  2.7 V, and the capacitors of the CMFB couple the outputs' steps into cms by Cc / (2 Cc + Csc +
  C_cmg) ~ 0.17, a few tens of mV. The largest terminal voltage is VDD on the phase inverter and
  on the S3 pmos gate (2.7 V), plus edge overshoot. **Limit max 3.3 V**, the hv rating
  (docs/system.md, "Devices"); margin ~0.6 V. Measured over the clocked bench of cm_err with the
  grader's stress lines.

Layout rows (issue 10; section 11 gives the layout and its figures):

- **drc**: the kit's full KLayout deck with its antenna rules (no density rules: a block, not a
  chip). **Limit max 0**: a rule is broken or it is not.
- **lvs**: KLayout (deep mode) and netgen, each must match; netgen pairs the pins by name, which
  KLayout's deck does not (docs/system.md). The dummies are in ota.spice (XMDQ, XMDT, XMDN, every
  terminal on the row's rail), so that both tools pair them. **Limit max 0** errors.
- **ring**: every gate inside a closed hv p+ ring tied through metal to vss (lib/flow/
  ring_check.py), as in labs 1 and 5. **Limit min 1**.
- **pair_centroid**: the distance between the centroids of M1's and M2's fingers. Monte Carlo
  draws each device at random and knows no gradient; on silicon a linear gradient g of the
  threshold across the pair (oxide, implant, stress) gives a systematic offset g x d, d the
  distance between the two devices' centroids. Side by side (in each of the two rows 6 fingers
  of M1, then 6 of M2, at the 1.54 um pitch) d = 6 x 1.54 = 9.24 um: at an illustrative g =
  0.1 mV/um (the kit gives no figure), 0.92 mV, most of vos_mean's 1 mV and 0.75 of the random
  sigma. ABBA / BAAB in two rows puts both centroids on
  the same point, d = 0 by construction, and any d is one the layout drew: **limit max
  0.005 um**, one grid step (the smallest error a drawn layout can make; 0.5 uV at that g).
- **pair_sides**: a quadratic gradient (a bowl across the die) cancels only when each side of
  each axis holds as many fingers of M1 as of M2, which equal centroids alone do not give (A B A
  A B A has equal centroids and one A more on each side). **Limit max 0** fingers of difference.
- **mirror_alt**: in a mirror's row the fp and fn units (folding sinks on iref and on cmg) and
  the tp and tn units (top sources) alternate: the longest run of one side's units along a row.
  Grouped (in each row of 8, four fp units, then four fn, at the 5.22 um pitch) the halves'
  centroids sit 4 x 5.22 = 20.9 um apart: a gradient of 0.1 %/um in the sinks' current factor
  gives 2.1 % between fp and fn, 4 x the random 0.5 % (vos_sigma above), a systematic offset of
  2.1 % x 29.5 uA / 310 uS = 2.0 mV. Alternating, the centroids are one pitch apart at most. **Limit max 1** (a run of 2 is
  the smallest grouping, and misses).

## 4. Coefficients pinned by simulation

Decks in `analysis/` (placeholders @LIBS@ @TEMP@ @VDD@; `pinned.tsv` lists 129 figures with
their corners and tolerances, which a test re-runs). Run times 0.1..4.9 s.

| deck | what it pins | tt | ss (125 C) | other |
|---|---|---|---|---|
| `devices.spice` | gm/Id, gm/gds, Vdsat, Vt of the five device kinds at their operating points (current servos), gate-referred flicker (1 kHz) and thermal (10 MHz) noise of the pair, sinks, top sources | pair gm/Id 17.8, Vt 0.629 V; sinks Vdsat 0.178 V; noise 63.6 / 33.2 / 53.0 nV at 1 kHz | 14.0, 0.594 V; 0.216 V; 76.7 / 40.9 / 66.3 nV | ssc: pair gm/Id 20.6, Vt 0.738 V |
| `pair_mc.spice` | 30 input pairs, 30 sink pairs, 30 top-source pairs, mos_tt_mismatch, seed 1 | sigma 1.14 mV; dI/I 0.61 %, 0.52 % | | seeds 2, 3 (by hand): 1.08, 1.56 mV |
| `ota_mc.spice` | 15 copies of the whole OTA as unity-gain buffers, seed 1 | vos_sigma 1.25 mV | | seeds 2..5 (by hand): 1.72, 1.62, 1.63, 1.11 mV |
| `ota_dc.spice` | supply current; gain at vod 0, +-1.0, +-1.4 V | 73.2 uA; 81.4, 80.5, 78.5 dB | 73.5 uA; 81.8, 80.3, 75.5 dB | ffh 73.8 uA, 76.2 dB at +-1.4 V |
| `ota_loop.spice` | Tian loop gains: DM in the phi2 network (pm, fc), DM with the phi2 switches (pm_sw, lab 5), CM broken at cms/cmg | 83.1 deg, 25.2 MHz; 90.5 deg; CM 93.0 deg, 2.59 MHz | 84.0 deg, 18.7 MHz; 93.2 deg; 92.6 deg | ff 81.8 deg, 32.3 MHz; 87.7 deg |
| `ota_noise.spice` | input-referred noise, 150 Hz..10 kHz; 1 kHz; 10 MHz | 7.26 uV; 110 nV; 15.5 nV | 8.98 uV; 136 nV; 20.6 nV | ffh 8.36 uV |
| `ota_step.spice` | the 1.0 V differential step in the hard-wired phi2 network: settling to 0.1 %, slew 30..70 % | 92.4 ns; 28.6 V/us | 110.4 ns; 25.8 V/us | ff 79.0 ns, 31.4 V/us |
| `int_settle.spice` | lab 5's whole integrator (kit switches, Cs2 in phi2, clocked CMFB): settling both signs, clocked supply current | 101.1 ns; 73.5 uA | 124.1 ns; 73.3 uA | ssc 107.0 ns, ff 85.2 ns |

## 5. Expected margins

| row | limit | expected (tt) | expected worst corner | margin |
|---|---|---|---|---|
| gain | min 75 dB | 81.4 dB | 81.0 dB (ff) | 6.0 dB |
| gain_swing | min 70 dB | 78.5 dB | 75.5 dB (ss) | 5.5 dB |
| pm | min 70 deg | 83.1 deg | 81.8 deg (ff) | 11.8 deg |
| fc | min 15 MHz | 25.2 MHz | 18.7 MHz (ss) | 3.7 MHz (25 %) |
| i_total | max 80 uA | 73.2 uA | 73.8 uA (ffh) | 6.2 uA (8 %) |
| cm_err | max 100 mV | 38 mV | 56 mV (ff, end of phi1) | 44 mV |
| cm_pm | min 60 deg | 93.0 deg | 92.6 deg (ss) | 32.6 deg |
| slew | min 20 V/us | 28.6 V/us | 25.8 V/us (ss) | 5.8 V/us (29 %) |
| noise | max 10 uV | 7.26 uV | 8.98 uV (ss) | 1.0 uV (10 %) |
| settle | max 130 ns | 92.4 ns | 110.4 ns (ss) | 19.6 ns (15 %) |
| vos_sigma (stretch) | max 2.0 mV | 1.49 mV (Pelgrom), 1.48 mV (MC) | (tt only: mismatch) | 0.5 mV (34 %) |
| swing | min 1.4 V | ~1.6 V | ~1.45..1.5 V (ss) | ~0.05..0.1 V |
| vos_mean | -1.0..1.0 mV | 0 (symmetric) +- 0.27 mV (30 samples) | (tt only) | 0.7 mV (2.7 standard errors) |
| vstress | max 3.3 V | 2.7 V + overshoot | (every corner alike) | ~0.6 V |
| drc, lvs | max 0 | 0 | (one layout) | - |
| ring | min 1 | 1 | (one layout) | - |
| pair_centroid | max 0.005 um | 0 (ABBA / BAAB: by construction) | (one layout) | 0.005 um |
| pair_sides | max 0 | 0 | (one layout) | - |
| mirror_alt | max 1 | 1 (alternating) | (one layout) | - |

Corners: tt, ss (125 C, cap_wcs), ssc (-40 C), ff (-40 C, cap_bcs), ffh (125 C), sf, fs; every
deck ran at all seven (sf and fs sit within 0.5 % of tt).

## 6. Not analysed

- Layout: the wiring of the folding nodes (it adds to the 0.155 pF behind the PM) and of the
  outputs (C_L) was left to the extraction; section 11 gives what it added and what it cost.
  The Monte Carlo rows (vos_mean, vos_sigma) are sampled before and after layout (their own
  mc condition); after layout each finger is an instance of its own and draws its own
  mismatch.
- The CMFB's charge injection in detail (the phi1 / phi2 difference of 15..35 mV, dummy
  switches, phi2d instead of phi2 for S3 and S4) and its start-up: from an arbitrary charge the
  SC CMFB converges over ~10 cycles (4 us); the cm_err bench starts from the charge balance's
  operating point, held by a servo over the first phi1 and phi2 (section 7).
- PSRR, CMRR, the offset's temperature drift, the bias network's start-up (a current-fed
  mirror needs none, with the bench's reference) and the reference current's tolerance (the
  block's currents scale with it: i_total is 14.75 x iref).
- Large-signal limits beyond the step rows: the input pair's linear range (2 I1 / gm1 ~ 0.11 V
  differential) only sets where slewing ends; the OTA never sees more than the 0.6 V
  differential kick of the phi2 edge.
- The bias branches' noise (common mode: rejected) and the CMFB switches' kT/C (common mode).

## 7. Benches (`benches/`; placeholders @LIBS@ @TEMP@ @VDD@ @DUT@ @DUTLINE@ @STRESS@ @CLOAD@)

Every bench drives the student's `ota` with the pins of `lab.tsv`; the 5 uA reference comes from
the bench's own supply, sunk into `iref`; vcm is 1.35 V. The phi2 network (Ci 2 pF from each
output to the opposite input, Cs 1 pF + 60 fF from each input to ground, CLOAD = 0.27 pF on each
output: the lab's `conditions`) scales its capacitors with the kit's MIM corner (cap_carea /
1.5 fF/um2: 1.1 at cap_wcs, 0.9 at cap_bcs), as cap_cmim would; without it fc at ss reads 9 %
high. A bench prints a figure only where its circuit holds (outputs near vcm, inp raising outp,
servos off their clamps); else a `NOTE` says what the outputs do, and the rows miss with it.
Run times on one core, the reference, over the seven corners:

| bench | what | results | run time |
|---|---|---|---|
| `dc` | open loop, clocks static in phi2, cms tied to cmg; a 100 V/V servo on the inputs sets vod, one on cmg holds the CM; the gain as the AC ratio vod/vx at 1 Hz in the operating points vod = 0 and +-1.4 V; sweeps of vod to +-2.0 V in 2 mV steps for swing | `gain`, `gain_swing` (dB), `swing` (V), `i_op` (A) | 1.6..3.6 s |
| `loop` | Tian's method (a voltage and a current injection, two AC runs a loop, 1 kHz..1 GHz): the DM loop in the phi2 network, probe at the inputs; the CM loop, probe between cms and cmg; one instance, the four runs taking turns by `alter`, so each loop is measured with the other closed | `pm`, `cm_pm` (deg), `fc`, `cm_fc` (Hz); writes `loop.txt` | 0.3..1.3 s |
| `step` | the phi2 network without switches, the bottom plates stepped by 2 V differential (vod -0.5 -> +0.5 V and back); step <= 0.2 ns, reltol 1e-5 | `slew` (V/s, the smaller sign, 30..70 %), `settle` (s, the slower sign, from the source edge to the last exit of the 0.1 % band); writes `step.txt` | 1.5..3.4 s |
| `noise` | open loop, DC held through 1 Gohm / 1 F; `.noise` input-referred to the differential source; the band integral by trapezoids on 500 points a decade (ngspice's own total moves with the grid and gave NaN for a low-gain circuit) | `noise` (V rms, 150 Hz..10 kHz), `noise_1k`, `noise_th` (V/rtHz at 1 kHz, 10 MHz); writes `noise.txt` | 0.3..1.1 s |
| `cm` | clocked at 2.5 MHz in the phi2 network, vod stepping +1, 0, -1, 0 V a period each, four times (6.6 us); a servo puts cmg at the charge balance over the first phi1 and phi2 and lets go; reltol 1e-5; `@STRESS@` | `cm_err` (V: the largest |vocm - vcm| at the ends of phi2 and phi1, last periods at +1 and -1 V), `i_total` (A, mean from vdd over the last 1.6 us), `vstress` (V) | 7..11 s |
| `vos` | the operating point of `dc` with vod servoed to 0, once per Monte Carlo sample (the kit's _mismatch sections and seed 1000 + k through @LIBS@) | `vos` (V, signed: the vinp - vinn that brings vod to 0) | 0.2..0.8 s |

**Why cm's vod alternates.** With vod held at +1 V for several periods and then at -1 V, a CMFB
with one sense capacitor open (the planted fault `cmfb_open`) recovers: the Cc plates keep their
charge, and in the steady state only the Csc pair, still symmetric, restores the common mode (30
mV at tt, a pass). The integrator's output moves every period; so does the bench's, and the
open tap then shows as a 341 mV error, with a `NOTE` that vocm moves 616 mV between vod = +1
and -1 V: the CMFB senses one output more than the other. A run twice as long moves cm_err by
0.02..0.25 mV over the corners.

**Plots** (`plots/`, drawn by the grader in each tt run folder after a check; `tests/plot.test`
reads every trace back from the SVG against the bench's data file):
- `loop.gp`: the DM and CM loop gains, magnitude and phase over 1 kHz..1 GHz, fc and cm_fc
  marked, each phase margin a bar from -180 deg to the phase at its crossover.
- `step.gp`: the rising and the falling step (vod and the ideal drive x Cs/Ci), and below them
  the error in % of the step with the +-0.1 % band and the settle time. The feedthrough kick at
  each edge (vod first jumps about 1 V the wrong way through Cs and Ci) shows there.
- `noise.gp`: the input-referred density, 150 Hz..10 MHz, the 150 Hz..10 kHz band shaded with
  its rms, noise_1k and the thermal floor marked.

**Sign and hold checks.** A DUT with its outputs swapped holds an operating point (an unstable
one that Newton finds) in every open-loop bench; `dc`, `vos`, `noise` and `loop` check the sign
of the gain and print no figure for it, so a swapped pin never passes.

## 8. Independent checks (`checks/`, run by `tests/benches.test` at tt and ss)

Each figure a bench gives is held to another analysis or method; each comparison also fails at
1.01 x its tolerance and passes at 0.99 x, and a set of deliberate errors (a factor of 2 on fc,
cm_fc, slew, i_total and noise, the gain 6 dB off, noise_1k over sqrt 2, settle taken from the
30 % crossing, cm_err sampled at the phases' starts, vos's sign flipped, pm given as a phase lag,
the better sample for the worse) must fail too. Agreement measured at tt / ss:

| figure | check | method | agreement | tolerance |
|---|---|---|---|---|
| gain | `gain_ac` | open loop, the DC held through a buffer, 1 Gohm and 1 F (the 1 Gohm straight across the 37 Mohm output would cost 0.32 dB); vod / vid at 1 Hz | 0.0014 / 0.0018 dB | 0.01 dB |
| gain | `gain_dc` | the slope of the open-loop DC transfer: vid swept +-20 uV in 0.5 uV steps, read where vod crosses 0 | 0.0001 / 0.0002 dB | 0.01 dB |
| gain_swing | `gain_ac` | the same AC gain with vod set to +-1.4 V by an offset (corrected once) | 0.0010 / 0.0008 dB | 0.01 dB |
| swing | `gain_ac` | the 70 dB crossing found by regula falsi on AC gains, each sign | 0.01 / 0.02 mV | 0.3 mV |
| pm, fc | `loop_break` | the loop cut at the inputs, driven there, the feedback nodes loaded by a replica OTA's inputs (without the replica fc reads 13 % high) | 0.0002 / 0.0003 deg; 2.4e-5 / 1.6e-5 | 0.01 deg; 2e-4 |
| cm_pm, cm_fc | `loop_break` | the CM loop cut between cms and cmg, cms loaded by a replica's cmg pin | 0.015 / 0.014 deg; 0.21 / 0.19 % | 0.05 deg; 0.5 % |
| i_total | `buffer` | the operating point's current (clocks static, the CM held) against the clocked average | 0.076 / 0.064 % | 0.5 % |
| cm_err | `cm_wave` + `cm_err.tcl` | bench cm's run again, wave.raw read in Tcl (`tests/checks/raw.tcl`): the phases' ends found from the clocks, vod's sign from the drive | 0.7 / 0.2 uV | 5 uV |
| slew, settle | `step_wave` + `step.tcl` | bench step's run again, read in Tcl: the edges from the drive, the 30 / 70 % crossings and the band's last exit found there | 3.5e-6 / 4.5e-6; 0.008 / 0.010 ns | 1e-4; 0.03 ns |
| noise, noise_1k, noise_th | `noise_cl` | the OTA as a unity-gain buffer: its output noise over its closed-loop gain, integrated in the check | 0.08 / 0.08 %; < 1e-5; 0.09 / 0.12 % | 0.5 %, 0.1 %, 0.5 % |
| noise_th | `noise_cl` | by hand from the operating point's gm: 2 x 8kT / (3 gm1) x (1 + gm_sink / gm1 + gm_top / gm1) | 14.0 / 15.7 % (the kit's PSP is noisier than the long-channel 2/3) | 30 % |
| vstress | `cm_wave` + `tests/checks/vstress.tcl` | wave.raw and ngspice's own expanded netlist read in Tcl, every MOS (shared with lab 1) | 3.6 uV / 0, the same worst device and pair, the same 32 devices | 0.1 mV |
| vos | `buffer` | seeds 1001 and 1002 at tt (-18.7 and -509.8 uV): minus vod of the OTA as a unity-gain buffer, from its operating point | 0.006 / 0.046 uV | 0.2 uV |

The replica loads matter: a loop cut at the inputs and left open there loses the inputs' gate
capacitance in the feedback factor. With the replica the cut agrees with Tian's at the
crossover; below 100 kHz it reads 3 dB more loop gain (the replica's outputs are held, so its
gates miss the Miller part of Cgd), which moves no figure. Checks `step_wave` and `cm_wave` are
control blocks only: the test renders benches step and cm and puts them in place of the benches'
own, so the circuit is the bench's and only the analysis's output differs (waveforms, no
measurement); it holds their tran lines to the benches'.

## 9. Measured: the reference through the grader (`zosdlab ref 2`)

`zosdlab ref 2` (every corner, before and after layout): 176 of 176 lines pass, 19 of 19 rows
(136 runs, 720..910 s of tool CPU). `datasheet.md` holds each row at its worst line, most of them
after layout (section 11 gives the post-layout lines and why they moved). Before layout, each
row at its worst corner against the hand analysis (section 5):

| row | limit | tt | worst (corner) | margin | hand, worst |
|---|---|---|---|---|---|
| gain | >= 75 dB | 81.32 | 80.90 (ff) | 5.90 dB | 81.0 (ff) |
| gain_swing | >= 70 dB | 78.33 | 75.29 (ss) | 5.29 dB | 75.5 (ss) |
| swing | >= 1.4 V | 1.724 | 1.533 (ss) | 0.133 V | ~1.45..1.5 (ss) |
| pm | >= 70 deg | 83.22 | 82.00 (ff) | 12.0 deg | 81.8 (ff) |
| fc | >= 15 MHz | 25.20 | 18.51 (ss) | 3.51 MHz (23 %) | 18.7 (ss) |
| i_total | <= 80 uA | 73.29 | 73.84 (ffh) | 6.16 uA | 73.8 (ffh) |
| cm_err | <= 100 mV | 21.14 | 30.26 (ff) | 69.7 mV | 56 (ff, in the switched integrator) |
| cm_pm | >= 60 deg | 93.07 | 92.66 (ss) | 32.7 deg | 92.6 (ss) |
| slew | >= 20 V/us | 28.57 | 25.75 (ss) | 5.75 V/us | 25.8 (ss) |
| noise | <= 10 uV | 7.193 | 8.874 (ss) | 1.13 uV | 8.98 (ss) |
| settle | <= 130 ns | 92.42 | 110.6 (ss) | 19.4 ns | 110.4 (ss) |
| vos_mean | -1..1 mV | -0.087 (30 samples) | - | 0.91 mV | 0 +- 0.27 |
| vos_sigma (stretch) | <= 2.0 mV | 1.223 (30 samples) | - | 0.78 mV | 1.49 (Pelgrom) |
| vstress | <= 3.3 V | 2.719 | 2.726 (ss) | 0.574 V | 2.7 + overshoot |

The thinnest margins: swing at ss (0.133 V, 9.5 %), noise at ss (1.13 uV, 11 %), i_total at
ffh (6.16 uA, 7.7 %). The worst vstress is the phi2b inverter (XIN), whose output overshoots a
rail by about 20 mV on phi2's edges. fc at ss reads 1 % under the pinned 18.75 MHz: the analysis
decks run at ngspice's default reltol, where the operating point stops ~1 mV off on the pair's
common source; the benches use reltol 1e-5 where it matters.

**Monte Carlo**, `zosdlab ref 2 --mc 30` (seeds 1001..1030, every bench a sample: 215 runs,
162 s wall, 484 s of tool CPU): 97 of 97 lines pass. Worst sample / mean / sigma at tt:

| row | worst | mean | sigma |
|---|---|---|---|
| gain | 81.13 dB | 81.31 | 0.11 |
| gain_swing | 78.10 dB | 78.33 | 0.11 |
| swing | 1.709 V | 1.725 | 0.008 |
| pm | 83.17 deg | 83.22 | 0.03 |
| fc | 23.95 MHz | 25.11 | 0.49 |
| i_total | 76.63 uA | 72.92 | 1.85 |
| cm_err | 58.02 mV | 23.52 | 13.3 |
| cm_pm | 92.22 deg | 93.26 | 0.58 |
| slew | 26.58 V/us | 28.31 | 0.70 |
| noise | 7.215 uV | 7.195 | 0.010 |
| settle | 98.62 ns | 93.20 | 2.22 |
| vos | -3.06 .. 2.25 mV | -0.087 | 1.223 |
| vstress | 2.719 V | 2.719 | 0.0003 |

Mismatch moves i_total (the reference's mirror MNB0 against the 14 tail and 7 top-source units:
sigma 2.5 %) and cm_err (the sinks on cmg and vbn, the sense capacitors) most: i_total's worst
sample keeps 3.4 uA, cm_err's 42 mV. vos_sigma is 1.22 mV with these seeds against the 1.48 mV
that `analysis/ota_mc.spice` found over 75 samples of other seeds: the first sizing gives 1.22 mV
with the grader's seeds too (a 30-sample sigma spreads +-13 %).

## 10. Faults and cases

Planted faults (`faults.tsv`; `zosdlab faults`, held by tests/tool/faults.test), each caught
by the rows of its family at tt:

| fault | edit | what misses |
|---|---|---|
| `cascode_short` | a 10/0.5 um rsil strip (a few ohms) from drain to source of each of the four cascodes | gain 43.2 dB (min 75), gain_swing 0.8 dB, swing 0 with a NOTE; the loop, the step and the noise still pass, as a folded cascode without cascodes is still an amplifier |
| `cmfb_open` | Ccn's output plate on a net of its own | cm_err 341 mV at tt (332..349 mV over the corners; max 100), with the NOTE that vocm moves 616 mV between vod = +1 and -1 V: the CMFB senses one output more than the other |

Layout faults, each caught at its family after layout (tt): `pair_broken` (layout: row Q1
drawn AABB AABB AABB, so M1's centroid sits 0.77 um left of the pair's centre and M2's 0.77 um
right: pair_centroid 1.54 um, pair_sides 2; DRC and LVS pass), `cascode_bridge` (lvs: a Metal2
bar across the first MNKp finger's drain and source strips, the layout form of cascode_short:
13 LVS errors, both tools), `cmfb_tap_open` (lvs: Ccn's output-plate tap left out, the layout
form of cmfb_open: LVS errors in both tools). Layout cases (`tests/cases/`, tests/layout.test,
through the build and the match kind): `pair_side` (6 M1 fingers then 6 M2 in each row: offset
9.24 um, sides 12: both pair rows miss), `mirror_grouped` (N1's four fp units, then its four fn:
run 4), `mirror_run2` (N1's first two units swapped: one run of 2, just past max 1). The match
kind's own fixtures, just inside and just past each limit (offset 0.0045 / 0.0052 um, sides 1,
run 2), are in tests/cases/match/.

Cases just inside and just past each limit, as real netlists (`tests/cases/sim`: edits of a
frozen copy of the reference; `tests/cases.test` grades each through the grader at tt, on its
bench's rows; the table with every sweep is in `tests/cases/sim/README.md`): 12 pairs, each
within 0.9..2.4 % of its limit.

| row | edit of the reference | inside | past |
|---|---|---|---|
| gain | nmos cascodes' L (1 um) | 0.53 um: 75.78 dB | 0.46 um: 74.31 dB |
| gain_swing | vbnc diode MNB3 (0.5/5 um) at L = 10 | W 0.52: 71.14 dB | 0.495: 69.24 dB |
| swing | vbpc diode MPB3 (1/4 um) at L = 10 | W 0.83: 1.431 V | 0.70: 1.370 V |
| pm | a cap_cmim from fp and fn to vss | 17.8 um square: 70.96 deg | 19.2: 69.25 deg |
| fc | the pair's L (0.5 um) | 1.45: 15.20 MHz | 1.53: 14.69 MHz |
| cm_pm | S4 0.3/10 and Cc 2 x 2 um, then Csc's side | 15 um: 61.01 deg | 16 um: 59.24 deg |
| slew | the tail at 10 units of W (and 10 sinks a side) | 8.2 um: 20.31 V/us | 7.95: 19.70 V/us |
| settle | the top sources at 5 units of W (and 10 sinks a side) | 7.0 um: 128.1 ns | 6.75: 132.2 ns |
| noise | the pair's W (120 um) | 62: 9.866 uV | 58.5: 10.16 uV |
| i_total | the vbpc branch k times (MNB2 4k/4, MPB3 k/4) | k = 5.5: 78.98 uA | 7: 80.93 uA |
| cm_err | the CMFB sinks' W (8 um) | 4.18: 98.09 mV | 4.08: 101.3 mV |
| vos_mean | MNCp's W alone (8 um), 30 samples | 7.585: -0.979 mV | 7.565: -1.024 mV |

Both settle cases also miss slew (settle is the slewing plus the linear tail, and the two limits
sit close); the gain_swing and swing pairs move both rows (one edge of one curve: the nmos side
for gain_swing, the pmos side for swing). cm_pm needs three changes at once: the reference's CM
loop has no pole of its own near its crossover. No netlist case for **vstress** (with a 2.7 V
supply only a node bootstrapped above VDD could pass 3.3 V; the reference's worst is 2.719 V) or
for vos_sigma (a stretch row; a pair at W 28 / 26 um gives 1.975 / 2.034 mV through the grader,
24 s more of CI): their bounds are held by the score cases of `tests/limits.tsv`, as every row's.

## 11. Layout (`ref/ota.tcl`, issue 10)

The floor plan is drawn in the script's header. Every device is a single finger of the kit's
generator, its gate contact towards a channel; the rows stand in pairs around their channels,
and each metal runs one way: Metal2 strips and gate stubs up and down, Metal3 buses across
(each S/D net a bus over its row, each gate net a bus in the channel), Metal4 trunks up and
down at the sides, Metal5 and TopMetal1 for the capacitors. A strip takes a Via2 where it
crosses its own net's bus, so a row's wiring is its bus list: no router.

- **The input pair** (rows Q1 and Q2 in their own n-well on cs, with an n+ ring tied to cs:
  the pair's bulk on its common source, as in ota.spice): Q1 = D A B B A A B B A A B B A D,
  Q2 = D B A A B B A A B B A A B D (A: M1, gate inp, drain fn; B: M2, gate inn, drain fp; D: a
  dummy, every terminal on cs). The two rows stand back to back, each with its own gate channel:
  rows facing one channel would put an inp stub over an inn stub in every column. Both
  centroids lie at (0, -27.64) um, 12 fingers of each, 6 of each on every side of both axes.
- **The mirrors**: P1 = D P T N T P T N B1 T P T N T P T D and P2 the same with P and N
  swapped (T: the tail MPT, P/N: the top sources MPSp/MPSn, B1/B2: MPB1/MPB2 as half-width
  units, all 8/2 um on vbp, facing one vbp channel); N1 = D P N P N P N P N D, N2 the same
  mirrored, N3 = D MNB1 P N Cp B0 Cn P N D and N4 = D MNB2 N P Cn B0 Cp N P D (the folding
  sinks on iref, the CMFB's sinks Cp/Cn on cmg and the reference's diode MNB0 in the middle;
  units of one column share their gate net, so the stubs of a channel's two rows never cross).
  The cascodes (PK: 16 pmos fingers of 7/1 and MPB3; NK: 8 nmos fingers of 7/1 and MNB3)
  alternate p n p n | n p n p across one channel (vbpc above vbnc).
- **Dummies** at each end of every matched row: 4 on the pair, 4 on the top sources, 8 on the
  sinks. They are in ota.spice (XMDQ, XMDT, XMDN, every terminal on the row's rail), so that
  both LVS tools pair them; the pre-layout figures moved by < 0.1 % with them.
- **Twin nets alike**: the p nets' trunks on the left mirror the n nets' on the right, and where
  a p net and its n twin share rows the second row takes their buses in the other order.
  Extracted wiring capacitance of each twin pair (fF): outp/outn 66.9/67.4, fp/fn 134.7/135.9,
  tp/tn 71.2/74.8, inp/inn 30.5/28.5, ap/an 11.6/12.2, bp/bn 7.8/8.1 (with both rows in one
  order, fp/fn read 139.5/129.0 and tp/tn 76.5/68.8).
- **Rings**: one hv p+ ring round every MOS, tied to vss where each vss bus crosses its sides,
  with p+ tap strips across it between the back-to-back nmos rows (LU.b: no n+ Activ farther
  than 20 um from a tie; without them 13 violations in the middle of N1..N4); an n+ ring round
  each n-well (the top sources', the cascodes' and the CMFB switches' on vdd, the pair's on cs).
  Ring centre lines 1.4 um from the nearest Activ inside, rows back to back 1.4 um (pmos) and
  1.5 um (nmos, with the tap strip) apart: ThickGateOx 0.86 um apart or merged (TGO.e).
- **The CMFB's capacitors** below the ring: top plates (TopMetal1) on the outputs and on ap, an;
  bottom plates (Metal5) on cms, bp, bn, as ota.spice lists them (top plate first; LVS compares
  the plates). The kit's model has a 55 mOhm series resistor at the top plate: put on cms and bp,
  beside their gigaohm bias paths in check loop_break, it left that check's operating point
  unsolved at ss. The Metal5 plate's capacitance to the substrate is under 1 fF here, so the
  choice of side costs nothing.
- **Size**: 77.6 x 144.8 um, 11 236 um2 (Magic's bounding box; KLayout's 11 257 um2, +0.19 %:
  the ThickGateOx Magic writes above the top ring); 144 devices.

**Sign-off** (`zosdlab ref 2`): **drc** 0 with the antenna rules, **lvs** 0 in KLayout and in
netgen (pins by name), **ring** 1, **pair_centroid** 0 um (the hand count from the script's own
numbers agrees: tests/layout.test), **pair_sides** 0, **mirror_alt** 1.

**Extraction**: Magic with extresist (tolerance 10) gives 1018 wiring resistors and 197
capacitors. 269 of the resistors are below 1 ohm (via arrays and wide buses cut into pieces, the
smallest 1 milliohm); the grader shorts them (lib/zosdlab/checks/extract.tcl, `Short`), 749
remain. With them the dc bench's sweep took 190..240 s a corner and, at tt, failed to converge at
vod = -1.18 V (swing read 1.176 V); shorted, 18..20 s, and the sweep follows the schematic's
within 2 mV. At the currents here 1 ohm drops under 0.1 mV.

**Pre and post layout**, every corner (`zosdlab ref 2`, 176 of 176 lines pass; post - pre):

| row | pre tt | post tt | worst post (corner) | post - pre | why |
|---|---|---|---|---|---|
| gain | 81.32 dB | 81.29 | 80.88 (ff) | -0.03 dB | by hand -0.034 dB (tests/post.test): the folding wiring's IR drop (0.55 mV) takes Vds from the sinks, the dc bench's rshunt on the ~29 extra nodes of each output, the 1.9 ohm between the pair's sources |
| gain_swing | 78.33 dB | 78.30 | 75.22 (ss) | -0.03..-0.07 dB | the IR drop of the supply and folding wiring takes ~2 mV of headroom |
| swing | 1.724 V | 1.722 | 1.531 (ss) | -2 mV | as gain_swing |
| pm | 83.22 deg | 79.67 | 78.19 (ff) | -3.3..-3.8 deg | the folding nodes' 132 fF of wiring and 16 fF of unshared drain junction halve their pole (248 -> 127 MHz by hand) |
| fc | 25.20 MHz | 22.64 | 16.75 (ss) | -9.5..-11 % | 81 fF of wiring and 10 fF of junction on each output (outp-outn counted twice, a third of it coupling to the other side's cascode sources), 35 fF on each input: by hand 22.66 MHz at tt (tests/post.test, within 1 %) |
| i_total | 73.29 uA | 73.37 | 73.92 (ffh) | +0.1 % | the supply wiring's IR drop between the mirrors' diodes and their units (not isolated further) |
| cm_err | 21.16 mV | 17.83 | 23.21 (ss) | -16..+13 mV | the switched nodes' wiring (8..12 fF beside Csc's ~40 fF) moves the CMFB's charge balance; ff 30.2 -> 14.5, ss 10.3 -> 23.2 |
| cm_pm | 93.07 deg | 95.96 | 95.42 (ss) | +2.8..+3.1 deg | wiring on cms and cmg adds to the divider's C |
| slew | 28.57 V/us | 25.49 | 23.19 (ss) | -10..-11.5 % | the outputs' and folding nodes' wiring C charged by the same currents |
| noise | 7.193 uV | 7.191 | 8.873 (ss) | -0.02 % | flicker of the devices; the wiring's thermal noise is far below |
| settle | 92.42 ns | 94.88 | 113.3 (ss) | +2.4..+2.9 % | the slower slew, partly made up in the linear tail |
| vstress | 2.719 V | 2.739 | 2.751 (ss) | +15..+25 mV | the phi2b inverter's edge overshoot, with the wiring's R in its path |
| vos_mean | -0.087 mV | 0.261 | 0.261 (tt, 30 samples) | +0.35 mV | sampling: the samples' standard error is 0.23 mV, and the layout's own offset (bench vos at tt without mismatch) is 1.4 uV |
| vos_sigma (stretch) | 1.223 mV | 1.239 | 1.239 (tt, 30 samples) | +1.3 % | the same seeds drawn over 144 finger instances instead of 88 devices; a 30-sample sigma spreads +-13 % |

**Independent checks of the layout**: tests/layout.test counts the pair's fingers by hand from
the script's own numbers (patterns, pitch, row arithmetic: both centroids at (0, -27.64) um, 12
fingers each) and holds match_check.py's offset, sides and centroid position to it, the mirrors'
runs likewise, and KLayout's bounding box to Magic's (within 1 %). tests/post.test predicts the
post-layout fc and gain at tt by hand from the extracted netlist: fc 22.66 MHz against 22.64
measured (the change within 25 % of the hand's: k = 1.009; the extracted C doubled gives k =
0.54 and misses), gain -0.034 dB against -0.028 dB (k = 0.83 within 0.5..2). A third of that gain
change is the dc bench's rshunt (1e12 ohm on every node: on the schematic < 0.001 dB, on the ~29
extra nodes of each extracted output 0.0096 dB), harmless against the 5.9 dB margin.

The thinnest margins after layout: fc at ss (16.75 MHz, 1.75 MHz over 15: 11.7 %), swing at ss
(0.131 V, 9.4 %), noise at ss (1.13 uV, 11 %), i_total at ffh (6.08 uA, 7.6 %). `zosdlab ref 2`
takes 136 runs, 720..910 s of tool CPU (140 s wall on 6 cores); a post-layout cm run takes ~60 s
against 10 s before layout. CI (tests/ref.test) checks ss before and after layout (the lab's post
corner, where those margins are; tt before layout is benches.test's and plot.test's, after it
post.test's loop and dc); the committed datasheet.md is every corner.

