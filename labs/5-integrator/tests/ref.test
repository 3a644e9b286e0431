# ref.test --
#
#	The main job for lab 5: the whole integrator's reference through the grader as a teacher
#	types it (in a shell that names another kit), `zosdlab check 5 REF --corners ss --post`:
#	every simulated row at ss before and after layout (lab.tsv's post_corners: ss is where
#	int_settle, ota_gain and thd_th are tightest; tt before layout is plot.test's check, tt and
#	ss before layout benches.test's), and the layout rows (DRC, LVS,
#	the ring, the capacitor array, the area) must pass; sndr_peak prints unmet (UNMET.md), the
#	stretch row area prints its figure. Lab 2's OTA and lab 1's compensated switch come in
#	through `uses`: the deck holds their references, the build draws their reference layouts.
#	Every corner at once, pre and post, is `zosdlab ref 5` (make datasheet LAB=5 MC=30), too
#	long for CI on two cores; this run's lines are held to the committed datasheet that it
#	wrote: a row whose worst line this run has must give the datasheet's figure, every other
#	line must be no worse than the datasheet's worst. About 430 s of tool CPU. Then the fetched
#	stub: a table of misses, each line saying what to draw. The planted faults:
#	tests/tool/faults.test; the figures against independent checks: benches.test; the
#	capacitor array and the area by hand: layout.test; the pictures: plot.test.

source [file join [file dirname [file normalize [info script]]] .. .. .. tests helpers.tcl]

set lab [::zosdlab::spec::lab 5]
set ref [file join [tmpdir] ref]
file mkdir $ref
foreach f [glob -directory [file join [dict get $lab dir] ref] *] {file copy $f $ref}
lassign [zosdlab -typed -env {PDK nokit} check 5 $ref --corners ss --post] ::rc ::out ::err
set ::lines [tablelines $::out]

test ref-1.0 {check 5 of the reference at ss, pre and post layout, exits 0 with every gating line passing} -body {
    list $::rc [regexp {total: (\d+) of \1 lines pass, (\d+) of \2 rows met, score 100.0 %} $::out]
} -result {0 1}

test ref-1.1 {every simulated row at pre ss and post ss, each once; the layout rows once; sndr_peak unmet} -body {
    set got [lmap l $::lines {list [dict get $l row] [dict get $l stage] [dict get $l corner] [dict get $l status]}]
    set missing {}
    foreach r [::zosdlab::spec::rows $lab] {
	set status pass
	if {[dict get $r check] eq "-"} {
	    set want {{- -}}
	    set status unmet
	} elseif {[dict get $r check] eq "ngspice"} {
	    set want {{pre ss} {post ss}}
	} else {
	    set want {{post -}}
	}
	if {[dict get $r kind] eq "stretch"} {set status miss}
	foreach w $want {
	    if {[llength [lsearch -all -exact $got [list [dict get $r row] {*}$w $status]]] != 1} {
		lappend missing "[dict get $r row] $w $status"
	    }
	}
    }
    list $missing [llength $::lines]
} -result {{} 26}

