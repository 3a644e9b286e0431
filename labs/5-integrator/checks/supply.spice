* Lab 5 check `supply`: the OTA's supply current at the integrator's operating point, against
* bench int's clocked average (i_ota)
* What: the integrator (pins as lab.tsv) with its clocks static, one operating point, no signal:
*   phi2 and phi2d high (S4 and the DAC on, d = 1), and phi1 high as well (phi1d low, S1 open): the
*   SC CMFB has no DC point of its own with phi1 low (its sense node cms sits between capacitors
*   only), so phi1 closes the CMFB's reset switches, which put cms on iref (vbn) and each output on
*   vcm through a switch: the OTA's bias as the CMFB holds it in steady state (cms = vbn when the
*   outputs sit at vcm), the summing nodes at vcm through S2 and S4, vin = 0 (inputs at vcm).
*   The same start as the benches' (their t = 0), read here as the figure.
* Why it agrees: every current the vdd pin feeds flows through a pmos source on vbp (the tail, the
*   two top sources, the bias branches) or through the phi2b inverter (static here; in the clocked
*   run it switches a few fF per cycle: nA). Bench int's mean over two clocked cycles differs
*   through the sources' output resistance (their drains move with the steps and the common mode)
*   and the displacement currents of the steps (they cancel over the two cycles' opposite steps).
* Results: i_ota_op (A): the current into the vdd pin (the 5 uA reference at iref comes from the
*   bench's own source, as in bench int); i_sw_op (A): into vdd_sw (the switches' drivers and the
*   DAC logic: leakage only when static); vocm_op (V): the outputs' common mode.
* Placeholders (each between @ signs): LIBS TEMP VDD DUT DUTLINE. Run time (one core): < 1 s.
@LIBS@
.temp @TEMP@
.include @DUT@
.param vdd=@VDD@ vcm=1.35 vrp=1.85 vrn=0.85
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 rshunt=1e12

Vvdd  vdd    0 dc {vdd}
Vvdsw vdd_sw 0 dc {vdd}
Vvss  vss    0 dc 0
Vdr   vdr    0 dc {vdd}
Vvcm  vcm    0 dc {vcm}
Vvrp  vrefp  0 dc {vrp}
Vvrn  vrefn  0 dc {vrn}
* the 5 uA reference sunk by iref, from the bench's own supply, as bench int's
Biref vdr iref i='5u*min(1, max(0, (v(vdr) - v(iref))/0.1))'
Vp1   phi1   0 dc {vdd}
Vp1d  phi1d  0 dc 0
Vp2   phi2   0 dc {vdd}
Vp2d  phi2d  0 dc {vdd}
Vinp  inp    0 dc {vcm}
Vinn  inn    0 dc {vcm}
Vd    d      0 dc {vdd}
@DUTLINE@

.control
set num_threads=1
op
let iota = -i(vvdd)
let isw = -i(vvdsw)
let vocm = (v(outp) + v(outn))/2
echo "RESULT i_ota_op $&iota"
echo "RESULT i_sw_op $&isw"
echo "RESULT vocm_op $&vocm"
.endc
.end
