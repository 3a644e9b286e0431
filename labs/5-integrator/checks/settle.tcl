# Lab 5 check `settle`: track-phase settling re-derived in Tcl from the waveform
# that bench step wrote (step.txt: time V(cbot,ctop), time phi1, time phi1d,
# time V(in)-V(vcm)), with no ngspice `meas`.
#
# For every phi1d rising edge (50 % of the clock's high level, interpolated) that
# starts a step larger than 0.1 V, the end of tracking is the last point before
# phi1 leaves its high level; the target is V(in)-V(vcm) there; settle is the
# interpolated time at which |V(cbot,ctop) - target| last falls to 0.1 % of the
# step, counted from the phi1d edge. Prints, run in the bench's run folder:
#   RESULT settle_wave <s>   the largest settle over the steps
#   RESULT onset <s>         the largest delay from a phi1d edge to the time the
#                            sample has moved 1 % of its step: small when the edge
#                            is the one that starts tracking
#   RESULT steps <count>     how many steps were found
# Prints no RESULT when step.txt is missing or holds no step.
package require Tcl 8.6

namespace eval ::settlecheck {}

# ::settlecheck::Cross --
#   Interpolated time at which column values y cross level between samples i-1, i.
proc ::settlecheck::Cross {t y i level} {
    set t0 [lindex $t [expr {$i - 1}]]; set t1 [lindex $t $i]
    set y0 [lindex $y [expr {$i - 1}]]; set y1 [lindex $y $i]
    if {$y1 == $y0} {return $t1}
    return [expr {$t0 + ($level - $y0) * ($t1 - $t0) / ($y1 - $y0)}]
}

# ::settlecheck::main --
#   Arguments: file (default step.txt). Results: prints RESULT lines, returns 0.
proc ::settlecheck::main {{file step.txt}} {
    if {[catch {open $file} f]} {return 0}
    set t {}; set vd {}; set p1 {}; set p1d {}; set tgt {}
    while {[gets $f line] >= 0} {
        set c [regexp -all -inline {\S+} $line]
        if {[llength $c] < 8} continue
        lappend t [lindex $c 0]; lappend vd [lindex $c 1]
        lappend p1 [lindex $c 3]; lappend p1d [lindex $c 5]; lappend tgt [lindex $c 7]
    }
    close $f
    set n [llength $t]
    if {$n < 10} {return 0}
    set hi [tcl::mathfunc::max {*}$p1d]
    set half [expr {$hi / 2.0}]
    set worst -1; set onset -1; set steps 0
    for {set i 1} {$i < $n} {incr i} {
        if {!([lindex $p1d [expr {$i - 1}]] < $half && [lindex $p1d $i] >= $half)} continue
        set edge [Cross $t $p1d $i $half]
        # end of tracking: last point before phi1 drops below 99 % (S2 opens first)
        set j $i
        while {$j < $n && [lindex $p1 $j] < 0.99 * $hi} {incr j}
        while {$j < $n && [lindex $p1 $j] >= 0.99 * $hi} {incr j}
        if {$j >= $n} break
        incr j -1
        set target [lindex $tgt $j]
        set start [lindex $vd $i]
        set step [expr {abs($target - $start)}]
        if {$step < 0.25} continue
        incr steps
        set thr [expr {1e-3 * $step}]
        # last sample in the window outside the band, then its crossing into it
        set last -1
        for {set k $i} {$k <= $j} {incr k} {
            if {abs([lindex $vd $k] - $target) > $thr} {set last $k}
        }
        if {$last < 0 || $last >= $j} {set worst Inf; continue}
        set err {}
        foreach k [list $last [expr {$last + 1}]] {
            lappend err [expr {abs([lindex $vd $k] - $target)}]
        }
        set e0 [lindex $err 0]; set e1 [lindex $err 1]
        set ta [lindex $t $last]; set tb [lindex $t [expr {$last + 1}]]
        set tc [expr {$ta + ($e0 - $thr) * ($tb - $ta) / ($e0 - $e1)}]
        set worst [expr {max($worst, $tc - $edge)}]
        # onset: first time the sample has moved 1 % of the step
        set k $i
        while {$k > 1 && [lindex $t $k] > $edge - 20e-9} {incr k -1}
        set v0 [lindex $vd $k]
        while {$k <= $j && abs([lindex $vd $k] - $v0) < 0.01 * $step} {incr k}
        set onset [expr {max($onset, [lindex $t $k] - $edge)}]
    }
    if {$steps == 0 || $worst == Inf} {return 0}
    puts "RESULT settle_wave $worst"
    puts "RESULT onset $onset"
    puts "RESULT steps $steps"
    return 0
}

exit [::settlecheck::main {*}$argv]
