* Lab 5: the first integrator, fully differential and bottom-plate sampled (your file).
* Pins, in this order (the grader's benches connect them so):
*   inp inn    the differential input (each 0.85..1.85 V around vcm)
*   outp outn  the outputs: vod = outp - outn moves by (Cs / Ci) (vin - vdac) each cycle
*   xp xn      the summing nodes: Ci's top plate, S4 and the OTA's input of each path; brought
*              out only so that the benches can read the residual there (ota_gain, ota_pm)
*   vcm        1.35 V: the top plates' reset and the OTA's CM target
*   vrefp vrefn  1.85 V and 0.85 V: the 1-bit DAC's references
*   iref       5 uA that the bench sinks into this pin: the OTA's one bias reference
*   phi1 phi1d phi2 phi2d  the non-overlapping phases (400 ns) and their delayed copies
*   d          the comparator's bit for the next phi2: 1 puts the p side's Cs on vrefp
*   vdd        2.7 V for the OTA alone (its current is the row i_ota)
*   vdd_sw     2.7 V for the switches' drivers and the DAC's logic
*   vss        ground
* The blocks of other labs (lab.tsv `uses`): instantiate lab 2's OTA as
*   X... inp inn outp outn vcm iref phi1 phi2 cms cmg vdd vss ota
* and lab 1's compensated switch as
*   X... in out phi vdd vss sw_comp
* without defining them: the grader adds their reference netlists to the deck, and draws their
* reference layouts first, so that your integ.tcl places them with getcell.
* Rules: only the kit's devices as X lines, each finger at most 10 um wide; nothing ideal; no
* device beyond 3.3 V on |Vgs|, |Vgd| or |Vds| (vstress). Cs and Ci as 0.5 pF cap_cmim units
* (18.2 x 18.2 um), each written top plate (the summing-node side) first.
.subckt integ inp inn outp outn xp xn vcm vrefp vrefn iref phi1 phi1d phi2 phi2d d vdd vdd_sw vss
* TODO: the OTA (lab 2's, with cms tied to cmg), its inputs on the summing nodes
* TODO: S1 per side: sw_comp from the input to Cs's bottom plate, on phi1d
* TODO: S2 per side: Cs's top plate to vcm on phi1; S4: Cs's top plate to the summing node on phi2
* TODO: the DAC per side: Cs's bottom plate to vrefp or vrefn on phi2d, as d says, and its logic
* TODO: Cs (2 units) and Ci (4 units) per side, and the dummy units of your array
.ends integ
