# plot.tcl --
#
#	Plots where a picture beats a number, drawn by gnuplot from a lab's own scripts. A
#	lab's plots are labs/<lab>/plots/NAME.gp; each script's head says what it draws:
#	  # bench: step         the bench whose tt run folders it reads
#	  # caption: settling   a short caption
#	After a check, each script runs in each tt run folder of its bench (each stage, each
#	set of row conditions; no Monte Carlo sample), where it reads the bench's data files,
#	and writes NAME.svg and NAME.png there (the job has its own run folder, plot-*):
#	  gnuplot -e "cd '../BENCH RUN FOLDER'; <figures>; stage='pre'; corner='tt'; caption='...'; ref='...'"
#	          -e "set terminal svg ...; set output 'NAME.svg'" NAME.gp
#	          -e "set terminal pngcairo ...; set output 'NAME.png'" NAME.gp
#	<figures> are the run's RESULT lines as gnuplot variables (settle=3.2e-08; ...); `ref`
#	is a folder that holds the lab's reference data (plots/*.tsv, e.g. the reference's
#	curves a student's are drawn over), as seen from the bench's folder. A
#	plot that fails is noted and skipped: the table, not the picture, is the verdict.

namespace eval ::zosdlab::plot {
    variable svg {set terminal svg size 640,400 dynamic enhanced font 'Sans,11' background rgb 'white'}
    variable png {set terminal pngcairo size 640,400 font 'Sans,10'}
}

# ::zosdlab::plot::scripts --
#	Results: a lab's plot scripts as dicts {name path bench caption}.
proc ::zosdlab::plot::scripts {lab} {
    lmap gp [lsort [glob -nocomplain -directory [file join [dict get $lab dir] plots] *.gp]] {
	set head [dict create name [file rootname [file tail $gp]] path $gp bench "" caption ""]
	foreach l [split [::zosdlab::readfile $gp] \n] {
	    if {![regexp {^#\s*(bench|caption):\s*(.*?)\s*$} $l -> k v]} continue
	    dict set head $k $v
	}
	set head
    }
}

# ::zosdlab::plot::job --
#	Arguments: a plot script (scripts), the bench's run folder, the stage and corner,
#	the job's own run folder, the caption.
#	Results: a pool job that draws NAME.svg and NAME.png in the bench's folder.
proc ::zosdlab::plot::job {plot rundir stage corner dir caption} {
    variable svg
    variable png
    # the bench's folder as seen from the plot's own: the grader's names only
    # the lab's reference data beside its scripts (plots/*.tsv) are copied to the job's
    # folder; `ref` names that folder as seen from the bench's
    file mkdir $dir
    foreach f [glob -nocomplain -directory [file dirname [dict get $plot path]] *.tsv] {
	file copy -force $f $dir
    }
    set vars [list "cd '[::zosdlab::checks::relative $dir $rundir]'" "stage='$stage'" "corner='$corner'" \
	"caption='$caption'" "ref='[::zosdlab::checks::relative $rundir $dir]'"]
    dict for {k v} [::zosdlab::check::ngspice::figures $rundir] {
	if {[regexp {^[a-z_][a-z_0-9]*$} $k]} {lappend vars "$k=$v"}
    }
    set name [dict get $plot name]
    ::zosdlab::kit::tools gnuplot
    dict create id $dir dir $dir label "plot $name $stage" env {} \
	cmd [list gnuplot -e [join $vars "; "] \
	    -e "$svg; set output '$name.svg'" [dict get $plot path] \
	    -e "$png; set output '$name.png'" [dict get $plot path]]
}

# ::zosdlab::plot::runs --
#	Arguments: the lab dict, a check's run root and the steps it ran. Draws every plot of
#	the lab from its bench's tt runs and prints a line a plot.
#	Results: the svg paths written.
proc ::zosdlab::plot::runs {lab runroot steps} {
    set jobs {}
    set want {}
    foreach p [scripts $lab] {
	foreach s $steps {
	    if {[dict get $s kind] ne "ngspice" || [dict get $s bench] ne [dict get $p bench]
		|| [dict get $s corner] ne "tt" || [dict get $s sample] ne ""} continue
	    set d [dict get $s dir]
	    if {![file isdirectory $d]} continue
	    set stage [dict get $s stage]
	    set cond [expr {[dict get $s conditions] eq "-" ? "" : ", [dict get $s conditions]"}]
	    set cap "[dict get $p caption] at tt, $stage$cond"
	    lappend jobs [job $p $d $stage tt [file join $runroot plot-[dict get $p name]-[file tail $d]] $cap]
	    lappend want [file join $d [dict get $p name].svg] $cap
	}
    }
    if {![llength $jobs]} {return {}}
    # plots are no runs of the check: not counted, no progress lines
    ::zosdlab::pool::run $jobs -quiet 1
    set out {}
    foreach {svg cap} $want {
	if {![file exists $svg] || ![file exists [file rootname $svg].png]} {
	    ::zosdlab::note "plot: no [file tail $svg] in [file dirname $svg] (gnuplot's stderr.txt is in [file join $runroot plot-*])"
	    continue
	}
	::zosdlab::say "plot: $svg ($cap)"
	lappend out $svg
    }
    return $out
}
