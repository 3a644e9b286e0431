# lvs.test --
#
#	The lvs kind of check (lib/zosdlab/checks/lvs.tcl, lib/flow/lvs_pair.tcl and
#	lvsdb_status.py) on the test vehicle (lab 9), called through the registry's
#	procedures: the reference matches in KLayout and netgen with errors 0; each LVS case of tests/cases (lvs_*:
#	the reference with one small edit of the layout script or of the netlist) misses
#	the lvs row, each tool's verdict is the one its `expected` file gives and the
#	message names the pins or devices (every `note` glob of the file must match). Both
#	tools pair the top cell's nets by topology, so swapped pin labels and a capacitor
#	turned round once escaped them. The tools run first, in waves through the project's
#	pool, and the tests then read the run folders.

source [file join [file dirname [file normalize [info script]]] .. .. .. helpers.tcl]

if {![info exists ::env(ZOSDLAB_JOBS)]} {set ::env(ZOSDLAB_JOBS) 2}
set vehicle $::T(vehicle)
set cases [file join [file dirname [file normalize [info script]]] cases]
set pins {in phi1 phi1d vcm vss cbot ctop}
set top branch
# the LVS cases: a folder of tests/cases holding branch.tcl and/or branch.spice; the
# other file is the reference's
set lvsCases [lsort [lmap d [glob -directory $cases -types d lvs_*] {file tail $d}]]

# ---------------------------------------------------------------------------
# runs (a missing tool errors here, so every test below fails: never a skip)

set W [file join [tmpdir] lvs]
file mkdir $W
set ::jobs {}
proc Job {id job} {
    lappend ::jobs [dict merge $job [dict create id $id label $id]]
}
proc Wave {} {
    ::zosdlab::pool::run $::jobs
    set ::jobs {}
}
# The student's file of a case (its own, or the reference's edited as its edits.tsv
# says, or the reference's).
proc Src {name file} {
    if {$name eq "ref"} {return [file join $::vehicle ref $file]}
    file join [caseFolder [file join $::cases $name]] $file
}
# Whether a case's file differs from the reference's.
proc Changed {name file} {
    expr {$name ne "ref" && [slurp [Src $name $file]] ne [slurp [file join $::vehicle ref $file]]}
}
# The layout a case is built from: "ref" when it uses the reference's script.
proc LayoutOf {name} {
    expr {[Changed $name branch.tcl] ? $name : "ref"}
}
proc Dir {name step} {file join $::W $name $step}
# A build folder holding the script as branch.tcl (the grader copies it so).
proc Build {name script} {
    set d [Dir $name build]
    file mkdir $d
    file copy -force $script [file join $d branch.tcl]
    Job $name.build [::zosdlab::check::build::scriptJob branch.tcl $::top $d]
}
# The context and step the registry's procedures take, for one case's run folders.
proc Ctx {name} {
    dict create lab [dict create top $::top pins $::pins] \
	have [dict create layout [dict get $::built [LayoutOf $name]] netlist {path -}]
}
proc Step {name step} {dict create dir [Dir $name $step]}
# A clean copy of a student netlist, as the grader hands it to the lvs job.
proc Clean {src dst} {
    set f [open $dst w]
    puts $f [::zosdlab::netlist::clean [slurp $src] [file tail $src] $::top $::pins]
    close $f
    return $dst
}
# A kind's result for a case, as the check reads it.
proc Result {step name} {
    ::zosdlab::check::${step}::result [Ctx $name] [Step $name $step]
}
# A case's expected verdicts: "key value" lines of its `expected` file; note may repeat
# (every one must match), so it is a list.
proc Expected {name} {
    set out [dict create note {}]
    foreach l [split [slurp [file join $::cases $name expected]] \n] {
	if {![regexp {^(\w+)\s+(.*)$} $l -> k v]} continue
	if {$k eq "note"} {dict lappend out note $v} else {dict set out $k $v}
    }
    return $out
}
# Lines of a student file that differ from the reference's (a case is a small edit);
# comments and blank lines aside.
proc Edits {name file} {
    set a [Code [file join $::vehicle ref $file]]
    set b [Code [Src $name $file]]
    set n [expr {abs([llength $a] - [llength $b])}]
    # a removed line: compare with it put back
    if {[llength $b] < [llength $a]} {
	set i 0
	while {$i < [llength $b] && [lindex $a $i] eq [lindex $b $i]} {incr i}
	set a [lreplace $a $i $i]
    }
    foreach x $a y $b {if {$x ne $y} {incr n}}
    return $n
}

