# vehicle.test --
#
#	The test vehicle as a lab (tests/unit/spec.test holds only the project's labs, so
#	these hold lab 9): found through ZOSDLAB_LABS and never in labs/, its rows the lab's
#	own (no binding or stretch row: those are the written spec's, lab 5's), its README
#	names every row, and its fault ids stand for no fault of the written spec or of
#	another lab (`zosdlab faults`, in a shell whose ZOSDLAB_LABS names tests/labs, plants
#	each id once, and marks the written spec's faults planted by id).

source [file join [file dirname [file normalize [info script]]] .. .. .. helpers.tcl]

set lab [::zosdlab::spec::lab 9]

test vehicle-1.0 {lab 9 is the vehicle under tests/labs, seen through ZOSDLAB_LABS, and no lab of labs/} -body {
    list [file normalize [dict get $lab dir]] [lsearch -exact [lmap l [projectLabs] {dict get $l n}] 9] \
	[expr {$::T(labs) in [split $::env(ZOSDLAB_LABS) :]}]
} -result [list [file normalize $::T(vehicle)] -1 1]

test vehicle-1.1 {built, with its reference, stub, benches and every setting a lab.tsv names} -body {
    list [dict get $lab state] [dict get $lab top] \
	[lmap d {ref stub benches checks plots} {file isdirectory [file join $::T(vehicle) $d]}] \
	[lmap k {title state top pins netlist layout post_corners conditions} {dict exists $lab $k}]
} -result {built branch {1 1 1 1 1} {1 1 1 1 1 1 1 1}}

test vehicle-1.2 {every row is kind lab, and README.md's hand analysis names it} -body {
    set readme [slurp [file join $::T(vehicle) README.md]]
    lmap r [::zosdlab::spec::rows $lab] {
	if {[dict get $r kind] eq "lab" && [string first "**[dict get $r row]**" $readme] >= 0} continue
	list [dict get $r row] [dict get $r kind]
    }
} -result {}

test vehicle-1.3 {its fault ids are its own: none of the written spec's, none of another lab's} -body {
    set others [lmap f [::zosdlab::spec::tsv [file join $::T(root) labs faults.tsv]] {dict get $f id}]
    foreach l [projectLabs] {
	set p [file join [dict get $l path] faults.tsv]
	if {[file exists $p]} {lappend others {*}[lmap f [::zosdlab::spec::tsv $p] {dict get $f id}]}
    }
    set ids [lmap f [::zosdlab::spec::tsv [file join $::T(vehicle) faults.tsv]] {dict get $f id}]
    list [llength $ids] [lmap id $ids {if {$id ni $others && [string match br_* $id]} continue; set id}]
} -result {2 {}}

cleanupTests
