# Lab 1: lay out the three switch cells  (your file)
#
# What you build (the netlist is switches.spice, beside this file): the cells sw_plain,
# sw_boot and sw_comp, drawn flat into the one cell "switches", each inside its own closed
# hv p+ guard ring tied to vss, and the nine pins
#   vdd_boot vdd_comp vss phi in_plain out_plain in_boot out_boot in_comp out_comp
# (each cell that draws current has a supply pin of its own, so that the benches can measure it)
#
# How the grader runs this file
#   It creates the cell "switches", sets `units microns` and runs this script in a safe Tcl
#   interpreter. You draw into the current cell only: no load, save, gds, exec, open or
#   file. Arguments must be plain words or numbers (compute them with expr first); procs
#   and loops of plain Tcl are fine. Allowed: box paint erase label port getcell select
#   delete move copy sideways upsidedown clockwise pushbox popbox units snap identify what
#   setlabel wire, magic::gencell_makecell, sg13g2::hvsubconn_guard_draw,
#   sg13g2::hvsubconn_draw, sg13g2::hvnwell_draw (and the lv forms), puts.
#
# Kit generators (they return the new cell's name; place it with getcell)
#   set m [magic::gencell_makecell sg13g2::sg13_hv_nmos w 6 l 0.6 nf 1 m 1 guard 0]
#   set p [magic::gencell_makecell sg13g2::sg13_hv_pmos w 2 l 0.4 nf 1 m 1 guard 0]
#   set c [magic::gencell_makecell sg13g2::cap_cmim w 18 l 18]
#   set v [magic::gencell_makecell sg13g2::via metalbot metal1 metaltop metal5]
#   getcell $m child 0 0 parent X Y     places the cell's centre at (X, Y)
#
# Guard ring: box X1 Y1 X2 Y2 ; sg13g2::hvsubconn_guard_draw  (the box is the ring's centre
# line; keep it tight so that its ThickGateOx merges with the devices', TGO.f). The grader's
# ring check wants every gate inside a closed ring tied through metal to the vss pin.
# A pmos whose well is not vdd (the bootstrap devices' wells ride on the capacitor's top
# plate) needs an n-well of its own with a tap on that net.
#
# Pins: a RECTANGLE label on metal, then `port make` (a point label gives LVS no pin).
#
# This stub draws the pins only, so it builds and every layout row misses.

# ---- devices, rings, routing: TODO -------------------------------------------------

# ---- pins (rectangle label + port make) ----------------------------------------------
set x 0
foreach pin {phi in_plain out_plain in_boot out_boot in_comp out_comp vdd_boot vdd_comp} {
    box $x 0 [expr {$x + 0.5}] 0.5
    paint metal2
    label $pin c metal2
    port make
    set x [expr {$x + 1.5}]
}
# vss as a small hv substrate tap, so the substrate is vss even now
box $x 0 [expr {$x + 0.5}] 0.5
sg13g2::hvsubconn_draw
label vss c metal1
port make
