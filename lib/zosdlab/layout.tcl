# layout.tcl --
#
#	The layout side of a check: Magic build of the student's script, KLayout DRC,
#	KLayout and netgen LVS, the guard-ring check, the area, Magic extraction.
#
#	Every step is a pair. A *_job proc prepares a run folder and returns a job dict
#	{dir D cmd {argv ...} env {VAR value ...}} for the pool (lib/zosdlab/pool.tcl),
#	which runs argv in D with stdout/stderr to D/stdout.txt and D/stderr.txt. A
#	*_result proc reads the folder afterwards. No tool's exit code is a verdict:
#	Magic, netgen and KLayout LVS exit 0 on failure, so each result reads the
#	tool's own files, and a file that is missing is an error (tool failure), never
#	a pass. The drivers the jobs run are in lib/flow/.

namespace eval ::zosdlab::layout {}

# the drivers the jobs run
set ::zosdlab::layout::flow [file join [file dirname [file dirname [file dirname \
    [file normalize [info script]]]]] lib flow]
# student netlist device -> CDL element letter (the kit's LVS wants primitives)
set ::zosdlab::layout::cdl {
    sg13_hv_nmos M sg13_hv_pmos M sg13_lv_nmos M sg13_lv_pmos M
    cap_cmim C cap_rfcmim C rppd R rsil R rhigh R
}

# ---------------------------------------------------------------------------
# build

# ::zosdlab::layout::build_job --
#	Arguments: the student's Magic Tcl script (a file name or path inside the run
#	folder, where the grader has copied it), the top cell name, the run folder.
#	Results: a job dict that runs lib/flow/magic_build.tcl in Magic: the script
#	runs in a safe interpreter and draws into a new cell TOP, saved as TOP.mag and
#	TOP.gds in the run folder.
proc ::zosdlab::layout::build_job {script top rundir} {
    set dir [file normalize $rundir]
    if {[file pathtype $script] ne "relative"} {
	set rel [Inside $dir $script]
    } else {
	set rel $script
    }
    if {$rel eq "" || ![file isfile [file join $dir $rel]]} {
	return -code error "layout script $script is not a file in the run folder $dir"
    }
    ::zosdlab::kit::tools magic
    dict create dir $dir \
	cmd [list magic -dnull -noconsole -rcfile [Magicrc] [file join $::zosdlab::layout::flow magic_build.tcl]] \
	env [dict merge [::zosdlab::kit::env] [dict create ZOSDLAB_TOP $top ZOSDLAB_SCRIPT $rel]]
}

# ::zosdlab::layout::build_result --
#	Arguments: the build's run folder, the top cell name.
#	Results: a dict {gds PATH mag PATH bbox_um2 A} (A: Magic's bounding box). Errors
#	with a message for the student when the script failed (its line and what was
#	wrong, a forbidden command) or Magic ended without its marker line.
proc ::zosdlab::layout::build_result {rundir top} {
    set dir [file normalize $rundir]
    set marker [Marker [file join $dir stdout.txt] ZOSDLAB_BUILD_]
    if {$marker eq ""} {
	return -code error "Magic ended before the layout script finished (no end marker);\
	    [Tail [file join $dir stderr.txt]]"
    }
    if {[regexp {^ZOSDLAB_BUILD_ERROR (.*)$} $marker -> msg]} {
	return -code error $msg
    }
    if {![regexp {^ZOSDLAB_BUILD_OK (\S+)} $marker -> area]} {
	return -code error "unreadable build marker: $marker"
    }
    set gds [file join $dir $top.gds]
    set mag [file join $dir $top.mag]
    foreach f [list $gds $mag] {
	if {![file isfile $f]} {return -code error "Magic reported success but wrote no $f"}
    }
    dict create gds $gds mag $mag bbox_um2 $area
}

# ---------------------------------------------------------------------------
# DRC

