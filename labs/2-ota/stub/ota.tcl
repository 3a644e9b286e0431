# Lab 2: lay out the folded-cascode OTA  (your file)
#
# What you build: every device of your ota.spice (beside this file), drawn flat into the one
# cell "ota", with
#   - the input pair M1, M2 as a common centroid: fingers ABBA / BAAB in two rows, a dummy
#     finger at each end of each row (in your netlist too, every terminal on the pair's
#     common source), so that the two devices share one centroid with as many fingers of
#     each on every side of both axes (rows pair_centroid, pair_sides);
#   - the current mirrors interdigitated: the folding sinks' fp and fn units alternating along
#     every row (those on iref and those on cmg), the top sources' tp and tn units likewise,
#     with dummies at the row ends (row mirror_alt; labs/2-ota/match.tsv lists the groups);
#   - the two halves routed alike: the p half's wires mirror the n half's;
#   - every MOS inside a closed hv p+ guard ring tied to vss (row ring), pmos in n-wells with
#     their own n+ rings;
#   - the twelve pins inp inn outp outn vcm iref phi1 phi2 cms cmg vdd vss.
# The matching check finds the nets by name: put a text label on a wire of each of
# inp inn fp fn tp tn iref cmg vbp (label NAME c metalN; no port for the internal ones).
#
# How the grader runs this file
#   It creates the cell "ota", sets `units microns` and runs this script in a safe Tcl
#   interpreter. You draw into the current cell only: no load, save, gds, exec, open or
#   file. Arguments must be plain words or numbers (compute them with expr first); procs and
#   loops of plain Tcl are fine. Allowed: box paint erase label port getcell select delete
#   move copy sideways upsidedown clockwise pushbox popbox units snap identify what setlabel
#   wire, magic::gencell_makecell, sg13g2::hvsubconn_guard_draw, sg13g2::hvsubconn_draw,
#   sg13g2::hvnwell_draw (and the lv forms), puts.
#
# Kit generators (they return the new cell's name; place it with getcell)
#   set m [magic::gencell_makecell sg13g2::sg13_hv_pmos w 10 l 0.5 nf 1 m 1 guard 0 botc 0]
#       one finger; botc 0 / topc 0 drops the bottom or top gate contact; viagate 100 puts
#       a Via1 and a Metal2 pad on the gate. Drain and source are Metal2 strips beside it.
#   set c [magic::gencell_makecell sg13g2::cap_cmim w 7 l 7]
#       Metal5 bottom plate 1.2 um larger than the MIM, TopMetal1 top plate.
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

# ---- devices, rings, routing: TODO -----------------------------------------------------------

# ---- pins (rectangle label + port make) ----------------------------------------------------------
set x 0
foreach pin {inp inn outp outn vcm iref phi1 phi2 cms cmg vdd} {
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
