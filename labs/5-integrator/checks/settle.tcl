# Lab 5 check `settle.tcl`: int_settle re-derived in Tcl from bench int's waveform file, with no
# ngspice `meas`.
#
# Usage: tclsh settle.tcl RUNDIR [IDEAL...]. RUNDIR is bench int's run folder; its int.txt (ngspice
# wrdata: time vod, time v(phi2d), time v(phi2), at the simulator's own time points) is read.
# IDEAL: each step's ideal change of vod, g1 (vin - vdac), in the order of the phi2 phases; the
# bench's drive gives -1.0 then +1.0 V (the default).
# The clocks' level: the largest v(phi2d) in the file. For each rising crossing of phi2d through
# half that level (interpolated; the start, where phi2d is high from t = 0, is no crossing):
#   lead: from phi2's own rising half-level crossing before it to the phi2d edge
#   end: the last time point before phi2 starts to fall (below its level, to 1 ppm: the fall's
#     first picoseconds already kick vod by 0.4 mV through S4's gate); final = vod there; start =
#     vod at the last point before phi2 rose (above 0.1 %)
#   step = final - start. When it is more than 3 % of |ideal| off its ideal (or of the other
#     sign), the step never reached its final value: its settle is the whole phase, the phi2d edge
#     to phi2's falling half-level crossing (as the bench counts it)
#   else settle: from the phi2d edge to vod's last entry into final +- 0.1 % of |ideal| (1 mV),
#     searched over the edge .. end, interpolated between time points
# Prints RESULT settle_wave (s, the largest), and per phase k (1, 2 in time order) settle_wave_<k>,
# edge_<k> (s), lead_<k> (s), step_<k> (V), whole_<k> (s: the whole phase), and RESULT steps (the
# count); no RESULT when the file or a column is missing, or the phases do not match IDEAL.
# What the bench also counts that this does not re-derive: the outputs' common mode lost (> 0.3 V
# from vcm at a phase's end: int.txt holds vod only).
package require Tcl 8.6

namespace eval ::settle {}

# ::settle::cross --
#	Results: the interpolated time where (y - level) changes sign between points k-1 and k.
proc ::settle::cross {t y k level} {
    set t0 [lindex $t $k-1]; set t1 [lindex $t $k]
    set y0 [lindex $y $k-1]; set y1 [lindex $y $k]
    if {$y1 == $y0} {return $t1}
    expr {$t0 + ($level - $y0) * ($t1 - $t0) / ($y1 - $y0)}
}

proc ::settle::main {{dir .} args} {
    set ideal [expr {[llength $args] ? $args : {-1.0 1.0}}]
    set path [file join $dir int.txt]
    if {![file exists $path]} {puts "NOTE settle.tcl: no int.txt in $dir"; return 0}
    set f [open $path]
    set t {}; set vod {}; set p2d {}; set p2 {}
    while {[gets $f line] >= 0} {
	set c [regexp -all -inline {\S+} $line]
	if {[llength $c] < 6} {puts "NOTE settle.tcl: int.txt has [llength $c] columns, 6 needed (time vod, time phi2d, time phi2)"; close $f; return 0}
	lappend t [lindex $c 0]; lappend vod [lindex $c 1]; lappend p2d [lindex $c 3]; lappend p2 [lindex $c 5]
    }
    close $f
    set n [llength $t]
    if {$n < 10} {puts "NOTE settle.tcl: int.txt holds $n points"; return 0}
    set hi [tcl::mathfunc::max {*}$p2d]
    set half [expr {$hi / 2.0}]
    set edges {}
    for {set k 1} {$k < $n} {incr k} {
	if {[lindex $p2d $k-1] < $half && [lindex $p2d $k] >= $half} {lappend edges $k}
    }
    if {[llength $edges] != [llength $ideal]} {
	puts "NOTE settle.tcl: [llength $edges] rising edges of phi2d, [llength $ideal] steps expected"
	return 0
    }
    puts "RESULT steps [llength $edges]"
    set settles {}
    set j 0
    foreach i $edges want $ideal {
	incr j
	set e [cross $t $p2d $i $half]
	# phi2's rise before the edge: its half-level crossing, and the last point below 1 %
	set r $i
	while {$r > 1 && !([lindex $p2 $r-1] < $half && [lindex $p2 $r] >= $half)} {incr r -1}
	set rise [cross $t $p2 $r $half]
	set s $r
	while {$s > 0 && [lindex $p2 $s] > 0.001 * $hi} {incr s -1}
	# the end: the last point before phi2 starts to fall; phi2's fall at half the level
	set m $i
	while {$m < $n && [lindex $p2 $m] < (1 - 1e-6) * $hi} {incr m}
	while {$m < $n && [lindex $p2 $m] >= (1 - 1e-6) * $hi} {incr m}
	if {$m >= $n} {puts "NOTE settle.tcl: phi2 does not fall after the edge at $e s"; return 0}
	set end [expr {$m - 1}]
	set q $m
	while {$q < $n && [lindex $p2 $q] >= $half} {incr q}
	if {$q >= $n} {puts "NOTE settle.tcl: phi2 does not fall after the edge at $e s"; return 0}
	set fall [cross $t $p2 $q $half]
	set final [lindex $vod $end]
	set step [expr {$final - [lindex $vod $s]}]
	puts "RESULT edge_$j $e"
	puts "RESULT lead_$j [expr {$e - $rise}]"
	puts "RESULT step_$j $step"
	puts "RESULT whole_$j [expr {$fall - $e}]"
	if {abs($step - $want) > 0.03 * abs($want)} {
	    lappend settles [expr {$fall - $e}]
	    puts "RESULT settle_wave_$j [expr {$fall - $e}]"
	    continue
	}
	# the last entry into the band, searched from the edge to the end point
	set band [expr {1e-3 * abs($want)}]
	set err [lmap y $vod {expr {abs($y - $final)}}]
	set last $e
	for {set k [expr {$i + 1}]} {$k <= $end} {incr k} {
	    set x0 [lindex $err $k-1]
	    set x1 [lindex $err $k]
	    if {$x0 > $band && $x1 <= $band} {set last [cross $t $err $k $band]}
	}
	lappend settles [expr {$last - $e}]
	puts "RESULT settle_wave_$j [expr {$last - $e}]"
    }
    puts "RESULT settle_wave [tcl::mathfunc::max {*}$settles]"
    return 0
}

exit [::settle::main {*}$argv]
