# table.tcl --
#
#	One table a check: first a summary, one line a row at its worst line with its margin
#	(the datasheet view), then every line: row, stage, corner, measured, limit, pass or
#	miss, score. Every gating row (kind lab or binding) weighs the same: its score, 1
#	when every line of it passes, is shared among its lines, so a line scores
#	1/(the row's lines) when it passes and 0 when not. The total is the mean of the
#	gating rows' scores. Stretch rows are printed and gate nothing; rows listed in
#	UNMET.md print as "unmet", are counted apart, and make the total say it is not a
#	sign-off when a binding row is among them.

namespace eval ::zosdlab::table {}

# ::zosdlab::table::score --
#	Arguments: a line's status and how many gating lines its row has.
#	Results: its share of the row's score: 1/lines when it passes, else 0.
proc ::zosdlab::table::score {status {lines 1}} {
    expr {$status eq "pass" ? 1.0 / $lines : 0.0}
}

# ::zosdlab::table::fmt --
#	Formats a measured value in its unit with four significant digits.
proc ::zosdlab::table::fmt {v} {
    if {![string is double -strict $v]} {return $v}
    if {$v == round($v) && abs($v) < 1e6} {return [expr {round($v)}]}
    set d [expr {max(0, 3 - int(floor(log10(abs($v)))))}]
    format %.${d}f $v
}

# ::zosdlab::table::rows --
#	Results: a count of rows, as the tail says it: "1 row", "2 binding rows".
proc ::zosdlab::table::rows {n {what ""}} {
    string cat $n " " [expr {$what eq "" ? "" : "$what "}] [expr {$n == 1 ? "row" : "rows"}]
}

# ::zosdlab::table::headline --
#	Results: a message's first line, with its second when the first only announces it
#	("netlist refused, nothing of it was run:").
proc ::zosdlab::table::headline {text} {
    set ls [split $text \n]
    if {[string match *: [lindex $ls 0]] && [llength $ls] > 1} {
	return "[lindex $ls 0] [string trim [lindex $ls 1]]"
    }
    lindex $ls 0
}

# ::zosdlab::table::limit --
#	Results: a row's limit as printed: ">= 0.85", "<= 3", "in 0.85..1.16".
proc ::zosdlab::table::limit {sense limit} {
    lassign [::zosdlab::spec::bounds $sense $limit] lo hi
    switch -- $sense {
	min {return ">= [fmt $lo]"}
	max {return "<= [fmt $hi]"}
	range {return "in [fmt $lo]..[fmt $hi]"}
    }
}

# ::zosdlab::table::tally --
#	Arguments: the lines of a check (dicts: row stage corner measured unit limit sense
#	kind brief status message).
#	Results: a dict {lines L rows R total T}: L the lines with score ("-" when it
#	gates nothing) and margin ("" without a figure); R row -> {kind unit sense limit
#	brief lines passed score met worst}, in the order of the lines (worst: the row's line
#	with no figure, else the least margin); T {rows met lines passed score errors
#	missed unmet binding_unmet}.
proc ::zosdlab::table::tally {lines} {
    set rows [dict create]
    foreach l $lines {
	set r [dict get $l row]
	if {![dict exists $rows $r]} {
	    dict set rows $r [dict create kind [dict get $l kind] unit [dict get $l unit] sense [dict get $l sense] \
		limit [dict get $l limit] brief [expr {[dict exists $l brief] ? [dict get $l brief] : "-"}] \
		lines 0 passed 0 worst {} unmet 0]
	}
	if {[dict get $l status] eq "unmet"} {dict set rows $r unmet 1}
	if {[Gating $l]} {
	    dict set rows $r lines [expr {[dict get $rows $r lines] + 1}]
	    if {[dict get $l status] eq "pass"} {dict set rows $r passed [expr {[dict get $rows $r passed] + 1}]}
	}
    }
    set out {}
    foreach l $lines {
	set r [dict get $l row]
	set m [expr {[string is double -strict [dict get $l measured]] ?
	    [::zosdlab::spec::margin [dict get $l sense] [dict get $l limit] [dict get $l measured]] : ""}]
	dict set l margin $m
	dict set l score [expr {[Gating $l] ? [score [dict get $l status] [dict get $rows $r lines]] : "-"}]
	lappend out $l
	# the worst line: one with no figure first, else the least margin
	set w [dict get $rows $r worst]
	if {$w eq "" || ([dict get $w margin] ne "" && ($m eq "" || $m < [dict get $w margin]))} {
	    dict set rows $r worst $l
	}
    }
    set t [dict create rows 0 met 0 lines 0 passed 0 errors 0 missed 0 unmet 0 binding_unmet 0]
    foreach r [dict keys $rows] {
	set d [dict get $rows $r]
	set score [expr {[dict get $d lines] ? double([dict get $d passed]) / [dict get $d lines] : 0.0}]
	dict set rows $r score $score
	dict set rows $r met [expr {[dict get $d lines] > 0 && [dict get $d passed] == [dict get $d lines]}]
	if {[dict get $d unmet]} {
	    dict incr t unmet
	    if {[dict get $d kind] eq "binding"} {dict incr t binding_unmet}
	}
	if {[dict get $d lines] == 0} continue
	dict incr t rows
	dict incr t lines [dict get $d lines]
	dict incr t passed [dict get $d passed]
	if {[dict get $rows $r met]} {dict incr t met}
	dict set t score_sum [expr {([dict exists $t score_sum] ? [dict get $t score_sum] : 0.0) + $score}]
    }
    foreach l $out {
	if {[Gating $l] && [dict get $l status] ne "pass"} {dict incr t missed}
	if {[dict get $l status] eq "error"} {dict incr t errors}
    }
    dict set t score [expr {[dict get $t rows] ? 100.0 * [dict get $t score_sum] / [dict get $t rows] : 0.0}]
    dict unset t score_sum
    dict create lines $out rows $rows total $t
}

