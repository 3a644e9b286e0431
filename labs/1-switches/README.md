# Lab 1: switches

Three switch cells, each around the same main device SW, `sg13_hv_nmos` W/L = 6/0.6 um, the
input switch S1 of lab 5's integrator. Students plot the on-conductance against the input at VDD
1.5 V and 2.7 V (`plots/gds.gp`: the student's curves over the reference's) and see the plain
switch's dead zone, the bootstrapped switch's body-effect slope and the compensated switch's
flat line. Files: `spec.tsv` (rows), `lab.tsv` (settings), `ref/` (the reference: netlist and
Magic layout script), `stub/` (what `zosdlab fetch 1` copies), `benches/` (the grader's
benches), `checks/` (independent checks), `plots/`, `faults.tsv` (planted faults), `tests/`,
`analysis/` (the decks of the hand analysis below; `analysis/long/` holds the prototype benches
that take from 1 s to 12 min and are not pinned).

## 1. Block

Top cell `switches` (`switches.spice`, `switches.tcl`), pins `vdd_boot vdd_comp vss phi in_plain
out_plain in_boot out_boot in_comp out_comp`: three cells `sw_plain` (pins `in out phi vss`),
`sw_boot` and `sw_comp` (pins `in out phi vdd vss`), one shared clock `phi` (high = on), one 2.7
V supply that reaches each drawing cell through a pin of its own (`vdd_boot`, `vdd_comp`), so
that a bench measures each cell's own current. All clocking and bootstrapping is inside the
cells, in hv devices; the bench gives the supply, the clock and the inputs. No cell needs a bias
current.

- **sw_plain**: SW with its gate on `phi`. Why: the lesson. At 2.7 V it stops conducting at
  1.64..1.80 V (below the top of full scale, 1.85 V); at 1.5 V it is dead above 0.62..0.79 V.
- **sw_boot**: SW's gate held one supply above the input while on (Abo and Gray's bootstrap),
  from a 0.49 pF cap_cmim Cb charged to VDD in the off phase. Two changes keep every device
  inside 3.3 V with the input anywhere in 0..VDD: Cb's bottom plate b follows the input through
  a transmission gate (not through an nmos driven by the boosted gate), so at turn-off b is
  pulled to ground *first* and the gate comes down with it to about VDD before anything pulls it
  to ground; and the gate pull-down M7 (gate at VDD) has its source on a clock `n7` that is at
  VDD while the switch is on, so it holds |Vds| = g - VDD = vin, not vin + VDD.
- **sw_comp**: the body-effect-compensated switch (below), built on the same skeleton.

### Which circuit is "the body-effect-compensated switch", and why

The seed (Fig. 2, eq. 2.a-2.e; the OCR writes Vin as "V_m" and Vt(Vin) as "V_m(V_m)") drives
SW's gate to VG = VDD + Vy with Vy = Vin + Vt(Vin) + VA: Vy is the gate of a diode-connected
device MD whose source sits on the switch's input and whose body is SW's, fed by a current I_D
(VA = sqrt(I_D / (0.5 un Cox W/L))). Then ron = 1 / (un Cox W/L (VDD + VA)) (2.e): no Vt, no
input. Fig. 3 (the complete circuit) is not readable in the text; the text says only that MD's
source is tied to SW so that ron is first-order independent of the input, and that MD's current
source must sit above a bias V_B.

Taken literally it breaks the hv rating: Vgs(SW) = VDD + Vt(vin) + VA = 2.7 + 0.65..1.12 + VA,
3.35 V at vin = 0 and 3.8 V at vin = VDD before VA, and MD's current source must feed a node at
vin + Vgs(MD), up to 3.85 V, above the only supply. We keep the seed's principle (MD, with SW's
length and body, adds its own threshold at the input's potential to the gate) and subtract a
replica of it:

    off phase (phi low)                       on phase (phi high)
    b1 = 0, t1 = VDD (Cb1 charged)            b1 = in (transmission gate), t1 = in + VDD
    MP (pmos, Vsg = Cb1) feeds y              MP feeds y from the floating supply t1
    MD diode y -> b1 = 0: y = VR = Vgs_MD(0)  MD diode y -> b1 = in: y = in + Vgs_MD(in)
    Cb2 charged: t2 = VDD, bottom y = VR      g = t2 = y + (VDD - VR)
    g = 0 (M7 to n7 = 0)                        = in + VDD + [Vgs_MD(in) - Vgs_MD(0)]
                                                = in + VDD + dVt(in)

So Vgs(SW) = VDD + dVt(vin) and Vov(SW) = VDD - Vt0, the same at every input: eq. 2.e with VDD -
Vt0 in place of VDD + VA, and Vgs(SW) <= 2.7 + 0.47 = 3.17 V at vin = VDD (0.51 V at ss: 3.21 V
ideal, 3.09 V in the cell after charge sharing). The replica is MD itself: its source is b1,
which is ground in the off phase and the input in the on phase, so VR matches exactly (same
device, same current within the droop of Cb1), with no separate MR and no bias pin. MD's current
comes from a rail the cell makes from VDD: t1, the top of a second bootstrap capacitor Cb1 (1
pF) whose bottom b1 follows the input, through a long pmos MP whose Vsg is Cb1's voltage (no
bias network: 5.4 uA at tt, 3.9..7.1 uA over ss..ff at Vsg = 2.7 V, `pmos_mp.spice`). A 75 fF Ck
from y to b1 lifts y with b1 at turn-on, so that MP never sees t1 - y above 3.3 V. This is the
circuit we call "the body-effect-compensated switch" from here on; the diode device MD and eq.
2.a-2.e are the seed's, the replica subtraction and the floating supply are what 3.3 V on one
2.7 V supply asks for.

### Clocking inside the cells (from `phi` only)

