# uses.test --
#
#	A lab's `uses` (lab.tsv): the blocks of other labs, found by their .subckt names in
#	the built labs' reference netlists (checks/netlist.tcl provider), added to the deck
#	once a lab (Used), and their reference layouts handed to the build (checks/build.tcl
#	Uses). Lab 5 uses lab 2's `ota` (its top) and lab 1's `sw_comp` (a subcircuit).

source [file join [file dirname [file normalize [info script]]] .. helpers.tcl]

set lab5 [::zosdlab::spec::lab 5]

test uses-1.1 {a block is found by any .subckt of a built lab's reference: a top, an inner cell} -body {
    list [dict get [::zosdlab::check::netlist::provider ota 5] n] \
	[dict get [::zosdlab::check::netlist::provider sw_comp 5] n] \
	[dict get [::zosdlab::check::netlist::provider SW_COMP 5] n]
} -result {2 1 1}

test uses-1.2 {a block no built lab defines is an error that names it; a lab never provides to itself} -body {
    list [catch {::zosdlab::check::netlist::provider nokit_block 5} m1] $m1 \
	[catch {::zosdlab::check::netlist::provider ota 2} m2]
} -result {1 {lab 5 uses 'nokit_block', which no built lab's reference defines} 1}

test uses-1.3 {each providing lab's reference enters the deck once, with every .subckt it defines} -body {
    set u [::zosdlab::check::netlist::Used $lab5 {ota sw_comp sw_boot}]
    list [llength [dict get $u texts]] [lsort [dict get $u names]]
} -result {2 {ota sw_boot sw_comp sw_plain switches}}

test uses-1.4 {a student netlist that defines a provided .subckt is refused, naming it} -body {
    set u [::zosdlab::check::netlist::Used $lab5 {ota sw_comp}]
    set text ".subckt integ [dict get $lab5 pins]\nXA inp inn vss vss sg13_hv_nmos w=1u l=0.45u\n.ends\n.subckt sw_plain in out phi vss\n.ends\n"
    list [catch {::zosdlab::netlist::clean $text integ.spice integ [dict get $lab5 pins] [dict get $u names]} m] $m
} -result {1 {integ.spice: .subckt sw_plain is another lab's block that this lab uses: instantiate it, do not define it}}

test uses-1.5 {the build gets each used block with its lab's reference script, copied into the run folder} -body {
    set d [file join [tmpdir] uses-build]
    file mkdir $d
    set u [::zosdlab::check::build::Uses $lab5 $d]
    list $u [lsort [glob -tails -directory $d *]]
} -result {{{ota uses_2_ota.tcl ota} {sw_comp uses_1_switches.tcl switches}} {uses_1_switches.tcl uses_2_ota.tcl}}

test uses-1.6 {the deck's device count runs through the used blocks: lab 5's reference places one ota and two sw_comp} -body {
    set u [::zosdlab::check::netlist::Used $lab5 {ota sw_comp}]
    set own [::zosdlab::netlist::clean [slurp [file join [dict get $lab5 dir] ref integ.spice]] integ.spice integ \
	[dict get $lab5 pins] [dict get $u names]]
    set all [join [list $own {*}[dict get $u texts]] ""]
    set ota [::zosdlab::netlist::count $all ota]
    set sw [::zosdlab::netlist::count $all sw_comp]
    # alone, each block counts as one device
    set through [expr {[::zosdlab::netlist::count $all integ] - ([::zosdlab::netlist::count $own integ] - 3)}]
    list [expr {$through == $ota + 2 * $sw}] [expr {$ota > 50 && $sw > 30}]
} -result {1 1}
cleanupTests
