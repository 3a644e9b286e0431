* Lab 2 check `cm_wave`: bench cm's run again, its waveforms written for checks/cm_err.tcl and
* lab 1's checks/vstress.tcl
* What: bench cm's circuit and analysis, line for line (tests/benches.test holds them to the
* bench's): the OTA clocked in the hard-wired phi2 network, vod stepping +1, 0, -1, 0 V a period
* each. ngspice measures nothing here: it writes every node voltage and source current to
* wave.raw (binary, ~35 MB: every time point, the models' internal nodes too) and its own
* flattened netlist to listing.txt (`listing expand`: every MOS with the nodes of its d g s b).
* checks/cm_err.tcl reads the clocks, the drive and the outputs; tests/checks/vstress.tcl
* (run as it is: it reads any such run folder) reads every device's nodes.
* Results: RESULT wave_points <count> (time points written).
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ vcm=1.35 kc={cap_carea/1.5e-15} cl={@CLOAD@*1e-12}
.param tper=400n npat=4 tend={200n + 4*npat*tper}
.csparam tend={tend} npat={npat}
* reltol 1e-5: with 1e-4 the phase-end samples scatter by ~1 mV from period to period
* rshunt: a DC path for floating nodes (the CMFB's plates in the operating point, with both clocks
* low; an open sense capacitor; an empty DUT)
.options reltol=1e-5 rshunt=1e12

Vvdd  vdd  0 dc {vdd}
Vvss  vss  0 dc 0
Vdr   vdr  0 dc {vdd}
Vvcm  vcm  0 dc {vcm}
* the 5 uA reference sunk by iref, from the bench's own supply (compliance up to vdr)
Biref vdr iref i='5u*min(1, max(0, (v(vdr) - v(iref))/0.1))'
Vp1   phi1 0 pulse(0 {vdd} 10n 1n 1n 178n {tper})
Vp2   phi2 0 pulse(0 {vdd} 210n 1n 1n 178n {tper})
Vtie  cms  cmg dc 0
* bottom plates: vod = (Cs/Ci) (bp - bn) (Ci from outn to inp). From 200 ns vod is +1, 0, -1, 0 V in
* turn,
* a period each: 1.0 V steps (the integrator's largest), 2 V differential on the plates; each step
* at 200 ns of its period (1 ns edges, in the gap before phi2: the integrator's output moves in
* phi2)
Vbp   bp   0 pwl(0 1.35 200n 1.35 201n 2.35 600n 2.35 601n 1.35 1000n 1.35 1001n 0.35 1400n 0.35 1401n 1.35 1800n 1.35 1801n 2.35) r=201n
Vbn   bn   0 pwl(0 1.35 200n 1.35 201n 0.35 600n 0.35 601n 1.35 1000n 1.35 1001n 2.35 1400n 2.35 1401n 1.35 1800n 1.35 1801n 0.35) r=201n
@DUTLINE@
* phi2 network
Csp   bp   inp {1p*kc}
Csn   bn   inn {1p*kc}
Cip   outn inp {2p*kc}
Cin   outp inn {2p*kc}
Cpp   inp  0   60f
Cpn   inn  0   60f
Clp   outp 0   {cl*kc}
Cln   outn 0   {cl*kc}
Rlp   outn inp 1G
Rln   outp inn 1G
* start-up hold: cme = vbn + 100 (vocm - vcm - (cmg - vbn)), i.e. vocm - cmg = vcm - vbn within 1 %,
* on cmg through 1 kohm over the first phi1 and phi2, let go over 384..386 ns
Bsv   cme  0   v='max(0, min({vdd}, v(iref) + 100*((v(outp)+v(outn))/2 - {vcm} - v(cmg) + v(iref))))'
Bhold cmg  0   i='(v(cmg) - v(cme))*1m*max(0, min(1, (386n - time)/2n))'
.nodeset v(outp)=1.35 v(outn)=1.35 v(inp)=1.35 v(inn)=1.35 v(cmg)=0.8 v(iref)=0.8

.control
set num_threads=1
set filetype=binary
listing expand > listing.txt
tran 0.5n $&tend 0 0.5n
write wave.raw
let np = length(time)
echo "RESULT wave_points $&np"
.endc
.end
