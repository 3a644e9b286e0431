* Lab 1 bench `cycle`: turn-on time, supply current and device stress of the three cells
* What: every cell clocked at 2.5 MHz (400 ns period, 1 ns edges, phi high 178 ns: 14.5..193.5 ns
* at 50 % of each cycle); the inputs (all three cells alike) at 0 V in a warm-up cycle, then at
* 0, 1.35, 1.85 V and VDD for a cycle each (changed at the end of a cycle, phi low); each output
* held 10 mV above its input by an ideal source. The time step is bounded at 0.1 ns: with a
* coarser step a floating cascode node (sw_comp's M9c source) takes non-physical values.
* Results (SI):
*   ton_boot, ton_comp (s): in the 1.85 V cycle, phi's rising edge at 50 % to the first time
*     the switch current reaches 90 % of that cycle's end-of-phase current (150..190 ns)
*   idd_boot, idd_comp (A): mean current drawn from vdd_boot, vdd_comp over the 1.35 V cycle
*   vstress (V): largest |Vgs|, |Vgd| or |Vds| of any MOS of the DUT over the whole run (the
*     grader's stress lines; a NOTE names the device)
* Placeholders (each between @ signs): LIBS TEMP VDD DUT DUTLINE STRESS. Run time (one core, CPU):
* 16-17 s at every corner.
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ tper=400n
* reltol 1e-5: the stress peaks are fast edges; with the default 1e-3 vstress came out 38 mV low
* at ssc (3.216 V against 3.253 V with a 0.02 ns step), with 1e-5 it agrees within 1 mV
* rshunt: 1 Tohm from every node to ground gives a floating node (a bootstrap plate, its n-well)
* a DC path, so the operating point converges on extracted netlists too (post thd at fs failed
* without it); it moves no figure by more than 1e-4 relative (tt, the reference)
.options reltol=1e-5 rshunt=1e12

Vvddb vdd_boot 0 dc {vdd}
Vvddc vdd_comp 0 dc {vdd}
Vss   vss  0 dc 0
Vphi  phi  0 pulse(0 {vdd} 14n 1n 1n 178n {tper})
* cycle 0 warm-up and cycle 1 at 0 V, cycle 2 at 1.35 V, cycle 3 at 1.85 V, cycle 4 at VDD
Vin   in_plain 0 pwl(0 0 799n 0 800n 1.35 1199n 1.35 1200n 1.85 1599n 1.85 1600n {vdd})
Eib   in_boot 0 in_plain 0 1
Eic   in_comp 0 in_plain 0 1
* outputs 10 mV above the inputs: the switch current flows out -> in, i(v) < 0
Vtp   out_plain in_plain dc 10m
Vtb   out_boot  in_boot  dc 10m
Vtc   out_comp  in_comp  dc 10m
@DUTLINE@

.control
set num_threads=1
tran 0.1n 2000n
* supply current over the 1.35 V cycle
meas tran ib avg i(vvddb) from=800n to=1200n
meas tran ic avg i(vvddc) from=800n to=1200n
let ib = -ib
let ic = -ic
echo "RESULT idd_boot $&ib"
echo "RESULT idd_comp $&ic"
* turn-on in the 1.85 V cycle: phi at 50 % at 1214.5 ns
let ton_boot = -1
let ton_comp = -1
meas tran gb avg i(vtb) from=1350n to=1390n
meas tran gc avg i(vtc) from=1350n to=1390n
meas tran ton_boot when i(vtb)=$&gb*0.9 fall=1 from=1214.5n
meas tran ton_comp when i(vtc)=$&gc*0.9 fall=1 from=1214.5n
if ton_boot > 0
  let t = ton_boot - 1214.5n
  echo "RESULT ton_boot $&t"
end
if ton_comp > 0
  let t = ton_comp - 1214.5n
  echo "RESULT ton_comp $&t"
end
@STRESS@
echo "RESULT vstress $&vstress"
.endc
.end
