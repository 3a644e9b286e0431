# netlist.tcl --
#
#	A student's SPICE netlist is read as data and written out again, never run as it
#	came. What a lab netlist may hold: comments, one or more .subckt ... .ends blocks
#	with X instances of the kit's devices (or of subcircuits of the same file), .param
#	lines with plain numbers, and .end. Everything else (.control, shell, .include or .lib
#	of a path, a voltage source, an expression) is refused with its line number, so a
#	deck can neither reach outside its run folder nor hide an ideal element. The kit's
#	devices, their terminals, parameters and valid sizes are the kit table's (kit.tcl).

namespace eval ::zosdlab::netlist {
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|[afpnumkgt])?$}
    variable name {^[A-Za-z_][A-Za-z0-9_]*$}
    variable node {^[A-Za-z0-9_][A-Za-z0-9_.#]*$}
}

# ::zosdlab::netlist::clean --
#	Arguments: the netlist's text, its file name (for messages), the lab's top
#	subcircuit name and its pins in order, and the blocks of other labs that the lab
#	uses (their .subckt names: the grader adds their references to the deck).
#	Results: the netlist re-written from what was parsed. Errors with every problem
#	found, one a line, "file:line: what is wrong and what to write instead".
proc ::zosdlab::netlist::clean {text fname top pins {uses {}}} {
    variable number
    variable name
    variable node
    set errs {}
    set subckts [dict create]	;# name -> {pins lines}
    set cur ""
    set lines [Join $text]
    # first pass: which subcircuits the file defines, so X lines may name them
    foreach {lno line} $lines {
	if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> s]} {dict set subckts [string tolower $s] {}}
    }
    set known [dict keys $subckts]
    foreach u $uses {
	if {$u in $known} {lappend errs "$fname: .subckt $u is another lab's block that this lab uses: instantiate it, do not define it"}
    }
    lappend known {*}$uses
    set subckts [dict create]
    foreach {lno line} $lines {
	set w [regexp -all -inline {\S+} $line]
	set head [string tolower [lindex $w 0]]
	set at "$fname:$lno"
	switch -glob -- $head {
	    .subckt {
		if {$cur ne ""} {lappend errs "$at: .subckt inside .subckt $cur: close it with .ends first"; continue}
		set cur [string tolower [lindex $w 1]]
		if {[dict exists $subckts $cur]} {lappend errs "$at: .subckt $cur is defined twice"}
		set bad [lmap p [lrange $w 2 end] {if {[regexp $node $p]} continue; set p}]
		if {$cur eq "" || ![regexp $name $cur]} {lappend errs "$at: .subckt needs a name made of letters, digits and _"}
		if {[llength $bad]} {lappend errs "$at: pin names must be letters, digits and _ : [join $bad]"}
		if {[llength [lsearch -all -inline -regexp [lrange $w 2 end] =]]} {
		    lappend errs "$at: no parameters on a .subckt line"
		}
		dict set subckts $cur [list [lrange $w 2 end] {}]
	    }
	    .ends {
		if {$cur eq ""} {lappend errs "$at: .ends without .subckt"; continue}
		set cur ""
	    }
	    .end {}
	    .param {
		foreach kv [lrange $w 1 end] {
		    if {![regexp {^([A-Za-z_]\w*)=(.*)$} $kv -> k v] || ![regexp -nocase $number $v]} {
			lappend errs "$at: .param takes name=number pairs, not '$kv'"
		    }
		}
		if {$cur eq ""} {lappend errs "$at: .param outside .subckt: put it inside"; continue}
		Add subckts $cur $line
	    }
	    x* {
		if {$cur eq ""} {lappend errs "$at: instance outside .subckt $top: put it between .subckt and .ends"; continue}
		set e [Instance $w $at $known]
		if {$e ne ""} {lappend errs $e; continue}
		Add subckts $cur [join $w]
	    }
	    .* {
		lappend errs "$at: '[lindex $w 0]' is not allowed in a lab netlist: the grader supplies the kit's models, the benches and their analyses"
	    }
	    [rcl]* {
		lappend errs "$at: '[lindex $w 0]' is an ideal element; draw it with the kit's devices (cap_cmim, rppd) as an X line"
	    }
	    m* {
		lappend errs "$at: the kit's transistors are subcircuits: write X[lindex $w 0] d g s b sg13_hv_nmos w=.. l=.."
	    }
	    shell - source - exec - cd - echo - write* - set - let - run - quit - exit - alter - load - save - print - plot - meas* {
		lappend errs "$at: '[lindex $w 0]' is an ngspice command, not a netlist line: a lab netlist holds no commands"
	    }
	    [vibefghs]* {
		lappend errs "$at: '[lindex $w 0]' is a source or controlled element; the benches drive the block, the block holds none"
	    }
	    default {
		lappend errs "$at: cannot read '[string range $line 0 40]': not a SPICE element, comment or .subckt line"
	    }
	}
    }
    if {$cur ne ""} {lappend errs "$fname: .subckt $cur is not closed with .ends"}
    if {![dict exists $subckts $top]} {
	lappend errs "$fname: no .subckt $top: the lab grades the subcircuit '$top' with pins $pins"
    } elseif {[lindex [dict get $subckts $top] 0] ne $pins} {
	lappend errs "$fname: .subckt $top has pins '[lindex [dict get $subckts $top] 0]'; the lab needs exactly '$pins' in this order"
    }
    if {[llength $errs]} {
	return -code error -errorcode NETLIST [join $errs \n]
    }
    set out "* $fname as read by zosdlab: only what a lab netlist may hold\n"
    dict for {s v} $subckts {
	lassign $v p body
	append out ".subckt $s [join $p]\n"
	foreach l $body {append out $l \n}
	append out ".ends $s\n"
    }
    return $out
}

