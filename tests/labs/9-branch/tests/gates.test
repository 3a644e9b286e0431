# gates.test --
#
#	Simulated gates through the whole grader, as a teacher types `zosdlab check`, with
#	real netlists just past and just inside their limits, on each side (tests/cases/sim of
#	this lab: a max row, ron, and a min row, cs_min): the verdict and the line's score flip
#	at the limit and the measured value is the one the sweep gave. (Lab 2's cases.test holds
#	many rows of a product lab each side of its limits, in-process.)

source [file join [file dirname [file normalize [info script]]] .. .. .. helpers.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases sim]

foreach c [::zosdlab::spec::tsv [file join $cases expected.tsv]] {
    set f [dict get $c file]
    test gates-1.[file rootname $f] "[dict get $c row] [dict get $c status]s at tt: $f" -body {
	set d [file join [tmpdir] [file rootname $f]]
	file mkdir $d
	file copy [file join $cases $f] [file join $d branch.spice]
	lassign [zosdlab check 9 $d --corners tt] rc out err
	set l [lsearch -inline -index 1 [lmap l [tablelines $out] {list [dict get $l stage] [dict get $l row] $l}] [dict get $c row]]
	set l [lindex $l 2]
	set want [dict get $c measured]
	list [dict get $l status] [dict get $l score] \
	    [expr {abs([dict get $l measured] - $want) <= 0.001 * abs($want) ? "as swept" : [dict get $l measured]}]
    } -result [list [dict get $c status] [format %.3f [expr {[dict get $c status] eq "pass"}]] "as swept"]
}

cleanupTests
