* Lab 2 check `step_wave`: bench step's run again, its waveforms written for checks/step.tcl
* What: bench step's circuit and analysis, line for line (tests/benches.test holds them to the
* bench's): the OTA in the hard-wired phi2 network, the bottom plates stepping by 2 V
* differential. ngspice measures nothing here: it writes v(outp), v(outn), v(bp) and v(bn) at
* every time point to step.raw (binary), which checks/step.tcl reads (edges from the drive).
* Results: RESULT step_points <count> (time points written).
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ vcm=1.35 kc={cap_carea/1.5e-15} cl={@CLOAD@*1e-12}
* rshunt: a DC path for floating nodes (an open sense capacitor, an empty DUT)
.options reltol=1e-5 vntol=1e-7 abstol=1e-14 rshunt=1e12

Vvdd  vdd  0 dc {vdd}
Vvss  vss  0 dc 0
Vdr   vdr  0 dc {vdd}
Vvcm  vcm  0 dc {vcm}
* the 5 uA reference sunk by iref, from the bench's own supply (compliance up to vdr)
Biref vdr iref i='5u*min(1, max(0, (v(vdr) - v(iref))/0.1))'
Vp1   phi1 0 dc 0
Vp2   phi2 0 dc {vdd}
Vtie  cms  cmg dc 0
* bottom plates: -+0.5 V at 20 ns (vod -> -0.5 V: Ci from outn to inp, vod = (Cs/Ci) (bp - bn)),
* then the 2 V differential steps at 100 ns (vod -> +0.5 V) and 400 ns (back to -0.5 V)
Vbp   bp   0 pwl(0 1.35 20n 1.35 21n 0.85 100n 0.85 101n 1.85 400n 1.85 401n 0.85)
Vbn   bn   0 pwl(0 1.35 20n 1.35 21n 1.85 100n 1.85 101n 0.85 400n 0.85 401n 1.85)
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
* cmg's DC: servo vbn + 10 (vocm - vcm), within 0.4..1.4 V, through 10 Mohm
Bcm   cme  0   v='max(0.4, min(1.4, v(iref) + 10*((v(outp)+v(outn))/2 - {vcm})))'
Rsv   cme  cmg 10Meg
.nodeset v(outp)=1.35 v(outn)=1.35 v(inp)=1.35 v(inn)=1.35 v(cmg)=0.8 v(iref)=0.8

.control
set num_threads=1
set filetype=binary
save v(outp) v(outn) v(bp) v(bn)
tran 0.2n 700n 0 0.2n
write step.raw v(outp) v(outn) v(bp) v(bn)
let np = length(time)
echo "RESULT step_points $&np"
.endc
.end
