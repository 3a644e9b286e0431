# ref.test --
#
#	Lab 1's reference through the grader as a teacher types it (in a shell that names
#	another kit), at tt, pre and post layout, and at the lab's post corner ssc (where
#	vstress, flatness and the plain switch's THD are worst) after layout: every gating line
#	passes, DRC 0, LVS 0, every gate in its ring, the conductance plots drawn over the
#	committed reference curves, which a fresh run reproduces. benches.test grades ss before
#	layout; Monte Carlo runs in lab 2's tests and the test vehicle's. Every corner at once is
#	`zosdlab ref 1` (make ref LAB=1; README.md, "Measured"), with --mc 30 `make bench
#	LAB=1`: too long for CI on two cores. Then the fetched stub: a table of misses, each
#	saying what to draw.

source [file join [file dirname [file normalize [info script]]] .. .. .. tests helpers.tcl]

set lab [::zosdlab::spec::lab 1]
set src [file join [tmpdir] ref]
file mkdir $src
foreach f [glob -directory [file join [dict get $lab dir] ref] *] {file copy $f $src}
lassign [zosdlab -typed -env {PDK nokit} check 1 $src --corners tt --post] ::rc ::out ::err
set ::lines [tablelines $::out]

test ref-1.0 {check 1 of the reference exits 0 with every gating line passing} -body {
    list $::rc [regexp {total: (\d+) of \1 lines pass, (\d+) of \2 rows met, score 100.0 %} $::out]
} -result {0 1}

test ref-1.1 {every simulated row passes at tt, pre and post layout, and at ssc after layout} -body {
    set got [lmap l $::lines {list [dict get $l row] [dict get $l stage] [dict get $l corner] [dict get $l status]}]
    set missing {}
    foreach r [::zosdlab::spec::rows $lab] {
	if {[dict get $r check] ne "ngspice"} continue
	foreach {stage corner} {pre tt post tt post ssc} {
	    if {[lsearch -exact $got [list [dict get $r row] $stage $corner pass]] < 0} {
		lappend missing "[dict get $r row] $stage $corner"
	    }
	}
    }
    set missing
} -result {}

test ref-1.2 {DRC 0, LVS 0 errors in both tools, every gate inside a ring tied to vss} -body {
    lmap l $::lines {
	if {[dict get $l row] ni {drc lvs ring}} continue
	list [dict get $l row] [dict get $l measured] [dict get $l status]
    }
} -result {{drc 0 pass} {lvs 0 pass} {ring 1 pass}}

