* Lab 1 bench `gsweep`: on-conductance of the three cells against the input, one transient
* What: every cell clocked at 2.5 MHz (400 ns period, 1 ns edges, phi high 178 ns: 14.5..193.5 ns
* at 50 % of each cycle), its input stepped 0..VDD in 0.1 V steps, one value a cycle (changed at
* the end of the cycle, phi low), after a warm-up cycle at 0 V; each output held 10 mV above its
* input by an ideal source; g = end-of-phase current (average over 150..190 ns of the cycle) /
* 10 mV. The input source covers VDD up to 3.4 V.
* Results (SI): ron_plain, ron_boot, ron_comp (ohm: 1/g at vin = 1.35 V, linear between the
* 1.3 and 1.4 V points), flat_boot, flat_comp (%: 100 (1 - gmin/gmax) over 0.85..1.85 V, the
* ends interpolated as above), gmin_boot, gmin_comp (S: lowest g over 0..VDD), dead_plain (V:
* width of the input range in 0..VDD where g_plain < 40 uS, crossings interpolated linearly
* between points), vdd (V). Writes gsweep.txt: '#' header, then vin g_plain g_boot g_comp (V, S)
* one line a point (plots).
* Placeholders (each between @ signs): LIBS TEMP VDD DUT DUTLINE. Run time (one core, CPU):
* 10-11.5 s at VDD 2.7 V (28 points, tt and ss), 5.5-6.5 s at 1.5 V (16 points).
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ tper=400n
* reltol 1e-4, the step bounded at 5 ns only: with the default 1e-3 the bootstrapped gate's
* level after turn-on depends on the step (g(1.35) moves by 1.6 %, flat_boot by 0.9 point);
* with 1e-4 it agrees with reltol 1e-5 and a 0.1 ns step within 0.2 % at tt (ron_boot 432.4 ohm,
* flat_boot 11.01 %, gmin_comp at 1.5 V 1169 against 1171 uS); a 10 ns bound moves the last 0.8 %
* rshunt: 1 Tohm from every node to ground gives a floating node (a bootstrap plate, its n-well)
* a DC path, so the operating point converges on extracted netlists too (post thd at fs failed
* without it); it moves no figure by more than 1e-4 relative (tt, the reference)
.options reltol=1e-4 rshunt=1e12

Vvddb vdd_boot 0 dc {vdd}
Vvddc vdd_comp 0 dc {vdd}
Vss   vss  0 dc 0
Vphi  phi  0 pulse(0 {vdd} 14n 1n 1n 178n {tper})
* input: cycle 0 (warm-up) and cycle 1 at 0 V, cycle j at 0.1 (j - 1) V
Vin   in_plain 0 pwl(
+ 0 0 799n 0.0 800n 0.1 1199n 0.1 1200n 0.2 1599n 0.2 1600n 0.3 1999n 0.3 2000n 0.4
+ 2399n 0.4 2400n 0.5 2799n 0.5 2800n 0.6 3199n 0.6 3200n 0.7 3599n 0.7 3600n 0.8
+ 3999n 0.8 4000n 0.9 4399n 0.9 4400n 1.0 4799n 1.0 4800n 1.1 5199n 1.1 5200n 1.2
+ 5599n 1.2 5600n 1.3 5999n 1.3 6000n 1.4 6399n 1.4 6400n 1.5 6799n 1.5 6800n 1.6
+ 7199n 1.6 7200n 1.7 7599n 1.7 7600n 1.8 7999n 1.8 8000n 1.9 8399n 1.9 8400n 2.0
+ 8799n 2.0 8800n 2.1 9199n 2.1 9200n 2.2 9599n 2.2 9600n 2.3 9999n 2.3 10000n 2.4
+ 10399n 2.4 10400n 2.5 10799n 2.5 10800n 2.6 11199n 2.6 11200n 2.7 11599n 2.7 11600n 2.8
+ 11999n 2.8 12000n 2.9 12399n 2.9 12400n 3.0 12799n 3.0 12800n 3.1 13199n 3.1 13200n 3.2
+ 13599n 3.2 13600n 3.3 13999n 3.3 14000n 3.4)
Eib   in_boot 0 in_plain 0 1
Eic   in_comp 0 in_plain 0 1
* outputs 10 mV above the inputs: the switch current flows out -> in, i(v) < 0
Vtp   out_plain in_plain dc 10m
Vtb   out_boot  in_boot  dc 10m
Vtc   out_comp  in_comp  dc 10m
@DUTLINE@

