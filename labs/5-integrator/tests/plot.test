# plot.test --
#
#	Lab 5's plots, plots/int.gp and plots/th.gp, as the grader draws them with gnuplot
#	after `zosdlab check 5 --corners tt` on a copy of the reference netlist (one check for
#	every test here): a `plot: PATH (CAPTION)` line each at tt, pre; NAME.svg and NAME.png
#	in the bench's run folder; the SVG well-formed; every trace read back from gnuplot's
#	SVG point by point against the data file the bench wrote (int.txt, th_spectrum.txt),
#	the marks against the run's RESULT lines (stdout.txt) and those against the data (the
#	settle marker where the trace last leaves the band, the THD of the bins drawn as
#	counted th.py's thd). Then the same checks on pictures drawn wrong on purpose (a script
#	or a figure changed in a copy), which they must catch, and the scripts alone on a run
#	folder without data or figures.
#	The SVG helpers are tests/svg.tcl's (::svg::); the panel and pixel helpers are lab 2's
#	(labs/2-ota/tests/plot.test, ::p2::), copied here as ::p5::.
source [file join [file dirname [file normalize [info script]]] .. .. .. tests helpers.tcl]

# the SVG helpers (::svg::)
source [file join $::T(root) tests svg.tcl]

namespace eval ::p5 {}

