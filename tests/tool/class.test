# class.test --
#
#	A teacher's week: a class of five folders (tests/cases/class: the reference, the
#	stub, a refused netlist, a hostile layout script, a folder whose name holds a space
#	and a quote) graded in one command, side by side on one pool, every run handed to a
#	job engine through ZOSDLAB_LAUNCH (GNU parallel, here on this machine). Each folder's
#	table, then the class table; CSV and JSON read back and held to the printed tables
#	line for line; no student file changed, none lost.

source [file join [file dirname [file normalize [info script]]] .. helpers.tcl]
package require json
package require csv

set class [classFolder [file join [tmpdir] class]]
# what each student folder holds before the check
proc fingerprint {dir} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir -types {f l} *]] {lappend out [file tail $f] [slurp $f]}
    return $out
}
set before [lmap d [lsort [glob -directory $class -types d *]] {fingerprint $d}]
set joblog [file join [tmpdir] joblog]
set out [file join [tmpdir] class-results]
lassign [zosdlab -env [list ZOSDLAB_LAUNCH "parallel --will-cite -q -N0 --joblog +$joblog {} ::: 1"] \
    check 9 --class $class --post --corners tt --out $out.csv] ::rc ::stdout ::stderr
set expected [::zosdlab::spec::tsv [file join $::T(root) tests cases class expected.tsv]]

# The class table's lines: student, score, rows met, worst row, errors.
proc classLines {text} {
    set at [lsearch -regexp [split $text \n] {^class: \d+ folders}]
    set out {}
    foreach l [lrange [split $text \n] $at+2 end] {
	if {![regexp {^(.+?)\s+(\d+\.\d %|-)\s+(\d+/\d+|-)\s+(-|\S+ \S+ \S+ \([^)]*\))\s+(.*)$} $l -> who sc rows worst err]} break
	lappend out [dict create student $who score $sc rows $rows worst $worst errors $err]
    }
    return $out
}

# Each student's printed table, by the folder's name: its text.
proc texts {text} {
    set out [dict create]
    set who ""
    set buf {}
    foreach l [split $text \n] {
	if {[regexp {^lab 9: .* -- (.*)$} $l -> dir]} {
	    if {$who ne ""} {dict set out $who [join $buf \n]}
	    set who [file tail $dir]
	    set buf {}
	    continue
	}
	if {[regexp {^class: \d+ folders} $l]} break
	lappend buf $l
    }
    if {$who ne ""} {dict set out $who [join $buf \n]}
    return $out
}
# ... and its table lines
proc sections {text} {
    set out [dict create]
    dict for {who t} [texts $text] {dict set out $who [tablelines $t]}
    return $out
}
# a figure as the table prints it (JSON's null: none)
proc meas {v} {
    if {$v eq "null"} {return -}
    ::zosdlab::table::fmt $v
}
# a score as the table prints it
proc sc {v} {
    if {$v eq "-"} {return -}
    format %.3f $v
}

