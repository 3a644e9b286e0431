# extract.tcl --
#
#	Kind extract (a producer): Magic extracts the built layout (lib/flow/magic_extract.tcl)
#	into an LVS netlist (for netgen, devices only) and a simulation netlist (devices,
#	wiring resistance, coupling and ground capacitance) whose top subcircuit has exactly
#	the lab's pins in their order, so that every bench instantiates it as it does the
#	schematic netlist. The simulation netlist is written in a canonical order (Reorder):
#	two extractions of one layout give the same bytes, so the post-layout figures do not
#	move between two checks of one folder.

namespace eval ::zosdlab::check::extract {
    variable gives extracted
    variable family -
    variable rmin 1.0	;# ohm: wiring resistors below this are shorted (Short)
}

proc ::zosdlab::check::extract::needs {stage} {return layout}

proc ::zosdlab::check::extract::steps {ctx rows} {
    set top [dict get $ctx lab top]
    list [dict create id extract kind extract stage post corner - sample "" rows {} \
	needs [needs post] label "extract $top" what "extraction"]
}

# The .mag files are copied into the run folder first, so the .ext files and netlists
# stay out of the build folder. Two Magic processes in one job: stage c (the LVS and
# the capacitance-only netlists), then stage r (the wiring R), so that Magic dying in
# extresist (it does on some layouts, e.g. two pins shorted) leaves stage c's netlists.
proc ::zosdlab::check::extract::job {ctx step} {
    set dir [file normalize [dict get $step dir]]
    file mkdir $dir
    set mag [dict get [::zosdlab::checks::have $ctx layout] mag]
    foreach f [glob -nocomplain -directory [file dirname [file normalize $mag]] *.mag] {
	file copy -force $f $dir
    }
    set job [::zosdlab::checks::magicJob $dir magic_extract.tcl [dict create ZOSDLAB_TOP [dict get $ctx lab top]]]
    dict set job cmd [list sh -c {ZOSDLAB_EXTRACT_STAGE=c "$@"; ZOSDLAB_EXTRACT_STAGE=r "$@"} sh \
	{*}[dict get $job cmd]]
    return $job
}

# Results: {path SIM lvs_netlist LVS wiring_r 1|0} (path: the netlist the post-layout
# benches run; wiring_r 0 when it holds no wiring R, its first line says why).
proc ::zosdlab::check::extract::result {ctx step} {
    if {[catch {netlists [dict get $step dir] [dict get $ctx lab top] [dict get $ctx lab pins]} r]} {
	return [dict create -error "extraction: $r"]
    }
    # bounded by count: a layout whose extraction is far past the lab's size is not simulated
    set n [llength [regexp -all -inline -line {^[A-Za-z]\S*\s} [::zosdlab::readfile [dict get $r sim_netlist]]]]
    set most [expr {[dict get $ctx lab max_devices] * 10}]
    if {$n > $most} {
	return [dict create -error "extraction: the extracted netlist holds $n elements, more than\
	    lab [dict get $ctx lab n]'s bound of $most (10 x lab.tsv max_devices): nothing of it was simulated"]
    }
    set out [dict create path [dict get $r sim_netlist] lvs_netlist [dict get $r lvs_netlist] \
	wiring_r [dict get $r wiring_r] elements $n]
    if {![dict get $r wiring_r]} {
	dict set out -note "the post-layout benches ran on capacitance only:\
	    [string range [lindex [split [::zosdlab::readfile [dict get $r sim_netlist]] \n] 0] 2 end]"
    }
    return $out
}

# ::zosdlab::check::extract::netlists --
#	Arguments: the extraction run folder, the top cell, the lab's pins in order.
#	Results: a dict {lvs_netlist PATH sim_netlist PATH wiring_r 1|0}. The simulation
#	netlist TOP_sim.spice is stage r's (wiring R and C) in canonical form (Reorder); when
#	stage r gave none (R off, an error, Magic died in it), stage c's (C only), its first
#	line saying so. A pin the layout lacks becomes an unconnected port, a port that is
#	no pin an internal node, so a bench can always instantiate it and a missing pin
#	shows as a miss, not a crash.
proc ::zosdlab::check::extract::netlists {rundir top pins} {
    set dir [file normalize $rundir]
    set out [file join $dir stdout.txt]
    set marker [::zosdlab::checks::marker $out ZOSDLAB_EXTRACT_]
    if {$marker ne "ZOSDLAB_EXTRACT_OK"} {
	if {[regexp {^ZOSDLAB_EXTRACT_ERROR (.*)$} $marker -> msg]} {
	    return -code error $msg
	}
	return -code error "Magic ended without its marker; [::zosdlab::checks::tail [file join $dir stderr.txt]]"
    }
    set r [::zosdlab::checks::marker $out ZOSDLAB_WIRING_R_]
    set raw [file join $dir ${top}_sim_raw.spice]
    set why ""
    if {$r eq "ZOSDLAB_WIRING_R_OFF"} {
	set why "switched off (ZOSDLAB_EXTRACT_R=off)"
    } elseif {[regexp {^ZOSDLAB_WIRING_R_ERROR (.*)$} $r -> msg]} {
	set why "extresist failed: $msg"
    } elseif {$r ne "ZOSDLAB_WIRING_R_OK" || ![file isfile $raw]} {
	set why "Magic ended inside extresist"
    }
    set sim [file join $dir ${top}_sim.spice]
    if {$why eq ""} {
	::zosdlab::writefile $sim [Reorder [::zosdlab::readfile $raw] $top $pins]
    } else {
	::zosdlab::writefile $sim "* wiring R not extracted, capacitance only: $why\n[Reorder \
	    [::zosdlab::readfile [file join $dir ${top}_sim_c_raw.spice]] $top $pins]"
    }
    dict create lvs_netlist [file join $dir ${top}_lvs.spice] sim_netlist $sim wiring_r [expr {$why eq ""}]
}

