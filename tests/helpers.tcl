# helpers.tcl --
#
#	Sourced by every test file (tests/unit, tests/tool, labs/*/tests, tests/labs/*/tests):
#	tcltest, the grader's package, the test vehicle (lab 9) in ZOSDLAB_LABS, and a way to
#	run the zosdlab command as a teacher would (a subprocess, with its exit code and output).

package require tcltest 2.5
namespace import ::tcltest::*
set ::T(root) [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::T(root) lib]
package require zosdlab
set ::env(PDK) ihp-sg13g2

# The grader's test vehicle, lab 9 (tests/labs/9-branch: lab 5's former spine, a branch of
# three devices that checks in seconds), is a lab only the tests see: tests/labs joins
# ZOSDLAB_LABS here, in this process and every zosdlab it runs, never in a teacher's shell.
# A test of what a teacher sees runs zosdlab with -env {ZOSDLAB_LABS {}} and reads
# projectLabs.
set ::T(labs) [file join $::T(root) tests labs]
set ::T(vehicle) [file join $::T(labs) 9-branch]
if {![info exists ::env(ZOSDLAB_LABS)]} {set ::env(ZOSDLAB_LABS) ""}
if {$::T(labs) ni [split $::env(ZOSDLAB_LABS) :]} {
    set ::env(ZOSDLAB_LABS) [string trimright $::T(labs):$::env(ZOSDLAB_LABS) :]
}

# projectLabs --
#	Results: the project's own labs (those in labs/), as ::zosdlab::spec::labs gives
#	them: without the test vehicle or another folder of ZOSDLAB_LABS.
proc projectLabs {} {
    set base [file join $::T(root) labs]
    lmap l [::zosdlab::spec::labs] {
	if {[file dirname [dict get $l path]] ne $base} continue
	set l
    }
}

