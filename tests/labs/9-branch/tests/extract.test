# extract.test --
#
#	The extract kind (lib/zosdlab/checks/extract.tcl, its driver lib/flow/magic_extract.tcl)
#	on the test vehicle's (lab 9) reference, through the registry's procedures as
#	layout.test calls them:
#	  - Reorder writes the simulation netlist in a canonical order: two lines swapped,
#	    two nodes of a capacitor swapped, Magic's numbering of its resistor nodes
#	    changed, give the same bytes (an identity would fail these cases);
#	  - two extractions of the built reference in two fresh run folders give
#	    byte-identical simulation netlists;
#	  - the simulation netlist carries the wiring resistance, and capacitance as the
#	    C-only extraction had it; the LVS netlist stays devices only;
#	  - post-layout ron exceeds pre-layout ron by S1's drain and source wiring, estimated
#	    here by hand from ref/branch.tcl's strips, the generated switch and via stack,
#	    and the kit's sheet and contact resistances (read from the kit's Magic tech
#	    files): within a factor 2. An extraction with R off (ZOSDLAB_EXTRACT_R=off)
#	    gives post ron = pre ron and fails that same check.
#	The tools run first, in three waves through the project's pool (build; three
#	extractions; three dc benches at tt), then the tests read the run folders.
source [file join [file dirname [file normalize [info script]]] .. .. .. helpers.tcl]

if {![info exists ::env(ZOSDLAB_JOBS)]} {set ::env(ZOSDLAB_JOBS) 2}
set vehicle $::T(vehicle)
set lab [::zosdlab::spec::lab 9]
set top [dict get $lab top]
set pins [dict get $lab pins]
set W [file join [tmpdir] extract]
file mkdir $W
set ::zosdlab::err [open [file join [tmpdir] progress.txt] w]

proc Dir {name} {file join $::W $name}
proc Job {id job} {dict merge $job [dict create id $id label $id]}
proc Ctx {} {dict create lab [dict create top $::top pins $::pins] have [dict create layout $::built]}

# ---------------------------------------------------------------------------
# the hand estimate of S1's series wiring resistance

# The kit's values: sheet resistance (ohm/sq) of a metal, resistance (ohm) of one cut
# of a contact type, from the typical block of ihp-sg13g2-extract.tech (milliohm);
# border, size and spacing (um) of a cut array from ihp-sg13g2-cifout.tech.
proc KitTech {file} {
    slurp [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic $file]
}
proc Sheet {n} {
    if {![regexp "\n\\s*resist\\s+\\(allm$n\\)/metal$n\\s+(\\d+)" [KitTech ihp-sg13g2-extract.tech] -> v]} {
	error "no sheet resistance of metal$n in the kit"
    }
    expr {$v / 1000.0}
}
proc Cut {type} {
    if {![regexp "\n\\s*contact\\s+$type\\s+(\\d+)" [KitTech ihp-sg13g2-extract.tech] -> v]} {
	error "no contact resistance of $type in the kit"
    }
    expr {$v / 1000.0}
}
proc Grid {layer} {
    set in 0
    foreach l [split [KitTech ihp-sg13g2-cifout.tech] \n] {
	if {[regexp "^\\s*layer $layer\\s" $l]} {set in 1}
	if {$in && [regexp {^\s*squares-grid (\d+) (\d+) (\d+)} $l -> b a s]} {
	    return [list [expr {$b / 1000.0}] [expr {$a / 1000.0}] [expr {$s / 1000.0}]]
	}
    }
    error "no cut array of $layer in the kit"
}
# cuts of size a at spacing s in a row of length L with border b at each end
proc Cuts {L layer} {
    lassign [Grid $layer] b a s
    expr {int(floor(($L - 2 * $b + $s) / ($a + $s) + 1e-9))}
}

