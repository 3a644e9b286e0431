# raw.tcl --
#
#	The labs' independent checks: reads an ngspice raw file (binary or ascii, real data)
#	in Tcl, with no ngspice in the loop. Sourced by vstress.tcl beside it, lab 1's
#	checks/ton.tcl and lab 2's checks/step.tcl and cm_err.tcl.
#	  ::rawfile::read PATH  -> dict {names {...} n N points P data BYTES|LIST format binary|ascii}
#	  ::rawfile::index R NAME -> the column of a vector (v(x), x, i(v), v#branch), or -1
#	  ::rawfile::column R I -> the values of column I, a list of P doubles
#	  ::rawfile::row R K   -> the values of point K, a list of N doubles
#	  ::rawfile::at T Y X  -> a waveform Y (over times T, ascending) at time X, linear
#	  ::rawfile::mean T Y A B -> its time average over [A, B]
#	(at and mean are exported: a check imports them into its own namespace)
#	Errors on a file that is not a real-valued transient raw file.
package require Tcl 8.6

namespace eval ::rawfile {namespace export at mean}

# ::rawfile::read --
#	Arguments: path of the raw file (ngspice `write`). Results: the dict above; the
#	vector names in lower case, as the file's header gives them.
proc ::rawfile::read {path} {
    set f [open $path rb]
    set names {}
    set n 0
    set p 0
    set format ""
    set flags real
    while {[gets $f line] >= 0} {
	set line [string trimright $line \r]
	if {[regexp {^No\. Variables:\s*(\d+)} $line -> n]} continue
	if {[regexp {^No\. Points:\s*(\d+)} $line -> p]} continue
	if {[regexp {^Flags:\s*(.*)$} $line -> flags]} continue
	if {$line eq "Variables:"} {
	    for {set i 0} {$i < $n} {incr i} {
		if {[gets $f v] < 0} {close $f; error "$path: the header ends inside Variables"}
		set w [regexp -all -inline {\S+} $v]
		lappend names [string tolower [lindex $w 1]]
	    }
	    continue
	}
	if {$line eq "Binary:"} {set format binary; break}
	if {$line eq "Values:"} {set format ascii; break}
    }
    if {$format eq "" || $n == 0 || $p == 0} {close $f; error "$path: not an ngspice raw file with data"}
    if {[string match *complex* $flags]} {close $f; error "$path: complex data (an AC run), not a transient"}
    if {$format eq "binary"} {
	set data [::read $f [expr {8 * $n * $p}]]
	close $f
	if {[string length $data] < 8 * $n * $p} {error "$path: the data stop short of $p points"}
    } else {
	# ascii: index, then n values, each on its own line
	set data {}
	set all [regexp -all -inline {\S+} [::read $f]]
	close $f
	set k 0
	foreach tok $all {
	    if {$k % ($n + 1) != 0} {lappend data [expr {double($tok)}]}
	    incr k
	}
	if {[llength $data] < $n * $p} {error "$path: the data stop short of $p points"}
    }
    dict create names $names n $n points $p data $data format $format
}

# ::rawfile::index --
#	Results: the column of vector NAME (v(x) and x are the same node; i(v) and v#branch the
#	same current), or -1.
proc ::rawfile::index {r name} {
    set name [string tolower $name]
    set names [dict get $r names]
    set i [lsearch -exact $names $name]
    if {$i >= 0} {return $i}
    if {[regexp {^v\((.*)\)$} $name -> x]} {return [lsearch -exact $names $x]}
    if {[regexp {^i\((.*)\)$} $name -> x]} {return [lsearch -exact $names $x#branch]}
    if {[regexp {^(.*)#branch$} $name -> x]} {return [lsearch -exact $names i($x)]}
    return [lsearch -exact $names v($name)]
}

# ::rawfile::row --
#	Results: the N values of point K.
proc ::rawfile::row {r k} {
    set n [dict get $r n]
    if {[dict get $r format] eq "binary"} {
	binary scan [dict get $r data] @[expr {8 * $n * $k}]q$n vals
	return $vals
    }
    lrange [dict get $r data] [expr {$n * $k}] [expr {$n * $k + $n - 1}]
}

# ::rawfile::column --
#	Results: the P values of column I.
proc ::rawfile::column {r i} {
    set n [dict get $r n]
    set out {}
    if {[dict get $r format] eq "binary"} {
	set data [dict get $r data]
	for {set k 0} {$k < [dict get $r points]} {incr k} {
	    binary scan $data @[expr {8 * ($n * $k + $i)}]q v
	    lappend out $v
	}
	return $out
    }
    set data [dict get $r data]
    for {set k 0} {$k < [dict get $r points]} {incr k} {
	lappend out [lindex $data [expr {$n * $k + $i}]]
    }
    return $out
}

# ::rawfile::at --
#	Results: y at time x, linear between the points of t (ascending), held at the ends.
proc ::rawfile::at {t y x} {
    set lo 0
    set hi [expr {[llength $t] - 1}]
    if {$x <= [lindex $t 0]} {return [lindex $y 0]}
    if {$x >= [lindex $t $hi]} {return [lindex $y $hi]}
    while {$hi - $lo > 1} {
	set m [expr {($lo + $hi) / 2}]
	if {[lindex $t $m] <= $x} {set lo $m} else {set hi $m}
    }
    set t0 [lindex $t $lo]; set t1 [lindex $t $hi]
    set y0 [lindex $y $lo]; set y1 [lindex $y $hi]
    if {$t1 == $t0} {return $y1}
    expr {$y0 + ($y1 - $y0) * ($x - $t0) / ($t1 - $t0)}
}

# ::rawfile::mean --
#	Results: the time average of y over [a, b] (trapezoids, the ends interpolated).
proc ::rawfile::mean {t y a b} {
    set xs [list $a]
    set ys [list [at $t $y $a]]
    foreach ti $t yi $y {
	if {$ti > $a && $ti < $b} {lappend xs $ti; lappend ys $yi}
    }
    lappend xs $b; lappend ys [at $t $y $b]
    set s 0.0
    for {set i 1} {$i < [llength $xs]} {incr i} {
	set s [expr {$s + 0.5 * ([lindex $ys $i] + [lindex $ys $i-1]) * ([lindex $xs $i] - [lindex $xs $i-1])}]
    }
    expr {$s / ($b - $a)}
}
