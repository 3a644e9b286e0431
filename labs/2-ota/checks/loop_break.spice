* Lab 2 check `loop_break`: the DM and CM loop gains by breaking each loop at a gate and loading
* the broken node with a replica of that gate, against bench loop's Tian probes
* What: bench loop's phi2 network (ideal Ci 2 pF from each output to the opposite input, Cs 1 pF
* from each input to ground, each scaled by the kit's MIM corner, as is CLOAD on each output; 60 fF
* at each input; 100 Mohm from each output to its feedback input for the DC), clocks static in
* phi2, cmg's DC from a servo (vocm = vcm) low-passed by 1 Mohm / 1 F. Two circuits in one AC run:
*   DM (XDUT): the loop is cut between the feedback nodes xp, xn and the inputs inp, inn. The
*     inputs are driven by the test source (+-0.5 V AC) on top of their DC, which is the DC of
*     xp, xn (buffered, low-passed by 1 Gohm / 1 F). xp and xn, cut from the inputs, are loaded
*     by the inputs of a replica OTA (XDR): its outputs held by sources at the DUT's output DC,
*     its cmg and cms at the DUT's cmg DC, its inputs at xp, xn. The DUT's CM loop stays closed
*     (cms tied to cmg). T = -(v(xp) - v(xn)) / (v(inp) - v(inn)).
*   CM (XC, a second copy of the DUT in its own network): the loop is cut between cms and cmg;
*     cmg is driven by the test source (1 V AC) on top of the servo's DC; cms, cut from cmg, is
*     loaded by the cmg pin of a replica (XCR: outputs held at XC's output DC, inputs at XC's
*     input DC, its own cms at XC's cmg DC) and reaches cmg's DC through 1 Gohm (negligible
*     against the ~0.1 pF of cms at MHz). T = -v(cms) / v(cmg).
* The replicas stand for the gates that the cut takes away: the DUT's own input pair (the DM
* cut) and its own CMFB sinks (the CM cut), at the same operating point. What the method leaves
* out is what a replica with its outputs held cannot show: its folding nodes stay low-impedance,
* so its gates lack the Miller part of their Cgd that the DUT's own gates see where the DUT's
* outputs are high-impedance, and what flows back through the cut (Tian's probes keep both). At
* the crossovers the outputs are low-impedance (the load's capacitance) and the two methods agree
* (the reference, against bench loop: pm 0.0002 / 0.0003 deg, fc 2e-5 at tt / ss; cm_pm 0.015
* deg, cm_fc 0.2 %); well below them they do not: |T| at 1 kHz is 77.6 dB here against Tian's
* 74.6 dB (10 kHz: 67.5 / 66.9 dB; from 100 kHz on within 0.01 dB). Holding the replica's outputs
* through 100 Mohm and 1.2 pF instead brings 1 kHz to 74.5 dB and moves pm and fc by 0.007 deg
* and 2e-5. Without a replica at all the cut gives pm 82.2 deg and fc 28.6 MHz (tt): the gate's
* load is 13 % of fc.
* pm, fc (cm_pm, cm_fc): at the last 0 dB crossing of |T| (1 kHz .. 1 GHz, 40 points a decade),
* pm = 180 + the phase of T there (continuous from 1 kHz, where it is near 0).
* Results: pm_break, fc_break, cm_pm_break, cm_fc_break (deg, Hz); t1k_break (dB, DM at 1 kHz).
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ vcm=1.35 kc={cap_carea/1.5e-15} cl={@CLOAD@*1e-12}
* reltol 1e-5: at ngspice's default (1e-3) the operating point may stop with a node ~1 mV off its
* solution (a node at 1.9 V passes the default test within 1.9 mV): the pair's common source that far
* off moves gm1 by ~2 % (fc by 0.4 % at tt); abstol stays 1e-12 (at 1e-15 the operating point of
* check loop_break, four OTAs and their 1 Gohm paths, fails)
.options reltol=1e-5 vntol=1e-9
Vvdd vdd 0 dc {vdd}
Vvss vss 0 dc 0
Vdr  vdr 0 dc {vdd}
Vvcm vcm 0 dc {vcm}
Vp1  phi1 0 dc 0
Vp2  phi2 0 dc {vdd}
* ---- DM: the DUT, its inputs driven, the feedback nodes loaded by the replica XDR
Iref vdr iref 5u
@DUTLINE@
Cip outp xn {2p*kc}
Cin outn xp {2p*kc}
Csp xp 0 {1p*kc}
Csn xn 0 {1p*kc}
Cpp xp 0 60f
Cpn xn 0 60f
Clp outp 0 {cl*kc}
Cln outn 0 {cl*kc}
Rdp outp xn 100Meg
Rdn outn xp 100Meg
Ebxp bxp 0 xp 0 1
Rlxp bxp lxp 1G
Clxp lxp 0 1
Ebxn bxn 0 xn 0 1
Rlxn bxn lxn 1G
Clxn lxn 0 1
Vtp inp lxp dc 0 ac 0.5
Vtn inn lxn dc 0 ac -0.5
Vcms cmg cms 0
Ecm cme 0 vol='max(0.4, min(1.4, v(iref) + 10*((v(outp)+v(outn))/2 - {vcm})))'
Rcf cme cmf 1Meg
Ccf cmf 0 1
Rcm cmf cmg 1G
* the replica: inputs on xp, xn; outputs, cmg and cms held at the DUT's DC
Irr vdr rref 5u
XDR xp xn rop ron vcm rref phi1 phi2 rcg rcg vdd vss ota
Ebop bop 0 outp 0 1
Rlop bop rop_l 1G
Clop rop_l 0 1
Erop rop 0 rop_l 0 1
Ebon bon 0 outn 0 1
Rlon bon ron_l 1G
Clon ron_l 0 1
Eron ron 0 ron_l 0 1
Ebcg bcg 0 cmg 0 1
Rlcg bcg rcg_l 1G
Clcg rcg_l 0 1
Ercg rcg 0 rcg_l 0 1
* ---- CM: a second copy of the DUT, cut between cms and cmg, cms loaded by the replica XCR
Icr vdr ciref 5u
XC cinp cinn coutp coutn vcm ciref phi1 phi2 ccms ccmg vdd vss ota
CCip coutp cinn {2p*kc}
CCin coutn cinp {2p*kc}
CCsp cinp 0 {1p*kc}
CCsn cinn 0 {1p*kc}
CCpp cinp 0 60f
CCpn cinn 0 60f
CClp coutp 0 {cl*kc}
CCln coutn 0 {cl*kc}
RCdp coutp cinn 100Meg
RCdn coutn cinp 100Meg
ECcm ccme 0 vol='max(0.4, min(1.4, v(ciref) + 10*((v(coutp)+v(coutn))/2 - {vcm})))'
RCcf ccme ccmf 1Meg
CCcf ccmf 0 1
ECcb ccmb 0 ccmf 0 1
Vtc ccmg ccmb dc 0 ac 1
RCms ccmb ccms 1G
* the replica: its cmg pin on ccms; outputs, inputs and its own cms held at XC's DC
Icrr vdr cref 5u
XCR cri crj crop cron vcm cref phi1 phi2 crs ccms vdd vss ota
ECbp cbp 0 coutp 0 1
RClp cbp crop_l 1G
CClp2 crop_l 0 1
ECop crop 0 crop_l 0 1
ECbn cbn 0 coutn 0 1
RCln cbn cron_l 1G
CCln2 cron_l 0 1
ECon cron 0 cron_l 0 1
ECbi cbi 0 cinp 0 1
RCli cbi cri_l 1G
CCli cri_l 0 1
ECri cri 0 cri_l 0 1
ECbj cbj 0 cinn 0 1
RClj cbj crj_l 1G
CClj crj_l 0 1
ECrj crj 0 crj_l 0 1
ECrs crs 0 ccmb 0 1
.nodeset v(outp)=1.35 v(outn)=1.35 v(xp)=1.35 v(xn)=1.35 v(cmg)=0.8 v(cms)=0.8 v(iref)=0.8
.nodeset v(coutp)=1.35 v(coutn)=1.35 v(cinp)=1.35 v(cinn)=1.35 v(ccmg)=0.8 v(ccms)=0.8 v(ciref)=0.8
.nodeset v(rop)=1.35 v(ron)=1.35 v(rcg)=0.8 v(rref)=0.8 v(crop)=1.35 v(cron)=1.35 v(cref)=0.8
* the low-passed hold nodes too: without them the operating point can end on a false solution
* (seen when ota.spice's capacitor lines changed terminal order: the outputs at 0.87 V, the
* replica's outputs at 0, pm 0.4 deg off and no CM crossing at all)
.nodeset v(rop_l)=1.35 v(ron_l)=1.35 v(rcg_l)=0.8 v(crop_l)=1.35 v(cron_l)=1.35 v(cri_l)=1.35 v(crj_l)=1.35
.nodeset v(lxp)=1.35 v(lxn)=1.35 v(cmf)=0.8 v(ccmf)=0.8
.control
set num_threads=1
ac dec 40 1k 1g
let tdm = -(v(xp) - v(xn)) / (v(inp) - v(inn))
let tcm = -v(ccms) / v(ccmg)
let tdb = db(tdm)
let tph = 180/pi*cph(tdm)
meas ac fc when tdb=0 cross=last
meas ac ph find tph when tdb=0 cross=last
meas ac t1k find tdb at=1k
let pm = 180 + ph
echo "RESULT pm_break $&pm"
echo "RESULT fc_break $&fc"
echo "RESULT t1k_break $&t1k"
let tdb = db(tcm)
let tph = 180/pi*cph(tcm)
meas ac cfc when tdb=0 cross=last
meas ac cph find tph when tdb=0 cross=last
let cpm = 180 + cph
echo "RESULT cm_pm_break $&cpm"
echo "RESULT cm_fc_break $&cfc"
.endc
.end