# ::zosdlab::layout::drc_job --
#	Arguments: the GDS, its top cell, the run folder.
#	Results: a job dict that runs the kit's full KLayout deck (run_drc.py, one
#	thread, density rules off: they belong to a finished tile, not a block).
proc ::zosdlab::layout::drc_job {gds top rundir} {
    set dir [file normalize $rundir]
    file mkdir $dir
    dict create dir $dir \
	cmd [list [::zosdlab::kit::python] [::zosdlab::kit::path libs.tech klayout tech drc run_drc.py] \
	    --path=[file normalize $gds] --topcell=$top --run_dir=$dir --mp=1 --no_density] \
	env [::zosdlab::kit::env]
}

# ::zosdlab::layout::drc_result --
#	Arguments: the DRC run folder.
#	Results: a dict {count N categories {RULE n ...}}, counted from the merged
#	report *_full.lyrdb. Errors when the report is missing or unreadable: a crashed
#	deck must not read as zero violations.
proc ::zosdlab::layout::drc_result {rundir} {
    set dir [file normalize $rundir]
    set reports [glob -nocomplain -directory $dir *_full.lyrdb]
    if {[llength $reports] != 1} {
	return -code error "DRC tool failure: [llength $reports] *_full.lyrdb reports in $dir;\
	    [Tail [file join $dir stderr.txt]]"
    }
    set xml [::zosdlab::readfile [lindex $reports 0]]
    if {![string match *</report-database>* $xml]
	    || ![regexp {<items>(.*)</items>|<items\s*/>} $xml -> items]} {
	return -code error "DRC tool failure: [lindex $reports 0] is incomplete"
    }
    set cats [dict create]
    set count 0
    foreach {- item} [regexp -all -inline {<item>(.*?)</item>} $items] {
	if {![regexp {<category>'?([^<']*)'?</category>} $item -> rule]} {
	    return -code error "DRC tool failure: an item without a rule in [lindex $reports 0]"
	}
	dict incr cats $rule
	incr count
    }
    dict create count $count categories $cats
}

# ---------------------------------------------------------------------------
# guard ring and area (lib/flow/ring_check.py, lib/flow/gds_area.py)

# ::zosdlab::layout::ring_job --
#	Arguments: the GDS, its top cell, the run folder.
#	Results: a job dict for the closed-ring check (see ring_result).
proc ::zosdlab::layout::ring_job {gds top rundir} {
    PyJob ring_check.py $gds $top $rundir ring.txt
}

# ::zosdlab::layout::ring_result --
#	Arguments: the ring-check run folder.
#	Results: a dict {rings N message TEXT}: N is 1 when every MOS gate lies inside
#	a closed p+ substrate-contact ring (an hv one for thick-oxide gates), else 0
#	and the message says what is wrong (no ring, a gap, a device outside).
proc ::zosdlab::layout::ring_result {rundir} {
    set kv [KeyLines [file join [file normalize $rundir] ring.txt] {rings message}]
    if {![string is integer -strict [dict get $kv rings]]} {
	return -code error "ring check: bad result \"[dict get $kv rings]\""
    }
    return $kv
}

# ::zosdlab::layout::area_job --
#	Arguments: the GDS, its top cell, the run folder.
#	Results: a job dict for the bounding-box area as KLayout reads the GDS.
proc ::zosdlab::layout::area_job {gds top rundir} {
    PyJob gds_area.py $gds $top $rundir area.txt
}

# ::zosdlab::layout::area_result --
#	Arguments: the area run folder. Results: a dict {area_um2 A}.
proc ::zosdlab::layout::area_result {rundir} {
    set kv [KeyLines [file join [file normalize $rundir] area.txt] {area_um2}]
    if {![string is double -strict [dict get $kv area_um2]]} {
	return -code error "area: bad result \"[dict get $kv area_um2]\""
    }
    dict create area_um2 [dict get $kv area_um2]
}

# ---------------------------------------------------------------------------
# extraction

# ::zosdlab::layout::extract_job --
#	Arguments: the built TOP.mag (its generated cells beside it), the top cell,
#	the run folder.
#	Results: a job dict that extracts in Magic. The .mag files are copied into the
#	run folder first, so the .ext files and netlists stay out of the build folder.
proc ::zosdlab::layout::extract_job {mag top rundir} {
    set dir [file normalize $rundir]
    file mkdir $dir
    foreach f [glob -nocomplain -directory [file dirname [file normalize $mag]] *.mag] {
	file copy -force $f $dir
    }
    ::zosdlab::kit::tools magic
    dict create dir $dir \
	cmd [list magic -dnull -noconsole -rcfile [Magicrc] [file join $::zosdlab::layout::flow magic_extract.tcl]] \
	env [dict merge [::zosdlab::kit::env] [dict create ZOSDLAB_TOP $top]]
}

