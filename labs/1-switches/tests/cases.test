# cases.test --
#
#   Lab 1's simulated rows with real netlists just inside and just past their limits
#   (tests/cases/sim: README.md says what each case is and why, expected.tsv what each must
#   give). Each case is base.spice (the reference as the cases were tuned on) with one edit
#   of edits.tsv, applied as the planted faults are (::zosdlab::faults::edit): one size moved,
#   or for seed_literal the seed's compensated switch taken literally, which overstresses SW.
#
#   Everything runs through the grader's own code, at the corner expected.tsv names (tt):
#   ::zosdlab::netlist::clean reads each case as a student's netlist (kit devices, valid W
#   and L), ::zosdlab::check::ngspice::benchJob fills the benches the case's rows name in
#   spec.tsv (only those), ::zosdlab::pool::run runs every case's benches in one call (one
#   run of a bench gives every row of that bench), ::zosdlab::check::ngspice::figures reads
#   the RESULT and NOTE lines, and ::zosdlab::spec::toUnit and ::zosdlab::spec::verdict judge
#   each row against its sense and limit read from spec.tsv (no limit is written here).
#   Each row's verdict must be expected.tsv's and its figure within 0.2 % of expected.tsv's.
#
#   Needs ngspice and the kit under $PDK_ROOT; nothing is skipped. Run folders go to
#   runs/tests/cases-<pid>/ and are removed at the end unless ZOSDLAB_KEEP is set; the
#   pool's progress goes to progress.txt there. 15 cases, 16 runs (cycle: 7 of ~13 s on one
#   core; gsweep: 7 of ~11 s, 2 at VDD 1.5 V of ~6 s): about 100 s with ZOSDLAB_JOBS=2.

source [file join [file dirname [file normalize [info script]]] .. .. .. tests helpers.tcl]

namespace eval ::ct {
    variable lab [::zosdlab::spec::lab 1]
    variable dir [file join [dict get $lab dir] tests cases sim]
    variable base [file join $dir base.spice]
    variable expected [::zosdlab::spec::tsv [file join $dir expected.tsv]]
    variable edits [dict create]	;# case -> its edit of base.spice
    foreach e [::zosdlab::spec::tsv [file join $dir edits.tsv]] {
        dict set edits [dict get $e case] [dict merge $e [dict create id [dict get $e case] file switches.spice]]
    }
    variable tol 0.002	;# relative, measured vs expected.tsv
    variable rows [dict create]	;# spec row name -> row dict
    variable memo	;# the figures, once: case -> dict (result[@conditions] -> SI, -notes, -errors)
    foreach r [::zosdlab::spec::rows $lab] {dict set rows [dict get $r row] $r}
}
set ::zosdlab::err [open [file join [tmpdir] progress.txt] w]

# ---------------------------------------------------------------------------------
# ::ct::Row --
#   Arguments: a spec row name. Results: its row dict; an error naming it if spec.tsv has none.
proc ::ct::Row {name} {
    variable rows
    if {![dict exists $rows $name]} {error "expected.tsv names row $name, which spec.tsv does not hold"}
    dict get $rows $name
}

# ::ct::Key --
#   Results: the name a row's figure goes under: its result, with @conditions when the row
#   sets any (a bench run under other conditions gives other figures).
proc ::ct::Key {row} {
    set c [dict get $row conditions]
    return [dict get $row result][expr {$c eq "-" ? "" : "@$c"}]
}

# ::ct::Netlist --
#   Arguments: a case name. Results: the path of the case's netlist, base.spice with the case's
#   edit applied, in this test's scratch folder (made once).
proc ::ct::Netlist {case} {
    variable base
    variable edits
    set d [file join [tmpdir] netlists $case]
    set f [file join $d switches.spice]
    if {![file exists $f]} {
        file mkdir $d
        file copy -force $base $f
        ::zosdlab::faults::edit $d [dict get $edits $case]
    }
    return $f
}

# ::ct::Clean --
#   Arguments: a case name. Results: the case's netlist as the grader reads it (netlist::clean);
#   errors with the reader's messages when it is refused.
proc ::ct::Clean {case} {
    variable lab
    set f [Netlist $case]
    ::zosdlab::netlist::clean [::zosdlab::readfile $f] [file tail $f] [dict get $lab top] [dict get $lab pins]
}

