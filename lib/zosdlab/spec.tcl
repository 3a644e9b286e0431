# spec.tcl --
#
#	Spec-as-data. A lab is a folder <n>-<name>/ under labs/ (and under each folder of
#	ZOSDLAB_LABS, a colon-separated list: a lab made elsewhere plugs in the same way). It
#	holds lab.tsv (settings), spec.tsv (rows), README.md (the hand analysis behind each
#	limit) and, once built, ref/ and stub/ (the reference and the student's start),
#	benches/ (ngspice templates), checks/ (independent checks), plots/ (gnuplot scripts),
#	faults.tsv (planted faults) and tests/ (its own tests). labs/corners.tsv holds the
#	corners, labs/conditions.tsv the conditions a row may set. Glossary:
#	  row        one figure of the spec (ron, settle, drc, ...)
#	  sense      min (measured >= limit), max (measured <= limit) or range (limit lo..hi)
#	  stage      pre (schematic netlist) or post (extracted from the layout)
#	  check      the kind of check that measures a row (lib/zosdlab/checks/), "-" while
#	             the row's block is not built: the row prints unmet and stands in UNMET.md
#	  bench      the check's own argument: an ngspice bench's name, else "-"
#	  kind       lab (the lab's own row) | binding (a binding row of the written spec) |
#	             stretch (printed, gates nothing)
#	  conditions what a row sets over the corner's and the lab's (supply, input level...)

namespace eval ::zosdlab::spec {
    # SI value / scale = value in the row's unit
    variable scale {
	ohm 1 kohm 1e3 Mohm 1e6 F 1 pF 1e-12 fF 1e-15 s 1 ns 1e-9 us 1e-6 ps 1e-12
	V 1 mV 1e-3 uV 1e-6 A 1 mA 1e-3 uA 1e-6 nA 1e-9 pA 1e-12
	W 1 uW 1e-6 nW 1e-9 pW 1e-12 V/V 1 dB 1 dBc 1 dBFS 1 deg 1 um 1 um2 1 count 1 % 1
	V/us 1e6 Hz 1 kHz 1e3 MHz 1e6 S 1 uS 1e-6 fC 1e-15 nV/rtHz 1e-9 uV/rtHz 1e-6
    }
    variable notbuilt "not built yet"	;# the state of a lab with no reference
    # lab.tsv settings a lab may leave out
    variable defaults {layout - post_corners {} uses - conditions - max_devices 2000}
}

# ::zosdlab::spec::tsv --
#	Reads a tab-separated file whose first non-comment line names the columns.
#	Results: a list of dicts, one a line; '#' lines and blank lines are skipped.
proc ::zosdlab::spec::tsv {path} {
    set text [::zosdlab::readfile $path]
    set head {}
    set rows {}
    foreach line [split $text \n] {
	if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
	set cells [split $line \t]
	if {$head eq ""} {
	    set head $cells
	    continue
	}
	if {[llength $cells] != [llength $head]} {
	    return -code error "$path: a line has [llength $cells] columns, the header [llength $head]: $line"
	}
	set d {}
	foreach k $head v $cells {dict set d $k $v}
	lappend rows $d
    }
    return $rows
}

# ::zosdlab::spec::keys --
#	Results: a key/value file (columns key, value) as one dict.
proc ::zosdlab::spec::keys {path} {
    set d [dict create]
    foreach kv [tsv $path] {dict set d [dict get $kv key] [dict get $kv value]}
    return $d
}

# ::zosdlab::spec::folders --
#	Results: the folders that hold labs: the project's labs/, then ZOSDLAB_LABS's.
proc ::zosdlab::spec::folders {} {
    set out [list [file join $::zosdlab::root labs]]
    if {[info exists ::env(ZOSDLAB_LABS)]} {
	foreach d [split $::env(ZOSDLAB_LABS) :] {if {$d ne ""} {lappend out [file normalize $d]}}
    }
    return $out
}

