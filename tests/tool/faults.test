# faults.test --
#
#	The planted faults of every built lab (labs/*/faults.tsv), as a teacher types `zosdlab
#	faults` in a shell that names another kit and no other folder of labs (ZOSDLAB_LABS
#	empty: the test vehicle's faults, tests/labs/9-branch/faults.tsv, are its own tests'):
#	each is caught at its own stage, the table is tests/cases/faults/expected line for
#	line, and the written spec's faults that no built lab plants yet are listed as such.
#	The product labs plant every family (sim, lvs, drc, layout), so the vehicle's faults
#	would add runs, not coverage.

source [file join [file dirname [file normalize [info script]]] .. helpers.tcl]

lassign [zosdlab -typed -env {PDK nokit ZOSDLAB_LABS {}} faults] ::frc ::fout ::ferr

test faults-0.0 {zosdlab faults gives the expected table, line for line} -body {
    set e [slurp [file join $::T(root) tests cases faults expected]]
    expr {[string trim $::fout] eq [string trim $e] ? "same" : $::fout}
} -result same

test faults-0.1 {the other kit in the shell is named once on stderr, never in the table} -body {
    set note {note: the shell names PDK=nokit; zosdlab runs every tool with PDK=ihp-sg13g2}
    list [llength [lsearch -all -exact [split $::ferr \n] $note]] [regexp {nokit} $::fout]
} -result {1 0}

test faults-1.0 {zosdlab faults catches every planted fault and exits 0} -body {
    list $::frc [regexp {faults: (\d+) of \1 caught} $::fout]
} -result {0 1}

test faults-1.1 {each planted fault of each built lab is caught at its own stage, and at no other} -body {
    set bad {}
    foreach l [projectLabs] {
	set p [file join [dict get $l path] faults.tsv]
	if {![file exists $p]} continue
	foreach f [::zosdlab::spec::tsv $p] {
	    set id [dict get $f id]
	    if {![regexp -line "^$id\\s+[dict get $l n]\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)" $::fout -> want got verdict]
		    || $want ne [dict get $f check] || $got ne $want || $verdict ne "caught"} {
		lappend bad $id
	    }
	}
    }
    set bad
} -result {}

test faults-1.2 {the written spec's faults that no lab plants yet are listed as such, and only they (lab 7's wwl_via among them)} -body {
    set planted {}
    foreach l [projectLabs] {
	set p [file join [dict get $l path] faults.tsv]
	if {[file exists $p]} {lappend planted {*}[lmap f [::zosdlab::spec::tsv $p] {dict get $f id}]}
    }
    set want [lmap f [::zosdlab::spec::tsv [file join $::T(root) labs faults.tsv]] {
	if {[dict get $f id] in $planted} continue
	dict get $f id
    }]
    list [expr {"wwl_via" in $want}] [expr {[lsort $want] eq [lsort [regexp -all -inline -line {^\S+(?=\s.*\snot built: )} $::fout]]}]
} -result {1 1}

test faults-2.0 {a fault whose find text is not in the reference cannot be planted} -body {
    set d [file join [tmpdir] plant]
    ::zosdlab::faults::plant [file join $::T(vehicle) ref] \
	{id nowhere file branch.spice find {XS9 nothing} replace x} $d
} -returnCodes error -result {fault nowhere: its find text occurs 0 times in branch.spice, not once}

test faults-2.1 {the stage of a fault is read from the rows that missed} -body {
    set rows [::zosdlab::spec::rows [::zosdlab::spec::lab 9]]
    set l {row ron stage pre corner tt kind lab status miss}
    set k {row drc stage post corner - kind lab status pass}
    set u {row ota_gain stage - corner - kind binding status unmet}
    list [::zosdlab::checks::caught $rows [list $l $k $u]] \
	[::zosdlab::checks::caught $rows [list [dict set k status miss]]] \
	[::zosdlab::checks::caught $rows [list $u]]
} -result {sim drc {}}

if {![info exists ::env(ZOSDLAB_KEEP)]} {file delete -force [tmpdir]}
cleanupTests
