# plot.test --
#
#	The test vehicle's (lab 9) plots, plots/step.gp and plots/thd.gp, as the grader draws
#	them with gnuplot after `zosdlab check 9` on a copy of the reference netlist: a
#	`plot: PATH (CAPTION)` line each at tt, pre; NAME.svg and NAME.png in the bench's run
#	folder; the SVG well-formed; the traces read back from gnuplot's SVG (a <g id="gnuplot_plot_N"> group
#	a plotted series, titled by a <title>, its points the M/L vertices of its <path d=..>)
#	against the data files the benches wrote (thd_spectrum.txt, step.txt) and the run's
#	RESULT lines (stdout.txt); the figures in the titles as %.1f.
source [file join [file dirname [file normalize [info script]]] .. .. .. helpers.tcl]

# the SVG helpers (::svg::)
source [file join $::T(root) tests svg.tcl]
namespace eval ::p5 {}

# === the counting procs on a hand-made SVG (no check needed) =======================

# gnuplot's shape: the border, a data group (a path over two lines, clipped once), the
# key sample in a later group of the same title
set ::p5::hand [join {
    {<?xml version="1.0" encoding="utf-8"  standalone="no"?>}
    {<svg viewBox="0 0 640 400" xmlns="http://www.w3.org/2000/svg" xmlns:xlink="http://www.w3.org/1999/xlink">}
    {<title>Gnuplot</title>}
    {<g id="gnuplot_canvas">}
    {<g fill="none"><path stroke='black'  d='M70.00,36.01 L70.00,346.00 L619.99,346.00 L619.99,36.01 L70.00,36.01 Z  '/></g>}
    {	<g id="gnuplot_plot_1" ><title>s &amp; t</title>}
    {<g fill="none" color="#FFFFFF"></g>}
    {<g fill="none"><path stroke='blue'  d='M100.00,346.00 L110.00,300.00 L120.00,200.00}
    {		L130.00,100.00 L140.00,36.01 M150.00,36.01 L160.00,50.00  '/></g>}
    {	</g>}
    {	<g id="gnuplot_plot_2" ><title>other</title>}
    {<g fill="none"><path stroke='red'  d='M70.00,200.00 L619.99,200.00  '/></g>}
    {	</g>}
    {	<g id="gnuplot_plot_1" ><title>s &amp; t</title>}
    {<g fill="none"><path stroke='blue'  d='M301.80,51.29 L325.43,51.29  '/></g>}
    {	</g>}
    {</g>}
    {</svg>}
} \n]

test plot5-1.0 {counting: the first group of a title, its vertices over subpaths and lines, clip points on the border} -body {
    set t $::p5::hand
    set pts [::svg::trace $t {s & t}]
    list [::svg::wellformed $t] [llength [::svg::subpaths [::svg::group $t {s & t}]]] [llength $pts] \
	[::svg::frame $t] [::svg::inside $pts [::svg::frame $t]] [llength [::svg::trace $t other]] [::svg::trace $t nosuch]
} -result {ok 2 7 {70.0 36.01 619.99 346.0} {4 3} 2 {}}

# just past: the same SVG with one vertex gone, or a tag left open, must not pass
test plot5-1.1 {counting: one vertex missing gives one fewer; an unclosed tag is not well-formed} -body {
    set t [string map {{ L120.00,200.00} {}} $::p5::hand]
    set bad [string map {{<title>other</title>} {<title>other}} $::p5::hand]
    list [llength [::svg::trace $t {s & t}]] [::svg::inside [::svg::trace $t {s & t}] [::svg::frame $t]] \
	[expr {[::svg::wellformed $bad] ne "ok"}] [expr {[::svg::wellformed [string map {&amp; &} $::p5::hand]] ne "ok"}]
} -result {6 {3 3} 1 1}

# the frame above spans -10..200 x -1..1: 1 ns is 2.62 of the terminal's 1/100 px
test plot5-1.2 {expected vertices: one a point inside, none for one on the same 1/100 px, a point outside breaks the run} -body {
    set fr {70.0 36.01 619.99 346.0}
    list [::svg::expect {{0 0} {0.001 0} {1 0} {5 2} {6 0} {6 1e-7} {7 -1} {200 0.5} {200.5 0}} $fr {-10 200} {-1 1}] \
	[::svg::expect {{0 0} {0.002 0} {0.004 0}} $fr {-10 200} {-1 1}] \
	[::svg::expect {{1 0.5} {1 0.5} {1 2} {1 0.5}} $fr {-10 200} {-1 1}]
} -result {4 2 2}

# === lab 9's reference through the grader ==========================================

set ref [file join $::T(vehicle) ref]
set src [file join [tmpdir] ref]
file mkdir $src
foreach f [glob -directory $ref *.spice] {file copy $f $src}
lassign [zosdlab check 9 $src --corners tt] ::rc ::out ::err
# the svg of each plot line, by caption
set ::svgs [dict create]
foreach {- path what} [regexp -all -inline -line {^plot: (\S+) \((.*)\)$} $::out] {dict set ::svgs $what $path}
proc svgof {what} {
    if {![dict exists $::svgs $what]} {error "no plot line for \"$what\" in:\n$::out\n$::err"}
    dict get $::svgs $what
}

test plot5-2.0 {check prints a plot line for step and thd (each sample count: rows thd and thd_64) at tt, pre; svg and png in the bench's tt run folder} -body {
    set caps {{settling at tt, pre} {spectrum at tt, pre}}
    list $::rc [lsort [dict keys $::svgs]] \
	[lmap c $caps {file tail [svgof $c]}] [lmap c $caps {file tail [file dirname [svgof $c]]}] \
	[lmap c $caps {file exists [svgof $c]}] [lmap c $caps {::svg::pngsize [file rootname [svgof $c]].png}]
} -result {0 {{settling at tt, pre} {spectrum at tt, pre} {spectrum at tt, pre, fft=64}} {step.svg thd.svg} {pre-step-tt pre-thd-tt} {1 1} {{640 400} {640 400}}}

test plot5-2.1 {both SVGs are well-formed XML, 640 x 400} -body {
    lmap c {{settling at tt, pre} {spectrum at tt, pre}} {
	set t [::svg::utf8 [svgof $c]]
	list [::svg::wellformed $t] [regexp {viewBox="0 0 640 400"} $t]
    }
} -result {{ok 1} {ok 1}}

test plot5-2.2 {thd.svg: a point a row of thd_spectrum.txt in one line, DC, fund, H2..H9 marked, THD and N, M as the run's} -body {
    set path [svgof {spectrum at tt, pre}]
    set d [file dirname $path]
    set t [::svg::utf8 $path]
    set rows [::svg::rows [file join $d thd_spectrum.txt]]
    regexp {N\s+(\d+)\s+M\s+(\d+)} [slurp [file join $d thd_spectrum.txt]] -> n m
    set fig [::svg::figures $d]
    set thd [format %.1f [dict get $fig thd]]
    set pts [::svg::trace $t {held samples}]
    # the line's x in px grows one bin a point: its first and last at 0 and N/2
    lassign [::svg::frame $t] x0 - x1
    # just past: the same group with its second vertex gone counts one fewer
    regsub {(d=['"]M[-\d.]+,[-\d.]+)\s+L[-\d.]+,[-\d.]+} [::svg::group $t {held samples}] {\1} cut
    list [llength [::svg::subpaths [::svg::group $t {held samples}]]] \
	[expr {[llength $pts] == [llength $rows] ? "ok" : "[llength $pts] points vs [llength $rows] rows"}] \
	[expr {[llength [concat {*}[::svg::subpaths $cut]]] - [llength $rows]}] \
	[expr {abs([lindex $pts 0 0] - $x0) < 0.05 && abs([lindex $pts end 0] - $x1) < 0.05}] \
	[list [dict get $fig thd_n] [dict get $fig thd_m]] [list $n $m] \
	[regexp -all {<use xlink:href=['"]#gpPt5['"] transform=} $t] \
	[lmap l {DC fund H2 H3 H4 H5 H6 H7 H8 H9} {regexp ">$l</" $t}] \
	[regexp ">bench thd, spectrum at tt, pre: THD $thd dBc</" $t] \
	[regexp ">FFT bin \\(N = $n held samples, fundamental in bin $m\\)</" $t]
} -result {1 ok -1 1 {32 1} {32 1} 10 {1 1 1 1 1 1 1 1 1 1} 1 1}

# The bench's phi1d: pulse delay 14 ns, 1 ns rise, 400 ns period: the 50 % points of the
# edges that start the rising (cycle 2) and falling (cycle 3) steps are 814.5 and 1214.5 ns.
# In each step's window (-10..200 ns from its edge e) the rows of step.txt are the trace's
# points, y = 100 (V(cbot,ctop) - f) / |f - s| %: those inside -1..1 are its vertices inside
# the plot area (::svg::expect), the rest of its vertices gnuplot's clip points on the
# area's top and bottom edges. The clocks (in the foot, never clipped) are drawn from the
# first step's window.
test plot5-2.3 {step.svg: each step's rows in its window, the clocks, the band, settle as the run's} -body {
    set path [svgof {settling at tt, pre}]
    set d [file dirname $path]
    set t [::svg::utf8 $path]
    set fr [::svg::frame $t]
    set fig [::svg::figures $d]
    set rows [::svg::rows [file join $d step.txt]]
    set hi [tcl::mathfunc::max {*}[lmap r $rows {lindex $r 5}]]
    set want {}
    set got {}
    set stray 0
    set near 0
    foreach c {2 3} re {{rising step at 81[45] ns} {falling step at 121[45] ns}} {
	lassign [lmap k "e$c s$c f$c" {dict get $fig $k}] e s f
	set pts {}
	set clocks {{} {}}
	foreach r $rows {
	    lassign $r ti vd - p1 - p1d
	    if {$ti < $e - 10e-9 || $ti > $e + 200e-9} continue
	    set x [expr {($ti - $e) * 1e9}]
	    set y [expr {100.0 * ($vd - $f) / abs($f - $s)}]
	    if {abs(abs($y) - 1) < 1e-4} {incr near}
	    lappend pts [list $x $y]
	    lset clocks 0 end+1 [list $x [expr {-0.95 + 0.2 * $p1 / $hi}]]
	    lset clocks 1 end+1 [list $x [expr {-0.7 + 0.2 * $p1d / $hi}]]
	}
	if {$c == 2} {set first $clocks}
	lappend want [::svg::expect $pts $fr {-10 200} {-1 1}]
	if {![regexp ">($re)</" $t -> title]} {lappend got "no \"$re\""; continue}
	set v [::svg::trace $t $title]
	lassign [::svg::inside $v $fr] in on
	lappend got $in
	incr stray [expr {[llength $v] - $in - $on}]
    }
    set cwant [lmap c $first {::svg::expect $c $fr {-10 200} {-1 1}}]
    set cgot [lmap s {{phi1 (logic)} {phi1d (logic)}} {llength [::svg::trace $t $s]}]
    set settle [format %.1f [expr {[dict get $fig settle] * 1e9}]]
    list [lmap c {e2 e3} {format %.2f [expr {[dict get $fig $c] * 1e9}]}] $near \
	[expr {$got eq $want ? "ok" : "$got inside vs $want"}] $stray \
	[expr {$cgot eq $cwant ? "ok" : "$cgot vs $cwant"}] [expr {[lindex $cwant 0] > 1000}] \
	[regexp ">\u00b10.1 % band</" $t] [regexp ">settle $settle ns</" $t] \
	[regexp ">bench step, settling at tt, pre: settle $settle ns</" $t]
} -result {{814.50 1214.50} 0 ok 0 ok 1 1 1 1}

if {![info exists ::env(ZOSDLAB_KEEP)]} {
    file delete -force [tmpdir]
}
cleanupTests