# ::zosdlab::check::extract::Reorder --
#	Arguments: the extracted netlist's text, the top cell, the lab's pins in order.
#	Results: the netlist in a canonical form, the same bytes for two extractions of the
#	same layout (Magic writes the parasitics in a different order each run, and ngspice's
#	figures move a little with element order):
#	  - the top subcircuit's header holds the lab's pins in their order (ports are net
#	    names inside the body, so only the header changes);
#	  - every comment is dropped (Magic's may carry paths or times), + lines are joined,
#	    and zosdlab's own comments head the file;
#	  - the nodes extresist made (NET.tN at device terminals, NET.nN inside a net,
#	    NET.rN) are numbered again by what they connect to, not by Magic's walk;
#	  - devices keep their names and come first, by name; then the resistors, then the
#	    capacitors (R or C lines of two nodes and a number), each sorted by its content after the name (its two nodes in sorted
#	    order, then its value) and named again in that order: R1.., C1...
#	Lines outside the top subcircuit stay in their order (comments dropped).
proc ::zosdlab::check::extract::Reorder {text top pins} {
    # logical lines: + continuations joined, comments and blank lines dropped
    set lines {}
    foreach l [split [string map {\r ""} $text] \n] {
	if {[regexp {^\+(.*)$} $l -> more] && [llength $lines]} {
	    lset lines end "[lindex $lines end] [string trim $more]"
	    continue
	}
	set l [string trim $l]
	if {$l eq "" || [string match {\**} $l]} continue
	lappend lines $l
    }
    set before {}
    set after {}
    set body {}
    set words ""
    set where before
    foreach l $lines {
	switch -- $where {
	    before {
		if {[regexp -nocase "^\\.subckt\\s+${top}(\\s|\$)" $l]} {
		    set words [lrange [regexp -all -inline {\S+} $l] 2 end]
		    set where body
		} else {
		    lappend before $l
		}
	    }
	    body {
		if {[regexp -nocase {^\.ends\M} $l]} {
		    set where after
		} else {
		    lappend body $l
		}
	    }
	    after {lappend after $l}
	}
    }
    if {$where eq "before"} {return -code error "no .subckt $top in the extracted netlist"}
    if {$where eq "body"} {return -code error "no .ends for .subckt $top in the extracted netlist"}

    # the body's elements: parasitics {type n1 n2 value}, devices {name tokens}
    set devices {}
    set parasitics {}
    foreach l $body {
	set l [regsub {\s+\$.*$} $l ""]
	set t [regexp -all -inline {\S+} $l]
	if {[llength $t] == 4 && [regexp -nocase {^([RC])} [lindex $t 0] -> type]
		&& [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*$} [lindex $t 3]]} {
	    lappend parasitics [list [string toupper $type] {*}[lrange $t 1 3]]
	} else {
	    lappend devices $t
	}
    }
    lassign [Short $devices $parasitics [concat $words $pins]] devices parasitics
    set map [Renumber $devices $parasitics [concat $words $pins]]

    # {name line} pairs: by line, then (stable) by name
    set devLines [lmap pair [lsort -dictionary -index 0 [lsort -ascii -index 1 [lmap d $devices {
	set out [list [lindex $d 0]]
	foreach w [lrange $d 1 end] {
	    # node names are the tokens before the first param= and the model name
	    lappend out [expr {[string first = $w] < 0 ? [Node $map $w] : $w}]
	}
	list [lindex $d 0] [join $out " "]
    }]]] {lindex $pair 1}]
    set out {}
    lappend out "* extracted by Magic; written by zosdlab in a canonical order:"
    lappend out "* devices by name, then R and C each sorted by nodes and value and numbered in that order"
    set missing [lmap p $pins {if {$p in $words} continue; set p}]
    set extra [lmap w $words {if {$w in $pins} continue; set w}]
    lappend out "* ports reordered by zosdlab to the lab's pin order: $pins"
    if {[llength $missing]} {lappend out "* pins missing in the layout (left open): $missing"}
    if {[llength $extra]} {lappend out "* layout ports that are no pin (internal here): $extra"}
    lappend out {*}$before
    lappend out ".subckt $top $pins"
    lappend out {*}$devLines
    foreach type {R C} {
	set content {}
	foreach p $parasitics {
	    lassign $p ty a b v
	    if {$ty ne $type} continue
	    lappend content "[join [lsort -ascii [list [Node $map $a] [Node $map $b]]] " "] $v"
	}
	set n 0
	foreach c [lsort -ascii $content] {
	    lappend out "$type[incr n] $c"
	}
    }
    lappend out ".ends $top"
    lappend out {*}$after
    return [join $out \n]\n
}