# ::ct::Figures --
#   Results: dict case -> its figures (result[@conditions] -> SI value, -notes: NOTE lines,
#   -errors: ngspice's error lines), every case's benches run in one pool call. Computed once.
proc ::ct::Figures {} {
    variable memo
    variable lab
    variable expected
    if {[info exists memo]} {return $memo}
    # the runs: one a case, corner, bench and set of conditions, whatever rows it serves
    set runs [dict create]
    foreach e $expected {
        set r [Row [dict get $e row]]
        dict set runs [list [dict get $e case] [dict get $e corner] [dict get $r bench] [dict get $r conditions]] 1
    }
    set jobs {}
    set dirs {}
    foreach key [dict keys $runs] {
        lassign $key case cname bench cond
        set root [file join [tmpdir] $case]
        set dut [file join $root dut.spice]
        if {![file exists $dut]} {
            file mkdir $root
            ::zosdlab::writefile $dut [Clean $case]
        }
        set d [file join $root [::zosdlab::check::ngspice::folder pre $bench $cname "" $cond]]
        set conds [dict merge [::zosdlab::spec::conditions [dict get $lab conditions]] \
            [::zosdlab::spec::conditions $cond]]
        set corner [dict get [::zosdlab::spec::corners $cname] $cname]
        # the longest runs first, so that the workers end together: cycle (~13 s on one
        # core), gsweep at the corner's supply (~11 s), gsweep at VDD 1.5 V (~6 s)
        set rank [expr {$bench eq "cycle" ? 0 : $cond eq "-" ? 1 : 2}]
        lappend jobs [list $rank [dict merge [::zosdlab::check::ngspice::benchJob $lab $bench $corner $dut $d \
            -conditions $conds] [dict create id $d label "$case $bench $cname[expr {$cond eq "-" ? "" : " $cond"}]"]]]
        lappend dirs $key $d
    }
    ::zosdlab::pool::run [lmap j [lsort -integer -index 0 $jobs] {lindex $j 1}]
    set memo [dict create]
    foreach {key d} $dirs {
        lassign $key case cname bench cond
        set r [::zosdlab::check::ngspice::figures $d]
        set at [expr {$cond eq "-" ? "" : "@$cond"}]
        if {![dict exists $memo $case]} {dict set memo $case [dict create -notes {} -errors {}]}
        dict for {k v} $r {
            switch -- $k {
                -notes {dict set memo $case -notes [concat [dict get $memo $case -notes] $v]}
                -error {dict set memo $case -errors [linsert [dict get $memo $case -errors] end "[file tail $d]: $v"]}
                default {dict set memo $case $k$at $v}
            }
        }
    }
    return $memo
}

# ::ct::Judge --
#   Arguments: an expected.tsv line. Results: {verdict measured}: the grader's verdict on the
#   case's row at the limit of spec.tsv, and the figure in the row's unit ("" when absent).
proc ::ct::Judge {e} {
    set r [Row [dict get $e row]]
    set figs [dict get [Figures] [dict get $e case]]
    set k [Key $r]
    set v [expr {[dict exists $figs $k] ? [::zosdlab::spec::toUnit [dict get $figs $k] [dict get $r unit]] : ""}]
    list [::zosdlab::spec::verdict [dict get $r sense] [dict get $r limit] $v] $v
}

# ::ct::Lines --
#   Results: the non-comment lines of a netlist file, each as {subcircuit line} (the same
#   line may stand in two subcircuits: SW is in all three cells).
proc ::ct::Lines {path} {
    set sub ""
    lmap l [split [::zosdlab::readfile $path] \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> s]} {set sub $s}
        list $sub $l
    }
}

# ::ct::Diff --
#   Arguments: two lists of lines. Results: {removed added}: the lines of a that b lacks and the
#   lines of b that a lacks (lines of ::ct::Lines are unique: instance names within a subcircuit).
proc ::ct::Diff {a b} {
    list [lmap l $a {if {$l in $b} continue; set l}] [lmap l $b {if {$l in $a} continue; set l}]
}

# ::ct::Cases --
#   Results: the case names of expected.tsv, each once, in its order.
proc ::ct::Cases {} {
    set out {}
    foreach e $::ct::expected {
        if {[dict get $e case] ni $out} {lappend out [dict get $e case]}
    }
    return $out
}

# === the data, no simulation ======================================================

test cases-1.1 {expected.tsv and edits.tsv agree: every case has its edit, every edit a line} -body {
    list [expr {[lsort [dict keys $::ct::edits]] eq [lsort [::ct::Cases]]}] [dict size $::ct::edits]
} -result {1 15}

