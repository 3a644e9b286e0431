# check.tcl --
#
#	One check of one lab. The lab and the corners are read once into a context; every
#	row names the kind of check that measures it (checks.tcl), each kind plans its steps,
#	and the steps the others need (the netlist, the layout, the extraction) are added.
#	Steps run on the pool as their products come: a step starts when the products it
#	needs are there; a step whose product failed does not run, and its lines say why. Then
#	every row becomes table lines. Nothing here knows a kind or a lab by name, and
#	nothing in the student's folder is written: the runs live under the run root.

namespace eval ::zosdlab::check {}

# ::zosdlab::check::run --
#	Arguments: lab number, the student's folder, the run root (created; must not
#	exist), options dict {corners {tt ...} mc 0 post 0 only {}}: `only` names families
#	of check (sim, drc, lvs, layout) or rows to grade alone, the rest of the rows left
#	out (the planted faults ask only the family, or the rows, that must catch each).
#	Results: a dict {lines LIST notes LIST ctx CTX steps LIST}: the table's lines
#	(dicts), the errors of the student's input (refused netlist, broken layout script)
#	to print with them, the context and the steps that ran (the plots read their
#	run folders).
proc ::zosdlab::check::run {n src runroot opts} {
    lindex [runAll [::zosdlab::spec::lab $n] [list [list $src $runroot]] $opts] 0
}

# ::zosdlab::check::runAll --
#	Arguments: the lab (spec::lab's dict, read once by the caller), a list of
#	{student-folder run-root} pairs, options.
#	Checks every folder side by side (runEach). Results: a list of check results (as
#	run's), in the folders' order.
proc ::zosdlab::check::runAll {lab items opts} {
    runEach [lmap item $items {
	lassign $item src runroot
	dict create lab $lab src $src root $runroot opts $opts
    }]
}

# ::zosdlab::check::runEach --
#	Arguments: a list of checks, each a dict {lab src root opts}: the lab as spec::lab
#	gives it, the student's folder, the run root, the options (as run's). The labs and
#	the options may differ from check to check (the planted faults: each its own lab and
#	rows). The steps of all of them go to the same pool as they become ready, so a class
#	takes about the summed tool time over the cores.
#	Results: a list of check results (as run's), in the checks' order.
proc ::zosdlab::check::runEach {checks} {
    set corners [::zosdlab::spec::corners]
    set t0 [clock milliseconds]
    set runs0 [dict get $::zosdlab::pool::stats runs]
    set cpu0 [dict get $::zosdlab::pool::stats cpu]
    set all {}
    foreach c $checks {
	set lab [dict get $c lab]
	set opts [dict merge {corners tt mc 0 post 0 only {}} [dict get $c opts]]
	set only [dict get $opts only]
	set rows [lmap r [dict get $lab rows] {
	    if {[llength $only] && ([dict get $r check] eq "-"
		    || ([set ::zosdlab::check::[dict get $r check]::family] ni $only && [dict get $r row] ni $only))} continue
	    set r
	}]
	set ctx [dict create lab $lab corners $corners src [dict get $c src] root [dict get $c root] have {} opts $opts]
	file mkdir [dict get $c root]
	lappend all [dict create ctx $ctx steps [Plan $ctx $rows] rows $rows]
    }
    set all [Flow $all]
    set out {}
    foreach a $all {
	set steps [dict get $a steps]
	set results [dict get $a results]
	set rows [dict get $a rows]
	set n [dict get $a ctx lab n]
	# the table's lines, row by row; the rows not built yet close the table
	set lines {}
	foreach r $rows {
	    if {[dict get $r check] eq "-"} continue
	    lappend lines {*}[Lines $r $steps $results]
	}
	lappend lines {*}[unbuilt $n [lmap r $rows {if {[dict get $r check] ne "-"} continue; set r}]]
	# a product that failed is the student's input to fix: said once, with the table;
	# a product made otherwise than it should (a fallback) is said as a note
	set notes {}
	foreach s $steps {
	    set res [dict get $results [dict get $s id]]
	    if {[set ::zosdlab::check::[dict get $s kind]::gives] eq ""} continue
	    if {[dict exists $res -error]} {lappend notes [dict get $res -error]}
	    if {[dict exists $res -note]} {lappend notes "note: [dict get $res -note]"}
	}
	lappend out [dict create lines $lines notes $notes ctx [dict get $a ctx] steps $steps]
    }
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    set cpu [expr {[dict get $::zosdlab::pool::stats cpu] - $cpu0}]
    ::zosdlab::note [format "runs: %d, wall time %.1f s, tool CPU time %.1f s (run folders in %s)" \
	[expr {[dict get $::zosdlab::pool::stats runs] - $runs0}] $wall $cpu \
	[join [lmap c $checks {dict get $c root}] ", "]]
    variable last [dict create wall $wall cpu $cpu cores [::zosdlab::pool::cores]]
    return $out
}