# ::zosdlab::layout::extract_result --
#	Arguments: the extraction run folder, the top cell, the lab's pins in their
#	canonical order.
#	Results: a dict {lvs_netlist PATH sim_netlist PATH}. The simulation netlist
#	holds `.subckt TOP` with exactly the given pins in that order (Magic orders
#	ports as it finds them): a pin the layout lacks becomes an unconnected port,
#	a port that is no pin becomes an internal node, so a bench can always
#	instantiate it and a missing pin shows as a miss, not a crash.
proc ::zosdlab::layout::extract_result {rundir top pins} {
    set dir [file normalize $rundir]
    set marker [Marker [file join $dir stdout.txt] ZOSDLAB_EXTRACT_]
    if {$marker ne "ZOSDLAB_EXTRACT_OK"} {
	if {[regexp {^ZOSDLAB_EXTRACT_ERROR (.*)$} $marker -> msg]} {
	    return -code error "extraction: $msg"
	}
	return -code error "extraction: Magic ended without its marker;\
	    [Tail [file join $dir stderr.txt]]"
    }
    set lvs [file join $dir ${top}_lvs.spice]
    set raw [file join $dir ${top}_sim_raw.spice]
    set sim [file join $dir ${top}_sim.spice]
    ::zosdlab::writefile $sim [Reorder [::zosdlab::readfile $raw] $top $pins]
    dict create lvs_netlist $lvs sim_netlist $sim
}

# Rewrites the top subcircuit's header with the canonical pins. Ports are net
# names inside the body, so only the header changes.
proc ::zosdlab::layout::Reorder {text top pins} {
    set out {}
    set lines [split [string map {\r ""} $text] \n]
    set found 0
    for {set i 0} {$i < [llength $lines]} {incr i} {
	set l [lindex $lines $i]
	if {!$found && [regexp -nocase "^\\.subckt\\s+${top}(\\s|\$)" $l]} {
	    # the header may continue on + lines
	    set words [lrange [regexp -all -inline {\S+} $l] 2 end]
	    while {[regexp {^\+(.*)$} [lindex $lines $i+1] -> more]} {
		lappend words {*}[regexp -all -inline {\S+} $more]
		incr i
	    }
	    set missing [lmap p $pins {if {$p in $words} continue; set p}]
	    set extra [lmap w $words {if {$w in $pins} continue; set w}]
	    lappend out "* ports reordered by zosdlab to the lab's pin order: $pins"
	    if {[llength $missing]} {lappend out "* pins missing in the layout (left open): $missing"}
	    if {[llength $extra]} {lappend out "* layout ports that are no pin (internal here): $extra"}
	    lappend out ".subckt $top $pins"
	    set found 1
	    continue
	}
	lappend out $l
    }
    if {!$found} {return -code error "extraction: no .subckt $top in the extracted netlist"}
    return [join $out \n]
}

# ---------------------------------------------------------------------------
# LVS: KLayout (GDS vs CDL) and netgen (Magic's netlist vs the student's SPICE)

# ::zosdlab::layout::lvs_job --
#	Arguments: the GDS, the top cell, the student's clean SPICE netlist (.subckt
#	TOP ... .ends, X lines of kit devices), Magic's LVS netlist, the run folder.
#	Results: a job dict that runs both tools (lib/flow/lvs_pair.tcl). The CDL for
#	KLayout is written here from the student's netlist: kit MOS X lines become M
#	lines, cap_cmim C lines, rppd R lines.
proc ::zosdlab::layout::lvs_job {gds top netlist extracted rundir} {
    set dir [file normalize $rundir]
    file mkdir $dir
    set cdl [file join $dir $top.cdl]
    set sch [file join $dir $top.spice]
    ::zosdlab::writefile $cdl [Cdl [::zosdlab::readfile $netlist]]
    file copy -force $netlist $sch
    ::zosdlab::kit::tools netgen
    dict create dir $dir \
	cmd [list [info nameofexecutable] [file join $::zosdlab::layout::flow lvs_pair.tcl] $top \
	    [file normalize $gds] $cdl [file normalize $extracted] $sch [::zosdlab::kit::python]] \
	env [::zosdlab::kit::env]
}

