# results.tcl --
#
#	A check's results for a script and for a person, beside the printed table:
#	  CSV    one line a table line: row, stage, corner, measured, unit, limit, sense,
#	         margin, status, score, message (a class: student first)
#	  JSON   the same lines, the rows at their worst line, the total, the notes; the
#	         schema is docs/results.md ("schema": "zosdlab-results/1")
#	  class  one line a student: score, rows met, worst row with its margin, errors
#	  datasheet  a lab's rows at their worst corner as markdown (ref N --datasheet)
#	Every figure is the table's: these read the tally the table printed.

package require json::write
package require csv

namespace eval ::zosdlab::results {
    variable columns {row stage corner measured unit limit sense margin status score message}
    variable schema zosdlab-results/1
}

# ::zosdlab::results::csv --
#	Arguments: a list of {student tally} pairs (tally: table::print's result).
#	Results: the CSV text; a student column first when there is more than one student.
proc ::zosdlab::results::csv {students} {
    variable columns
    set many [expr {[llength $students] > 1}]
    set out [list [::csv::join [expr {$many ? [list student {*}$columns] : $columns}]]]
    foreach {who t} [concat {*}$students] {
	foreach l [dict get $t -lines] {
	    set cells [lmap c $columns {Cell $l $c}]
	    if {$many} {set cells [linsert $cells 0 $who]}
	    lappend out [::csv::join $cells]
	}
    }
    return [join $out \n]\n
}

# ::zosdlab::results::json --
#	Arguments: a list of {student tally} pairs and the check's heading facts (a dict:
#	lab title corners post mc signoff).
#	Results: the JSON text: one object a student under "checks".
proc ::zosdlab::results::json {students facts} {
    variable columns
    variable schema
    ::json::write indented 1
    set checks {}
    foreach {who t} [concat {*}$students] {
	set lines [lmap l [dict get $t -lines] {
	    set o {}
	    foreach c $columns {lappend o $c [Value $c [Cell $l $c]]}
	    ::json::write object {*}$o
	}]
	set rows {}
	dict for {r d} [dict get $t -rows] {
	    set w [dict get $d worst]
	    lappend rows [::json::write object row [::json::write string $r] kind [::json::write string [dict get $d kind]] \
		unit [::json::write string [dict get $d unit]] sense [::json::write string [dict get $d sense]] \
		limit [::json::write string [dict get $d limit]] lines [dict get $d lines] passed [dict get $d passed] \
		score [Number [dict get $d score]] met [expr {[dict get $d met] ? "true" : "false"}] \
		unmet [expr {[dict get $d unmet] ? "true" : "false"}] \
		worst [::json::write object stage [::json::write string [dict get $w stage]] \
		    corner [::json::write string [dict get $w corner]] measured [Value measured [dict get $w measured]] \
		    margin [Value margin [dict get $w margin]] status [::json::write string [dict get $w status]]]]
	}
	set total {}
	foreach k {lines passed rows met errors missed unmet binding_unmet} {lappend total $k [dict get $t $k]}
	lappend total score [Number [dict get $t score]]
	lappend checks [::json::write object student [::json::write string $who] \
	    total [::json::write object {*}$total] rows [::json::write array {*}$rows] \
	    lines [::json::write array {*}$lines] \
	    notes [::json::write array {*}[lmap n [dict get $t -notes] {::json::write string $n}]]]
    }
    ::json::write object schema [::json::write string $schema] lab [dict get $facts lab] \
	title [::json::write string [dict get $facts title]] \
	corners [::json::write array {*}[lmap c [dict get $facts corners] {::json::write string $c}]] \
	post [expr {[dict get $facts post] ? "true" : "false"}] mc [dict get $facts mc] \
	signoff [::json::write string [dict get $facts signoff]] checks [::json::write array {*}$checks]
}

# ::zosdlab::results::write --
#	Writes PREFIX.csv and PREFIX.json. Results: the two paths.
proc ::zosdlab::results::write {prefix students facts} {
    ::zosdlab::writefile $prefix.csv [csv $students]
    ::zosdlab::writefile $prefix.json [json $students $facts]\n
    list $prefix.csv $prefix.json
}

