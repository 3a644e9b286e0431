# Lab 5: lay out the first integrator whole  (your file)
#
# What you build: every device of your integ.spice (beside this file) in the one cell "integ":
#   - lab 2's OTA and lab 1's compensated switch (twice, S1) as the cells "ota" and "sw_comp":
#     the grader draws their reference layouts first, so you only place them:
#         getcell ota child 0 0 parent X Y          (77.6 x 144.8 um; its ports are text
#         getcell sw_comp child 0 0 parent X Y       labels on its edge trunks / bottom edge)
#     an orientation may come before `child`: getcell sw_comp v ... (upside down), 180, h, 90;
#     read their ports' positions in labs/2-ota/ref/ota.tcl and labs/1-switches/ref/switches.tcl;
#   - Cs and Ci as 0.5 pF units (magic::gencell_makecell sg13g2::cap_cmim w 18.2 l 18.2) in ONE
#     array: each group's centroid at the array's centre, as many p as n units of Cs and of Ci
#     on each side of both axes (rows cap_centroid, cap_sides), and a ring of dummy units of the
#     same size one pitch away on all four sides of every unit (cap_dummies; the ring's corners
#     are not needed), both plates of a dummy on vss; your netlist lists the dummies too;
#   - top plates (TopMetal1) on the summing-node side (ctp ctn xp xn), bottom plates (Metal5)
#     on the driven side (cbp cbn outp outn), as integ.spice writes them, top plate first;
#     label every plate net in this cell (label NAME c metal5 ...; no port for ctp ctn cbp cbn):
#     the capacitor check finds the units' nets by these labels;
#   - S2, S4, the DAC switches and the DAC's logic inside one closed hv p+ guard ring tied to
#     vss (row ring; the placed cells carry their own rings), pmos in n-wells on vdd_sw;
#   - the eighteen pins inp inn outp outn xp xn vcm vrefp vrefn iref phi1 phi1d phi2 phi2d d
#     vdd vdd_sw vss, each a port of this cell.
# Keep the summing nodes xp, xn short and alike (they load the OTA's inputs: phase margin and
# settling), and the p and n halves' wiring mirror images where you can.
#
# How the grader runs this file
#   It creates the cell "integ", sets `units microns`, runs lab 2's and lab 1's reference
#   scripts (they leave the cells ota and sw_comp) and then this script in a safe Tcl
#   interpreter. You draw into the current cell only: no load, save, gds, exec, open or file.
#   Arguments must be plain words or numbers (compute them with expr first); procs and loops
#   of plain Tcl are fine. Allowed: box paint erase label port getcell select delete move copy
#   sideways upsidedown clockwise pushbox popbox units snap identify what setlabel wire,
#   magic::gencell_makecell, sg13g2::hvsubconn_guard_draw, sg13g2::hvsubconn_draw,
#   sg13g2::hvnwell_draw (and the lv forms), puts, and `subcell NAME BODY` for a cell of your
#   own (BODY draws into the new cell NAME; getcell NAME places it).
#
# Kit generators (they return the new cell's name; place it with getcell)
#   set m [magic::gencell_makecell sg13g2::sg13_hv_nmos w 6 l 0.6 nf 1 m 1 guard 0 botc 0]
#       one finger (a device of ng fingers: ng single fingers side by side); botc 0 / topc 0
#       drops the bottom or top gate contact; viagate 100 puts a Via1 and a Metal2 pad on the
#       gate. Drain and source are Metal2 strips beside it.
#   set c [magic::gencell_makecell sg13g2::cap_cmim w 18.2 l 18.2]
#       Metal5 bottom plate 0.6 um beyond the MIM all round, TopMetal1 top plate 0.2 inside it;
#       two units' plates 0.6 apart (Mn.f). A top plate leaves over TopMetal1 (1.64 wide and
#       apart, 0.6 from any other MIM) or from above through TopVia2 onto TopMetal2.
#   getcell $m child 0 0 parent X Y     places the cell's centre at (X, Y).
#
# Rings
#   box X1 Y1 X2 Y2 ; sg13g2::hvsubconn_guard_draw     a p+ ring on the box's centre line
#   box X1 Y1 X2 Y2 ; sg13g2::hvnwell_draw             an n-well 0.77 beyond the box, with
#                                                      an n+ ring on its centre line
#   A ring's ThickGateOx must merge with the devices' or stand 0.86 from it (TGO.e, TGO.f);
#   no n+ Activ of an nmos farther than 20 um from a p+ tie (LU.b).
#
# Pins: a RECTANGLE label on metal, then `port make` (a point label gives LVS no pin).
#
# This stub draws the pins only, so it builds and every layout row misses.

# ---- the OTA, S1, the capacitor array, the switches and the DAC, routing: TODO ---------------------

# ---- pins (rectangle label + port make) ----------------------------------------------------------
set x 0
foreach pin {inp inn outp outn xp xn vcm vrefp vrefn iref phi1 phi1d phi2 phi2d d vdd vdd_sw} {
    box $x 0 [expr {$x + 0.5}] 0.5
    paint metal2
    label $pin c metal2
    port make
    set x [expr {$x + 1.5}]
}
# vss as a small hv substrate tap, so that the substrate is vss even now
box $x 0 [expr {$x + 0.5}] 0.5
sg13g2::hvsubconn_draw
label vss c metal1
port make
