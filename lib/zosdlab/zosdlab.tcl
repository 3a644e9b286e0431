# zosdlab.tcl --
#
#	The grader of zosdlab's labs. One file per concern, each its own namespace:
#
#	  kit.tcl      the process kit: where it is, nokit when it is not
#	  spec.tcl     spec-as-data: labs, rows, corners, units, the pass/miss verdict
#	  netlist.tcl  a student's SPICE netlist, checked before anything runs it
#	  pool.tcl     runs tool jobs in parallel, one run folder and one thread each
#	  bench.tcl    ngspice benches: deck from template, RESULT lines back
#	  layout.tcl   Magic build, KLayout DRC and LVS, netgen, ring check, extraction
#	  plot.tcl     SVG plots of a check's tt runs, where a picture beats a number
#	  grade.tcl    one check: the runs of a lab, in stages, into table lines
#	  table.tcl    the printed table and its score
#	  faults.tcl   planted faults that the grader must catch
#	  cli.tcl      the commands a teacher types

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

foreach f {kit spec netlist pool bench layout plot grade table faults cli} {
    source [file join [file dirname [info script]] $f.tcl]
}
unset f

package provide zosdlab 0.1
