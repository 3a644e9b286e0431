* Lab 5 check `loop_tian`: the OTA's DM loop gain in the integrator's phi2 configuration by Tian's
* injection at the OTA's inputs, against bench loop (which cannot break the loop: two closed-loop runs)
* How it is used: rendered as a bench (labs/5-integrator/checks/, placeholders LIBS TEMP VDD DUT
*   CLOAD; @DUT@ holds the reference files as the grader appends them: integ.spice, ota.spice,
*   switches.spice), it does not instantiate the DUT's `integ` but integ_tian below: a copy of
*   ref/integ.spice's subcircuit with two changes only, (1) the OTA's inputs on two new pins gp, gn
*   (the gate side) instead of xp, xn (the summing-node side), (2) the CMFB node `cm` a pin. A test
*   holds the copy to ref/integ.spice: with "gn gp" read back as "xn xp" on XOTA's line and the
*   three new pins dropped, the two subcircuits must be the same text (tests: compare them line by
*   line); change both together.
* What: bench loop's circuit and clocks (static phi2, d = 1, the same CLOAD + 20 fF, 1 Gohm from
*   each output to its summing node), but an independent DC: phi1 = 0 (truly static) and the CMFB
*   node held by lab 2's servo on cm (vbn + 10 (vocm - vcm), within 0.4..1.4 V, low-passed by
*   1 Mohm / 1 F and fed through 1 Gohm: no AC path of its own); no servo at the outputs.
*   Tian's probes (two AC runs, 1 kHz .. 1 GHz, 40 points a decade): V from the summing node to
*   the gate (+-0.5 V, gate side +), then I into the gate (+-0.5 A); T = -1/(1 - 1/(2 (i1 v2 - v1
*   i2) + v1 + i2)), v differential at the gates, i through the V probes (lab 2's bench loop).
* Results (SI): pm_tian (deg), fc_tian (Hz), as bench loop counts them (last 0 dB crossing; pm =
*   180 + the phase there, unwrapped from 1 kHz).
* Agreement with bench loop (the reference, pre-layout, CLOAD 0.25 pF): pm_tian - pm 0.030 (ss) ..
*   0.088 deg (ff), 0.057 at tt; fc within 0.7e-4 (ss) .. 4.4e-4 (ff). Bench loop's T taken on this
*   deck's own operating point gives pm within 0.005 deg and fc within 2e-4 of Tian's (tt): the rest
*   is the two operating points. Suggested tolerance: 0.15 deg, fc 1e-3 relative.
* Run time (one core, CPU): 1.4..2.4 s.
* Data: loop_tian.txt (freq, |T| dB, freq, phase deg).
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ vcm=1.35 kc={cap_carea/1.5e-15} cl={@CLOAD@*1e-12}
.options reltol=1e-5 vntol=1e-9 abstol=1e-15 rshunt=1e12

.subckt integ_tian inp inn outp outn xp xn vcm vrefp vrefn iref phi1 phi1d phi2 phi2d d vdd vdd_sw vss gp gn cm
* lab 2's OTA: inp raises outp, so the p path's summing node xp is its inn; cms tied to cmg
XOTA gn gp outp outn vcm iref phi1 phi2 cm cm vdd vss ota
* S1: lab 1's compensated switch, in -> Cs bottom plate, on phi1d
XS1p inp cbp phi1d vdd_sw vss sw_comp
XS1n inn cbn phi1d vdd_sw vss sw_comp
* S2: Cs top plate -> vcm on phi1 (opens first: bottom-plate sampling)
XS2p ctp phi1 vcm vss sg13_hv_nmos w=6u l=0.6u ng=1 m=1
XS2n ctn phi1 vcm vss sg13_hv_nmos w=6u l=0.6u ng=1 m=1
* S4: Cs top plate -> the summing node on phi2
XS4p ctp phi2 xp vss sg13_hv_nmos w=12u l=0.6u ng=2 m=1
XS4n ctn phi2 xn vss sg13_hv_nmos w=12u l=0.6u ng=2 m=1
* DAC: Cs bottom plate -> vrefp (pmos) or vrefn (nmos) on phi2d, as d says
*   a = d.phi2d, b = db.phi2d; ab, bb their complements
XDPp cbp ab vrefp vdd_sw sg13_hv_pmos w=24u l=0.6u ng=3 m=1
XDNp cbp b vrefn vss sg13_hv_nmos w=12u l=0.6u ng=2 m=1
XDPn cbn bb vrefp vdd_sw sg13_hv_pmos w=24u l=0.6u ng=3 m=1
XDNn cbn a vrefn vss sg13_hv_nmos w=12u l=0.6u ng=2 m=1
* DAC logic on vdd_sw: db = not d; ab = nand(d, phi2d); a = not ab; bb = nand(db, phi2d); b = not bb
XLDn db d vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XLDp db d vdd_sw vdd_sw sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XLA1 ab d na vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XLA2 na phi2d vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XLA3 ab d vdd_sw vdd_sw sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XLA4 ab phi2d vdd_sw vdd_sw sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XLAn a ab vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XLAp a ab vdd_sw vdd_sw sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XLB1 bb db nb vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XLB2 nb phi2d vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XLB3 bb db vdd_sw vdd_sw sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XLB4 bb phi2d vdd_sw vdd_sw sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XLBn b bb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XLBp b bb vdd_sw vdd_sw sg13_hv_pmos w=2u l=0.4u ng=1 m=1
* Cs 1 pF (2 units) and Ci 2 pF (4 units) of 0.5 pF; the top plate (first node, TopMetal1)
* on the summing-node side, the bottom plate (Metal5) on the driven side
XCsp ctp cbp cap_cmim w=18.2u l=18.2u m=2
XCsn ctn cbn cap_cmim w=18.2u l=18.2u m=2
XCip xp outp cap_cmim w=18.2u l=18.2u m=4
XCin xn outn cap_cmim w=18.2u l=18.2u m=4
* dummies: the ring of 14 dummy units around the Cs/Ci array in the layout (same size as the
* units, corners left out), both plates on vss
XCD vss vss cap_cmim w=18.2u l=18.2u m=14
.ends integ_tian
Vvdd  vdd    0 dc {vdd}
Vvsw  vdd_sw 0 dc {vdd}
Vvss  vss    0 dc 0
Vdr   vdr    0 dc {vdd}
Vvcm  vcm    0 dc {vcm}
Vrp   vrefp  0 dc 1.85
Vrn   vrefn  0 dc 0.85
Biref vdr iref i='5u*min(1, max(0, (v(vdr) - v(iref))/0.1))'
Vp1   phi1   0 dc 0
Vp1d  phi1d  0 dc 0
Vp2   phi2   0 dc {vdd}
Vp2d  phi2d  0 dc {vdd}
Vd    d      0 dc {vdd}
Vinp  inp    0 dc {vcm}
Vinn  inn    0 dc {vcm}
XT inp inn outp outn xp xn vcm vrefp vrefn iref phi1 phi1d phi2 phi2d d vdd vdd_sw vss gp gn cm integ_tian
Clp   outp 0 {cl*kc + 20f}
Cln   outn 0 {cl*kc + 20f}
Rfp   outp xp 1G
Rfn   outn xn 1G
* Tian's probes: V from the summing node to the gate (gate side +), I into the gate
Vtp   gp xp dc 0 ac 0.5
Vtn   gn xn dc 0 ac -0.5
Itp   0 gp dc 0 ac 0
Itn   0 gn dc 0 ac 0
* the CMFB node's DC: lab 2's servo
Ecm   cme  0   vol='max(0.4, min(1.4, v(iref) + 10*((v(outp)+v(outn))/2 - {vcm})))'
Rcf   cme  cmf 1Meg
Ccf   cmf  0   1
Rcm   cmf  cm  1G
.nodeset v(outp)=1.35 v(outn)=1.35 v(xp)=1.35 v(xn)=1.35 v(cm)=0.75 v(iref)=0.75

.control
set num_threads=1
op
echo "NOTE loop_tian: outputs $&v(outp) V and $&v(outn) V, cm $&v(cm) V, iref $&v(iref) V"
ac dec 40 1k 1g
let v1 = v(gp)-v(gn)
let i1 = i(vtp)-i(vtn)
set p1 = "$curplot"
alter vtp acmag=0
alter vtn acmag=0
alter itp acmag=0.5
alter itn acmag=-0.5
ac dec 40 1k 1g
let v2 = v(gp)-v(gn)
let i2 = i(vtp)-i(vtn)
let t = -1/(1-1/(2*({$p1}.i1*v2-{$p1}.v1*i2)+{$p1}.v1+i2))
let ph = 180/pi*cph(t)
let p0 = ph[0] - 360*floor((ph[0] + 180)/360)
let tdb = db(t)
let tph = ph - (ph[0] - p0)
wrdata loop_tian.txt tdb tph
meas ac fc when tdb=0 cross=last
meas ac phc find tph when tdb=0 cross=last
let pm = 180 + phc
echo "RESULT pm_tian $&pm"
echo "RESULT fc_tian $&fc"
.endc
.end