# ::zosdlab::netlist::devices --
#	Results: the X instances of the top subcircuit of a cleaned netlist, as a list of
#	dicts {name nodes model params}; used for messages about what is missing.
proc ::zosdlab::netlist::instances {text top} {
    set in 0
    set out {}
    foreach {lno line} [Join $text] {
	set w [regexp -all -inline {\S+} $line]
	switch -glob -- [string tolower [lindex $w 0]] {
	    .subckt {set in [expr {[string tolower [lindex $w 1]] eq $top}]}
	    .ends {set in 0}
	    x* {
		if {!$in} continue
		set i [lsearch -regexp $w =]
		if {$i < 0} {set i [llength $w]}
		lappend out [dict create name [lindex $w 0] nodes [lrange $w 1 end-[expr {[llength $w] - $i + 1}]] \
		    model [lindex $w $i-1] params [lrange $w $i end]]
	    }
	}
    }
    return $out
}

# ::zosdlab::netlist::count --
#	Arguments: a cleaned netlist and its top subcircuit.
#	Results: how many kit devices the top places, through its subcircuits (an m=N
#	counts N). Errors when subcircuits instantiate each other in a loop.
proc ::zosdlab::netlist::count {text top} {
    set body [dict create]
    set cur ""
    foreach {lno line} [Join $text] {
	set w [regexp -all -inline {\S+} $line]
	switch -glob -- [string tolower [lindex $w 0]] {
	    .subckt {set cur [string tolower [lindex $w 1]]; dict set body $cur {}}
	    .ends {set cur ""}
	    x* {
		set i [lsearch -regexp $w =]
		if {$i < 0} {set i [llength $w]}
		set m 1
		foreach p [lrange $w $i end] {
		    if {[regexp -nocase {^m=(.+)$} $p -> v]} {set m [expr {max(1, int([Si $v]))}]}
		}
		dict lappend body $cur [list [string tolower [lindex $w $i-1]] $m]
	    }
	}
    }
    Count $body [string tolower $top] {}
}

proc ::zosdlab::netlist::Count {body s path} {
    if {$s in $path} {return -code error "subcircuits instantiate each other in a loop: [join [concat $path $s] { -> }]"}
    set n 0
    foreach inst [dict get $body $s] {
	lassign $inst model m
	if {[dict exists $body $model]} {
	    incr n [expr {$m * [Count $body $model [concat $path $s]]}]
	} else {
	    incr n $m
	}
    }
    return $n
}

# ::zosdlab::netlist::mosfets --
#	Arguments: a netlist (cleaned, or Magic's extraction: other lines are passed over), its
#	top subcircuit, the instance name a bench gives it and the nodes it connects.
#	Results: every kit MOS below the top, as lists {path d g s} with ngspice's names: the
#	instance path (xdut.xcomp.xsw) and the nodes its drain, gate and source are on, as a
#	deck that places the top as `INST NODES TOP` names them (lower case, a node inside a
#	subcircuit prefixed with its instance path, ground 0). Errors when subcircuits
#	instantiate each other in a loop.
proc ::zosdlab::netlist::mosfets {text top inst nodes} {
    set subs [dict create]
    set cur ""
    foreach {lno line} [Join [string tolower $text]] {
	set w [regexp -all -inline {\S+} $line]
	switch -glob -- [lindex $w 0] {
	    .subckt {set cur [lindex $w 1]; dict set subs $cur [list [lrange $w 2 end] {}]}
	    .ends {set cur ""}
	    x* {
		if {$cur eq ""} continue
		set i [lsearch -regexp $w =]
		if {$i < 0} {set i [llength $w]}
		set v [dict get $subs $cur]
		lset v 1 [linsert [lindex $v 1] end [list [lindex $w 0] [lindex $w $i-1] [lrange $w 1 $i-2]]]
		dict set subs $cur $v
	    }
	}
    }
    set pins [lindex [dict get $subs [string tolower $top]] 0]
    set map [dict create]
    foreach p $pins n $nodes {dict set map $p [string tolower $n]}
    Mosfets $subs [string tolower $top] [string tolower $inst] $map {}
}

