# ref.test --
#
#	The test vehicle (lab 9, tests/labs/9-branch) through `zosdlab ref 9 --datasheet`, the
#	cheapest test of the ref command and of the datasheet it writes (a product lab's
#	`ref N` is minutes of tool time): every corner, pre and post layout, must pass every
#	gating line; the run reports its progress and its tally of runs and CPU time; the
#	table is ref.expected's and the datasheet the committed one (the vehicle is no
#	product: its figures matter as the grader's, held still); and `check 9 --post
#	--corners tt` of the same files gives ref's tt lines again, figure for figure. The
#	planted faults: tests/tool/faults.test (product labs) and layout.test, ring.test here.

source [file join [file dirname [file normalize [info script]]] .. .. .. helpers.tcl]

# as a teacher types it, in a shell that names another kit
lassign [zosdlab -typed -env {PDK nokit} ref 9 --datasheet] ::rc ::out ::err
set ::lines [tablelines $::out]

test ref-1.0 {zosdlab ref 9 exits 0 with every gating line passing} -body {
    list $::rc [regexp {total: (\d+) of \1 lines pass, (\d+) of \2 rows met, score 100.0 %} $::out]
} -result {0 1}

test ref-1.1 {every simulated row at every corner, pre and post layout} -body {
    set corners [dict keys [::zosdlab::spec::corners]]
    set missing {}
    foreach r [::zosdlab::spec::rows [::zosdlab::spec::lab 9]] {
	if {[dict get $r stages] ne "pre,post" || [dict get $r check] ne "ngspice"} continue
	foreach stage {pre post} {
	    foreach c $corners {
		set hit [lsearch -all -inline [lmap l $::lines {list [dict get $l row] [dict get $l stage] [dict get $l corner] [dict get $l status]}] \
		    [list [dict get $r row] $stage $c pass]]
		if {[llength $hit] != 1} {lappend missing "[dict get $r row] $stage $c"}
	    }
	}
    }
    set missing
} -result {}

test ref-1.2 {DRC 0, LVS 0 errors, the ring found, the area inside its limit} -body {
    lmap l $::lines {
	if {[dict get $l row] ni {drc lvs ring branch_area}} continue
	list [dict get $l row] [dict get $l status]
    }
} -result {{branch_area pass} {drc pass} {lvs pass} {ring pass}}