# zosdlab --
#	Runs bin/zosdlab with the arguments; extra environment as -env {K V ...}; -typed runs
#	the `zosdlab` that PATH finds, as a teacher types it (.ci/setup puts it there).
#	Results: {exit-code stdout stderr}.
proc zosdlab {args} {
    set envs {}
    set cmd [file join $::T(root) bin zosdlab]
    while {[string match -* [lindex $args 0]]} {
	switch -- [lindex $args 0] {
	    -env {set envs [lindex $args 1]; set args [lrange $args 2 end]}
	    -typed {set cmd zosdlab; set args [lrange $args 1 end]}
	    default break
	}
    }
    set e {}
    dict for {k v} $envs {lappend e $k=$v}
    set out [file join [tmpdir] out.[incr ::T(n)]]
    set err $out.err
    set rc [catch {exec env {*}$e $cmd {*}$args >$out 2>$err </dev/null} msg opts]
    if {$rc} {
	set ec [dict get $opts -errorcode]
	set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    list $rc [slurp $out] [slurp $err]
}

proc slurp {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# A scratch folder for this test file, under runs/tests (gitignored), made anew.
proc tmpdir {} {
    if {![info exists ::T(tmp)]} {
	set ::T(tmp) [file join $::T(root) runs tests [file rootname [file tail [info script]]]-[pid]]
	file delete -force $::T(tmp)
	file mkdir $::T(tmp)
    }
    return $::T(tmp)
}
set ::T(n) 0

# Table lines of a check's stdout, as dicts {row stage corner measured unit limit status score}.
proc tablelines {stdout} {
    set out {}
    foreach l [split $stdout \n] {
	if {[regexp {^(\S+)\s+(pre|post|-)\s+(\S+)\s+(\S+)\s+(\S+)\s+(<=|>=|in)\s+(\S+)(?:\s+\(brief \S+\))?\s+(\S+)\s+(\S+)$} $l \
		-> row stage corner meas unit sense lim st sc]} {
	    lappend out [dict create row $row stage $stage corner $corner measured $meas unit $unit \
		sense $sense limit $lim status $st score $sc]
	}
    }
    return $out
}

# classFolder --
#	Fills DIR with a class of five student folders of lab 9, the test vehicle
#	(tests/cases/class/README.md): the reference, the stub, a refused netlist, a hostile
#	layout script, and the reference again in a folder whose name holds a space and a quote.
proc classFolder {dir} {
    set v $::T(vehicle)
    foreach {name files} [list \
	    ref [list [file join $v ref branch.spice] [file join $v ref branch.tcl]] \
	    stub [list [file join $v stub branch.spice] [file join $v stub branch.tcl]] \
	    broken [list [file join $::T(root) tests cases netlist control.spice] [file join $v ref branch.tcl]] \
	    hostile [list [file join $v ref branch.spice] [file join $::T(root) tests cases hostile exec.tcl]] \
	    "it's mine" [list [file join $v ref branch.spice] [file join $v ref branch.tcl]]] {
	set d [file join $dir $name]
	file mkdir $d
	lassign $files net lay
	file copy -force $net [file join $d branch.spice]
	file copy -force $lay [file join $d branch.tcl]
    }
    return $dir
}

# caseFolder --
#	A case folder holds the student's files itself, or edits.tsv: edits of its lab's
#	reference, applied as the planted faults are (::zosdlab::faults::edit).
#	Results: a folder in this test's scratch space with the case's files: the lab's
#	reference (lab 9's, the test vehicle's, unless named), with the case's own files over
#	it and its edits applied.
proc caseFolder {case {lab 9}} {
    set dst [file join [tmpdir] cases [file tail $case]]
    if {[file isdirectory $dst]} {return $dst}
    file mkdir $dst
    foreach f [glob -directory [file join [dict get [::zosdlab::spec::lab $lab] dir] ref] *] {file copy $f $dst}
    foreach f [glob -nocomplain -directory $case *] {
	if {[file tail $f] ni {README.md expected expected.tsv edits.tsv}} {file copy -force $f $dst}
    }
    if {[file exists [file join $case edits.tsv]]} {
	foreach e [::zosdlab::spec::tsv [file join $case edits.tsv]] {::zosdlab::faults::edit $dst $e}
    }
    return $dst
}

# A lab's committed datasheet (`make datasheet LAB=n`) against a check's table lines, for the labs'
# ref.test. datasheetRows: the datasheet's row lines, each a list of its cells. consistent: the
# same rows as the spec (rows not built yet left out); a row whose worst line (stage, corner) the
# run holds gives the datasheet's figure within 0.1 % (the runs are deterministic: fixed seeds,
# one thread); every other line of the row is no worse than the datasheet's worst, by its sense
# (a range row by the bound its worst is nearer). Results: what disagrees, one item each.
proc datasheetRows {text} {
    lmap l [split $text \n] {
	if {![regexp {^\| `(\w+)` \|} $l]} continue
	lmap c [lrange [split $l |] 1 end-1] {string trim $c}
    }
}
proc consistent {lab sheet lines} {
    set bad {}
    set specs [::zosdlab::spec::rows $lab]
    set rows [lmap r $specs {dict get $r row}]
    if {[llength $sheet] != [llength $rows]} {lappend bad "[llength $sheet] rows, the spec [llength $rows]"}
    foreach a $sheet {
	set row [string trim [lindex $a 0] `]
	set spec [lindex $specs [lsearch $rows $row]]
	if {[dict get $spec check] eq "-"} continue
	set sense [dict get $spec sense]
	set where [lindex $a 2]
	set worst [lindex [lindex $a 3] 0]
	set mine [lmap l $lines {if {[dict get $l row] ne $row} continue; set l}]
	if {![llength $mine]} {lappend bad "$row: no line in this run"; continue}
	# a range row's worst is the figure nearest a bound: the worse side is the one it is on
	if {$sense eq "range"} {
	    regexp {^(.*)\.\.(.*)$} [dict get $spec limit] -> lo hi
	    set sense [expr {$worst - $lo < $hi - $worst ? "min" : "max"}]
	}
	foreach l $mine {
	    set v [dict get $l measured]
	    if {![string is double -strict $v] || ![string is double -strict $worst]} {
		lappend bad "$row: $v against $worst"
		continue
	    }
	    set tol [expr {1e-3 * abs($worst) + 1e-9}]
	    if {"[dict get $l stage] [dict get $l corner]" eq $where} {
		if {abs($v - $worst) > $tol} {lappend bad "$row $where: $v, the datasheet $worst"}
	    } elseif {($sense eq "min" && $v < $worst - $tol) || ($sense eq "max" && $v > $worst + $tol)} {
		lappend bad "$row [dict get $l stage] [dict get $l corner]: $v, worse than the datasheet's worst $worst ($where)"
	    }
	}
    }
    return $bad
}