# ::zosdlab::layout::lvs_result --
#	Arguments: the LVS run folder.
#	Results: a dict {errors N klayout STATUS netgen STATUS message TEXT}. STATUS is
#	match or mismatch (netgen: also "property errors"). N is the sum of both
#	tools' bad items and is 0 only when both match. Errors when a tool left no
#	result (a crash is not a verdict).
proc ::zosdlab::layout::lvs_result {rundir} {
    set dir [file normalize $rundir]
    set kst [file join $dir klayout_status.txt]
    if {![file isfile $kst]} {
	return -code error "KLayout LVS failure: no result in $dir/klayout\
	    (see klayout.log); [Tail [file join $dir stderr.txt]]"
    }
    set kerr -1
    set kstatus ""
    set kdetail {}
    foreach l [split [::zosdlab::readfile $kst] \n] {
	regexp {^status (\S+)} $l -> kstatus
	regexp {^errors (\d+)} $l -> kerr
	if {[regexp {^detail (.*)} $l -> d]} {lappend kdetail $d}
    }
    if {$kstatus ni {match mismatch} || $kerr < 0} {
	return -code error "KLayout LVS failure: unreadable $kst"
    }
    lassign [Netgen $dir] nstatus nerr ndetail
    set msg {}
    lappend msg "KLayout: $kstatus[expr {$kerr ? " ($kerr)" : ""}]"
    foreach d [lrange $kdetail 0 4] {lappend msg "  $d"}
    lappend msg "netgen: $nstatus[expr {$nerr ? " ($nerr)" : ""}]"
    foreach d [lrange $ndetail 0 4] {lappend msg "  $d"}
    dict create errors [expr {$kerr + $nerr}] klayout $kstatus netgen $nstatus \
	message [join $msg \n]
}

# netgen's verdict: match only on "Circuits match uniquely." without "Property
# errors"; the count is the top cell's bad nets, bad elements and property
# mismatches from netgen.json (at least 1 on any failure).
proc ::zosdlab::layout::Netgen {dir} {
    set txt [file join $dir netgen.txt]
    if {![file isfile $txt]} {
	return -code error "netgen failure: no netgen.txt in $dir (see netgen.log)"
    }
    set report [::zosdlab::readfile $txt]
    if {![regexp {Final result:} $report]} {
	return -code error "netgen failure: $txt has no final result"
    }
    set unique [regexp {Circuits match uniquely\.} $report]
    set props [regexp {Property errors were found} $report]
    set n 0
    set detail {}
    set js [file join $dir netgen.json]
    if {[file isfile $js] && ![catch {package require json}]
	    && ![catch {::json::json2dict [::zosdlab::readfile $js]} cells]} {
	foreach c $cells {
	    foreach key {badnets badelements properties} {
		if {[dict exists $c $key]} {incr n [llength [dict get $c $key]]}
	    }
	    if {[dict exists $c properties]} {
		foreach p [dict get $c properties] {
		    lappend detail "property [lindex $p 0 0]: [join [lindex $p 0 1] {, }]\
			vs [lindex $p 1 0]: [join [lindex $p 1 1] {, }]"
		}
	    }
	}
    }
    foreach l [split $report \n] {
	if {[regexp {^(Netlists do not match|Top level cell failed|.*pin.*mismatch)} $l]} {
	    lappend detail [string trim $l]
	}
    }
    if {$unique && !$props} {return [list match 0 {}]}
    set status [expr {$unique ? "property errors" : "mismatch"}]
    list $status [expr {max(1, $n)}] $detail
}