test ref-1.3 {lab 1 has no row in UNMET.md: none prints unmet} -body {
    list [lsearch -all -inline [::zosdlab::spec::unmet] 1/*] \
	[lmap l $::lines {if {[dict get $l status] ne "unmet"} continue; dict get $l row}]
} -result {{} {}}

test ref-1.4 {the other kit in the shell is named once on stderr, never in the table} -body {
    list [llength [lsearch -all -exact [split $::err \n] \
	{note: the shell names PDK=nokit; zosdlab runs every tool with PDK=ihp-sg13g2}]] [regexp {nokit} $::out]
} -result {1 0}

# The plots: gds at 2.7 V and 1.5 V, pre and post (the tt runs of bench gsweep), each an SVG
# and a PNG, each drawn over the reference's curves: gnuplot draws six curves (its groups
# gnuplot_plot_1..6) and the key `reference` when it found the reference's file, three when not.
set ::plots [lmap {m f} [regexp -all -inline -line {^plot: (\S+/gds\.svg)} $::out] {set f}]

test ref-2.0 {four conductance plots (pre, post; 2.7 V, 1.5 V), SVG and PNG, each with the reference's curves} -body {
    lsort -index 0 [lmap f $::plots {
	set svg [slurp $f]
	list [file tail [file dirname $f]] [file exists [file rootname $f].png] \
	    [regexp {id="gnuplot_plot_6"} $svg] [regexp {>reference<} $svg]
    }]
} -result {{post-gsweep-tt 1 1 1} {post-gsweep-tt-vdd1.5 1 1 1} {pre-gsweep-tt 1 1 1} {pre-gsweep-tt-vdd1.5 1 1 1}}

test ref-2.0.1 {the spectrum plots of bench thd, pre and post, each with the three cells' THD in its key} -body {
    lsort [lmap {m f} [regexp -all -inline -line {^plot: (\S+/thd\.svg)} $::out] {
	list [string range [file tail [file dirname $f]] 0 7] [file exists [file rootname $f].png] \
	    [llength [lsort -unique [regexp -all -inline {(?:plain|bootstrapped|compensated), THD -\d+\.\d dBc} [slurp $f]]]]
    }]
} -result {{post-thd 1 3} {pre-thd- 1 3}}

# The committed reference curves (plots/gsweep_ref_<vdd>.tsv) against this run's pre-layout
# gsweep.txt at tt: the same points, each conductance within 1 % or 2 uS.
proc curveDiff {ref new} {
    set rows {}
    foreach f [list $ref $new] {
	lappend rows [lmap l [split [string trim [slurp $f]] \n] {
	    if {[string match #* $l]} continue
	    set l
	}]
    }
    lassign $rows a b
    if {[llength $a] != [llength $b]} {return [list "[llength $b] points, committed [llength $a]"]}
    set bad {}
    foreach x $a y $b {
	foreach u $x v $y k {vin plain boot comp} {
	    if {abs($u - $v) > max(0.01 * abs($u), 2e-6)} {lappend bad "$k at [lindex $x 0] V: $v, committed $u"}
	}
    }
    return $bad
}

test ref-2.1 {the committed reference curves are this run's, at 2.7 V and at 1.5 V} -body {
    set root [file dirname [file dirname [lindex [lsearch -inline $::plots */pre-gsweep-tt/*] 0]]]
    list [curveDiff [file join [dict get $lab dir] plots gsweep_ref_2.7.tsv] [file join $root pre-gsweep-tt gsweep.txt]] \
	[curveDiff [file join [dict get $lab dir] plots gsweep_ref_1.5.tsv] [file join $root pre-gsweep-tt-vdd1.5 gsweep.txt]]
} -result {{} {}}

test ref-2.2 {the comparison of curves catches a point 1.5 % off and a missing point} -body {
    set d [file join [tmpdir] curves]
    file mkdir $d
    set ref [file join [dict get $lab dir] plots gsweep_ref_2.7.tsv]
    set lines [split [string trim [slurp $ref]] \n]
    set k [lsearch -regexp $lines {^1\.4\s}]
    lassign [lindex $lines $k] v p b c
    ::zosdlab::writefile [file join $d off.tsv] [join [lreplace $lines $k $k "$v $p [expr {$b * 1.015}] $c"] \n]
    ::zosdlab::writefile [file join $d short.tsv] [join [lrange $lines 0 end-1] \n]
    list [llength [curveDiff $ref [file join $d off.tsv]]] [llength [curveDiff $ref [file join $d short.tsv]]] \
	[curveDiff $ref $ref]
} -result {1 1 {}}

# The stub as fetched: nothing drawn, every row misses, each line says what it needs.
set stub [file join [tmpdir] stub]
lassign [zosdlab fetch 1 $stub] frc fout ferr
lassign [zosdlab check 1 $stub --corners tt --post] ::src ::sout ::serr

test ref-3.0 {the fetched stub checks to misses only, exit 1, every line saying what to draw} -body {
    set sl [tablelines $::sout]
    set rows [lsort -unique [lmap l $sl {dict get $l row}]]
    list $frc $::src [lsort -unique [lmap l $sl {dict get $l status}]] \
	[expr {[llength $rows] == [llength [::zosdlab::spec::rows $lab]]}] \
	[regexp {places no device: nothing to measure\. Needs: sw_comp: gate = input \+ VDD} $::sout] \
	[regexp {the layout holds no device of the kit: nothing to check} $::sout]
} -result {0 1 miss 1 1 1}

if {![info exists ::env(ZOSDLAB_KEEP)]} {file delete -force [tmpdir]}
cleanupTests
