# Lab 2 check `cm_err.tcl`: the output common-mode error of bench cm's run, read in Tcl from the
# waveforms, no ngspice `meas`.
#
# Usage: tclsh cm_err.tcl RUNDIR, where RUNDIR is check cm_wave's run folder (wave.raw: bench cm's
# run again, every node voltage; read with the shared raw-file reader, tests/checks/raw.tcl).
# Found in the waveforms, not from the bench's times:
#   the end of each phase: every falling crossing of v(phi1) and of v(phi2) through 99.9 % of that
#     clock's highest value (interpolated): the moment its switches start to open;
#   the sign of vod there: the bottom plates' drive v(bp) - v(bn) at its highest level (within
#     1 % of its maximum: vod = +1 V) or its lowest (vod = -1 V); a phase end during the drive's
#     move between them, or before its first step, counts for neither.
# For each sign, the last end of phi1 and the last end of phi2 (the clocked steady state: the run
# holds each sign for many periods): vocm = (v(outp) + v(outn)) / 2 there, interpolated, against
# v(vcm) at the same moment.
# Prints RESULT cm_err_wave (V, the largest |vocm - vcm| of the four), RESULT cm_<p|n>_phi<1|2>
# (V, vocm - vcm, signed) and RESULT t_<p|n>_phi<1|2> (s, the moment), RESULT vod_<p|n>_phi2
# (V); and RESULT cm_err_start, the same taken at the last starts of the phases (each clock's
# rise through 0.1 % of its highest value: what a swapped edge would give); nothing when
# wave.raw or a vector is missing or a sign has no phase end of each clock.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] .. .. .. tests checks raw.tcl]

namespace eval ::cmerr {namespace import ::rawfile::at}

# ::cmerr::ends --
#	Results: the times where clock y falls through 99.9 % of its highest value; with rise 1,
#	where it rises through 0.1 % of it (the phase's start).
proc ::cmerr::ends {t y {rise 0}} {
    set lev [expr {($rise ? 0.001 : 0.999) * [tcl::mathfunc::max {*}$y]}]
    set out {}
    for {set k 1} {$k < [llength $t]} {incr k} {
	set y0 [lindex $y $k-1]; set y1 [lindex $y $k]
	if {(!$rise && $y0 >= $lev && $y1 < $lev) || ($rise && $y0 <= $lev && $y1 > $lev)} {
	    set t0 [lindex $t $k-1]; set t1 [lindex $t $k]
	    lappend out [expr {$t0 + ($lev - $y0) * ($t1 - $t0) / ($y1 - $y0)}]
	}
    }
    return $out
}

proc ::cmerr::main {{dir .}} {
    set path [file join $dir wave.raw]
    if {![file exists $path]} {puts "NOTE cm_err.tcl: no wave.raw in $dir"; return 0}
    set r [::rawfile::read $path]
    set cols {}
    foreach v {time v(phi1) v(phi2) v(outp) v(outn) v(vcm) v(bp) v(bn)} {
	set i [::rawfile::index $r $v]
	if {$i < 0} {puts "NOTE cm_err.tcl: no $v in wave.raw"; return 0}
	lappend cols [::rawfile::column $r $i]
    }
    lassign $cols t p1 p2 op on vcm bp bn
    set vb [lmap a $bp b $bn {expr {$a - $b}}]
    set bmax [tcl::mathfunc::max {*}$vb]
    set bmin [tcl::mathfunc::min {*}$vb]
    if {$bmax <= 0 || $bmin >= 0} {puts "NOTE cm_err.tcl: the drive v(bp) - v(bn) does not take both signs"; return 0}
    # each sign's last phase ends (rise 0), and for the record its last phase starts (rise 1)
    foreach rise {0 1} {
	array unset last
	foreach ph {1 2} clk [list $p1 $p2] {
	    foreach e [ends $t $clk $rise] {
		set b [at $t $vb $e]
		if {$b >= 0.99 * $bmax} {
		    set last(p,$ph) $e
		} elseif {$b <= 0.99 * $bmin} {
		    set last(n,$ph) $e
		}
	    }
	}
	foreach sg {p n} {
	    foreach ph {1 2} {
		if {![info exists last($sg,$ph)]} {puts "NOTE cm_err.tcl: no [expr {$rise ? "start" : "end"}] of phi$ph with vod of sign $sg"; return 0}
	    }
	}
	set out {}
	set worst -1.0
	foreach sg {p n} {
	    foreach ph {1 2} {
		set e $last($sg,$ph)
		set cm [expr {([at $t $op $e] + [at $t $on $e]) / 2.0 - [at $t $vcm $e]}]
		lappend out "RESULT cm_${sg}_phi$ph $cm" "RESULT t_${sg}_phi$ph $e"
		if {$ph == 2} {lappend out "RESULT vod_${sg}_phi2 [expr {[at $t $op $e] - [at $t $on $e]}]"}
		if {abs($cm) > $worst} {set worst [expr {abs($cm)}]}
	    }
	}
	if {$rise} {
	    puts "RESULT cm_err_start $worst"
	} else {
	    puts [join $out \n]
	    puts "RESULT cm_err_wave $worst"
	}
    }
    return 0
}

exit [::cmerr::main {*}$argv]