# ::zosdlab::spec::labs --
#	Results: every lab folder found, as dicts {n dir path title state}, by number. A
#	folder is a lab when it is named <n>-<name> and holds lab.tsv.
proc ::zosdlab::spec::labs {} {
    set out {}
    foreach base [folders] {
	foreach f [glob -nocomplain -directory $base -types d {[0-9]*-*}] {
	    if {![regexp {^(\d+)-} [file tail $f] -> n] || ![file isfile [file join $f lab.tsv]]} continue
	    set k [keys [file join $f lab.tsv]]
	    lappend out [dict create n $n dir [file tail $f] path $f \
		title [dict get $k title] state [dict get $k state]]
	}
    }
    lsort -integer -index 1 $out
}

# ::zosdlab::spec::lab --
#	Arguments: a lab number. Results: a dict of its settings (lab.tsv, with the defaults
#	of the settings it leaves out) plus n, dir (its full path) and rows (spec.tsv), read
#	once. Errors when the lab is unknown.
proc ::zosdlab::spec::lab {n} {
    variable defaults
    set all [labs]
    foreach l $all {
	if {[dict get $l n] ne $n} continue
	set dir [dict get $l path]
	set d [dict merge $defaults [keys [file join $dir lab.tsv]]]
	return [dict merge $d [dict create n $n dir $dir rows [tsv [file join $dir spec.tsv]]]]
    }
    return -code error "no lab $n: the labs are [join [lmap l $all {dict get $l n}] {, }]"
}

# ::zosdlab::spec::built --
#	Errors, saying so, when a lab has no reference yet (nothing to fetch, check or run).
proc ::zosdlab::spec::built {lab} {
    variable notbuilt
    if {[dict get $lab state] eq $notbuilt} {
	return -code error "lab [dict get $lab n] ([dict get $lab title]) is not built yet:\
	    its rows stand in UNMET.md (see zosdlab list)"
    }
}

# ::zosdlab::spec::rows --
#	Results: the rows of a lab dict (spec.tsv).
proc ::zosdlab::spec::rows {lab} {
    dict get $lab rows
}

# ::zosdlab::spec::statistic --
#	Arguments: a row's result cell. Results: {statistic key}: a figure graded over the
#	Monte Carlo samples as a whole is written `mean(key)` or `sigma(key)` (the bench gives
#	key once a sample); any other result is {"" result}, graded line by line.
proc ::zosdlab::spec::statistic {result} {
    if {[regexp {^(mean|sigma)\((\w+)\)$} $result -> fn key]} {return [list $fn $key]}
    list "" $result
}

# ::zosdlab::spec::corners --
#	Arguments: names (a list; empty for all). Results: a dict name -> corner dict.
#	Errors on a name that is not a corner.
proc ::zosdlab::spec::corners {{names {}}} {
    set all [dict create]
    foreach c [tsv [file join $::zosdlab::root labs corners.tsv]] {
	dict set all [dict get $c corner] $c
    }
    if {$names eq ""} {return $all}
    set out [dict create]
    foreach n $names {
	if {![dict exists $all $n]} {
	    return -code error "unknown corner '$n': the corners are [join [dict keys $all] {, }]"
	}
	dict set out $n [dict get $all $n]
    }
    return $out
}

# ::zosdlab::spec::conditions --
#	Arguments: a conditions cell (a row's, or a lab's `conditions` setting). Results: a
#	dict key -> value (a number, or a sweep {from to step}). Errors on a key that
#	labs/conditions.tsv does not name or a value that is not a number or a sweep.
proc ::zosdlab::spec::conditions {cell} {
    variable known
    set out [dict create]
    if {$cell eq "-"} {return $out}
    if {![info exists known]} {
	set known [lmap k [tsv [file join $::zosdlab::root labs conditions.tsv]] {dict get $k key}]
    }
    foreach kv [split $cell ,] {
	if {![regexp {^([a-z_0-9]+)=(\S+)$} [string trim $kv] -> k v]} {
	    return -code error "condition '$kv' is not key=value"
	}
	if {$k ni $known} {
	    return -code error "unknown condition '$k': the conditions are [join $known {, }]"
	}
	set parts [split $v :]
	if {[llength $parts] ni {1 3} || [lsearch -not -inline [lmap p $parts {string is double -strict $p}] 1] ne ""} {
	    return -code error "condition $k=$v: a number, or a sweep from:to:step"
	}
	dict set out $k $parts
    }
    return $out
}

