* Lab 1 check `wave`: bench cycle's run again, its waveforms written for the Tcl checks
* What: the same stimulus as bench cycle (clock 2.5 MHz, phi high 14.5..193.5 ns of each 400 ns
* cycle at 50 %; inputs at 0 V in a warm-up cycle, then 0, 1.35, 1.85 V and VDD a cycle each;
* outputs 10 mV above the inputs; reltol 1e-5, time step bounded at 0.1 ns: the same circuit
* and analysis lines, which tests/benches.test holds to the bench's). ngspice measures nothing
* here: it writes every node voltage and source current to wave.raw (binary, ~90 MB with the
* models' internal nodes) and its own flattened netlist to listing.txt (`listing expand`:
* every MOS with the nodes of its d g s b), and tests/checks/vstress.tcl and checks/ton.tcl read them.
* Results: RESULT wave_points <count> (time points written).
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ tper=400n
* bench cycle's options, so that the run is the same run
.options reltol=1e-5 rshunt=1e12

Vvddb vdd_boot 0 dc {vdd}
Vvddc vdd_comp 0 dc {vdd}
Vss   vss  0 dc 0
Vphi  phi  0 pulse(0 {vdd} 14n 1n 1n 178n {tper})
Vin   in_plain 0 pwl(0 0 799n 0 800n 1.35 1199n 1.35 1200n 1.85 1599n 1.85 1600n {vdd})
Eib   in_boot 0 in_plain 0 1
Eic   in_comp 0 in_plain 0 1
Vtp   out_plain in_plain dc 10m
Vtb   out_boot  in_boot  dc 10m
Vtc   out_comp  in_comp  dc 10m
@DUTLINE@

.control
set num_threads=1
set filetype=binary
listing expand > listing.txt
tran 0.1n 2000n
write wave.raw
let np = length(time)
echo "RESULT wave_points $&np"
.endc
.end
