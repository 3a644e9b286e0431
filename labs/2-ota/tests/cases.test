# cases.test --
#
#   Lab 2's simulated rows with real netlists just inside and just past their limits
#   (tests/cases/sim: README.md says what each case is and why, expected.tsv what each must
#   give). Each case is base.spice (the reference as the cases were tuned on) with the edits
#   of edits.tsv, applied in order as the planted faults are (::zosdlab::faults::edit): the
#   sizes of one or a few devices moved, or a capacitor added, so that one row lands just
#   inside (ROW_inside) or just past (ROW_past) its limit at tt.
#
#   Everything runs through the whole grader: each case is a student folder holding ota.spice,
#   graded by ::zosdlab::check::runAll at corner tt (the netlist reader, the benches, the Monte
#   Carlo samples and their statistic, the verdicts against spec.tsv: no limit is written
#   here), the table's lines read back. To keep CI short each case is graded on the rows of
#   the benches its rows need only: the cases are grouped by those benches, and each group is
#   checked with the lab's rows cut to them (runAll takes the lab as a dict), every case of a
#   group side by side in one pool. Each row's status must be expected.tsv's and its figure
#   within 0.2 % of expected.tsv's.
#
#   Needs ngspice and the kit under $PDK_ROOT; nothing is skipped. Run folders go to
#   runs/tests/cases-<pid>/ and are removed at the end unless ZOSDLAB_KEEP is set; the
#   pool's progress goes to progress.txt there. Cost: see README.md, "Cost".

source [file join [file dirname [file normalize [info script]]] .. .. .. tests helpers.tcl]