# S1's series resistance between the pins in and cbot, outside the channel (ohm):
#   in:    Metal2 stub (ref/branch.tcl: box -2.7 12.8 -1.59 13.2, 0.4 um wide) from the
#          pin at the cell edge to S1's left strip at x -1.69: 1.01 um;
#   cbot:  Metal5 strap (box -1.02 12.69 0.5 13.31, 0.62 um wide) from the pin label's
#          corner (x -0.4) to the via stack at x -0.71: 0.31 um; the stack
#          (sg13g2::via metal2 -> metal5, one cut each): Via2, Via3, Via4 in series;
#   each of S1's two strips (sg13_hv_nmos w=6u, nf 1): a row of diffusion contacts,
#          5.86 um long (w less 0.07 um contact enclosure at each end), and a row of
#          Via1 cuts, 5.84 um, all in parallel (the strips' own spread is left out).
# Results: a dict of the parts and their total.
proc HandR {} {
    set m2 [Sheet 2]
    set m5 [Sheet 5]
    set r [dict create]
    dict set r stub_in [expr {1.01 / 0.4 * $m2}]
    dict set r strap_cbot [expr {0.31 / 0.62 * $m5}]
    dict set r via_stack [expr {[Cut via2] + [Cut via3] + [Cut via4]}]
    dict set r contacts [expr {2 * [Cut alldiffcont] / [Cuts 5.86 CONT]}]
    dict set r via1 [expr {2 * [Cut via1] / [Cuts 5.84 VIA1]}]
    dict set r total [tcl::mathop::+ {*}[dict values $r]]
    return $r
}
# The check: post ron - pre ron within a factor 2 of the hand estimate.
proc RCheck {pre post hand} {
    set k [expr {($post - $pre) / $hand}]
    expr {$k >= 0.5 && $k <= 2.0 ? "pass" : "miss"}
}

# ---------------------------------------------------------------------------
# runs (a missing tool errors here, so every tool test below fails: never a skip)

set setupError ""
if {[catch {
    # wave 1: Magic builds the reference
    set d [Dir build]
    file mkdir $d
    file copy -force [file join $vehicle ref branch.tcl] [file join $d branch.tcl]
    ::zosdlab::pool::run [list [Job build [::zosdlab::check::build::scriptJob branch.tcl $top $d]]]
    set built [::zosdlab::check::build::built $d $top]

    # wave 2: three extractions of it, each in a fresh run folder: twice as the grader
    # runs it, once with the wiring R off
    set jobs {}
    foreach name {ext1 ext2 extoff} {
	set j [::zosdlab::check::extract::job [Ctx] [dict create dir [Dir $name]]]
	if {$name eq "extoff"} {dict set j env ZOSDLAB_EXTRACT_R off}
	lappend jobs [Job $name $j]
    }
    set t0 [clock milliseconds]
    set ran [::zosdlab::pool::run $jobs]
    set extractWall [expr {([clock milliseconds] - $t0) / 1000.0}]
    foreach name {ext1 ext2 extoff} {
	dict set net $name [::zosdlab::check::extract::netlists [Dir $name] $top $pins]
    }

    # wave 3: the dc bench (ron, cs) at tt on the schematic and on both extractions
    set corner [dict get [::zosdlab::spec::corners tt] tt]
    set jobs {}
    foreach {name dut} [list pre [file join $vehicle ref branch.spice] \
	    post [dict get $net ext1 sim_netlist] postoff [dict get $net extoff sim_netlist]] {
	lappend jobs [Job dc-$name [::zosdlab::check::ngspice::benchJob $lab dc $corner $dut [Dir dc-$name]]]
    }
    ::zosdlab::pool::run $jobs
    foreach name {pre post postoff} {
	dict set ron $name [dict get [::zosdlab::check::ngspice::figures [Dir dc-$name]] ron]
    }
} err]} {
    set setupError $err
    puts stderr "extract.test setup failed: $::errorInfo"
}
proc Setup {} {
    if {$::setupError ne ""} {error "setup failed: $::setupError"}
}
proc Sim {name} {slurp [dict get $::net $name sim_netlist]}
# a netlist's element lines of one kind (R, C, X) as lists of tokens
proc Elements {text letter} {
    lmap l [split $text \n] {
	if {![string match $letter* $l]} continue
	regexp -all -inline {\S+} $l
    }
}

# ---------------------------------------------------------------------------
# Reorder, on text (no tool)

