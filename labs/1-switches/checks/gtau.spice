* Lab 1 check `gtau`: each cell's on-conductance at VDD 2.7 V from the time constant of a small
* step into a known capacitor; independent of bench gsweep (an ideal source holds the output,
* the current is read).
* What: the three cells clocked as in gsweep (2.5 MHz, phi high 14.5..193.5 ns of each 400 ns
* cycle at 50 %), all inputs from one ideal source, each output on an ideal capacitor of CLOAD
* pF and nothing else. Cycle 0 is a warm-up; the input is 0.85 V in cycle 1, 1.35 V in cycle 2,
* 1.85 V in cycle 3, each time first 20 mV higher: the capacitor tracks it through the closed
* switch, and 160 ns into the cycle (in gsweep's 150..190 ns window) the input steps down by 20
* mV in 10 ps to the level. err = V(out) - V(in) then decays with tau = (C + Cp) / g, g the
* conductance with the input (source) at the level and the output (drain) a few mV above, as in
* gsweep (10 mV above):
*   tau = (t(err = 5 mV) - t(err = 15 mV)) / ln 3
* Cp (the output node's junction and gate-drain capacitance, ~10 fF) is removed by running the
* check at two capacitances (CLOAD 2 and 4): g = (C2 - C1) / (tau2 - tau1), Cp = g tau1 - C1
* (tests/benches.test). The plain switch is off at 1.85 V (cut-off 1.64..1.80 V): no figure.
* Results: tau_plain_085 tau_plain_135 tau_boot_085 tau_boot_135 tau_boot_185 tau_comp_085
* tau_comp_135 tau_comp_185 (s), cload (F).
* Placeholders (each between @ signs): LIBS TEMP VDD DUT DUTLINE CLOAD.
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ tper=400n cl={@CLOAD@*1p} dv=20m

Vvddb vdd_boot 0 dc {vdd}
Vvddc vdd_comp 0 dc {vdd}
Vss   vss  0 dc 0
Vphi  phi  0 pulse(0 {vdd} 14n 1n 1n 178n {tper})
Vin   in_plain 0 pwl(0 {0.85+dv} 560n {0.85+dv} 560.01n 0.85 799n 0.85 800n {1.35+dv}
+ 960n {1.35+dv} 960.01n 1.35 1199n 1.35 1200n {1.85+dv} 1360n {1.85+dv} 1360.01n 1.85)
Eib   in_boot 0 in_plain 0 1
Eic   in_comp 0 in_plain 0 1
Cp    out_plain 0 {cl}
Cb    out_boot  0 {cl}
Cc    out_comp  0 {cl}
.ic v(out_plain)={0.85+dv} v(out_boot)={0.85+dv} v(out_comp)={0.85+dv}
@DUTLINE@

.control
set num_threads=1
tran 0.1n 1395n 0 0.1n
let cl = @CLOAD@*1p
echo "RESULT cload $&cl"
let e_plain = v(out_plain) - v(in_plain)
let e_boot = v(out_boot) - v(in_boot)
let e_comp = v(out_comp) - v(in_comp)
let k = 1
foreach vin 085 135 185
  let ts = k*400n + 160.01n
  let te = k*400n + 192n
  set cells = ( plain boot comp )
  if k = 3
    set cells = ( boot comp )
  end
  foreach cell $cells
    let ta = -1
    let tb = -1
    meas tran ta when e_{$cell}=15m fall=1 from=$&ts to=$&te
    meas tran tb when e_{$cell}=5m fall=1 from=$&ts to=$&te
    if ta > 0 & tb > ta
      let tau = (tb - ta)/ln(3)
      echo "RESULT tau_{$cell}_$vin $&tau"
    end
  end
  let k = k + 1
end
.endc
.end
