# match.tcl --
#
#	Kind match: the project's matching check (lib/flow/match_check.py) on the built
#	GDS, for the matched groups the lab names in its match.tsv (group kind gate a b
#	note; see the script's header). A group is MOS fingers, or, with gate cap_cmim,
#	the MIM capacitor units; a side (a, b) is one net or several joined by commas.
#	Figures, each over the groups of its kinds:
#	  offset   um, the largest distance between the two sides' area weighted
#	           centroids (centroid, ratio)
#	  sides    the largest |a - b| member count on one side of an axis (centroid)
#	  run      the longest run of one side's fingers in a row (alternate)
#	  dummies  the most active units (on the group's nets) lacking, on one of their
#	           four sides, a unit of their size one array pitch away (array)
#	A figure is left out when a group it is taken over cannot be measured (a label
#	not found, a side with no member): its rows then miss with the note, which says
#	what to draw or label. The note also names the worst group of each figure.

::zosdlab::checks::layoutKind match layout layout

namespace eval ::zosdlab::check::match {
    variable out match.txt
    variable groups match.tsv
    variable figures {offset double sides integer run integer dummies integer}
}

# The lab's match.tsv is copied into the run folder: the script gets the grader's own
# names only (a path of the repo may hold characters a shell would read).
proc ::zosdlab::check::match::job {ctx step} {
    variable out
    variable groups
    set src [file join [dict get $ctx lab dir] $groups]
    if {![file isfile $src]} {
	return [dict create -error "match: the lab has no $groups (its matched groups) in [dict get $ctx lab dir]"]
    }
    set job [::zosdlab::checks::pyJob $ctx $step match_check.py $out]
    file copy -force $src [file join [dict get $step dir] $groups]
    dict lappend job cmd $groups
    return $job
}

# Every figure the script wrote, with its note; no file or a figure that is no number
# is a tool failure, never a figure.
proc ::zosdlab::check::match::result {ctx step} {
    variable out
    variable figures
    set dir [dict get $step dir]
    set path [file join $dir $out]
    if {[catch {::zosdlab::checks::keyLines $path note} kv]} {
	return [dict create -error "match: $kv; [::zosdlab::checks::tail [file join $dir stderr.txt]]"]
    }
    set r [dict create]
    dict for {key type} $figures {
	if {![dict exists $kv $key]} continue
	set v [dict get $kv $key]
	# a plain number: `string is double` takes nan and inf too
	if {![string is $type -strict $v] || ![regexp {^-?[0-9.]+(e[-+]?[0-9]+)?$} $v]} {
	    return [dict create -error "match: bad result \"$v\" for $key in $path"]
	}
	dict set r $key $v
    }
    dict set r -note [dict get $kv note]
}
