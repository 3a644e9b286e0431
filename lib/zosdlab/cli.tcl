# cli.tcl --
#
#	The commands a teacher types:
#	  zosdlab list
#	  zosdlab fetch N DIR
#	  zosdlab check N DIR... [--class DIR] [--corners tt,ss,ff] [--mc N] [--post]
#	                [--keep N|all] [--out FILE]
#	  zosdlab ref N [--mc N] [--keep N|all] [--datasheet]
#	  zosdlab faults
#	  zosdlab --help
#	Exit: 0 every gating line passes, 1 a miss, 2 an error (bad input, no kit, a tool).

namespace eval ::zosdlab::cli {
    variable usage {usage: zosdlab list
       zosdlab fetch N DIR
       zosdlab check N DIR... [--class DIR] [--corners tt,ss,ff] [--mc N] [--post]
                     [--keep N|all] [--out FILE]
       zosdlab ref N [--mc N] [--keep N|all] [--datasheet]
       zosdlab faults
       zosdlab --help}
    variable help {
check grades every corner of the spec unless --corners names fewer (then the table says
it is not a sign-off); --mc N adds N mismatch samples at tt (fixed seeds); --post builds
the layout and runs DRC, LVS, the guard-ring check, extraction and the post-layout
benches. Runs go to DIR/.zosdlab/<time>-<pid>/; the last 3 are kept (--keep N, or
--keep all), with the table as results.csv and results.json (--out FILE: FILE.csv and
FILE.json as well). Several folders, or --class DIR (each folder in DIR), are graded
side by side, each with its table, then one class table; exit 0 when every folder was
graded, 2 when one could not be. Exit for one folder: 0 every gating line passes; 1 a
miss; 2 an error (bad input, no kit, a tool). ref N --datasheet writes the lab's
datasheet (markdown) too.}
    variable keep 3	;# run folders kept per student folder (and per ref N) by default
}

# ::zosdlab::main --
#	Arguments: the command line. Results: the exit code.
proc ::zosdlab::main {argv} {
    # each command is a proc of ::zosdlab::cli; `list` is Labs there, so that the
    # namespace keeps Tcl's own list command
    set procs {list Labs fetch fetch check check ref ref faults faults}
    set cmd [lindex $argv 0]
    if {$cmd in {--help -h help}} {
	say $::zosdlab::cli::usage
	say $::zosdlab::cli::help
	return 0
    }
    if {![dict exists $procs $cmd]} {
	note $::zosdlab::cli::usage
	return 2
    }
    ::zosdlab::kit::adopt
    set p ::zosdlab::cli::[dict get $procs $cmd]
    set want [info args $p]
    set n [llength [lrange $argv 1 end]]
    if {$n < [llength [lsearch -all -inline -not $want args]] || ($n > [llength $want] && "args" ni $want)} {
	note "zosdlab $cmd: wrong number of arguments"
	note $::zosdlab::cli::usage
	return 2
    }
    if {[catch {$p {*}[lrange $argv 1 end]} rc opts]} {
	note "zosdlab $cmd: $rc"
	if {[info exists ::env(ZOSDLAB_DEBUG)]} {note [dict get $opts -errorinfo]}
	return 2
    }
    return $rc
}

# list: each lab's state and how many of its rows hold. A row holds when a bench measures
# it and it is not in UNMET.md (CI holds every such row of a reference to its limit).
proc ::zosdlab::cli::Labs {} {
    set f {%-3s %-14s %-14s %-16s %s}
    ::zosdlab::say [format $f lab folder state "rows held" title]
    set unmet [::zosdlab::spec::unmet]
    foreach l [::zosdlab::spec::labs] {
	set rows [::zosdlab::spec::rows [::zosdlab::spec::lab [dict get $l n]]]
	set held [llength [lmap r $rows {
	    if {[dict get $r check] eq "-" || "[dict get $l n]/[dict get $r row]" in $unmet} continue
	    set r
	}]]
	::zosdlab::say [format $f [dict get $l n] [dict get $l dir] [dict get $l state] \
	    "$held of [llength $rows]" [dict get $l title]]
    }
    ::zosdlab::say "rows not held yet, with the reason: UNMET.md"
    return 0
}