# ::zosdlab::check::unbuilt --
#	Arguments: a lab number and rows whose block is not built (check "-").
#	Results: their table lines: unmet when UNMET.md lists the row, else a miss (a row
#	with no check that UNMET.md forgot must not pass silently).
proc ::zosdlab::check::unbuilt {n rows} {
    set unmet [::zosdlab::spec::unmet]
    lmap r $rows {
	dict merge [Base $r] [dict create stage - corner - measured - \
	    status [expr {"$n/[dict get $r row]" in $unmet ? "unmet" : "miss"}] \
	    message "[dict get $r quantity]: [dict get $r hint]"]
    }
}

# The steps of a check: each kind's for its rows, and before them the producers of what
# they need, pre-layout ones first (so that the notes come in the order of the flow).
proc ::zosdlab::check::Plan {ctx rows} {
    set measure {}
    set want {}
    foreach kind [::zosdlab::checks::kinds] {
	set mine [lmap r $rows {if {[dict get $r check] ne $kind} continue; set r}]
	if {![llength $mine]} continue
	foreach s [::zosdlab::check::${kind}::steps $ctx $mine] {
	    lappend measure $s
	    lappend want {*}[dict get $s needs]
	}
    }
    # what the producers need in turn
    set need {}
    while {[llength $want]} {
	set want [lassign $want p]
	if {$p in $need} continue
	lappend need $p
	lappend want {*}[::zosdlab::check::[::zosdlab::checks::producer $p]::needs post]
    }
    set producers {pre {} post {}}
    foreach kind [::zosdlab::checks::kinds] {
	if {[set ::zosdlab::check::${kind}::gives] ni $need} continue
	foreach s [::zosdlab::check::${kind}::steps $ctx {}] {dict lappend producers [dict get $s stage] $s}
    }
    lmap s [concat [dict get $producers pre] [dict get $producers post] $measure] {
	dict set s dir [file join [dict get $ctx root] [dict get $s id]]
    }
}

# Runs the steps of every check as their products come: a step is ready when every
# product it needs is there, and its run starts as soon as a worker is free (the pool
# calls Ran after each run), so that a long run of one stage does not hold the next
# stage's runs back. A step whose product failed gets {-blocked MSG} and does not run,
# nor one whose product holds no device ({-empty MSG}: its rows miss). Steps done inside
# the grader run at once, so that what they give starts the next ones.
# Arguments: a list of {ctx steps}. Results: the same with results (step id -> result)
# and the products in each context.
proc ::zosdlab::check::Flow {all} {
    variable W
    set W(all) [lmap a $all {dict set a results {}}]
    set W(left) [lmap a $all {dict get $a steps}]
    set W(jobs) [dict create]
    ::zosdlab::pool::run [Next] -done ::zosdlab::check::Ran
    set all $W(all)
    set left [concat {*}$W(left)]
    unset W
    if {[llength $left]} {
	return -code error "check: steps wait for products no step gives: [lmap s $left {dict get $s id}]"
    }
    return $all
}

# The pool's call after a run (its job id and exit code): the step's result, then the
# jobs of the steps that can start now.
proc ::zosdlab::check::Ran {id rc} {
    variable W
    lassign [dict get $W(jobs) $id] k s job
    set a [lindex $W(all) $k]
    # a run stopped at its bound gives no figure of its own
    set over [::zosdlab::pool::exceeded [dict get $job dir] $rc]
    lset W(all) $k [Done $a $s [expr {$over ne "" ? [dict create -error "[dict get $s kind]: $over"] :
	[::zosdlab::check::[dict get $s kind]::result [dict get $a ctx] $s]}]]
    Next
}

