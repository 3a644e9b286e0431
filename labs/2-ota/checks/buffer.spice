* Lab 2 check `buffer`: the OTA as a unity-gain buffer at its operating point: its supply current
* against bench cm's clocked average, and its offset against bench vos's servo
* What: the OTA as a fully differential unity-gain buffer (outp -> inn, outn -> inp, wires), clocks
* static in phi2, no load, the common mode held by a (clamped) servo on cmg with cms tied to cmg.
* One operating point; no analysis of a signal. The common-mode servo (gain 1000) holds vocm within
* 0.1 mV of vcm, so that the inputs sit at vcm as in bench vos.
*   i_total_op (A): the current from vdd at the operating point (the 5 uA reference comes from
*     its own source). Bench cm averages i(vdd) over clocked cycles with vod = +-1 V; the block's
*     currents are set by mirrors: the reference's agree to 0.08 % (tt) and 0.06 % (ss).
*   vos_buf (V): the differential input vinp - vinn that brings vod to 0, read as -vod: in the
*     buffer vinp - vinn = -vod, so vod = -vos A / (1 + A) (A ~ 1e4: 1e-4 relative). Run with
*     the grader's Monte Carlo libraries and seed (-seed 1001: its first sample) it is that
*     sample's offset; the kit draws each device's mismatch in the order ngspice expands the
*     instances, so XDUT must be the only kit instance here, as it is in bench vos.
* Results: i_total_op (A), vos_buf (V), vod_buf (V), vocm_buf (V).
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ vcm=1.35
* tight tolerances: vod is the small difference of two 1.35 V nodes; at ngspice's defaults (reltol
* 1e-3) the operating point may stop 10 uV off (seed 1002: 2.7 % of its 0.5 mV)
.options reltol=1e-6 vntol=1e-12 abstol=1e-15
Vvdd vdd 0 dc {vdd}
Vvss vss 0 dc 0
Vdr  vdr 0 dc {vdd}
Vvcm vcm 0 dc {vcm}
Iref vdr iref 5u
Vp1  phi1 0 dc 0
Vp2  phi2 0 dc {vdd}
@DUTLINE@
Vfp  inp outn 0
Vfn  inn outp 0
Ecm  cmg 0 vol='max(0.3, min(1.5, v(iref) + 1000*((v(outp)+v(outn))/2 - {vcm})))'
Vcms cms cmg 0
.nodeset v(outp)=1.35 v(outn)=1.35 v(cmg)=0.8 v(iref)=0.8
.control
set num_threads=1
op
let itot = -i(vvdd)
let vod = v(outp) - v(outn)
let vos = -vod
let vocm = (v(outp) + v(outn)) / 2
echo "RESULT i_total_op $&itot"
echo "RESULT vos_buf $&vos"
echo "RESULT vod_buf $&vod"
echo "RESULT vocm_buf $&vocm"
.endc
.end