phib = not phi; phidd = phi delayed ~1 ns (0.6..1.4 ns over the corners: two slow inverters, L =
1 um, and a buffer); ten = phi and phidd (the transmission gate opens late, closes first); n7 =
phi or phidd (up first, down last: M7's source and the gate of M9a); sw_comp adds pls = phi and
not phidd (a ~1 ns start pulse). Turn-on: n7 up, M9a (boot) or the pulse (comp) pulls MPT's gate
low, MPT connects the charged top plate to g (g -> ~VDD), then ten puts the bottom plate on the
input and g rides up. Turn-off: ten down, the bottom plate goes to ground and takes g down by
vin, then n7 falls and M7 pulls g from ~VDD to ground.

**MPT's gate in sw_comp, after layout.** In the milestone's prototype M9b held MPT's gate p on
y (as M9b holds it on b in sw_boot). The start pulse then pulled y, Cb2's bottom plate, from VR
to ~0.1 V at every turn-on, and MP (~1 uA at VDD 1.5 V) had to lift y back before it could add
dVt. Before layout that fit in the phase; after layout (~25 fF more on y, g and t2) it did not:
gmin15_comp fell to 1.4 uS at tt and MP saw t1 - y = 3.50 V at turn-on (vstress). Now M9b holds
p on a node q that two small devices tie to the input (TQn, gate phidd; TQp, gate pls), never
during the start pulse (so the pulse has no path from the input to ground) and always while b1
falls at turn-off (so p follows the input down and MPT's |Vgs| stays within SW's own). y keeps
its charge: after layout gmin15_comp is 631 uS at ss, vstress 3.03 V. Rejected on the way (post
layout, ss): M9b weakened but still on y (139 uS), p on b1 (MPT at 3.59 V at turn-off), p
straight on the input (370-420 fC a cycle drawn from the input during the pulse).

## 2. First sizing

Prototype netlists: inside `analysis/proto_boot.spice` and `analysis/proto_comp.spice`
(self-contained). The reference (`ref/switches.spice`) is the prototype with the changes the
layout asked for (column "reference", each with its reason in the netlist's comments; section 10
has the figures). Logic in both cells: INV 1/1 n + 2/1 p; two slow inverters 0.5/1 n + 1/1 p
(prototype L = 2); INV 1/0.45 + 2/0.4 -> phidd; NAND2 (2/0.45 n, 1/0.4 p) + INV -> ten, tenb;
NOR2 (1/0.45 n, 4/0.4 p) + INV 2/0.45 + 4/0.4 -> n7 (20 devices). W/L in um, ng = 1, m = 1.

| cell | device | type | W/L (prototype) | reference | role |
|---|---|---|---|---|---|
| all | SW | hv nmos | 6/0.6 | | the switch, in -> out, body vss |
| boot | Cb | cap_cmim | 18 x 18 (0.49 pF) | | bootstrap capacitor t - b |
| boot | MC | hv pmos, well t | 1/0.4 | | charges t to VDD while g is low |
| boot | MBd | hv nmos | 2/0.45 | 1/0.45 | b to ground, gate tenb (first at turn-off); slower, so that g and p follow b down (M9b's Vgs at ssc 3.25 -> 3.12 V) |
| boot | TG | hv nmos + pmos | 2/0.45 + 4/0.4 | | b to the input while on (ten, tenb; pmos well VDD) |
| boot | MPT | hv pmos, well t | 2/0.4 | | t to g while on, gate p |
| boot | M5 | hv pmos, well t | 0.5/0.4 | 2/0.4 | p up to VDD when g falls (MPT off before M7 drains t) |
| boot | M9a, M9b | hv nmos | 1/0.45 each | M9a 0.5/0.45 | p to b: gate n7 (start), gate g (keeps p = b when b > VDD - Vt) |
| boot | M7 | hv nmos | 2/0.45 | | g to n7, gate VDD |
| comp | Cb1 | cap_cmim | 25.8 x 25.8 (1.0 pF) | | floating supply t1 - b1 for MD's current |
| comp | MC1 | hv pmos, well t1 | 1/0.4 | | charges t1 to VDD while g is low |
| comp | MBd1, TG | as boot | 2/0.45; 2/0.45 + 4/0.4 | | b1 to ground off, to the input on |
| comp | MP | hv pmos, well t1 | 1/10 | | MD's current, Vsg = Cb1's voltage: ~5 uA at tt |
| comp | MD | hv nmos | 2/0.6 | | the seed's diode: gate = drain = y, source b1, body vss |
| comp | Ck | cap_cmim | 7 x 7 (75 fF) | | y follows b1 at turn-on (MP's Vds < 3.3 V) |
| comp | Cb2 | cap_cmim | 18 x 18 (0.49 pF) | | level shift t2 - y, charged to VDD - VR |
| comp | MC2, MPT, M5 | hv pmos, well t2 | 1/0.4, 2/0.4, 0.5/0.4 | MC2 0.5/0.4, MPT 1/0.4 | as boot, on t2; smaller: less load on g and t2, which MP lifts with y |
| comp | M9b | hv nmos | 1/0.45 | | p to y, gate g (reference: p to q) |
| comp | TQn, TQp | hv nmos + pmos | - | 0.5/0.45 + 2/0.4 | q to the input: gates phidd and pls (section 1, "MPT's gate in sw_comp") |
| comp | M9c, M9a | hv nmos | 2/0.45 each | | start pulse: p to ground through M9c (gate VDD, a cascode: p reaches 3.8 V) and M9a (gate pls) |
| comp | pulse NOR | hv nmos + pmos | 1/0.45, 4/0.4 | | pls = phi and not phidd |
| comp | M7 | hv nmos | 2/0.45 | 1/0.45 | g to n7, gate VDD |

Why these sizes: Cb, Cb2 ~ 25 x the gate load (SW's 17 fF of W L Cox plus ~10 fF of junctions),
so charge sharing costs ~4 % of VDD; MD at SW's length so that its threshold tracks SW's (dVt is
a long-channel body effect; short-channel terms differ with L); MP long so that its current
hardly depends on its Vds; Cb1 so that MP's current (3.9..7.1 uA for 180 ns) droops t1 by < 0.9
V and MP stays saturated; Ck = 75 fF is the trade found in the prototype: 10 x 10 um keeps MP at
3.0 V but slows the lift of y at VDD 1.5 V (g at 1.5 V falls to 0.78 mS at tt, 0.40 mS at ss), 7
x 7 um gives 1.17 / 0.63 mS with MP at 3.18 V worst. Area: MIM ~1040 um2 (comp), ~320 um2
(boot), plus 40 and 30 hv MOS (the reference; the prototype's comp had 38).

## 3. Hand analysis and limits

Kit numbers (docs/system.md, tt, 27 C): Cox = 4.65 fF/um2, un Cox ~ 140 uA/V2, Vt0 = 0.654 V, 2
phiF = 0.85 V; our body-effect coefficient gamma = 0.48 V^0.5 (`body.spice`: dVt at a constant 2
uA in a 2/0.6 device; 0.45..0.53 over the corners). dVt(vin) = gamma (sqrt(0.85 + vin) -
sqrt(0.85)) = 0.185 / 0.271 / 0.349 / 0.468 V at vin = 0.85 / 1.35 / 1.85 / 2.7 V (sim, tt).
"Conductance" is the end-of-phase conductance (drain 10 mV above source, averaged over 150..190
ns of the on-phase) of the clocked cell, the quantity bench `gsweep` measures; 40 uS
= Cs / 25 ns is the conductance below which a 1 pF sampling capacitor no longer settles to 0.1 %
(6.9 tau) in the 175 ns track window. Worst corner: the corner where the figure is closest to
its limit.

- **ron_plain**: vin = 1.35 V, gate 2.7 V: Vt = 0.654 + 0.271 = 0.925 V, Vov = 2.7 - 1.35 -
  0.925 = 0.425 V, ron = 1 / (140u x 10 x 0.425) = 1.68 kohm (sim 1.58 kohm, `gon_plain.spice`).
  ss, 125 C: mobility x (398/300)^-1.5 = 0.65 with the Vt shifts cancelling: 2.6 kohm (sim 2.51
  kohm). **Limit max 3.0 kohm**, lab 5's limit on the same device: 1.2 x the worst corner; the
  bootstrapped or compensated cell drawn in its place (0.4..0.7 kohm) passes too, a quarter
  width misses (5.39 kohm at tt in lab 5's spine).
- **dead_plain**: at VDD 1.5 V the plain switch conducts while Vov = 1.5 - vin - Vt(vin) > 40u /
  (140u x 10) = 0.03 V: vin + 0.48 sqrt(0.85 + vin) = 1.5 - 0.03 - 0.654 + 0.443 = 1.26 gives
  vin = 0.67 V, a dead zone 0.83 V wide (sim 0.81 V at tt; 0.71 V at ffh, the narrowest: hot,
  fast Vt; 0.88 V at ssc). Sense min: the lesson is that a plain switch has one. **Limit min 0.5
  V**: 0.21 V below the narrowest corner; a bootstrapped, compensated or transmission-gate cell
  drawn as `sw_plain` shows 0 V and misses. At 2.7 V the same sum puts the cut-off at 1.69 V
  (sim 1.64..1.80 V): the plain switch cannot sample the top of full scale (1.85 V), its
  flatness over 0.85..1.85 V is 100 % at every corner (`long/gsweep_plain_2v7`: 99.98 %), so it
  has no flatness row (it would be a constant miss).
- **thd_plain**: bench `thd`: both sides of a fully differential bottom-plate
  track-and-hold, S1 = the cell on phi1d, Cs = 1 pF cap_cmim, S2 = plain 6/0.6 to vcm on phi1, 1
  Vpp differential (1.1..1.6 V per side), fin = fs/256 = 9.766 kHz, N = 256; the sample is the
  charge Cs gives an ideal integrator in phi2 (cbot to vcm, ctop to a virtual ground), as lab
  5's integrator takes it. The tracking lag is tau(v) dv/dt, tau = Cs (ron1(v) + ron2); its even
  part tau2 = (tau(1.6) + tau(1.1))/2 - tau(1.35) gives HD3 = w tau2 / 4 (HD2 cancels
  differentially): -91.7 dBc at tt, -82.8 dBc at ssc (`thd_lag.spice`; the plain switch has only
  0.08..0.15 V of overdrive at 1.6 V). Simulated (`long/thd_plain`, the full circuit): -85.4 dBc
  at tt; -82.6 (ssc), -86.2 (ss), -83.7 (ff), -87.2 dBc (ffh): the split of S2's channel charge,
  which follows ron1(v), adds to the lag at ff. **Limit max -76 dBc**: 6.6 dB from ssc. (The
  plain switch meets the binding -70 dBc at 1 Vpp in band; it cannot at full scale, where it
  cuts off.)
- **ron_boot**: lossless bootstrap, Vgs = VDD: Vov = 2.7 - 0.925 = 1.775 V, ron = 1 / (140u x 10
  x 1.775) = 0.40 kohm (ideal drive 0.413 kohm, `gdrive.spice`); charge sharing between Cb and
  the gate load (~30 fF of 490 fF) and the load's growth with vin take ~4 %: cell 0.432 kohm at
  tt, 0.675 kohm at ss (`long/gsweep_boot_2v7`; the 1.85 V point of `proto_boot` agrees: 0.46 /
  0.72 kohm). **Limit max 0.85 kohm**: 1.26 x ss; the plain switch misses, and so does a
  bootstrap with a quarter of Cb at ss (k = 0.8, Vgs ~ 2.17 V: ron x 1.34 = 0.90 kohm).
- **flat_boot**: g ~ (VDD k - Vt0 - dVt(vin)), k ~ 0.96: over 0.85..1.85 V dVt rises 0.165 V
  against Vov(0.85) = 2.59 - 0.654 - 0.185 = 1.75 V: 1 - gmin/gmax = 9.4 % by square law; ideal
  drive 9.8 % (tt), 11.0 % (ssc); the cell 11.0 % at tt, 12.2 % at ssc (the gate load grows with
  vin, so k falls by ~Cp/Cb per volt). **Limit max 15 %**: 2.8 points (19 %) above ssc; the
  plain switch (100 %) misses; a bootstrap that only reaches Vgs ~ 2 V (14 % by square law, plus
  the cell's ~1.5 points) lands at the limit.
- **gmin15_boot**: VDD 1.5 V, lowest at vin = 1.5 V: Vt(1.5) = 0.654 + 0.293 = 0.947 V, Vov =
  1.44 - 0.947 = 0.49 V, g = 140u x 10 x 0.49 = 690 uS (ideal 837 uS; cell 715 uS at tt). ss: x
  0.65 = 450 uS (cell 454 uS). **Limit min 350 uS**: 23 % below ss; the plain switch (0 uS)
  misses.
- **thd_boot**: the lag term with a flat ron is below -160 dBc (`thd_lag.spice` prints its even
  part as numerical noise, -185 dBc); the whole circuit with the prototype cell (`long/
  thd_boot`) gives -142.0 dBc at tt and -141.9 dBc at ssc (short form, N = 32, fs/32): the
  simulator's floor. **Limit max -100 dBc**: 40 dB from the floor, and the plain switch
  (-82.6..-87.2 dBc) misses by 13 dB or more, so the row checks that S1 is bootstrapped.
- **ton_boot**: turn-on is logic: phidd's delay (~2 ns) then the transmission gate charging the
  bottom-plate node (~30 fF, ~2 kohm): 2.7 ns at tt, 3.7 ns at ss (`proto_boot.spice`, input
  1.85 V). **Limit max 6 ns**: 1.6 x ss, a few % of the 175 ns track window.
- **idd_boot**: per cycle VDD refills Cb with the gate charge (~30 fF x 2.7 V = 81 fC) and
  swings ~120 fF of logic (324 fC) plus the slow inverters' crowbar: ~0.4 pC x 2.5 MHz = 1.0 uA
  (sim 1.21 uA at tt, 1.38 uA at ffh). **Limit max 2.0 uA**: 0.62 uA (31 %) above ffh.
- **ron_comp**: Vov = k VDD - Vt0 + (VA(on) - VA(off)) ~ 2.59 - 0.654 = 1.94 V, ron = 1 / (140u
  x 10 x 1.94) = 0.37 kohm (ideal drive 0.380 kohm); cell 0.396 kohm at tt, 0.603 kohm at ss
  (`long/gsweep_comp_2v7`; `proto_comp` at 1.85 V: 0.41 / 0.62 kohm). **Limit max 0.75 kohm**:
  1.24 x ss.
- **flat_comp**: with Vov constant the square law leaves nothing; what remains is mobility: the
  depletion charge grows with the source-bulk voltage, so the vertical field does and un falls,
  4.4 %/V with an ideal drive (`gdrive.spice`, tt; 5.9 % at ssc), plus ~0.7 point from Cb1's
  droop and Cb2's charge sharing: cell 5.1 % at tt, 6.4 % at ssc. **Limit max 8 %**: 1.6 points
  (20 %) above ssc; the bootstrapped cell (10.1..12.2 % over the corners) misses at every
  corner, so the row checks that the compensation works.
- **gmin15_comp**: VDD 1.5 V: Vov ~ 1.44 - 0.654 = 0.79 V at every input, g = 140u x 10 x 0.79 =
  1.1 mS (ideal 1.31 mS); the cell 1.17 mS at tt, 0.63 mS at ss: MP's current falls 5.4 x at 1.5
  V (1.0 uA at Vsg = 1.5 V against 5.4 uA at 2.7 V, `pmos_mp.spice`), so the lift of y takes
  most of the phase (ton ~ 140 ns at 1.5 V) and the ss figure is short of its ideal 0.85 mS.
  **Limit min 500 uS**: 20 % below ss.
- **thd_th** (binding, mission -70 dBc at 1 Vpp differential): the compensated switch makes ron
  flatter still, so the lag term is below -160 dBc as for sw_boot; the whole circuit with the
  prototype cell: -140.8 dBc at tt in band (`long/thd_comp`), -140.3 / -144.0 / -140.4 dBc at tt
  / ssc / ff in the short form: the simulator's floor, 70 dB inside the limit. **Limit max -70
  dBc, the mission's figure, kept.** The row does not tell a good cell from a poor one: the
  plain switch also meets it at 1 Vpp in band (-82.6 dBc at ssc). What the compensation buys is
  in flat_comp, gmin15_comp and at full scale. *The seed's claim* (about 20 dB better THD than
  the bootstrapped switch at 2.7 V): not expected here. The compensation removes ron's
  dependence on the input, and in a fully differential bottom-plate track-and-hold at 10 kHz
  that dependence enters only through the lag term, which is < -160 dBc for both cells; both
  measure at the simulator's floor (-140..-142 dBc). With a held-voltage readout (lab 5's spine
  bench: V(cbot, ctop) after both switches opened) S1's own turn-off enters through Cp,top / Cs,
  and there the bootstrapped cell gave -90.4 dBc and the compensated one -85.6 dBc (tt,
  prototype with Ck = 10 x 10 um): the compensated cell's gate falls with its bottom plate, a
  slower and input-dependent turn-off. A 20 dB advantage would need a regime where ron's
  modulation dominates: top-plate or continuous-time sampling at high fin, or VDD = 1.5 V, where
  the bootstrapped conductance falls by 46 % across 0..1.5 V and the compensated one by 14 %.
- **ton_comp**: at turn-on g starts bootstrapped-like (t2 was charged to VDD and Ck lifts y by
  ~70 % of vin with b1); MP then lifts y by the rest: charge ~ C_y vin + (Ck + C_y) (dVt + VR -
  y0), C_y ~ 30 fF (SW's gate and the nodes on y and g), y0 ~ 0.1 V after the start pulse: ~30
  fF x 1.85 + 105 fF x 0.94 ~ 155 fC at 4..5.4 uA (`pmos_mp.spice`; 3.9 uA at ss): 30..40 ns to
  the end, 90 % earlier. Sim 26.7 ns at tt, 36.3 ns at ss (`proto_comp.spice`, input 1.85 V; the
  time step moves it by +-10 %). **Limit max 60 ns**: 1.65 x ss. For lab 5 the lift costs
  little: during it g is already >= 40 % of its final value, and the track time constant is set
  by S2 (1.58 kohm x 1 pF), not by S1 (0.4..0.9 kohm).
- **idd_comp**: MP's current flows all the time (from VDD in the off phase, from Cb1 refilled
  from VDD in the on phase): 5.4 uA at full Vsg (`pmos_mp.spice`, tt), falling as Cb1 droops in
  the on-phase (1.8 uA at Vsg = 1.8 V, the end of a 0.9 V droop), ~4 uA on average there: 0.5 x
  5.4 + 0.45 x ~4 = 4.5 uA, plus ~1.2 uA of logic and gate charge as in sw_boot: ~5.7 uA (sim
  5.84 uA at tt, 7.07 uA at ff, 4.71 uA at ss). **Limit max 10 uA**: 2.9 uA (29 %) above ff. Two
  cells per differential input: ~12 uA, 20 % of lab 5's 60 uA OTA budget; MP is the knob (W 0.5
  um, with Ck = 10 x 10 um: 3.9 uA but ton 64 ns).
- **vstress**: the largest |Vgs|, |Vgd|, |Vds| over every transient, inputs up to VDD. sw_comp:
  SW's Vgs = k (VDD - VR) + VR + dVt(vin) = 0.96 x 2.01 + 0.69 + 0.47 = 3.09 V at vin = VDD (tt;
  ideal drive 3.17 V, 3.21 V at ss); MC2 and M7 see g - VDD, the same; MP at turn-on, when b1
  jumps by vin and Ck carries y up by alpha vin (alpha = Ck / (Ck + C_y) ~ 0.7..0.8): t1 - y =
  VDD - y0 + (1 - alpha) vin = 2.6 + 0.2..0.3 x 2.7 = 3.1..3.4 V at vin = VDD (sim 3.18 V at ff;
  without Ck 4.4 V at tt, with Ck = 10 x 10 um 3.01 V). sw_boot: every device <= vin or VDD in
  steady state; at turn-on M9b and MPT reach 3.16 V (ss, vin = VDD). The slow inverters' outputs
  kick 0.3..0.4 V past the rails (3.05..3.13 V). Sim: 3.04 V (comp) / 3.10 V (boot) at tt with
  vin = 1.85 V, 3.16 V (boot, ss) and 3.18 V (comp, ff) with vin = VDD (`proto_*_top.spice`).
  **Limit max 3.3 V**, the rating (brief): 0.12 V above the worst device. The figure depends on
  the time step: with 0.25 ns a floating cascode node (M9c's source) took 3.7..3.8 V that it
  does not reach at 20 ps; the bench must bound the step (0.1 ns, as the decks here).

- **drc**: the kit's full KLayout deck with its antenna rules, density off (a block, not a
  finished tile). **Limit max 0**, the sign-off rule: one violation misses.
- **lvs**: KLayout (deep) and netgen against the student's netlist, pins by name, devices by size
  and terminals; the schematic's three subcells are compared flattened against the flat layout.
  **Limit max 0** errors.
- **ring**: every MOS gate of the three cells inside a closed hv p+ ring (hvsubconn) tied through
  metal to the vss pin (lib/flow/ring_check.py); each cell has its own ring, so the substrate
  under the bootstrapped nodes is held at vss next to every device. **Limit min 1** (1: every gate
  inside such a ring).

## 4. Coefficients pinned by simulation

`analysis/pinned.tsv` holds each figure with its deck, corner and tolerance (DC decks 2 %,
transient decks 3..5 %, turn-on times 15 %). Decks (each under ~0.1 s, the `proto_*` decks
3..4.5 s):

| deck | what it gives (tt; worst corner) |
|---|---|
| `gon_plain.spice` | plain 6/0.6 conductance vs source at gate 2.7 / 1.5 V: g(1.35) = 632 uS (ss 399 uS), cut-off at 1.71 V (1.64 ssc .. 1.80 ffh), dead zone at 1.5 V 0.81 V (0.71 ffh .. 0.88 ssc) |
| `body.spice` | MD (2/0.6, 2 uA) Vgs at vsb = 0: 0.686 V; dVt = 0.185 / 0.271 / 0.349 / 0.468 V at 0.85 / 1.35 / 1.85 / 2.7 V (ss 0.511 at 2.7); gamma 0.483 (ss 0.535) |
| `gdrive.spice` | SW with ideal drives: g(1.35) boot 2.42 / comp 2.63 mS (ss 1.55 / 1.72); flatness boot 9.8 % / comp 4.4 % (ssc 11.0 / 5.9); gmin at 1.5 V boot 837 / comp 1308 uS (ss 523 / 845); comp Vgs at vin = VDD 3.17 V (ss 3.21) |
| `thd_lag.spice` | HD3 of the tracking lag, fin = fs/256: plain -91.7 dBc (ssc -82.8); boot, comp below -160 dBc |
| `proto_boot.spice` | sw_boot at vin = 1.85 V: g 2.18 mS (ss 1.39), ton 2.7 ns (ss 3.7), idd 1.21 uA (ffh 1.38), vmax 3.10 V |
| `proto_boot_top.spice` | the same at vin = VDD: vmax 3.16 V (ss) |
| `proto_comp.spice` | sw_comp at vin = 1.85 V: g 2.46 mS (ss 1.62), ton 26.7 ns (ss 36.3), idd 5.84 uA (ff 7.07), vmax 3.04 V |
| `proto_comp_top.spice` | the same at vin = VDD: vmax 3.09 V (ss), 3.18 V (ff) |
| `pmos_mp.spice` | MP (hv pmos 1/10) at Vsg = 2.7 V: 5.4 uA (ss 3.9, ff 7.1); at Vsg = 1.5 V: 1.0 uA; at 1.8 V (after droop): 1.8 uA |

Not pinned (`analysis/long/`, quoted above): `gsweep_{plain,boot,comp}_{2v7,1v5}` (the
conductance sweeps bench `gsweep` makes: 1..31 s each) and `thd_{plain,boot,
comp}` (bench `thd`'s long form, a continuous clock: 1 to 12 min; post-process with
`../5-integrator/benches/thd.py`). Their figures at every corner:

| cell | flat 2.7 V (%) tt / min / max | g(1.35) tt / ss (mS) | gmin 1.5 V tt / ss (uS) | THD in band tt (dBc) |
|---|---|---|---|---|
| plain | 99.98 | 0.623 / - | 0 (dead 0.8..0.9 V in 0.1 V steps) | -85.4 |
| boot | 11.0 / 10.1 ff / 12.2 ssc | 2.31 / 1.48 | 715 / 454 | -142.0 |
| comp | 5.1 / 4.2 ffh / 6.4 ssc | 2.53 / 1.66 | 1171 / 625 | -140.8 |

The lab's benches grew out of these decks (section 7): `gsweep` from `gsweep_*`, `thd` from
`thd_*` (with equivalent-time sampling in place of 256 continuous cycles), `cycle` from
`proto_*`.

## 5. Expected margins

| row | limit | expected tt | worst corner | margin |
|---|---|---|---|---|
| ron_plain | max 3.0 kohm | 1.58 kohm | 2.51 kohm (ss) | 0.49 kohm (16 %) |
| dead_plain | min 0.5 V | 0.81 V | 0.71 V (ffh) | 0.21 V |
| thd_plain | max -76 dBc | -85.4 dBc | -82.6 dBc (ssc) | 6.6 dB |
| ron_boot | max 0.85 kohm | 0.432 kohm | 0.675 kohm (ss) | 0.175 kohm (21 %) |
| flat_boot | max 15 % | 11.0 % | 12.2 % (ssc) | 2.8 points |
| gmin15_boot | min 350 uS | 715 uS | 454 uS (ss) | 104 uS (23 %) |
| thd_boot | max -100 dBc | -142.0 dBc | -141.9 dBc (ssc, short form) | 42 dB |
| ton_boot | max 6 ns | 2.7 ns | 3.7 ns (ss) | 2.3 ns |
| idd_boot | max 2.0 uA | 1.21 uA | 1.38 uA (ffh) | 0.62 uA (31 %) |
| ron_comp | max 0.75 kohm | 0.396 kohm | 0.603 kohm (ss) | 0.147 kohm (20 %) |
| flat_comp | max 8 % | 5.1 % | 6.4 % (ssc) | 1.6 points |
| gmin15_comp | min 500 uS | 1171 uS | 625 uS (ss) | 125 uS (20 %) |
| thd_th | max -70 dBc | -140.8 dBc | -140.3 dBc (tt, short form) | 70 dB |
| ton_comp | max 60 ns | 26.7 ns | 36.3 ns (ss) | 23.7 ns |
| idd_comp | max 10 uA | 5.84 uA | 7.07 uA (ff) | 2.93 uA (29 %) |
| vstress | max 3.3 V | 3.16 V (vin = VDD) | 3.18 V (comp, ff) | 0.12 V |

## 6. Not analysed

- Mismatch between the two sides and Monte Carlo: the differential THD rows assume matched
  cells; a mismatch of the cells' ron lets HD2 through, and the lab has no Monte Carlo row yet.
  Order of magnitude: HD2 = w tau1 / 2 ~ -80 dBc for the plain switch's odd part, scaled by the
  relative mismatch of ron (a few %): below -100 dBc.
- Charge injection: with bottom-plate sampling S1 opens after S2 and its charge lands on the
  floating bottom plate, which phi2 resets to a reference, so it does not reach the integrated
  charge (the charge-readout bench shows it). It is not a row. It does show in a held-voltage
  readout (lab 5's spine bench) through Cp,top / Cs.
- The compensated cell draws MD's current (~5 uA) out of its input while on; an ideal source
  absorbs it, a real driver with output resistance R sees a signal-independent drop of 5 uA x R
  (an offset). Kickback of the cells into the input is not analysed.
- Off-state leakage and the hold droop (200 ns of hold, pA of leakage: microvolts), noise of the
  switches (kT/C of Cs is lab 5's), temperature outside the corners.
- Full-scale THD (0 dBFS, 0.85..1.85 V per side): the plain switch cuts off there; the
  bootstrapped and compensated cells are expected near the floor as at -6 dBFS. Not a row; the
  flatness rows grade full scale statically.
- The prototype's logic (slow inverters with L = 2 um) is not optimised: their crowbar current
  is part of idd, their overshoot part of vstress. Layout (area, the MIM caps' bottom-plate
  parasitics on b, b1 and y, which lower k) comes with the lab's build.

## 7. Benches (`benches/`; placeholders @LIBS@ @TEMP@ @VDD@ @DUT@ @DUTLINE@ @STRESS@ @VIN@ @FIN@ @FFT@)

Every bench drives the whole top cell `switches` (all three cells share phi), 2.5 MHz clock:
400 ns period, 1 ns edges, phi high 178 ns. Run times on one core at tt (ss alike), pre layout /
on the extracted netlist:

| bench | what | results | run time |
|---|---|---|---|
| `gsweep` | the input of every cell stepped 0..VDD in 0.1 V steps, one value a clock cycle after a warm-up cycle; the output held 10 mV above the input; g = the current averaged over 150..190 ns of the on-phase / 10 mV; 0.85, 1.35 and 1.85 V interpolated between points; reltol 1e-4, step <= 5 ns | `ron_plain ron_boot ron_comp` (ohm at 1.35 V), `flat_boot flat_comp` (% over 0.85..1.85 V), `gmin_boot gmin_comp` (S over 0..VDD), `dead_plain` (V where g_plain < 40 uS, crossings interpolated), `vdd`; writes `gsweep.txt` for the plot `gds` | 10 s (2.7 V), 6 s (1.5 V) / 21 s, 12 s |
| `thd` + `thd.py` | two instances of `switches` (p and n side), for each cell a differential bottom-plate track-and-hold: S1 = the cell on phi1d, Cs = 1 pF cap_cmim, S2 = plain 6/0.6 to vcm on phi1; VIN Vpp differential at FIN kHz around vcm 1.35 V; the sample read as charge by an ideal integrator in phi2, as lab 5's integrator takes it; FFT samples, equivalent-time (below); numpy FFT | `thd_plain thd_boot thd_comp` (dBc), `fund_gain_*`; writes `thd_spectrum.txt` | 45 s (N = 32) / 88 s |
| `cycle` | the inputs at 0, 1.35, 1.85 V and VDD a cycle each after a warm-up; output 10 mV above the input; step <= 0.1 ns, reltol 1e-5 (the stress peaks are fast edges: at 1e-3 vstress read 38 mV low at ssc); `@STRESS@` after the analysis | `ton_boot ton_comp` (s, phi's rising edge at 50 % to 90 % of the 1.85 V cycle's end-of-phase current), `idd_boot idd_comp` (A, mean from vdd_boot / vdd_comp over the 1.35 V cycle), `vstress` (V; a NOTE names the device and pair) | 16 s / 32 s |

**Equivalent-time THD.** The THD rows are in band: fin = fs/256 = 9.766 kHz, where a continuous
2.5 MHz clock needs 256 cycles for one input period (330 s a corner for the three pairs). A held
sample depends only on the input while the cell tracks and at the instant S2 and S1 open, not on
the cycles before: Cs is reset in phi2 and the bootstrap capacitors are recharged in every off
phase. So bench thd takes N = @FFT@ samples over one input period, each in a cycle with the real
2.5 MHz phases, the cycles 1/(N fin) apart and every clock low in between; with N = 256 the
cycles are 400 ns apart, the continuous clock itself. The rows use fft=32 (every 8th sample of
the continuous run). Measured with the same deck: thd_plain -85.357 / -85.359 dBc at N = 32 /
256 (tt), -83.05 / -82.94 dBc (ssc); boot and comp at -137..-142 dBc at both N. The bench bounds
the time step only inside the active cycles (a breakpoint every 8 ns) and lets the idle time run
free: a looser grid raises the floor (16 ns: -126 dBc), no bound in the cycles puts thd_plain
at -71..-82 dBc.

**The conductance plot.** After a check the grader draws `plots/gds.gp` in each tt run folder
of gsweep (pre and post, 2.7 V and 1.5 V): the student's three curves over the reference's
(`plots/gsweep_ref_2.7.tsv`, `plots/gsweep_ref_1.5.tsv`: the reference's gsweep.txt at tt, pre
layout; `tests/ref.test` holds them to a fresh run), the 40 uS floor and the full-scale band.

## 8. Independent checks (`checks/`, run by `tests/benches.test` at ss)

Each figure of the benches is computed a second time by another method. `tests/benches.test`
runs every bench and check through the grader's own code at ss (the agreement below was
measured at tt and ss; tt is ref.test's check now, which runs the same benches), in the rows' own
conditions (thd at fft=32). It holds each figure to its check within the tolerance below, and it
also checks that each comparison fails when the check's value is moved 1.01 x the tolerance
away and passes at 0.99 x. Agreement is |bench - check|, relative where the tolerance is a
percentage.

| figure | check | agreement tt / ss | tolerance |
|---|---|---|---|
| ron_plain, ron_boot, ron_comp | `gtau.spice`: the clocked cells with each output on an ideal capacitor only. 160 ns into the 1.35 V cycle (in gsweep's 150..190 ns window) the input steps down 20 mV in 10 ps. tau is read from err = V(out) - V(in) between 15 and 5 mV: t(5 mV) - t(15 mV) = tau ln 3. Run at 2 and 4 pF: g = 2 pF / (tau4 - tau2), which removes the output node's own Cp | 0.03, 0.05, 0.17 % / 0.04, 0.06, 0.22 % | 1 % |
| flat_boot, flat_comp | `gtau.spice` at 0.85, 1.35 and 1.85 V (one cycle each, after a warm-up cycle): 100 (1 - gmin/gmax) | 0.07, 0.16 / 0.07, 0.09 points | 0.5 points |
| gmin15_boot, gmin15_comp | `gtau15.spice` at VDD 1.5 V, input at VDD: four 20 mV down-steps into 1 pF, one per cycle at 154, 164, 174 and 184 ns. Their mean is the midpoint rule for gsweep's 150..190 ns mean. g = (1 pF + Cp) / tau, with Cp taken from gtau at the same corner | 0.42, 0.36 % / 0.05, 0.78 % | 1.5 %, 3 % |
| dead_plain | `gtau15.spice`: the plain cell's g at 0.6 and 0.7 V (1 pF, steps early in the phase: its gate is phi). The 40 uS crossing is interpolated between the two, as gsweep interpolates between its points; dead = VDD - crossing | 0.35 / 0.41 mV | 2 mV |
| thd_plain | `thd_fourier.spice`: bench thd's track-and-hold and equivalent-time drive are built again for the plain cell (sw_plain on each side), at reltol 1e-5. A bench-side ideal sample-and-hold (381..386 ns of each cycle) makes a staircase of the integrator output, and ngspice `fourier` is taken over its last period. Harmonics 2..N/2 are each divided by the hold's sinc(m/N), and the Nyquist bin is halved | 0.12 / 0.27 dB | 1 dB |
| fund_gain_plain | `thd_fourier.spice`: the fundamental / (VIN/2) | 2.7e-5 / 2.5e-5 | 1e-4 |
| thd_plain, thd_boot, thd_comp | `thd_stair.spice`: ngspice `fourier` of bench thd's own samples. The samples drive an XSPICE filesource as staircases (the test writes `stair.txt` from `thd_samples.txt`), and the sinc and Nyquist handling are as above. This is a second FFT on identical numbers. It is the only meaningful comparison for boot and comp, whose THD is set by the rounding of the samples (below) | < 0.0005 dB / < 0.0005 dB | 0.01 dB |
| fund_gain_boot, fund_gain_comp | `thd_stair.spice` | < 4e-6 | 1e-4 |
| ton_boot, ton_comp | `wave.spice` runs bench cycle's circuit and analysis again, line for line (a test holds them equal), and writes `wave.raw`. `ton.tcl` reads that file in Tcl: it finds phi's rising 50 % crossing, picks the cycle whose input is 1.85 V at that edge, averages the current over 135.5..175.5 ns after the edge, and finds the first time the current, in that direction, reaches 90 % of the average | 0.002, 0.0015 % / 0.009, 0.001 % | 0.1 % (a swapped edge is 179 ns off) |
| idd_boot, idd_comp | `idd_droop.spice`: bench cycle's drive, but each cell's supply pin hangs on an ideal 1 nF capacitor, and an ideal switch cuts it from the source at 800 ns. idd = C (V(800 ns) - V(1200 ns)) / 400 ns over the same 1.35 V cycle. The sag is < 3 mV; reltol 1e-5 (at 1e-3 the charge balance moves by 0.5 %) | 0.13, 0.19 % / 0.14, 0.17 % | 1 % |
| vstress | `vstress.tcl` (`tests/checks/`, shared with lab 2): reads `wave.raw` and ngspice's own flattened netlist (`listing expand` in `wave.spice`: every MOS instance with its d g s b nodes). It takes max \|Vgs\|, \|Vgd\|, \|Vds\| per device, point by point, in Tcl, and names the worst device and pair | 3e-6 / 1e-6 V (the bench prints 6 digits) | 0.1 mV |

The test also checks the following:

- The device list from ngspice's expansion is the grader's `stress.tsv` (netlist::mosfets),
  device for device and node for node: 69 MOS devices.
- The worst device and pair are the same in both readings: xdut.xboot.xm9b, Vgs, at tt and at
  ss.
- The output node's own capacitance from gtau's two capacitances lies in -5..20 fF. Measured:
  8.6 fF for the plain cell, 0.8..7.9 fF for boot and comp, and -2.3 fF for comp at 1.85 V (the
  noise of two taus read to ~0.1 %). At 2 pF that is under 0.5 %.

Notes:

- **Which terminal is the source.** The step goes *down* to the level, so that the input is the
  source and the output a few mV above it, as gsweep has them. The first version stepped down
  from the level instead and read g at vin - 10 mV: 3 % high for the plain cell, whose g falls
  2 %/10 mV at 1.35 V. An up-step reads boot and comp ~2 % high, because their gate follows the
  input, so Vgs becomes VDD + err.
- **The fit window.** Reading the decay from 15 to 5 mV (a 20 mV step) puts the chord
  conductance near gsweep's 10 mV. Without the warm-up cycle, comp at 0.85 V (the first cycle
  after the operating point) read 0.4 % high.
- **VDD 1.5 V, comp cell.** Its conductance is still rising across gsweep's window: 1.10 to
  1.19 mS at tt and 0.52 to 0.72 mS at ss, between 150 and 190 ns. gsweep's gmin15_comp is
  therefore the window mean (625 uS at ss), not an end-of-phase value (720 uS at 190 ns). One
  step per cycle: several steps in one phase pump the diode node y up (MD rectifies the wiggle),
  and the later reads come out ~0.7 % high.
- **THD floor.** ngspice's `meas` keeps 7 significant digits. The samples that bench thd writes
  (`meas ... find`) are therefore rounded to ~1e-7 V. A pure sine rounded that way gives
  -142..-145 dBc at N = 32, which is where thd_boot and thd_comp sit (-140.3..-144.9 dBc). The
  "simulator's floor" quoted above is this rounding. It sits far below the -100 dBc limit, but no
  second simulation can agree with it to better than a few dB. The full three-cell track-and-hold
  run again at reltol 1e-5 gave -142.1 / -142.0 dBc (boot / comp, tt). That run costs 75 s a
  corner, so the test checks boot and comp through `thd_stair` instead.
- **Runtime.** `tests/benches.test` takes 2 min 45 s on two cores (ZOSDLAB_JOBS=2), all of it
  in one pool call with bench thd first. That is 310 s of tool CPU: the benches 175 s (of which
  the md_open fault 28 s), the checks 135 s (gtau 45 s, wave 35 s, gtau15 27 s, idd_droop
  24 s), plus ~5 s of Tcl reading `wave.raw` (~90 MB a corner: ngspice also writes the PSP
  models' internal nodes, and `save` cannot drop them without dropping the cells' own nodes).

Mutations of the benches, planted in a scratch copy at tt:

| mutation | result |
|---|---|
| bench cycle's ton read on the rising current (`rise=1`) | 179 ns against 2.77 ns: caught |
| ton_comp measured from phi's falling edge | 179 ns against 26.8 ns: caught |
| idd averaged over the 0 V cycle instead of the 1.35 V one | +6.1 % (boot): caught |
| thd.py's boot and comp columns swapped | 0.9 dB against 0.01 dB: caught |
| gsweep reading the 1.3 V point instead of interpolating to 1.35 V | ron_plain -14 %: caught. ron_boot and ron_comp move only 0.6 % and 0.1 %, inside 1 %: only ron_plain catches it |

The planted fault md_open (faults.tsv) misses one row at tt: flat_comp, 11.6 % against max 8 %.
Nothing else misses: vstress stays 3.081 V (set by sw_boot), idd_comp falls to 1.1 uA, ton_comp
is 11.5 ns and ron_comp 439 ohm (the reference as of section 2).

## 9. Layout (`ref/switches.tcl`)

Each switch is a cell of its own name, drawn by `subcell`: `sw_plain`, `sw_boot` and `sw_comp`,
each holding everything of its `.subckt`: its devices inside its own closed hv p+ guard ring,
the ring tied to `vss` inside the cell, its capacitors right of the ring, its wiring and its
ports. The top cell `switches` places the three side by side and joins them to its pins and
buses. Lab 5 places `sw_comp` twice (the grader draws lab 1's reference first there), so the
cells stand on their own: LVS compares each cell with its `.subckt` (netgen and KLayout both
match `sw_plain`, `sw_boot`, `sw_comp` and then `switches` of three instances).

    +-----+   +------------------+          +-----------------------+ Cb1
    |plain|   | clock pair       | spines   | clock pair (the same) | Ck
    | SW  |   | switch pair, SW  |   Cb     | switch pair, SW       | Cb2
    +-----+   +------------------+          +-----------------------+
    ports of each cell (Metal3) on its bottom edge
    ============ vss, phi buses (Metal4), the top's ==========
    in_*, out_*, vdd_boot, vdd_comp pins (Metal3) at the bottom edge

| block | bounding box (um, KLayout: the GDS, ThickGateOx included) | area |
|---|---|---|
| sw_plain | (-0.42, -1.35) .. (4.84, 10.59): 5.3 x 11.9 | 63 um2 |
| sw_boot (with Cb) | (-0.42, -1.35) .. (50.65, 36.72): 51.1 x 38.1 | 1944 um2 |
| sw_comp (with Cb1, Cb2, Ck) | (-0.42, -1.35) .. (78.74, 48.20): 79.2 x 49.6 | 3922 um2 |
| switches (KLayout) | 140.8 x 52.1 | 7343 um2 |

A cell's (0, 0) is the lower left corner of its ring's centre line (`getcell sw_comp child 0 0
parent X Y`). **Ports**: Metal3 rectangles on the cell's bottom edge (y -1.345 .. -0.845),
named and ordered as the `.subckt`'s pins: `in` and `out` are SW's own 0.4 um Metal3 straps,
`phi`, `vdd`, `vss` the 0.2 um spines at 1.0 um pitch (`sw_plain`'s `vss`: a stub from its
ring's tie). In `sw_comp`: in x 18.37, out 19.35, phi 34.04, vdd 35.04, vss 36.04 (centres).
A user runs Metal3 down from them at their width and turns onto Metal4 below the cell, as the
top does (vss bus at y -1.6, phi bus at -2.4, in/out/vdd down to the pin line at -3.8). Inside
the cell `in`'s spine (TG, TQ) joins SW's strap on a Metal4 bar at y -0.6 (the cell's lowest
Metal4), and the ring's vss tie sits on the vss spine (Via1, Via2): each port is one net in
the cell. `sw_comp`'s free corners (no shape on any layer): above the ring, x -0.42 .. 48.1,
y 42.0 .. 48.2, and bottom right, x 67.8 .. 78.7, y -1.35 .. 12.7.

The cells stand where the flat layout had them, to 5 nm: DRC, LVS, the ring and the C-only
extraction are the same; only the vss tie moved (from the ring's left end onto the vss spine)
and `in`'s join (from the top's pin line into the cell). After layout every row at tt and ssc
is within 0.4 % of the flat layout's (`check 1 --post --corners tt,ssc`, the same tree), but
for the THD rows at the readout's floor (thd_boot -142.4 -> -144.8 dBc at tt, thd_th -135.2 ->
-139.0 dBc at ssc), which move by a few dB with any change of the wiring's R and C.

The first layout (135.4 x 52.2 um, 7060 um2) had a 0.52 um track pitch and the devices of g, y
and t2 spread over sw_comp's rows; after layout gmin15_comp, vstress, idd_boot and ton_comp
missed (section 10). The reference's rows are reordered so that the devices on g, y and t2 sit
together next to the spines and capacitors (g's wiring 16.1 -> 12.0 fF, y's 25.6 -> 21.7 fF,
their coupling to tenb, b1 and vdd gone), and the track pitch is 0.72 um, the spine pitch 1.0 um
(less coupling between the clock nets: idd_boot at ffh 2.035 -> 1.987 uA, before the circuit's
own changes).

**How a cell is built.** The script holds each cell as data (its devices as in
`switches.spice`, in rows) and one procedure, `cell`, draws and routes any of them. Devices
stand in pairs of rows around a routing channel: the bottom row faces up, the top row faces
down (the kit generator's `botc 0` / `topc 0`), so every terminal leaves its device towards
the channel, gates on Metal3, drain/source strips and n-well taps on Metal5 through a
Via2-Via4 stack. Each net has one Metal4 track in the channel; a logic gate's nmos and pmos
sit across one channel, so its nets stay short. Nets of two channels (the clock block's
outputs) and nets that leave the cell get a Metal3 spine right of the rows; capacitor nets
leave the spines on Metal5 (bottom plates) or Metal5, TopVia1 and a TopMetal1 strap (top
plates). Up and down stubs on one metal that meet in a column are ordered by the router (the
vertical constraint of channel routing). The main switch SW is "direct": its drain and
source run down on 0.4 um Metal3 straps with a column of Via2 straight to the pins, so the
wiring adds little to its on-resistance. The clock logic (20 devices) is one pair given to
sw_boot and sw_comp by `clock_pair`. Pmos with their bulk on a bootstrap plate (t, t1, t2)
stand in an n-well of their own with an n+ tap on that net, 1.8 um from any other well.

**Rules that bit, and what the script does about them.**
- TGO.f (ThickGateOx width 0.86): the ring's own ThickGateOx band is 0.84 um on one side;
  `guard_ring` adds a 0.2 um p+ band inside the kit's ring.
- M2.d / M3.d / M4.d (area 0.144 um2): stack pads are 0.4 x 0.4; strips of W = 0.5 devices
  are lengthened away from the channel; the unused gate pad is not drawn (`botc`/`topc 0`).
- M2.b inside the kit's hv pmos W 0.5 L 0.4 (its gate pad 0.19 um from the strips): that
  device is generated with `viagate 0` and gets its Via1 0.5 um further out.
- Via enclosure 0.05 on two opposite sides (V3.c1, M5.c1): every wire ends 0.145 past the
  via centre; capacitor lines start 0.2 before the exit via.
- NW.b1 (1.8 um between wells of different nets), NW.d1/NW.f1 (0.62 um from hv n+ Activ and
  hv p+ ties), NW.e1 (0.62 um enclosure of the n+ tap), pSD.b (pmos pSD touch): the row
  pitch is computed from these (`pitch`).
- M3.b / V3.b: two stubs of one net side by side in a column are joined on the track with
  one via.
- TM1.b (1.64 um): Ck's and Cb1's plates stand 0.1 um apart and are joined by a Metal5 bar.
- Integer division in Tcl (`1 / 2` is 0) placed the L = 1 and 2 um devices' terminals
  wrong in a first version: every half width is `/ 2.0`.

**Planted faults** (`faults.tsv`): `cb_short` (a Metal5 bridge from Cb's top-plate island
onto its bottom plate, inside `sw_boot`) misses lvs only (11: KLayout 9, netgen 2, both naming
t and b of `sw_boot` as one net); `sw_metal_space` (the top's vss bus 0.205 um from its phi
bus) misses drc only (M4.b 1); `sw_guard_ring` (sw_plain's ring deleted, its vss tie kept)
misses ring only ("1 of 71 MOS gates outside every closed p+ ring"), drc and lvs stay 0.

**Run times** (one core, `zosdlab check 1 DIR --post --corners tt,ssc`): Magic build 0.8 s,
KLayout DRC with antenna 16 s wall (15.8 s CPU), LVS (KLayout deep + netgen, four cells each)
3.6 s, ring check 0.8 s, extraction 1.3 s; 75 devices in the extracted netlist (808 lines with
wiring R and C).

## 10. Measured: the reference through the grader (`zosdlab ref 1`)

Every corner, pre and post layout (Magic extraction with wiring R and C, 75 devices): 227 of
227 lines pass (`datasheet.md`, written by `make datasheet LAB=1` from the flat layout; 264 s of
wall time on 8 cores, 1747 s of tool CPU time; the cells of section 9 move no row by more than
0.4 % at tt and ssc, the THD floor aside). Each row at tt / its worst corner:

| row | limit | pre: tt / worst | post: tt / worst | margin (worst line) |
|---|---|---|---|---|
| ron_plain | <= 3.0 kohm | 1.604 / 2.543 (ss) | 1.612 / 2.551 (ss) | 0.449 kohm (15 %) |
| dead_plain | >= 0.5 V | 0.808 / 0.714 (ffh) | 0.808 / 0.714 (ffh) | 0.214 V |
| thd_plain | <= -76 dBc | -85.4 / -83.1 (ssc) | -86.5 / -83.4 (ssc) | 7.1 dB |
| ron_boot | <= 0.85 kohm | 0.434 / 0.677 (ss) | 0.450 / 0.697 (ss) | 0.153 kohm (18 %) |
| flat_boot | <= 15 % | 11.1 / 12.3 (ssc) | 12.1 / 13.1 (ssc) | 1.9 points |
| gmin15_boot | >= 350 uS | 707 / 449 (ss) | 633 / 407 (ss) | 57 uS (16 %) |
| thd_boot | <= -100 dBc | -142.0 / -139.3 (ssc) | -143.4 / -138.6 (sf) | 38.6 dB |
| ton_boot | <= 6 ns | 1.55 / 2.18 (ss) | 2.48 / 3.48 (ss) | 2.5 ns |
| idd_boot | <= 2.0 uA | 1.01 / 1.13 (ffh) | 1.71 / 1.85 (ffh) | 0.15 uA (7.5 %) |
| ron_comp | <= 0.75 kohm | 0.400 / 0.612 (ss) | 0.416 / 0.632 (ss) | 0.119 kohm (16 %) |
| flat_comp | <= 8 % | 5.06 / 6.43 (ssc) | 5.87 / 7.02 (ssc) | 0.98 points |
| gmin15_comp | >= 500 uS | 1162 / 764 (ss) | 1060 / 631 (ss) | 131 uS (26 %) |
| thd_th (binding) | <= -70 dBc | -140.8 / -139.9 (ssc) | -141.5 / -138.3 (ssc) | 68.3 dB |
| ton_comp | <= 60 ns | 12.5 / 18.3 (ss) | 22.3 / 32.7 (ss) | 27.3 ns |
| idd_comp | <= 10 uA | 5.66 / 6.92 (ff) | 6.79 / 8.04 (ff) | 1.96 uA (20 %) |
| vstress | <= 3.3 V | 3.080 / 3.128 (ssc) | 3.025 / 3.031 (sf) | 0.172 V (pre ssc: sw_boot's M9b, Vgs at turn-off) |
| drc, lvs, ring | 0, 0, 1 | | 0, 0 (both tools), 1 (71 gates) | |

Against the milestone's expectations (section 5): the prototype's figures hold before layout
within a few % where the circuit did not change; ton is shorter (phidd ~1 ns, was ~2.5 ns);
vstress reads higher than the prototype decks said (3.13 V at ssc against 3.16..3.18 V quoted
at reltol 1e-3, which reads ~38 mV low: bench cycle runs at reltol 1e-5). What layout costs:
the wiring's capacitance on the clock nets and on the bootstrapped nodes: idd_boot +70 % (the
tightest row after layout, 7.5 %), ton x 1.6..1.8, flatness +0.6..0.9 points, ron +2..4 %
(30..40 ohm of wiring R and C on the gate). sw_comp's rows needed the changes of section 2 to
survive it (section 1, "MPT's gate in sw_comp"); the first layout with the prototype's circuit
gave gmin15_comp 1.4 uS at tt, vstress 3.50 V, ton_comp 79 ns at ss and idd_boot 2.04 uA.

Monte Carlo (`zosdlab check 1 DIR --corners tt --mc 30`, the _mismatch sections, seeds 1001..1030,
pre layout): every row holds in all 30 samples. Worst / mean / sigma: thd_th -130.5 / -139.3 /
3.3 dBc (mismatch between the p and n cells lets HD2 through, still 60 dB inside -70 dBc),
thd_boot -133.5 / -139.0 / 2.3 dBc, thd_plain -85.15 / -85.35 / 0.12 dBc, ron_plain 1.643 /
1.610 / 0.023 kohm, flat_comp 5.11 / 5.06 / 0.03 %, vstress 3.087 / 3.080 / 0.003 V, idd_comp
5.68 / 5.66 / 0.013 uA (2265 s of tool CPU time, 492 s on 6 workers).

The seed's claim of ~20 dB better THD for the compensated switch than for the bootstrapped one
is not seen here, as section 3 (thd_th) expected: both sit at the floor of the readout (about
-140 dBc) in band with a charge readout, 60 dB inside the binding -70 dBc.

## 11. Faults and cases

Planted faults (`faults.tsv`; `zosdlab faults`, tests/tool/faults.test), each caught by its own
family and no other:

| fault | edit | caught by |
|---|---|---|
| md_open | MD's source left open | sim: flat_comp 11.6 % against max 8 % at tt (the compensated switch falls back to a bootstrapped one) |
| cb_short | a Metal5 bridge from Cb's top-plate island onto its bottom plate | lvs: boot_t and boot_b one net (KLayout and netgen) |
| sw_metal_space | the vss bus 0.205 um from the phi bus | drc: M4.b, 1 |
| sw_guard_ring | sw_plain's ring deleted, its vss stub kept | ring: 1 of 71 gates outside every closed ring; drc and lvs stay clean |

Cases just past the limits: `tests/limits.tsv` (score boundaries of every row, each side),
`tests/cases/sim/` (real netlists just inside and just past seven limits, and the seed's
compensated switch taken literally, which misses vstress at 3.71 V: `tests/cases.test`), the
faults above for DRC, LVS and the ring (the reference is the at-limit case: 0, 0, 1).

Tests: `tests/benches.test` (each figure against its independent check at ss, the
reference against spec.tsv there), `tests/cases.test`, `tests/ref.test` (the reference
through `zosdlab check` as a teacher types it at tt, pre and post layout, and at ssc after
layout; the plots; the committed reference curves; the fetched stub's misses; Monte Carlo is
graded in `make bench LAB=1`, and the grader's Monte Carlo path in labs 2 and 5's tests).
After layout a check runs at least at tt and ssc (`post_corners`): ssc is where vstress, the
flatness and the THD rows are tightest.
