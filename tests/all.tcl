# all.tcl --
#
#	Runs the tests, each file in its own tclsh, one after another (each test file runs
#	its tools in parallel through the pool), and ends with the line "N passed, N
#	failed". A skipped test counts as failed: nothing may be skipped, and a missing tool
#	is a failure. The files, in this order:
#	  tests/unit/*.test        the grader alone: no EDA tool runs
#	  tests/tool/*.test        the grader with the tools
#	  labs/*/tests/*.test      each lab's own tests, found by name
#	  tests/labs/*/tests/*.test  the test vehicle's own (lab 9: tests/labs/9-branch), in
#	                           the labs' order by number
#	Arguments: test files, or `unit`, `tool` or a lab number for that group.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
# the folders that hold labs with tests: the project's, then the tests' own (the vehicle)
set labdirs [list [file join $root labs] [file join $here labs]]
proc group {g} {
    global here labdirs
    switch -regexp -- $g {
	^(unit|tool)$ {lsort [glob -nocomplain -directory [file join $here $g] *.test]}
	{^[0-9]+$} {lsort [concat {*}[lmap d $labdirs {glob -nocomplain [file join $d $g-* tests *.test]}]]}
	default {list [file normalize $g]}
    }
}
set files {}
set labs [lsort -unique -integer [lmap d [concat {*}[lmap b $labdirs {
    glob -nocomplain -tails -directory $b -types d {[0-9]*-*}}]] {regsub -- {-.*} $d {}}]]
foreach g [expr {[llength $argv] ? $argv : [list unit tool {*}$labs]}] {
    lappend files {*}[group $g]
}
if {![llength $files]} {
    puts "no test files for: $argv"
    exit 1
}
set passed 0
set failed 0
set t0 [clock seconds]
foreach f $files {
    set t [clock seconds]
    set name [string range $f [string length $root/] end]
    puts "==== $name"
    flush stdout
    set p [open |[list [info nameofexecutable] $f 2>@1] r]
    set summary ""
    while {[gets $p line] >= 0} {
	puts $line
	flush stdout
	# tcltest's closing line: "x.test: Total 5 Passed 4 Skipped 0 Failed 1"
	regexp {Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+\d+\s+Failed\s+\d+} $line summary
    }
    catch {close $p}
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $summary -> tot p sk fl]} {
	puts "==== $name: died before its summary"
	incr failed
	continue
    }
    incr passed $p
    incr failed [expr {$fl + $sk + ($tot == 0)}]
    puts "==== $name: $p passed, $fl failed, $sk skipped, [expr {[clock seconds] - $t}] s"
}
puts "tests took [expr {[clock seconds] - $t0}] s"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
