# ref.test --
#
#	The main job for lab 2: the reference through the grader as a teacher types it (in a
#	shell that names another kit), `zosdlab check 2 REF --corners ss --post`: every row
#	at ss before and after layout (lab.tsv's post_corners: ss is where fc, slew, settle,
#	noise and swing are tightest; tt before layout is benches.test's and plot.test's check,
#	after it post.test's loop and dc), the offset's 30 Monte Carlo samples at tt,
#	DRC, LVS, the ring and the matching rows must pass; the offset's 30 samples
#	are drawn again on the extracted netlist. Every corner at once, pre and
#	post, is `zosdlab ref 2` (make datasheet LAB=2: 136 runs, 720..910 s of tool CPU), too long
#	for CI on two cores; this run's lines are held to the committed datasheet that it
#	wrote: a row whose worst line this run has must give the datasheet's figure, every
#	other line must be no worse than the datasheet's worst. About 230 s of tool CPU. Then
#	the fetched stub (its netlist and its layout script), and a netlist with its pair's
#	gates swapped: tables of misses, each line saying what to fix. The planted faults:
#	tests/tool/faults.test; the figures against independent checks: benches.test,
#	layout.test, post.test.

source [file join [file dirname [file normalize [info script]]] .. .. .. tests helpers.tcl]

set lab [::zosdlab::spec::lab 2]
set ref [file join [tmpdir] ref]
file mkdir $ref
foreach f [glob -directory [file join [dict get $lab dir] ref] *] {file copy $f $ref}
lassign [zosdlab -typed -env {PDK nokit} check 2 $ref --corners ss --post] ::rc ::out ::err
set ::lines [tablelines $::out]

test ref-1.0 {check 2 of the reference at ss, pre and post layout, exits 0 with every gating line passing} -body {
    list $::rc [regexp {total: (\d+) of \1 lines pass, (\d+) of \2 rows met, score 100.0 %} $::out]
} -result {0 1}

test ref-1.1 {every simulated row at pre ss and post ss, each once; the Monte Carlo rows over 30 samples at tt, pre and post; the layout rows once} -body {
    set got [lmap l $::lines {list [dict get $l row] [dict get $l stage] [dict get $l corner] [dict get $l status]}]
    set missing {}
    foreach r [::zosdlab::spec::rows $lab] {
	if {[string match *(*) [dict get $r result]]} {
	    set want {{pre tt-mc30} {post tt-mc30}}
	} elseif {[dict get $r check] eq "ngspice"} {
	    set want {{pre ss} {post ss}}
	} else {
	    set want {{post -}}
	}
	foreach w $want {
	    if {[llength [lsearch -all -exact $got [list [dict get $r row] {*}$w pass]]] != 1} {
		lappend missing "[dict get $r row] $w"
	    }
	}
    }
    list $missing [llength $::lines]
} -result {{} 34}

