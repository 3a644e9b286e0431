# ring.test --
#
#	The ring kind (lib/zosdlab/checks/ring.tcl, lib/flow/ring_check.py) on the test
#	vehicle (lab 9), called through the registry's procedures as layout.test calls
#	them: the reference passes (a closed p+ ring around both switches, tied through metal to vss); every ring_*
#	case of tests/cases (each the reference with one small edit; its `expected` file
#	says what) and the planted fault br_guard_ring give rings 0 with a message naming the
#	rule that failed. Two checks that do not use ring_check.py hold the reference's tie:
#	a hand count of the reference script's boxes, and KLayout's own net extraction.
#	Magic builds, then the ring checks and the extraction, run in two waves through the
#	project's pool (ZOSDLAB_JOBS, 2 unless set).

source [file join [file dirname [file normalize [info script]]] .. .. .. helpers.tcl]

if {![info exists ::env(ZOSDLAB_JOBS)]} {set ::env(ZOSDLAB_JOBS) 2}
set vehicle $::T(vehicle)
set cases [file join [file dirname [file normalize [info script]]] cases]
set top branch
set ringCases [lmap d [lsort [glob -directory $cases -types d ring_*]] {file tail $d}]

# KLayout's own net extraction (db.LayoutToNetlist, not ring_check.py's region growth):
# p+ substrate contact, Cont, Metal1..TopMetal2 and their vias as in the kit's LVS
# deck, labels on the metals' text layers. Arguments: GDS TOP X,Y ...; prints for
# each point (um) the name of the net the p+ at that point belongs to ("-": no p+).
set netProbe {
import sys
import klayout.db as db
gds, top = sys.argv[1], sys.argv[2]
ly = db.Layout()
ly.read(gds)
l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, ly.cell(top), []))
def layer(l, d, text=False):
    i = ly.find_layer(l, d)
    if i is None:
        return l2n.make_layer("%d_%d" % (l, d))
    return (l2n.make_text_layer if text else l2n.make_layer)(i, "%d_%d" % (l, d))
ptap = layer(1, 0) & layer(14, 0) - layer(31, 0)
l2n.register(ptap, "ptap")
up = [6, 8, 19, 10, 29, 30, 49, 50, 66, 67, 125, 126, 133, 134]
chain = [ptap] + [layer(l, 0) for l in up]
for a, b in zip(chain, chain[1:]):
    l2n.connect(a)
    l2n.connect(a, b)
l2n.connect(chain[-1])
for l in (8, 10, 30, 50, 67, 126, 134):
    l2n.connect(chain[up.index(l) + 1], layer(l, 25, True))
l2n.extract_netlist()
for xy in sys.argv[3:]:
    x, y = map(float, xy.split(","))
    net = l2n.probe_net(ptap, db.DPoint(x, y))
    print("net %s %s" % (xy, net.expanded_name() if net else "-"))
}

# ---------------------------------------------------------------------------
# runs (a missing tool errors here, so every test below fails: never a skip)

set W [file join [tmpdir] ring]
file mkdir $W
set ::jobs {}
proc Job {id job} {
    lappend ::jobs [dict merge $job [dict create id $id label $id]]
}
proc Wave {} {
    ::zosdlab::pool::run $::jobs
    set ::jobs {}
}
# A build folder holding the script as branch.tcl (the grader copies it so).
proc Build {name script} {
    set d [file join $::W $name build]
    file mkdir $d
    file copy -force $script [file join $d branch.tcl]
    Job $name.build [::zosdlab::check::build::scriptJob branch.tcl $::top $d]
}
# The context and step the registry's procedures take, for one case's run folders.
proc Ctx {name} {
    dict create lab [dict create top $::top] have [dict create layout [dict get $::built $name]]
}
proc Step {name step} {dict create dir [Dir $name $step]}
proc Dir {name step} {file join $::W $name $step}
# A case's expected figures: "key value" lines of its `expected` file.
proc Expected {name} {
    set out {}
    foreach l [split [slurp [file join $::cases $name expected]] \n] {
	if {[regexp {^(\w+)\s+(.*)$} $l -> k v]} {dict set out $k $v}
    }
    return $out
}
# A kind's result for a case, as the check reads it.
proc Result {step name} {
    ::zosdlab::check::${step}::result [Ctx $name] [Step $name $step]
}
# KLayout's net names at points of a build's p+ (see netProbe): a dict point -> name.
proc Nets {name} {
    set out {}
    foreach {- xy net} [regexp -all -inline -line {^net (\S+) (\S+)$} [slurp [file join [Dir $name nets] stdout.txt]]] {
	# KLayout names a net without a label $N
	dict set out $xy [expr {[string match {$*} $net] ? "unnamed" : $net}]
    }
    return $out
}