proc ::zosdlab::netlist::Mosfets {subs s prefix map path} {
    if {$s in $path} {return -code error "subcircuits instantiate each other in a loop: [join [concat $path $s] { -> }]"}
    set devices [::zosdlab::kit::devices]
    set out {}
    foreach x [lindex [dict get $subs $s] 1] {
	lassign $x name model nodes
	set here [lmap n $nodes {
	    expr {[dict exists $map $n] ? [dict get $map $n] : $n eq "0" ? 0 : "$prefix.$n"}
	}]
	if {[dict exists $subs $model]} {
	    set inner [dict create]
	    foreach p [lindex [dict get $subs $model] 0] n $here {dict set inner $p $n}
	    lappend out {*}[Mosfets $subs $model $prefix.$name $inner [concat $path $s]]
	} elseif {[dict exists $devices $model] && [dict get $devices $model terminals] eq "d,g,s,b"} {
	    lappend out [list $prefix.$name {*}[lrange $here 0 2]]
	}
    }
    return $out
}

# Joins continuation lines and drops comments. Results: a flat list {lineno line ...}.
proc ::zosdlab::netlist::Join {text} {
    set out {}
    set n 0
    foreach raw [split [string map {\r ""} $text] \n] {
	incr n
	set l [string trim $raw]
	# ngspice's inline comments: ';' and ' $ '
	regsub {\s*(;|\s\$\s).*$} $l {} l
	if {$l eq "" || [string index $l 0] eq "*"} continue
	if {[string index $l 0] eq "+"} {
	    if {[llength $out]} {
		lset out end "[lindex $out end] [string range $l 1 end]"
		continue
	    }
	}
	lappend out $n $l
    }
    return $out
}

proc ::zosdlab::netlist::Add {var s line} {
    upvar 1 $var subckts
    set v [dict get $subckts $s]
    lset v 1 [linsert [lindex $v 1] end $line]
    dict set subckts $s $v
}

# Checks one X line. Results: "" or a message.
proc ::zosdlab::netlist::Instance {w at known} {
    variable number
    variable name
    variable node
    set inst [lindex $w 0]
    if {![regexp $name $inst]} {return "$at: instance name '$inst' must be letters, digits and _"}
    set i [lsearch -regexp $w =]
    if {$i < 0} {set i [llength $w]}
    set model [string tolower [lindex $w $i-1]]
    set nodes [lrange $w 1 $i-2]
    set params [dict create]
    foreach p [lrange $w $i end] {
	if {![regexp {^([A-Za-z_]\w*)=(.+)$} $p -> k v] || ![regexp -nocase $number $v]} {
	    return "$at: parameter '$p' of $inst: write name=number (w=6u), no expressions or braces"
	}
	dict set params [string tolower $k] $v
    }
    foreach n $nodes {
	if {![regexp $node $n]} {return "$at: node name '$n' of $inst: use letters, digits and _"}
    }
    set devices [::zosdlab::kit::devices]
    if {[dict exists $devices $model]} {
	return [Device [dict get $devices $model] $inst $nodes $params $at]
    }
    if {$model in $known} {return ""}
    return "$at: $inst: '$model' is neither a kit device ([join [dict keys $devices] {, }]) nor a .subckt of this file"
}

# Checks a kit device's terminals, parameters and sizes against the kit table.
# Results: "" or a message.
proc ::zosdlab::netlist::Device {dev inst nodes params at} {
    set model [dict get $dev device]
    set want [llength [split [dict get $dev terminals] ,]]
    if {[llength $nodes] != $want} {
	return "$at: $inst: $model has $want terminals ([dict get $dev terminals]), the line gives [llength $nodes] ([join $nodes])"
    }
    set allowed [split [dict get $dev params] ,]
    dict for {k v} $params {
	if {$k ni $allowed} {return "$at: $inst: $model takes [join $allowed {, }], not '$k'"}
    }
    # the kit table bounds a MOS's finger width, w/ng
    set ng [expr {[dict exists $params ng] ? [Si [dict get $params ng]] : 1}]
    if {$ng < 1 || $ng != int($ng)} {return "$at: $inst: ng=[dict get $params ng]: the number of fingers is a whole number, 1 or more"}
    foreach k {w l} {
	if {![dict exists $params $k]} continue
	set um [expr {[Si [dict get $params $k]] * 1e6 / ($k eq "w" ? $ng : 1)}]
	set what [expr {$k eq "w" && $ng > 1 ? "w/ng = [format %g $um]u" : "$k=[dict get $params $k]"}]
	lassign [list [dict get $dev ${k}min] [dict get $dev ${k}max]] lo hi
	if {$um <= 0 || ($lo ne "-" && $um < $lo * (1 - 1e-9)) || ($hi ne "-" && $um > $hi * (1 + 1e-9))} {
	    return "$at: $inst: $what is outside $model's valid range, [Range $lo $hi] (kit/ihp-sg13g2/devices.tsv: the kit's rules, generator and model)"
	}
    }
    return ""
}

proc ::zosdlab::netlist::Range {lo hi} {
    if {$hi eq "-"} {return "at least ${lo}u"}
    return "${lo}u to ${hi}u"
}

# A SPICE number (6u, 1.5e-6, 2meg) as a plain number.
proc ::zosdlab::netlist::Si {v} {
    variable number
    regexp -nocase $number $v -> - - suffix
    set scale {"" 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    set mant [string range $v 0 end-[string length $suffix]]
    expr {double($mant) * [dict get $scale [string tolower $suffix]]}
}
