# all.tcl --
#
#	Runs every tests/*.test (or the ones named on the command line) in its own tclsh,
#	one after another (each test file runs its tools in parallel through the pool), and
#	ends with the line "N passed, N failed". A skipped test counts as failed: nothing
#	may be skipped, and a missing tool is a failure.

set here [file dirname [file normalize [info script]]]
set files [expr {[llength $argv] ? $argv : [lsort [glob -directory $here *.test]]}]
set passed 0
set failed 0
set t0 [clock seconds]
foreach f $files {
    set t [clock seconds]
    puts "==== [file tail $f]"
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
	puts "==== [file tail $f]: died before its summary"
	incr failed
	continue
    }
    incr passed $p
    incr failed [expr {$fl + $sk + ($tot == 0)}]
    puts "==== [file tail $f]: $p passed, $fl failed, $sk skipped, [expr {[clock seconds] - $t}] s"
}
puts "tests took [expr {[clock seconds] - $t0}] s"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
