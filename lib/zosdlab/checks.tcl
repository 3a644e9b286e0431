# checks.tcl --
#
#	The kinds of check, as a registry. A kind is one file checks/KIND.tcl that fills the
#	namespace ::zosdlab::check::KIND with these (the names are the interface; check.tcl
#	calls nothing else of a kind and knows no kind by name):
#
#	  variable gives        the product its step gives other steps (netlist, layout,
#	                        extracted), or "" for a kind that measures rows
#	  variable family       the word the written spec's planted faults use for what this
#	                        kind catches: sim, drc, lvs, layout, pattern ("-" for none)
#	  proc needs STAGE      the products a step of this kind at STAGE needs first
#	  proc steps CTX ROWS   the steps it adds: for a measuring kind, the steps that give
#	                        ROWS their figures (ROWS: the lab's rows whose check is KIND);
#	                        for a producer, the one step that gives its product (ROWS {})
#	  proc job CTX STEP     prepares the step's run folder; results a pool job
#	                        {dir cmd env}, "" when the step is done inside the grader (its
#	                        result does the work), or {-error MSG} when it cannot start
#	  proc result CTX STEP  reads the run folder after the job. Results a dict: the
#	                        figures by name (SI units, or the unit of the rows they feed),
#	                        and -error MSG when the step gave none for a reason the
#	                        student must see (bad input, a tool failure), -note MSG to
#	                        print under a line that misses
#
#	A step is a dict: id (unique in the check), dir (its run folder), kind, stage (pre or
#	post), corner ("-" for a layout step), sample ("" or the Monte Carlo sample number),
#	rows (the row names it measures), needs, label (progress), what (in messages), and the
#	kind's own keys. CTX is the check's context: lab (lab.tsv with its rows, read once),
#	corners (corners.tsv, read once), opts {corners mc post}, src (the student's
#	folder, never written), root (the run root) and have: product -> the result of the
#	step that gave it.
#
#	Kinds:
#	  netlist  the student's netlist read and re-written, with the blocks the lab uses
#	  build    Magic runs the student's layout script: TOP.mag, TOP.gds
#	  extract  Magic extraction: the LVS netlist and the simulation netlist
#	  ngspice  a lab's bench at a stage, corner, sample and set of conditions
#	  drc      KLayout DRC, the kit's full deck with its antenna rules
#	  lvs      KLayout LVS and netgen
#	  ring     the project's guard-ring check
#	  area     the bounding-box area
#	  match    the project's matching check: common centroid, interdigitation
#	Room for more (liberty, pattern): a file here, and rows that name it.

namespace eval ::zosdlab::checks {
    # the drivers the layout jobs run
    variable flow [file join $::zosdlab::root lib flow]
}

# ::zosdlab::checks::kinds --
#	Results: the registered kinds: a namespace ::zosdlab::check::KIND for each file.
proc ::zosdlab::checks::kinds {} {
    lsort [lmap ns [namespace children ::zosdlab::check] {namespace tail $ns}]
}

# ::zosdlab::checks::producer --
#	Results: the kind that gives a product. Errors when none does.
proc ::zosdlab::checks::producer {product} {
    foreach k [kinds] {
	if {[set ::zosdlab::check::${k}::gives] eq $product} {return $k}
    }
    return -code error "no kind of check gives '$product'"
}

# ::zosdlab::checks::have --
#	Results: a product's result from the context (the step that gave it ran before).
proc ::zosdlab::checks::have {ctx product} {
    dict get $ctx have $product
}

# ::zosdlab::checks::layoutKind --
#	Declares a kind that measures its rows once, after layout, from the products it
#	needs: its variables, needs and steps. Its file adds job and result.
proc ::zosdlab::checks::layoutKind {kind family needs} {
    namespace eval ::zosdlab::check::$kind [list variable gives ""]
    namespace eval ::zosdlab::check::$kind [list variable family $family]
    proc ::zosdlab::check::${kind}::needs {stage} [list return $needs]
    proc ::zosdlab::check::${kind}::steps {ctx rows} "::zosdlab::checks::postStep \$ctx [list $kind] \$rows"
}

# ::zosdlab::checks::gdsKind --
#	Declares a layout kind that runs one of lib/flow's KLayout Python scripts on the
#	GDS: the script writes "key value" lines to the file out; the figure (of the type
#	given: integer, double) and, if named, a note key are read from it.
proc ::zosdlab::checks::gdsKind {kind family script out figure type {note ""}} {
    layoutKind $kind $family layout
    proc ::zosdlab::check::${kind}::job {ctx step} "::zosdlab::checks::pyJob \$ctx \$step [list $script $out]"
    proc ::zosdlab::check::${kind}::result {ctx step} \
	"::zosdlab::checks::GdsResult [list $kind] \$step [list $out $figure $type $note]"
}

proc ::zosdlab::checks::GdsResult {kind step out figure type note} {
    set need [expr {$note eq "" ? {} : [list $note]}]
    set kv [figureFile $kind [file join [dict get $step dir] $out] $figure $type {*}$need]
    if {[dict exists $kv -error]} {return $kv}
    set r [dict create $figure [dict get $kv $figure]]
    if {$note ne ""} {dict set r -note [dict get $kv $note]}
    return $r
}