# ::zosdlab::spec::toUnit --
#	Arguments: an SI value and a unit of the scale table. Results: the value in the unit,
#	to 12 significant digits (so 3e-8 s is 30 ns, not 29.999999999999996).
proc ::zosdlab::spec::toUnit {si unit} {
    variable scale
    if {![dict exists $scale $unit]} {
	return -code error "unknown unit '$unit'"
    }
    expr {double([format %.12g [expr {double($si) / [dict get $scale $unit]}]])}
}

# ::zosdlab::spec::bounds --
#	Arguments: sense and limit. Results: {lo hi} ("" for no bound). A range row's limit is
#	lo..hi: the min and the max of one quantity on one row.
proc ::zosdlab::spec::bounds {sense limit} {
    switch -- $sense {
	min {set b [list $limit ""]}
	max {set b [list "" $limit]}
	range {
	    if {![regexp {^(\S+)\.\.(\S+)$} $limit -> lo hi] || $lo > $hi} {
		return -code error "a range row's limit is lo..hi, not '$limit'"
	    }
	    set b [list $lo $hi]
	}
	default {return -code error "sense must be min, max or range, not '$sense'"}
    }
    foreach v $b {
	if {$v ne "" && ![string is double -strict $v]} {return -code error "limit '$limit' is not a number"}
    }
    return $b
}

# ::zosdlab::spec::verdict --
#	Arguments: sense (min|max|range), limit and measured, both in the row's unit;
#	measured may be "" (no result). Results: pass or miss. The limit itself passes.
proc ::zosdlab::spec::verdict {sense limit measured} {
    lassign [bounds $sense $limit] lo hi
    # no result, text or NaN never passes
    if {![string is double -strict $measured] || [string match -nocase *nan* $measured]} {
	return miss
    }
    if {($lo ne "" && $measured < $lo) || ($hi ne "" && $measured > $hi)} {return miss}
    return pass
}

# ::zosdlab::spec::margin --
#	Results: how far a measured value is inside its limit (negative: outside), in the
#	row's unit; for a range row, to the nearer bound.
proc ::zosdlab::spec::margin {sense limit measured} {
    lassign [bounds $sense $limit] lo hi
    set m {}
    if {$lo ne ""} {lappend m [expr {$measured - $lo}]}
    if {$hi ne ""} {lappend m [expr {$hi - $measured}]}
    tcl::mathfunc::min {*}$m
}

# ::zosdlab::spec::worst --
#	Results: the worst of a list of measured values for a row: the one with the least
#	margin (the largest of a max row, the smallest of a min row).
proc ::zosdlab::spec::worst {sense limit values} {
    set best ""
    foreach v $values {
	set m [margin $sense $limit $v]
	if {$best eq "" || $m < $best} {
	    set best $m
	    set w $v
	}
    }
    return $w
}

# ::zosdlab::spec::unmet --
#	Results: the row names listed in UNMET.md (lines "| lab | row | ...").
proc ::zosdlab::spec::unmet {} {
    set text [::zosdlab::readfile [file join $::zosdlab::root UNMET.md]]
    set names {}
    foreach line [split $text \n] {
	if {[regexp {^\|\s*(\d+)\s*\|\s*([a-z_0-9]+)\s*\|} $line -> lab row]} {
	    lappend names $lab/$row
	}
    }
    return $names
}
