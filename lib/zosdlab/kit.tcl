# kit.tcl --
#
#	Where the SG13G2 kit and its tool set-ups are. Every path the tools need comes from
#	here, from PDK_ROOT and PDK alone; a missing piece is "nokit", never a guess.

namespace eval ::zosdlab::kit {
    variable name ihp-sg13g2	;# the only kit the labs are written for
}

# ::zosdlab::kit::root --
#	Results: the kit's folder, $PDK_ROOT/$PDK. Errors with "nokit: ..." when PDK is not
#	ihp-sg13g2 or the kit's files that the grader uses are not there.
proc ::zosdlab::kit::root {} {
    variable name
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
	return -code error -errorcode NOKIT "nokit: PDK_ROOT is not set (the folder that holds $name)"
    }
    # An unset PDK means ours. Any other kit is refused, not silently switched: this
    # machine's shells start with PDK=sky130A, and a run must say which kit it used.
    set pdk $name
    if {[info exists ::env(PDK)] && $::env(PDK) ne ""} {
	set pdk $::env(PDK)
    }
    if {$pdk ne $name} {
	return -code error -errorcode NOKIT "nokit: PDK=$pdk, but the labs are written for $name (export PDK=$name)"
    }
    set dir [file join $::env(PDK_ROOT) $pdk]
    foreach need [Needed $dir] {
	if {![file exists $need]} {
	    return -code error -errorcode NOKIT "nokit: $need not found (PDK_ROOT=$::env(PDK_ROOT))"
	}
    }
    return $dir
}

proc ::zosdlab::kit::Needed {dir} {
    list [file join $dir libs.tech ngspice .spiceinit] \
	[file join $dir libs.tech ngspice models cornerMOShv.lib] \
	[file join $dir libs.tech magic ihp-sg13g2.magicrc] \
	[file join $dir libs.tech klayout tech drc run_drc.py] \
	[file join $dir libs.tech klayout tech lvs run_lvs.py] \
	[file join $dir libs.tech netgen ihp-sg13g2_setup.tcl]
}

# ::zosdlab::kit::file --
#	Arguments: a path inside the kit's folder, as words. Results: the full path.
proc ::zosdlab::kit::path {args} {
    file join [root] {*}$args
}

# ::zosdlab::kit::env --
#	Results: the environment every tool run gets (as a dict): the kit named explicitly,
#	and one thread per run so that parallel runs share the cores fairly.
proc ::zosdlab::kit::env {} {
    dict create PDK_ROOT $::env(PDK_ROOT) PDK $::zosdlab::kit::name OMP_NUM_THREADS 1
}

# ::zosdlab::kit::python --
#	Results: the Python that runs the kit's KLayout scripts and the FFTs (needs numpy and
#	the klayout module): $PYTHON_EXE where the machine names one, else python3.
proc ::zosdlab::kit::python {} {
    if {[info exists ::env(PYTHON_EXE)] && [file executable $::env(PYTHON_EXE)]} {
	return $::env(PYTHON_EXE)
    }
    return python3
}

# ::zosdlab::kit::tools --
#	Errors when a tool the grader runs is not on PATH: a missing tool is a failure.
proc ::zosdlab::kit::tools {names} {
    foreach t $names {
	if {[auto_execok $t] eq ""} {
	    return -code error -errorcode NOTOOL "tool not found on PATH: $t"
	}
    }
}
