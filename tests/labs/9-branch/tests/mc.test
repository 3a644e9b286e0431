# mc.test --
#
#	Monte Carlo through `zosdlab check --mc N`: every simulated row gets its tt-mcN line,
#	the samples really differ, the sigma the table prints agrees with the kit's own
#	mismatch figure for the MIM capacitor (an independent, analytic method), and the
#	seeds are fixed: sample k is seeded 1000 + k whatever N, so a second check with
#	--mc 2 gives the first two samples of --mc 8 again, figure for figure, in every bench
#	(and the nominal tt runs too). Two checks: 9 + 3 runs of each bench at tt.

source [file join [file dirname [file normalize [info script]]] .. .. .. helpers.tcl]

set ref [file join $::T(vehicle) ref]
set d [file join [tmpdir] ref]
file mkdir $d
foreach f [glob -directory $ref *.spice] {file copy $f $d}
lassign [zosdlab check 9 $d --mc 8 --corners tt] ::rc8 ::out8 ::err8
lassign [zosdlab check 9 $d --mc 2 --corners tt] ::rc2 ::out2 ::err2

# A check's run root, from its `results: ROOT/results.csv, ...` line.
proc runRoot {out} {
    if {![regexp -line {^results: (\S+)/results\.csv,} $out -> root]} {error "no results line in:\n$out"}
    return $root
}
# The figures (RESULT lines, as the grader reads them) of a check's tt runs before layout,
# sample k's (0: the nominal runs): a dict run -> figures, a run named by its bench and the
# conditions of its row (thd, thd-fft64).
proc sampleFigures {root k} {
    set out {}
    foreach dir [lsort [glob -directory $root -types d pre-*]] {
	if {![regexp {^pre-([a-z_]+)-tt(-mc\d+)?(-.*)?$} [file tail $dir] -> bench mc cond]} continue
	if {$mc ne [expr {$k ? "-mc$k" : ""}]} continue
	dict set out $bench$cond [::zosdlab::check::ngspice::figures $dir]
    }
    return $out
}

test mc-1.0 {--mc 8 at tt: exit 0, a tt-mc8 line for every simulated row, each over 8 samples} -body {
    set rows [lmap r [::zosdlab::spec::rows [::zosdlab::spec::lab 9]] {
	if {[dict get $r check] ne "ngspice"} continue
	dict get $r row
    }]
    set mc [lmap l [tablelines $::out8] {if {[dict get $l corner] ne "tt-mc8"} continue; dict get $l row}]
    list $::rc8 [expr {[lsort $mc] eq [lsort $rows]}] [regexp -all {worst of 8 samples; mean} $::out8] [llength $rows]
} -result [list 0 1 [set n [llength [lmap r [::zosdlab::spec::rows [::zosdlab::spec::lab 9]] {
    if {[dict get $r check] ne "ngspice"} continue; set r}]]] $n]

test mc-1.1 {the samples differ: sigma is not zero} -body {
    regexp {cs_max\s+pre\s+tt-mc8.*\n\s+worst of 8 samples; mean (\S+), sigma (\S+) pF} $::out8 -> mean sigma
    expr {$sigma > 0}
} -result 1

# The kit's cap_cmim mismatch: scale = 1 + N(0, 0.01)/sqrt(W*L/um^2), so a 25.8 x 25.8 um
# Cs has sigma = 1 % / 25.8 = 0.0388 % of its value. With 8 samples the sample sigma
# lies within a factor of 2 of it with a probability above 99 %.
test mc-1.2 {cs sigma agrees with the kit's mismatch figure within a factor of 2} -body {
    regexp {cs_max\s+pre\s+tt-mc8.*\n\s+worst of 8 samples; mean (\S+), sigma (\S+) pF} $::out8 -> mean sigma
    set w 25.8
    foreach l [split [slurp [file join $ref branch.spice]] \n] {
	regexp {^XCS .* w=([\d.]+)u} $l -> w
    }
    set expect [expr {$mean * 0.01 / $w}]
    set ratio [expr {$sigma / $expect}]
    list [expr {$ratio > 0.5 && $ratio < 2.0}] [format %.2f $ratio]
} -match glob -result {1 *}

test mc-1.3 {fixed seeds: --mc 2 gives samples 1 and 2 of --mc 8, and the nominal runs, figure for figure in every bench} -body {
    set r8 [runRoot $::out8]
    set r2 [runRoot $::out2]
    set benches [lsort -unique [lmap r [::zosdlab::spec::rows [::zosdlab::spec::lab 9]] {
	if {[dict get $r check] ne "ngspice"} continue; dict get $r bench}]]
    set bad {}
    foreach k {0 1 2} {
	set a [sampleFigures $r8 $k]
	set b [sampleFigures $r2 $k]
	# every bench's runs (thd twice: the lab's fft and thd_64's), each with figures
	foreach bench [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
	    if {![dict exists $a $bench] || ![dict exists $b $bench] || [dict get $a $bench] ne [dict get $b $bench]
		    || [dict size [dict get $a $bench]] == 0} {lappend bad "sample $k $bench"}
	}
	if {[lsort -unique [lmap x [dict keys $a] {regsub -- {-.*} $x {}}]] ne $benches || [llength [dict keys $a]] <= [llength $benches]} {
	    lappend bad "sample $k: runs [dict keys $a]"
	}
    }
    # the samples are not the nominal run: seeded mismatch moved the figures
    list $::rc2 $bad [expr {[dict get [sampleFigures $r8 1] dc] ne [dict get [sampleFigures $r8 0] dc]}]
} -result {0 {} 1}

if {![info exists ::env(ZOSDLAB_KEEP)]} {file delete -force [tmpdir]}
cleanupTests