# ::p5::svg --
#	Results: an SVG file's text (UTF-8) with multiplot's group ids (gnuplot_plot_1a, _1b:
#	a letter a panel) cut to a single plot's, so that ::svg::group finds a series by its
#	title in any panel (the scripts' titles are unique across panels).
proc ::p5::svg {path} {
    regsub -all {(id=["']gnuplot_plot_\d+)[a-z]+(["'])} [::svg::utf8 $path] {\1\2} t
    return $t
}

# ::p5::frames --
#	Results: each panel's plot area {x0 y0 x1 y1} in px, top to bottom (the closed
#	five-point borders that span the plot's width, each once).
proc ::p5::frames {text {x0 70.00} {x1 619.99}} {
    set n {-?[\d.]+}
    set out {}
    foreach {- a b c d} [regexp -all -inline "d=\['\"\]M($n),($n) L\\1,($n) L($n),\\3 L\\4,\\2 L\\1,\\2 Z" $text] {
	if {abs(min($a, $d) - $x0) > 0.005 || abs(max($a, $d) - $x1) > 0.005} continue
	set f [list [expr {min($a, $d)}] [expr {min($b, $c)}] [expr {max($a, $d)}] [expr {max($b, $c)}]]
	if {$f ni $out} {lappend out $f}
    }
    lsort -real -index 1 $out
}

# ::p5::expected --
#	Arguments: data points {x y} in axis units, in plotting order; the frame; the ranges.
#	Results: the vertices {x y} in px that gnuplot's svg terminal draws inside the plot
#	area for them, on its 1/100 px grid, a repeat of the last one left out.
proc ::p5::expected {pts frame xr yr} {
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

# ::p5::px --
#	Results: a point {x y} in axis units as px {x y} in the frame (no rounding).
proc ::p5::px {pt frame xr yr} {
    lassign $frame x0 y0 x1 y1
    lassign $xr xmin xmax
    lassign $yr ymin ymax
    list [expr {$x0 + ([lindex $pt 0] - $xmin) * ($x1 - $x0) / double($xmax - $xmin)}] \
	[expr {$y1 - ([lindex $pt 1] - $ymin) * ($y1 - $y0) / double($ymax - $ymin)}]
}

# ::p5::compare --
#	Results: "ok" when a trace's vertices are the expected ones in order, apart from clip
#	points on the frame's border; else the first that differs.
proc ::p5::compare {verts want frame {tol 0.015}} {
    lassign $frame x0 y0 x1 y1
    set i 0
    set n [llength $want]
    if {!$n} {return "no points expected"}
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
    return ok
}

# ::p5::dashed --
#	Results: the vertical dashed lines of an SVG: {x ytop ybottom colour}, each a path of
#	two vertices with a stroke-dasharray; colour as gnuplot writes it, spaces taken out.
proc ::p5::dashed {text} {
    set n {-?[\d.]+}
    set out {}
    foreach {- c x ya yb} [regexp -all -inline "<path stroke=\['\"\](\[^'\"\]*)\['\"\]\\s+stroke-dasharray=\[^>\]*d=\['\"\]M($n),($n) L\\2,($n)\\s*\['\"\]" $text] {
	lappend out [list $x [expr {min($ya, $yb)}] [expr {max($ya, $yb)}] [string map {" " ""} $c]]
    }
    return $out
}

# ::p5::vline --
#	Results: 1 when a dashed line of the colour stands at x (within tol px) across the
#	frame's height, else 0.
proc ::p5::vline {lines x frame colour {tol 0.015}} {
    lassign $frame - y0 - y1
    foreach l $lines {
	lassign $l lx ya yb c
	if {abs($lx - $x) <= $tol && abs($ya - $y0) <= 0.02 && abs($yb - $y1) <= 0.02 && $c eq $colour} {return 1}
    }
    return 0
}

# ::p5::marks --
#	Results: the centres {x y} of the point symbols gnuplot drew as the given symbol
#	(gpPt5: a ring, gpPt4: a filled square).
proc ::p5::marks {text sym} {
    lmap {- x y} [regexp -all -inline "<use xlink:href=\['\"\]#$sym\['\"\] transform=\['\"\]translate\\((\[-\\d.\]+),(\[-\\d.\]+)\\)" $text] {list $x $y}
}

# ::p5::at --
#	Results: column yc of numeric rows, linear in column xc between the rows about x.
proc ::p5::at {rows xc yc x} {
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

# ::p5::bad --
#	Results: the verdicts {name verdict ...} that are not "ok", as name: verdict.
proc ::p5::bad {verdicts} {
    set out {}
    dict for {k v} $verdicts {
	if {$v ne "ok"} {lappend out "$k: $v"}
    }
    return $out
}

# ::p5::names --
#	Results: the names of the verdicts that are not "ok".
proc ::p5::names {verdicts} {
    set out {}
    dict for {k v} $verdicts {
	if {$v ne "ok"} {lappend out $k}
    }
    return $out
}

proc ::p5::f1 {x} {format %.1f $x}
proc ::p5::rgb {hex} {
    scan $hex #%2x%2x%2x r g b
    return "rgb($r,$g,$b)"
}

# ::p5::stdoutfig --
#	Results: a `meas` line's value of a run's stdout.txt (name = value).
proc ::p5::meas {dir name} {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)" [slurp [file join $dir stdout.txt]] -> v]} {return ""}
    return $v
}

# ::p5::intcheck --
#	Bench int's picture held to its data and figures. int.txt: time vod, time phi2d, time
#	phi2. As int.gp (and the bench): the edges where phi2d rises through half its high
#	level; a step's start and end values vod 1.5 ns before phi2's rising crossing before
#	the edge and its falling crossing after it (the bench's 209 and 388 ns, 609 and 788 ns,
#	its meas lines a0 a1 b0 b1), linear between rows. Top panel: vod in a window of
#	-10..180 ns from each edge, y in steps of 0.2 V about the windows' data and the ideal
#	levels with 0.1 V to spare; the ideal of each step dashed (start, then start + -+1.0 V
#	from the edge). Bottom: vod - end in % of 1.0 V, -1..1 (clipped). Each settle dashed
#	in its step's colour across both panels at the bench's figure, which is where that
#	step's trace last leaves the 0.1 % band before the end (the data, linear between
#	rows); the labels and the title as the run's figures.
#	Results: verdicts {name ok|what is wrong ...}.
proc ::p5::intcheck {path} {
    set d [file dirname $path]
    set t [::p5::svg $path]
    set v [dict create]
    set fr [::p5::frames $t]
    if {[llength $fr] != 2} {return [dict create frames "[llength $fr] panels"]}
    lassign $fr top bottom
    set fig [::svg::figures $d]
    set rows [::svg::rows [file join $d int.txt]]
    set half [expr {[tcl::mathfunc::max {*}[lmap r $rows {lindex $r 3}]] / 2.0}]
    set cross {{t0 y0 t1 y1 lv} {expr {$t0 + ($lv - $y0) * ($t1 - $t0) / ($y1 - $y0)}}}
    # the edges, phi2's rises before them and falls after them
    set edges {}
    set pt -1.0
    set pd $half
    foreach r $rows {
	lassign $r - - t3 d4
	if {[llength $edges] < 2 && $pd < $half && $d4 >= $half} {lappend edges [apply $cross $pt $pd $t3 $d4 $half]}
	set pt $t3
	set pd $d4
    }
    set rise {}
    set fall {}
    foreach e $edges {
	set r0 ""
	set f0 ""
	set pt -1.0
	set pd $half
	foreach r $rows {
	    lassign $r - - - - t5 d6
	    if {$pd < $half && $d6 >= $half && $t5 <= $e} {set r0 [apply $cross $pt $pd $t5 $d6 $half]}
	    if {$f0 eq "" && $pd >= $half && $d6 < $half && $pt >= $e} {set f0 [apply $cross $pt $pd $t5 $d6 $half]}
	    set pt $t5
	    set pd $d6
	}
	lappend rise $r0
	lappend fall $f0
    }
    if {[llength $edges] != 2 || "" in $rise || "" in $fall} {return [dict create edges "edges {$edges}, rises {$rise}, falls {$fall}"]}
    set sf {}
    foreach r $rise f $fall {
	lappend sf [list [::p5::at $rows 0 1 [expr {$r - 1.5e-9}]] [::p5::at $rows 0 1 [expr {$f - 1.5e-9}]]]
    }
    # the bench's own: edges e0 e1, values a0 a1 b0 b1 (6 digits), step_f, step_r
    set me [lmap k {e0 e1} {::p5::meas $d $k}]
    set mv [lmap k {a0 a1 b0 b1} {::p5::meas $d $k}]
    dict set v edges [expr {abs([lindex $edges 0] - [lindex $me 0]) < 1e-13 && abs([lindex $edges 1] - [lindex $me 1]) < 1e-13 ? "ok" : "{$edges} vs the bench's {$me}"}]
    set ok ok
    foreach got [concat {*}$sf] want $mv {
	if {abs($got - $want) > 2e-6 * max(1.0, abs($want))} {set ok "{$sf} vs the bench's {$mv}"}
    }
    dict set v values $ok
    set ok ok
    foreach p $sf k {step_f step_r} {
	if {abs([lindex $p 1] - [lindex $p 0] - [dict get $fig $k]) > 2e-6} {set ok "$k [dict get $fig $k] vs the data's [expr {[lindex $p 1] - [lindex $p 0]}]"}
    }
    dict set v steps $ok
    # the top panel's range
    set vs [lmap r $rows {
	set ti [lindex $r 0]
	set in 0
	foreach e $edges {if {$ti >= $e - 10e-9 && $ti <= $e + 180e-9} {set in 1}}
	expr {$in ? [lindex $r 1] : [continue]}
    }]
    set vlo [tcl::mathfunc::min {*}$vs]
    set vhi [tcl::mathfunc::max {*}$vs]
    foreach p $sf ideal {-1.0 1.0} {
	set lv [expr {[lindex $p 0] + $ideal}]
	set vlo [expr {min($vlo, $lv)}]
	set vhi [expr {max($vhi, $lv)}]
    }
    set yr [list [expr {0.2 * floor(($vlo - 0.1) / 0.2)}] [expr {0.2 * ceil(($vhi + 0.1) / 0.2)}]]
    set xr {-10 180}
    set lines [::p5::dashed $t]
    foreach e $edges p $sf name {falling rising} ideal {-1.0 1.0} fk {settle_f settle_r} \
	    colour [list [::p5::rgb #c0392b] [::p5::rgb #1f5fbf]] f [lmap x $fall {expr {$x - 1.5e-9}}] {
	lassign $p s fin
	set win [lmap r $rows {expr {[lindex $r 0] >= $e - 10e-9 && [lindex $r 0] <= $e + 180e-9 ? $r : [continue]}}]
	set vod [lmap r $win {list [expr {([lindex $r 0] - $e) * 1e9}] [lindex $r 1]}]
	set err [lmap r $win {list [expr {([lindex $r 0] - $e) * 1e9}] [expr {100.0 * ([lindex $r 1] - $fin) / 1.0}]}]
	set idl [list [list -10 $s] [list 0 $s] [list 0 [expr {$s + $ideal}]] [list 180 [expr {$s + $ideal}]]]
	dict set v "$name step" [::p5::compare [::svg::trace $t "$name step"] [::p5::expected $vod $top $xr $yr] $top]
	dict set v "$name ideal" [::p5::compare [::svg::trace $t [format "ideal %+.1f V" $ideal]] [::p5::expected $idl $top $xr $yr] $top]
	dict set v "$name, % of step" [::p5::compare [::svg::trace $t "$name, % of step"] [::p5::expected $err $bottom $xr {-1 1}] $bottom]
	# the data's settle: the last exit from 1 mV about the end value, from the edge to
	# the read point (linear between rows)
	set last ""
	set px ""
	foreach r $win {
	    lassign $r ti vd
	    if {$ti < $e || $ti > $f} continue
	    set y [expr {abs($vd - $fin)}]
	    if {$px ne "" && ($py - 1e-3) * ($y - 1e-3) < 0} {set last [expr {$px + (1e-3 - $py) * ($ti - $px) / ($y - $py)}]}
	    set px $ti
	    set py $y
	}
	if {![dict exists $fig $fk]} {
	    dict set v "$fk data" "no $fk"
	    continue
	}
	set st [expr {[dict get $fig $fk] * 1e9}]
	set whole [expr {($f + 1.5e-9 - $e) * 1e9}]
	if {$last eq ""} {
	    dict set v "$fk data" [expr {abs($st - $whole) < 0.01 ? "ok" : "never in the band; $fk $st ns"}]
	} else {
	    set last [expr {($last - $e) * 1e9}]
	    dict set v "$fk data" [expr {abs($last - $st) < 0.05 ? "ok" : "the data leave the band last at $last ns, $fk $st ns"}]
	}
	set xs [lindex [::p5::px [list $st 0] $top $xr $yr] 0]
	dict set v "$fk mark" [expr {[::p5::vline $lines $xs $top $colour] && [::p5::vline $lines $xs $bottom $colour] ? "ok" : "no $colour line at $st ns in both panels"}]
	set lbl "$fk [::p5::f1 $st] ns[expr {$st >= $whole - 0.05 ? { (whole phase)} : {}}]"
	dict set v "$fk label" [expr {[regexp ">[string map {( \\( ) \\)} $lbl]</" $t] ? "ok" : "no label \"$lbl\""}]
    }
    set title "bench int, [dict get $::p5::caps int]: int_settle [::p5::f1 [expr {[dict get $fig int_settle] * 1e9}]] ns, i_ota [::p5::f1 [expr {[dict get $fig i_ota] * 1e6}]] uA"
    dict set v title [expr {[string first ">$title</" $t] >= 0 ? "ok" : "no title \"$title\""}]
    dict set v band [expr {[regexp ">\u00b10.1 % band</" $t] ? "ok" : "no band key"}]
    # phi2's fall (the phase's end), dotted in grey across both panels
    set xp [lindex [::p5::px [list [expr {([lindex $fall 0] - [lindex $edges 0]) * 1e9}] 0] $top $xr $yr] 0]
    dict set v phi2 [expr {[::p5::vline $lines $xp $top [::p5::rgb #7f7f7f]] && [::p5::vline $lines $xp $bottom [::p5::rgb #7f7f7f]] ? "ok" : "no phi2 line at $xp px"}]
    return $v
}

# ::p5::thcheck --
#	Bench th's picture held to its data and figures. th_spectrum.txt: '# N n M m', then a
#	row a bin 0..N/2 (bin, dBc). x -0.5..N/2 + 0.5, y from 20 floor((min - 5) / 20) (not
#	below -200) to 20 dBc. The stems: a two-vertex subpath a bin from the foot to its dBc;
#	the blue series ("in THD (th.py)") exactly the bins th.py counts (every one but DC, the
#	fundamental and N/2), whose power sum is the run's thd; DC and M grey, N/2 red with a
#	square on its top. Rings (gpPt5) on the stems of the harmonics 2..9 (h M folded into
#	0..N/2), each a counted bin, named H2..H9; the Nyquist bin's level the one alt_offset
#	gives (20 log10 (alt_offset / (fund_gain A)), A the input amplitude of th_par.txt).
#	Results: verdicts {name ok|what is wrong ...}.
proc ::p5::thcheck {path} {
    set d [file dirname $path]
    set t [::p5::svg $path]
    set v [dict create]
    set fr [::p5::frames $t]
    if {[llength $fr] != 1} {return [dict create frames "[llength $fr] panels"]}
    lassign $fr fr
    set fig [::svg::figures $d]
    set rows [::svg::rows [file join $d th_spectrum.txt]]
    regexp {N\s+(\d+)\s+M\s+(\d+)} [slurp [file join $d th_spectrum.txt]] -> n m
    set hb [expr {$n / 2}]
    dict set v header [expr {[dict get $fig thd_n] == $n && [dict get $fig thd_m] == $m && [llength $rows] == $hb + 1 ? "ok" : "N $n M $m, [llength $rows] rows vs thd_n [dict get $fig thd_n] thd_m [dict get $fig thd_m]"}]
    set y [lmap r $rows {lindex $r 1}]
    # th.py's thd from the bins it counts
    set counted [lmap r $rows {expr {[lindex $r 0] in [list 0 $m $hb] ? [continue] : [lindex $r 0]}}]
    set p 0.0
    foreach b $counted {set p [expr {$p + 10 ** ([lindex $y $b] / 10.0)}]}
    set thd [expr {10 * log10($p)}]
    dict set v "thd data" [expr {abs($thd - [dict get $fig thd]) < 0.01 ? "ok" : "the counted bins give $thd dBc, thd [dict get $fig thd]"}]
    set amp [lindex [lindex [::svg::rows [file join $d th_par.txt]] 2] end]
    set nyq [expr {20 * log10([dict get $fig alt_offset] / ([dict get $fig fund_gain] * $amp))}]
    dict set v "alt_offset data" [expr {abs($nyq - [lindex $y $hb]) < 0.01 ? "ok" : "alt_offset gives $nyq dBc, bin $hb [lindex $y $hb]"}]
    set lo [expr {max(-200, 20 * floor(([tcl::mathfunc::min {*}$y] - 5) / 20.0))}]
    set xr [list -0.5 [expr {$hb + 0.5}]]
    set yr [list $lo 20]
    # the stems of each series: {bin top-px} from their x, each from the foot
    foreach series {{in THD (th.py)} {DC, fundamental} {N/2 (alternating offset)}} want [list $counted [list 0 $m] [list $hb]] {
	set got {}
	set ok ok
	foreach sp [::svg::subpaths [::svg::group $t $series]] {
	    lassign $sp a b
	    set bin [expr {round(([lindex $a 0] - [lindex $fr 0]) * ($hb + 1) / ([lindex $fr 2] - [lindex $fr 0]) - 0.5)}]
	    lassign [::p5::px [list $bin [lindex $y $bin]] $fr $xr $yr] wx wy
	    if {[llength $sp] != 2 || abs([lindex $a 0] - $wx) > 0.015 || abs([lindex $b 0] - $wx) > 0.015
		    || abs([lindex $a 1] - [lindex $fr 3]) > 0.015 || abs([lindex $b 1] - $wy) > 0.015} {
		set ok "bin $bin's stem {$sp}, due {$wx [lindex $fr 3]} {$wx $wy}"
	    }
	    lappend got $bin
	}
	dict set v $series [expr {$ok ne "ok" ? $ok : [lsort -integer $got] eq [lsort -integer $want] ? "ok" : "bins {$got}, due {$want}"}]
    }
    # the harmonics' rings
    set hs {}
    foreach h {2 3 4 5 6 7 8 9} {
	set b [expr {($h * $m) % $n}]
	set b [expr {$b > $hb ? $n - $b : $b}]
	if {$b ni $counted} continue
	lappend hs $b
    }
    # the data's rings (the key's sample is in a later group of the same title)
    set rings [::p5::marks [::svg::group $t {harmonics 2..9}] gpPt5]
    set ok [expr {[llength $rings] == [llength $hs] ? "ok" : "[llength $rings] rings, [llength $hs] harmonics"}]
    foreach b $hs {
	lassign [::p5::px [list $b [lindex $y $b]] $fr $xr $yr] x yy
	set hit 0
	foreach r $rings {
	    if {abs([lindex $r 0] - $x) <= 0.015 && abs([lindex $r 1] - $yy) <= 0.015} {set hit 1}
	}
	if {!$hit} {set ok "no ring on bin $b"}
    }
    dict set v rings $ok
    set missing [lmap l {DC fund H2 H3 H4 H5 H6 H7 H8 H9} {expr {[regexp ">$l</" $t] ? [continue] : $l}}]
    dict set v names [expr {$missing eq "" ? "ok" : "no $missing"}]
    lassign [::p5::px [list $hb [lindex $y $hb]] $fr $xr $yr] x yy
    set sq [::p5::marks $t gpPt4]
    dict set v square [expr {[llength $sq] == 1 && abs([lindex $sq 0 0] - $x) <= 0.015 && abs([lindex $sq 0 1] - $yy) <= 0.015 ? "ok" : "squares {$sq}, due {$x $yy}"}]
    set uv [format %.2f [expr {[dict get $fig alt_offset] * 1e6}]]
    dict set v "N/2 label" [expr {[regexp ">N/2: alt_offset $uv uV, not in THD</" $t] ? "ok" : "no N/2 label with $uv uV"}]
    set title "bench th, [dict get $::p5::caps th]: THD [::p5::f1 [dict get $fig thd]] dBc"
    dict set v title [expr {[string first ">$title</" $t] >= 0 ? "ok" : "no title \"$title\""}]
    dict set v xlabel [expr {[regexp ">FFT bin \\(N = $n held samples, fundamental in bin $m\\)</" $t] ? "ok" : "no x label"}]
    return $v
}

# the captions, as the grader writes them for the reference's spec rows
set ::p5::caps {int {settling at tt, pre, cload=0.25} th {spectrum at tt, pre, vin=1,fin=9.766,fft=32}}

# ::p5::draw --
#	Draws plot NAME as the grader does (::zosdlab::plot::job's command) in a run folder,
#	from the lab's script or another path (a script changed on purpose).
#	Results: {exit-code svg-written png-written}.
proc ::p5::draw {name rundir cap {script ""}} {
    set lab [::zosdlab::spec::lab 5]
    foreach p [::zosdlab::plot::scripts $lab] {
	if {[dict get $p name] eq $name} {set plot $p}
    }
    if {$script ne ""} {dict set plot path $script}
    file delete -force [file join $rundir $name.svg] [file join $rundir $name.png]
    set job [::zosdlab::plot::job $plot $rundir pre tt [file join [file dirname $rundir] plot-$name-[file tail $rundir]] $cap]
    set here [pwd]
    cd [dict get $job dir]
    set rc [catch {exec {*}[dict get $job cmd] 2>@1} msg]
    cd $here
    if {$rc} {puts stderr $msg}
    list $rc [file exists [file join $rundir $name.svg]] [file exists [file join $rundir $name.png]]
}

# ::p5::copyrun --
#	Results: a fresh copy of a run folder under the test's scratch folder, named.
proc ::p5::copyrun {from name} {
    set to [file join [tmpdir] $name [file tail $from]]
    file delete -force $to
    file mkdir [file dirname $to]
    file copy $from $to
    return $to
}

# ::p5::mutate --
#	Results: a copy of plots/NAME.gp with one piece of text replaced (an error if the
#	text is not there once: the mutation must be real).
proc ::p5::mutate {name from to tag} {
    set src [slurp [file join $::T(root) labs 5-integrator plots $name.gp]]
    if {[llength [regexp -all -inline -indices [string map {\\ \\\\ . \\. ( \\( ) \\) [ \\[ ] \\] * \\* + \\+ ? \\? ^ \\^ $ \\$ | \\| \{ \\\{ \} \\\}} $from] $src]] != 1} {
	error "mutation $tag: \"$from\" is not in $name.gp once"
    }
    set path [file join [tmpdir] mut-$tag $name.gp]
    file mkdir [file dirname $path]
    set f [open $path w]
    fconfigure $f -encoding utf-8
    puts -nonewline $f [string map [list $from $to] $src]
    close $f
    return $path
}

# ::p5::setfig --
#	Rewrites one RESULT line of a run folder's stdout.txt.
proc ::p5::setfig {dir name value} {
    set p [file join $dir stdout.txt]
    set t [slurp $p]
    if {![regsub -line "^RESULT $name \\S+\$" $t "RESULT $name $value" t]} {error "no RESULT $name in $p"}
    set f [open $p w]
    puts -nonewline $f $t
    close $f
}

# === the helpers on a hand-made SVG (no check needed) ==============================

set ::p5::hand [join {
    {<?xml version="1.0" encoding="utf-8"  standalone="no"?>}
    {<svg viewBox="0 0 640 400" xmlns="http://www.w3.org/2000/svg" xmlns:xlink="http://www.w3.org/1999/xlink">}
    {<defs><circle id='gpPt5' cx='0' cy='0' r='1'/><rect id='gpPt4' x='-1' y='-1' width='2' height='2'/></defs>}
    {<g id="gnuplot_canvas">}
    {<g fill="none"><path stroke='black'  d='M70.00,36.01 L70.00,188.00 L619.99,188.00 L619.99,36.01 L70.00,36.01 Z  '/></g>}
    {	<g id="gnuplot_plot_1a" ><title>top</title>}
    {<g fill="none"><path stroke='blue'  d='M70.00,100.00 L200.00,120.00 L300.00,36.01 M400.00,36.01 L500.00,60.00  '/></g>}
    {	</g>}
    {<g fill="none"><path stroke='rgb(192,  57,  43)' stroke-dasharray='5.0,3.0'  d='M473.46,187.99 L473.46,36.00  '/></g>}
    {<g fill="none"><path stroke='black'  d='M70.00,206.01 L70.00,346.00 L619.99,346.00 L619.99,206.01 L70.00,206.01 Z  '/></g>}
    {	<g id="gnuplot_plot_1b" ><title>bottom</title>}
    {<g fill="none"><path stroke='red'  d='M70.00,300.00 L619.99,250.00  '/></g>}
    {	<use xlink:href='#gpPt5' transform='translate(150.88,239.40) scale(4.95)' color='rgb(  0,   0,   0)'/>}
    {	<use xlink:href='#gpPt4' transform='translate(603.81,233.14) scale(3.71)' color='rgb(192,  57,  43)'/>}
    {	</g>}
    {</g>}
    {</svg>}
} \n]

test plot5-1.0 {helpers: two frames, top first; clip points skipped, a vertex off by 0.02 px caught; a dashed line and its colour; rings and squares} -body {
    set f [file join [tmpdir] hand.svg]
    set h [open $f w]
    fconfigure $h -encoding utf-8
    puts -nonewline $h $::p5::hand
    close $h
    set t [::p5::svg $f]
    lassign [::p5::frames $t] top bottom
    set want {{70.0 100.0} {200.0 120.0} {500.0 60.0}}
    set lines [::p5::dashed $t]
    list [::svg::wellformed $t] [::p5::frames $t] [::p5::compare [::svg::trace $t top] $want $top] \
	[::p5::compare [::svg::trace $t top] [lreplace $want 1 1 {200.0 120.02}] $top] \
	$lines [::p5::vline $lines 473.46 $top [::p5::rgb #c0392b]] [::p5::vline $lines 473.46 $top [::p5::rgb #1f5fbf]] \
	[::p5::vline $lines 473.46 $bottom [::p5::rgb #c0392b]] [::p5::marks $t gpPt5] [::p5::marks $t gpPt4] \
	[::p5::names {a ok b {x} c ok}]
} -result {ok {{70.0 36.01 619.99 188.0} {70.0 206.01 619.99 346.0}} ok {vertex {200.00 120.00} where {200.0 120.02} is due (point 2 of 3)} {{473.46 36.0 187.99 rgb(192,57,43)}} 1 0 0 {{150.88 239.40}} {{603.81 233.14}} b}

# === lab 5's reference through the grader ==========================================

set ref [file join $::T(root) labs 5-integrator ref]
set src [file join [tmpdir] ref]
file mkdir $src
foreach f [glob -directory $ref *.spice] {file copy $f $src}
set ::t0 [clock milliseconds]
lassign [zosdlab check 5 $src --corners tt] ::rc ::out ::err
set ::took [expr {([clock milliseconds] - $::t0) / 1000.0}]
# the svg of each plot line, by caption
set ::svgs [dict create]
foreach {- path what} [regexp -all -inline -line {^plot: (\S+) \((.*)\)$} $::out] {dict set ::svgs $what $path}
proc svgof {name} {
    set what [dict get $::p5::caps $name]
    if {![dict exists $::svgs $what]} {error "no plot line for \"$what\" in:\n$::out\n$::err"}
    dict get $::svgs $what
}

test plot5-2.0 {check passes every line at tt and prints a plot line for int and th at tt, pre; svg and png in the bench's tt run folder} -body {
    list $::rc [regexp {total: (\d+) of \1 lines pass} $::out] [lsort [dict keys $::svgs]] \
	[lmap c {int th} {file tail [svgof $c]}] [lmap c {int th} {file tail [file dirname [svgof $c]]}] \
	[lmap c {int th} {::svg::pngsize [file rootname [svgof $c]].png}]
} -result {0 1 {{settling at tt, pre, cload=0.25} {spectrum at tt, pre, vin=1,fin=9.766,fft=32}} {int.svg th.svg} {pre-int-tt-cload0.25 pre-th-tt-vin1-fin9.766-fft32} {{640 400} {640 400}}}

test plot5-2.1 {both SVGs are well-formed XML, 640 x 400; int two panels, th one} -body {
    lmap c {int th} {
	set t [::p5::svg [svgof $c]]
	list [::svg::wellformed $t] [regexp {viewBox="0 0 640 400"} $t] [llength [::p5::frames $t]]
    }
} -result {{ok 1 2} {ok 1 1}}

test plot5-2.2 {int.svg: edges, start and end values as the bench's; each step, its ideal and its error in % a vertex a row of int.txt; each settle marked in its colour where the data leave the band; labels and title as the run's} -body {
    set v [::p5::intcheck [svgof int]]
    list [dict size $v] [::p5::bad $v]
} -result {18 {}}

test plot5-2.3 {th.svg: every bin a stem to its dBc, the blue ones th.py's counted bins (their sum its thd); harmonics 2..9 ringed and named; N/2 red, squared, at alt_offset's level; title and x label as the run's} -body {
    set v [::p5::thcheck [svgof th]]
    list [dict size $v] [::p5::bad $v]
} -result {12 {}}

# === wrong pictures: the checks above must catch them ===============================

# each script changed in one place (in a copy), or a figure of the run changed (in a copy
# of its run folder); the checks name what no longer holds
test plot5-3.0 {int: a settle figure 5 ns off the data, a marker at the other sign's settle, the error against the start instead of the end, a window 1 ns off: each caught} -body {
    set run [file dirname [svgof int]]
    set cap [dict get $::p5::caps int]
    set out {}
    # the figure: the picture follows it, the data do not
    set d [::p5::copyrun $run fig]
    ::p5::setfig $d settle_f [expr {[dict get [::svg::figures $run] settle_f] + 5e-9}]
    ::p5::draw int $d $cap
    lappend out [::p5::names [::p5::intcheck [file join $d int.svg]]]
    foreach {tag from to} {
	swap {ST[1] = settle_f * 1e9} {ST[1] = settle_r * 1e9}
	start {100.0 * ($2 - F[%d])} {100.0 * ($2 - S[%d])}
	shift {xof(t, k) = inwin(t, k) ? (t - E[k]) * 1e9 : NaN} {xof(t, k) = inwin(t, k) ? (t - E[k]) * 1e9 + 1 : NaN}
    } {
	set d [::p5::copyrun $run $tag]
	::p5::draw int $d $cap [::p5::mutate int $from $to $tag]
	lappend out [::p5::names [::p5::intcheck [file join $d int.svg]]]
    }
    set out
} -result {{{settle_f data}} {{settle_f mark} {settle_f label}} {{falling, % of step} {rising, % of step}} {{falling step} {falling, % of step} {rising step} {rising, % of step}}}

test plot5-3.1 {int: a settle of the whole phase (175 ns) is labelled so; the data say otherwise} -body {
    set d [::p5::copyrun [file dirname [svgof int]] whole]
    ::p5::setfig $d settle_f 1.75e-07
    ::p5::draw int $d [dict get $::p5::caps int]
    set v [::p5::intcheck [file join $d int.svg]]
    list [::p5::names $v] [regexp {>settle_f 175.0 ns \(whole phase\)</} [::p5::svg [file join $d int.svg]]]
} -result {{{settle_f data}} 1}

test plot5-3.2 {th: even harmonics ringed at N/2 - h M, N/2 counted as THD, the fundamental counted, a thd figure 1 dB off: each caught} -body {
    set run [file dirname [svgof th]]
    set cap [dict get $::p5::caps th]
    set out {}
    foreach {tag from to} {
	alias {b = h == 0 ? 0 : h == 1 ? m : (h * m) % n} {b = h == 0 ? 0 : h == 1 ? m : (h % 2 ? h * m : hb - h * m) % n}
	nyq {kind(b) = b == hb ? 2 :} {kind(b) = b == hb ? 0 :}
	fund {(b == 0 || b == m) ? 1 : 0} {(b == 0) ? 1 : 0}
    } {
	set d [::p5::copyrun $run $tag]
	::p5::draw th $d $cap [::p5::mutate th $from $to $tag]
	lappend out [::p5::names [::p5::thcheck [file join $d th.svg]]]
    }
    set d [::p5::copyrun $run thd]
    ::p5::setfig $d thd [expr {[dict get [::svg::figures $run] thd] + 1}]
    ::p5::draw th $d $cap
    lappend out [::p5::names [::p5::thcheck [file join $d th.svg]]]
} -result {rings {{in THD (th.py)} {N/2 (alternating offset)}} {{in THD (th.py)} {DC, fundamental}} {{thd data}}}

# === the scripts alone: no data, no figures ========================================

test plot5-4.0 {without its data file each script draws empty panels that say so, the title without figures} -body {
    set out {}
    foreach {name file title} {int int.txt {no int_settle, no i_ota} th th_spectrum.txt {no thd}} {
	set d [file join [tmpdir] empty pre-$name-tt]
	file mkdir $d
	set r [::p5::draw $name $d "$name here"]
	set t [::p5::svg [file join $d $name.svg]]
	lappend out [list {*}$r [::svg::wellformed $t] [regexp ">no $file in this run</" $t] [regexp ">bench $name, $name here: $title</" $t]]
    }
    set out
} -result {{0 1 1 ok 1 1} {0 1 1 ok 1 1}}

test plot5-4.1 {with the data and no RESULT lines: the traces and stems, no settle marks or labels, no alt_offset; N and M from the data} -body {
    set out {}
    foreach {name file traces} {
	int int.txt {{falling step} {rising step} {falling, % of step} {rising, % of step} {ideal -1.0 V} {ideal +1.0 V}}
	th th_spectrum.txt {{in THD (th.py)} {DC, fundamental} {N/2 (alternating offset)}}
    } {
	set d [file join [tmpdir] bare pre-$name-tt]
	file mkdir $d
	file copy -force [file join [file dirname [svgof $name]] $file] $d
	set r [::p5::draw $name $d "$name here"]
	set t [::p5::svg [file join $d $name.svg]]
	lappend out [list {*}$r [lmap s $traces {expr {[llength [::svg::trace $t $s]] > 1}}] \
	    [llength [lmap l [::p5::dashed $t] {expr {[lindex $l 3] eq "rgb(127,127,127)" ? [continue] : $l}}]] \
	    [regexp {>settle_|alt_offset} $t] [regexp ">bench $name, $name here: no" $t] \
	    [regexp {>FFT bin \(N = 32 held samples, fundamental in bin 1\)<} $t]]
    }
    set out
} -result {{0 1 1 {1 1 1 1 1 1} 0 0 1 0} {0 1 1 {1 1 1} 0 0 1 1}}

puts "plot.test: zosdlab check 5 --corners tt took $::took s"
if {![info exists ::env(ZOSDLAB_KEEP)]} {
    file delete -force [tmpdir]
}
cleanupTests
