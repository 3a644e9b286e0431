# netlist.tcl --
#
#	Kind netlist (a producer, done inside the grader): the student's netlist is read and
#	written out again (lib/zosdlab/netlist.tcl) as dut.spice in the run root, with the
#	references of the blocks the lab uses (lab.tsv `uses`: .subckt names of other labs'
#	references, or of any subcircuit of them) after it. A copy of what was handed in stays beside it. Its result counts
#	the devices the top places: none gives no points (-empty), more than the lab's
#	max_devices (lab.tsv, 2000 unless set) is refused before anything runs.

namespace eval ::zosdlab::check::netlist {
    variable gives netlist
    variable family -
}

proc ::zosdlab::check::netlist::needs {stage} {return {}}

proc ::zosdlab::check::netlist::steps {ctx rows} {
    list [dict create id netlist kind netlist stage pre corner - sample "" rows {} needs {} \
	label "netlist" what "the netlist"]
}

proc ::zosdlab::check::netlist::job {ctx step} {return ""}

# Results: {path DUT} or {-error MSG}.
proc ::zosdlab::check::netlist::result {ctx step} {
    set lab [dict get $ctx lab]
    set name [dict get $lab netlist]
    set path [file join [dict get $ctx src] $name]
    if {![file isfile $path]} {
	return [dict create -error "no $name in [dict get $ctx src]: the simulated rows need the netlist"]
    }
    if {[file type $path] eq "link"} {
	return [dict create -error "$name is a link: hand in the file itself (a link could reach outside the folder)"]
    }
    set root [dict get $ctx root]
    file copy $path [file join $root student-$name]
    set uses [expr {[dict get $lab uses] eq "-" ? {} : [dict get $lab uses]}]
    if {[catch {Used $lab $uses [Refs $ctx]} used]} {return [dict create -error $used]}
    if {[catch {::zosdlab::netlist::clean [::zosdlab::readfile $path] $name [dict get $lab top] \
	    [dict get $lab pins] [dict get $used names]} clean]} {
	return [dict create -error "netlist refused, nothing of it was run:\n$clean"]
    }
    set dut [file join $root dut.spice]
    ::zosdlab::writefile $dut [join [list $clean {*}[dict get $used texts]] ""]
    # bounded by count: a netlist far past the lab's size never reaches ngspice
    if {[catch {::zosdlab::netlist::count [::zosdlab::readfile $dut] [dict get $lab top]} n]} {
	return [dict create -error "netlist refused, nothing of it was run:\n$name: $n"]
    }
    set most [dict get $lab max_devices]
    if {$n > $most} {
	return [dict create -error "netlist refused, nothing of it was run:\n$name: .subckt [dict get $lab top]\
	    places $n devices, more than lab [dict get $lab n]'s bound of $most (lab.tsv max_devices)"]
    }
    set r [dict create path $dut devices $n]
    if {$n == 0} {
	dict set r -empty "the netlist's .subckt [dict get $lab top] places no device: nothing to measure"
    }
    return $r
}

# ::zosdlab::check::netlist::provider --
#	Arguments: a block's .subckt name, the lab that asks (skipped).
#	Results: the settings of the built lab whose reference netlist defines the block
#	(its top or any subcircuit of it). Errors when none does.
proc ::zosdlab::check::netlist::provider {u self} {
    foreach l [::zosdlab::spec::labs] {
	if {[dict get $l n] eq $self || [dict get $l state] eq $::zosdlab::spec::notbuilt} continue
	set other [::zosdlab::spec::lab [dict get $l n]]
	set ref [file join [dict get $other dir] ref [dict get $other netlist]]
	if {![file isfile $ref]} continue
	foreach line [split [::zosdlab::readfile $ref] \n] {
	    if {[string tolower [lrange [regexp -inline -all {\S+} $line] 0 1]] eq [list .subckt [string tolower $u]]} {
		return $other
	    }
	}
    }
    return -code error "lab $self uses '$u', which no built lab's reference defines"
}

# ::zosdlab::check::netlist::Refs --
#	Results: the run's {lab-number folder} pairs of reference copies (option `refs` of
#	check::run; a fault planted in a block that another lab provides).
proc ::zosdlab::check::netlist::Refs {ctx} {
    if {![dict exists $ctx opts refs]} {return {}}
    dict get $ctx opts refs
}

# ::zosdlab::check::netlist::refdir --
#	Results: the folder of a providing lab's reference files: its ref/, or the copy refs names.
proc ::zosdlab::check::netlist::refdir {other refs} {
    set n [dict get $other n]
    expr {[dict exists $refs $n] ? [dict get $refs $n] : [file join [dict get $other dir] ref]}
}

# ::zosdlab::check::netlist::Used --
#	Arguments: the lab, the blocks it uses, and where a lab's reference files are read
#	in place of its ref/ (Refs: a planted fault's copy).
#	Results: the clean reference netlists of the labs that define the blocks this lab
#	uses, each lab's once, and the .subckt names they define. Errors when no built lab
#	has a block of that name.
proc ::zosdlab::check::netlist::Used {lab uses {refs {}}} {
    set texts {}
    set names {}
    set done {}
    foreach u $uses {
	set other [provider $u [dict get $lab n]]
	set n [dict get $other n]
	if {$n in $done} continue
	lappend done $n
	set ref [file join [refdir $other $refs] [dict get $other netlist]]
	set text [::zosdlab::netlist::clean [::zosdlab::readfile $ref] "lab $n reference" \
	    [dict get $other top] [dict get $other pins]]
	foreach line [split $text \n] {
	    if {[lindex $line 0] eq ".subckt"} {lappend names [lindex $line 1]}
	}
	lappend texts "* lab [dict get $lab n] uses [join $uses {, }]: lab $n's reference\n$text"
    }
    dict create texts $texts names $names
}
