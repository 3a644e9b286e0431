# Lab 2 check `step.tcl`: slew and settling of bench step's waveform, measured in Tcl, no ngspice
# `meas`.
#
# Usage: tclsh step.tcl RUNDIR. RUNDIR holds step.raw (check step_wave: bench step's circuit and
# analysis run again, v(outp), v(outn), v(bp), v(bn) written) and is read with lab 1's raw-file
# reader (tests/checks/raw.tcl).
# The edges: every crossing of the bottom plates' differential drive v(bp) - v(bn) through 0
# (interpolated between time points): the 2 V steps cross it at their middle; the drive's first
# move (0 -> -1 V, before the first step) starts at 0 and does not cross it. Each step runs from
# its edge to the next edge (or the end of the run). For each step:
#   start, final: vod's mean over 12 .. 2 ns before the step's edge and before its end (the next
#     edge, or the end of the run): the drive's 1 ns ramps start 0.5 ns before their middle
#   slew: 0.4 x |final - start| over the time between vod's first crossings of 30 % and 70 % of
#     the step after the edge (interpolated)
#   settle: from the edge to vod's last exit from final +- 0.1 % of |final - start| (interpolated)
#   both searched from the edge to 2 ns before the step's end (the next edge's ramp kicks vod)
# Prints RESULT slew_wave (V/s, the smaller over the steps), RESULT settle_wave (s, the larger),
# RESULT slew_wave_<k>, settle_wave_<k>, edge_<k>, step_<k>, t30_<k> (from the edge to the 30 %
# crossing) per step (k = 1, 2, in time order)
# and RESULT steps (the count); no RESULT when the file or a vector is missing, or fewer than
# two steps are found; no settle_wave when a step never enters its band.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] .. .. .. tests checks raw.tcl]

namespace eval ::step {namespace import ::rawfile::at ::rawfile::mean}

# ::step::cross --
#	Results: the interpolated time where (y - level) changes sign between points k-1 and k.
proc ::step::cross {t y k level} {
    set t0 [lindex $t $k-1]; set t1 [lindex $t $k]
    set y0 [lindex $y $k-1]; set y1 [lindex $y $k]
    if {$y1 == $y0} {return $t1}
    expr {$t0 + ($level - $y0) * ($t1 - $t0) / ($y1 - $y0)}
}

proc ::step::main {{dir .}} {
    set path [file join $dir step.raw]
    if {![file exists $path]} {puts "NOTE step.tcl: no step.raw in $dir"; return 0}
    set r [::rawfile::read $path]
    set cols {}
    foreach v {time v(outp) v(outn) v(bp) v(bn)} {
	set i [::rawfile::index $r $v]
	if {$i < 0} {puts "NOTE step.tcl: no $v in step.raw"; return 0}
	lappend cols [::rawfile::column $r $i]
    }
    lassign $cols t op on bp bn
    set vod [lmap a $op b $on {expr {$a - $b}}]
    set vb [lmap a $bp b $bn {expr {$a - $b}}]
    set n [llength $t]
    # edges: sign changes of the drive through 0 (a start at exactly 0 is no crossing)
    set edges {}
    for {set k 1} {$k < $n} {incr k} {
	set p0 [lindex $vb $k-1]; set p1 [lindex $vb $k]
	if {($p0 < 0 && $p1 >= 0) || ($p0 > 0 && $p1 <= 0)} {lappend edges [cross $t $vb $k 0.0]}
    }
    if {[llength $edges] < 2} {puts "NOTE step.tcl: [llength $edges] edges of the drive found, two needed"; return 0}
    puts "RESULT steps [llength $edges]"
    set tend [lindex $t end]
    set slews {}
    set settles {}
    set j 0
    foreach e $edges {
	incr j
	set stop [expr {$j < [llength $edges] ? [lindex $edges $j] : $tend}]
	set v0 [mean $t $vod [expr {$e - 12e-9}] [expr {$e - 2e-9}]]
	set v1 [mean $t $vod [expr {$stop - 12e-9}] [expr {$stop - 2e-9}]]
	set d [expr {$v1 - $v0}]
	# searched up to 2 ns before the step's end: the next edge's ramp kicks vod
	set lim [expr {$stop - 2e-9}]
	puts "RESULT edge_$j $e"
	puts "RESULT step_$j $d"
	set sg [expr {$d < 0 ? -1.0 : 1.0}]
	# slew: first crossings of 30 % and 70 % after the edge
	set t30 ""; set t70 ""
	foreach {frac name} {0.3 t30 0.7 t70} {
	    set lev [expr {$v0 + $frac * $d}]
	    for {set k 1} {$k < $n} {incr k} {
		if {[lindex $t $k] <= $e} continue
		if {[lindex $t $k] > $lim} break
		if {$sg * ([lindex $vod $k] - $lev) >= 0 && $sg * ([lindex $vod $k-1] - $lev) < 0} {
		    set $name [cross $t $vod $k $lev]
		    break
		}
	    }
	}
	if {$t30 ne ""} {puts "RESULT t30_$j [expr {$t30 - $e}]"}
	if {$t30 ne "" && $t70 ne "" && $t70 > $t30} {
	    set s [expr {0.4 * abs($d) / ($t70 - $t30)}]
	    puts "RESULT slew_wave_$j $s"
	    lappend slews $s
	}
	# settle: the last point outside the band before the step's end, then its exit interpolated
	set band [expr {0.001 * abs($d)}]
	set err [lmap y $vod {expr {abs($y - $v1)}}]
	set last ""
	for {set k 1} {$k < $n} {incr k} {
	    set tk [lindex $t $k]
	    if {$tk <= $e} continue
	    if {$tk > $lim} break
	    set x0 [lindex $err $k-1]
	    set x1 [lindex $err $k]
	    if {$x0 > $band && $x1 <= $band} {
		set last [cross $t $err $k $band]
	    } elseif {$x1 > $band} {
		set last ""
	    }
	}
	if {$last ne ""} {
	    puts "RESULT settle_wave_$j [expr {$last - $e}]"
	    lappend settles [expr {$last - $e}]
	}
    }
    if {[llength $slews] == [llength $edges]} {puts "RESULT slew_wave [tcl::mathfunc::min {*}$slews]"}
    if {[llength $settles] == [llength $edges]} {puts "RESULT settle_wave [tcl::mathfunc::max {*}$settles]"}
    return 0
}

exit [::step::main {*}$argv]
