# pool.tcl --
#
#	Runs tool jobs in parallel: one run folder a job, one job a worker, up to the
#	machine's cores. A job is a dict {id dir cmd env label}: cmd (an argv list) runs in
#	dir with env added, no stdin, stdout to dir/stdout.txt and stderr to dir/stderr.txt.
#	bash's `times` after the tool gives the tool's CPU time, summed for the end line.
#	Every run is bounded by counts, never by seconds: its address space (ulimit -v) and
#	the bytes of any file it writes (ulimit -f), ZOSDLAB_MEM_MB and ZOSDLAB_OUT_MB.
#	ZOSDLAB_LAUNCH hands every run to an existing job engine: its words go before the
#	run's command, or in place of a word {} (e.g. `srun --ntasks=1 --cpus-per-task=1`,
#	`parallel --will-cite -q -N0 --sshlogin HOST {} ::: 1`); the run folders must then be
#	on a file system the engine's hosts share.

namespace eval ::zosdlab::pool {
    variable stats {runs 0 cpu 0.0}	;# over the life of the process
    variable bounds {mem_mb 4096 out_mb 256}	;# per run, unless the environment says
}

# ::zosdlab::pool::bounds --
#	Results: the bounds of a run, {mem_mb N out_mb N}, from the environment where set.
proc ::zosdlab::pool::bounds {} {
    variable bounds
    set out $bounds
    foreach {k e} {mem_mb ZOSDLAB_MEM_MB out_mb ZOSDLAB_OUT_MB} {
	if {[info exists ::env($e)] && [string is integer -strict $::env($e)] && $::env($e) > 0} {
	    dict set out $k $::env($e)
	}
    }
    return $out
}