test ref-1.2 {lab 2 has no row in UNMET.md: none prints unmet; the table says it is no sign-off (one corner)} -body {
    list [lsearch -all -inline [::zosdlab::spec::unmet] 2/*] \
	[lmap l $::lines {if {[dict get $l status] ne "unmet"} continue; dict get $l row}] \
	[regexp -line {^not a sign-off: 1 of the spec's 7 corners$} $::out] [regexp {no layout yet} $::out]
} -result {{} {} 1 0}

test ref-1.2.1 {after layout: DRC 0, LVS 0 in both tools, the ring closed, the pair a common centroid, the mirrors alternating} -body {
    lmap l $::lines {
	if {[dict get $l stage] ne "post" || [dict get $l corner] ne "-"} continue
	list [dict get $l row] [dict get $l measured] [dict get $l status]
    }
} -result {{drc 0 pass} {lvs 0 pass} {ring 1 pass} {pair_centroid 0 pass} {pair_sides 0 pass} {mirror_alt 1 pass}}

test ref-1.3 {the other kit in the shell is named once on stderr, never in the table; progress a line a run} -body {
    regexp {runs: (\d+), wall time ([\d.]+) s, tool CPU time ([\d.]+) s} $::err -> runs wall cpu
    list [llength [lsearch -all -exact [split $::err \n] \
	{note: the shell names PDK=nokit; zosdlab runs every tool with PDK=ihp-sg13g2}]] [regexp {nokit} $::out] \
	[expr {[regexp -all -line {^\[\s*\d+/\d+\] } $::err] == $runs}] $runs
} -result {1 0 1 76}

test ref-1.4 {the offset's lines, before and after layout: the mean and the sigma of the same 30 samples, each with its span} -body {
    lmap stage {pre post} {
	set m [regexp -inline "vos_mean\\s+$stage\\s+tt-mc30\\s+(\\S+) mV\[^\n\]*\n\\s+mean of 30 samples; mean (\\S+), sigma (\\S+) mV; samples (\\S+) \\.\\. (\\S+)" $::out]
	set s [regexp -inline "vos_sigma\\s+$stage\\s+tt-mc30\\s+(\\S+) mV\[^\n\]*\n\\s+sigma of 30 samples; mean (\\S+), sigma (\\S+) mV; samples (\\S+) \\.\\. (\\S+)" $::out]
	list [expr {[llength $m] == 6 && [llength $s] == 6}] [expr {[lrange $m 2 end] eq [lrange $s 2 end]}] \
	    [expr {abs([lindex $m 1] - [lindex $m 2]) < 1e-3 && abs([lindex $s 1] - [lindex $s 3]) < 1e-3}] \
	    [expr {[lindex $m 4] < 0 && [lindex $m 5] > 0}]
    }
} -result {{1 1 1 1} {1 1 1 1}}

# The committed datasheet (labs/2-ota/datasheet.md, `make datasheet LAB=2`: every corner, pre and
# post layout) against this run: the same rows; a row whose worst line (stage, corner) this run
# holds gives the datasheet's figure within 0.1 % (the runs are deterministic: fixed seeds, one
# thread); every other line of the row is no worse than the datasheet's worst (by its sense;
# consistent, in tests/helpers.tcl).
set ::sheet [datasheetRows [slurp [file join [dict get $lab dir] datasheet.md]]]

test ref-2.0 {the committed datasheet holds every row, signed off pre and post at every corner, and this run agrees with it} -body {
    list [regexp {every corner, pre and post layout\.} [slurp [file join [dict get $lab dir] datasheet.md]]] \
	[lsort -unique [lmap a $::sheet {lindex $a 6}]] [consistent $::lab $::sheet $::lines]
} -result {1 {- 1/1 14/14 2/2} {}}

test ref-2.1 {the comparison catches a figure 0.2 % off, a worst line better than this run's, a missing row} -body {
    set k [lsearch -index 0 $::sheet `settle`]
    set row [lindex $::sheet $k]
    lassign [lindex $row 3] v unit
    # settle's worst is at post ss, which this run holds
    set off [lreplace $::sheet $k $k [lreplace $row 3 3 "[expr {$v * 1.002}] $unit"]]
    # a datasheet worst 5 % better than this run's post ss line, at a corner it does not hold:
    # this run's pre ss and post ss lines are both worse than it
    set better [lreplace $::sheet $k $k [lreplace [lreplace $row 2 2 "post ff"] 3 3 "[expr {$v * 0.95}] $unit"]]
    list [lindex $row 2] [llength [consistent $::lab $off $::lines]] [llength [consistent $::lab $better $::lines]] \
	[llength [consistent $::lab [lrange $::sheet 0 end-1] $::lines]] [llength [consistent $::lab $::sheet $::lines]]
} -result {{post ss} 1 2 1 0}

# The stub as fetched (its netlist and its layout script: the pins alone), checked before and after
# layout: every row misses, each line says what it needs.
set stub [file join [tmpdir] stub]
lassign [zosdlab fetch 2 $stub] frc fout ferr
lassign [zosdlab check 2 $stub --corners tt --post] ::src ::sout ::serr

test ref-3.0 {the fetched stub checks to misses only, exit 1, every line saying what to draw} -body {
    set sl [tablelines $::sout]
    list $frc [lsort [glob -tails -directory $stub *]] \
	[regexp {next: edit them, then  zosdlab check 2 \S+ --corners tt,ss,ff --post$} [string trim $fout]] $::src \
	[lsort -unique [lmap l $sl {dict get $l status}]] \
	[expr {[llength [lsort -unique [lmap l $sl {dict get $l row}]]] == [llength [::zosdlab::spec::rows $lab]]}] \
	[regexp {places no device: nothing to measure\. Needs: a fully differential folded cascode} $::sout] \
	[regexp {30 of 30 samples gave no result: the netlist's \.subckt ota places no device} $::sout]
} -result {0 {ota.spice ota.tcl} 1 1 miss 1 1 1}

test ref-3.0.1 {the stub's layout: the layout rows miss, the matching rows saying which nets to label and draw} -body {
    set sl [tablelines $::sout]
    list [lmap l $sl {
	if {[dict get $l corner] ne "-"} continue
	list [dict get $l row] [dict get $l status]
    }] [regexp {pair_centroid.*\n.*(inp|inn)} $::sout] [regexp {mirror_alt.*\n.*(fp|fn|label)} $::sout]
} -result {{{drc miss} {lvs miss} {ring miss} {pair_centroid miss} {pair_sides miss} {mirror_alt miss}} 1 1}

# The reference with its input pair's gates swapped (the pins in order, which the netlist
# reader holds): inp now lowers outp. It holds an operating point (an unstable one) in
# every open-loop bench; no gain, loop, noise or offset row may pass on it, and the benches
# say why.
set swapped [file join [tmpdir] swapped]
file mkdir $swapped
set text [slurp [file join [dict get $lab dir] ref ota.spice]]
set text2 [string map {{XM1   fn   inp} {XM1   fn   inn} {XM2   fp   inn} {XM2   fp   inp}} $text]
::zosdlab::writefile [file join $swapped ota.spice] $text2
lassign [zosdlab check 2 $swapped --corners tt] ::wrc ::wout ::werr

test ref-3.1 {the pair's gates swapped: exit 1, no gain, loop, noise or offset row passes, each saying why} -body {
    set wl [tablelines $::wout]
    set passed [lmap l $wl {if {[dict get $l status] ne "pass"} continue; dict get $l row}]
    list [expr {$text2 ne $text}] $::wrc [lmap r {gain gain_swing swing pm fc cm_pm noise vos_mean} {expr {$r in $passed}}] \
	[regexp {inp (must )?raise|sign} $::wout]
} -result {1 1 {0 0 0 0 0 0 0 0} 1}

if {![info exists ::env(ZOSDLAB_KEEP)]} {file delete -force [tmpdir]}
cleanupTests