namespace eval ::ct {
    variable lab [::zosdlab::spec::lab 2]
    variable dir [file join [dict get $lab dir] tests cases sim]
    variable base [file join $dir base.spice]
    variable expected [::zosdlab::spec::tsv [file join $dir expected.tsv]]
    variable edits [dict create]	;# case -> its edits of base.spice, in order
    foreach e [::zosdlab::spec::tsv [file join $dir edits.tsv]] {
        dict lappend edits [dict get $e case] [dict merge $e [dict create id [dict get $e case] file [dict get $lab netlist]]]
    }
    variable tol 0.002	;# relative, measured vs expected.tsv
    variable near 0.03	;# how near its limit a case's own row must sit (relative)
    variable rows [dict create]	;# spec row name -> row dict
    variable memo	;# the table's lines, once: case -> row -> line dict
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

# ::ct::Cases --
#   Results: the case names of expected.tsv, each once, in its order.
proc ::ct::Cases {} {
    set out {}
    foreach e $::ct::expected {
        if {[dict get $e case] ni $out} {lappend out [dict get $e case]}
    }
    return $out
}

# ::ct::Target --
#   Arguments: a case name. Results: {row kind}: the row an inside/past case brackets and
#   inside or past; {} for a case not so named.
proc ::ct::Target {case} {
    if {[regexp {^(.*)_(inside|past)$} $case -> row kind]} {return [list $row $kind]}
    return {}
}

# ::ct::Benches --
#   Arguments: a case name. Results: the benches its rows of expected.tsv name, sorted.
proc ::ct::Benches {case} {
    set out {}
    foreach e $::ct::expected {
        if {[dict get $e case] ne $case} continue
        lappend out [dict get [Row [dict get $e row]] bench]
    }
    lsort -unique $out
}

# ::ct::BenchRows --
#   Arguments: a list of benches. Results: the simulated rows of spec.tsv that they measure,
#   in spec.tsv's order (a case is graded on all of them).
proc ::ct::BenchRows {benches} {
    lmap r [::zosdlab::spec::rows $::ct::lab] {
        if {[dict get $r check] ne "ngspice" || [dict get $r bench] ni $benches} continue
        set r
    }
}

# ::ct::Folder --
#   Arguments: a case name. Results: the case's student folder in this test's scratch space:
#   ota.spice, base.spice with the case's edits applied in order (made once).
proc ::ct::Folder {case} {
    variable base
    variable edits
    variable lab
    set d [file join [tmpdir] src $case]
    if {![file isdirectory $d]} {
        file mkdir $d
        file copy -force $base [file join $d [dict get $lab netlist]]
        foreach e [dict get $edits $case] {::zosdlab::faults::edit $d $e}
    }
    return $d
}

# ::ct::Clean --
#   Arguments: a case name. Results: the case's netlist as the grader reads it (netlist::clean);
#   errors with the reader's messages when it is refused.
proc ::ct::Clean {case} {
    variable lab
    set f [file join [Folder $case] [dict get $lab netlist]]
    ::zosdlab::netlist::clean [::zosdlab::readfile $f] [file tail $f] [dict get $lab top] [dict get $lab pins]
}

# ::ct::Lines --
#   Results: dict case -> row -> its table line (dict: measured, status, corner, message), at
#   tt and pre-layout (a Monte Carlo row's line is its tt-mcN line). Every case graded once:
#   one runAll a group of cases that need the same benches, on those benches' rows only.
proc ::ct::Lines {} {
    variable memo
    variable lab
    if {[info exists memo]} {return $memo}
    set groups [dict create]
    foreach c [Cases] {dict lappend groups [Benches $c] $c}
    set memo [dict create]
    dict for {benches cases} $groups {
        set cut [dict replace $lab rows [BenchRows $benches]]
        set items [lmap c $cases {list [Folder $c] [file join [tmpdir] run $c]}]
        set results [::zosdlab::check::runAll $cut $items [dict create corners tt]]
        foreach c $cases r $results {
            dict set memo $c [dict create -notes [dict get $r notes]]
            foreach l [dict get $r lines] {
                if {[dict get $l stage] ne "pre" || ![string match tt* [dict get $l corner]]} continue
                dict set memo $c [dict get $l row] $l
            }
        }
    }
    return $memo
}

# ::ct::NetLines --
#   Results: the non-comment lines of a netlist file, trimmed, spaces squeezed.
proc ::ct::NetLines {path} {
    lmap l [split [::zosdlab::readfile $path] \n] {
        set l [join [regexp -all -inline {\S+} $l]]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        set l
    }
}

# ::ct::Changed --
#   Arguments: a case name. Results: {removed added}: the instance names of base.spice's lines
#   the case changed or removed, and of the case's lines that base.spice lacks, each sorted.
proc ::ct::Changed {case} {
    variable lab
    set a [NetLines $::ct::base]
    set b [NetLines [file join [Folder $case] [dict get $lab netlist]]]
    list [lsort [lmap l $a {if {$l in $b} continue; lindex $l 0}]] \
        [lsort [lmap l $b {if {$l in $a} continue; lindex $l 0}]]
}

# === the data, no simulation ======================================================

test cases-1.1 {expected.tsv and edits.tsv agree: every case has its edits, every edit a case} -body {
    list [expr {[lsort [dict keys $::ct::edits]] eq [lsort [::ct::Cases]]}] [dict size $::ct::edits]
} -result {1 24}

test cases-1.2 {every line names a simulated row of spec.tsv, corner tt, a bound of the row, pass or miss and a number} -body {
    set bad {}
    foreach e $::ct::expected {
        set r [::ct::Row [dict get $e row]]
        set why {}
        if {[dict get $r check] ne "ngspice" || "pre" ni [split [dict get $r stages] ,]} {lappend why "not a simulated row"}
        if {[dict get $e corner] ne "tt"} {lappend why "corner [dict get $e corner], not tt"}
        set sides [expr {[dict get $r sense] eq "range" ? {min max} : [list [dict get $r sense]]}]
        if {[dict get $e side] ni $sides} {lappend why "side [dict get $e side], the row's sense [dict get $r sense]"}
        if {[dict get $e expect] ni {pass miss}} {lappend why "expect [dict get $e expect]"}
        if {![string is double -strict [dict get $e measured]]} {lappend why "measured [dict get $e measured]"}
        if {[llength $why]} {lappend bad "[dict get $e case] [dict get $e row]: [join $why {, }]"}
    }
    set bad
} -result {}

test cases-1.3 {each case lists every row of the benches its rows need, once (the grader gives them all)} -body {
    set bad {}
    foreach c [::ct::Cases] {
        set have [lmap e $::ct::expected {if {[dict get $e case] ne $c} continue; dict get $e row}]
        set want [lmap r [::ct::BenchRows [::ct::Benches $c]] {dict get $r row}]
        if {[lsort $have] ne [lsort $want]} {lappend bad "$c: lists {$have}, its benches give {$want}"}
    }
    set bad
} -result {}

test cases-1.4 {each inside/past case has its own row, within 3 % of the row's bound in spec.tsv, on the side its name says} -body {
    # the numbers of expected.tsv against spec.tsv's limits: a limit moved alone shows here first
    set bad {}
    set pairs [dict create]
    foreach c [::ct::Cases] {
        lassign [::ct::Target $c] row kind
        if {$row eq ""} continue
        dict lappend pairs $row $kind
        set e [lmap x $::ct::expected {if {[dict get $x case] ne $c || [dict get $x row] ne $row} continue; set x}]
        if {[llength $e] != 1} {lappend bad "$c: [llength $e] lines for its row $row"; continue}
        set e [lindex $e 0]
        set r [::ct::Row $row]
        lassign [::zosdlab::spec::bounds [dict get $r sense] [dict get $r limit]] lo hi
        set bound [expr {[dict get $e side] eq "min" ? $lo : $hi}]
        set m [dict get $e measured]
        set want [expr {$kind eq "inside" ? "pass" : "miss"}]
        set v [::zosdlab::spec::verdict [dict get $r sense] [dict get $r limit] $m]
        set off [expr {abs($m / double($bound) - 1.0)}]
        if {$v ne $want || [dict get $e expect] ne $want || $off > $::ct::near} {
            lappend bad "$c: $m against [dict get $e side] $bound: $v, [format %.1f [expr {100 * $off}]] % away"
        }
    }
    dict for {row kinds} $pairs {
        if {[lsort $kinds] ne {inside past}} {lappend bad "$row: cases $kinds, not one inside and one past"}
    }
    set bad
} -result {}

test cases-1.5 {every case passes the grader's netlist reader (kit devices, valid W and L, the lab's pins)} -body {
    set bad {}
    foreach c [::ct::Cases] {
        if {[catch {::ct::Clean $c} msg]} {lappend bad "$c: $msg"}
    }
    set bad
} -result {}

