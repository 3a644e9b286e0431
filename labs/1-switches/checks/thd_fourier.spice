* Lab 1 check `thd_fourier`: the plain cell's THD from ngspice's own `fourier` of a held-sample
* staircase, independent of bench thd's sample reading and numpy FFT.
* What: bench thd's track-and-hold and drive rebuilt for the plain cell (the one cell whose
* distortion stands above the simulator's floor, -85 dBc against -140 dBc): S1 = sw_plain on
* phi1d on each side (the cell itself, not the top: the boot and comp cells would cost 40 x the
* run time and give only the floor), Cs = cap_cmim 25.8 x 25.8 um, S2 = plain 6/0.6 to vcm on
* phi1, charge readout into an ideal integrator in phi2; VIN Vpp differential at FIN kHz, N =
* FFT samples in one input period, each in a clock cycle with the real 2.5 MHz phases, the
* cycles 1/(N fin) apart, cycle 0 a warm-up. A bench-side ideal sample-and-hold (closed 381..386
* ns of each cycle, while the integrator holds; 100 ohm into 1 pF) turns the differential
* integrator output into a staircase; the run goes one cycle past N, so that its last input
* period holds samples 1..N, and `fourier` takes that period (16384 grid points).
* THD = sqrt(sum over harmonics m = 2..N/2 of (A_m / sinc(m/N))^2) / (A_1 / sinc(1/N)): the
* zero-order hold weighs harmonic m by sinc(m/N) = sin(pi m/N)/(pi m/N); dividing it out gives
* the samples' DFT bins, the harmonics with their aliases, as bench thd's FFT sees them (the
* Nyquist bin counts half, as there).
* Results: thd_fourier_plain (dBc), fund_fourier_plain (V/V: fundamental / differential input
* amplitude VIN/2).
* Placeholders (each between @ signs): LIBS TEMP VDD DUT VIN FIN FFT.
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ vcm=1.35 amp={@VIN@/4} fin={@FIN@*1e3} nsamp=@FFT@ tsp={1/(nsamp*fin)}
.options reltol=1e-5 vntol=1e-7 abstol=1e-14

Vss   vss   0 dc 0
Vcm   vcm   0 dc {vcm}
Vinp  inp   0 sin({vcm} {amp} {fin} 0 0 0)
Vinn  inn   0 sin({vcm} {-amp} {fin} 0 0 0)
Vp1   phi1  0 pulse(0 {vdd} 10n 1n 1n 178n {tsp})
Vp1d  phi1d 0 pulse(0 {vdd} 14n 1n 1n 178n {tsp})
Vp2   phi2  0 pulse(0 {vdd} 210n 1n 1n 178n {tsp})
* S1: the plain cell (pins in out phi vss), p and n sides
XSP inp cbp phi1d vss sw_plain
XSN inn cbn phi1d vss sw_plain

.subckt th cbot vcm phi1 phi2 vo vss vdd=2.7
* Cs, S2 and the charge readout of one side: in phi2 cbot to vcm, ctop to the virtual ground vg
* of an ideal integrator (Ci 1 pF, gain 1e5), reset in phi1
XCS ctop cbot cap_cmim w=25.8u l=25.8u m=1
XS2 ctop phi1 vcm vss sg13_hv_nmos w=6u l=0.6u ng=1 m=1
BB cbot vcm i = (v(cbot)-v(vcm))*(1e-12 + 1e-3*v(phi2)/vdd)
BT ctop vg i = (v(ctop)-v(vg))*(1e-12 + 1e-3*v(phi2)/vdd)
CI vg vo 1p
EI vo 0 vcm vg 1e5
BR vg vo i = (v(vg)-v(vo))*(1e-12 + 1e-3*v(phi1)/vdd)
.ends th
XTP cbp vcm phi1 phi2 vop vss th vdd={vdd}
XTN cbn vcm phi1 phi2 von vss th vdd={vdd}

* bench-side ideal sample-and-hold of the differential integrator output
Bd    d     0 v = v(vop) - v(von)
Vsh   sh    0 pulse(0 1 381n 0.1n 0.1n 5n {tsp})
Ssh   d h sh 0 swideal
.model swideal sw vt=0.5 vh=0.1 ron=100 roff=1e15
Ch    h     0 1p

.control
set num_threads=1
let nsamp = @FFT@
let fin = @FIN@*1e3
let tsp = 1/(nsamp*fin)
let amp = @VIN@/2
let tstop = (nsamp + 1)*tsp + 390n
set nfreqs = $&nsamp
set fourgridsize = 16384
tran 0.5n $&tstop 0 20n
fourier $&fin v(h)
* fourier11: row 0 frequency, 1 magnitude, 2 phase; column m harmonic m
let nh = nsamp/2
let x = 1/nsamp
let h1 = fourier11[1][1]/(sin(pi*x)/(pi*x))
let hs = 0
let m = 2
while m <= nh
  let x = m/nsamp
  let a = fourier11[1][m]/(sin(pi*x)/(pi*x))
  if m = nh
    let a = a/2
  end
  let hs = hs + a^2
  let m = m + 1
end
let thd = 20*log10(sqrt(hs)/h1)
let g = h1/amp
echo "RESULT thd_fourier_plain $&thd"
echo "RESULT fund_fourier_plain $&g"
.endc
.end
