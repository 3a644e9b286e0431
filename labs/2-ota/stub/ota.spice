* Lab 2: a fully differential folded-cascode OTA with its CMFB and its own bias (your file).
* Pins, in this order (the grader's benches connect them so):
*   inp inn    inputs (inp raises outp)
*   outp outn  outputs; each must swing 0.65..2.05 V with the gain still high
*   vcm        the outputs' common-mode target, 1.35 V from the bench
*   iref       5 uA that the bench sinks into this pin from its own supply: your one bias
*              reference (its current is not counted in yours)
*   phi1 phi2  the integrator's non-overlapping phases (400 ns period): they may clock a
*              switched-capacitor CMFB
*   cms cmg    the CMFB's sense node and the node that sets the CM current; the integrator ties
*              them, and the benches hold or break the CM loop between them
*   vdd vss    2.7 V and ground
*
* Rules: only the kit's devices as X lines (sg13_hv_nmos, sg13_hv_pmos, cap_cmim, ...), each finger
* at most 10 um wide; nothing ideal; every current from vdd counts (the row i_total); no device
* beyond 3.3 V on |Vgs|, |Vgd| or |Vds| (vstress).
* The load: Ci 2 pF from each output to the opposite input, Cs 1 pF from each input to ground and
* 0.27 pF on each output (the integrator's phi2 network, docs/system.md).
.subckt ota inp inn outp outn vcm iref phi1 phi2 cms cmg vdd vss
* TODO: the bias network from iref (the tail's, the sinks' and the cascodes' gate voltages)
* TODO: the tail and the pmos input pair
* TODO: the folding sinks (part of them on cmg), the nmos and pmos cascodes, the top sources
* TODO: the CMFB: sense capacitors from each output to cms, the switched capacitors and their
*       switches clocked by phi1 and phi2
.ends ota