# fetch: the stub's files into DIR; refuses before copying anything if one is there.
proc ::zosdlab::cli::fetch {n dir} {
    set lab [::zosdlab::spec::lab $n]
    ::zosdlab::spec::built $lab
    set stub [file join [dict get $lab dir] stub]
    set files [lsort [glob -nocomplain -directory $stub -tails *]]
    foreach f $files {
	# lstat: a dangling link is "there" too
	if {![catch {file lstat [file join $dir $f] st}]} {
	    return -code error "$dir/$f is already there; nothing was copied (fetch overwrites nothing)"
	}
    }
    file mkdir $dir
    foreach f $files {file copy [file join $stub $f] [file join $dir $f]}
    ::zosdlab::say "lab $n ([dict get $lab title]): copied [join $files {, }] into $dir"
    ::zosdlab::say "next: edit them, then  zosdlab check $n $dir --corners tt,ss,ff[expr {[dict get $lab layout] eq "-" ? "" : " --post"}]"
    return 0
}

proc ::zosdlab::cli::Options {args} {
    variable keep
    set o [dict create corners [dict keys [::zosdlab::spec::corners]] mc 0 post 0 keep $keep \
	dirs {} out "" datasheet 0]
    while {[llength $args]} {
	set args [lassign $args a]
	switch -glob -- $a {
	    --class {
		set args [lassign $args v]
		if {![file isdirectory $v]} {return -code error "--class needs a folder of student folders, not '$v'"}
		# each folder in it, in name order; hidden ones (.zosdlab) are no students
		dict lappend o dirs {*}[lsort [glob -nocomplain -types d -directory $v *]]
	    }
	    --out {
		set args [lassign $args v]
		if {$v eq ""} {return -code error "--out needs a file name (FILE.csv and FILE.json are written)"}
		dict set o out [regsub {\.(csv|json)$} $v {}]
	    }
	    --datasheet {dict set o datasheet 1}
	    --corners {
		set args [lassign $args v]
		if {$v eq ""} {return -code error "--corners needs a list, e.g. tt,ss,ff"}
		# in the spec's order, each once
		set want [split $v ,]
		::zosdlab::spec::corners $want
		dict set o corners [lmap c [dict keys [::zosdlab::spec::corners]] {if {$c ni $want} continue; set c}]
	    }
	    --mc {
		set args [lassign $args v]
		if {![string is integer -strict $v] || $v < 0 || $v > 1000} {
		    return -code error "--mc needs a sample count from 0 to 1000, not '$v'"
		}
		dict set o mc $v
	    }
	    --post {dict set o post 1}
	    --keep {
		set args [lassign $args v]
		if {$v ne "all" && (![string is integer -strict $v] || $v < 1)} {
		    return -code error "--keep needs a count of run folders, 1 or more, or all; not '$v'"
		}
		dict set o keep $v
	    }
	    -* {return -code error "unknown option '$a'\n$::zosdlab::cli::usage"}
	    default {dict lappend o dirs $a}
	}
    }
    return $o
}

# ::zosdlab::cli::RunBase --
#	Results: where a student folder's runs go: DIR/.zosdlab. When the folder's path holds
#	a character a shell would read (a space, a quote, $, `), the kit's DRC and LVS, which
#	hand their run folder's path to a shell, would run it: the runs then go to a folder of
#	a safe name under the project's runs/checks/, and stderr says where.
proc ::zosdlab::cli::RunBase {dir} {
    set base [file join [file normalize $dir] .zosdlab]
    if {[regexp {^[A-Za-z0-9_./+-]+$} $base]} {return $base}
    set safe [string trim [regsub -all {[^A-Za-z0-9_.-]+} [file tail [file normalize $dir]] _] _.]
    set base [file join $::zosdlab::root runs checks [string range $safe 0 40]-[format %08x [zlib crc32 [file normalize $dir]]]]
    ::zosdlab::note "note: the folder's path holds characters a tool's shell would read; the runs go to $base"
    return $base
}

# ::zosdlab::cli::Prune --
#	Removes all but the newest `keep` run folders of a base (their names start with the
#	time); `all` keeps every one.
proc ::zosdlab::cli::Prune {base keep} {
    if {$keep eq "all"} return
    set runs [lsort -decreasing [glob -nocomplain -types d -directory $base {[0-9]*-[0-9]*-[0-9]*}]]
    foreach d [lrange $runs $keep end] {file delete -force $d}
}

