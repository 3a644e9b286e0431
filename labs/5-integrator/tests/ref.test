# ref.test --
#
#	The main job: lab 5's reference through the grader at every corner, pre and post
#	layout, must pass every gating line; a check reports its progress and its tally of
#	runs and CPU time. The planted faults: tests/tool/faults.test.

source [file join [file dirname [file normalize [info script]]] .. .. .. tests helpers.tcl]

# as a teacher types it, in a shell that names another kit
lassign [zosdlab -typed -env {PDK nokit} ref 5 --datasheet] ::rc ::out ::err
set ::lines [tablelines $::out]

test ref-1.0 {zosdlab ref 5 exits 0 with every gating line passing} -body {
    list $::rc [regexp {total: (\d+) of \1 lines pass, (\d+) of \2 rows met, score 100.0 %} $::out]
} -result {0 1}

test ref-1.1 {every simulated row at every corner, pre and post layout} -body {
    set corners [dict keys [::zosdlab::spec::corners]]
    set missing {}
    foreach r [::zosdlab::spec::rows [::zosdlab::spec::lab 5]] {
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
    set unmet [lmap l $::lines {if {[dict get $l status] ne "unmet"} continue; set x 5/[dict get $l row]}]
    expr {[lsort $unmet] eq [lsort [lsearch -all -inline [::zosdlab::spec::unmet] 5/*]]}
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

# The table of ref 5 as the reference gives it (ref.expected: first written by the first
# milestone's grader and held through the grader's move to a registry of kinds, line for
# line; written again when issue 7 added the rows order and thd_band and wiring R in the
# extraction): the same lines in the same order; a figure may move by its independent
# check's tolerance (benches.test), nothing else may change.
set ::tol {ron {rel 0.03} cs_min {rel 0.01} cs_max {rel 0.01} settle {abs 0.5} gain {abs 0.001}
    order {rel 0.01} thd {abs 0.5} thd_band {abs 0.5} branch_area {rel 0.01}}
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

test ref-2.0 {ref 5 gives the table of the first milestone's grader, line for line, figures within the independent checks' tolerances} -body {
    sameTable [slurp [file join [file dirname [file normalize [info script]]] ref.expected]] $::out
} -result {}

test ref-2.1 {the comparison catches a figure just past its tolerance, a changed status, a missing line} -body {
    set e [slurp [file join [file dirname [file normalize [info script]]] ref.expected]]
    set ron [regsub -line {^(ron\s+pre\s+tt\s+)1.580} $e {\11.630}]
    set st [regsub -line {^(drc .*) pass } $e {\1 miss }]
    set short [join [lrange [split $e \n] 0 end-2] \n]
    lmap x [list $ron $st $short $e] {expr {[sameTable $e $x] ne ""}}
} -result {1 1 1 0}

# The datasheet (`ref 5 --datasheet`) against the committed one (labs/5-integrator/
# datasheet.md, written by `make datasheet LAB=5`): the same rows, kinds, worst lines,
# limits, lines met and scores; the figures within the independent checks' tolerances.
proc datasheetRows {text} {
    lmap l [split $text \n] {
	if {![regexp {^\| `(\w+)` \|} $l]} continue
	lmap c [lrange [split $l |] 1 end-1] {string trim $c}
    }
}

test ref-4.0 {ref 5 --datasheet writes the datasheet, and the committed one is its figures} -body {
    regexp -line {^datasheet: (\S+)$} $::out -> path
    set new [datasheetRows [slurp $path]]
    set old [datasheetRows [slurp [file join $::T(root) labs 5-integrator datasheet.md]]]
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
} -result [list [llength [::zosdlab::spec::rows [::zosdlab::spec::lab 5]]] {}]

# the same folder checked twice, after layout (at tt, and at the lab's post corners tt and
# ss): the same table, byte for byte (Magic's parasitics come in a canonical order)
set twice [file join [tmpdir] twice]
file mkdir $twice
foreach f {branch.spice branch.tcl} {file copy [file join $::T(root) labs 5-integrator ref $f] $twice}
set ::tables {}
foreach k {1 2} {
    lassign [zosdlab check 5 $twice --post --corners tt] rc o e
    lappend ::tables [lmap l [split $o \n] {if {[regexp {^(plot|results): } $l]} continue; set l}]
}

test ref-3.0 {the same folder checked twice prints the same table, post-layout figures included} -body {
    list [expr {[lindex $::tables 0] eq [lindex $::tables 1]}] \
	[expr {[llength [lsearch -all [lmap l [tablelines [join [lindex $::tables 0] \n]] {dict get $l stage}] post]] >= 20}]
} -result {1 1}

test ref-1.6 {the other kit in the shell is named once on stderr, never in the table (ref-1.0: the runs work, on ihp-sg13g2)} -body {
    set note {note: the shell names PDK=nokit; zosdlab runs every tool with PDK=ihp-sg13g2}
    list [llength [lsearch -all -exact [split $::err \n] $note]] [regexp {nokit} $::out]
} -result {1 0}

cleanupTests