.control
set num_threads=1
let vdd = @VDD@
* points 0, 0.1, .. <= VDD; point k is in cycle k + 1
let npt = floor(vdd/0.1 + 1e-6) + 1
let tstop = npt*400n + 200n
tran 5n $&tstop
let gp = vector(npt)
let gb = vector(npt)
let gc = vector(npt)
let vi = vector(npt)
let k = 0
while k < npt
  let ta = (k + 1)*400n + 150n
  let tb = (k + 1)*400n + 190n
  meas tran ip avg i(vtp) from=$&ta to=$&tb
  meas tran ib avg i(vtb) from=$&ta to=$&tb
  meas tran ic avg i(vtc) from=$&ta to=$&tb
  let gp[k] = -ip/10m
  let gb[k] = -ib/10m
  let gc[k] = -ic/10m
  let vi[k] = 0.1*k
  let k = k + 1
end
echo "# vin g_plain g_boot g_comp (V, S): end-of-phase conductance, VDD = $&vdd V" > gsweep.txt
let k = 0
while k < npt
  let a = vi[k]
  let b = gp[k]
  let c = gb[k]
  let d = gc[k]
  echo "$&a $&b $&c $&d" >> gsweep.txt
  let k = k + 1
end
echo "RESULT vdd $&vdd"
* g at 1.35 V and at the ends of full scale, linear between the neighbouring points
let gat = vector(9)
let vat = vector(3)
let vat[0] = 1.35
let vat[1] = 0.85
let vat[2] = 1.85
let j = 0
while j < 3
  let x = vat[j]/0.1
  let i = floor(x + 1e-6)
  let f = x - i
  if i + 1 < npt
    let gat[3*j] = gp[i] + f*(gp[i+1] - gp[i])
    let gat[3*j+1] = gb[i] + f*(gb[i+1] - gb[i])
    let gat[3*j+2] = gc[i] + f*(gc[i+1] - gc[i])
  end
  let j = j + 1
end
if npt > 19
  let r = 1/gat[0]
  echo "RESULT ron_plain $&r"
  let r = 1/gat[1]
  echo "RESULT ron_boot $&r"
  let r = 1/gat[2]
  echo "RESULT ron_comp $&r"
* flatness over 0.85..1.85 V: the interpolated ends and the points between them
  let bmin = min(gat[4], gat[7])
  let bmax = max(gat[4], gat[7])
  let cmin = min(gat[5], gat[8])
  let cmax = max(gat[5], gat[8])
  let k = 9
  while k < 19
    let bmin = min(bmin, gb[k])
    let bmax = max(bmax, gb[k])
    let cmin = min(cmin, gc[k])
    let cmax = max(cmax, gc[k])
    let k = k + 1
  end
  let fb = 100*(1 - bmin/bmax)
  let fc = 100*(1 - cmin/cmax)
  echo "RESULT flat_boot $&fb"
  echo "RESULT flat_comp $&fc"
end
let m = vecmin(gb)
echo "RESULT gmin_boot $&m"
let m = vecmin(gc)
echo "RESULT gmin_comp $&m"
* dead zone of the plain switch: the part of each 0.1 V segment where g < 40 uS
let gth = 40u
let dead = 0
let k = 0
while k < npt - 1
  let a = gp[k]
  let b = gp[k+1]
  if a < gth & b < gth
    let dead = dead + 0.1
  else
    if a < gth | b < gth
      let dead = dead + 0.1*(gth - min(a, b))/abs(b - a)
    end
  end
  let k = k + 1
end
echo "RESULT dead_plain $&dead"
.endc
.end
