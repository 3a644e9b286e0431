# subcell.test --
#
#	A layout script's own cells (`subcell NAME BODY`) and the blocks of other labs that
#	the grader draws first (ZOSDLAB_USES), through the grader's build
#	(lib/zosdlab/checks/build.tcl, lib/flow/magic_build.tcl). Each case is a small
#	script in tests/cases/subcell; the builds run as one wave through the project's pool.

source [file join [file dirname [file normalize [info script]]] .. helpers.tcl]

if {![info exists ::env(ZOSDLAB_JOBS)]} {set ::env(ZOSDLAB_JOBS) 2}
set cases [file join $::T(root) tests cases subcell]
set W [file join [tmpdir] subcell]
set top blk_top

# case -> {script used-blocks}: used-blocks as ZOSDLAB_USES ({cell script lab-top} each)
set runs {
    two_units     {two_units.tcl {}}
    top_name      {top_name.tcl {}}
    bad_name      {bad_name.tcl {}}
    twice         {twice.tcl {}}
    body_error    {body_error.tcl {}}
    unknown_cell  {unknown_cell.tcl {}}
    uses_block    {uses_block.tcl {{unit lib_a.tcl lib_a}}}
    uses_missing  {uses_block.tcl {{unit lib_none.tcl lib_b}}}
}
set ::jobs {}
dict for {c spec} $runs {
    lassign $spec script uses
    set d [file join $W $c]
    file mkdir $d
    file copy [file join $cases $script] $d
    foreach u $uses {file copy -force [file join $cases [lindex $u 1]] $d}
    lappend ::jobs [dict merge [::zosdlab::check::build::scriptJob $script $top $d $uses] \
	[dict create id $c label $c]]
}
::zosdlab::pool::run $::jobs

# Results: {ok devices} or {error MESSAGE}.
proc Built {c} {
    if {[catch {::zosdlab::check::build::built [file join $::W $c] $::top} r]} {return [list error $r]}
    list ok [dict get $r devices]
}
proc Uses {c cell} {
    set n 0
    foreach l [split [slurp [file join $::W $c $cell.mag]] \n] {if {[string match "use *" $l]} {incr n}}
    return $n
}

test subcell-1.1 {a subcell drawn once, placed twice: its device counted twice, its own .mag written} -body {
    list [Built two_units] [Uses two_units $top] [file exists [file join $W two_units unit.mag]] [Uses two_units unit]
} -result {{ok 2} 2 1 1}

test subcell-1.2 {a subcell may not take the top's name, a bad name, or a name used before} -body {
    list [lindex [Built top_name] 0] [string match "*subcell blk_top: a cell of that name exists already*" [lindex [Built top_name] 1]] \
	[string match "*a cell name is a letter, then letters, digits and _*" [lindex [Built bad_name] 1]] \
	[string match "*subcell unit: a cell of that name exists already*" [lindex [Built twice] 1]]
} -result {error 1 1 1}

test subcell-1.3 {an error inside the body is the script's error, at the subcell line} -body {
    Built body_error
} -result {error {body_error.tcl line 1: divide by zero}}

test subcell-1.4 {getcell of a cell made neither here nor by a used block is refused} -body {
    Built unknown_cell
} -match glob -result {error {*getcell "sg13g2_inv_1": place only cells made in this run*}}

test subcell-2.1 {a used block's script runs first into its own top; the student's script places its cell} -body {
    list [Built uses_block] [Uses uses_block $top] [file exists [file join $W uses_block lib_a.mag]]
} -result {{ok 3} 3 1}

test subcell-2.2 {a used block's script that draws no cell of the block's name fails the build, naming both} -body {
    Built uses_missing
} -match glob -result {error {*the reference layout lib_none.tcl drew no cell unit*}}

cleanupTests
