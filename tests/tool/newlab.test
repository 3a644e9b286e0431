# newlab.test --
#
#	Adding a lab is adding a folder. A throw-away lab is written here into a temp folder
#	(lab.tsv, spec.tsv with one row, one ngspice bench, a stub, a reference, a plot) and
#	graded by `zosdlab` as typed, with ZOSDLAB_LABS naming the folder and nothing in lib/
#	changed. The lab uses the test vehicle's reference block by name (`uses branch`: lab 9,
#	tests/labs/9-branch, a lab of ZOSDLAB_LABS's too), sets a condition
#	for all its rows (vin) and one for its row (temp), and its row is a range: the min
#	and the max of one quantity. Its figure is checked against Ohm's law by hand.

source [file join [file dirname [file normalize [info script]]] .. helpers.tcl]

set labs [file join [tmpdir] labs]
# lab 8: a number no lab of labs/ or tests/labs has
set lab [file join $labs 8-divider]
file mkdir [file join $lab benches] [file join $lab stub] [file join $lab ref] [file join $lab plots]
proc put {path text} {::zosdlab::writefile $path [string trimleft $text \n]}

put [file join $lab lab.tsv] {
key	value
title	A resistor and the test vehicle's branch
state	built
top	divider
pins	a b vss
netlist	divider.spice
layout	-
uses	branch
conditions	vin=0.5
}
put [file join $lab spec.tsv] [join [list \
    [join {row quantity sense limit unit check bench result stages kind conditions brief hint} \t] \
    [join {r {resistance from a to b} range 1.0..1.8 kohm ngspice res r pre lab temp=60 - {XR1 from a to b: rppd w=1u l=5u}} \t]] \n]\n
# the bench: a at vin, b held at 0 V by a source whose current gives r
put [file join $lab benches res.spice] {
* bench res: r = V(a) / I(b)
@LIBS@
.temp @TEMP@
.include @DUT@
Va a 0 dc @VIN@
Vb b 0 dc 0
Vss vss 0 dc 0
@DUTLINE@
.control
op
let r = @VIN@ / i(vb)
if r > 0
  echo "RESULT r $&r"
end
echo "RESULT temp @TEMP@"
.endc
.end
}
put [file join $lab stub divider.spice] {
* draw XR1 from a to b here
.subckt divider a b vss
.ends divider
}
# the vehicle's branch hangs on a with its switches open (gates at vss): no DC current
put [file join $lab ref divider.spice] {
.subckt divider a b vss
XR1 a b vss rppd w=1u l=5u m=1
XB a vss vss vss vss cb ct branch
.ends divider
}
put [file join $lab plots res.gp] {
# bench: res
# caption: resistance
reset
set title sprintf("bench res: r = %.1f ohm", exists("r") ? r : 0)
set xrange [0:2]
plot '+' using (1):(exists("r") ? r : 0) with points title caption
}

set labenv [list ZOSDLAB_LABS $labs:$::env(ZOSDLAB_LABS)]
set lib0 [exec sh -c "cd [file join $::T(root) lib] && find . -type f | sort | xargs cksum"]
lassign [zosdlab -env $labenv list] lrc lout lerr
set ref [file join [tmpdir] ref]
file mkdir $ref
file copy [file join $lab ref divider.spice] $ref
lassign [zosdlab -env $labenv check 8 $ref --corners tt,ss] rc out err
set stub [file join [tmpdir] stub]
lassign [zosdlab -env $labenv fetch 8 $stub] frc fout ferr
lassign [zosdlab -env $labenv check 8 $stub] src sout serr

test newlab-1.0 {list shows the new lab from its folder} -body {
    list $lrc [regexp -line {^8\s+8-divider\s+built\s+1 of 1\s+A resistor} $lout]
} -result {0 1}

test newlab-1.1 {its reference passes its one row at both corners; the plot is drawn} -body {
    list $rc [lmap l [tablelines $out] {list [dict get $l row] [dict get $l corner] [dict get $l limit] [dict get $l status]}] \
	[regexp {plot: (\S+/pre-res-tt-temp60/res.svg) \(resistance at tt, pre, temp=60\)} $out -> svg] [file exists [file rootname $svg].png]
} -result {0 {{r tt 1..1.800 pass} {r ss 1..1.800 pass}} 1 1}

