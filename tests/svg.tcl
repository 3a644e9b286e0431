# svg.tcl --
#
#	Test helpers for the labs' plot tests: gnuplot's SVG read back. A plotted series is
#	a <g id="gnuplot_plot_N"> group titled by a <title>, its points the M/L vertices of
#	its <path d=..>; a frame is the plot's border. Sourced by labs/*/tests/plot.test
#	after tests/helpers.tcl.

namespace eval ::svg {}

# ::svg::wellformed --
#	Results: "ok" when the text is an XML document whose one root is <svg>, its tags
#	nested and closed and no raw '<' or '&' in its text; else what is wrong. tdom parses
#	it when it is there; else the tags are balanced here (after the <?xml?> declaration,
#	comments, CDATA and a DOCTYPE are set aside).
proc ::svg::wellformed {text} {
    if {![catch {package require tdom}]} {
	if {[catch {dom parse $text} doc]} {return "tdom: $doc"}
	set root [[$doc documentElement] nodeName]
	$doc delete
	return [expr {$root eq "svg" ? "ok" : "root <$root>"}]
    }
    regsub -all {<!--.*?-->} $text {} text
    regsub -all {<!\[CDATA\[.*?\]\]>} $text {} text
    regsub {^\s*<\?xml[^<>]*\?>} $text {} text
    regsub {^\s*<!DOCTYPE[^<>]*>} $text {} text
    set text [string trim $text]
    if {![regexp {^<svg[\s>]} $text] || ![string match "*</svg>" $text]} {return "not one <svg> element"}
    set stack {}
    set closed 0
    foreach tag [regexp -all -inline {<[^<>]*>} $text] {
	if {$closed} {return "$tag after the root"}
	if {[regexp {^</([\w:.-]+)\s*>$} $tag -> n]} {
	    if {[lindex $stack end] ne $n} {return "</$n> closes <[lindex $stack end]>"}
	    set stack [lrange $stack 0 end-1]
	    if {![llength $stack]} {set closed 1}
	} elseif {![regexp {^<([\w:.-]+)(\s[^<>]*)?>$} $tag -> n]} {
	    return "bad tag $tag"
	} elseif {![string match */> $tag]} {
	    lappend stack $n
	}
    }
    if {[llength $stack]} {return "unclosed: $stack"}
    if {[regexp {&(?!amp;|lt;|gt;|quot;|apos;|#[0-9]+;|#x[0-9a-fA-F]+;)} $text]} {return "a raw &"}
    if {[regsub -all {<[^<>]*>} $text {} bare] && [string first < $bare] >= 0} {return "a raw <"}
    return ok
}

# ::svg::group --
#	Arguments: SVG text of gnuplot's svg terminal, a series' title.
#	Results: the text of the first <g id="gnuplot_plot_N"> group titled so, from its
#	start tag to its matching </g>; "" when there is none. (With an opaque key gnuplot
#	draws each key sample later, in a second group of the same title: the first holds
#	the data.)
proc ::svg::group {text title} {
    set at 0
    while {[regexp -indices -start $at {<g id=["']gnuplot_plot_\d+["'][^>]*>\s*<title>([^<]*)</title>} $text m t]} {
	set at [expr {[lindex $m 1] + 1}]
	if {[string range $text {*}$t] ne [string map {& &amp; < &lt; > &gt;} $title]} continue
	set depth 1
	set from [lindex $m 0]
	while {$depth > 0 && [regexp -indices -start $at {</?g(?:\s[^<>]*)?>} $text tag]} {
	    set s [string range $text {*}$tag]
	    set at [expr {[lindex $tag 1] + 1}]
	    if {[string match </* $s]} {incr depth -1} elseif {![string match */> $s]} {incr depth}
	}
	return [string range $text $from [expr {$at - 1}]]
    }
    return ""
}

# ::svg::subpaths --
#	Arguments: SVG text (a group). Results: the polylines of its <path d=...>: a list,
#	each a list of {x y} vertices, a new one at each M.
proc ::svg::subpaths {text} {
    set out {}
    foreach {- d} [regexp -all -inline {<path[^>]*\sd=['"]([^'"]*)['"]} $text] {
	foreach {- c x y} [regexp -all -inline {([ML])\s*(-?[\d.]+)\s*,\s*(-?[\d.]+)} $d] {
	    if {$c eq "M"} {lappend out {}}
	    lset out end [list {*}[lindex $out end] [list $x $y]]
	}
    }
    return $out
}

# ::svg::trace --
#	Results: the vertices of the series titled so, all subpaths joined; {} for none.
proc ::svg::trace {text title} {
    concat {*}[subpaths [group $text $title]]
}

# ::svg::frame --
#	Results: the plot area {x0 y0 x1 y1} in px, from the border gnuplot draws as a
#	closed five-point path (the first one: the key box comes later).
proc ::svg::frame {text} {
    set n {-?[\d.]+}
    if {![regexp "d=\['\"\]M($n),($n) L\\1,($n) L($n),\\3 L\\4,\\2 L\\1,\\2 Z" $text -> x0 y0 y1 x1]} {
	error "no plot border"
    }
    list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}

# ::svg::inside --
#	Arguments: vertices {x y}, the frame, a tolerance in px. Results: {inside border},
#	the counts of vertices strictly inside the plot area in y and of those on its top
#	or bottom edge (gnuplot's clip points, where a trace leaves or enters the area).
proc ::svg::inside {pts frame {tol 0.02}} {
    lassign $frame - y0 - y1
    set in 0
    set on 0
    foreach p $pts {
	set y [lindex $p 1]
	if {abs($y - $y0) <= $tol || abs($y - $y1) <= $tol} {incr on} elseif {$y > $y0 && $y < $y1} {incr in}
    }
    list $in $on
}

# ::svg::expect --
#	Arguments: data points {x y} in axis units, in plotting order; the frame (::svg::frame);
#	the axis ranges {xmin xmax} and {ymin ymax}.
#	Results: how many vertices gnuplot's svg terminal draws strictly inside the plot
#	area for them: the points inside the ranges, less each that lands on the same
#	1/100 px (the terminal's grid) as the point drawn just before it (it draws no
#	zero-length segment). A point outside breaks the run: a clip point comes between.
proc ::svg::expect {pts frame xr yr} {
    lassign $frame x0 y0 x1 y1
    lassign $xr xmin xmax
    lassign $yr ymin ymax
    # the area on the terminal's grid; gnuplot's y grows upwards from the picture's foot,
    # here from its head: the two differ by a whole number, which leaves equality alone
    set xl [expr {round($x0 * 100)}]
    set xs [expr {(round($x1 * 100) - $xl) / double($xmax - $xmin)}]
    set yl [expr {-round($y1 * 100)}]
    set ys [expr {(round($y1 * 100) - round($y0 * 100)) / double($ymax - $ymin)}]
    set n 0
    set last {}
    foreach p $pts {
	lassign $p x y
	if {$x < $xmin || $x > $xmax || $y <= $ymin || $y >= $ymax} {
	    set last {}
	    continue
	}
	set at [list [expr {entier(floor($xl + ($x - $xmin) * $xs + 0.5))}] \
	    [expr {entier(floor($yl + ($y - $ymin) * $ys + 0.5))}]]
	if {$at ne $last} {incr n}
	set last $at
    }
    return $n
}

# The RESULT lines of a run folder's stdout.txt, as a dict name -> value.
proc ::svg::figures {dir} {
    set out [dict create]
    foreach l [split [slurp [file join $dir stdout.txt]] \n] {
	if {[regexp {^RESULT\s+(\S+)\s+(\S+)\s*$} $l -> k v] && [string is double -strict $v]} {dict set out $k $v}
    }
    return $out
}

# The numeric rows of a text file ('#' and empty lines skipped), each a list.
proc ::svg::rows {path} {
    set out {}
    foreach l [split [slurp $path] \n] {
	set l [string trim $l]
	if {$l eq "" || [string index $l 0] eq "#"} continue
	lappend out [regexp -all -inline {\S+} $l]
    }
    return $out
}

# A file's text read as UTF-8 (gnuplot writes its SVG so; the band's label has a \u00b1).
proc ::svg::utf8 {path} {
    set f [open $path r]
    fconfigure $f -encoding utf-8
    set t [read $f]
    close $f
    return $t
}

# {width height} of a PNG file from its IHDR chunk, or "" when it is no PNG.
proc ::svg::pngsize {path} {
    set f [open $path r]
    fconfigure $f -translation binary
    set head [read $f 24]
    close $f
    if {[string range $head 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $head 12 15] ne "IHDR"} {return ""}
    binary scan [string range $head 16 23] II w h
    list $w $h
}

