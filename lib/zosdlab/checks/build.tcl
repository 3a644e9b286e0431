# build.tcl --
#
#	Kind build (a producer): Magic runs the student's layout script in a safe
#	interpreter (lib/flow/magic_build.tcl), drawing into a new cell TOP saved as TOP.mag
#	and TOP.gds in the run folder. Only the kit's generators of the kit table may be
#	called; the blocks the lab uses (lab.tsv `uses`) are drawn first by their labs'
#	reference scripts, so that the student's script may place them. No exit code is a verdict: the driver's last stdout line is the marker.

namespace eval ::zosdlab::check::build {
    variable gives layout
    variable family -
}

proc ::zosdlab::check::build::needs {stage} {return {}}

proc ::zosdlab::check::build::steps {ctx rows} {
    set top [dict get $ctx lab top]
    list [dict create id build kind build stage post corner - sample "" rows {} needs {} \
	label "magic build $top" what "the layout script"]
}

# The student's script is copied into the run folder; a missing script or a link is the
# student's error.
proc ::zosdlab::check::build::job {ctx step} {
    set name [dict get $ctx lab layout]
    set script [file join [dict get $ctx src] $name]
    if {$name eq "-"} {return [dict create -error "lab [dict get $ctx lab n] has no layout"]}
    if {![file isfile $script]} {
	return [dict create -error "no $name in [dict get $ctx src]: the layout rows need the Magic script"]
    }
    if {[file type $script] eq "link"} {
	return [dict create -error "$name is a link: hand in the file itself (a link could reach outside the folder)"]
    }
    file mkdir [dict get $step dir]
    file copy $script [dict get $step dir]
    if {[catch {Uses [dict get $ctx lab] [dict get $step dir] [::zosdlab::check::netlist::Refs $ctx]} uses]} {
	return [dict create -error $uses]
    }
    scriptJob $name [dict get $ctx lab top] [dict get $step dir] $uses
}

# ::zosdlab::check::build::Uses --
#	Arguments: the lab's settings, the run folder, reference copies (netlist::Refs).
#	Results: the ZOSDLAB_USES list of
#	lib/flow/magic_build.tcl, {cell script lab-top} for each block the lab uses whose
#	lab has a layout; that lab's reference script is copied into the run folder.
proc ::zosdlab::check::build::Uses {lab dir {refs {}}} {
    set out {}
    if {[dict get $lab uses] eq "-"} {return {}}
    foreach u [dict get $lab uses] {
	set other [::zosdlab::check::netlist::provider $u [dict get $lab n]]
	if {[dict get $other layout] eq "-"} continue
	set copy uses_[dict get $other n]_[dict get $other layout]
	if {![file exists [file join $dir $copy]]} {
	    file copy [file join [::zosdlab::check::netlist::refdir $other $refs] [dict get $other layout]] \
		[file join $dir $copy]
	}
	lappend out [list $u $copy [dict get $other top]]
    }
    return $out
}

# ::zosdlab::check::build::scriptJob --
#	Arguments: the layout script's name inside the run folder, the top cell, the run
#	folder, the blocks of other labs (Uses). Results: the Magic job.
proc ::zosdlab::check::build::scriptJob {script top rundir {uses {}}} {
    set dir [file normalize $rundir]
    if {[file pathtype $script] ne "relative" || ![file isfile [file join $dir $script]]} {
	return -code error "layout script $script is not a file in the run folder $dir"
    }
    ::zosdlab::checks::magicJob $dir magic_build.tcl [dict create ZOSDLAB_TOP $top \
	ZOSDLAB_SCRIPT $script ZOSDLAB_USES $uses ZOSDLAB_GENERATORS [::zosdlab::kit::generators]]
}

# A layout with no device gives no points: the layout rows miss without running.
proc ::zosdlab::check::build::result {ctx step} {
    if {[catch {built [dict get $step dir] [dict get $ctx lab top]} r]} {
	return [dict create -error "layout script: $r"]
    }
    if {[dict get $r devices] == 0} {
	dict set r -empty "the layout holds no device of the kit: nothing to check"
    }
    return $r
}

# ::zosdlab::check::build::built --
#	Arguments: the build's run folder, the top cell.
#	Results: a dict {gds PATH mag PATH bbox_um2 A devices N} (A: Magic's bounding box;
#	N: the kit devices placed at any depth below the top cell, via stacks not
#	counted). Errors with a message for the student when the script failed (its line
#	and what was wrong, a forbidden command, a limit passed) or Magic ended without
#	its marker line.
proc ::zosdlab::check::build::built {rundir top} {
    set dir [file normalize $rundir]
    set marker [::zosdlab::checks::marker [file join $dir stdout.txt] ZOSDLAB_BUILD_]
    if {$marker eq ""} {
	return -code error "Magic ended before the layout script finished (no end marker);\
	    [::zosdlab::checks::tail [file join $dir stderr.txt]]"
    }
    if {[regexp {^ZOSDLAB_BUILD_ERROR (.*)$} $marker -> msg]} {
	return -code error $msg
    }
    # ZOSDLAB_BUILD_OK area x1 y1 x2 y2 devices
    if {![regexp {^ZOSDLAB_BUILD_OK (\S+) \S+ \S+ \S+ \S+ (\d+)$} $marker -> area devices]} {
	return -code error "unreadable build marker: $marker"
    }
    set gds [file join $dir $top.gds]
    set mag [file join $dir $top.mag]
    foreach f [list $gds $mag] {
	if {![file isfile $f]} {return -code error "Magic reported success but wrote no $f"}
    }
    dict create gds $gds mag $mag bbox_um2 $area devices $devices
}