set raw [join {
    {* NGSPICE file created from branch.ext - technology: ihp-sg13g2}
    {* run /tmp/some/run/folder at 12:34:56}
    {}
    {.subckt branch vss cbot ctop in vcm phi1d phi1}
    {X0 ctop.t1 cbot.t0 cap_cmim l=25.8u w=25.8u}
    {X1 cbot.t1 phi1d in vss sg13_hv_nmos ad=2.04p pd=12.68u}
    {+ as=2.04p ps=12.68u w=6u l=0.6u}
    {C0 vcm ctop 0.65675f}
    {R0 cbot cbot.t1 28.7292}
    {C1 cbot ctop 2.93601f}
    {R1 ctop.t1 ctop 1.0215732}
    {R2 cbot.t0 cbot 1.101274}
    {C2 ctop vss 4.79528f}
    {C3 cbot.t0 vss 0.01f $ **FLOATING}
    {.ends}
} \n]
set canonical [join {
    {* extracted by Magic; written by zosdlab in a canonical order:}
    {* devices by name, then R and C each sorted by nodes and value and numbered in that order}
    {* ports reordered by zosdlab to the lab's pin order: in phi1 phi1d vcm vss cbot ctop}
    {.subckt branch in phi1 phi1d vcm vss cbot ctop}
    {X0 ctop.t0 cbot.t0 cap_cmim l=25.8u w=25.8u}
    {X1 cbot.t1 phi1d in vss sg13_hv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.6u}
    {R1 cbot cbot.t0 1.101274}
    {R2 cbot cbot.t1 28.7292}
    {R3 ctop ctop.t0 1.0215732}
    {C1 cbot ctop 2.93601f}
    {C2 cbot.t0 vss 0.01f}
    {C3 ctop vcm 0.65675f}
    {C4 ctop vss 4.79528f}
    {.ends branch}
} \n]\n
proc Swap {text a b} {
    set l [split $text \n]
    set x [lindex $l $a]
    lset l $a [lindex $l $b]
    lset l $b $x
    join $l \n
}
proc Reorder {text} {::zosdlab::check::extract::Reorder $text $::top $::pins}

# wiring resistors below extract::rmin (1 ohm) are shorted: their nodes merge (a port's
# name kept), what then joins a node to itself goes; 1 ohm itself stays
test extract-1.1.1 {a resistor just below 1 ohm is shorted, one of 1 ohm kept; a port keeps its name} -body {
    Reorder [join {
	{.subckt branch in phi1 phi1d vcm vss cbot ctop}
	{X1 cbot.t1 phi1d in.t0 vss sg13_hv_nmos w=6u l=0.6u}
	{R0 in.t0 in 0.999}
	{R1 cbot.t1 cbot 1.0}
	{R2 cbot.t1 cbot.n0 0.5}
	{C0 in.t0 in 1f}
	{C1 cbot.n0 vss 2f}
	{.ends}
    } \n]
} -result [join {
    {* extracted by Magic; written by zosdlab in a canonical order:}
    {* devices by name, then R and C each sorted by nodes and value and numbered in that order}
    {* ports reordered by zosdlab to the lab's pin order: in phi1 phi1d vcm vss cbot ctop}
    {.subckt branch in phi1 phi1d vcm vss cbot ctop}
    {X1 cbot.n0 phi1d in vss sg13_hv_nmos w=6u l=0.6u}
    {R1 cbot cbot.n0 1.0}
    {C1 cbot.n0 vss 2f}
    {.ends branch}
} \n]\n

test extract-1.1 {canonical form: pins in the lab's order, comments dropped, + joined, devices by name, R and C sorted and numbered} -body {
    Reorder $raw
} -result $canonical

test extract-1.2 {two element lines swapped give the same bytes (a sort that does nothing fails this: the raw texts differ)} -body {
    set swapped [Swap $raw 7 9]
    list [expr {[Reorder $swapped] eq [Reorder $raw]}] [expr {$swapped eq $raw}]
} -result {1 0}

test extract-1.3 {a capacitor's or resistor's two nodes swapped give the same bytes} -body {
    set a [string map {{C0 vcm ctop} {C0 ctop vcm} {R0 cbot cbot.t1} {R0 cbot.t1 cbot}} $raw]
    list [expr {[Reorder $a] eq [Reorder $raw]}] [expr {$a eq $raw}]
} -result {1 0}

test extract-1.4 {Magic's numbering of the nodes extresist made does not matter: cbot.t0 and cbot.t1 swapped give the same bytes} -body {
    set a [string map {cbot.t0 cbot.tX} $raw]
    set a [string map {cbot.t1 cbot.t0} $a]
    set a [string map {cbot.tX cbot.t1} $a]
    list [expr {[Reorder $a] eq [Reorder $raw]}] [expr {$a eq $raw}]
} -result {1 0}

test extract-1.5 {a pin the layout lacks is named; a port that is no pin stays internal} -body {
    set a [string map {{.subckt branch vss cbot ctop in vcm phi1d phi1} {.subckt branch vss cbot ctop in vcm phi1d xtra}} $raw]
    lrange [split [Reorder $a] \n] 2 5
} -result {{* ports reordered by zosdlab to the lab's pin order: in phi1 phi1d vcm vss cbot ctop} {* pins missing in the layout (left open): phi1} {* layout ports that are no pin (internal here): xtra} {.subckt branch in phi1 phi1d vcm vss cbot ctop}}

test extract-1.6 {a netlist without the top subcircuit, or without its .ends, is an error} -body {
    list [catch {Reorder "* nothing\n.subckt other a b\n.ends"} m1] $m1 \
	[catch {Reorder ".subckt branch in\nR1 in x 1"} m2] $m2
} -result {1 {no .subckt branch in the extracted netlist} 1 {no .ends for .subckt branch in the extracted netlist}}

test extract-1.7 {stage r gave no netlist (Magic died in extresist): the capacitance-only netlist, its first line says so} -body {
    set d [file join [tmpdir] fake]
    file mkdir $d
    ::zosdlab::writefile [file join $d stdout.txt] "Adding  in\nZOSDLAB_EXTRACT_OK\nAdding  vss\n"
    ::zosdlab::writefile [file join $d branch_sim_c_raw.spice] [string map {.t0 "" .t1 ""} $raw]
    ::zosdlab::writefile [file join $d branch_lvs.spice] "* lvs\n"
    set r [::zosdlab::check::extract::netlists $d $top $pins]
    set t [slurp [dict get $r sim_netlist]]
    list [dict get $r wiring_r] [lindex [split $t \n] 0] [expr {[lrange [split $t \n] 1 end] eq
	[split [Reorder [string map {.t0 "" .t1 ""} $raw]] \n]}]
} -result {0 {* wiring R not extracted, capacitance only: Magic ended inside extresist} 1}

test extract-1.8 {stage c failed: an error with Magic's message, never a netlist} -body {
    set d [file join [tmpdir] fake2]
    file mkdir $d
    ::zosdlab::writefile [file join $d stdout.txt] "ZOSDLAB_EXTRACT_ERROR no branch.mag in /x\n"
    list [catch {::zosdlab::check::extract::netlists $d $top $pins} m] $m
} -result {1 {no branch.mag in /x}}

# ---------------------------------------------------------------------------
# the extractions

test extract-2.1 {two extractions of the reference in fresh run folders give byte-identical simulation netlists} -body {
    Setup
    list [expr {[Dir ext1] ne [Dir ext2]}] [expr {[Sim ext1] eq [Sim ext2]}] \
	[expr {[string length [Sim ext1]] > 500}] [dict get $net ext1 wiring_r] [dict get $net ext2 wiring_r] \
	[dict get $net extoff wiring_r]
} -result {1 1 1 1 1 0}

test extract-2.2 {the simulation netlist: the three devices, a resistor from each of the seven pins, and exactly the capacitances of the C-only extraction} -body {
    Setup
    set t [Sim ext1]
    set rs [Elements $t R]
    set withR [lsort -unique [lmap r $rs {lsearch -inline -regexp [lrange $r 1 2] {^[a-z0-9]+$}}]]
    # every capacitor of the C-only netlist, with its value within 0.01 %, and no other
    set c1 [lmap c [Elements $t C] {list [lindex $c 1] [lindex $c 2] [string trimright [lindex $c 3] f]}]
    set c0 [lmap c [Elements [Sim extoff] C] {list [lindex $c 1] [lindex $c 2] [string trimright [lindex $c 3] f]}]
    set same [expr {[llength $c1] == [llength $c0]}]
    foreach a $c0 b $c1 {
	if {[lrange $a 0 1] ne [lrange $b 0 1] || abs([lindex $a 2] - [lindex $b 2]) > 1e-4 * [lindex $a 2]} {set same 0}
    }
    list [llength [Elements $t X]] $withR [expr {[llength $rs] >= 7}] $same \
	[llength [Elements [Sim extoff] R]]
} -result [list 3 [lsort {in phi1 phi1d vcm vss cbot ctop}] 1 1 0]

test extract-2.3 {the LVS netlist stays devices only, the same with the wiring R on or off} -body {
    Setup
    set on [slurp [dict get $net ext1 lvs_netlist]]
    set off [slurp [dict get $net extoff lvs_netlist]]
    list [expr {$on eq $off}] [regexp -all -line {^[RC]\S* } $on] [regexp -all -line {^X\S* } $on]
} -result {1 0 6}

test extract-2.4 {post ron - pre ron at tt is S1's series wiring R estimated by hand, within a factor 2} -body {
    Setup
    set h [HandR]
    set d [expr {[dict get $ron post] - [dict get $ron pre]}]
    puts stderr [format "extract.test: ron pre %.2f, post %.2f ohm: +%.2f ohm; by hand %.2f ohm\
	(in stub %.3f, cbot strap %.3f, via stack %.2f, contacts %.2f, via1 %.2f): ratio %.3f;\
	extraction wall time %.2f s for three" [dict get $ron pre] [dict get $ron post] $d \
	[dict get $h total] [dict get $h stub_in] [dict get $h strap_cbot] [dict get $h via_stack] \
	[dict get $h contacts] [dict get $h via1] [expr {$d / [dict get $h total]}] $extractWall]
    RCheck [dict get $ron pre] [dict get $ron post] [dict get $h total]
} -result pass

test extract-2.5 {Magic's resistors on S1's two terminals add up to post ron - pre ron (within 1 %)} -body {
    Setup
    set t [Sim ext1]
    # S1: the device on phi1d; its drain and source nodes
    set s1 [lsearch -inline -index 2 [Elements $t X] phi1d*]
    set sum 0
    foreach n [list [lindex $s1 1] [lindex $s1 3]] {
	foreach r [Elements $t R] {
	    if {$n in [lrange $r 1 2]} {set sum [expr {$sum + [lindex $r 3]}]}
	}
    }
    set d [expr {[dict get $ron post] - [dict get $ron pre]}]
    expr {abs($sum - $d) < 0.01 * $d}
} -result 1

test extract-2.6 {with the wiring R off, post ron equals pre ron and the hand-estimate check misses} -body {
    Setup
    set d [expr {[dict get $ron postoff] - [dict get $ron pre]}]
    list [expr {abs($d) < 0.5}] [RCheck [dict get $ron pre] [dict get $ron postoff] [dict get [HandR] total]]
} -result {1 miss}

test extract-3.0 {bounded by count: an extraction past ten times the lab's max_devices in elements is not simulated; at the bound it is} -body {
    Setup
    set n [llength [regexp -all -inline -line {^[A-Za-z]\S*\s} [Sim ext1]]]
    set step [dict create dir [Dir ext1]]
    # the bound is 10 x max_devices: a lab of max_devices n/10 rounded up holds the netlist,
    # one of max_devices (n-1)/10 rounded down does not (n = 29 here: 3 holds it, 2 does not)
    set at [expr {($n + 9) / 10}]
    set past [expr {($n - 1) / 10}]
    set ok [::zosdlab::check::extract::result [dict create lab [dict create n 9 top $top pins $pins max_devices $at]] $step]
    set no [::zosdlab::check::extract::result [dict create lab [dict create n 9 top $top pins $pins max_devices $past]] $step]
    list [dict get $ok elements] [dict exists $ok -error] \
	[string match "extraction: the extracted netlist holds $n elements, more than lab 9's bound of [expr {10 * $past}]*" [dict get $no -error]]
} -result {29 0 1}

close $::zosdlab::err
# The run folders stay for a look only when a test failed.
if {$::tcltest::numTests(Failed) == 0} {file delete -force [tmpdir]}
tcltest::cleanupTests
