# Test vehicle (lab 9): lay out the bottom-plate sampling branch  (your file)
#
# What you build (the netlist is branch.spice, beside this file):
#
#   S1  sg13_hv_nmos w=6u l=0.6u   drain/source in, cbot; gate phi1d; bulk vss
#   Cs  cap_cmim 25.8 x 25.8 um    top plate (TopMetal1) ctop, bottom plate (Metal5) cbot
#   S2  sg13_hv_nmos w=6u l=0.6u   drain/source ctop, vcm; gate phi1; bulk vss
#
# plus a closed p+ guard ring (hv substrate contact) around both switches, tied
# to vss, and the seven pins in phi1 phi1d vcm vss cbot ctop.
#
# How the grader runs this file
#   It creates the cell "branch", sets `units microns` (so every number below
#   is in um) and runs this script in a safe Tcl interpreter. You draw into
#   the current cell only: no load, save, gds, exec, open or file - the grader
#   saves and writes GDS itself and stops with "forbidden command" otherwise.
#   Arguments must be plain words or numbers (compute them with expr first).
#   Allowed: box paint erase label port getcell select delete move copy
#   sideways upsidedown clockwise pushbox popbox units snap identify what
#   setlabel wire, magic::gencell_makecell, sg13g2::hvsubconn_guard_draw,
#   sg13g2::hvsubconn_draw (and the lv/nwell forms), puts, and plain Tcl.
#
# Kit generators (they return the new cell's name; place it with getcell)
#   set m [magic::gencell_makecell sg13g2::sg13_hv_nmos w 6 l 0.6 nf 1 m 1 guard 0]
#       Options: topc 0 / botc 0 drops the top or bottom gate contact. An
#       unused gate pad is smaller than the Metal2 minimum area (M2.d).
#       The cell has D and S Metal2 strips left and right of the gate.
#   set c [magic::gencell_makecell sg13g2::cap_cmim w 25.8 l 25.8]
#       Metal5 plate 27 x 27 um (cbot); TopMetal1 on top (ctop).
#   set v [magic::gencell_makecell sg13g2::via metalbot metal2 metaltop metal6]
#       A via stack; metaltop metal5 stops on Metal5.
#   getcell $m child 0 0 parent X Y     places the cell's centre at (X, Y).
#
# Guard ring
#   box X1 Y1 X2 Y2 ; sg13g2::hvsubconn_guard_draw
#   The box is the ring's centre line. Keep the ring tight (about 0.4 um from
#   the diffusion, 0.2 um past the poly ends): the ring's ThickGateOx must merge
#   with the devices', or the ring's own thin ThickGateOx band fails TGO.f
#   (min. ThickGateOx width 0.86 um). The grader's ring check wants a CLOSED
#   ring around every gate: a single gap is a miss.
#
# Rules that bite here (the grader runs the kit's full KLayout deck)
#   Act.b 0.21 (ring to device diffusion), M1.b 0.18, M2.b 0.21, M2.d 0.144 um2,
#   M5.b 0.21 (keep the ctop Metal5 island clear of the cbot plate),
#   TM1.a TopMetal1 width 1.64, MIM.e TopMetal1 0.6 um from a MIM it does not
#   belong to. Magic's own DRC is a quick look only (false MIM.e, no TGO.f).
#
# Pins: a RECTANGLE label on metal, then `port make`. A point label gives no
# pin shape and LVS will not see the pin:
#   box X1 Y1 X2 Y2 ; label in c metal2 ; port make
#
# LVS: drain and source of a MOS swap freely; the cap's top plate must be ctop.
#
# This stub draws the pins only, so it builds and every layout row misses.
# Replace the TODOs with your layout.

# ---- devices: TODO ----------------------------------------------------------
# set s1 [magic::gencell_makecell sg13g2::sg13_hv_nmos w 6 l 0.6 nf 1 m 1 guard 0 botc 0]
# ...

# ---- guard ring: TODO -------------------------------------------------------

# ---- routing: TODO ----------------------------------------------------------
# cbot: S1's strip -> via stack to Metal5 -> the plate
# ctop: S2's strip -> via stack to TopMetal1 -> the top plate

# ---- pins (rectangle label + port make) --------------------------------------
box -2.7 12.8 -1.6 13.2
paint metal2
label in c metal2
port make

box -2.7 5.8 -1.6 6.2
paint metal2
label vcm c metal2
port make

box -1.4 16.4 -1.0 17.2
paint metal2
label phi1d c metal2
port make

box -1.4 1.8 -1.0 2.6
paint metal2
label phi1 c metal2
port make

# vss is drawn as a small hv substrate tap, so the substrate is vss even now.
box -2.0 0.8 -1.5 1.3
sg13g2::hvsubconn_draw
label vss c metal1
port make

box 1.0 12.5 2.0 13.5
paint metal5
label cbot c metal5
port make

box 1.0 4.0 2.64 5.64
paint metal6
label ctop c metal6
port make
