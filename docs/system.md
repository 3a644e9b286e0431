# The system every lab serves

One plan, fixed at the first milestone, that every lab's hand analysis starts from. A lab
that needs a figure of another lab takes it from here, not from its own guess.

## Converter
- 2-1 cascaded (MASH) switched-capacitor delta-sigma modulator, fully differential,
  bottom-plate sampled, 1-bit quantizer in each stage (the seed's architecture).
- VDD = 2.7 V (one supply); VCM = VDD / 2 = 1.35 V.
- fs = 2.5 MHz (T = 400 ns), OSR = 125, signal band fb = fs / (2 OSR) = 10 kHz.
- References VREFP = 1.85 V, VREFN = 0.85 V: the 1-bit DAC feeds +-VREF = +-1.0 V
  differential. Full scale (0 dBFS) is a differential sine of 1.0 V amplitude (2 Vpp
  differential; each input swings 0.85..1.85 V). The mission's "1 Vpp differential" is
  -6 dBFS (each input 1.1..1.6 V).

## Clock (lab 4 makes it)
- Two non-overlapping phases phi1 (sample) and phi2 (integrate) with delayed phases phi1d
  and phi2d (bottom-plate sampling: the phi1 / phi2 switches at the capacitor's
  virtual-ground side open first). The gap is measured from a delayed phase's fall to the
  other phase's rise: at least 5 ns at every corner (about 10 ns at tt); the delay of
  phi1d / phi2d at least 1.5 ns (about 3.3 ns at tt); each phase high at least 175 ns
  (about 185 ns at tt, 179 ns at ss). Gates of thick oxide are fastest at ff, -40 C (the
  gap is smallest there), and ffh is slower than tt. Lab 4's README has the figures.
- In the benches until lab 4 exists: 400 ns period, 1 ns edges, phi1 high 10.5-189.5 ns,
  phi2 high 210.5-389.5 ns, phi1d / phi2d 4 ns later.

## Bias
- Each block that needs a bias takes one reference current at its own pin from the bench
  (lab 2's OTA: 5 uA at `iref`; lab 3's comparator: 2 uA at `ibias`); the bench's
  reference current is not counted in the block's supply current.

## First integrator (lab 5; the OTA is lab 2's, the input switch lab 1's)
- Per side: Cs = 1.0 pF sampling capacitor (also the DAC capacitor: in phi2 its bottom
  plate goes to VREFP or VREFN), Ci = 2.0 pF integrating capacitor: gain
  g1 = Cs / Ci = 0.5.
- Integrating phase (phi2): feedback factor beta = Ci / (Ci + Cs + Cp_in) with
  Cp_in ~ 0.15 pF (OTA input, switches, wiring) = 0.635; load per side = the next
  stage's sampling capacitor Cs2 = 0.25 pF + Cp_out ~ 0.1 pF + Ci in series with
  (Cs + Cp_in) = 0.73 pF: about 1.08 pF. With lab 6's timing Cs2 samples x1 in phi1, so
  the real phi2 load is 0.83 pF: settling is graded with Cs2 on (1.08 pF, the slower
  case), noise is budgeted with 0.83 pF (the wider noise bandwidth).
- Largest step the integrator makes: g1 x (vin - vdac) with |vin| <= 1 V and
  |vdac| = 1 V: 1.0 V differential (0.5 V per side).
- Output swing the OTA must give with its gain at its limit: +-1.4 V differential (each
  output 0.65..2.05 V). Lab 6's loop puts integrator 1's output at 1.36 V differential at
  -6 dBFS (1.47 V at -4 dBFS): the modulator's usable range ends where the OTA's does.
- Settling: the step to 0.1 % within 150 ns of the phase (at least 175 ns high, lab 4).

## Later stages (lab 6)
- Stage 1 second integrator: Cs2 = 0.25 pF, Ci2 = 0.5 pF (g2 = 0.5). Stage 2 (first
  order): Cs3 = 0.25 pF, Ci3 = 0.5 pF. Its kT/C is shaped by the first integrator's gain
  in band, so a quarter of Cs costs a fraction of a dB.
- The comparators (lab 3) decide at the end of phi1 of each stage; their decisions set the
  DAC switches of the next phi2.
- The 16x8 register file (lab 7) is the neighbour that receives the decimated words
  (one write port at the decimated rate, one read port), on hv devices for low standby
  leakage.

## Devices
- sg13_hv_nmos and sg13_hv_pmos (thick oxide, 3.3 V rating on |Vgs|, |Vgd| and |Vds|),
  cap_cmim (about 1.5 fF/um2), rppd. hv L >= 0.45 um (nmos), 0.40 um (pmos).
- Kit numbers used by every lab at tt, 27 C (the test vehicle's README, tests/labs/9-branch, once
  lab 5's spine): Cox = 4.65 fF/um2,
  Vt0(n) = 0.654 V, body-effect gamma ~ 0.46 V^0.5 with 2 phiF ~ 0.85 V,
  un Cox ~ 140 uA/V2. Further coefficients are pinned by each lab's analysis decks
  (`labs/<n>-<name>/analysis/`, listed with their figures in `analysis/pinned.tsv`).