# ::zosdlab::checks::postStep --
#	The one post-layout step of a layout kind (drc, lvs, ring, area) for its rows, when
#	the check goes post layout. Results: a list of zero or one step.
proc ::zosdlab::checks::postStep {ctx kind rows} {
    if {![dict get $ctx opts post]} {return {}}
    set names [lmap r $rows {
	if {"post" ni [split [dict get $r stages] ,]} continue
	dict get $r row
    }]
    if {![llength $names]} {return {}}
    set top [dict get $ctx lab top]
    list [dict create id $kind kind $kind stage post corner - sample "" rows $names \
	needs [::zosdlab::check::${kind}::needs post] label "$kind $top" what $kind]
}

# ::zosdlab::checks::relative --
#	Results: a path as seen from the run folder dir (both inside the run root): the
#	tools get the grader's own names only, never the student's folder's path, which
#	may hold spaces, quotes or $( ) that a tool's shell would read.
proc ::zosdlab::checks::relative {dir path} {
    set a [file split [file normalize $dir]]
    set b [file split [file normalize $path]]
    set i 0
    while {$i < [llength $a] && $i < [llength $b] && [lindex $a $i] eq [lindex $b $i]} {incr i}
    set up [lrepeat [expr {[llength $a] - $i}] ..]
    set rel [file join {*}$up {*}[lrange $b $i end]]
    if {$rel eq ""} {return .}
    if {![regexp {^[A-Za-z0-9_./-]+$} $rel]} {
	return -code error "internal: the relative path $rel holds a character a shell would read"
    }
    return $rel
}

# ::zosdlab::checks::pyJob --
#	A job running one of lib/flow's KLayout Python scripts on the layout's GDS; it
#	writes its result to the file out in the run folder.
proc ::zosdlab::checks::pyJob {ctx step script out} {
    variable flow
    set dir [dict get $step dir]
    file mkdir $dir
    file delete [file join $dir $out]
    dict create dir $dir \
	cmd [list [::zosdlab::kit::python] [file join $flow $script] \
	    [relative $dir [dict get [have $ctx layout] gds]] [dict get $ctx lab top] $out] \
	env [::zosdlab::kit::env]
}

# ::zosdlab::checks::magicJob --
#	A job running one of lib/flow's Magic drivers with the kit's magicrc; settings go
#	through the environment (Magic gives a script no argv of its own).
proc ::zosdlab::checks::magicJob {dir driver env} {
    variable flow
    ::zosdlab::kit::tools magic
    dict create dir $dir \
	cmd [list magic -dnull -noconsole -rcfile [::zosdlab::kit::path magicrc] [file join $flow $driver]] \
	env [dict merge [::zosdlab::kit::env] $env]
}

# ::zosdlab::checks::marker --
#	Results: the last line of a file that starts with prefix, or "".
proc ::zosdlab::checks::marker {path prefix} {
    if {![file isfile $path]} {return ""}
    set last ""
    foreach l [split [::zosdlab::readfile $path] \n] {
	if {[string match $prefix* $l]} {set last [string trimright $l]}
    }
    return $last
}

# ::zosdlab::checks::keyLines --
#	Results: the "key value" lines of a tool's result file as a dict; every key in need
#	must be there (a missing file or key is a tool failure, never a figure).
proc ::zosdlab::checks::keyLines {path need} {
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

# ::zosdlab::checks::figureFile --
#	Arguments: the kind, a tool's result file of "key value" lines, the figure's key,
#	its type (integer, double) and other keys that must be there.
#	Results: the lines as a dict, or {-error MSG} for a missing file, key or number.
proc ::zosdlab::checks::figureFile {kind path key type args} {
    if {[catch {keyLines $path [list $key {*}$args]} kv]} {return [dict create -error "$kind: $kv"]}
    if {![string is $type -strict [dict get $kv $key]]} {
	return [dict create -error "$kind: bad result \"[dict get $kv $key]\" in $path"]
    }
    return $kv
}

# ::zosdlab::checks::tail --
#	Results: the end of a tool's stderr, for an error message.
proc ::zosdlab::checks::tail {path} {
    if {![file isfile $path]} {return "no [file tail $path]"}
    set lines [lmap l [split [string trim [::zosdlab::readfile $path]] \n] {
	if {[string trim $l] eq ""} continue
	set l
    }]
    if {![llength $lines]} {return "[file tail $path] is empty"}
    return "[file tail $path]: [join [lrange $lines end-2 end] { | }]"
}

# ::zosdlab::checks::caught --
#	Arguments: a lab's rows and the lines of a check.
#	Results: the families (sim, drc, lvs, layout, ...) whose gating lines missed.
proc ::zosdlab::checks::caught {rows lines} {
    set family [dict create]
    foreach r $rows {
	if {[dict get $r check] eq "-"} continue
	dict set family [dict get $r row] [set ::zosdlab::check::[dict get $r check]::family]
    }
    set out {}
    foreach l $lines {
	if {[dict get $l kind] eq "stretch" || [dict get $l status] in {pass unmet}} continue
	set g [dict get $family [dict get $l row]]
	if {$g ni $out} {lappend out $g}
    }
    return $out
}

# the kinds, one file each
foreach f [lsort [glob -directory [file join [file dirname [info script]] checks] *.tcl]] {
    source $f
}
unset f