# ::zosdlab::check::extract::Short --
#	Resistors below rmin (ohm) are shorted: their two nodes become one, and what then
#	joins a node to itself is dropped. extresist splits wide wires and via arrays into
#	milliohm pieces; beside device resistances of kilohms they only ill-condition the
#	solver's matrix (lab 2's DC sweep: 240 s and a point that failed to converge, against
#	22 s with them shorted), and at the microamps here they drop less than 0.1 mV. The
#	node kept for a merged set is a port where it holds one, else its first name in
#	sorted order (Renumber then numbers it by what it connects to).
#	Results: {devices parasitics} with the nodes renamed.
proc ::zosdlab::check::extract::Short {devices parasitics ports} {
    variable rmin
    set parent [dict create]
    set find {{parent n} {
	while {[dict exists $parent $n]} {set n [dict get $parent $n]}
	return $n
    }}
    foreach p $parasitics {
	lassign $p ty a b v
	if {$ty ne "R" || [catch {::zosdlab::netlist::Si $v} ohm] || $ohm >= $rmin} continue
	set ra [apply $find $parent $a]
	set rb [apply $find $parent $b]
	if {$ra eq $rb} continue
	# the root: a port, else the name first in sorted order
	if {($rb in $ports && $ra ni $ports) || ($ra ni $ports && [string compare $rb $ra] < 0)} {
	    dict set parent $ra $rb
	} else {
	    dict set parent $rb $ra
	}
    }
    if {![dict size $parent]} {return [list $devices $parasitics]}
    set devs [lmap d $devices {
	set out [list [lindex $d 0]]
	set nodes 1
	foreach w [lrange $d 1 end] {
	    if {[string first = $w] >= 0} {set nodes 0}
	    lappend out [expr {$nodes ? [apply $find $parent $w] : $w}]
	}
	set out
    }]
    set pars [lmap p $parasitics {
	lassign $p ty a b v
	set a [apply $find $parent $a]
	set b [apply $find $parent $b]
	if {$a eq $b} continue
	list $ty $a $b $v
    }]
    list $devs $pars
}

# ::zosdlab::check::extract::Renumber --
#	The nodes extresist names NET.tN, NET.nN or NET.rN get their numbers from the order
#	Magic walked the net in. Within one NET and letter they are numbered again, from 0,
#	in the order of a key made of what each connects to: device terminals (device name
#	and position), then resistors and capacitors (the far node, itself with its number
#	blanked, and the value). Ports are never renamed. Results: a dict old -> new name.
proc ::zosdlab::check::extract::Renumber {devices parasitics ports} {
    set keys [dict create]
    set blank {{n} {
	if {[regexp {^(.+)\.([tnr])\d+$} $n -> base k]} {return "$base.$k*"}
	return $n
    }}
    foreach d $devices {
	set pos 0
	foreach w [lrange $d 1 end] {
	    incr pos
	    if {[string first = $w] >= 0} break
	    dict lappend keys $w "0 [lindex $d 0] $pos"
	}
    }
    foreach p $parasitics {
	lassign $p ty a b v
	dict lappend keys $a "1 $ty [apply $blank $b] $v"
	dict lappend keys $b "1 $ty [apply $blank $a] $v"
    }
    set groups [dict create]
    dict for {n k} $keys {
	if {$n in $ports} continue
	if {[regexp {^(.+)\.([tnr])(\d+)$} $n -> base letter num]} {
	    dict lappend groups "$base.$letter" [list [join [lsort -ascii $k] |] $num $n]
	}
    }
    set map [dict create]
    dict for {prefix members} $groups {
	set i 0
	foreach m [lsort -ascii -index 0 [lsort -integer -index 1 $members]] {
	    dict set map [lindex $m 2] $prefix$i
	    incr i
	}
    }
    return $map
}

# A node's new name (Renumber's map), or its own.
proc ::zosdlab::check::extract::Node {map n} {
    if {[dict exists $map $n]} {return [dict get $map $n]}
    return $n
}
