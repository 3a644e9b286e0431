* Lab 1 check `gtau15`: the conductances of bench gsweep's rows at VDD 1.5 V (gmin15_boot,
* gmin15_comp, dead_plain) from the time constant of a small step into a known capacitor, as
* check gtau does at 2.7 V (its header gives the method).
* What: the cells clocked as in gsweep; cycle 0 a warm-up. The plain switch on an input of its
* own: 0.7 V in cycle 1, stepped 40 ns into the cycle (its gate is phi: on within 2 ns of the
* edge; tau ~30 ns at 1 pF), and 0.6 V in cycle 2, stepped 60 ns into it (the output follows
* the input down from 0.7 V first: ~6 tau); the two points bracket its cut-off at 1.5 V, where
* its conductance crosses 40 uS, at tt and ss. The boot and comp cells on the other input at
* VDD (their lowest conductance over 0..VDD at 1.5 V). At 1.5 V the comp cell lifts its gate for
* most of the phase: its conductance still rises across gsweep's 150..190 ns window (tt: 1.10
* to 1.19 mS, ss: 0.52 to 0.72 mS), and gsweep reports the window's mean. So that input steps
* down from VDD + 20 mV to VDD once in each of cycles 1..4, at 154, 164, 174 and 184 ns of the
* cycle (and goes back up while phi is low): each decay is read 1..2 ns after its step, and
* the mean of the four conductances is the midpoint rule for the window's mean. Down steps
* only: the boot and comp gates follow the input, so on an up step the output is the source,
* Vgs is VDD + err and the conductance reads ~2 % high; on a down step the input is the
* source at VDD and the output a few mV above it, as in gsweep. Each step 20 mV in 10 ps; tau =
* (t(err = 5 mV) - t(err = 15 mV)) / ln 3. One capacitance, CLOAD 1: a second one would be read
* later on a conductance that moves up to 1.3 %/ns; the output node's own capacitance Cp (~10
* fF, 1 %) comes from check gtau at the same corner: g = (C + Cp) / tau (tests/benches.test).
* For the comp cell that Cp is uncertain by its size: at 1.5 V its gate, which SW's
* gate-drain capacitance pulls, is still being lifted.
* Results: tau_plain_070 tau_plain_060, tau_boot_top1 .. tau_boot_top4, tau_comp_top1 ..
* tau_comp_top4 (s), cload (F).
* Placeholders (each between @ signs): LIBS TEMP VDD DUT DUTLINE CLOAD.
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ tper=400n cl={@CLOAD@*1p} dv=20m

Vvddb vdd_boot 0 dc {vdd}
Vvddc vdd_comp 0 dc {vdd}
Vss   vss  0 dc 0
Vphi  phi  0 pulse(0 {vdd} 14n 1n 1n 178n {tper})
Vin   in_plain 0 pwl(0 {0.7+dv} 440n {0.7+dv} 440.01n 0.7 799n 0.7 800n {0.6+dv}
+ 860n {0.6+dv} 860.01n 0.6)
Vib   in_boot 0 pwl(0 {vdd+dv} 554n {vdd+dv} 554.01n {vdd} 799n {vdd} 800n {vdd+dv}
+ 964n {vdd+dv} 964.01n {vdd} 1199n {vdd} 1200n {vdd+dv} 1374n {vdd+dv} 1374.01n {vdd}
+ 1599n {vdd} 1600n {vdd+dv} 1784n {vdd+dv} 1784.01n {vdd})
Eic   in_comp 0 in_boot 0 1
Cp    out_plain 0 {cl}
Cb    out_boot  0 {cl}
Cc    out_comp  0 {cl}
* the capacitors start at their cycle-1 level (the plain switch near its cut-off is slow)
.ic v(out_plain)={0.7+dv} v(out_boot)={vdd+dv} v(out_comp)={vdd+dv}
@DUTLINE@

.control
set num_threads=1
tran 0.1n 1795n 0 0.1n
let cl = @CLOAD@*1p
echo "RESULT cload $&cl"
let e_plain = v(out_plain) - v(in_plain)
let e_boot = v(out_boot) - v(in_boot)
let e_comp = v(out_comp) - v(in_comp)
foreach vin 070 060
  if $vin = 070
    let ts = 440.01n
    let te = 592n
  else
    let ts = 860.01n
    let te = 992n
  end
  let ta = -1
  let tb = -1
  meas tran ta when e_plain=15m fall=1 from=$&ts to=$&te
  meas tran tb when e_plain=5m fall=1 from=$&ts to=$&te
  if ta > 0 & tb > ta
    let tau = (tb - ta)/ln(3)
    echo "RESULT tau_plain_$vin $&tau"
  end
end
* one down step in each of cycles 1..4, 10 ns later each cycle
foreach cell boot comp
  let k = 1
  while k <= 4
    let ts = 154.01n + k*400n + (k - 1)*10n
    let te = k*400n + 192n
    let ta = -1
    let tb = -1
    meas tran ta when e_{$cell}=15m fall=1 from=$&ts to=$&te
    meas tran tb when e_{$cell}=5m fall=1 from=$&ts to=$&te
    if ta > 0 & tb > ta
      let tau = (tb - ta)/ln(3)
      echo "RESULT tau_{$cell}_top$&k $&tau"
    end
    let k = k + 1
  end
end
.endc
.end