test newlab-1.2 {the deck: the row's temperature over the corner's, the lab's vin, the DUT line from the pins, the used block included} -body {
    set d [lindex [glob -directory $ref .zosdlab/*/pre-res-ss-temp60] 0]
    set deck [slurp [file join $d res.spice]]
    list [regexp -line {^\.temp 60$} $deck] [regexp -line {^Va a 0 dc 0.5$} $deck] [regexp -line {^XDUT a b vss divider$} $deck] \
	[regexp -line {^\.lib cornerMOShv\.lib mos_ss$} $deck] \
	[regexp -nocase -line {^\.subckt branch in phi1 phi1d vcm vss cbot ctop$} [slurp [file join $d dut.spice]]] \
	[dict get [::zosdlab::check::ngspice::figures $d] temp]
} -result {1 1 1 1 1 60}

test newlab-1.3 {the figure is Ohm's law: a second bench run by hand with a 1 V drive agrees within 1 %} -body {
    set d [lindex [glob -directory $ref .zosdlab/*/pre-res-tt-temp60] 0]
    set graded [dict get [::zosdlab::check::ngspice::figures $d] r]
    set h [file join [tmpdir] hand]
    file mkdir $h
    file copy -force [file join $d dut.spice] [file join $d .spiceinit] $h
    ::zosdlab::writefile [file join $h hand.spice] [join [list "* 1 V across a-b, current read at a" \
	[::zosdlab::kit::libs [dict get [::zosdlab::spec::corners tt] tt] 0] ".temp 60" ".include dut.spice" \
	"Va a 0 dc 1" "Vb b 0 dc 0" "Vss vss 0 0" "X1 a b vss divider" \
	".control" "op" {let r = -1 / i(va)} {echo "RESULT r $&r"} ".endc" ".end"] \n]
    exec sh -c "cd $h && OMP_NUM_THREADS=1 ngspice -b hand.spice > stdout.txt 2>&1"
    set hand [dict get [::zosdlab::check::ngspice::figures $h] r]
    list [expr {abs($hand - $graded) / $hand < 0.01 ? "agree" : "$hand vs $graded"}] [expr {$graded > 1000}]
} -result {agree 1}

test newlab-1.4 {the stub: fetched, graded, a miss that says it places no device} -body {
    list $frc $src [regexp {places no device: nothing to measure} $sout]
} -result {0 1 1}

test newlab-1.4.1 {a resistor past the range: the line misses with its figure and says what the row needs} -body {
    set d [file join [tmpdir] long]
    file mkdir $d
    ::zosdlab::writefile [file join $d divider.spice] ".subckt divider a b vss\nXR1 a b vss rppd w=1u l=20u m=1\n.ends divider\n"
    lassign [zosdlab -env $labenv check 8 $d --corners tt] rc o e
    set l [lindex [tablelines $o] 0]
    list $rc [dict get $l status] [expr {[dict get $l measured] > 1.8}] [regexp {\n\s+Needs: XR1 from a to b: rppd w=1u l=5u\n} $o]
} -result {1 miss 1 1}

test newlab-1.5 {nothing in lib/ changed} -body {
    expr {[exec sh -c "cd [file join $::T(root) lib] && find . -type f | sort | xargs cksum"] eq $lib0}
} -result 1

test newlab-1.6 {a lab that uses a block no built lab has: a clear error for the netlist, not a crash} -body {
    set f [file join $lab lab.tsv]
    put $f [string map {"uses\tbranch" "uses\tnoblock"} [slurp $f]]
    lassign [zosdlab -env $labenv check 8 $ref] rc2 out2 err2
    list $rc2 [regexp {error: lab 8 uses 'noblock', which no built lab's reference defines} $out2]
} -result {2 1}

if {![info exists ::env(ZOSDLAB_KEEP)]} {file delete -force [tmpdir]}
cleanupTests
