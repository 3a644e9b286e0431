# benches.test --
#
#   Lab 9, the test vehicle: the grader's deck and bench jobs on the vehicle's templates
#   (benches/ and checks/), without a check: every placeholder filled, the corner's libraries,
#   temperature, DUT line and conditions put in, an unfilled placeholder named;
#   ::zosdlab::check::ngspice::benchJob taking a template from checks/ (-from checks); and one
#   bench and its check run through ::zosdlab::pool::run and read by
#   ::zosdlab::check::ngspice::figures: cs of bench dc against the charge of check cs_charge,
#   at tt (1 %).
#
#   The spine's independent checks of its other figures (ron, settle, gain, thd, thd_band,
#   order at tt and ss) went in issue 11: the vehicle is no product, and each product lab's
#   benches.test holds its own figures so. Needs ngspice, python3 with numpy, the kit under
#   $PDK_ROOT; nothing is skipped. Run folders go to runs/tests/benches-<pid>/ and are
#   removed at the end unless ZOSDLAB_KEEP is set; the pool's progress goes to progress.txt
#   there. About 1 s.

source [file join [file dirname [file normalize [info script]]] .. .. .. helpers.tcl]

namespace eval ::bt {
    variable lab [::zosdlab::spec::lab 9]
    variable ref [file join [dict get $lab dir] ref branch.spice]
    # the DUT line the grader writes from the lab's pins
    variable dutline "XDUT [dict get $lab pins] [dict get $lab top]"
}
set ::zosdlab::err [open [file join [tmpdir] progress.txt] w]

# ---------------------------------------------------------------------------------
# ::bt::Run --
#   Arguments: a list of {folder name} pairs (benches/ or checks/ of lab 9), a corner
#   name, the DUT netlist, a run root. Runs them all in one pool call.
#   Results: a dict name -> run folder. ngspice's exit code is not trusted either way:
#   the RESULT lines are the verdict.
proc ::bt::Run {templates cname dut root} {
    variable lab
    set corner [dict get [::zosdlab::spec::corners $cname] $cname]
    set conds [::zosdlab::spec::conditions [dict get $lab conditions]]
    set jobs {}
    set dirs {}
    foreach t $templates {
        lassign $t from name
        set d [file join $root $cname-$name]
        lappend jobs [dict merge [::zosdlab::check::ngspice::benchJob $lab $name $corner $dut $d -from $from \
            -conditions $conds] [dict create id $d label "$cname $name"]]
        dict set dirs $name $d
    }
    ::zosdlab::pool::run $jobs
    return $dirs
}

# ---------------------------------------------------------------------------------
# ::bt::Figures --
#   Arguments: run folders (name -> folder). Results: their RESULT lines merged into one
#   dict; ngspice's error lines under -errors.
proc ::bt::Figures {dirs} {
    set all [dict create -errors {}]
    dict for {key d} $dirs {
        set r [::zosdlab::check::ngspice::figures $d]
        if {[dict exists $r -error]} {
            dict lappend all -errors "[file tail $d]: [dict get $r -error]"
            dict unset r -error
        }
        set all [dict merge $all $r]
    }
    return $all
}

# === tools ========================================================================

test tools-1 {ngspice is on PATH} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

test tools-2 {the kit is there (PDK_ROOT, the .spiceinit and the corner libs)} -body {
    file exists [::zosdlab::kit::path spiceinit]
} -result 1

test tools-3 {python3 with numpy runs} -body {
    exec [::zosdlab::kit::python] -c {import numpy; print("ok")}
} -result ok

test tools-4 {the grader's deck leaves no placeholder unfilled in any bench or check, and keeps the DUT line} -body {
    set corner [dict get [::zosdlab::spec::corners ss] ss]
    set left {}
    foreach t [glob -directory [dict get $::bt::lab dir] benches/*.spice checks/*.spice] {
        if {[catch {::zosdlab::check::ngspice::deck [slurp $t] $corner dut.spice -dutline $::bt::dutline \
                -conditions [::zosdlab::spec::conditions [dict get $::bt::lab conditions]]} deck]} {
            lappend left "[file tail $t]: $deck"
        }
    }
    set deck [::zosdlab::check::ngspice::deck [slurp [file join [dict get $::bt::lab dir] benches dc.spice]] $corner dut.spice \
        -dutline $::bt::dutline]
    list $left [regexp {\.lib cornerMOShv\.lib mos_ss\n} $deck] [regexp {\.temp 125\n} $deck] \
        [regexp {\.include dut\.spice\n} $deck] \
        [regexp {\nXDUT in phi1 phi1d vcm vss cbot ctop branch\n} $deck]
} -result {{} 1 1 1 1}

test tools-4.1 {a placeholder neither the row nor the lab fills is an error naming it} -body {
    set corner [dict get [::zosdlab::spec::corners tt] tt]
    list [catch {::zosdlab::check::ngspice::deck "V1 a 0 @VIN@\n@DUTLINE@" $corner dut.spice} msg] \
        [string match "*@DUTLINE@, @VIN@*labs/conditions.tsv*" $msg] \
        [::zosdlab::check::ngspice::deck "V1 a 0 @VIN@ @VDD@ @TEMP@ @LEVEL@" $corner dut.spice \
            -conditions {vin 1 vdd 1.5 level {-100 0 1}}]
} -result {1 1 {V1 a 0 1 1.5 27 -100 0 1}}

test tools-5 {benchJob -from checks takes the template from checks/} -body {
    set d [file join [tmpdir] from]
    set j [::zosdlab::check::ngspice::benchJob $::bt::lab cs_charge [dict get [::zosdlab::spec::corners tt] tt] \
        $::bt::ref $d -from checks]
    list [regexp {RESULT cs_q} [slurp [file join $d cs_charge.spice]]] [file exists [file join $d dut.spice]] \
        [lindex [dict get $j cmd] end]
} -result {1 1 {ngspice -b cs_charge.spice}}

# === a bench and its check, run ======================================================

test cs-tt {cs of bench dc (1 MHz AC) vs check cs_charge (charge over a 0.5 V ramp), tt, 1 %} -body {
    set f [::bt::Figures [::bt::Run {{benches dc} {checks cs_charge}} tt $::bt::ref [file join [tmpdir] tt]]]
    if {![dict exists $f cs] || ![dict exists $f cs_q]} {error "no cs or cs_q: [dict get $f -errors]"}
    set d [expr {abs([dict get $f cs] / double([dict get $f cs_q]) - 1.0)}]
    expr {$d <= 0.01 ? "ok" : "[dict get $f cs] vs [dict get $f cs_q]: relative difference $d"}
} -result ok

# === cleanup ========================================================================

close $::zosdlab::err
set ::zosdlab::err stderr
if {![info exists ::env(ZOSDLAB_KEEP)]} {
    file delete -force [tmpdir]
}
cleanupTests