test cases-1.6 {the two cases of a row change the same instances of base.spice (and add the same ones), nothing else} -body {
    set bad {}
    set n 0
    foreach c [::ct::Cases] {
        lassign [::ct::Target $c] row kind
        if {$kind ne "inside"} continue
        set in [::ct::Changed $c]
        set past [::ct::Changed ${row}_past]
        lassign $in removed added
        # an instance changed in place stands in both lists; an added one in `added` only
        if {![llength $added] || $in ne $past} {
            lappend bad "$row: inside changes {$in}, past {$past}"
        }
        incr n
    }
    list $bad $n
} -result {{} 12}

# === through the grader ===========================================================

foreach e $::ct::expected {
    set c [dict get $e case]
    set row [dict get $e row]
    test cases-2.$c.$row "$c: $row [dict get $e expect]es at [dict get $e corner], measured [dict get $e measured]" -body {
        set lines [::ct::Lines]
        if {![dict exists $lines $c $row]} {
            return "no line for $row: [dict get $lines $c -notes]"
        }
        set l [dict get $lines $c $row]
        set v [dict get $l measured]
        set want [dict get $e measured]
        list [dict get $l status] [expr {[string is double -strict $v] && abs($v - $want) <= $::ct::tol * abs($want) ?
            "as measured" : "measured '$v' ([dict get $l message])"}]
    } -result [list [dict get $e expect] "as measured"]
}

# === cleanup ========================================================================

if {[info exists ::zosdlab::check::last]} {
    puts $::zosdlab::err "cases: tool CPU [dict get $::zosdlab::pool::stats cpu] s in [dict get $::zosdlab::pool::stats runs] runs"
}
close $::zosdlab::err
set ::zosdlab::err stderr
if {![info exists ::env(ZOSDLAB_KEEP)]} {
    file delete -force [tmpdir]
}
cleanupTests