# A new run root, BASE/<time>-<pid>. In a student's folder BASE is DIR/.zosdlab, which
# must be a real folder: a link there could lead the runs outside it.
proc ::zosdlab::cli::RunRoot {base} {
    if {![catch {file lstat $base st}] && $st(type) ne "directory"} {
	return -code error "$base is not a folder of zosdlab's: remove it or rename it"
    }
    file join $base [clock format [clock seconds] -format %Y%m%d-%H%M%S]-[pid]
}

proc ::zosdlab::cli::check {n args} {
    set o [Options {*}$args]
    set lab [::zosdlab::spec::lab $n]
    ::zosdlab::spec::built $lab
    set dirs [dict get $o dirs]
    if {![llength $dirs]} {return -code error "no student folder named (fetch the stub first: zosdlab fetch $n DIR)"}
    if {[dict get $o datasheet]} {return -code error "--datasheet is for ref N"}
    if {[llength $dirs] == 1 && ![file isdirectory [lindex $dirs 0]]} {
	return -code error "no folder [lindex $dirs 0] (fetch the stub first: zosdlab fetch $n [lindex $dirs 0])"
    }
    Tools
    # every folder that exists is graded; one that does not is an error of the class
    set items {}
    set names {}
    set bases {}
    foreach d $dirs {
	lappend names [file tail [file normalize $d]]
	if {![file isdirectory $d]} continue
	set base [RunBase $d]
	# one run folder a run: a folder named twice gets two
	set root [RunRoot $base]
	for {set k 2} {$root in [lmap i $items {lindex $i 1}]} {incr k} {set root [RunRoot $base]-$k}
	lappend items [list $d $root]
	lappend bases $base
    }
    set results [Grade $lab $items $o]
    foreach b $bases {Prune $b [dict get $o keep]}
    if {[llength $dirs] == 1} {
	set t [lindex $results 0]
	if {[dict get $t errors] || [llength [Errors $t]]} {return 2}
	return [expr {[dict get $t missed] ? 1 : 0}]
    }
    set class {}
    set k 0
    foreach d $dirs name $names {
	if {![file isdirectory $d]} {
	    lappend class [list $name [dict create -error "no folder $d"]]
	} else {
	    lappend class [list $name [lindex $results $k]]
	    incr k
	}
    }
    set bad [::zosdlab::results::class $class]
    if {[dict get $o out] ne ""} {
	set graded [lmap c $class {if {[dict exists [lindex $c 1] -error]} continue; set c}]
	::zosdlab::say "results: [join [::zosdlab::results::write [dict get $o out] $graded [Facts $lab $o]] {, }]"
    }
    set wall [dict get $::zosdlab::check::last wall]
    ::zosdlab::say [format "class: wall time %.1f s against %.1f s of tool CPU time over %d cores (%.2f)" \
	$wall [dict get $::zosdlab::check::last cpu] [dict get $::zosdlab::check::last cores] \
	[expr {$wall > 0 ? [dict get $::zosdlab::check::last cpu] / [dict get $::zosdlab::check::last cores] / $wall : 0}]]
    expr {$bad ? 2 : 0}
}

# The errors of a student's input among a table's notes.
proc ::zosdlab::cli::Errors {t} {
    lmap n [dict get $t -notes] {if {[string match "note: *" $n]} continue; set n}
}