# The student's SPICE as CDL: + lines joined, comments dropped, .param numbers
# put in place, X lines of kit devices as primitives; other lines as they are.
proc ::zosdlab::layout::Cdl {text} {
    variable cdl
    set joined {}
    foreach l [split [string map {\r ""} $text] \n] {
	if {[regexp {^\+(.*)$} $l -> more] && [llength $joined]} {
	    lset joined end "[lindex $joined end] $more"
	} else {
	    lappend joined $l
	}
    }
    set params [dict create]
    foreach l $joined {
	if {[regexp -nocase {^\s*\.param\s+(.*)$} $l -> body]} {
	    foreach {- k v} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $body] {
		dict set params [string tolower $k] $v
	    }
	}
    }
    set out [list "* CDL written by zosdlab from the student's netlist, for KLayout LVS"]
    foreach l $joined {
	set l [string trim $l]
	if {$l eq "" || [string index $l 0] eq "*" || [regexp -nocase {^\.(param|end$)} $l]} continue
	set words [regexp -all -inline {\S+} $l]
	if {[string toupper [string index $l 0]] ne "X"} {
	    lappend out $l
	    continue
	}
	set nodes {}
	set kv {}
	foreach w [lrange $words 1 end] {
	    if {[regexp {^(\w+)=(.*)$} $w -> k v]} {
		set v [string trim $v "{}'"]
		if {[dict exists $params [string tolower $v]]} {
		    set v [dict get $params [string tolower $v]]
		}
		lappend kv $k=$v
	    } else {
		lappend nodes $w
	    }
	}
	set model [lindex $nodes end]
	set nodes [lrange $nodes 0 end-1]
	if {[dict exists $cdl $model]} {
	    set name [string range [lindex $words 0] 1 end]
	    lappend out [join [list [dict get $cdl $model]$name {*}$nodes $model {*}$kv]]
	} else {
	    lappend out [join [list [lindex $words 0] {*}$nodes $model {*}$kv]]
	}
    }
    lappend out .end
    return [join $out \n]\n
}

# ---------------------------------------------------------------------------
# helpers

proc ::zosdlab::layout::Magicrc {} {
    ::zosdlab::kit::path libs.tech magic ihp-sg13g2.magicrc
}

proc ::zosdlab::layout::PyJob {script gds top rundir out} {
    set dir [file normalize $rundir]
    file mkdir $dir
    file delete [file join $dir $out]
    dict create dir $dir \
	cmd [list [::zosdlab::kit::python] [file join $::zosdlab::layout::flow $script] [file normalize $gds] $top $out] \
	env [::zosdlab::kit::env]
}

# A path relative to dir when it lies inside dir, else "".
proc ::zosdlab::layout::Inside {dir path} {
    set p [file normalize $path]
    if {[string first $dir/ $p] != 0} {return ""}
    string range $p [string length $dir/] end
}

# The last line of a file that starts with prefix, or "".
proc ::zosdlab::layout::Marker {path prefix} {
    if {![file isfile $path]} {return ""}
    set last ""
    foreach l [split [::zosdlab::readfile $path] \n] {
	if {[string match $prefix* $l]} {set last [string trimright $l]}
    }
    return $last
}

# "key value" lines; every key in need must be there.
proc ::zosdlab::layout::KeyLines {path need} {
    if {![file isfile $path]} {
	return -code error "tool failure: no [file tail $path] in [file dirname $path]"
    }
    set kv [dict create]
    foreach l [split [::zosdlab::readfile $path] \n] {
	if {[regexp {^(\w+) (.*)$} $l -> k v]} {dict set kv $k $v}
    }
    foreach k $need {
	if {![dict exists $kv $k]} {return -code error "tool failure: no \"$k\" in $path"}
    }
    return $kv
}

# The end of a tool's stderr, for an error message.
proc ::zosdlab::layout::Tail {path} {
    if {![file isfile $path]} {return "no [file tail $path]"}
    set lines [lmap l [split [string trim [::zosdlab::readfile $path]] \n] {
	if {[string trim $l] eq ""} continue
	set l
    }]
    if {![llength $lines]} {return "[file tail $path] is empty"}
    return "[file tail $path]: [join [lrange $lines end-2 end] { | }]"
}
