# plot.test --
#
#	The SVG plots: ::zosdlab::plot::svg on data made here (a file that is SVG, its tags
#	balanced, a polyline a series with a point a value, text escaped, the axes where
#	the data say), then lab 5's reference through `zosdlab check` at tt: the plot lines
#	below the table, and step.svg and thd.svg drawn from the files the benches wrote in
#	their run folders (thd_spectrum.txt checked against the bench's own THD).

source [file join [file dirname [info script]] helpers.tcl]

# "ok" when the text is one <svg> element whose tags nest and whose text has no raw
# '<' or '&'; else what is wrong.
proc wellformed {text} {
    set text [string trim $text]
    if {![string match "<svg *" $text] || ![string match "*</svg>" $text]} {return "not one <svg> element"}
    set stack {}
    foreach tag [regexp -all -inline {<[^<>]*>} $text] {
	if {[regexp {^</(\w+)>$} $tag -> n]} {
	    if {[lindex $stack end] ne $n} {return "</$n> closes <[lindex $stack end]>"}
	    set stack [lrange $stack 0 end-1]
	} elseif {![regexp {^<\w+[^<>]*/>$} $tag] && ![regexp {^<(\w+)[^<>]*>$} $tag -> n]} {
	    return "bad tag $tag"
	} elseif {![string match */> $tag]} {
	    lappend stack $n
	}
    }
    if {[llength $stack]} {return "unclosed: $stack"}
    if {[regexp {&(?!amp;|lt;|gt;|quot;)} $text]} {return "a raw &"}
    if {[regsub -all {<[^<>]*>} $text {} bare] && [string first < $bare] >= 0} {return "a raw <"}
    return ok
}

# The points of each polyline, as lists of {x y} in px.
proc polylines {text} {
    lmap {- pts} [regexp -all -inline {<polyline[^>]*points="([^"]*)"} $text] {
	lmap p $pts {split $p ,}
    }
}

# === svg ==========================================================================