test cases-1.2 {every line names a simulated row of spec.tsv, a corner, the row's side, pass or miss and a number} -body {
    set bad {}
    foreach e $::ct::expected {
        set r [::ct::Row [dict get $e row]]
        set why {}
        if {[dict get $r check] ne "ngspice" || "pre" ni [split [dict get $r stages] ,]} {lappend why "not a simulated row"}
        if {[catch {::zosdlab::spec::corners [list [dict get $e corner]]}]} {lappend why "no corner [dict get $e corner]"}
        if {[dict get $e side] ne [dict get $r sense]} {lappend why "side [dict get $e side], the row's sense [dict get $r sense]"}
        if {[dict get $e expect] ni {pass miss}} {lappend why "expect [dict get $e expect]"}
        if {![string is double -strict [dict get $e measured]]} {lappend why "measured [dict get $e measured]"}
        if {[llength $why]} {lappend bad "[dict get $e case] [dict get $e row]: [join $why {, }]"}
    }
    set bad
} -result {}

test cases-1.3 {each inside/past case sits within 3 % of its row's limit in spec.tsv, on the side its verdict says} -body {
    # the numbers of expected.tsv against spec.tsv's limits: a limit moved alone shows here first
    set bad {}
    foreach e $::ct::expected {
        if {![regexp {_(inside|past)$} [dict get $e case] -> kind]} continue
        set r [::ct::Row [dict get $e row]]
        set lim [dict get $r limit]
        set m [dict get $e measured]
        set want [expr {$kind eq "inside" ? "pass" : "miss"}]
        set v [::zosdlab::spec::verdict [dict get $r sense] $lim $m]
        set near [expr {abs($m / double($lim) - 1.0)}]
        if {$v ne $want || [dict get $e expect] ne $want || $near > 0.03} {
            lappend bad "[dict get $e case]: $m against [dict get $r sense] $lim: $v, [format %.1f [expr {100 * $near}]] % away"
        }
    }
    set bad
} -result {}

test cases-1.4 {every case passes the grader's netlist reader (kit devices, valid W and L, the lab's pins)} -body {
    set bad {}
    foreach c [::ct::Cases] {
        if {[catch {::ct::Clean $c} msg]} {lappend bad "$c: $msg"}
    }
    set bad
} -result {}

test cases-1.5 {an inside/past case is base.spice with one line changed, the same line as its pair's; seed_literal only adds lines, in sw_comp} -body {
    set ref [::ct::Lines $::ct::base]
    set bad {}
    set changed [dict create]
    foreach c [::ct::Cases] {
        lassign [::ct::Diff $ref [::ct::Lines [::ct::Netlist $c]]] removed added
        if {[regexp {^(.*)_(inside|past)$} $c -> row]} {
            # one line replaced by a line of the same instance in the same subcircuit
            lassign [lindex $removed 0] sub old
            lassign [lindex $added 0] sub2 new
            if {[llength $removed] != 1 || [llength $added] != 1 || $sub ne $sub2 ||
                [lindex $old 0] ne [lindex $new 0]} {
                lappend bad "$c: removed {$removed} added {$added}"
                continue
            }
            # the same instance for both cases of a row
            dict lappend changed $row "$sub/[lindex $old 0]"
        } elseif {$c eq "seed_literal"} {
            set subs [lsort -unique [lmap a $added {lindex $a 0}]]
            if {[llength $removed] || [llength $added] != 2 || $subs ne "sw_comp"} {
                lappend bad "$c: removed {$removed} added {$added}"
            }
        }
    }
    dict for {row at} $changed {
        if {[llength $at] != 2 || [llength [lsort -unique $at]] != 1} {lappend bad "$row: pair changes $at"}
    }
    list $bad [dict size $changed]
} -result {{} 7}

# === through the grader's benches =================================================

foreach e $::ct::expected {
    set c [dict get $e case]
    set row [dict get $e row]
    test cases-2.$c.$row "$c: $row [dict get $e expect]es at [dict get $e corner], measured [dict get $e measured]" -body {
        lassign [::ct::Judge $e] verdict v
        set want [dict get $e measured]
        set errs [dict get [::ct::Figures] $c -errors]
        list $verdict [expr {$v ne "" && abs($v - $want) <= $::ct::tol * abs($want) ? "as measured" : "measured '$v' $errs"}]
    } -result [list [dict get $e expect] "as measured"]
}

test cases-3.1 {every vstress that misses names a device of sw_comp, the cell each vstress case changes} -body {
    set bad {}
    foreach e $::ct::expected {
        if {[dict get $e row] ne "vstress" || [dict get $e expect] ne "miss"} continue
        set notes [dict get [::ct::Figures] [dict get $e case] -notes]
        if {![regexp -nocase {vstress: worst \|V(gs|gd|ds)\| of xdut\.xcomp\.x\w+} [join $notes \n]]} {
            lappend bad "[dict get $e case]: $notes"
        }
    }
    set bad
} -result {}

# === cleanup ========================================================================

close $::zosdlab::err
set ::zosdlab::err stderr
if {![info exists ::env(ZOSDLAB_KEEP)]} {
    file delete -force [tmpdir]
}
cleanupTests
