# zosdlab.tcl --
#
#	The grader of zosdlab's labs. One file per concern, each its own namespace:
#
#	  kit.tcl      the process kit: its table (kit/ihp-sg13g2/), where it is, nokit
#	  spec.tcl     spec-as-data: labs found by folder, rows, corners, conditions, units,
#	               the pass/miss verdict
#	  netlist.tcl  a student's SPICE netlist, checked before anything runs it
#	  pool.tcl     runs tool jobs in parallel, one run folder and one thread each
#	  checks.tcl   the registry of kinds of check, one file each in checks/ (netlist,
#	               build, extract, ngspice, drc, lvs, ring, area): what each needs,
#	               its job, its result
#	  check.tcl    one check: the lab read once, its steps planned, each run on the
#	               pool once what it needs is made, its rows turned into table lines
#	  plot.tcl     gnuplot runs of a lab's plots/*.gp on a check's tt runs
#	  table.tcl    the printed table: the rows at their worst, the lines, the score
#	  results.tcl  the same as CSV and JSON, the class table, a lab's datasheet
#	  faults.tcl   planted faults that the grader must catch
#	  cli.tcl      the commands a teacher types
#	Nothing of one lab is here: a lab is its folder (spec.tcl).

package require Tcl 8.6

namespace eval ::zosdlab {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable out stdout	;# all table output goes through ::zosdlab::say
    variable err stderr	;# progress and errors
}

# ::zosdlab::say --
#	Prints a line of the table or a command's answer; tests redirect ::zosdlab::out.
proc ::zosdlab::say {args} {
    variable out
    puts $out [join $args]
}

# ::zosdlab::note --
#	Prints progress or a diagnostic on stderr.
proc ::zosdlab::note {args} {
    variable err
    puts $err [join $args]
    flush $err
}

# ::zosdlab::readfile --
#	Results: the whole text of a file.
proc ::zosdlab::readfile {path} {
    set f [open $path r]
    try {read $f} finally {close $f}
}

# ::zosdlab::writefile --
#	Writes text to a file, as it is (no newline added).
proc ::zosdlab::writefile {path text} {
    set f [open $path w]
    try {puts -nonewline $f $text} finally {close $f}
}

foreach f {kit spec netlist pool checks check plot table results faults cli} {
    source [file join [file dirname [info script]] $f.tcl]
}
unset f

package provide zosdlab 0.1
