* Lab 1 bench `thd`: track-and-hold THD of the three cells, fully differential, bottom-plate sampled
* What: for each cell (plain, boot, comp) a differential track-and-hold as lab 5's integrator
* samples: two instances of the top `switches` (p side, n side; all three cells of one side on
* the same input), S1 = the cell on phi1d, Cs = cap_cmim 25.8 x 25.8 um from S1's output (cbot)
* to ctop, S2 = a plain sg13_hv_nmos 6/0.6 from ctop to vcm on phi1 (opens 4 ns before S1).
* Input: VIN Vpp differential (VIN/4 amplitude per side) around vcm = 1.35 V at fin = FIN kHz.
* The sample is read as charge, as lab 5's integrator takes it: in phi2 cbot goes to vcm and
* ctop to the virtual ground of an ideal integrator (Ci = 1 pF, gain 1e5, reset in phi1); the
* sample is the differential integrator output at 385 ns of the cycle.
* Equivalent-time sampling: N = FFT samples over ONE input period. Sample k (k = 1..N) is taken
* in a clock cycle with the real 2.5 MHz phases (phi1 high 10.5..189.5 ns at 50 %, phi1d 4 ns
* later, phi2 210.5..389.5 ns), the cycles 1/(N fin) apart, every clock low in between; cycle 0
* is a warm-up. A held sample depends only on the input while the cell tracks and at the instant
* S2/S1 open (Cs is reset in phi2, the bootstrap capacitors are recharged in every off phase),
* so with N = 32 the samples are every 8th of the continuous clock's N = 256 (fin = fs/256: the
* cycles are 400 ns apart, the real clock). Coherent (M = 1) for any fin with N fin <= 2.5 MHz.
* ngspice writes thd_samples.txt (index, then the plain, boot, comp samples in V) and
* thd_par.txt (N, M = 1, the differential input amplitude); thd.py does the FFT.
* Results (thd.py): thd_plain, thd_boot, thd_comp (dBc), fund_gain_plain, fund_gain_boot,
* fund_gain_comp (V/V), thd_n, thd_m; writes thd_spectrum.txt (bin, then the three cells' dBc).
* Placeholders (each between @ signs): LIBS TEMP VDD DUT VIN FIN FFT. Run time (one core, CPU):
* 45-49 s at N = 32 (33 active cycles, tt and ss), 330 s at N = 256 (257 cycles). At tt, fin =
* fs/256: thd_plain -85.36 dBc at N = 32 and at N = 256; boot, comp -140..-142 dBc (the floor).
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ vcm=1.35 amp={@VIN@/4} fin={@FIN@*1e3} nsamp=@FFT@ tsp={1/(nsamp*fin)}
* rshunt: 1 Tohm from every node to ground gives a floating node (a bootstrap plate, its n-well)
* a DC path, so the operating point converges on extracted netlists too (post thd at fs failed
* without it); it moves no figure by more than 1e-4 relative (tt, the reference)
.options reltol=1e-4 rshunt=1e12

Vvdd  vdd   0 dc {vdd}
Vss   vss   0 dc 0
Vcm   vcm   0 dc {vcm}
Vinp  inp   0 sin({vcm} {amp} {fin} 0 0 0)
Vinn  inn   0 sin({vcm} {-amp} {fin} 0 0 0)
Vp1   phi1  0 pulse(0 {vdd} 10n 1n 1n 178n {tsp})
Vp1d  phi1d 0 pulse(0 {vdd} 14n 1n 1n 178n {tsp})
Vp2   phi2  0 pulse(0 {vdd} 210n 1n 1n 178n {tsp})
* Time step: reltol 1e-4, and the step bounded only inside each active cycle: Vbk drives
* nothing but puts a breakpoint every 8 ns of the cycle's first 392 ns (a pwl repeated with the
* cycles' period), which bounds the step there as an 8 ns max step would, while the idle between
* cycles runs free (at tt, N = 32: -85.36 / -141.2 / -140.3 dBc in 45 s; a 1 ns max step
* everywhere: -85.27 / -135.9 / -139.2 dBc in 162 s; reltol 1e-5 with a 0.25 ns max step, the long
* deck's: -85.44 / -141.1 / -142.6 dBc in 610 s). Looser fails: a 16 ns grid gives a -126 dBc
* floor, reltol 3e-4 -136 dBc, no bound in the cycles thd_plain -71..-82 dBc. The grid needs
* 1/(N fin) >= 400 ns, as the clock does.
Vbk   bk    0 pwl(
+ 0n 0 8n 0 16n 0 24n 0 32n 0 40n 0 48n 0 56n 0 64n 0 72n 0 80n 0 88n 0 96n 0 104n 0 112n 0
+ 120n 0 128n 0 136n 0 144n 0 152n 0 160n 0 168n 0 176n 0 184n 0 192n 0 200n 0 208n 0 216n 0
+ 224n 0 232n 0 240n 0 248n 0 256n 0 264n 0 272n 0 280n 0 288n 0 296n 0 304n 0 312n 0 320n 0
+ 328n 0 336n 0 344n 0 352n 0 360n 0 368n 0 376n 0 384n 0 392n 0 {tsp} 0) r=0
Rbk   bk    0 1k
* the DUT twice, pins vdd_boot vdd_comp vss phi in_plain out_plain in_boot out_boot in_comp out_comp
XSP vdd vdd vss phi1d inp cbp_plain inp cbp_boot inp cbp_comp switches
XSN vdd vdd vss phi1d inn cbn_plain inn cbn_boot inn cbn_comp switches

.subckt bench_th cbot vcm phi1 phi2 vo vss vdd=2.7
* Cs, S2 and the charge readout of one side: in phi2 cbot to vcm, ctop to the virtual ground vg
* of an ideal integrator (Ci 1 pF, gain 1e5), reset in phi1
XCS ctop cbot cap_cmim w=25.8u l=25.8u m=1
XS2 ctop phi1 vcm vss sg13_hv_nmos w=6u l=0.6u ng=1 m=1
BB cbot vcm i = (v(cbot)-v(vcm))*(1e-12 + 1e-3*v(phi2)/vdd)
BT ctop vg i = (v(ctop)-v(vg))*(1e-12 + 1e-3*v(phi2)/vdd)
CI vg vo 1p
EI vo 0 vcm vg 1e5
BR vg vo i = (v(vg)-v(vo))*(1e-12 + 1e-3*v(phi1)/vdd)
.ends bench_th
XTPP cbp_plain vcm phi1 phi2 vop_plain vss bench_th vdd={vdd}
XTNP cbn_plain vcm phi1 phi2 von_plain vss bench_th vdd={vdd}
XTPB cbp_boot  vcm phi1 phi2 vop_boot  vss bench_th vdd={vdd}
XTNB cbn_boot  vcm phi1 phi2 von_boot  vss bench_th vdd={vdd}
XTPC cbp_comp  vcm phi1 phi2 vop_comp  vss bench_th vdd={vdd}
XTNC cbn_comp  vcm phi1 phi2 von_comp  vss bench_th vdd={vdd}

.control
set num_threads=1
let nsamp = @FFT@
let tsp = 1/(nsamp*@FIN@*1e3)
let tstop = nsamp*tsp + 390n
tran 100n $&tstop
let dp = v(vop_plain) - v(von_plain)
let db = v(vop_boot) - v(von_boot)
let dc = v(vop_comp) - v(von_comp)
let sp = vector(nsamp)
let sb = vector(nsamp)
let sc = vector(nsamp)
let k = 0
while k < nsamp
  let tk = (k + 1)*tsp + 385n
  let x = 1e9
  meas tran x find dp at=$&tk
  let sp[k] = x
  let x = 1e9
  meas tran x find db at=$&tk
  let sb[k] = x
  let x = 1e9
  meas tran x find dc at=$&tk
  let sc[k] = x
  let k = k + 1
end
compose par values 0 1 0.5
let par[0] = nsamp
let par[2] = @VIN@/2
* each file from a plot of its own: the first vector is the scale wrdata writes first
setplot new
let idx = vector(tran1.nsamp)
let plain = tran1.sp
let boot = tran1.sb
let comp = tran1.sc
set wr_singlescale
wrdata thd_samples.txt plain boot comp
setplot new
let params = tran1.par
wrdata thd_par.txt params
.endc
.end