test plot-1.0 {svg: too few arguments is an error} -body {
    ::zosdlab::plot::svg a b c
} -returnCodes error -match glob -result {wrong # args*}

test plot-1.1 {svg: well-formed, a polyline a series, a point a value, labels escaped} -body {
    set path [file join [tmpdir] two.svg]
    ::zosdlab::plot::svg $path {Vout < 1 & "tt"} {t, ns} {V} {
	{first {0 1 2 3 4} {0 1 4 9 16}}
	{{a<b & c} {0 2 4} {16 8 0}}
    } -bands {{2 6 band}} -vlines {{1.5 edge}} -marks {{2 4 M}}
    set t [slurp $path]
    list [wellformed $t] [lmap p [polylines $t] {llength $p}] \
	[string match {*>Vout &lt; 1 &amp; &quot;tt&quot;</text>*} $t] [string match {*>a&lt;b &amp; c</text>*} $t] \
	[regexp -all {<circle } $t] [regexp {>edge</text>} $t]
} -result {ok {5 3} 1 1 1 1}

test plot-1.2 {svg: the data's range fills the given axes, y grows upwards} -body {
    set path [file join [tmpdir] range.svg]
    ::zosdlab::plot::svg $path t x y {{s {-10 0 200} {-1 0 1}}} -xrange {-10 200} -yrange {-1 1}
    lassign $::zosdlab::plot::box l top r b
    set pw [expr {$::zosdlab::plot::W - $l - $r}]
    set ph [expr {$::zosdlab::plot::H - $top - $b}]
    lassign [lindex [polylines [slurp $path]] 0] p0 p1 p2
    list [expr {[lindex $p0 0] == $l && [lindex $p2 0] == $l + $pw}] \
	[expr {[lindex $p0 1] == $top + $ph && [lindex $p2 1] == $top}] \
	[expr {abs([lindex $p1 0] - ($l + $pw * 10.0 / 210)) < 0.1 && [lindex $p1 1] == $top + $ph / 2.0}]
} -result {1 1 1}

test plot-1.3 {ticks: a data range widens to round numbers, a given one is kept} -body {
    list [::zosdlab::plot::Ticks {} {0.3 9.7}] [::zosdlab::plot::Ticks {-1 1} {}] \
	[lindex [::zosdlab::plot::Ticks {} {5 5}] 2]
} -result {{0.0 10.0 {0 2 4 6 8 10}} {-1 1 {-1 -0.5 0 0.5 1}} {4.4 4.6 4.8 5 5.2 5.4 5.6}}

test plot-1.4 {a run folder without the bench's data gives no plot and writes nothing} -body {
    set d [file join [tmpdir] empty pre-step-tt]
    file mkdir $d
    file mkdir [file join [tmpdir] empty pre-thd-tt]
    set ::zosdlab::out [open [file join [tmpdir] say.txt] w]
    try {
	set got [::zosdlab::plot::runs [::zosdlab::spec::lab 5] [file join [tmpdir] empty]]
    } finally {
	close $::zosdlab::out
	set ::zosdlab::out stdout
    }
    list $got [glob -nocomplain -directory [file join [tmpdir] empty] */*.svg] [slurp [file join [tmpdir] say.txt]]
} -result {{} {} {}}

# === lab 5's reference through the grader at tt ====================================

set ref [file join $::T(root) labs 5-integrator ref]
set src [file join [tmpdir] ref]
file mkdir $src
foreach f [glob -directory $ref *.spice] {file copy $f $src}
lassign [zosdlab check 5 $src] ::rc ::out ::err
# the tt run folders, from the plot lines
set ::svgs [dict create]
foreach {- path what} [regexp -all -inline -line {^plot: (\S+) \((.*)\)$} $::out] {dict set ::svgs $what $path}

test plot-2.0 {check prints a plot line for step and thd at tt, pre, below the table} -body {
    set tail [lrange [split [string trim $::out] \n] end-1 end]
    list $::rc [dict keys $::svgs] [lmap p [dict values $::svgs] {file exists $p}] \
	[lmap p [dict values $::svgs] {file tail [file dirname $p]}] \
	[string match "plot: *" [lindex $tail 0]] [regexp {\ntotal: [^\n]*\nplot: } $::out]
} -result {0 {{settling at tt, pre} {spectrum at tt, pre}} {1 1} {pre-step-tt pre-thd-tt} 1 1}

test plot-2.1 {thd_spectrum.txt: bins 0..N/2 in dBc, its THD the bench's to 0.01 dB} -body {
    set d [file dirname [dict get $::svgs {spectrum at tt, pre}]]
    set rows {}
    foreach l [split [slurp [file join $d thd_spectrum.txt]] \n] {
	if {$l ne "" && [string index $l 0] ne "#"} {lappend rows $l}
    }
    # all bins but DC and the fundamental (bin 1 in the short form)
    set p 0.0
    foreach r [lrange $rows 2 end] {set p [expr {$p + 10 ** ([lindex $r 1] / 10.0)}]}
    set thd [dict get [::zosdlab::bench::result $d] thd]
    list [llength $rows] [lmap r $rows {lindex $r 0}] [expr {[lindex $rows 1 1] == 0}] \
	[expr {abs(10 * log10($p) - $thd) < 0.01 ? "ok" : "[expr {10 * log10($p)}] vs $thd"}]
} -result {17 {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} 1 ok}

test plot-2.2 {thd.svg: one polyline, a point a row of thd_spectrum.txt, DC, fund and H2..H9 marked, the THD in the title} -body {
    set path [dict get $::svgs {spectrum at tt, pre}]
    set t [slurp $path]
    set rows [lsearch -all -inline -regexp [split [slurp [file join [file dirname $path] thd_spectrum.txt]] \n] {^\d}]
    set thd [format %.1f [dict get [::zosdlab::bench::result [file dirname $path]] thd]]
    list [wellformed $t] [lmap p [polylines $t] {llength $p}] [expr {[llength $rows]}] \
	[regexp -all {<circle } $t] [regexp -all {>H[2-9]</text>} $t] [regexp "THD $thd dBc</text>" $t]
} -result {ok 17 17 10 8 1}

# The bench's phi1d: pulse delay 14 ns, 1 ns rise, 400 ns period: the 50 % point of the
# edges that start the rising (cycle 2) and falling (cycle 3) steps is 814.5 and 1214.5 ns.
test plot-2.3 {step.svg: both steps from step.txt's rows around their phi1d edges, clocks, band, settle} -body {
    set path [dict get $::svgs {settling at tt, pre}]
    set t [slurp $path]
    set n {0 0}
    foreach l [split [slurp [file join [file dirname $path] step.txt]] \n] {
	if {[llength $l] < 8} continue
	set ti [lindex $l 0]
	foreach e {814.5e-9 1214.5e-9} k {0 1} {
	    if {$ti >= $e - 10e-9 && $ti <= $e + 200e-9} {lset n $k [expr {[lindex $n $k] + 1}]}
	}
    }
    set p [polylines $t]
    set settle [format %.1f [expr {[dict get [::zosdlab::bench::result [file dirname $path]] settle] * 1e9}]]
    list [wellformed $t] [llength $p] [expr {[lmap s [lrange $p 0 1] {llength $s}] eq $n ? "ok" : "[lmap s $p {llength $s}] vs $n"}] \
	[regexp {>rising step at 81[45] ns<} $t] [regexp {>falling step at 121[45] ns<} $t] \
	[regexp {>phi1 \(logic\)<} $t] [regexp {>phi1d \(logic\)<} $t] [regexp "\u00b10.1 % band<" $t] \
	[regexp ">settle $settle ns<" $t]
} -result {ok 4 ok 1 1 1 1 1 1}

if {![info exists ::env(ZOSDLAB_KEEP)]} {
    file delete -force [tmpdir]
}
cleanupTests
