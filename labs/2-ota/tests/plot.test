# plot.test --
#
#	Lab 2's plots, plots/loop.gp, step.gp and noise.gp, as the grader draws them with
#	gnuplot after `zosdlab check 2 --corners tt` on a copy of the reference netlist (one
#	check: its 30 Monte Carlo samples of vos come with it): a `plot: PATH (CAPTION)` line
#	each at tt, pre; NAME.svg and NAME.png in the bench's run folder; the SVG well-formed;
#	every trace read back from gnuplot's SVG point by point against the data file the bench
#	wrote (loop.txt, step.txt, noise.txt) and the marks against the run's RESULT lines
#	(stdout.txt), the figures in the titles and labels as the scripts format them. Then the
#	scripts alone (gnuplot, no simulator) on a run folder without data or figures.
#	The SVG helpers are tests/svg.tcl's (::svg::); here only what multiplot and log axes
#	add (::p2::).
source [file join [file dirname [file normalize [info script]]] .. .. .. tests helpers.tcl]

# the SVG helpers (::svg::)
source [file join $::T(root) tests svg.tcl]

namespace eval ::p2 {}

# ::p2::svg --
#	Results: an SVG file's text (UTF-8) with multiplot's group ids (gnuplot_plot_1a, _1b:
#	a letter a panel) cut to a single plot's (gnuplot_plot_1), so that ::svg::group finds a series
#	by its title in any panel (the scripts' titles are unique across panels).
proc ::p2::svg {path} {
    regsub -all {(id=["']gnuplot_plot_\d+)[a-z]+(["'])} [::svg::utf8 $path] {\1\2} t
    return $t
}

# ::p2::frames --
#	Results: each panel's plot area {x0 y0 x1 y1} in px, top to bottom: the closed
#	five-point borders that span the given x (the key boxes do not), each once (gnuplot
#	draws a border behind and again in front).
proc ::p2::frames {text {x0 70.00} {x1 619.99}} {
    set n {-?[\d.]+}
    set out {}
    foreach {- a b c d} [regexp -all -inline "d=\['\"\]M($n),($n) L\\1,($n) L($n),\\3 L\\4,\\2 L\\1,\\2 Z" $text] {
	if {abs(min($a, $d) - $x0) > 0.005 || abs(max($a, $d) - $x1) > 0.005} continue
	set f [list [expr {min($a, $d)}] [expr {min($b, $c)}] [expr {max($a, $d)}] [expr {max($b, $c)}]]
	if {$f ni $out} {lappend out $f}
    }
    lsort -real -index 1 $out
}

# ::p2::expected --
#	Arguments: data points {x y} in axis units (log10 of the value on a log axis), in
#	plotting order; the frame; the ranges {xmin xmax} and {ymin ymax} (the same units).
#	Results: the vertices {x y} in px that gnuplot's svg terminal draws inside the plot
#	area for them, on its 1/100 px grid, a point that lands where the one before it did
#	left out (as ::svg::expect counts them: the same grid and rules).
proc ::p2::expected {pts frame xr yr} {
    lassign $frame x0 y0 x1 y1
    lassign $xr xmin xmax
    lassign $yr ymin ymax
    set xl [expr {round($x0 * 100)}]
    set xs [expr {(round($x1 * 100) - $xl) / double($xmax - $xmin)}]
    set yl [expr {-round($y1 * 100)}]
    set ys [expr {(round($y1 * 100) - round($y0 * 100)) / double($ymax - $ymin)}]
    set out {}
    set last {}
    foreach p $pts {
	lassign $p x y
	if {$x < $xmin || $x > $xmax || $y <= $ymin || $y >= $ymax} {
	    set last {}
	    continue
	}
	set at [list [expr {entier(floor($xl + ($x - $xmin) * $xs + 0.5))}] \
	    [expr {entier(floor($yl + ($y - $ymin) * $ys + 0.5))}]]
	if {$at ne $last} {lappend out [list [expr {[lindex $at 0] / 100.0}] [expr {-[lindex $at 1] / 100.0}]]}
	set last $at
    }
    return $out
}

# ::p2::px --
#	Results: a point {x y} in axis units as px {x y} in the frame (no rounding).
proc ::p2::px {pt frame xr yr} {
    lassign $frame x0 y0 x1 y1
    lassign $xr xmin xmax
    lassign $yr ymin ymax
    list [expr {$x0 + ([lindex $pt 0] - $xmin) * ($x1 - $x0) / double($xmax - $xmin)}] \
	[expr {$y1 - ([lindex $pt 1] - $ymin) * ($y1 - $y0) / double($ymax - $ymin)}]
}

# ::p2::compare --
#	Arguments: a trace's vertices (::svg::trace), the expected ones (::p2::expected), the
#	frame, a tolerance in px.
#	Results: "ok N" when the vertices are the expected ones in order (N of them), apart
#	from clip points on the frame's border (where the trace leaves or enters the area);
#	else the first that differs.
proc ::p2::compare {verts want frame {tol 0.015}} {
    lassign $frame x0 y0 x1 y1
    set i 0
    set n [llength $want]
    foreach v $verts {
	lassign $v x y
	if {$i < $n} {
	    lassign [lindex $want $i] wx wy
	    if {abs($x - $wx) <= $tol && abs($y - $wy) <= $tol} {
		incr i
		continue
	    }
	}
	set edge [expr {abs($x - $x0) <= 0.005 || abs($x - $x1) <= 0.005 || abs($y - $y0) <= 0.005 || abs($y - $y1) <= 0.005}]
	if {!$edge} {return "vertex {$v} where {[lindex $want $i]} is due (point [expr {$i + 1}] of $n)"}
    }
    if {$i < $n} {return "[expr {$n - $i}] of $n points not drawn, the first {[lindex $want $i]}"}
    return "ok $n"
}

# ::p2::dashed --
#	Results: the vertical dashed lines of an SVG: {x ytop ybottom}, each a path of two
#	vertices with a stroke-dasharray.
proc ::p2::dashed {text} {
    set n {-?[\d.]+}
    set out {}
    foreach {- x ya yb} [regexp -all -inline "<path\[^>\]*stroke-dasharray=\[^>\]*d=\['\"\]M($n),($n) L\\1,($n)\\s*\['\"\]" $text] {
	lappend out [list $x [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
    }
    return $out
}

# ::p2::vline --
#	Results: 1 when one of the vertical lines {x ytop ybottom} stands at x (within tol px)
#	across the frame's height, else 0.
proc ::p2::vline {lines x frame {tol 0.015}} {
    lassign $frame - y0 - y1
    foreach l $lines {
	lassign $l lx ya yb
	if {abs($lx - $x) <= $tol && abs($ya - $y0) <= 0.02 && abs($yb - $y1) <= 0.02} {return 1}
    }
    return 0
}

# ::p2::at --
#	Results: column yc of numeric rows, linear in column xc between the rows about x (the
#	first row at or past x and the one before it); "" outside the rows.
proc ::p2::at {rows xc yc x} {
    set pt ""
    foreach r $rows {
	set t [lindex $r $xc]
	set v [lindex $r $yc]
	if {$pt ne "" && $pt < $x && $t >= $x} {return [expr {$pv + ($x - $pt) * ($v - $pv) / ($t - $pt)}]}
	set pt $t
	set pv $v
    }
    return ""
}

# %.1f, and a frequency or a density to three significant digits as the scripts print them
proc ::p2::f1 {x} {format %.1f $x}
proc ::p2::sig3 {m} {format [expr {$m >= 99.95 ? "%.0f" : $m >= 9.995 ? "%.1f" : "%.2f"}] $m}
proc ::p2::freq {f} {
    foreach {s u} {1e9 GHz 1e6 MHz 1e3 kHz 1 Hz} {
	if {$f >= $s} break
    }
    return "[sig3 [expr {$f / $s}]] $u"
}

# === the helpers on a hand-made SVG of two panels (no check needed) ================

set ::p2::hand [join {
    {<?xml version="1.0" encoding="utf-8"  standalone="no"?>}
    {<svg viewBox="0 0 640 400" xmlns="http://www.w3.org/2000/svg" xmlns:xlink="http://www.w3.org/1999/xlink">}
    {<g id="gnuplot_canvas">}
    {<g fill="none"><path stroke='black'  d='M70.00,36.01 L70.00,188.00 L619.99,188.00 L619.99,36.01 L70.00,36.01 Z  '/></g>}
    {<g fill="none"><path stroke='grey'  d='M521.65,78.39 L521.65,42.09 L614.49,42.09 L614.49,78.39 L521.65,78.39 Z  '/></g>}
    {	<g id="gnuplot_plot_1a" ><title>top</title>}
    {<g fill="none"><path stroke='blue'  d='M70.00,100.00 L200.00,120.00 L300.00,36.01 M400.00,36.01 L500.00,60.00  '/></g>}
    {	</g>}
    {<g fill="none"><path stroke='blue' stroke-dasharray='6.0,3.6'  d='M473.46,187.99 L473.46,36.00  '/></g>}
    {<g fill="none"><path stroke='black'  d='M70.00,36.01 L70.00,188.00 L619.99,188.00 L619.99,36.01 L70.00,36.01 Z  '/></g>}
    {<g fill="none"><path stroke='black'  d='M70.00,206.01 L70.00,346.00 L619.99,346.00 L619.99,206.01 L70.00,206.01 Z  '/></g>}
    {	<g id="gnuplot_plot_1b" ><title>bottom</title>}
    {<g fill="none"><path stroke='red'  d='M70.00,300.00 L619.99,250.00  '/></g>}
    {	</g>}
    {</g>}
    {</svg>}
} \n]

test plot2-1.0 {helpers: the svg procs of tests/svg.tcl; panels' ids cut; two frames, top first; clip points skipped; a dashed line across the top panel} -body {
    set f [file join [tmpdir] hand.svg]
    set h [open $f w]
    fconfigure $h -encoding utf-8
    puts -nonewline $h $::p2::hand
    close $h
    set t [::p2::svg $f]
    lassign [::p2::frames $t] top bottom
    set want {{70.0 100.0} {200.0 120.0} {500.0 60.0}}
    list [llength [info procs ::svg::*]] [::svg::wellformed $t] [::p2::frames $t] \
	[::p2::compare [::svg::trace $t top] $want $top] \
	[::p2::compare [::svg::trace $t top] [lrange $want 0 1] $top] \
	[::p2::compare [::svg::trace $t top] [lreplace $want 1 1 {200.0 120.02}] $top] \
	[::p2::compare [::svg::trace $t bottom] {{70.0 300.0} {619.99 250.0}} $bottom] \
	[::p2::vline [::p2::dashed $t] 473.46 $top] [::p2::vline [::p2::dashed $t] 473.46 $bottom]
} -result {11 ok {{70.0 36.01 619.99 188.0} {70.0 206.01 619.99 346.0}} {ok 3} {vertex {500.00 60.00} where {} is due (point 3 of 2)} {vertex {200.00 120.00} where {200.0 120.02} is due (point 2 of 3)} {ok 2} 1 0}

# the grid: 1 unit of 0..10 over the frame above (550 px) is 54.999 px; a point on the
# border (y = ymin) or past xmax is none, and a repeat on the same 1/100 px is left out
test plot2-1.1 {expected vertices: the terminal's grid, points on the y border and past the x range out, repeats left out} -body {
    ::p2::expected {{0 5} {0.00001 5} {1 5} {1 0} {10 10} {10.5 5} {3 9.99}} {70.0 36.01 619.99 188.0} {0 10} {0 10}
} -result {{70.0 112.0} {125.0 112.0} {235.0 36.16}}

# === lab 2's reference through the grader ==========================================

set ref [file join $::T(root) labs 2-ota ref]
set src [file join [tmpdir] ref]
file mkdir $src
foreach f [glob -directory $ref *.spice] {file copy $f $src}
set ::t0 [clock milliseconds]
lassign [zosdlab check 2 $src --corners tt] ::rc ::out ::err
set ::took [expr {([clock milliseconds] - $::t0) / 1000.0}]
# the svg of each plot line, by caption
set ::svgs [dict create]
foreach {- path what} [regexp -all -inline -line {^plot: (\S+) \((.*)\)$} $::out] {dict set ::svgs $what $path}
proc svgof {what} {
    if {![dict exists $::svgs $what]} {error "no plot line for \"$what\" in:\n$::out\n$::err"}
    dict get $::svgs $what
}
set ::caps {{loop gain at tt, pre} {input noise at tt, pre} {settling at tt, pre}}

test plot2-2.0 {check passes every line at tt and prints a plot line for loop, noise and step at tt, pre; svg and png in the bench's tt run folder} -body {
    list $::rc [regexp {total: (\d+) of \1 lines pass} $::out] [lsort [dict keys $::svgs]] \
	[lmap c $::caps {file tail [svgof $c]}] [lmap c $::caps {file tail [file dirname [svgof $c]]}] \
	[lmap c $::caps {file exists [svgof $c]}] [lmap c $::caps {::svg::pngsize [file rootname [svgof $c]].png}]
} -result {0 1 {{input noise at tt, pre} {loop gain at tt, pre} {settling at tt, pre}} {loop.svg noise.svg step.svg} {pre-loop-tt pre-noise-tt pre-step-tt} {1 1 1} {{640 400} {640 400} {640 400}}}

test plot2-2.1 {the three SVGs are well-formed XML, 640 x 400; loop and step two panels, noise one} -body {
    lmap c $::caps {
	set t [::p2::svg [svgof $c]]
	list [::svg::wellformed $t] [regexp {viewBox="0 0 640 400"} $t] [llength [::p2::frames $t]]
    }
} -result {{ok 1 2} {ok 1 1} {ok 1 2}}

# loop.txt: freq DM_dB, freq DM_phase, freq CM_dB, freq CM_phase (the bench's header), 1 kHz
# .. 1 GHz on a log axis; the dB range in steps of 20 about the data (at least -20..20),
# the phase's in steps of 45 (at least -225..45), as loop.gp sets them. Every row a vertex
# of its trace, none clipped; fc and cm_fc dashed across both panels, each margin a bar
# from -180 deg up to -180 + pm: the phase at the crossing, which the data give there too
# (pm = 180 + phase, the bench's convention).
test plot2-2.2 {loop.svg: each loop's magnitude and phase a vertex a row of loop.txt; fc and cm_fc marked in both panels; pm and cm_pm bars end on the phase traces; figures as the run's} -body {
    set path [svgof {loop gain at tt, pre}]
    set d [file dirname $path]
    set t [::p2::svg $path]
    lassign [::p2::frames $t] top bottom
    set fig [::svg::figures $d]
    set rows [::svg::rows [file join $d loop.txt]]
    set col {}
    foreach c {1 3 5 7} {
	lappend col [lmap r $rows {lindex $r $c}]
    }
    set lo [tcl::mathfunc::min {*}[lindex $col 0] {*}[lindex $col 2]]
    set hi [tcl::mathfunc::max {*}[lindex $col 0] {*}[lindex $col 2]]
    set dbr [list [expr {min(-20, 20 * floor($lo / 20.0))}] [expr {max(20, 20 * ceil($hi / 20.0))}]]
    set lo [tcl::mathfunc::min {*}[lindex $col 1] {*}[lindex $col 3]]
    set hi [tcl::mathfunc::max {*}[lindex $col 1] {*}[lindex $col 3]]
    set phr [list [expr {min(-225, 45 * floor($lo / 45.0))}] [expr {max(45, 45 * ceil($hi / 45.0))}]]
    set xr {3 9}
    set traces {}
    foreach title {{DM loop} {DM phase} {CM loop} {CM phase}} c {1 3 5 7} fr [list $top $bottom $top $bottom] \
	    yr [list $dbr $phr $dbr $phr] {
	set pts [lmap r $rows {list [expr {log10([lindex $r [expr {$c - 1}]])}] [lindex $r $c]}]
	lappend traces [::p2::compare [::svg::trace $t $title] [::p2::expected $pts $fr $xr $yr] $fr]
    }
    # the marks: dashed lines at fc and cm_fc in each panel; the margin bars (a path of
    # three subpaths: two caps and the bar from -180 deg to the phase at the crossing)
    set lines [::p2::dashed $t]
    set marks {}
    set bars {}
    foreach f {fc cm_fc} p {pm cm_pm} c {3 7} {
	set x [lindex [::p2::px [list [expr {log10([dict get $fig $f])}] 0] $top $xr $dbr] 0]
	lappend marks [::p2::vline $lines $x $top] [::p2::vline $lines $x $bottom]
	set ph [::p2::at $rows [expr {$c - 1}] $c [dict get $fig $f]]
	lassign [::p2::px [list 0 -180] $bottom $xr $phr] - yb
	lassign [::p2::px [list 0 [expr {-180 + [dict get $fig $p]}]] $bottom $xr $phr] - yt
	lassign [::p2::px [list 0 $ph] $bottom $xr $phr] - yd
	set hit 0
	foreach sp [::svg::subpaths $t] {
	    if {[llength $sp] != 2} continue
	    lassign $sp a b
	    if {abs([lindex $a 0] - $x) <= 0.015 && abs([lindex $b 0] - $x) <= 0.015
		    && abs([lindex $a 1] - $yb) <= 0.015 && abs([lindex $b 1] - $yt) <= 0.015} {set hit 1}
	}
	lappend bars $hit [expr {abs($yd - $yt) < 0.05}]
    }
    set pm [::p2::f1 [dict get $fig pm]]
    set cpm [::p2::f1 [dict get $fig cm_pm]]
    list $dbr $phr $traces $marks $bars \
	[regexp ">bench loop, loop gain at tt, pre: pm $pm deg, cm_pm $cpm deg</" $t] \
	[regexp ">pm $pm deg</" $t] [regexp ">cm_pm $cpm deg</" $t] \
	[regexp ">fc [::p2::freq [dict get $fig fc]]</" $t] [regexp ">cm_fc [::p2::freq [dict get $fig cm_fc]]</" $t]
} -result {{-60.0 80.0} {-270.0 45} {{ok 241} {ok 241} {ok 241} {ok 241}} {1 1 1 1} {1 1 1 1} 1 1 1 1 1}

# noise.txt: freq, density (V/rtHz), 150 Hz..10.6 MHz; drawn in nV/rtHz, log-log, x
# 150 Hz..10 MHz (the last row past it: a clip point on the right border), y whole
# decades about the data in range and the marks. The rings at 1 kHz and 10 MHz (gpPt5,
# gnuplot's ring) at noise_1k and noise_th, which the data's density matches there; the
# floor dashed across; the band's rectangle (a polygon, its fill #2e8b57) over 150 Hz..10 kHz.
test plot2-2.3 {noise.svg: the density a vertex a row of noise.txt in 150 Hz..10 MHz; rings at noise_1k and noise_th on the trace; the floor; the band; figures as the run's} -body {
    set path [svgof {input noise at tt, pre}]
    set d [file dirname $path]
    set t [::p2::svg $path]
    lassign [::p2::frames $t] fr
    set fig [::svg::figures $d]
    set rows [::svg::rows [file join $d noise.txt]]
    set in [lmap r $rows {expr {[lindex $r 0] >= 150 && [lindex $r 0] <= 1e7 ? [lindex $r 1] * 1e9 : [continue]}}]
    set n1 [expr {[dict get $fig noise_1k] * 1e9}]
    set nt [expr {[dict get $fig noise_th] * 1e9}]
    set lo [tcl::mathfunc::min {*}$in $n1 $nt]
    set hi [tcl::mathfunc::max {*}$in $n1 $nt]
    set yr [list [expr {floor(log10($lo) - 0.05)}] [expr {ceil(log10($hi) + 0.05)}]]
    set xr [list [expr {log10(150)}] 7.0]
    set pts [lmap r $rows {list [expr {log10([lindex $r 0])}] [expr {log10([lindex $r 1] * 1e9)}]}]
    set trace [::p2::compare [::svg::trace $t {input-referred density}] [::p2::expected $pts $fr $xr $yr] $fr]
    # the rings: <use xlink:href='#gpPt5' transform='translate(X,Y) ...'>
    set rings [lmap {- x y} [regexp -all -inline {<use xlink:href=['"]#gpPt5['"] transform=['"]translate\(([-\d.]+),([-\d.]+)\)} $t] {list $x $y}]
    set marks {}
    set ontrace {}
    foreach f {1e3 1e7} v [list $n1 $nt] {
	lassign [::p2::px [list [expr {log10($f)}] [expr {log10($v)}]] $fr $xr $yr] x y
	set hit 0
	foreach r $rings {
	    if {abs([lindex $r 0] - $x) <= 0.015 && abs([lindex $r 1] - $y) <= 0.015} {set hit 1}
	}
	lappend marks $hit
	# the data's density there, log-log between its rows: within 1 % of the figure
	set rl [lmap r $rows {list [expr {log10([lindex $r 0])}] [expr {log10([lindex $r 1] * 1e9)}]}]
	set dv [expr {10 ** [::p2::at $rl 0 1 [expr {log10($f)}]]}]
	lappend ontrace [expr {abs($dv / $v - 1) < 0.01}]
    }
    # the floor: a dashed line across at noise_th; the band: a filled path over x 150 Hz..10 kHz
    lassign [::p2::px [list [expr {log10(1e4)}] [expr {log10($nt)}]] $fr $xr $yr] xb yf
    set n {-?[\d.]+}
    set floor 0
    foreach {- x0 y0 x1 y1} [regexp -all -inline "stroke-dasharray=\[^>\]*d=\['\"\]M($n),($n) L($n),\\2\\s*\['\"\]" $t] {
	if {abs($y0 - $yf) <= 0.015 && abs(min($x0, $x1) - 70) < 0.02 && abs(max($x0, $x1) - 619.99) < 0.02} {set floor 1}
    }
    set band 0
    foreach {- pts} [regexp -all -inline {<polygon fill = 'rgb\( 46, 139,  87\)'[^>]*points = '([^']*)'} $t] {
	lassign [lmap p [split [string trim $pts] " "] {split $p ,}] a b c e
	lassign $fr x0 y0 x1 y1
	if {abs([lindex $a 0] - $x0) <= 0.015 && abs([lindex $b 0] - $xb) <= 0.015 && abs([lindex $c 0] - $xb) <= 0.015
		&& abs([lindex $a 1] - $y1) <= 0.015 && abs([lindex $c 1] - $y0) <= 0.015} {set band 1}
    }
    set uv [format %.2f [expr {[dict get $fig noise] * 1e6}]]
    list $yr [expr {[llength $rows] - [llength $in]}] $trace $marks $ontrace [llength $rings] $floor $band \
	[regexp ">bench noise, input noise at tt, pre: noise $uv uV rms</" $t] \
	[regexp ">150 Hz..10 kHz: $uv uV rms</" $t] \
	[regexp ">noise_1k [::p2::sig3 $n1] nV/\u221aHz</" $t] [regexp ">noise_th [::p2::sig3 $nt] nV/\u221aHz</" $t]
} -result {{1.0 3.0} 1 {ok 97} {1 1} {1 1} 3 1 1 1 1 1 1}

# step.txt: time vod, time drive (v(bp) - v(bn)). As step.gp: the edges where the drive
# crosses 0 after 50 ns (the bench's 100.5 and 400.5 ns), a step's start and final value
# vod 1.5 ns before its edge and 298.5 ns after it, linear between rows -- the bench's own
# v0, v1, v2 (its meas lines in stdout.txt). Top panel: vod in a window of -10..290 ns
# from each edge, y -0.6..0.6 V or wider in 0.2 V steps to hold the data; bottom: vod -
# final in % of the step, -1..1 (clipped: its clip points on the top and bottom edges).
# The settle line where the slower step last leaves the 0.1 % band.
test plot2-2.4 {step.svg: vod and the ideal step each a vertex a row of step.txt in each edge's window; the error in % likewise inside -1..1; settle where a step last leaves the band; figures as the run's} -body {
    set path [svgof {settling at tt, pre}]
    set d [file dirname $path]
    set t [::p2::svg $path]
    lassign [::p2::frames $t] top bottom
    set fig [::svg::figures $d]
    set rows [::svg::rows [file join $d step.txt]]
    set meas {}
    foreach k {v0 v1 v2} {
	regexp -line "^$k\\s+=\\s+(\\S+)" [slurp [file join $d stdout.txt]] -> v
	lappend meas $v
    }
    # the edges, start and final values
    set edges {}
    set pt -1.0
    set pd 0.0
    foreach r $rows {
	lassign $r - - t3 d4
	if {$t3 > 50e-9 && (($pd < 0 && $d4 >= 0 && [llength $edges] == 0) || ($pd > 0 && $d4 <= 0 && [llength $edges] == 1))} {
	    lappend edges [expr {$pt - $pd * ($t3 - $pt) / ($d4 - $pd)}]
	}
	set pt $t3
	set pd $d4
    }
    set sf [lmap e $edges {list [::p2::at $rows 0 1 [expr {$e - 1.5e-9}]] [::p2::at $rows 0 1 [expr {$e + 298.5e-9}]]}]
    set vs [lmap r $rows {lindex $r 1}]
    set vlo [tcl::mathfunc::min {*}$vs]
    set vhi [tcl::mathfunc::max {*}$vs]
    set yr [list [expr {$vlo < -0.6 ? 0.2 * floor($vlo / 0.2) : -0.6}] [expr {$vhi > 0.6 ? 0.2 * ceil($vhi / 0.2) : 0.6}]]
    set xr {-10 290}
    set traces {}
    set last 0
    foreach e $edges p $sf name {rising falling} {
	lassign $p s f
	set win [lmap r $rows {expr {[lindex $r 0] >= $e - 10e-9 && [lindex $r 0] <= $e + 290e-9 ? $r : [continue]}}]
	set vod [lmap r $win {list [expr {([lindex $r 0] - $e) * 1e9}] [lindex $r 1]}]
	set drv [lmap r $win {list [expr {([lindex $r 2] - $e) * 1e9}] [expr {[lindex $r 3] / 2}]}]
	set err [lmap r $win {list [expr {([lindex $r 0] - $e) * 1e9}] [expr {100.0 * ([lindex $r 1] - $f) / abs($f - $s)}]}]
	lappend traces [::p2::compare [::svg::trace $t "$name step"] [::p2::expected $vod $top $xr $yr] $top] \
	    [::p2::compare [::svg::trace $t "$name, % of step"] [::p2::expected $err $bottom $xr {-1 1}] $bottom]
	if {$name eq "rising"} {
	    lappend traces [::p2::compare [::svg::trace $t "drive \u00d7 Cs/Ci"] [::p2::expected $drv $top $xr $yr] $top]
	}
	# the last time the step is outside the band, from the edge (linear between rows)
	set px ""
	foreach q $err {
	    lassign $q x y
	    if {$px ne "" && $x > 0 && abs($py) > 0.1 && abs($y) <= 0.1} {
		set last [expr {max($last, $px + (abs($py) - 0.1) * ($x - $px) / (abs($py) - abs($y)))}]
	    }
	    lassign $q px py
	}
    }
    set st [expr {[dict get $fig settle] * 1e9}]
    set lines [::p2::dashed $t]
    set xs [lindex [::p2::px [list $st 0] $top $xr $yr] 0]
    set settle [::p2::f1 $st]
    set slew [::p2::f1 [expr {[dict get $fig slew] * 1e-6}]]
    list [lmap e $edges {format %.3f [expr {$e * 1e9}]}] \
	[expr {abs([lindex $sf 0 0] - [lindex $meas 0]) < 1e-6 && abs([lindex $sf 0 1] - [lindex $meas 1]) < 1e-6
	    && abs([lindex $sf 1 0] - [lindex $meas 1]) < 1e-6 && abs([lindex $sf 1 1] - [lindex $meas 2]) < 1e-6}] \
	$yr [lmap x $traces {expr {[lindex $x 0] eq "ok" ? "ok" : $x}}] [expr {abs($last - $st) < 0.05 ? "ok" : "$last ns vs settle $st"}] \
	[::p2::vline $lines $xs $top] [::p2::vline $lines $xs $bottom] \
	[regexp ">\u00b10.1 % band</" $t] [regexp ">settle $settle ns</" $t] \
	[regexp ">bench step, settling at tt, pre: slew $slew V/us, settle $settle ns</" $t]
} -result {{100.500 400.500} 1 {-1.6 1.6} {ok ok ok ok ok} ok 1 1 1 1 1}

# === the scripts alone: no data, no figures ========================================

# each script as the grader runs it (::zosdlab::plot::job's command) in a run folder of its
# bench without data or stdout.txt, then in one with the data and no RESULT lines
proc drawIn {name rundir} {
    set lab [::zosdlab::spec::lab 2]
    set plot [lsearch -inline -index 1 [lmap p [::zosdlab::plot::scripts $lab] {list $p [dict get $p name]}] $name]
    set job [::zosdlab::plot::job [lindex $plot 0] $rundir pre tt [file join [file dirname $rundir] plot-$name-[file tail $rundir]] "$name here"]
    set here [pwd]
    cd [dict get $job dir]
    set rc [catch {exec {*}[dict get $job cmd] 2>@1} msg]
    cd $here
    list $rc [file exists [file join $rundir $name.svg]] [file exists [file join $rundir $name.png]] \
	[expr {$rc ? $msg : [::svg::wellformed [::p2::svg [file join $rundir $name.svg]]]}]
}

test plot2-3.0 {without its data file each script draws empty panels that say so, the title without figures} -body {
    set out {}
    foreach {name file title} {loop loop.txt {no pm, no cm_pm} noise noise.txt {no noise} step step.txt {no slew, no settle}} {
	set d [file join [tmpdir] empty pre-$name-tt]
	file mkdir $d
	set r [drawIn $name $d]
	set t [::p2::svg [file join $d $name.svg]]
	lappend out [list {*}$r [regexp ">no $file in this run</" $t] [regexp ">bench $name, $name here: $title</" $t]]
    }
    set out
} -result {{0 1 1 ok 1 1} {0 1 1 ok 1 1} {0 1 1 ok 1 1}}

test plot2-3.1 {with the data and no RESULT lines: the traces, no marks, the title without figures} -body {
    set out {}
    foreach {name file traces title} {
	loop loop.txt {{DM loop} {CM loop} {DM phase} {CM phase}} {no pm, no cm_pm}
	noise noise.txt {{input-referred density}} {no noise}
	step step.txt {{rising step} {falling step} {rising, % of step} {falling, % of step}} {no slew, no settle}
    } {
	set d [file join [tmpdir] bare pre-$name-tt]
	file mkdir $d
	set cap [dict get {loop {loop gain} noise {input noise} step settling} $name]
	file copy -force [file join [file dirname [svgof "$cap at tt, pre"]] $file] $d
	set r [drawIn $name $d]
	set t [::p2::svg [file join $d $name.svg]]
	lappend out [list {*}$r [lmap s $traces {expr {[llength [::svg::trace $t $s]] > 50}}] \
	    [llength [::p2::dashed $t]] [regexp {<use xlink:href=['"]#gpPt5['"] transform=} $t] [regexp ">bench $name, $name here: $title</" $t]]
    }
    set out
} -result {{0 1 1 ok {1 1 1 1} 0 0 1} {0 1 1 ok 1 0 0 1} {0 1 1 ok {1 1 1 1} 0 0 1}}

puts "plot.test: zosdlab check 2 --corners tt took $::took s"
if {![info exists ::env(ZOSDLAB_KEEP)]} {
    file delete -force [tmpdir]
}
cleanupTests