test ref-1.2 {lab 5's only row in UNMET.md is sndr_peak; the table says why it is no sign-off} -body {
    list [lsearch -all -inline [::zosdlab::spec::unmet] 5/*] \
	[lmap l $::lines {if {[dict get $l status] ne "unmet"} continue; dict get $l row}] \
	[regexp -line {not a sign-off: 1 of the spec's 7 corners, 1 binding rows? unmet$} $::out] [regexp {no layout yet} $::out]
} -result {5/sndr_peak sndr_peak 1 0}

test ref-1.2.1 {after layout: DRC 0, LVS 0 in both tools, the ring closed, the array common-centroid with its dummies; the area printed, over its stretch limit} -body {
    lmap l $::lines {
	if {[dict get $l stage] ne "post" || [dict get $l corner] ne "-"} continue
	list [dict get $l row] [expr {[dict get $l row] eq "area" ? [expr {round([dict get $l measured] / 100.0) * 100}] : [dict get $l measured]}] [dict get $l status]
    }
} -result {{area 36500 miss} {drc 0 pass} {lvs 0 pass} {ring 1 pass} {cap_centroid 0 pass} {cap_sides 0 pass} {cap_dummies 0 pass}}

test ref-1.3 {the other kit in the shell is named once on stderr, never in the table; progress a line a run} -body {
    regexp {runs: (\d+), wall time ([\d.]+) s, tool CPU time ([\d.]+) s} $::err -> runs wall cpu
    list [llength [lsearch -all -exact [split $::err \n] \
	{note: the shell names PDK=nokit; zosdlab runs every tool with PDK=ihp-sg13g2}]] [regexp {nokit} $::out] \
	[expr {[regexp -all -line {^\[\s*\d+/\d+\] } $::err] == $runs}] $runs
} -result {1 0 1 17}

test ref-1.4 {the used blocks: the deck holds lab 2's and lab 1's references once each, the build placed their cells} -body {
    set root [lindex [glob -directory [file join $ref .zosdlab] *] 0]
    set dut [slurp [file join $root dut.spice]]
    set mag [slurp [file join $root build integ.mag]]
    list [regexp -all -line {^\.subckt ota } $dut] [regexp -all -line {^\.subckt sw_comp } $dut] \
	[regexp -all -line {^use ota } $mag] [regexp -all -line {^use sw_comp } $mag]
} -result {1 1 1 2}

# The committed datasheet (labs/5-integrator/datasheet.md, `make datasheet LAB=5 MC=30`: every
# corner, pre and post layout, and 30 Monte Carlo samples at tt) against this run (consistent, in
# tests/helpers.tcl).
set ::sheet [datasheetRows [slurp [file join [dict get $lab dir] datasheet.md]]]

test ref-2.0 {the committed datasheet holds every row, signed off pre and post at every corner with 30 samples, and this run agrees with it} -body {
    set text [slurp [file join [dict get $lab dir] datasheet.md]]
    list [regexp {every corner, pre and post layout} $text] [regexp {30 Monte Carlo samples} $text] \
	[consistent $::lab $::sheet $::lines]
} -result {1 1 {}}

test ref-2.1 {the comparison catches a figure 0.2 % off, a worst line better than this run's, a missing row} -body {
    set k [lsearch -index 0 $::sheet `int_settle`]
    set row [lindex $::sheet $k]
    lassign [lindex $row 3] v unit
    # int_settle's worst is at post ss, which this run holds
    set off [lreplace $::sheet $k $k [lreplace $row 3 3 "[expr {$v * 1.002}] $unit"]]
    # a datasheet worst 5 % better than this run's post ss line, at a corner it does not hold
    set better [lreplace $::sheet $k $k [lreplace [lreplace $row 2 2 "post ff"] 3 3 "[expr {$v * 0.95}] $unit"]]
    list [lindex $row 2] [llength [consistent $::lab $off $::lines]] [llength [consistent $::lab $better $::lines]] \
	[llength [consistent $::lab [lrange $::sheet 0 end-1] $::lines]] [llength [consistent $::lab $::sheet $::lines]]
} -result {{post ss} 1 1 1 0}

# The stub as fetched (its netlist and its layout script: the pins alone), checked before and after
# layout: every gating row misses, each line says what it needs.
set stub [file join [tmpdir] stub]
lassign [zosdlab fetch 5 $stub] frc fout ferr
lassign [zosdlab check 5 $stub --corners tt --post] ::src ::sout ::serr

test ref-3.0 {the fetched stub checks to misses only, exit 1, every line saying what to draw} -body {
    set sl [tablelines $::sout]
    list $frc [lsort [glob -tails -directory $stub *]] \
	[regexp {next: edit them, then  zosdlab check 5 \S+ --corners tt,ss,ff --post$} [string trim $fout]] $::src \
	[lsort -unique [lmap l $sl {dict get $l status}]] \
	[expr {[llength [lsort -unique [lmap l $sl {dict get $l row}]]] == [llength [::zosdlab::spec::rows $lab]]}] \
	[regexp {places no device: nothing to measure\. Needs: lab 2's OTA inside the integrator} $::sout]
} -result {0 {integ.spice integ.tcl} 1 1 {miss unmet} 1 1}

test ref-3.0.1 {the stub's layout: the layout rows miss, the array's rows saying which nets to label and draw} -body {
    set sl [tablelines $::sout]
    list [lmap l $sl {
	if {[dict get $l corner] ne "-" || [dict get $l stage] ne "post"} continue
	list [dict get $l row] [dict get $l status]
    }] [regexp {cap_centroid.*\n.*(cbp|cbn|cap_cmim|MIM)} $::sout]
} -result {{{area miss} {drc miss} {lvs miss} {ring miss} {cap_centroid miss} {cap_sides miss} {cap_dummies miss}} 1}

# What lab 6 reads: export.tcl on this run's results.json, and the committed extracted.tsv
# against the committed datasheet.
set ::json [lindex [glob -directory [file join $ref .zosdlab] */results.json] 0]
proc exported {text} {
    set out {}
    foreach l [split $text \n] {
	if {[regexp {^(\w+)\t(\w+)\t(\S+)$} $l -> f c v] && $f ne "figure"} {dict set out $f $c $v}
    }
    return $out
}
# a line's figure as results.json holds it (the table prints four digits)
package require json
set ::jlines [dict get [lindex [dict get [::json::json2dict [slurp $::json]] checks] 0] lines]
proc line {row stage corner} {
    foreach l $::jlines {
	if {[dict get $l row] eq $row && [dict get $l stage] eq $stage && [dict get $l corner] eq $corner} {
	    return [dict get $l measured]
	}
    }
    error "no line $row $stage $corner"
}

