# caps.tcl -- the drawing half of every cap_* match case: match.test puts it before a
# case's layout.tcl and the grader's build (magic_build.tcl) runs the two as one script.
#
# A case places capacitor units, one line each, then calls one of the finishes:
#
#   cap X Y TOP BOTTOM ?SIDE?   one sg13g2::cap_cmim unit, SIDE x SIDE um (5 unless given),
#                               centred at X Y (um, X >= 0), its top plate (TopMetal1) and
#                               its bottom plate (Metal5) on the nets named ("-": left
#                               unwired, as a floating dummy)
#   capfinish ?UNLABELLED?      draws the wiring and labels every net but those listed
#   capplates ?UNLABELLED?      no wiring: labels each plate where it is (label NAME c
#                               metal6 on the top plate, c metal5 on the bottom plate's rim)
#
# Wiring, so that the check must follow TopMetal1, TopVia1, Metal5, Via4, Metal4, Via3 and
# Metal3 to a label: a bottom plate goes down from its rim (left of the MIM) through Via4
# and Via3 to a Metal3 bus of its net; a top plate on a TopMetal1 tab right into the gap
# to a Metal5 island, TopVia1, Via4 and Via3 to the bus. A row (the units with the same
# rounded Y) has one bus track a net, in the order met; the buses of a net meet a Metal4
# spine left of x = 0, where its label stands. Units are meant 9 um apart (a 4 um gap
# between 5 um units): the tabs and islands need 2.5 um of it.

set C(cells) [dict create]  ;# side -> the generated cell
set C(taps) {}              ;# {net row top|bottom x} of each plate to wire
set C(plates) {}            ;# {net top|bottom x y side} of each plate, for capplates
set C(nets) {}              ;# the nets in the order met: spine k stands at x = -4.5 - 0.6 k

# Round to the 5 nm grid and print plainly (the build takes plain numbers only).
proc q {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box [q $x1] [q $y1] [q $x2] [q $y2]
    paint $layer
}
proc square {layer x y h} {rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]}

proc cap {x y top bottom {side 5}} {
    global C
    if {![dict exists $C(cells) $side]} {
	dict set C(cells) $side [magic::gencell_makecell sg13g2::cap_cmim w $side l $side]
    }
    # the generator's cell is centred on its origin: MIM +-side/2, Metal5 0.6 wider,
    # TopMetal1 0.2 narrower
    getcell [dict get $C(cells) $side] child 0 0 parent [q $x] [q $y]
    set row [expr {round($y)}]
    foreach net [list $top $bottom] plate {top bottom} {
	if {$net eq "-"} continue
	lappend C(taps) [list $net $row $plate $x $side]
	lappend C(plates) [list $net $plate $x $y $side]
	if {$net ni $C(nets)} {lappend C(nets) $net}
    }
}

# A stack from Metal5 down to Metal3 at (x, y).
proc down {x y} {
    square metal4 $x $y 0.2
    square via4 $x $y 0.1
    square via3 $x $y 0.1
}

proc capfinish {{unlabelled {}}} {
    global C
    set tracks [dict create]   ;# row -> its nets, in the order met
    foreach t $C(taps) {
	lassign $t net row
	if {![dict exists $tracks $row]} {dict set tracks $row {}}
	if {$net ni [dict get $tracks $row]} {dict lappend tracks $row $net}
    }
    set ends [dict create]     ;# {net yt} -> the bus's right end
    foreach t $C(taps) {
	lassign $t net row plate x side
	set yt [expr {$row - 1.5 + 0.6 * [lsearch [dict get $tracks $row] $net]}]
	set h [expr {$side / 2.0}]
	if {$plate eq "bottom"} {
	    # the bottom plate's rim: between the MIM's edge and Metal5's
	    set xt [expr {$x - $h - 0.3}]
	    down $xt $yt
	} else {
	    # a TopMetal1 tab (1.64 wide) from the top plate to an island past Metal5's edge
	    set xt [expr {$x + $h + 1.4}]
	    rect metal6 [expr {$x + $h - 1.0}] [expr {$yt - 0.82}] [expr {$xt + 0.82}] [expr {$yt + 0.82}]
	    square metal5 $xt $yt 0.41
	    square via5 $xt $yt 0.31
	    down $xt $yt
	}
	set key [list $net $yt]
	if {![dict exists $ends $key] || [dict get $ends $key] < $xt} {dict set ends $key $xt}
    }
    foreach net $C(nets) {
	set xs [expr {-4.5 - 0.6 * [lsearch $C(nets) $net]}]
	set ys {}
	dict for {key xe} $ends {
	    lassign $key n yt
	    if {$n ne $net} continue
	    rect metal3 [expr {$xs - 0.15}] [expr {$yt - 0.15}] [expr {$xe + 0.15}] [expr {$yt + 0.15}]
	    square via3 $xs $yt 0.1
	    lappend ys $yt
	}
	set y1 [expr {[::tcl::mathfunc::min {*}$ys] - 0.6}]
	rect metal4 [expr {$xs - 0.15}] $y1 [expr {$xs + 0.15}] [expr {[::tcl::mathfunc::max {*}$ys] + 0.15}]
	if {$net ni $unlabelled} {
	    box [q [expr {$xs - 0.1}]] [q $y1] [q [expr {$xs + 0.1}]] [q [expr {$y1 + 0.2}]]
	    label $net c metal4
	}
    }
}

proc capplates {{unlabelled {}}} {
    global C
    foreach p $C(plates) {
	lassign $p net plate x y side
	if {$net in $unlabelled} continue
	# the top plate at the unit's centre; the bottom plate on its rim, left of the MIM
	set lx [expr {$plate eq "top" ? $x : $x - $side / 2.0 - 0.3}]
	box [q [expr {$lx - 0.05}]] [q [expr {$y - 0.05}]] [q [expr {$lx + 0.05}]] [q [expr {$y + 0.05}]]
	label $net c [expr {$plate eq "top" ? "metal6" : "metal5"}]
    }
}
