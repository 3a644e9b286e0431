# Lab 1 check `ton`: the turn-on times re-read in Tcl from the waveforms, no ngspice `meas`.
#
# Usage: tclsh ton.tcl RUNDIR, where RUNDIR is check wave's run folder (wave.raw: bench
# cycle's run, every node voltage and source current).
# The edge: every rising crossing of phi through half its highest value (interpolated
# between time points); the 1.85 V cycle is the one whose input (v(in_plain)) is within
# 20 mV of 1.85 V at its edge, found from the waveform, not from the bench's times.
# For each cell (boot: source vtb, comp: vtc, the sources that hold each output 10 mV above
# its input) the end-of-phase current is the time average (trapezoids) of i over 135.5 to
# 175.5 ns after the edge (gsweep's and cycle's 150..190 ns of the cycle); ton is the first
# time after the edge that the current, in that current's direction, reaches 90 % of it
# (interpolated), minus the edge: the clock's coupling spikes of the other sign at the edge
# do not count.
# Prints RESULT ton_boot_wave <s>, RESULT ton_comp_wave <s>, RESULT edge <s> (the edge's
# time) and RESULT tail <V> (the input at it); nothing for a cell whose current never
# reaches 90 %, nothing at all when wave.raw is missing or has no such cycle.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] .. .. .. tests checks raw.tcl]

namespace eval ::ton {namespace import ::rawfile::at ::rawfile::mean}

proc ::ton::main {{dir .}} {
    set path [file join $dir wave.raw]
    if {![file exists $path]} {return 0}
    set r [::rawfile::read $path]
    set cols {}
    foreach v {time v(phi) v(in_plain) i(vtb) i(vtc)} {
	set i [::rawfile::index $r $v]
	if {$i < 0} {puts "NOTE ton: no $v in wave.raw"; return 0}
	lappend cols [::rawfile::column $r $i]
    }
    lassign $cols t phi vin ib ic
    set half [expr {[tcl::mathfunc::max {*}$phi] / 2.0}]
    set edge ""
    for {set k 1} {$k < [llength $t]} {incr k} {
	set p0 [lindex $phi $k-1]; set p1 [lindex $phi $k]
	if {!($p0 < $half && $p1 >= $half)} continue
	set t0 [lindex $t $k-1]; set t1 [lindex $t $k]
	set e [expr {$t0 + ($half - $p0) * ($t1 - $t0) / ($p1 - $p0)}]
	if {abs([at $t $vin $e] - 1.85) < 0.02} {set edge $e; set k0 $k; break}
    }
    if {$edge eq ""} {puts "NOTE ton: no rising clock edge with the input at 1.85 V"; return 0}
    puts "RESULT edge $edge"
    puts "RESULT tail [at $t $vin $edge]"
    foreach cell {boot comp} i [list $ib $ic] {
	# the current in its end-of-phase direction: spikes of the other sign (the clock's
	# coupling at the edge) do not count
	set fin [mean $t $i [expr {$edge + 135.5e-9}] [expr {$edge + 175.5e-9}]]
	if {$fin == 0} continue
	set sg [expr {$fin < 0 ? -1.0 : 1.0}]
	set a [lmap x $i {expr {$sg * $x}}]
	set thr [expr {0.9 * abs($fin)}]
	for {set k $k0} {$k < [llength $t]} {incr k} {
	    if {[lindex $a $k] >= $thr} break
	}
	if {$k >= [llength $t] || [lindex $t $k] > $edge + 175.5e-9} continue
	set t0 [lindex $t $k-1]; set t1 [lindex $t $k]
	set a0 [lindex $a $k-1]; set a1 [lindex $a $k]
	set tc [expr {$a1 == $a0 ? $t1 : $t0 + ($thr - $a0) * ($t1 - $t0) / ($a1 - $a0)}]
	puts "RESULT ton_${cell}_wave [format %.6g [expr {$tc - $edge}]]"
    }
    return 0
}

exit [::ton::main {*}$argv]
