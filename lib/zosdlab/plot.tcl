# plot.tcl --
#
#	Plots where a picture beats a number: small self-contained SVG files, the SVG text
#	written here (no plotting library, nothing to install). After a check, the benches
#	named in a lab's `plots` setting (lab.tsv) are drawn from the files they left in
#	their tt run folders:
#	  step  step.txt (wrdata: time vd, time phi1, time phi1d, time tgt)  -> step.svg
#	  thd   thd_spectrum.txt (bin dBc, '#' header "N n M m")             -> thd.svg
#	Glossary: series = {label xs ys}; a mark = {x y label}; a band = {lo hi label} (in y);
#	a vline = {x label}.

namespace eval ::zosdlab::plot {
    variable W 640		;# the picture, px
    variable H 400
    variable box {70 36 20 48}	;# plot area margins: left top right bottom, px
    variable colours {#1f5fbf #c0392b #7f7f7f #e08a1e #2e8b57 #8e44ad}
    variable what {step settling thd spectrum}	;# plotted benches and their captions
}

# ::zosdlab::plot::svg --
#	Writes a line plot as an SVG file: axes, ticks, a polyline per series (in its
#	order, clipped to the plot area) and a legend.
#	Arguments: the file path, title, x and y axis labels, the series (a list of
#	{label xs ys}), and options -xrange {lo hi} and -yrange {lo hi} (default: the
#	data's, widened to round ticks), -bands, -vlines and -marks (see the glossary),
#	-legend {fx fy}: the legend's top right corner, in fractions of the plot area
#	from its top left (default {1 0}).
#	Results: the path.
proc ::zosdlab::plot::svg {path title xlabel ylabel series args} {
    variable W
    variable H
    variable box
    set o [dict merge {-xrange {} -yrange {} -bands {} -vlines {} -marks {} -legend {1 0}} $args]
    lassign $box l t r b
    set pw [expr {$W - $l - $r}]
    set ph [expr {$H - $t - $b}]
    foreach a {x y} i {1 2} {
	set vals [concat {*}[lmap s $series {lindex $s $i}]]
	lassign [Ticks [dict get $o -${a}range] $vals] ${a}0 ${a}1 ${a}ticks
    }
    # data to px; y grows downwards in SVG
    set X [list apply {{x0 x1 l pw x} {expr {$l + double($x - $x0) * $pw / ($x1 - $x0)}}} $x0 $x1 $l $pw]
    set Y [list apply {{y0 y1 t ph y} {expr {$t + double($y1 - $y) * $ph / ($y1 - $y0)}}} $y0 $y1 $t $ph]
    set s "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$W\" height=\"$H\" viewBox=\"0 0 $W $H\"\
	font-family=\"sans-serif\" font-size=\"12\">\n"
    append s "<rect width=\"$W\" height=\"$H\" fill=\"white\"/>\n"
    append s "<defs><clipPath id=\"area\">\
	<rect x=\"$l\" y=\"$t\" width=\"$pw\" height=\"$ph\"/></clipPath></defs>\n"
    append s [Text [expr {$W / 2}] 22 $title "text-anchor=\"middle\" font-size=\"14\""]
    foreach band [dict get $o -bands] {
	lassign $band lo hi
	set ya [{*}$Y [expr {min($hi, $y1)}]]
	set yb [{*}$Y [expr {max($lo, $y0)}]]
	append s [format {<rect x="%d" y="%.1f" width="%d" height="%.1f" fill="#2e8b57" fill-opacity="0.18"/>} \
	    $l $ya $pw [expr {$yb - $ya}]] \n
    }
    # ticks with a light grid, then the frame over them
    foreach v $xticks {
	set px [format %.1f [{*}$X $v]]
	append s "<line x1=\"$px\" y1=\"$t\" x2=\"$px\" y2=\"[expr {$t + $ph + 4}]\" stroke=\"#e4e4e4\"/>\n"
	append s [Text $px [expr {$t + $ph + 17}] $v {text-anchor="middle"}]
    }
    foreach v $yticks {
	set py [format %.1f [{*}$Y $v]]
	append s "<line x1=\"[expr {$l - 4}]\" y1=\"$py\" x2=\"[expr {$l + $pw}]\" y2=\"$py\" stroke=\"#e4e4e4\"/>\n"
	append s [Text [expr {$l - 7}] [expr {$py + 4}] $v {text-anchor="end"}]
    }
    append s "<rect x=\"$l\" y=\"$t\" width=\"$pw\" height=\"$ph\" fill=\"none\" stroke=\"black\"/>\n"
    append s [Text [expr {$l + $pw / 2}] [expr {$H - 10}] $xlabel {text-anchor="middle"}]
    set my [expr {$t + $ph / 2}]
    append s [Text 16 $my $ylabel "text-anchor=\"middle\" transform=\"rotate(-90 16 $my)\""]
    foreach vl [dict get $o -vlines] {
	lassign $vl x label
	set px [format %.1f [{*}$X $x]]
	append s "<line x1=\"$px\" y1=\"$t\" x2=\"$px\" y2=\"[expr {$t + $ph}]\"\
	    stroke=\"black\" stroke-dasharray=\"5 3\"/>\n"
	append s [Text [expr {$px + 4}] [expr {$t + $ph - 6}] $label {}]
    }
    set k 0
    foreach ser $series {
	lassign $ser label xs ys
	set pts [lmap x $xs y $ys {format %.1f,%.1f [{*}$X $x] [{*}$Y $y]}]
	append s "<polyline fill=\"none\" stroke=\"[Colour $k]\" stroke-width=\"1.5\"\
	    clip-path=\"url(#area)\" points=\"[join $pts]\"/>\n"
	incr k
    }
    # marks: a ring and a label, a label left out where it would overprint the last one
    set last -1e9
    foreach m [dict get $o -marks] {
	lassign $m x y label
	set px [{*}$X $x]
	set py [{*}$Y [expr {min(max($y, $y0), $y1)}]]
	append s [format {<circle cx="%.1f" cy="%.1f" r="4" fill="none" stroke="black"/>} $px $py] \n
	if {$px - $last < 16} continue
	append s [Text [format %.1f $px] [format %.1f [expr {$py - 8}]] $label {text-anchor="middle" font-size="11"}]
	set last $px
    }
    # legend: series, then bands
    set entries [lmap ser $series {list line [lindex $ser 0]}]
    foreach band [dict get $o -bands] {lappend entries [list band [lindex $band 2]]}
    set lw [expr {36 + 7 * [tcl::mathfunc::max 0 {*}[lmap e $entries {string length [lindex $e 1]}]]}]
    lassign [dict get $o -legend] fx fy
    set lx [expr {$l + $fx * $pw - $lw - 6}]
    set ly [expr {$t + $fy * $ph}]
    append s "<rect x=\"$lx\" y=\"[expr {$ly + 6}]\" width=\"$lw\" height=\"[expr {18 * [llength $entries] + 6}]\"\
	fill=\"white\" fill-opacity=\"0.85\" stroke=\"#bbbbbb\"/>\n"
    set k 0
    foreach e $entries {
	set ey [expr {$ly + 20 + 18 * $k}]
	if {[lindex $e 0] eq "line"} {
	    append s "<line x1=\"[expr {$lx + 6}]\" y1=\"$ey\" x2=\"[expr {$lx + 26}]\" y2=\"$ey\"\
		stroke=\"[Colour $k]\" stroke-width=\"2\"/>\n"
	} else {
	    append s "<rect x=\"[expr {$lx + 6}]\" y=\"[expr {$ey - 5}]\" width=\"20\" height=\"10\"\
		fill=\"#2e8b57\" fill-opacity=\"0.18\"/>\n"
	}
	append s [Text [expr {$lx + 32}] [expr {$ey + 4}] [lindex $e 1] {}]
	incr k
    }
    append s "</svg>\n"
    set f [open $path w]
    fconfigure $f -encoding utf-8	;# SVG without an XML declaration is UTF-8
    puts -nonewline $f $s
    close $f
    return $path
}

# The colour of series k; they repeat after the last.
proc ::zosdlab::plot::Colour {k} {
    variable colours
    lindex $colours [expr {$k % [llength $colours]}]
}

# A text element, its content escaped.
proc ::zosdlab::plot::Text {x y text attrs} {
    set text [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
    return "<text x=\"$x\" y=\"$y\" $attrs>$text</text>\n"
}

# An axis: the given range {lo hi}, or the values' widened to round numbers; ticks at
# 1, 2 or 5 x 10^k, about five intervals. Results: {lo hi ticks}.
proc ::zosdlab::plot::Ticks {range vals} {
    if {[llength $range] == 2} {
	lassign $range lo hi
    } else {
	set lo [tcl::mathfunc::min {*}$vals]
	set hi [tcl::mathfunc::max {*}$vals]
    }
    if {$hi <= $lo} {
	set d [expr {$lo == 0 ? 1.0 : 0.1 * abs($lo)}]
	set lo [expr {$lo - $d}]
	set hi [expr {$hi + $d}]
    }
    set raw [expr {($hi - $lo) / 5.0}]
    set p [expr {10.0 ** floor(log10($raw))}]
    foreach m {1 2 5 10} {if {$m * $p >= $raw * 0.999} break}
    set step [expr {$m * $p}]
    if {[llength $range] != 2} {
	set lo [expr {floor($lo / $step + 1e-9) * $step}]
	set hi [expr {ceil($hi / $step - 1e-9) * $step}]
    }
    set ticks {}
    for {set i [expr {int(ceil($lo / $step - 1e-9))}]} {$i <= int(floor($hi / $step + 1e-9))} {incr i} {
	lappend ticks [format %g [expr {$i * $step}]]
    }
    list $lo $hi $ticks
}

# The numbers of a whitespace-separated text file, a list a line; '#' lines skipped.
proc ::zosdlab::plot::Rows {path} {
    set f [open $path r]
    set rows {}
    while {[gets $f line] >= 0} {
	if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
	lappend rows [regexp -all -inline {\S+} $line]
    }
    close $f
    return $rows
}

# A series without the points inside its flat stretches (a clock is flat but for its edges).
proc ::zosdlab::plot::Flat {label xs ys} {
    set keep {}
    foreach x $xs y $ys yp [list {} {*}[lrange $ys 0 end-1]] yn [lrange $ys 1 end] {
	if {$yp == $y && $yn == $y && $yn ne ""} continue
	lappend keep $x $y
    }
    list $label [lmap {x y} $keep {set x}] [lmap {x y} $keep {set y}]
}

# ::zosdlab::plot::step --
#	Arguments: a run folder of bench step, the svg path, a caption.
#	Draws each 0.5 V step's tracking from its phi1d rising edge to just after phi1
#	falls: V(cbot,ctop) minus its value at the end of tracking, in % of the step, the
#	+-0.1 % settling band, phi1 and phi1d (scaled into the foot of the plot), and the
#	bench's settle. Results: the svg path, or "" when the run left no step.txt.
proc ::zosdlab::plot::step {rundir svg caption} {
    set data [file join $rundir step.txt]
    if {![file exists $data]} {return ""}
    set rows [Rows $data]
    foreach {v i} {t 0 vd 1 p1 3 p1d 5 tgt 7} {set $v [lmap r $rows {lindex $r $i}]}
    set n [llength $t]
    set hi [tcl::mathfunc::max {*}$p1d]
    set series {}
    set clocks {}
    for {set i 1} {$i < $n} {incr i} {
	if {!([lindex $p1d $i-1] < $hi / 2 && [lindex $p1d $i] >= $hi / 2)} continue
	# the phi1d edge, interpolated; tracking ends where phi1 falls (S2 opens first)
	lassign [lrange $t $i-1 $i] ta tb
	lassign [lrange $p1d $i-1 $i] pa pb
	set edge [expr {$ta + ($hi / 2 - $pa) * ($tb - $ta) / ($pb - $pa)}]
	for {set j $i} {$j < $n && [lindex $p1 $j] >= $hi / 2} {incr j} {}
	if {$j >= $n} break
	set target [lindex $tgt $j-1]
	set size [expr {$target - [lindex $vd $i]}]
	# the bench's 0.5 V steps, not cycle 0 charging Cs from the op point
	if {abs($size) < 0.25} continue
	set xs {}
	set ys {}
	set cs {}
	# the rows from 10 ns before the edge to 200 ns after it
	for {set k $i} {$k > 0 && [lindex $t $k-1] >= $edge - 10e-9} {incr k -1} {}
	for {} {$k < $n && [lindex $t $k] <= $edge + 200e-9} {incr k} {
	    lappend xs [expr {([lindex $t $k] - $edge) * 1e9}]
	    lappend ys [expr {100.0 * ([lindex $vd $k] - $target) / abs($size)}]
	    lappend cs [lindex $p1 $k] [lindex $p1d $k]
	}
	set label "[expr {$size > 0 ? "rising" : "falling"}] step at [format %.0f [expr {$edge * 1e9}]] ns"
	lappend series [list $label $xs $ys]
	if {$clocks eq ""} {set clocks [list $xs $cs]}
    }
    if {![llength $series]} {return ""}
    # the clocks as logic traces in the foot: phi1 at -0.95..-0.75 %, phi1d above it
    lassign $clocks xs cs
    lappend series [Flat "phi1 (logic)" $xs [lmap {a b} $cs {expr {-0.95 + 0.2 * $a / $hi}}]]
    lappend series [Flat "phi1d (logic)" $xs [lmap {a b} $cs {expr {-0.7 + 0.2 * $b / $hi}}]]
    set res [::zosdlab::grade::Result $rundir]	;# read once, shared with the table
    set vl {}
    set title "bench step, $caption"
    if {[dict exists $res settle]} {
	set ns [format %.1f [expr {[dict get $res settle] * 1e9}]]
	lappend vl [list $ns "settle $ns ns"]
	append title ": settle $ns ns"
    }
    svg $svg $title "time from the phi1d rising edge, ns" "V(cbot,ctop) - final value, % of step" $series \
	-xrange {-10 200} -yrange {-1 1} -bands [list [list -0.1 0.1 "\u00b10.1 % band"]] -vlines $vl -legend {0.8 0}
}

# ::zosdlab::plot::thd --
#	Arguments: a run folder of bench thd, the svg path, a caption.
#	Draws the spectrum of the held samples in dBc with DC, the fundamental and
#	harmonics 2..9 (folded into 0..N/2) marked. Results: the svg path, or "" when the
#	run left no thd_spectrum.txt.
proc ::zosdlab::plot::thd {rundir svg caption} {
    set data [file join $rundir thd_spectrum.txt]
    if {![file exists $data]} {return ""}
    regexp {N\s+(\d+)\s+M\s+(\d+)} [::zosdlab::readfile $data] -> n m
    set rows [Rows $data]
    set xs [lmap r $rows {lindex $r 0}]
    set ys [lmap r $rows {lindex $r 1}]
    set marks [list [list 0 [lindex $ys 0] DC] [list $m [lindex $ys $m] fund]]
    for {set h 2} {$h <= 9} {incr h} {
	set b [expr {$h * $m % $n}]
	if {$b > $n / 2} {set b [expr {$n - $b}]}
	if {$b != 0 && $b != $m} {lappend marks [list $b [lindex $ys $b] H$h]}
    }
    set lo [expr {max(-200, 20 * floor(([tcl::mathfunc::min {*}$ys] - 5) / 20.0))}]
    set res [::zosdlab::grade::Result $rundir]	;# read once, shared with the table
    set title "bench thd, $caption"
    if {[dict exists $res thd]} {append title [format ": THD %.1f dBc" [dict get $res thd]]}
    svg $svg $title "FFT bin (N = $n held samples, fundamental in bin $m)" "dBc" \
	[list [list "held samples" $xs $ys]] -xrange [list 0 [expr {$n / 2}]] -yrange [list $lo 10] -marks $marks
}

# ::zosdlab::plot::runs --
#	Arguments: the lab dict and a check's run root. Draws every bench of the lab's
#	`plots` setting from its tt run folders (pre, and post when there), NAME.svg in the
#	folder, and prints a line a plot. A plot that fails is noted and skipped: the
#	table, not the picture, is the verdict.
#	Results: the svg paths written.
proc ::zosdlab::plot::runs {lab runroot} {
    variable what
    set out {}
    if {![dict exists $lab plots]} {return $out}
    foreach b [dict get $lab plots] {
	if {![dict exists $what $b]} {
	    ::zosdlab::note "plot: no plot for bench $b"
	    continue
	}
	foreach stage {pre post} {
	    set d [::zosdlab::grade::RunDir $runroot $stage $b tt ""]
	    if {![file isdirectory $d]} continue
	    set cap "[dict get $what $b] at tt, $stage"
	    if {[catch {$b $d [file join $d $b.svg] $cap} svg]} {
		::zosdlab::note "plot: $b in $d: $svg"
		continue
	    }
	    if {$svg eq ""} continue
	    ::zosdlab::say "plot: $svg ($cap)"
	    lappend out $svg
	}
    }
    return $out
}
