* Lab 1 check `thd_stair`: ngspice's own `fourier` of bench thd's samples, for all three cells,
* against bench thd's numpy FFT of the same samples.
* What: no circuit of the lab: bench thd's samples drive three XSPICE filesource outputs as
* staircases (amplstep: sample k held over k..k+1 tsp, tsp = 1/(N fin)), and `fourier` takes
* the N-sample period. The test writes stair.txt in this run's folder from bench thd's
* thd_samples.txt: its lines k, then the plain, boot and comp samples (V), k = 0..N-1, and
* samples 0 and 1 again as lines N and N + 1 (past its last line filesource gives 0). THD and the fundamental as in check thd_fourier: the
* zero-order hold's sinc(m/N) divided out of each harmonic m = 1..N/2, the Nyquist bin counted
* half. This holds bench thd's FFT (bins, scaling, the fundamental's bin) to a second
* computation on identical numbers; the boot and comp figures sit at the floor of those numbers
* (ngspice's `meas` keeps 7 significant digits: ~ -140 dBc), where no second simulation could
* agree to a dB.
* Results: thd_stair_plain, thd_stair_boot, thd_stair_comp (dBc), fund_stair_plain,
* fund_stair_boot, fund_stair_comp (V/V: fundamental / differential input amplitude VIN/2).
* Placeholders (each between @ signs): VIN FIN FFT.
.param fin={@FIN@*1e3} nsamp=@FFT@ tsp={1/(nsamp*fin)}
.model stair filesource (file="stair.txt" amploffset=[0 0 0] amplscale=[1 1 1]
+ timeoffset={tsp*(0.5 + 1/2048)} timescale={tsp} timerelative=false amplstep=true)
A1 %vd([sp 0 sb 0 sc 0]) stair
Rp sp 0 1k
Rb sb 0 1k
Rc sc 0 1k

.control
set num_threads=1
let nsamp = @FFT@
let fin = @FIN@*1e3
let tsp = 1/(nsamp*fin)
let amp = @VIN@/2
* fourier takes the run's last period: here half a sample into the staircase, which holds
* over [t0, t0 + (N + 1) tsp), t0 = tsp (1/2 + 1/2048) the file's time offset. The offsets put
* every step of the staircase half-way between the run's time points (tsp/1024 apart) and
* between fourier's grid points (tsp/512 apart): a step on a point jitters by a point, and a
* coarser run (tsp/64) leaves a floor at -122 dBc.
let t0 = tsp*(0.5 + 1/2048)
let tstop = t0 + (nsamp + 0.5 + 1/1024)*tsp
let tstep = tsp/1024
set nfreqs = $&nsamp
set fourgridsize = 16384
tran $&tstep $&tstop 0 $&tstep
let nh = nsamp/2
foreach node sp sb sc
  fourier $&fin v($node)
end
* the k-th fourier call leaves fourier<k>1: row 0 frequency, 1 magnitude, 2 phase; column m
* harmonic m
let k = 0
foreach cell plain boot comp
  let k = k + 1
  if k = 1
    let f = fourier11
  end
  if k = 2
    let f = fourier21
  end
  if k = 3
    let f = fourier31
  end
  let x = 1/nsamp
  let h1 = f[1][1]/(sin(pi*x)/(pi*x))
  let hs = 0
  let m = 2
  while m <= nh
    let x = m/nsamp
    let a = f[1][m]/(sin(pi*x)/(pi*x))
    if m = nh
      let a = a/2
    end
    let hs = hs + a^2
    let m = m + 1
  end
  let thd = 20*log10(sqrt(hs)/h1)
  let g = h1/amp
  echo "RESULT thd_stair_{$cell} $&thd"
  echo "RESULT fund_stair_{$cell} $&g"
end
.endc
.end
