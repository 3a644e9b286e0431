# One hv nmos inside the kit's guard ring, with one 0.5 um gap cut out of the
# ring's right side (centre line x = 1.02). The contacts are taken out 0.2 um
# beyond the gap first, so the two cut ends are plain p+ with Metal1 and the
# layout stays DRC-clean: only the ring check may fail.
set s1 [magic::gencell_makecell sg13g2::sg13_hv_nmos w 6 l 0.6 nf 1 m 1 guard 0 botc 0]
getcell $s1 child 0 0 parent 0 0
box -1.02 -3.7 1.02 3.7
sg13g2::hvsubconn_guard_draw
box 0.87 -0.45 1.17 0.45
erase hvpsc
paint hvpsd
box 0.94 -0.45 1.10 0.45
paint metal1
box 0.8 -0.25 1.3 0.25
erase
box -0.19 3.0 0.19 4.4
paint metal2
label g c metal2
port make
