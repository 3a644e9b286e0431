# Test vehicle (lab 9) reference layout: bottom-plate sampling branch.
#
#   S1  in -> cbot, gate phi1d     sg13_hv_nmos w=6u l=0.6u
#   Cs  ctop (TopMetal1) / cbot (Metal5 bottom plate)   cap_cmim 25.8 x 25.8 um
#   S2  ctop -> vcm, gate phi1     sg13_hv_nmos w=6u l=0.6u
#
# The grader has loaded the cell and set `units microns`; this script only
# draws into it. Floor plan (x to the right, um):
#
#   x -2.7 .. 0     switch column: S2 below S1, both in one p+ guard ring
#   x  0   .. 27    Cs, Metal5 plate 27 x 27 um
#
# S1 and S2 share one column so the column stays 2.7 um wide: Cs sets the
# height anyway. Each switch has its gate contact on the outer end only, so
# no stray Metal2 pad sits between them (an unused pad is below M2 min area).
# Drain and source of a MOS swap freely in LVS, so each switch's right strip
# is the one facing the capacitor.

# ---- devices ---------------------------------------------------------------
set s1 [magic::gencell_makecell sg13g2::sg13_hv_nmos w 6 l 0.6 nf 1 m 1 guard 0 botc 0]
set s2 [magic::gencell_makecell sg13g2::sg13_hv_nmos w 6 l 0.6 nf 1 m 1 guard 0 topc 0]
set cs [magic::gencell_makecell sg13g2::cap_cmim w 25.8 l 25.8]
set v25 [magic::gencell_makecell sg13g2::via metalbot metal2 metaltop metal5]
set v26 [magic::gencell_makecell sg13g2::via metalbot metal2 metaltop metal6]

# Device centres: strips at x -1.69 (left) and -0.71 (right).
getcell $s1 child 0 0 parent -1.2 13.0
getcell $s2 child 0 0 parent -1.2 6.0
getcell $cs child 0 0 parent 13.5 13.5

# ---- guard ring --------------------------------------------------------------
# Box = ring centre line. 0.38 um from the diffusion (Act.b) and 0.225 um past
# the poly ends, so the ring's ThickGateOx merges with the devices' (TGO.f).
box -2.22 2.5 -0.18 16.5
sg13g2::hvsubconn_guard_draw ;# ring
# vss tap: a stub of the same p+ hanging below the ring carries the vss pin,
# so vss and the substrate stay one net even if the ring is edited away.
box -1.88 1.6 -1.72 2.5
sg13g2::hvsubconn_draw
box -1.88 1.6 -1.72 2.1
label vss c metal1
port make

# ---- cbot: S1 right strip -> via stack -> Metal5 plate -------------------------
getcell $v25 child 0 0 parent -0.71 13.0
box -1.02 12.69 0.5 13.31 ;# cbot strap
paint metal5
box -0.4 12.69 0.0 13.31
label cbot c metal5
port make

# ---- ctop: S2 right strip -> via stack -> TopMetal1 top plate -------------------
# The stack's Metal5 island stays 0.4 um clear of the plate (M5.b 0.21).
getcell $v26 child 0 0 parent -0.71 6.0
box -1.53 5.18 1.5 6.82 ;# ctop strap
paint metal6
box -0.3 5.18 0.3 6.82
label ctop c metal6
port make

# ---- pins on the switch column ---------------------------------------------------
# in and vcm: Metal2 stubs from the left strips to the cell's left edge. They
# end 0.06 um past the ring's ThickGateOx (x -2.64), so Magic's bbox (paint)
# and the GDS bbox (with the generated layers) are the same box.
box -2.7 12.8 -1.59 13.2
paint metal2
label in c metal2
port make
box -2.7 5.8 -1.59 6.2
paint metal2
label vcm c metal2
port make
# Gates: Metal2 from the gate pads out across the ring.
box -1.39 15.98 -1.01 17.2 ;# phi1d stub
paint metal2
label phi1d c metal2
port make
box -1.39 1.8 -1.01 3.02 ;# phi1 stub
paint metal2
label phi1 c metal2
port make
