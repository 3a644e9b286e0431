# faults.tcl --
#
#	Planted faults. Each lab's faults.tsv edits a copy of the reference (a literal find
#	that must occur exactly once, and its replacement); the grader then checks the copy
#	and a check of the fault's family must miss: sim (an ngspice bench), drc, lvs, layout
#	(the project's own layout checks) or pattern, as the written spec names them (each
#	kind of check says its family: checks.tcl). labs/faults.tsv is the written spec's
#	list; a fault of it that no built lab plants is printed as not built.

namespace eval ::zosdlab::faults {}

# ::zosdlab::faults::plant --
#	Arguments: the reference folder, a fault dict (faults.tsv), the target folder.
#	Copies the reference into the target and applies the edit. A file named N/FILE is
#	lab N's reference file, a block this lab uses: lab N's reference is copied into
#	TARGET-refN and edited there. Results: the check's `refs` option ({N folder} or
#	none). Errors when the find string does not occur exactly once (the reference
#	changed under the fault).
proc ::zosdlab::faults::plant {ref fault dst} {
    file mkdir $dst
    foreach f [glob -nocomplain -directory $ref *] {file copy $f $dst}
    if {![regexp {^(\d+)/([^/]+)$} [dict get $fault file] -> n name]} {
	edit $dst $fault
	return {}
    }
    set other [::zosdlab::spec::lab $n]
    set copy $dst-ref$n
    file mkdir $copy
    foreach f [glob -nocomplain -directory [file join [dict get $other dir] ref] *] {file copy $f $copy}
    edit $copy [dict replace $fault file $name]
    dict create $n $copy
}

# ::zosdlab::faults::edit --
#	Arguments: a folder and an edit dict {id file find replace} (\n and \t in find and
#	replace stand for a newline and a tab). Applies the edit to the folder's file in
#	place. Errors unless the find text occurs there exactly once. The test cases that
#	are the reference with a small edit (a case's edits.tsv) are made the same way.
proc ::zosdlab::faults::edit {dir fault} {
    set path [file join $dir [dict get $fault file]]
    set text [::zosdlab::readfile $path]
    set find [string map {\\n \n \\t \t} [dict get $fault find]]
    set repl [string map {\\n \n \\t \t} [dict get $fault replace]]
    set n 0
    for {set i [string first $find $text]} {$i >= 0} {set i [string first $find $text [expr {$i + 1}]]} {incr n}
    if {$n != 1} {
	return -code error "fault [dict get $fault id]: its find text occurs $n times in [dict get $fault file], not once"
    }
    set i [string first $find $text]
    set text [string replace $text $i [expr {$i + [string length $find] - 1}] $repl]
    ::zosdlab::writefile $path $text
}

# ::zosdlab::faults::run --
#	Arguments: the run root. Plants every fault of every built lab, checks each copy at
#	tt (with --post for a layout-side fault) on the rows of the family that must catch
#	it (or on the rows its faults.tsv line names, column `rows`), and prints one table.
#	Results: the number of faults that escaped or could not be planted.
proc ::zosdlab::faults::run {runroot} {
    set planted [dict create]
    set results {}
    # every fault planted first, then all their checks side by side on the pool
    set checks {}
    set which {}
    foreach l [::zosdlab::spec::labs] {
	set dir [dict get $l path]
	if {![file exists [file join $dir faults.tsv]]} continue
	set lab [::zosdlab::spec::lab [dict get $l n]]
	foreach fault [::zosdlab::spec::tsv [file join $dir faults.tsv]] {
	    set id [dict get $fault id]
	    set want [dict get $fault check]
	    dict set planted $id 1
	    ::zosdlab::note "fault $id (lab [dict get $l n]): planting, expecting a miss at $want"
	    set src [file join $runroot $id src]
	    if {[catch {plant [file join $dir ref] $fault $src} refs]} {
		lappend results [list $id [dict get $l n] $want - "error: $refs"]
		continue
	    }
	    # a fault that a layout check must catch needs the layout
	    set post [expr {$want ne "sim"}]
	    # a fault may name the rows that must catch it (column rows): only those run
	    set only [list $want]
	    if {[dict exists $fault rows] && [dict get $fault rows] ni {- ""}} {
		set only [split [dict get $fault rows] ,]
	    }
	    lappend checks [dict create lab $lab src $src root [file join $runroot $id run] \
		opts [dict create corners tt post $post only $only refs $refs]]
	    # its line, filled in when the checks have run
	    lappend which [list [llength $results] $id [dict get $l n] $want [dict get $lab rows]]
	    lappend results {}
	}
    }
    foreach w $which r [::zosdlab::check::runEach $checks] {
	lassign $w k id n want rows
	set got [::zosdlab::checks::caught $rows [dict get $r lines]]
	lset results $k [list $id $n $want [expr {[llength $got] ? [join $got ,] : "none"}] \
	    [expr {$want in $got ? "caught" : "escaped"}]]
    }
    set f {%-14s %-4s %-8s %-18s %s}
    ::zosdlab::say [format $f fault lab expected "missed at" verdict]
    set bad 0
    foreach r $results {
	::zosdlab::say [format $f {*}$r]
	if {[lindex $r end] ne "caught"} {incr bad}
    }
    foreach s [::zosdlab::spec::tsv [file join $::zosdlab::root labs faults.tsv]] {
	if {![dict exists $planted [dict get $s id]]} {
	    ::zosdlab::say [format $f [dict get $s id] [dict get $s lab] [dict get $s check] - "not built: [dict get $s fault]"]
	}
    }
    ::zosdlab::say "faults: [expr {[llength $results] - $bad}] of [llength $results] caught"
    return $bad
}
