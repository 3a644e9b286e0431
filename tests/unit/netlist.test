# netlist.test --
#
#	The student netlist reader: the test vehicle's (lab 9) reference and stub read
#	cleanly, and every hostile or broken deck of tests/cases/netlist is refused with its
#	message.

source [file join [file dirname [file normalize [info script]]] .. helpers.tcl]

set pins {in phi1 phi1d vcm vss cbot ctop}
set cases [file join $::T(root) tests cases netlist]

test netlist-1.0 {clean needs four arguments} -body {
    ::zosdlab::netlist::clean x y
} -returnCodes error -match glob -result {wrong # args*}

test netlist-1.1 {the reference reads cleanly and keeps its three devices} -body {
    set t [::zosdlab::netlist::clean [slurp [file join $::T(vehicle) ref branch.spice]] branch.spice branch $pins]
    lmap d [::zosdlab::netlist::instances $t branch] {dict get $d model}
} -result {sg13_hv_nmos cap_cmim sg13_hv_nmos}

test netlist-1.2 {the stub reads cleanly and holds no device} -body {
    set t [::zosdlab::netlist::clean [slurp [file join $::T(vehicle) stub branch.spice]] branch.spice branch $pins]
    llength [::zosdlab::netlist::instances $t branch]
} -result 0

test netlist-1.3 {continuation lines and inline comments are read} -body {
    set t [::zosdlab::netlist::clean ".subckt branch $pins\nXS1 in phi1d cbot vss sg13_hv_nmos ; S1\n+ w=6u l=0.6u\n.ends" b.spice branch $pins]
    dict get [lindex [::zosdlab::netlist::instances $t branch] 0] params
} -result {w=6u l=0.6u}

test netlist-1.4 {devices at the kit table's bounds are read (the cases range_* are just past them)} -body {
    set t [::zosdlab::netlist::clean [join [list ".subckt branch $pins" \
	"XA in phi1d cbot vss sg13_hv_nmos w=0.3u l=0.45u" "XB in phi1d cbot vss sg13_hv_nmos w=20u l=10u ng=2" \
	"XC in phi1d cbot vss sg13_hv_pmos w=10u l=0.4u" "XD ctop cbot cap_cmim w=30u l=2u m=3" \
	"XE in cbot vss rppd w=0.5u l=100u" ".ends"] \n] b.spice branch $pins]
    llength [::zosdlab::netlist::instances $t branch]
} -result 5

foreach c [::zosdlab::spec::tsv [file join $cases expected.tsv]] {
    set f [dict get $c file]
    test netlist-2.$f "refused: $f" -body {
	list [catch {::zosdlab::netlist::clean [slurp [file join $cases $f]] $f branch $pins} msg] \
	    [expr {[string first [dict get $c message] $msg] >= 0 ? "message ok" : $msg}]
    } -result {1 {message ok}}
}

test netlist-2.all {every case file of tests/cases/netlist has an expected message} -body {
    set listed [lmap c [::zosdlab::spec::tsv [file join $cases expected.tsv]] {dict get $c file}]
    set files [lsort [glob -directory $cases -tails *.spice]]
    expr {[lsort $listed] eq $files ? "all" : "files $files, listed $listed"}
} -result all

test netlist-5.0 {every MOS below the top with ngspice's node names: ports mapped down, inner nodes by instance path, ground 0, no capacitor} -body {
    set text {* two levels
.subckt top a b vss
XC1 a m vss cell
XM0 b a 0 vss sg13_hv_pmos w=1u l=0.4u ng=1 m=1
.ends top
.subckt cell in out vss
XN1 out in n vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XC n vss cap_cmim w=5u l=5u m=1
.ends cell
}
    ::zosdlab::netlist::mosfets $text TOP XDUT {P Q 0}
} -result {{xdut.xc1.xn1 xdut.m p xdut.xc1.n} {xdut.xm0 q p 0}}

test netlist-5.1 {an extracted netlist: one flat subcircuit, R and C lines passed over; a loop of subcircuits is an error} -body {
    set ext {.subckt top a b
X0 a b a#1 0 sg13_hv_nmos w=6u l=0.6u
R1 a a#1 10
C1 b 0 1f
.ends
}
    set loop ".subckt top a\nXA a x\n.ends\n.subckt x a\nXB a top\n.ends\n"
    list [::zosdlab::netlist::mosfets $ext top xdut {a b}] [catch {::zosdlab::netlist::mosfets $loop top xdut a} e] $e
} -result {{{xdut.x0 a b xdut.a#1}} 1 {subcircuits instantiate each other in a loop: top -> x -> top}}

cleanupTests