# Takes every step that is ready out of the ones left: a blocked or empty one, or one done
# inside the grader, is done at once (and the scan starts again: its product may ready
# others); the others' jobs are the results.
proc ::zosdlab::check::Next {} {
    variable W
    set jobs {}
    set again 1
    while {$again} {
	set again 0
	for {set k 0} {$k < [llength $W(all)]} {incr k} {
	    set a [lindex $W(all) $k]
	    set later {}
	    foreach s [lindex $W(left) $k] {
		lassign [Ready [dict get $a ctx] $s] ready blocked empty
		if {!$ready} {lappend later $s; continue}
		set again 1
		if {$blocked ne ""} {
		    set a [Done $a $s [dict create -blocked $blocked]]
		} elseif {$empty ne ""} {
		    # a block with no device gives no points: nothing is measured on it
		    set a [Done $a $s [dict create -empty $empty]]
		} else {
		    set kind [dict get $s kind]
		    set job [::zosdlab::check::${kind}::job [dict get $a ctx] $s]
		    if {[dict exists $job -error]} {
			set a [Done $a $s $job]
		    } elseif {$job eq ""} {
			set a [Done $a $s [::zosdlab::check::${kind}::result [dict get $a ctx] $s]]
		    } else {
			set job [dict merge $job [dict create id $k:[dict get $s id] label [dict get $s label]]]
			dict set W(jobs) [dict get $job id] [list $k $s $job]
			lappend jobs $job
		    }
		}
	    }
	    lset W(all) $k $a
	    lset W(left) $k $later
	}
    }
    return $jobs
}

# Whether a step can start: {ready blocked empty}. Blocked: the error of a product it
# needs (or of that product's own input); empty: a product that holds no device.
proc ::zosdlab::check::Ready {ctx s} {
    set blocked ""
    set empty ""
    foreach p [dict get $s needs] {
	if {![dict exists $ctx have $p]} {return [list 0 "" ""]}
	foreach k {-error -blocked} {
	    if {$blocked eq "" && [dict exists $ctx have $p $k]} {set blocked [dict get $ctx have $p $k]}
	}
	if {$empty eq "" && [dict exists $ctx have $p -empty]} {set empty [dict get $ctx have $p -empty]}
    }
    list 1 $blocked $empty
}

proc ::zosdlab::check::Done {a step result} {
    dict set a results [dict get $step id] $result
    set gives [set ::zosdlab::check::[dict get $step kind]::gives]
    if {$gives ne ""} {dict set a ctx have $gives $result}
    return $a
}

# A row's lines: at each stage, a line a corner, then one for the Monte Carlo samples.
proc ::zosdlab::check::Lines {r steps results} {
    set base [Base $r]
    set lines {}
    foreach stage {pre post} {
	set samples {}
	foreach s $steps {
	    if {[dict get $s stage] ne $stage || [dict get $r row] ni [dict get $s rows]} continue
	    if {[dict get $s sample] ne ""} {
		lappend samples $s
		continue
	    }
	    lassign [Value $r $s [dict get $results [dict get $s id]]] v msg st
	    if {$st eq ""} {set st [::zosdlab::spec::verdict [dict get $r sense] [dict get $r limit] $v]}
	    lappend lines [dict merge $base [dict create stage $stage corner [dict get $s corner] \
		measured [expr {$v eq "" ? "-" : $v}] status $st message [expr {$st eq "pass" ? "" : $msg}]]]
	}
	if {[llength $samples]} {
	    lappend lines [McLine $base $r $samples $results]
	} elseif {$stage eq "pre" && "pre" in [split [dict get $r stages] ,]
		&& [lindex [::zosdlab::spec::statistic [dict get $r result]] 0] ne ""} {
	    # a statistic with no samples (spec.test holds every such row to an mc condition)
	    lappend lines [dict merge $base [dict create stage pre corner tt-mc0 measured - status miss \
		message "no Monte Carlo samples to take the [dict get $r result] of: the row needs an mc condition"]]
	}
    }
    return $lines
}