test ref-1.3 {the rows of UNMET.md print as unmet, and only they} -body {
    set unmet [lmap l $::lines {if {[dict get $l status] ne "unmet"} continue; set x 9/[dict get $l row]}]
    expr {[lsort $unmet] eq [lsort [lsearch -all -inline [::zosdlab::spec::unmet] 9/*]]}
} -result 1

test ref-1.4 {progress on stderr, one line a run, then runs, wall time and tool CPU time} -body {
    set n [regexp -all -line {^\[\s*\d+/\d+\] } $::err]
    regexp {runs: (\d+), wall time ([\d.]+) s, tool CPU time ([\d.]+) s} $::err -> runs wall cpu
    list [expr {$n == $runs}] [expr {$runs >= 48}] [expr {$cpu > 0}]
} -result {1 1 1}

test ref-1.5 {the plots of the tt runs are written and named: step pre and post, thd pre and post for each sample count} -body {
    set p [regexp -all -inline -line {^plot: (\S+)} $::out]
    set files [lmap {m f} $p {set f}]
    list [llength $files] [lsort -unique [lmap f $files {file exists $f}]] [lsort -unique [lmap f $files {file exists [file rootname $f].png}]]
} -result {6 1 1}

# The table of ref 9 as the reference gives it (ref.expected: first written by the first
# milestone's grader and held through the grader's move to a registry of kinds, line for
# line; written again when issue 7 added the rows order and thd_band and wiring R in the
# extraction; issue 11 put thd_64's lines, over 64 samples, where thd_band's were): the
# same lines in the same order; a figure may move by the tolerance its independent check
# held it to (README.md, "Independent checks"), nothing else may change.
set ::tol {ron {rel 0.03} cs_min {rel 0.01} cs_max {rel 0.01} settle {abs 0.5} gain {abs 0.001}
    order {rel 0.01} thd {abs 0.5} thd_64 {abs 0.5} branch_area {rel 0.01}}
proc sameTable {expected got} {
    set e [split [string trim $expected \n] \n]
    set g [lmap l [split $got \n] {if {[regexp {^(plot|results|datasheet): } $l] || $l eq ""} continue; set l}]
    set g [lrange $g [lsearch -regexp $g {^row\s+stage corner}] end]
    if {[llength $e] != [llength $g]} {return "[llength $g] lines, expected [llength $e]"}
    set bad {}
    foreach a $e b $g {
	set la [tablelines $a]
	set lb [tablelines $b]
	if {![llength $la] || ![llength $lb]} {
	    if {$a ne $b} {lappend bad "line \"$b\", expected \"$a\""}
	    continue
	}
	set la [lindex $la 0]
	set lb [lindex $lb 0]
	foreach k {row stage corner unit sense limit status score} {
	    if {[dict get $la $k] ne [dict get $lb $k]} {lappend bad "[dict get $la row] [dict get $la corner]: $k [dict get $lb $k], expected [dict get $la $k]"}
	}
	set x [dict get $la measured]
	set y [dict get $lb measured]
	if {![string is double -strict $x]} {
	    if {$x ne $y} {lappend bad "[dict get $la row]: measured $y, expected $x"}
	    continue
	}
	lassign [expr {[dict exists $::tol [dict get $la row]] ? [dict get $::tol [dict get $la row]] : {abs 0}}] mode t
	set d [expr {abs($y - $x)}]
	if {$d > ($mode eq "rel" ? $t * abs($x) : $t) + 1e-12} {
	    lappend bad "[dict get $la row] [dict get $la stage] [dict get $la corner]: $y, expected $x within $mode $t"
	}
    }
    return $bad
}

test ref-2.0 {ref 9 gives the table of the first milestone's grader, line for line, figures within the independent checks' tolerances} -body {
    sameTable [slurp [file join [file dirname [file normalize [info script]]] ref.expected]] $::out
} -result {}

test ref-2.1 {the comparison catches a figure just past its tolerance, a changed status, a missing line} -body {
    set e [slurp [file join [file dirname [file normalize [info script]]] ref.expected]]
    set ron [regsub -line {^(ron\s+pre\s+tt\s+)1.580} $e {\11.630}]
    set st [regsub -line {^(drc .*) pass } $e {\1 miss }]
    set short [join [lrange [split $e \n] 0 end-2] \n]
    lmap x [list $ron $st $short $e] {expr {[sameTable $e $x] ne ""}}
} -result {1 1 1 0}

# The datasheet (`ref 9 --datasheet`) against the committed one (tests/labs/9-branch/
# datasheet.md, the file `ZOSDLAB_LABS=tests/labs bin/zosdlab ref 9 --datasheet` writes
# beside the run, copied; make datasheet knows only labs/): the same rows, kinds, worst lines,
# limits, lines met and scores; the figures within the same tolerances. (Lab 2's ref.test
# holds its committed datasheet to a check at fewer corners; this is the writer's test.)
# datasheetRows: tests/helpers.tcl.

test ref-4.0 {ref 9 --datasheet writes the datasheet, and the committed one is its figures} -body {
    regexp -line {^datasheet: (\S+)$} $::out -> path
    set new [datasheetRows [slurp $path]]
    set old [datasheetRows [slurp [file join $::T(vehicle) datasheet.md]]]
    set bad {}
    if {[llength $new] != [llength $old]} {lappend bad "[llength $new] rows, committed [llength $old]"}
    foreach a $old b $new {
	set row [string trim [lindex $a 0] `]
	foreach k {0 1 2 4 6 7} {
	    if {[lindex $a $k] ne [lindex $b $k]} {lappend bad "$row column $k: [lindex $b $k], committed [lindex $a $k]"}
	}
	set x [lindex [lindex $a 3] 0]
	set y [lindex [lindex $b 3] 0]
	if {[string is double -strict $x]} {
	    lassign [expr {[dict exists $::tol $row] ? [dict get $::tol $row] : {abs 0}}] mode t
	    if {abs($y - $x) > ($mode eq "rel" ? $t * abs($x) : $t) + 1e-12} {lappend bad "$row: $y, committed $x"}
	} elseif {$x ne $y} {lappend bad "$row: $y, committed $x"}
    }
    list [llength $new] $bad
} -result [list [llength [::zosdlab::spec::rows [::zosdlab::spec::lab 9]]] {}]

# The same files checked again, after layout at tt (a second build, extraction and every
# bench): the same figures as ref 9's lines at tt and the layout rows', byte for byte
# (Magic's parasitics come in a canonical order). The line scores differ (a tt-only check
# shares a row among fewer lines), so row, stage, corner, figure and status are compared.
set twice [file join [tmpdir] twice]
file mkdir $twice
foreach f {branch.spice branch.tcl} {file copy [file join $::T(vehicle) ref $f] $twice}
lassign [zosdlab check 9 $twice --post --corners tt] ::trc ::tout ::terr
proc ttLines {out} {
    lmap l [tablelines $out] {
	if {[dict get $l corner] ni {tt -}} continue
	list [dict get $l row] [dict get $l stage] [dict get $l corner] [dict get $l measured] [dict get $l status]
    }
}

test ref-3.0 {check --post at tt of the reference's files gives ref 9's tt and layout lines, post-layout figures included} -body {
    set a [ttLines $::out]
    set b [ttLines $::tout]
    list $::trc [expr {$a eq $b ? "same" : [list $a $b]}] [expr {[llength [lsearch -all -index 1 $b post]] >= 12}]
} -result {0 same 1}

test ref-1.6 {the other kit in the shell is named once on stderr, never in the table (ref-1.0: the runs work, on ihp-sg13g2)} -body {
    set note {note: the shell names PDK=nokit; zosdlab runs every tool with PDK=ihp-sg13g2}
    list [llength [lsearch -all -exact [split $::err \n] $note]] [regexp {nokit} $::out]
} -result {1 0}

cleanupTests
