# spec.test --
#
#	The project's spec data against the written specification in ../shared/spec:
#	corners and their RC pairs, planted faults, binding limits (a limit may differ by a
#	factor of 2 at most, with the brief's figure kept beside it), and UNMET.md.

source [file join [file dirname [info script]] helpers.tcl]

set shared [file join [file dirname $::T(root)] shared spec]

test spec-1.0 {the written spec is beside the project} -body {
    lmap f {rows.tsv corners.tsv faults.tsv} {file exists [file join $shared $f]}
} -result {1 1 1}

test spec-1.1 {corners and their RC pairs are the written spec's, in order} -body {
    set ours [::zosdlab::spec::tsv [file join $::T(root) labs corners.tsv]]
    set theirs [::zosdlab::spec::tsv [file join $shared corners.tsv]]
    expr {$ours eq $theirs ? "same" : "ours: $ours\ntheirs: $theirs"}
} -result same

test spec-1.2 {every corner names a section the kit has} -body {
    set lib [file join [::zosdlab::kit::root] libs.tech ngspice models]
    set missing {}
    foreach c [::zosdlab::spec::tsv [file join $::T(root) labs corners.tsv]] {
	foreach {file key} {cornerMOShv.lib mos cornerCAP.lib cap cornerRES.lib res} {
	    set text [slurp [file join $lib $file]]
	    foreach s [list [dict get $c $key] [dict get $c $key]_mismatch] {
		if {![regexp -nocase "\\.lib\\s+$s\\s" $text]} {lappend missing $file:$s}
	    }
	}
    }
    set missing
} -result {}

test spec-1.3 {planted faults are the written spec's} -body {
    set ours [::zosdlab::spec::tsv [file join $::T(root) labs faults.tsv]]
    set theirs [::zosdlab::spec::tsv [file join $shared faults.tsv]]
    expr {$ours eq $theirs ? "same" : "differ"}
} -result same

test spec-1.4 {a lab fault that shares an id with the written spec keeps its lab and stage} -body {
    set theirs [dict create]
    foreach f [::zosdlab::spec::tsv [file join $shared faults.tsv]] {dict set theirs [dict get $f id] $f}
    set bad {}
    foreach l [::zosdlab::spec::labs] {
	set p [file join $::T(root) labs [dict get $l dir] faults.tsv]
	if {![file exists $p]} continue
	foreach f [::zosdlab::spec::tsv $p] {
	    set id [dict get $f id]
	    if {![dict exists $theirs $id]} continue
	    if {[dict get $theirs $id lab] ne [dict get $l n] || [dict get $theirs $id stage] ne [dict get $f stage]} {
		lappend bad $id
	    }
	}
    }
    set bad
} -result {}

# Binding rows: same sense and unit; the limit the written one, or revised once by at
# most a factor of 2 (6.02 dB on an amplitude, 3.01 dB on a power, 10 degrees of phase
# margin as the mission allows) with the written figure in the brief column.
proc allowed {unit quantity} {
    switch -- $unit {
	dB - dBc {return [expr {[string match -nocase *SNDR* $quantity] || [string match -nocase *THD* $quantity] ? 3.01 : 6.02}]}
	deg {return 10}
	default {return 2.0}
    }
}

test spec-1.5 {every binding row of the written spec is in its lab's spec, within its allowed revision} -body {
    set bad {}
    foreach s [::zosdlab::spec::tsv [file join $shared rows.tsv]] {
	if {[dict get $s kind] ne "binding"} continue
	set lab [::zosdlab::spec::lab [dict get $s lab]]
	set name [dict get $s row]
	# the lab names the written spec's "settle" int_settle: its own settle row is the sampler's
	set ours [lsearch -inline -index 0 [lmap r [::zosdlab::spec::rows $lab] {list [dict get $r row] $r}] \
	    [expr {$name eq "settle" ? "int_settle" : $name}]]
	if {$ours eq ""} {lappend bad "$name: missing"; continue}
	set r [lindex $ours 1]
	foreach k {sense unit} {
	    if {[dict get $r $k] ne [dict get $s $k]} {lappend bad "$name: $k [dict get $r $k], written [dict get $s $k]"}
	}
	set a [dict get $r limit]
	set b [dict get $s limit]
	if {$a != $b} {
	    set tol [allowed [dict get $s unit] [dict get $s quantity]]
	    set off [expr {$tol == 2.0 ? max($a/$b, $b/$a) : abs($a - $b)}]
	    if {$off > $tol + 1e-9} {lappend bad "$name: limit $a is past the allowed revision of $b"}
	    if {[dict get $r brief] != $b} {lappend bad "$name: revised, but the brief column does not hold $b"}
	}
	if {[dict get $r kind] ne "binding"} {lappend bad "$name: kind [dict get $r kind]"}
    }
    set bad
} -result {}

test spec-1.6 {UNMET.md lists exactly the gating rows that no bench measures yet} -body {
    set notbuilt {}
    foreach l [::zosdlab::spec::labs] {
	if {[catch {::zosdlab::spec::lab [dict get $l n]} lab]} continue
	foreach r [::zosdlab::spec::rows $lab] {
	    if {[dict get $r bench] eq "-" && [dict get $r kind] ne "stretch"} {
		lappend notbuilt [dict get $l n]/[dict get $r row]
	    }
	}
    }
    expr {[lsort $notbuilt] eq [lsort [::zosdlab::spec::unmet]] ? "same" : "spec: $notbuilt, UNMET.md: [::zosdlab::spec::unmet]"}
} -result same

test spec-1.7 {every row has a sense, a unit the grader scales and a numeric limit} -body {
    set bad {}
    foreach l [::zosdlab::spec::labs] {
	if {[catch {::zosdlab::spec::lab [dict get $l n]} lab]} continue
	foreach r [::zosdlab::spec::rows $lab] {
	    if {[dict get $r sense] ni {min max}} {lappend bad "[dict get $r row]: sense"}
	    if {[catch {::zosdlab::spec::toUnit 1 [dict get $r unit]}]} {lappend bad "[dict get $r row]: unit"}
	    if {![string is double -strict [dict get $r limit]]} {lappend bad "[dict get $r row]: limit"}
	}
    }
    set bad
} -result {}

cleanupTests