test ref-4.0 {export.tcl writes this run's post-layout figures in SI, its corner and the worst: adc from ota_gain, g1 and e1 from ratio, settle, pm} -body {
    set e [exported [exec tclsh [file join [dict get $lab dir] export.tcl] $::json]]
    set bad {}
    foreach c {ss} {
	foreach {f want} [list adc [expr {pow(10, [line ota_gain post $c] / 20.0)}] g1 [line ratio post $c] \
		e1 [expr {[line ratio post $c] / 0.5 - 1}] settle [expr {[line int_settle post $c] * 1e-9}] pm [line ota_pm post $c]] {
	    set v [dict get $e $f $c]
	    if {abs($v - $want) > 1e-4 * abs($want) + 1e-9} {lappend bad "$f $c: $v, the table $want"}
	}
    }
    # worst, of the one corner: that corner's figure (the committed file's worst lines: ref-4.1)
    foreach f {adc g1 e1 settle pm} {
	if {[dict get $e $f worst] != [dict get $e $f ss]} {lappend bad "$f worst [dict get $e $f worst], not ss's"}
    }
    list [lsort [dict keys $e]] [lsort [dict keys [dict get $e adc]]] $bad
} -result {{adc e1 g1 pm settle} {ss worst} {}}

test ref-4.1 {the committed extracted.tsv: every corner after layout, its worst lines the committed datasheet's worst post figures} -body {
    set e [exported [slurp [file join [dict get $lab dir] extracted.tsv]]]
    set bad {}
    foreach {f row conv} {adc ota_gain db settle int_settle ns pm ota_pm 1} {
	set a [lindex $::sheet [lsearch -index 0 $::sheet `$row`]]
	set v [lindex [lindex $a 3] 0]
	set want [expr {$conv eq "db" ? pow(10, $v / 20.0) : $conv eq "ns" ? $v * 1e-9 : $v}]
	if {[string match post* [lindex $a 2]] && abs([dict get $e $f worst] - $want) > 1e-3 * abs($want)} {
	    lappend bad "$f worst [dict get $e $f worst], the datasheet $want"
	}
    }
    list [lsort [dict keys [dict get $e g1]]] $bad
} -result {{ff ffh fs sf ss ssc tt worst} {}}

test ref-4.2 {export.tcl refuses another lab's results and a post-layout line that did not pass: exit 1, saying why} -body {
    set d [file join [tmpdir] export]
    file mkdir $d
    ::zosdlab::writefile [file join $d lab2.json] {{"lab": 2, "checks": [{"lines": []}]}}
    ::zosdlab::writefile [file join $d miss.json] {{"lab": 5, "checks": [{"lines": [{"row": "ota_gain", "stage": "post",
	"corner": "tt", "measured": 60.0, "status": "miss"}]}]}}
    set out {}
    foreach f {lab2 miss} {
	lappend out [catch {exec tclsh [file join [dict get $lab dir] export.tcl] [file join $d $f.json]} m] \
	    [regexp {is lab 2's results, not lab 5's|ota_gain at tt after layout: miss, no figure to export} $m]
    }
    set out
} -result {1 1 1 1}

if {![info exists ::env(ZOSDLAB_KEEP)]} {file delete -force [tmpdir]}
cleanupTests