# One figure of a row from a step's result. Results: {value message status}: value ""
# when none; status "error" for bad input or a tool failure, else "" (the verdict's).
proc ::zosdlab::check::Value {r step res} {
    if {[dict exists $res -blocked]} {
	return [list "" "not run: [::zosdlab::table::headline [dict get $res -blocked]]" error]
    }
    if {[dict exists $res -error]} {return [list "" [dict get $res -error] error]}
    if {[dict exists $res -empty]} {return [list "" "[dict get $res -empty]. Needs: [dict get $r hint]" miss]}
    set note [expr {[dict exists $res -note] ? [dict get $res -note] : ""}]
    set key [lindex [::zosdlab::spec::statistic [dict get $r result]] 1]
    if {[dict exists $res $key]} {
	# printed when the line misses: the check's own note, else what the row needs
	set msg [expr {$note ne "" ? $note : "Needs: [dict get $r hint]"}]
	return [list [::zosdlab::spec::toUnit [dict get $res $key] [dict get $r unit]] $msg ""]
    }
    set why [expr {$note eq "" ? "" : "$note; "}]
    list "" "no $key from [dict get $step what] (${why}see [dict get $step dir]). Needs: [dict get $r hint]" ""
}

# Monte Carlo: the worst sample is graded, or the row's statistic of the samples (its
# result mean(key) or sigma(key)); mean and sigma are printed beside it (and a
# statistic's samples from the least to the largest).
proc ::zosdlab::check::McLine {base r samples results} {
    lassign [::zosdlab::spec::statistic [dict get $r result]] stat
    set vals {}
    set msgs {}
    set err 0
    foreach s $samples {
	lassign [Value $r $s [dict get $results [dict get $s id]]] v msg st
	if {$st eq "error"} {set err 1}
	if {$v eq ""} {lappend msgs $msg} else {lappend vals $v}
    }
    set mc [llength $samples]
    set line [dict merge $base [dict create stage [dict get [lindex $samples 0] stage] \
	corner [dict get [lindex $samples 0] corner]-mc$mc]]
    if {[llength $msgs]} {
	return [dict merge $line [dict create measured - status [expr {$err ? "error" : "miss"}] \
	    message "[llength $msgs] of $mc samples gave no result: [lindex $msgs 0]"]]
    }
    set w [::zosdlab::spec::worst [dict get $r sense] [dict get $r limit] $vals]
    set mean [expr {[::tcl::mathop::+ {*}$vals] / double($mc)}]
    set var 0.0
    foreach v $vals {set var [expr {$var + ($v - $mean)**2}]}
    set sigma [expr {$mc > 1 ? sqrt($var / ($mc - 1)) : 0.0}]
    if {$stat eq "sigma" && $mc < 2} {
	return [dict merge $line [dict create measured - status miss \
	    message "a sigma needs 2 samples or more, not $mc"]]
    }
    set graded [dict get [dict create "" $w mean $mean sigma $sigma] $stat]
    set what [dict get {"" "worst of" mean "mean of" sigma "sigma of"} $stat]
    dict merge $line [dict create measured $graded \
	status [::zosdlab::spec::verdict [dict get $r sense] [dict get $r limit] $graded] \
	message [format "%s %d samples; mean %s, sigma %s %s%s" $what $mc \
	    [::zosdlab::table::fmt $mean] [::zosdlab::table::fmt $sigma] [dict get $r unit] \
	    [expr {$stat eq "" ? "" : "; samples [::zosdlab::table::fmt [tcl::mathfunc::min {*}$vals]] ..\
		[::zosdlab::table::fmt [tcl::mathfunc::max {*}$vals]]"}]]]
}

# A row's fields that every one of its table lines carries.
proc ::zosdlab::check::Base {r} {
    dict create row [dict get $r row] unit [dict get $r unit] limit [dict get $r limit] \
	sense [dict get $r sense] kind [dict get $r kind] brief [dict get $r brief] message ""
}