test class-1.0 {five folders graded in one command: five lines in the class table, exit 2 for the two that could not be graded whole} -body {
    list $::rc [lmap c [classLines $::stdout] {dict get $c student}]
} -result {2 {broken hostile {it's mine} ref stub}}

foreach e $expected {
    test class-1.[dict get $e student] "[dict get $e student]: its score, rows met and errors as expected" -body {
	set c [lsearch -inline -index 1 [lmap c [classLines $::stdout] {list x [dict get $c student] $c}] [dict get $e student]]
	set c [lindex $c 2]
	list [string match [dict get $e score] [dict get $c score]] [expr {[dict get $c rows] eq [dict get $e rows]}] \
	    [string match [dict get $e errors] [dict get $c errors]]
    } -result {1 1 1}
}

test class-1.6 {no student file changed, none lost} -body {
    expr {[lmap d [lsort [glob -directory $class -types d *]] {fingerprint $d}] eq $before}
} -result 1

test class-1.7 {every run went through the job engine: parallel's job log has a line a run (the check's runs and the plots)} -body {
    regexp {runs: (\d+),} $::stderr -> runs
    set plots [regexp -all -line {^plot: } $::stdout]
    set logged [llength [lsearch -all -regexp [split [slurp $joblog] \n] {^\d+\t}]]
    list [expr {$runs > 20}] [expr {$logged == $runs + $plots ? "all" : "$logged of $runs + $plots"}]
} -result {1 all}

test class-1.8 {the class's wall time against its tool CPU time over the cores is printed} -body {
    regexp {class: wall time [\d.]+ s against [\d.]+ s of tool CPU time over \d+ cores \([\d.]+\)} $::stdout
} -result 1

# === the results a script reads ==========================================================

set json [::json::json2dict [slurp $out.json]]
set csvlines [lrange [split [string trim [slurp $out.csv]] \n] 1 end]
set printed [sections $::stdout]

test class-2.0 {the JSON: its schema, one check a folder, in the class's order} -body {
    list [dict get $json schema] [lmap c [dict get $json checks] {dict get $c student}] [dict get $json corners]
} -result {zosdlab-results/1 {broken hostile {it's mine} ref stub} tt}

test class-2.1 {JSON and CSV match every student's printed table line for line} -body {
    set bad {}
    set k 0
    foreach c [dict get $json checks] {
	set who [dict get $c student]
	set table [dict get $printed $who]
	if {[llength $table] != [llength [dict get $c lines]]} {lappend bad "$who: [llength [dict get $c lines]] JSON lines, [llength $table] printed"}
	foreach p $table j [dict get $c lines] {
	    set cells [::csv::split [lindex $csvlines $k]]
	    incr k
	    set m [dict get $j measured]
	    set want [list [dict get $p row] [dict get $p stage] [dict get $p corner] [dict get $p measured] [dict get $p status] [dict get $p score]]
	    set fromjson [list [dict get $j row] [dict get $j stage] [dict get $j corner] \
		[meas $m] [dict get $j status] [sc [dict get $j score]]]
	    set fromcsv [list [lindex $cells 1] [lindex $cells 2] [lindex $cells 3] [::zosdlab::table::fmt [lindex $cells 4]] \
		[lindex $cells 9] [sc [lindex $cells 10]]]
	    if {$fromjson ne $want} {lappend bad "$who JSON: $fromjson, printed $want"}
	    if {$fromcsv ne $want || [lindex $cells 0] ne $who} {lappend bad "$who CSV: $cells, printed $want"}
	}
    }
    list [llength $csvlines] [lrange $bad 0 3]
} -result [list [llength [concat {*}[dict values [sections $::stdout]]]] {}]

test class-2.2 {each folder's run folder holds its own results.csv and results.json} -body {
    set n 0
    foreach r [regexp -all -inline -line {^results: (\S+/results\.csv), (\S+/results\.json)$} $::stdout] {
	if {[string match *.csv $r] && [file exists $r]} {incr n}
    }
    set n
} -result 5

test class-2.3 {the JSON's totals are the printed ones} -body {
    set texts [texts $::stdout]
    lmap c [dict get $json checks] {
	set who [dict get $c student]
	regexp {total: (\d+) of (\d+) lines pass, (\d+) of (\d+) rows met, score ([\d.]+) %} [dict get $texts $who] -> p l m r s
	expr {[list $p $l $m $r $s] eq [list [dict get $c total passed] [dict get $c total lines] [dict get $c total met] \
	    [dict get $c total rows] [format %.1f [dict get $c total score]]] ? "ok" : "$who differs"}
    }
} -result {ok ok ok ok ok}

# (after the results' tests: these checks prune the stub's older run folders, --keep 3)
test class-3.0 {folders named one by one: a missing one is an error of the class, the others are graded; a miss alone exits 0} -body {
    set stub [file join $class stub]
    lassign [zosdlab check 9 $stub [file join [tmpdir] nowhere] --corners tt] rc1 o1 e1
    lassign [zosdlab check 9 $stub $stub --corners tt] rc2 o2 e2
    list $rc1 [lmap c [classLines $o1] {list [dict get $c student] [dict get $c errors]}] $rc2 \
	[llength [lsort -unique [regexp -all -inline -line {^results: \S+} $o2]]]
} -match glob -result {2 {{stub -} {nowhere {no folder */nowhere}}} 0 2}

if {![info exists ::env(ZOSDLAB_KEEP)]} {file delete -force [tmpdir]}
cleanupTests