set guardRing {}
foreach f [::zosdlab::spec::tsv [file join $vehicle faults.tsv]] {
    if {[dict get $f id] eq "br_guard_ring"} {set guardRing $f}
}
# the points probed, on the centre lines the scripts give hvsubconn_guard_draw:
# the reference's ring (box -2.22 2.5 -0.18 16.5), its left side; ring_gap_second's
# second ring (box -2.82 0.9 0.42 17.1), its left side
set probes {ref {-2.22,9.5} ring_untied {-2.22,9.5} ring_gap_second {-2.22,9.5 -2.82,9.0}}
set t0 [clock milliseconds]
set setupError ""
if {[catch {
    # wave 1: every Magic build
    Build ref [file join $vehicle ref branch.tcl]
    foreach c $ringCases {Build $c [file join [caseFolder [file join $cases $c]] branch.tcl]}
    ::zosdlab::faults::plant [file join $vehicle ref] $guardRing [file join $W br_guard_ring src]
    Build br_guard_ring [file join $W br_guard_ring src branch.tcl]
    Wave

    # wave 2: the ring check of each, and KLayout's net extraction where probed
    set built [dict create]
    foreach name [list ref {*}$ringCases br_guard_ring] {
	dict set built $name [::zosdlab::check::build::built [Dir $name build] $top]
	Job $name.ring [::zosdlab::check::ring::job [Ctx $name] [Step $name ring]]
    }
    dict for {name pts} $probes {
	file mkdir [Dir $name nets]
	Job $name.nets [dict create dir [Dir $name nets] \
	    cmd [list [::zosdlab::kit::python] -c $netProbe [dict get $built $name gds] $top {*}$pts] \
	    env [::zosdlab::kit::env]]
    }
    Wave
} err]} {
    set setupError $err
    puts stderr "ring.test setup failed: $::errorInfo"
}
puts stderr "ring.test: tool runs took [expr {([clock milliseconds] - $t0) / 1000.0}] s"

# Every test checks the setup first, so a missing tool fails them all.
proc Setup {} {
    if {$::setupError ne ""} {error "setup failed: $::setupError"}
}

# ---------------------------------------------------------------------------
# the cases themselves

test ring-1.1 {the ring cases are there, each with README, script (or edits of the reference's) and expected rings and note} -body {
    lmap c $ringCases {
	set e [Expected $c]
	list $c [file exists [file join $cases $c README.md]] \
	    [expr {[file exists [file join $cases $c branch.tcl]] || [file exists [file join $cases $c edits.tsv]]}] \
	    [lsort [dict keys $e]]
    }
} -result {{ring_gap 1 1 {note rings}} {ring_gap_second 1 1 {note rings}} {ring_outside 1 1 {note rings}} {ring_untied 1 1 {note rings}}}

test ring-1.2 {each case made from the reference keeps all but at most two of its lines} -body {
    set ref [split [slurp [file join $vehicle ref branch.tcl]] \n]
    lmap c {ring_gap_second ring_outside ring_untied} {
	set lines [split [slurp [file join [caseFolder [file join $cases $c]] branch.tcl]] \n]
	set gone [llength [lmap l $ref {if {$l in $lines} continue; set l}]]
	list $c [expr {$gone <= 2}]
    }
} -result {{ring_gap_second 1} {ring_outside 1} {ring_untied 1}}

# ---------------------------------------------------------------------------
# the reference passes, and its tie holds without ring_check.py

test ring-2.1 {the reference: a closed p+ ring, tied to vss, around both switches} -body {
    Setup
    Result ring ref
} -result {rings 1 -note {a closed p+ ring encloses all 2 MOS gates}}

test ring-2.2 {hand count of ref/branch.tcl: the vss tap's box meets the ring's, the vss label lies on the tap} -body {
    # the box before each drawing command, as numbers
    set box {}
    foreach l [split [slurp [file join $vehicle ref branch.tcl]] \n] {
	if {[regexp {^box\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $l -> x1 y1 x2 y2]} {set box [list $x1 $y1 $x2 $y2]}
	if {[regexp {^sg13g2::hvsubconn_guard_draw} $l]} {set ring $box}
	if {[regexp {^sg13g2::hvsubconn_draw} $l]} {set tap $box}
	if {[regexp {^label vss } $l]} {set lbl $box}
    }
    lassign $ring rx1 ry1 rx2 ry2
    lassign $tap tx1 ty1 tx2 ty2
    lassign $lbl lx1 ly1 lx2 ly2
    # the tap ends on the ring's bottom centre line, within its width: one p+ shape,
    # one Metal1 shape; the label box inside the tap box: the label is on its Metal1
    list [expr {$ty2 == $ry1 && $tx1 > $rx1 && $tx2 < $rx2}] \
	[expr {$lx1 >= $tx1 && $lx2 <= $tx2 && $ly1 >= $ty1 && $ly2 <= $ty2}]
} -result {1 1}

test ring-2.3 {KLayout's net extraction names the reference ring's net vss; not so in ring_untied, nor ring_gap_second's second ring} -body {
    Setup
    list [Nets ref] [Nets ring_untied] [Nets ring_gap_second]
} -result {{-2.22,9.5 vss} {-2.22,9.5 unnamed} {-2.22,9.5 vss -2.82,9.0 unnamed}}

# ---------------------------------------------------------------------------
# every ring case, and the planted fault, misses with its message

foreach c $ringCases {
    test ring-3.$c "case $c: [string trim [slurp [file join $cases $c README.md]]]" -body {
	Setup
	set r [Result ring $c]
	set e [Expected $c]
	list [expr {[dict get $r rings] == [dict get $e rings]}] [string match [dict get $e note] [dict get $r -note]] \
	    [::zosdlab::spec::verdict min 1 [dict get $r rings]] [dict get $r -note]
    } -match glob -result {1 1 miss *}
}

test ring-4.1 {planted fault br_guard_ring (ring deleted, the vss tap stays): no closed ring} -body {
    Setup
    Result ring br_guard_ring
} -result {rings 0 -note {no closed p+ ring: the p+ substrate contact in the cell encloses no area (only a tap is drawn, no ring around the gates)}}

# The run folders (GDS, ring.txt) stay for a look only when a test failed.
if {$::tcltest::numTests(Failed) == 0} {file delete -force [tmpdir]}
tcltest::cleanupTests
