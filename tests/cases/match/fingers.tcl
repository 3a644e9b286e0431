# fingers.tcl -- the drawing half of every match case: match.test puts it before a
# case's layout.tcl and the grader's build (magic_build.tcl) runs the two as one script.
#
# A case places fingers, one line each, then calls finish:
#
#   finger X Y GATE LEFT RIGHT   one hv pmos finger (w 2, l 0.5: gate area 1 um2) whose
#                                gate centre is at X Y (um); its gate and its left and
#                                right strips on the nets named ("-": left unwired)
#   finish ?UNLABELLED?          draws the wiring and labels every net but those listed
#   finger90 X Y GATE LEFT RIGHT the finger turned a quarter (Magic's 90: its gate runs
#                                along x, its channel along y; LEFT above, RIGHT below),
#                                not wired: each terminal labelled on its own Metal2
#
# Wiring, so that the check must follow Metal2, Via2, Metal3, Via3 and Metal4 to a label:
# each terminal goes on a Metal2 stub to a Metal3 bus of its net (gates below the row,
# strips above it, one track a net), and the buses of a net meet a Metal4 spine at the
# left, where its label stands. A row is the fingers with the same rounded Y; a finger
# may stand a few nm off its row (the cases just past a limit move one).

set F(cell) [magic::gencell_makecell sg13g2::sg13_hv_pmos w 2 l 0.5 nf 1 m 1 guard 0 topc 0 viagate 100]
set F(stubs) {}   ;# {net row below|above x y} of each terminal to wire
set F(nets) {}    ;# the nets in the order met: spine k stands at x = -1.5 - 0.6 k

# Round to the 5 nm grid and print plainly (the build takes plain numbers only).
proc q {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box [q $x1] [q $y1] [q $x2] [q $y2]
    paint $layer
}
proc square {layer x y h} {rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]}

proc finger {x y gate left right} {
    global F
    # the generator's gate centre is 0.095 above the cell's origin
    getcell $F(cell) child 0 0 parent [q $x] [q [expr {$y - 0.095}]]
    set row [expr {round($y)}]
    # the gate pad's centre 1.22 below the gate centre; the strips' tops 0.97 above it
    foreach net [list $gate $left $right] side {below above above} \
	    tx [list $x [expr {$x - 0.44}] [expr {$x + 0.44}]] \
	    ty [list [expr {$y - 1.22}] [expr {$y + 0.87}] [expr {$y + 0.87}]] {
	if {$net eq "-"} continue
	lappend F(stubs) [list $net $row $side $tx $ty]
	if {$net ni $F(nets)} {lappend F(nets) $net}
    }
}

proc finish {{unlabelled {}}} {
    global F
    # a track for each net of a row's side, in the order met
    set tracks [dict create]
    foreach s $F(stubs) {
	lassign $s net row side
	set key [list $row $side]
	if {![dict exists $tracks $key]} {dict set tracks $key {}}
	if {$net ni [dict get $tracks $key]} {dict lappend tracks $key $net}
    }
    set ends [dict create]   ;# {net row side} -> the bus's right end
    foreach s $F(stubs) {
	lassign $s net row side tx ty
	set k [lsearch [dict get $tracks [list $row $side]] $net]
	set yt [expr {$side eq "below" ? $row - 1.9 - 0.6 * $k : $row + 1.5 + 0.6 * $k}]
	rect metal2 [expr {$tx - 0.1}] [expr {min($ty, $yt) - 0.1}] [expr {$tx + 0.1}] [expr {max($ty, $yt) + 0.1}]
	square via2 $tx $yt 0.1
	set key [list $net $row $side $yt]
	if {![dict exists $ends $key] || [dict get $ends $key] < $tx} {dict set ends $key $tx}
    }
    foreach net $F(nets) {
	set xs [expr {-1.5 - 0.6 * [lsearch $F(nets) $net]}]
	set ys {}
	dict for {key xe} $ends {
	    lassign $key n row side yt
	    if {$n ne $net} continue
	    rect metal3 [expr {$xs - 0.15}] [expr {$yt - 0.15}] [expr {$xe + 0.15}] [expr {$yt + 0.15}]
	    square via3 $xs $yt 0.1
	    lappend ys $yt
	}
	set y1 [expr {min(0, [::tcl::mathfunc::min {*}$ys]) - 0.6}]
	rect metal4 [expr {$xs - 0.15}] $y1 [expr {$xs + 0.15}] [expr {[::tcl::mathfunc::max {*}$ys] + 0.15}]
	if {$net ni $unlabelled} {
	    box [q [expr {$xs - 0.1}]] [q $y1] [q [expr {$xs + 0.1}]] [q [expr {$y1 + 0.2}]]
	    label $net c metal4
	}
    }
}

proc finger90 {x y gate left right} {
    global F
    getcell $F(cell) 90 child 0 0 parent [q [expr {$x - 0.095}]] [q $y]
    foreach net [list $gate $left $right] \
	    tx [list [expr {$x - 1.22}] $x $x] ty [list $y [expr {$y + 0.44}] [expr {$y - 0.44}]] {
	if {$net eq "-"} continue
	box [q [expr {$tx - 0.05}]] [q [expr {$ty - 0.05}]] [q [expr {$tx + 0.05}]] [q [expr {$ty + 0.05}]]
	label $net c metal2
    }
}
