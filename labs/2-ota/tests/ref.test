# ref.test --
#
#	The main job for lab 2: the reference through the grader as a teacher types it (in a
#	shell that names another kit), `zosdlab ref 2 --datasheet`: every row at every corner
#	of the spec (the lab has no layout yet: issue 10), and the offset's 30 Monte Carlo
#	samples at tt, must pass; the datasheet is the committed one's figures. About 110 s
#	of tool CPU. Then the fetched stub, and a netlist with its outputs swapped: tables of
#	misses, each line saying what to fix. The planted faults: tests/tool/faults.test; the
#	figures against independent checks: benches.test.

source [file join [file dirname [file normalize [info script]]] .. .. .. tests helpers.tcl]

set lab [::zosdlab::spec::lab 2]
lassign [zosdlab -typed -env {PDK nokit} ref 2 --datasheet] ::rc ::out ::err
set ::lines [tablelines $::out]

test ref-1.0 {zosdlab ref 2 exits 0 with every gating line passing} -body {
    list $::rc [regexp {total: (\d+) of \1 lines pass, (\d+) of \2 rows met, score 100.0 %} $::out]
} -result {0 1}

test ref-1.1 {every row at every corner, each once; the Monte Carlo rows once, over 30 samples at tt} -body {
    set got [lmap l $::lines {list [dict get $l row] [dict get $l stage] [dict get $l corner] [dict get $l status]}]
    set missing {}
    foreach r [::zosdlab::spec::rows $lab] {
	set want [expr {[string match *(*) [dict get $r result]] ? "tt-mc30" : [dict keys [::zosdlab::spec::corners]]}]
	foreach c $want {
	    if {[llength [lsearch -all -exact $got [list [dict get $r row] pre $c pass]]] != 1} {
		lappend missing "[dict get $r row] $c"
	    }
	}
    }
    list $missing [llength $::lines]
} -result {{} 86}

test ref-1.2 {lab 2 has no row in UNMET.md: none prints unmet; the table says it is signed off before layout} -body {
    list [lsearch -all -inline [::zosdlab::spec::unmet] 2/*] \
	[lmap l $::lines {if {[dict get $l status] ne "unmet"} continue; dict get $l row}] \
	[regexp -line {^every corner \(the lab has no layout yet\)$} $::out]
} -result {{} {} 1}

test ref-1.3 {the other kit in the shell is named once on stderr, never in the table; progress a line a run} -body {
    regexp {runs: (\d+), wall time ([\d.]+) s, tool CPU time ([\d.]+) s} $::err -> runs wall cpu
    list [llength [lsearch -all -exact [split $::err \n] \
	{note: the shell names PDK=nokit; zosdlab runs every tool with PDK=ihp-sg13g2}]] [regexp {nokit} $::out] \
	[expr {[regexp -all -line {^\[\s*\d+/\d+\] } $::err] == $runs}] $runs
} -result {1 0 1 65}

test ref-1.4 {the offset's lines: the mean and the sigma of the same 30 samples, each with its span} -body {
    set m [regexp -inline {vos_mean\s+pre\s+tt-mc30\s+(\S+) mV.*?\n\s+mean of 30 samples; mean (\S+), sigma (\S+) mV; samples (\S+) \.\. (\S+)} $::out]
    set s [regexp -inline {vos_sigma\s+pre\s+tt-mc30\s+(\S+) mV.*?\n\s+sigma of 30 samples; mean (\S+), sigma (\S+) mV; samples (\S+) \.\. (\S+)} $::out]
    list [expr {[llength $m] == 6 && [llength $s] == 6}] [expr {[lrange $m 2 end] eq [lrange $s 2 end]}] \
	[expr {abs([lindex $m 1] - [lindex $m 2]) < 1e-3 && abs([lindex $s 1] - [lindex $s 3]) < 1e-3}] \
	[expr {[lindex $m 4] < 0 && [lindex $m 5] > 0}]
} -result {1 1 1 1}

# The datasheet (`ref 2 --datasheet`) against the committed one (labs/2-ota/datasheet.md,
# written by `make datasheet LAB=2`): the same rows, kinds, worst lines, limits, lines met
# and scores; each figure within 0.1 % (the runs are deterministic: fixed seeds, one thread).
proc datasheetRows {text} {
    lmap l [split $text \n] {
	if {![regexp {^\| `(\w+)` \|} $l]} continue
	lmap c [lrange [split $l |] 1 end-1] {string trim $c}
    }
}
proc sameSheet {old new} {
    set bad {}
    if {[llength $new] != [llength $old]} {lappend bad "[llength $new] rows, committed [llength $old]"}
    foreach a $old b $new {
	set row [string trim [lindex $a 0] `]
	foreach k {0 1 2 4 6 7} {
	    if {[lindex $a $k] ne [lindex $b $k]} {lappend bad "$row column $k: [lindex $b $k], committed [lindex $a $k]"}
	}
	set x [lindex [lindex $a 3] 0]
	set y [lindex [lindex $b 3] 0]
	if {![string is double -strict $x] || ![string is double -strict $y] || abs($y - $x) > 1e-3 * abs($x) + 1e-9} {
	    lappend bad "$row: $y, committed $x"
	}
    }
    return $bad
}

test ref-2.0 {ref 2 --datasheet writes the datasheet, and the committed one is its figures} -body {
    regexp -line {^datasheet: (\S+)$} $::out -> path
    set new [datasheetRows [slurp $path]]
    list [llength $new] [sameSheet [datasheetRows [slurp [file join [dict get $lab dir] datasheet.md]]] $new]
} -result [list [llength [::zosdlab::spec::rows $lab]] {}]

test ref-2.1 {the datasheet comparison catches a figure 0.2 % off, another worst corner and a missing row} -body {
    set old [datasheetRows [slurp [file join [dict get $lab dir] datasheet.md]]]
    set k [lsearch -index 0 $old `gain`]
    set row [lindex $old $k]
    lassign [lindex $row 3] v unit
    set off [lreplace $old $k $k [lreplace $row 3 3 "[expr {$v * 1.002}] $unit"]]
    set corner [lreplace $old $k $k [lreplace $row 2 2 "pre tt"]]
    lmap x [list $off $corner [lrange $old 0 end-1] $old] {expr {[sameSheet $old $x] ne ""}}
} -result {1 1 1 0}

# The stub as fetched: nothing drawn, every row misses, each line says what it needs.
set stub [file join [tmpdir] stub]
lassign [zosdlab fetch 2 $stub] frc fout ferr
lassign [zosdlab check 2 $stub --corners tt] ::src ::sout ::serr

test ref-3.0 {the fetched stub checks to misses only, exit 1, every line saying what to draw} -body {
    set sl [tablelines $::sout]
    list $frc [regexp {next: edit them, then  zosdlab check 2 \S+ --corners tt,ss,ff$} [string trim $fout]] $::src \
	[lsort -unique [lmap l $sl {dict get $l status}]] \
	[expr {[llength [lsort -unique [lmap l $sl {dict get $l row}]]] == [llength [::zosdlab::spec::rows $lab]]}] \
	[regexp {places no device: nothing to measure\. Needs: a fully differential folded cascode} $::sout] \
	[regexp {30 of 30 samples gave no result: the netlist's \.subckt ota places no device} $::sout]
} -result {0 1 1 miss 1 1 1}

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
