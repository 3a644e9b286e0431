* Lab 1 check `idd_droop`: each cell's supply current from the droop of a capacitor that
* supplies it alone, independent of bench cycle's average of the supply source's current.
* What: bench cycle's clock and inputs (0 V in a warm-up cycle and cycle 1, 1.35 V in cycles 2
* and 3; outputs 10 mV above the inputs). Each cell's supply pin (vdd_boot, vdd_comp) has an
* ideal 1 nF capacitor and reaches the VDD source through an ideal switch (1 mohm on, 1e15
* ohm off) that opens at 800 ns (the start of the 1.35 V cycle, phi low). From then on only
* the capacitor supplies the cell:
*   idd = C (V(800 ns) - V(1200 ns)) / 400 ns   (the 1.35 V cycle that bench cycle averages over)
* The supply sags by < 3 mV (comp) and < 0.6 mV (boot) over the cycle: < 0.1 % of VDD. Tight
* tolerances (reltol 1e-5): at ngspice's default the charge balance moves by ~0.5 %.
* Results (A): idd_boot_droop idd_comp_droop.
* Placeholders (each between @ signs): LIBS TEMP VDD DUT DUTLINE.
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ tper=400n cs=1n
.options reltol=1e-5 vntol=1e-9 abstol=1e-14

Vsup  sup  0 dc {vdd}
Vopen open 0 pwl(0 1 799n 1 800n 0)
Sb    sup vdd_boot open 0 swideal
Sc    sup vdd_comp open 0 swideal
.model swideal sw vt=0.5 vh=0.1 ron=1m roff=1e15
Cdb   vdd_boot 0 {cs}
Cdc   vdd_comp 0 {cs}
Vss   vss  0 dc 0
Vphi  phi  0 pulse(0 {vdd} 14n 1n 1n 178n {tper})
Vin   in_plain 0 pwl(0 0 799n 0 800n 1.35)
Eib   in_boot 0 in_plain 0 1
Eic   in_comp 0 in_plain 0 1
Vtp   out_plain in_plain dc 10m
Vtb   out_boot  in_boot  dc 10m
Vtc   out_comp  in_comp  dc 10m
@DUTLINE@

.control
set num_threads=1
tran 0.1n 1200n
let cs = 1n
* the sag from the source's level (full precision: meas keeps 7 digits)
let db = v(sup) - v(vdd_boot)
let dc = v(sup) - v(vdd_comp)
meas tran vb0 find db at=800n
meas tran vb1 find db at=1200n
meas tran vc0 find dc at=800n
meas tran vc1 find dc at=1200n
let ib = cs*(vb1 - vb0)/400n
let ic = cs*(vc1 - vc0)/400n
echo "RESULT idd_boot_droop $&ib"
echo "RESULT idd_comp_droop $&ic"
.endc
.end
