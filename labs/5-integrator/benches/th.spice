* Lab 5 bench `th`: track-and-hold THD of the integrator's own sampling path, read out by the integrator
* What: the whole integrator clocked as docs/system.md (400 ns period, 1 ns edges, phi1 high 10.5..189.5
*   ns, phi2 210.5..389.5 ns, phi1d / phi2d 4 ns later): S1 (the DUT's compensated switch on phi1d),
*   S2 and Cs sample the input; in phi2 the OTA moves the held charge into Ci. No ideal readout: the
*   sample is read from the integrator's own output vod = v(outp) - v(outn).
* Input: VIN Vpp differential (VIN/4 amplitude per side) around vcm, an in-band sine at fin = FIN kHz,
*   N = FFT samples over one input period (equivalent-time sampling, M = 1).
* One cycle per sample, the sign alternating: the integrator has no reset, so in cycle n (n = 1..N)
*   the bench samples s_n vin_n with d = 1 (vdac = +1 V differential) when n is even (s_n = +1) and
*   with d = 0 (vdac = -1 V) when n is odd (s_n = -1: the bench swaps inp and inn); vod moves by
*   g1 s_n (vin_n - 1 V): it ends each odd cycle within +-0.15 V of 0 and each even one 0.25..0.75 V
*   below that (tt). The sample is vs_n = s_n dvod_n / g + 1 V: dvod_n is vod's change over cycle n
*   (read at 389 ns of cycle n and of cycle n - 1, the ends of phi2), g = Cs / Ci = 0.5 assumed. An
*   error of the assumed g or of vdac is a gain error and a constant (DC); an error the same in
*   every cycle (an offset e of the charge transfer: charge injection, the OTA's offset) becomes
*   (e / g) (-1)^n, a tone at the Nyquist bin N/2 alone: th.py leaves that bin out of thd, as it
*   leaves DC out, and reports it as alt_offset. An odd cycle is an even one's mirror (inputs and
*   DAC sides swapped), so even-order errors of the sampling path change sign with s_n and land at
*   N/2 - 2m (bin 14 for the second harmonic at N = 32): still counted. Cycle 0 is a warm-up (it
*   sets vod's first reference).
*   In cycle n (starting at n 400 ns) the differential input is s_n (VIN/2) sin(2 pi fin (t - n 400
*   ns + n tsp)), tsp = 1 / (N fin): each cycle tracks a real in-band sine (the real slope); phase
*   and sign move on to the next cycle's continuously over 398..402 ns (a jump stopped the solver
*   at reltol 1e-5), after phi2 and phi2d fell and before phi1d rises: S1, S4 and the DAC open, so
*   nothing of it reaches a held charge. Sample n is held at the same phase of the sine as a
*   continuous sine sampled every tsp (phi1's fall at 189.5 ns of each cycle): N samples over one
*   period (M = 1), N + 1 cycles.
*   Against two cycles a sample (cycle B samples -vin_n with d = 0, so that vod returns to its start
*   each pair; the sample read from cycle A only, no Nyquist bin to leave out): -99.7 dBc there
*   against -96.6 here (tt, both at reltol 1e-5 and 1 ns steps; the second harmonic -100.2 against
*   -98.3 dBc: the OTA's output walks other levels), at twice the run time.
* Start: the SC CMFB has no DC solution of its own: the operating point is taken with phi1, phi2 and
*   phi2d high (phi1d low), as bench int does: the CMFB's switches short each output to vcm and its
*   node to iref (vbn), S2 and S4 hold the summing nodes at vcm, the DAC Cs's bottom plate at a
*   reference; phi2 falls at 2..3 ns, phi2d at 6..7 ns.
* ngspice writes th_samples.txt (index, vs in V), th_par.txt (N, M = 1, the differential input
*   amplitude VIN/2) and th_vod.txt (index, vod at the end of each cycle's phi2); th.py does the FFT.
* Results (th.py): thd (dBc: every bin but DC, the fundamental and N/2), fund_gain (V/V: the
*   fundamental of vs over VIN/2; (Cs / Ci) / 0.5 times the held sample's gain), alt_offset (V: the
*   N/2 bin, e / g), thd_n, thd_m; writes th_spectrum.txt (bin, dBc).
* Checks: a NOTE and no figure when the outputs' common mode leaves vcm by more than 0.3 V at any
*   phi2's end or the DUT draws less than 1 uA from vdd.
* Time step: reltol 1e-4, trtol 20, at most 10 ns, and breakpoints at 377, 381, 385 and 389 ns of
*   every cycle: after each breakpoint ngspice restarts with a backward-Euler step, which damps the
*   trapezoidal rule's ringing on the settled output before it is read (at 389 ns, a timepoint).
*   Against reltol 1e-5 with 1 ns steps (96..100 s): the samples within 2.2 uV rms at tt (-107 dB
*   of the amplitude), 5.9 uV at ff, 3.8 uV at ssc; thd 0.8, 1.4 and 1.0 dB higher (the error adds
*   power: the bench errs on the safe side). Without the breakpoints (4 ns steps): 13 uV rms, thd
*   -89 dBc where it is -96; reltol 3e-4: 5 uV, 1e-3: 117 uV; trtol 7: 0.8 uV at 1.35 x the time.
* Placeholders (each between @ signs): LIBS TEMP VDD DUT DUTLINE VIN FIN FFT. Run time (one core,
*   CPU): 28..31 s at N = 32 (33 cycles, 13.2 us), pre-layout, every corner.
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ vcm=1.35 vrp=1.85 vrn=0.85 amp={@VIN@/2} fin={@FIN@*1e3} nsamp=@FFT@
.param tsp={1/(nsamp*fin)} tcyc=400n
.options reltol=1e-4 trtol=20 vntol=1e-7 abstol=1e-14 rshunt=1e12

Vvdd  vdd    0 dc {vdd}
Vvdsw vdd_sw 0 dc {vdd}
Vvss  vss    0 dc 0
Vdr   vdr    0 dc {vdd}
Vvcm  vcm    0 dc {vcm}
Vvrp  vrefp  0 dc {vrp}
Vvrn  vrefn  0 dc {vrn}
Biref vdr iref i='5u*min(1, max(0, (v(vdr) - v(iref))/0.1))'
* clocks: phi1, phi2 and phi2d high at t = 0 (the operating point), then as docs/system.md
Vp1   phi1   0 pwl(0 {vdd} 189n {vdd} 190n 0 410n 0 411n {vdd} 589n {vdd} 590n 0 810n 0) r=410n
Vp2   phi2   0 pwl(0 {vdd} 2n {vdd} 3n 0 210n 0 211n {vdd} 389n {vdd} 390n 0 610n 0) r=210n
Vp1d  phi1d  0 pwl(0 0 14n 0 15n {vdd} 193n {vdd} 194n 0 414n 0 415n {vdd} 593n {vdd} 594n 0 814n 0) r=414n
Vp2d  phi2d  0 pwl(0 {vdd} 6n {vdd} 7n 0 214n 0 215n {vdd} 393n {vdd} 394n 0 614n 0) r=214n
* d = 1 in even cycles, 0 in odd: changed at the cycle's start, phi2d low
Vd    d      0 pulse({vdd} 0 400n 0.5n 0.5n 399.5n 800n)
* the input, continuous: nidx = (t - 2 ns) / 400 ns - q(t) is the cycle index n, constant from 2 ns
* of cycle n to 398 ns and ramping to n + 1 over 398..402 ns (S1, S4 and the DAC open); q is the
* periodic pwl that makes it so. The sign is cos(pi nidx) (+1 in even cycles, -1 in odd), the phase
* 2 pi fin (t - nidx (400 ns - tsp)); every corner of q a breakpoint, no jump for the solver
Vq    q      0 pwl(0 0.495 2n 0 398n 0.99 400n 0.495) r=0
Bn    nidx   0 v='(time - 2e-9)/{tcyc} - v(q)'
Bvi   vid    0 v='cos(3.141592653589793*v(nidx))*{amp}*sin(2*3.141592653589793*{fin}*(time - v(nidx)*({tcyc} - {tsp})))'
Binp  inp    0 v='{vcm} + v(vid)/2'
Binn  inn    0 v='{vcm} - v(vid)/2'
* the time step (header): four breakpoints in each phi2's last 12 ns, the last one at the read
Vbk   bk     0 pwl(0 0 377n 0 381n 0 385n 0 389n 0 400n 0) r=0
Rbk   bk     0 1k
@DUTLINE@
Cwp   outp 0 20f
Cwn   outn 0 20f

.control
set num_threads=1
let nsamp = @FFT@
let ncyc = nsamp + 1
let tstop = ncyc*400n
tran 0.2n $&tstop 0 10n
let vod = v(outp)-v(outn)
let vocm = (v(outp)+v(outn))/2
let ivdd = -i(vvdd)
meas tran iavg avg ivdd from=0 to=$&tstop
* the outputs' common mode at each phi2's end
let cmmax = 0
let n = 0
while n < ncyc
  let tn = n*400n + 389n
  let x = 1e9
  meas tran x find vocm at=$&tn
  let cmmax = max(cmmax, abs(x - 1.35))
  let n = n + 1
end
if iavg < 1u
  echo "NOTE thd_th: the DUT draws $&iavg A from vdd: no bias current; no figure"
end
if cmmax > 0.3
  echo "NOTE thd_th: the outputs' common mode leaves vcm by up to $&cmmax V: the CMFB does not hold it; no figure"
end
if (iavg ge 1u) & (cmmax le 0.3)
  * vod at the end of each phi2 (389 ns of cycle n), n = 0..ncyc-1
  let ve = vector(ncyc)
  let n = 0
  while n < ncyc
    let tn = n*400n + 389n
    let x = 1e9
    meas tran x find vod at=$&tn
    let ve[n] = x
    let n = n + 1
  end
  * sample k = 1..N: vod's change over cycle k, its sign s_k = +1 (k even) or -1 (k odd) taken out
  let vs = vector(nsamp)
  let k = 1
  while k le nsamp
    let sg = 1 - 2*(k - 2*floor(k/2))
    let vs[k-1] = sg*(ve[k] - ve[k-1])/0.5 + 1
    let k = k + 1
  end
  compose par values 0 1 0.5
  let par[0] = nsamp
  let par[2] = @VIN@/2
  setplot new
  let idx = vector(tran1.nsamp)
  let samples = tran1.vs
  set wr_singlescale
  wrdata th_samples.txt samples
  setplot new
  let params = tran1.par
  wrdata th_par.txt params
  setplot new
  let vend = tran1.ve
  wrdata th_vod.txt vend
end
.endc
.end