# A line that gates: of a lab or binding row, and not unmet.
proc ::zosdlab::table::Gating {l} {
    expr {[dict get $l kind] ne "stretch" && [dict get $l status] ne "unmet"}
}

# ::zosdlab::table::print --
#	Arguments: a heading, notes (errors of the input: a refused netlist, a broken
#	layout script; "note: ..." for a remark), the list of line dicts, and a caveat for
#	the total line (e.g. "not a sign-off: ..."). The notes follow the table.
#	Results: the tally's total, with the lines, rows and notes under the keys -lines,
#	-rows and -notes.
proc ::zosdlab::table::print {heading notes lines {caveat ""}} {
    ::zosdlab::say $heading
    set tally [tally $lines]
    set rows [dict get $tally rows]
    # the summary: each row at its worst line
    set f {%-12s %-8s %-14s %12s %-6s %12s  %9s %7s %6s}
    ::zosdlab::say ""
    ::zosdlab::say "summary: each row at its worst line"
    ::zosdlab::say [format $f row kind worst measured unit limit margin met score]
    dict for {r d} $rows {
	set w [dict get $d worst]
	set where [expr {[dict get $w stage] eq "-" ? "-" : "[dict get $w stage] [dict get $w corner]"}]
	# (strings, not expr: expr would print 0.500 as 0.5)
	set score [format %.3f [dict get $d score]]
	if {[dict get $d kind] eq "stretch"} {set score -}
	if {[dict get $d unmet]} {set score unmet}
	set margin -
	if {[dict get $w margin] ne ""} {set margin [fmt [dict get $w margin]]}
	set met -
	if {[dict get $d lines]} {set met [dict get $d passed]/[dict get $d lines]}
	::zosdlab::say [format $f $r [dict get $d kind] $where [fmt [dict get $w measured]] [dict get $d unit] \
	    [Limit $w] $margin $met $score]
    }
    ::zosdlab::say ""
    set f {%-12s %-4s %-9s %12s %-6s %12s  %-6s %5s}
    ::zosdlab::say [format $f row stage corner measured unit limit status score]
    foreach l [dict get $tally lines] {
	set sc [dict get $l score]
	if {$sc ne "-"} {set sc [format %.3f $sc]}
	::zosdlab::say [format $f [dict get $l row] [dict get $l stage] [dict get $l corner] \
	    [fmt [dict get $l measured]] [dict get $l unit] [Limit $l] [dict get $l status] $sc]
	foreach m [split [Printable [dict get $l message]] \n] {
	    if {[string trim $m] ne ""} {::zosdlab::say "           [string trim $m]"}
	}
    }
    set t [dict get $tally total]
    set tail [format "total: %d of %d lines pass, %d of %d rows met, score %.1f %%" [dict get $t passed] \
	[dict get $t lines] [dict get $t met] [dict get $t rows] [dict get $t score]]
    if {[dict get $t unmet]} {append tail "; [rows [dict get $t unmet]] not built yet (UNMET.md)"}
    # one "not a sign-off" with every reason: the caller's (corners, layout), unmet rows
    if {[dict get $t binding_unmet]} {
	set why "[rows [dict get $t binding_unmet] binding] unmet"
	set caveat [expr {$caveat eq "" ? "not a sign-off: $why" : "$caveat, $why"}]
    }
    if {$caveat ne ""} {append tail "; $caveat"}
    ::zosdlab::say $tail
    foreach n $notes {
	set said [split [Printable $n] \n]
	# a note says so itself; anything else is an error of the input
	set head [expr {[string match "note: *" [lindex $said 0]] ? "" : "error: "}]
	::zosdlab::say "$head[lindex $said 0]"
	foreach m [lrange $said 1 end] {::zosdlab::say "       $m"}
    }
    dict set t -lines [dict get $tally lines]
    dict set t -rows $rows
    dict set t -notes $notes
    return $t
}

# A line's limit as printed, with the brief's figure beside a revised one.
proc ::zosdlab::table::Limit {l} {
    set lim [limit [dict get $l sense] [dict get $l limit]]
    if {[dict exists $l brief] && [string is double -strict [dict get $l brief]]
	    && [dict get $l brief] != [dict get $l limit]} {
	append lim " (brief [fmt [dict get $l brief]])"
    }
    return $lim
}

# A student's text as the terminal may show it: control and other unprintable
# characters (a binary file's bytes) as \xNN, so nothing raw reaches the terminal.
proc ::zosdlab::table::Printable {text} {
    set out ""
    foreach c [split $text ""] {
	if {$c eq "\n" || $c eq "\t" || ([string is print $c] && [scan $c %c] < 0x7f)} {
	    append out $c
	} else {
	    append out [format {\x%02x} [expr {[scan $c %c] & 0xff}]]
	}
    }
    return $out
}
