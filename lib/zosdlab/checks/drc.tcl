# drc.tcl --
#
#	Kind drc: the kit's full KLayout DRC deck with its antenna rules (run_drc.py, one
#	thread) on the built GDS. Density rules are off: they hold for a finished tile, whose
#	fill the foundry adds, not for a block of a few hundred um2. Figure: count.

::zosdlab::checks::layoutKind drc drc layout

# The kit's script hands paths to a shell: it gets only names relative to the run
# folder, which are the grader's own. --mp=1 runs the decks one after the other;
# --density_thr=1 is the thread count of each deck (the kit's default is the CPU
# count): with 8 threads the maximal deck ended with a segfault (exit 11, after
# "completed") in 2 of 3 runs of lab 1's layout beside other tool runs.
proc ::zosdlab::check::drc::job {ctx step} {
    set dir [file normalize [dict get $step dir]]
    file mkdir $dir
    dict create dir $dir \
	cmd [list [::zosdlab::kit::python] [::zosdlab::kit::path drc] \
	    --path=[::zosdlab::checks::relative $dir [dict get [::zosdlab::checks::have $ctx layout] gds]] \
	    --topcell=[dict get $ctx lab top] --run_dir=. --mp=1 --density_thr=1 --no_density --antenna] \
	env [::zosdlab::kit::env]
}

# Results: {count N categories {RULE n ...}}, with a note naming the rules broken.
proc ::zosdlab::check::drc::result {ctx step} {
    if {[catch {report [dict get $step dir]} r]} {return [dict create -error "drc: $r"]}
    if {[dict size [dict get $r categories]]} {dict set r -note "rules: [dict get $r categories]"}
    return $r
}

# ::zosdlab::check::drc::report --
#	Arguments: the DRC run folder.
#	Results: a dict {count N categories {RULE n ...}}, counted from the merged report
#	*_full.lyrdb. Errors when the report is missing or unreadable: a crashed deck must
#	not read as zero violations.
proc ::zosdlab::check::drc::report {rundir} {
    set dir [file normalize $rundir]
    set reports [glob -nocomplain -directory $dir *_full.lyrdb]
    if {[llength $reports] != 1} {
	return -code error "DRC tool failure: [llength $reports] *_full.lyrdb reports in $dir;\
	    [::zosdlab::checks::tail [file join $dir stderr.txt]]"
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
