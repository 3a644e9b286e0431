* Lab 9 (test vehicle) bench `thd`: distortion of the held samples at 1 Vpp differential
* (0.5 Vpp single-ended around vcm), coherent sampling at fs = 2.5 MHz.
*   N = @FFT@ samples, one input period: fin = fs/N. Row thd: N = 32 (the lab's
*     conditions), fin = 78.1 kHz, 8x above the 10 kHz band (~1.1 s); row thd_64:
*     N = 64 (its own conditions), fin = 39.1 kHz (~2 s).
* Clock as in step.spice. Sample k = V(cbot,ctop) at 250 ns into cycle k+1 (held:
* both switches open); cycle 0 only charges Cs. ngspice writes the samples to
* thd_samples.txt and N, M and the input amplitude to thd_par.txt; thd.py does the FFT.
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ vcm={vdd/2} amp=0.25 tper=400n
.param nsamp=@FFT@ mcyc=1 fin={mcyc/(nsamp*tper)}
.options reltol=1e-5 vntol=1e-7 abstol=1e-14

Vin   in    0 sin({vcm} {amp} {fin} 0 0 0)
Vp1   phi1  0 pulse(0 {vdd} 10n 1n 1n 178n {tper})
Vp1d  phi1d 0 pulse(0 {vdd} 14n 1n 1n 178n {tper})
Vcm   vcm   0 dc {vcm}
Vss   vss   0 dc 0
@DUTLINE@

.control
set num_threads=1
let nsamp = @FFT@
let tstop = (nsamp + 1)*400n
tran 0.5n $&tstop
let vd = v(cbot) - v(ctop)
let s = vector(nsamp)
let k = 0
while k < nsamp
  let tk = (k + 1)*400n + 250n
  let sk = 1e9
  meas tran sk find vd at=$&tk
  let s[k] = sk
  let k = k + 1
end
compose par values 0 1 0.25
let par[0] = nsamp
* each vector in a plot of its own, so that wrdata pairs it with no foreign scale
setplot new
let samples = tran1.s
wrdata thd_samples.txt samples
setplot new
let params = tran1.par
wrdata thd_par.txt params
.endc
.end