proc Code {path} {
    lmap l [split [slurp $path] \n] {
	if {[regexp {^\s*([*#]|$)} $l]} continue
	set l
    }
}

set layouts [list ref {*}[lmap c $lvsCases {if {[LayoutOf $c] eq "ref"} continue; set c}]]
set t0 [clock milliseconds]
set setupError ""
if {[catch {
    # wave 1: every Magic build
    foreach name $layouts {Build $name [Src $name branch.tcl]}
    Wave

    # wave 2: extraction of each layout
    set built [dict create]
    foreach name $layouts {
	dict set built $name [::zosdlab::check::build::built [Dir $name build] $top]
	Job $name.extract [::zosdlab::check::extract::job [Ctx $name] [Step $name extract]]
    }
    Wave

    # wave 3: LVS, each case's netlist against its layout
    set extracted [dict create]
    foreach name $layouts {
	dict set extracted $name [::zosdlab::check::extract::netlists [Dir $name extract] $top $pins]
    }
    foreach name [list ref {*}$lvsCases] {
	file mkdir [file join $W $name]
	set net [Clean [Src $name branch.spice] [file join $W $name branch.spice]]
	set lay [LayoutOf $name]
	Job $name.lvs [::zosdlab::check::lvs::pairJob [dict get $built $lay gds] $top $net \
	    [dict get $extracted $lay lvs_netlist] [Dir $name lvs]]
    }
    Wave
} err]} {
    set setupError $err
    puts stderr "lvs.test setup failed: $::errorInfo"
}
set runtime [expr {([clock milliseconds] - $t0) / 1000.0}]
puts stderr "lvs.test: tool runs took $runtime s"

# Every test checks the setup first, so a missing tool fails them all.
proc Setup {} {
    if {$::setupError ne ""} {error "setup failed: $::setupError"}
}

# ---------------------------------------------------------------------------
# the cases themselves

test lvs-1.0 {the LVS cases: each folder holds a README, an expected file and the reference with one or two lines of code edited} -body {
    lmap c $lvsCases {
	set files [lmap f {branch.spice branch.tcl} {if {![Changed $c $f]} continue; set f}]
	set edits [lmap f $files {Edits $c $f}]
	list $c [file exists [file join $cases $c README.md]] [file exists [file join $cases $c expected]] \
	    [expr {[llength $files] > 0 && [::tcl::mathop::+ {*}$edits] >= 1 && [::tcl::mathop::+ {*}$edits] <= 2}]
    }
} -result {{lvs_cap_reversed 1 1 1} {lvs_in_vcm 1 1 1} {lvs_no_port 1 1 1} {lvs_pins_swapped 1 1 1} {lvs_w5 1 1 1}}

# ---------------------------------------------------------------------------
# the reference

test lvs-2.1 {the reference matches in KLayout and netgen: errors 0, nothing named} -body {
    Setup
    set r [Result lvs ref]
    list [dict get $r errors] [dict get $r klayout] [dict get $r netgen] [dict get $r -note] \
	[::zosdlab::spec::verdict max 0 [dict get $r errors]]
} -result [list 0 match match "KLayout: match\nnetgen: match" pass]

test lvs-2.2 {the reference's KLayout verdict holds no detail line} -body {
    Setup
    slurp [file join [Dir ref lvs] klayout_status.txt]
} -result "status match\nerrors 0\n"

# ---------------------------------------------------------------------------
# each case misses the lvs row; each tool says what its expected file gives

set i 0
foreach c $lvsCases {
    test lvs-3.[incr i] "$c: each tool's verdict as expected, the lvs row misses, the message names what is wrong" -body {
	Setup
	set r [Result lvs $c]
	set e [Expected $c]
	set unmatched [lmap g [dict get $e note] {
	    if {[string match $g [dict get $r -note]]} continue
	    set g
	}]
	list [expr {[dict get $r errors] >= [dict get $e errors_at_least]}] \
	    [expr {[dict get $r klayout] eq [dict get $e klayout]}] \
	    [expr {[dict get $r netgen] eq [dict get $e netgen]}] \
	    [expr {[llength [dict get $e note]] > 0}] $unmatched \
	    [::zosdlab::spec::verdict max 0 [dict get $r errors]]
    } -result {1 1 1 1 {} miss}
}

test lvs-3.9 {every case is caught: errors add up both tools, and a tool that misses says why under its verdict} -body {
    Setup
    lmap c $lvsCases {
	set r [Result lvs $c]
	set lines [split [dict get $r -note] \n]
	# a mismatching tool has at least one indented detail line under it
	set named 1
	foreach tool {KLayout netgen} key {klayout netgen} {
	    if {[dict get $r $key] eq "match"} continue
	    set at [lsearch -glob $lines "$tool: *"]
	    if {![string match "  *" [lindex $lines $at+1]]} {set named 0}
	}
	list $c [expr {[dict get $r errors] > 0}] $named
    }
} -result {{lvs_cap_reversed 1 1} {lvs_in_vcm 1 1} {lvs_no_port 1 1} {lvs_pins_swapped 1 1} {lvs_w5 1 1}}

# ---------------------------------------------------------------------------
# netgen's report read without the tool (the parsers of lvs.tcl)

test lvs-4.1 {netgen's pin table: pins paired crosswise and a pin that is no pin, by name} -body {
    ::zosdlab::check::lvs::NetgenPins [join {
	{Subcircuit pins:}
	{Circuit 1: cap_cmim                        |Circuit 2: cap_cmim                        }
	{-------------------------------------------|-------------------------------------------}
	{1                                          |1                                          }
	{---------------------------------------------------------------------------------------}
	{}
	{Subcircuit pins:}
	{Circuit 1: branch                          |Circuit 2: branch                          }
	{-------------------------------------------|-------------------------------------------}
	{phi1d                                      |phi1 **Mismatch**                          }
	{vcm                                        |vcm                                        }
	{(no pin, node is in)                       |in                                         }
	{vss                                        |(no pin, node is vss)                      }
	{(no matching pin)                          |cbot                                       }
	{---------------------------------------------------------------------------------------}
	{Cell pin lists for branch and branch altered to match.}
    } \n]
} -result {{pin phi1: layout net phi1d} {pin in: the layout has net in but no pin on it} {layout pin vss: the netlist has net vss but no pin on it} {pin cbot: no layout pin}}

test lvs-4.2 {netgen's json: a property mismatch names the netlist's device, nets and devices by fragment} -body {
    list [::zosdlab::check::lvs::NetgenProperties \
	{{sg13_hv_nmos_4UW7UR_0/sg13_hv_nmos:0 {{w 6e-6}}} {sg13_hv_nmos:S2 {{w 5e-6}}}}] \
	[::zosdlab::check::lvs::NetgenBadnets \
	{{{ctop {{cap_cmim 1 1}}} {cbot {{cap_cmim 2 1}}}} {{ctop {{cap_cmim 1 1}}} {{(no matching net)} {{{} {} 0}}}}}] \
	[::zosdlab::check::lvs::NetgenBadelements \
	{{{sg13_hv_nmos_4UW7UR_0/sg13_hv_nmos:0 {{1 2}}}} {{sg13_hv_nmos:S2 {{1 2}}} {sg13_hv_nmos:S1 {{1 1}}}}}]
} -result {{property of S2 (sg13_hv_nmos): w 6e-6 in the layout, 5e-6 in the netlist} {nets unmatched: ctop, cbot in the layout; ctop in the netlist} {devices unmatched: S2 (sg13_hv_nmos), S1 (sg13_hv_nmos) in the netlist; sg13_hv_nmos_4UW7UR_0/sg13_hv_nmos:0 in the layout}}

test lvs-4.3 {a netgen failure with no pin, net or device named gives netgen's final result, without paths} -body {
    set d [file join $W fake_netgen]
    file mkdir $d
    set f [open [file join $d netgen.txt] w]
    puts $f "Final result: Verify:  cell /some/where/run/branch.spice has no elements and/or nodes.  Not checked."
    close $f
    ::zosdlab::check::lvs::Netgen $d
} -result {mismatch 1 {{Verify: cell branch.spice has no elements and/or nodes. Not checked.}}}

# The run folders (GDS, reports, netlists) stay for a look only when a test failed.
if {$::tcltest::numTests(Failed) == 0} {file delete -force [tmpdir]}
tcltest::cleanupTests