proc ::zosdlab::cli::ref {n args} {
    set o [Options {*}$args]
    if {[llength [dict get $o dirs]]} {
	return -code error "ref takes no folder (it checks the lab's reference): [join [dict get $o dirs]]"
    }
    set lab [::zosdlab::spec::lab $n]
    if {[catch {::zosdlab::spec::built $lab} why]} {
	# nothing to run: the rows and their limits, each unmet, then the error
	::zosdlab::table::print "lab $n reference: [dict get $lab title] -- not built yet" {} \
	    [::zosdlab::check::unbuilt $n [::zosdlab::spec::rows $lab]]
	return -code error $why
    }
    Tools
    dict set o corners [dict keys [::zosdlab::spec::corners]]
    dict set o post 1
    set base [file join $::zosdlab::root runs ref$n]
    set root [RunRoot $base]
    set src [file join $root src]
    file mkdir $src
    foreach f [glob -directory [file join [dict get $lab dir] ref] *] {file copy $f $src}
    set t [lindex [Grade $lab [list [list $src $root]] $o "lab $n reference: [dict get $lab title]"] 0]
    if {[dict get $o datasheet]} {
	set path [file join $root datasheet.md]
	::zosdlab::writefile $path [::zosdlab::results::datasheet $lab $t [dict get $t -plots] [Facts $lab $o]]
	::zosdlab::say "datasheet: $path"
    }
    Prune $base [dict get $o keep]
    if {[dict get $t errors] || [llength [Errors $t]]} {return 2}
    expr {[dict get $t missed] ? 1 : 0}
}

# The kit and every tool a check may run: a missing one fails before anything runs.
proc ::zosdlab::cli::Tools {} {
    ::zosdlab::kit::root
    ::zosdlab::kit::tools {ngspice magic klayout netgen gnuplot bash}
}

# ::zosdlab::cli::Grade --
#	Checks the folders side by side, then prints each one's table, writes its results
#	beside its runs and draws its plots. Results: the tallies (table::print's), with the
#	plots under -plots.
proc ::zosdlab::cli::Grade {lab items o {heading ""}} {
    set n [dict get $lab n]
    set all [::zosdlab::check::runAll $lab $items $o]
    set facts [Facts $lab $o]
    set out {}
    foreach item $items r $all {
	lassign $item dir root
	::zosdlab::say ""
	set h [expr {$heading ne "" ? $heading : "lab $n: [dict get $lab title] -- $dir"}]
	append h [format "\ncorners %s; Monte Carlo %s; layout %s\n%s" \
	    [join [dict get $o corners] ,] [expr {[dict get $o mc] ? "[dict get $o mc] samples at tt" : "off"}] \
	    [expr {[dict get $lab layout] eq "-" ? "none in this lab yet" : [dict get $o post] ? "and post-layout" : "not checked (--post)"}] \
	    [dict get $facts signoff]]
	set t [::zosdlab::table::print $h [dict get $r notes] [dict get $r lines] \
	    [expr {[dict get $facts caveat] ? [dict get $facts signoff] : ""}]]
	set files [::zosdlab::results::write [file join $root results] [list [list [file tail $dir] $t]] $facts]
	::zosdlab::say "results: [join $files {, }]"
	if {[llength $items] == 1 && [dict get $o out] ne ""} {
	    ::zosdlab::say "results: [join [::zosdlab::results::write [dict get $o out] [list [list [file tail $dir] $t]] $facts] {, }]"
	}
	# below the table, the tt runs drawn where a picture beats a number
	dict set t -plots [::zosdlab::plot::runs [dict get $r ctx lab] $root [dict get $r steps]]
	lappend out $t
    }
    return $out
}

# What a check's table says of itself: lab, corners, whether it is a sign-off.
proc ::zosdlab::cli::Facts {lab o} {
    set all [dict keys [::zosdlab::spec::corners]]
    set caveat {}
    if {[llength [dict get $o corners]] < [llength $all]} {
	lappend caveat "[llength [dict get $o corners]] of the spec's [llength $all] corners"
    }
    # a lab with no layout yet is signed off before layout
    set laid [expr {[dict get $lab layout] ne "-"}]
    if {$laid && ![dict get $o post]} {lappend caveat "no layout (--post)"}
    dict create lab [dict get $lab n] title [dict get $lab title] corners [dict get $o corners] \
	post [dict get $o post] mc [dict get $o mc] caveat [llength $caveat] \
	signoff [expr {[llength $caveat] ? "not a sign-off: [join $caveat {, }]" :
	    $laid ? "every corner, pre and post layout" : "every corner (the lab has no layout yet)"}]
}

proc ::zosdlab::cli::faults {} {
    variable keep
    Tools
    set base [file join $::zosdlab::root runs faults]
    set rc [expr {[::zosdlab::faults::run [RunRoot $base]] ? 1 : 0}]
    Prune $base $keep
    return $rc
}
