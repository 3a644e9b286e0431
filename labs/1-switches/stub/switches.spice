* Lab 1: three input switches (your file). Each cell has the pins in out phi vdd vss (phi high =
* on) and the main device SW: sg13_hv_nmos w=6u l=0.6u from in to out, body vss.
*
*   sw_plain  SW's gate on phi.
*   sw_boot   SW's gate held one VDD above the input while on, from a cap_cmim charged to VDD
*             while off (Abo and Gray's bootstrap); every clock device inside the cell.
*   sw_comp   the seed's body-effect-compensated switch: a diode device MD (SW's length and
*             body) adds its threshold at the input to the gate: gate = in + VDD + (Vgs of MD at
*             the input - Vgs of MD at ground).
*
* Rules: only the kit's devices as X lines (sg13_hv_nmos, sg13_hv_pmos, cap_cmim, ...), one
* supply (vdd, 2.7 V): a rail above it only if the cell makes it from vdd itself; no device
* beyond 3.3 V on |Vgs|, |Vgd| or |Vds| at any input from 0 to VDD (the row vstress).
* The grader's benches give vdd, phi and the inputs; nothing else.
.subckt switches vdd_boot vdd_comp vss phi in_plain out_plain in_boot out_boot in_comp out_comp
XPLAIN in_plain out_plain phi vss sw_plain
XBOOT in_boot out_boot phi vdd_boot vss sw_boot
XCOMP in_comp out_comp phi vdd_comp vss sw_comp
.ends switches

.subckt sw_plain in out phi vss
* TODO: SW
.ends sw_plain

.subckt sw_boot in out phi vdd vss
* TODO: SW, the bootstrap capacitor, its charging and clock devices
.ends sw_boot

.subckt sw_comp in out phi vdd vss
* TODO: SW, MD and its current, the level-shift capacitor, the clock devices
.ends sw_comp