# ::zosdlab::pool::exceeded --
#	Arguments: a job's run folder and its exit code.
#	Results: "" or what bound the run passed, for the table.
proc ::zosdlab::pool::exceeded {dir rc} {
    set b [bounds]
    # SIGXFSZ: a file grew past ulimit -f
    if {$rc == 128 + 25} {
	return "the run wrote a file past [dict get $b out_mb] MB and was stopped (ZOSDLAB_OUT_MB): a netlist or layout far larger than the lab needs?"
    }
    if {$rc == 0} {return ""}
    foreach f {stderr.txt stdout.txt} {
	set p [file join $dir $f]
	if {[file exists $p] && [regexp -nocase {bad_alloc|out of memory|cannot allocate memory|can't allocate|MemoryError|malloc.*fail} [::zosdlab::readfile $p]]} {
	    return "the run needed more than [dict get $b mem_mb] MB of memory and was stopped (ZOSDLAB_MEM_MB): a netlist or layout far larger than the lab needs?"
	}
    }
    return ""
}

# ::zosdlab::pool::cores --
#	Results: the number of workers: ZOSDLAB_JOBS if set, else the machine's cores.
proc ::zosdlab::pool::cores {} {
    if {[info exists ::env(ZOSDLAB_JOBS)] && [string is integer -strict $::env(ZOSDLAB_JOBS)]
	&& $::env(ZOSDLAB_JOBS) > 0} {
	return $::env(ZOSDLAB_JOBS)
    }
    if {![catch {exec nproc} n] && [string is integer -strict $n]} {return $n}
    return 2
}

# ::zosdlab::pool::run --
#	Arguments: a list of job dicts; -quiet 1 for jobs that are no runs of a check (the
#	plots): no progress line, not counted; -done CMD: after each job, CMD ID RC is called
#	and returns the jobs that may start now (a check's next steps, which need what that
#	job made): they go to the head of the queue, so that a core never waits for a whole
#	batch to end. Results: a dict id -> {rc N cpu S}, in the order the jobs were given.
#	Progress goes to stderr, one line a finished job. An error of CMD is raised once the
#	running jobs have ended.
proc ::zosdlab::pool::run {jobs args} {
    variable Quiet [expr {[dict exists $args -quiet] && [dict get $args -quiet]}]
    variable Then [expr {[dict exists $args -done] ? [dict get $args -done] : ""}]
    variable Failed {}
    variable stats
    set saved $stats
    variable Q $jobs
    variable Ids [lmap j $jobs {dict get $j id}]
    variable Left [llength $jobs]
    variable Total [llength $jobs]
    variable Done [dict create]
    variable Running 0
    if {$Left == 0} {return {}}
    Fill
    while {$Left > 0} {vwait ::zosdlab::pool::Left}
    set out [dict create]
    foreach id $Ids {dict set out $id [dict get $Done $id]}
    if {$Quiet} {set stats $saved}
    if {[llength $Failed]} {return -options [lindex $Failed 1] [lindex $Failed 0]}
    return $out
}

# Starts queued jobs while a worker is free.
proc ::zosdlab::pool::Fill {} {
    variable Q
    variable Running
    set n [cores]
    while {$Running < $n && [llength $Q]} {Start}
}

proc ::zosdlab::pool::Start {} {
    variable Q
    variable Running
    set job [lindex $Q 0]
    set Q [lrange $Q 1 end]
    set dir [dict get $job dir]
    file mkdir $dir
    set envs {}
    if {[dict exists $job env]} {
	dict for {k v} [dict get $job env] {lappend envs $k=$v}
    }
    # bash bounds the run, runs the tool with its output in files, then reports its
    # children's CPU time
    set sh {cd "$1" || exit 97; ulimit -v "$2" && ulimit -f "$3" || exit 96; shift 3
	"$@" </dev/null >stdout.txt 2>stderr.txt; rc=$?; times >times.txt; exit $rc}
    set b [bounds]
    set argv [Launch [list env {*}$envs bash -c $sh zosdlab $dir [expr {[dict get $b mem_mb] * 1024}] \
	[expr {[dict get $b out_mb] * 1024}] {*}[dict get $job cmd]]]
    set f [open |$argv r]
    fconfigure $f -blocking 0
    fileevent $f readable [list ::zosdlab::pool::Finish $f $job [clock milliseconds]]
    incr Running
}

# ::zosdlab::pool::Launch --
#	Results: a run's argv as ZOSDLAB_LAUNCH hands it to a job engine (see the header).
proc ::zosdlab::pool::Launch {argv} {
    if {![info exists ::env(ZOSDLAB_LAUNCH)] || [string trim $::env(ZOSDLAB_LAUNCH)] eq ""} {return $argv}
    set words [regexp -all -inline {\S+} $::env(ZOSDLAB_LAUNCH)]
    set i [lsearch -exact $words "{}"]
    if {$i < 0} {return [concat $words $argv]}
    concat [lrange $words 0 $i-1] $argv [lrange $words $i+1 end]
}

proc ::zosdlab::pool::Finish {f job t0} {
    variable Q
    variable Left
    variable Total
    variable Done
    variable Running
    variable stats
    read $f
    if {![eof $f]} return
    fconfigure $f -blocking 1
    set rc 0
    if {[catch {close $f} msg opts]} {
	set ec [dict get $opts -errorcode]
	set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    set cpu [Cpu [file join [dict get $job dir] times.txt]]
    dict set Done [dict get $job id] [dict create rc $rc cpu $cpu]
    dict incr stats runs
    dict set stats cpu [expr {[dict get $stats cpu] + $cpu}]
    incr Running -1
    set label [expr {[dict exists $job label] ? [dict get $job label] : [dict get $job id]}]
    variable Quiet
    if {!$Quiet} {
	::zosdlab::note [format {[%*d/%d] %-34s %6.1f s%s} [string length $Total] \
	    [expr {$Total - $Left + 1}] $Total $label [expr {([clock milliseconds] - $t0) / 1000.0}] \
	    [expr {$rc ? "  (exit $rc)" : ""}]]
    }
    variable Then
    variable Failed
    if {$Then ne "" && ![llength $Failed]} {
	# what this job made may let further jobs start; they go first
	if {[catch {{*}$Then [dict get $job id] $rc} more opts]} {
	    set Failed [list $more $opts]
	} elseif {[llength $more]} {
	    set Q [concat $more $Q]
	    variable Ids
	    lappend Ids {*}[lmap j $more {dict get $j id}]
	    incr Total [llength $more]
	    incr Left [llength $more]
	}
    }
    Fill
    incr Left -1
}

# Reads bash's `times`: line 2 holds the children's user and system time, e.g. 0m1.234s.
proc ::zosdlab::pool::Cpu {path} {
    if {[catch {open $path r} f]} {return 0.0}
    set lines [split [read $f] \n]
    close $f
    set s 0.0
    foreach t [lindex $lines 1] {
	if {[regexp {^(\d+)m([\d.]+)s$} $t -> m sec]} {set s [expr {$s + 60*$m + $sec}]}
    }
    return $s
}
