# cli.test --
#
#	The commands as a teacher types them, where no EDA tool runs: list, fetch, usage, a
#	lab not built, the kit missing (nokit) or named otherwise by the shell, the launcher
#	on the PATH. The checks that run tools are in tests/tool/check.test. What a teacher
#	sees (list, the labs an error names) runs with ZOSDLAB_LABS empty, as in a teacher's
#	shell; the rest uses the test vehicle, lab 9 (tests/helpers.tcl).

source [file join [file dirname [file normalize [info script]]] .. helpers.tcl]

# A fingerprint of a folder: every file (but the grader's own .zosdlab) with its content.
proc fingerprint {dir} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir -types {f l} *]] {
	lappend out [file tail $f] [slurp $f]
    }
    return $out
}

test cli-1.0 {no command prints the usage and exits 2} -body {
    lassign [zosdlab] rc out err
    list $rc [string match "usage: zosdlab list*" $err]
} -result {2 1}

test cli-1.0.1 {--help, -h and help print the usage and what check does, on stdout, exit 0} -body {
    lmap a {--help -h help} {
	lassign [zosdlab $a] rc out err
	list $rc [string match "usage: zosdlab list*every corner of the spec*" $out] $err
    }
} -result {{0 1 {}} {0 1 {}} {0 1 {}}}

