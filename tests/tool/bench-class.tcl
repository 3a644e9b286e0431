# bench-class.tcl -- `make bench`'s class: the five folders of tests/cases/class graded in
# one command, after layout, at every corner; the command prints the class's wall time
# against its tool CPU time over the cores. A report, not a test: nothing is timed.
source [file join [file dirname [file normalize [info script]]] .. helpers.tcl]
set dir [classFolder [file join [tmpdir] class]]
lassign [zosdlab check 9 --class $dir --post] rc out err
puts [join [lrange [split [string trim $out] \n] [lsearch -regexp [split [string trim $out] \n] {^class: \d+ folders}] end] \n]
puts [lindex [regexp -inline -line {^runs: .*$} $err] 0]