# ::zosdlab::results::class --
#	Arguments: a list of {student tally} pairs; a tally may be {-error MSG} for a
#	folder that could not be graded. Prints the class table.
#	Results: the number of students with errors.
proc ::zosdlab::results::class {students} {
    set f {%-24s %8s %9s  %-34s %s}
    ::zosdlab::say ""
    ::zosdlab::say "class: [llength $students] folders"
    ::zosdlab::say [format $f student score "rows met" "worst row (margin)" errors]
    set bad 0
    foreach {who t} [concat {*}$students] {
	if {[dict exists $t -error]} {
	    ::zosdlab::say [format $f $who - - - [::zosdlab::table::headline [dict get $t -error]]]
	    incr bad
	    continue
	}
	set worst "-"
	set wm ""
	dict for {r d} [dict get $t -rows] {
	    if {[dict get $d lines] == 0} continue
	    set m [dict get $d worst margin]
	    # rows in different units compare by margin over their limit; a row with no
	    # figure at its worst is worse than any margin; a count that holds its limit
	    # (DRC 0, LVS 0, a ring) is met, not near a miss
	    if {$m eq ""} {
		set key -1e300
	    } elseif {[dict get $d unit] eq "count" || [Bound $d] == 0} {
		set key [expr {$m >= 0 ? 1e300 : $m}]
	    } else {
		set key [expr {$m / abs([Bound $d])}]
	    }
	    if {$wm eq "" || $key < $wm} {
		set wm $key
		set worst "$r [dict get $d worst stage] [dict get $d worst corner] ([expr {$m eq "" ? "no figure" : [::zosdlab::table::fmt $m]}])"
	    }
	}
	set errs [lmap n [dict get $t -notes] {
	    if {[string match "note: *" $n]} continue
	    ::zosdlab::table::headline $n
	}]
	if {[dict get $t errors] || [llength $errs]} {incr bad}
	::zosdlab::say [format $f $who [format "%.1f %%" [dict get $t score]] "[dict get $t met]/[dict get $t rows]" \
	    $worst [expr {[llength $errs] ? [join $errs "; "] : [dict get $t errors] ? "[dict get $t errors] error lines" : "-"}]]
    }
    return $bad
}

# ::zosdlab::results::datasheet --
#	Arguments: the lab dict, the tally of its reference check, the plot files, facts.
#	Results: markdown: the rows at their worst corner with margins, area, DRC, LVS,
#	ring, the plots.
proc ::zosdlab::results::datasheet {lab t plots facts} {
    set md "# Lab [dict get $lab n] datasheet: [dict get $lab title]\n\n"
    set mc [expr {[dict exists $facts mc] ? [dict get $facts mc] : 0}]
    set cmd "zosdlab ref [dict get $lab n] --datasheet[expr {$mc ? " --mc $mc" : ""}]"
    append md "The reference through the grader (`$cmd`): corners\
	[join [dict get $facts corners] {, }]; [dict get $facts signoff][expr {$mc ?
	"; $mc Monte Carlo samples at tt before layout (fixed seeds)" : ""}].\
	Each row at its worst line, with the margin to its limit in the row's unit.\n\n"
    append md "| row | kind | worst (stage, corner) | measured | limit | margin | lines met | score |\n"
    append md "|---|---|---|---|---|---|---|---|\n"
    dict for {r d} [dict get $t -rows] {
	set w [dict get $d worst]
	set score [format %.3f [dict get $d score]]
	if {[dict get $d kind] eq "stretch"} {set score -}
	if {[dict get $d unmet]} {set score unmet}
	set where [expr {[dict get $w stage] eq "-" ? "-" : "[dict get $w stage] [dict get $w corner]"}]
	append md "| `$r` | [dict get $d kind] | $where |\
	    [::zosdlab::table::fmt [dict get $w measured]] [dict get $d unit] | [::zosdlab::table::Limit $w] [dict get $d unit] |\
	    [expr {[dict get $w margin] eq "" ? "-" : [::zosdlab::table::fmt [dict get $w margin]]}] |\
	    [expr {[dict get $d lines] ? "[dict get $d passed]/[dict get $d lines]" : "-"}] | $score |\n"
    }
    append md [format "\nTotal: %d of %d lines pass, %d of %d rows met, score %.1f %%" [dict get $t passed] \
	[dict get $t lines] [dict get $t met] [dict get $t rows] [dict get $t score]]
    if {[dict get $t unmet]} {append md "; [::zosdlab::table::rows [dict get $t unmet]] not built yet (UNMET.md)"}
    if {[dict get $t binding_unmet]} {append md "; not a sign-off: [::zosdlab::table::rows [dict get $t binding_unmet] binding] unmet"}
    append md ".\n\nPlots (gnuplot, in the reference's tt run folders):\
	[join [lmap p $plots {string cat "`" [file tail [file dirname $p]]/[file tail $p] "`"}] {, }].\n"
    return $md
}

# A line's cell for a column, as the table has it.
proc ::zosdlab::results::Cell {l c} {
    if {![dict exists $l $c]} {return ""}
    set v [dict get $l $c]
    if {$c eq "message"} {return [::zosdlab::table::Printable $v]}
    return $v
}

# A cell as a JSON value: numbers for the figures, strings for the rest.
proc ::zosdlab::results::Value {c v} {
    if {$c in {measured margin score} && [string is double -strict $v] && ![string match -nocase *nan* $v]} {
	return [Number $v]
    }
    if {$c in {measured margin} && $v in {"" -}} {return null}
    ::json::write string $v
}

proc ::zosdlab::results::Number {v} {
    format %.12g $v
}

# The size of a row's limit, to compare margins of rows in different units.
proc ::zosdlab::results::Bound {d} {
    lassign [::zosdlab::spec::bounds [dict get $d sense] [dict get $d limit]] lo hi
    expr {$lo ne "" ? $lo : $hi}
}