test cli-1.1 {list shows the seven labs, each with its state and how many of its rows hold, and not the test vehicle} -body {
    lassign [zosdlab -env {ZOSDLAB_LABS {}} list] rc out err
    set got {}
    foreach l [projectLabs] {
	set rows [::zosdlab::spec::rows [::zosdlab::spec::lab [dict get $l n]]]
	set unmet [llength [lsearch -all [::zosdlab::spec::unmet] [dict get $l n]/*]]
	lappend got [regexp -line "^[dict get $l n]\\s+[dict get $l dir]\\s+[dict get $l state]\\s+[expr {[llength $rows] - $unmet}] of [llength $rows]\\s" $out]
    }
    list $rc $got [regexp -line {^5\s+5-integrator\s+built\s+16 of 17} $out] [regexp -line {^3\s+3-comparator\s+not built yet\s+0 of} $out] \
	[regexp -line {^9\s} $out]
} -result {0 {1 1 1 1 1 1 1} 1 1 0}

test cli-1.1.1 {with tests/labs in ZOSDLAB_LABS (the tests' shell), list shows the test vehicle too} -body {
    lassign [zosdlab list] rc out err
    list $rc [regexp -line {^9\s+9-branch\s+built\s+12 of 12\s+Test vehicle} $out] [regexp -line {^5\s+5-integrator\s} $out]
} -result {0 1 1}

test cli-1.2 {fetch copies the stub's netlist and Magic script} -body {
    set d [file join [tmpdir] fetch1]
    lassign [zosdlab fetch 9 $d] rc out err
    list $rc [lsort [glob -directory $d -tails *]]
} -result {0 {branch.spice branch.tcl}}

test cli-1.3 {fetch refuses to overwrite and copies nothing} -body {
    set d [file join [tmpdir] fetch2]
    file mkdir $d
    set f [open [file join $d branch.tcl] w]; puts $f "my work"; close $f
    lassign [zosdlab fetch 9 $d] rc out err
    list $rc [string match "*branch.tcl is already there*" $err] [fingerprint $d]
} -result [list 2 1 [list branch.tcl "my work\n"]]

test cli-1.4 {fetch refuses a dangling link in the way} -body {
    set d [file join [tmpdir] fetch3]
    file mkdir $d
    exec ln -s /nonexistent/target [file join $d branch.spice]
    lassign [zosdlab fetch 9 $d] rc out err
    list $rc [file exists [file join $d branch.tcl]]
} -result {2 0}

test cli-1.5 {an unknown lab (the test vehicle, in a teacher's shell), corner or option is a clear error} -body {
    set d [file join [tmpdir] fetch1]
    lmap {e a} [list {ZOSDLAB_LABS {}} {fetch 9 x} {} [list check 9 $d --corners tt,xx] {} [list check 9 $d --mc -3] \
	    {} [list check 9 $d --fast]] {
	lassign [zosdlab -env $e {*}$a] rc out err
	list $rc [lindex [split [string trim $err] \n] 0]
    }
} -result {{2 {zosdlab fetch: no lab 9: the labs are 1, 2, 3, 4, 5, 6, 7}} {2 {zosdlab check: unknown corner 'xx': the corners are tt, ss, ff, sf, fs, ssc, ffh}} {2 {zosdlab check: --mc needs a sample count from 0 to 1000, not '-3'}} {2 {zosdlab check: unknown option '--fast'}}}

test cli-1.6 {a lab not built yet says so: fetch and check refuse, ref prints its rows unmet} -body {
    lassign [zosdlab fetch 3 [file join [tmpdir] comp]] rc out err
    lassign [zosdlab check 3 [file join [tmpdir] comp]] rc2 out2 err2
    lassign [zosdlab ref 3] rc3 out3 err3
    set l3 [tablelines $out3]
    list $rc [string match "zosdlab fetch: lab 3 ([dict get [::zosdlab::spec::lab 3] title]) is not built yet:*" [string trim $err]] \
	[file exists [file join [tmpdir] comp]] $rc2 [string match "*not built yet*" $err2] \
	$rc3 [llength $l3] [lsort -unique [lmap l $l3 {dict get $l status}]] [string match "*not built yet*" $err3]
} -result [list 2 1 0 2 1 2 [llength [::zosdlab::spec::rows [::zosdlab::spec::lab 3]]] unmet 1]

test cli-1.6.1 {ref takes no folder; check takes --datasheet from no one but ref} -body {
    lassign [zosdlab ref 9 somewhere] rc1 o1 e1
    lassign [zosdlab check 9 somewhere --datasheet] rc2 o2 e2
    list $rc1 [string match "*ref takes no folder*somewhere*" $e1] $rc2 [string match "*--datasheet is for ref N*" $e2]
} -result {2 1 2 1}

test cli-1.7 {too few or too many arguments: the usage, exit 2} -body {
    lmap a {{fetch 9} {check} {list extra} {ref}} {
	lassign [zosdlab {*}$a] rc out err
	list $rc [string match "zosdlab * wrong number of arguments\nusage: zosdlab list*" $err]
    }
} -result {{2 1} {2 1} {2 1} {2 1}}

# nokit: the tool pointed at a kit that is not there
test cli-2.0 {PDK_ROOT without the kit: nokit, exit 2} -body {
    lassign [zosdlab -env {PDK_ROOT /nonexistent} check 9 [file join [tmpdir] fetch1]] rc out err
    list $rc [string match "*nokit: no ihp-sg13g2 in PDK_ROOT=/nonexistent*" $err]
} -result {2 1}

test cli-2.1 {PDK_ROOT holding only another kit (nokit): nokit, exit 2, the kits it holds named} -body {
    set root [file join [tmpdir] kits]
    file mkdir [file join $root nokit]
    lassign [zosdlab -env [list PDK_ROOT $root PDK nokit] faults] rc out err
    list $rc [string match "*nokit: no ihp-sg13g2 in PDK_ROOT=$root (it holds nokit)*" $err]
} -result {2 1}

test cli-2.2 {PDK_ROOT unset: nokit, exit 2} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
	lassign [zosdlab faults] rc out err
    } finally {
	set ::env(PDK_ROOT) $saved
    }
    list $rc [string match "*nokit: PDK_ROOT is not set*" $err]
} -result {2 1}

test cli-2.4 {zosdlab is a command on the PATH, and it is this tree's launcher} -body {
    set p [auto_execok zosdlab]
    if {$p eq ""} {return "zosdlab is not on PATH: run bash .ci/setup"}
    # normalize resolves the links of every part but the last: hence the /___
    set real [file dirname [file normalize $p/___]]
    expr {$real eq [file dirname [file normalize [file join $::T(root) bin zosdlab]/___]] ? "this tree" : "$p runs $real: run bash .ci/setup in this tree"}
} -result {this tree}

cleanupTests
