# layout.test --
#
#	The layout kinds of check (lib/zosdlab/checks/: build, drc, lvs, ring, area,
#	extract; their drivers in lib/flow/) on the test vehicle (lab 9), called through the
#	registry's procedures: the reference passes the layout gates (LVS, ring; its DRC 0 is
#	ref.test's, in the table of ref 9); each case of this lab's tests/cases (its `expected`
#	file says what) fails its gate just past the limit; the planted fault br_cs_short (Cs's
#	plates bridged in the layout) fails LVS in both tools; hostile Magic scripts end with a
#	clear error and touch nothing outside their run folder; KLayout and Magic agree on the
#	area, and KLayout and netgen on LVS. The tools run first, in waves through the
#	project's pool (at most 3 at a time), and the tests then read the run folders.
#	(Issue 11 dropped the cross-checks that each planted fault of the vehicle fails its
#	own stage and no other: three more DRC runs, which held the faults' design, not the
#	grader's; drc_one is the DRC case just past max 0, ring.test holds br_guard_ring.)

source [file join [file dirname [file normalize [info script]]] .. .. .. helpers.tcl]

if {![info exists ::env(ZOSDLAB_JOBS)]} {set ::env(ZOSDLAB_JOBS) 3}
set vehicle $::T(vehicle)
set cases [file join [file dirname [file normalize [info script]]] cases]
set hostileCases [file join $::T(root) tests cases hostile]
set pins {in phi1 phi1d vcm vss cbot ctop}
set top branch
set refArea 801.9	;# um2, Magic's bbox of ref/branch.tcl (29.7 x 27 um)

# ---------------------------------------------------------------------------
# runs (a missing tool errors here, so every test below fails: never a skip)

set W [file join [tmpdir] layout]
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
    set have [dict create netlist {path -}]
    # the w5 case is the reference's layout against another netlist: no build of its own
    if {[dict exists $::built $name]} {dict set have layout [dict get $::built $name]}
    dict create lab [dict create top $::top pins $::pins] have $have
}
proc Step {name step} {dict create dir [Dir $name $step]}
# A case's expected figures: "key value" lines of its `expected` file.
proc Expected {name} {
    set out {}
    foreach l [split [slurp [file join $::cases $name expected]] \n] {
	if {[regexp {^(\w+)\s+(.*)$} $l -> k v]} {dict set out $k $v}
    }
    return $out
}
proc Dir {name step} {file join $::W $name $step}
# A clean copy of a student netlist, as the grader hands it to lvs_job.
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

set hostile [lsort [glob -directory $hostileCases *.tcl]]
set faults [dict create]
foreach f [::zosdlab::spec::tsv [file join $vehicle faults.tsv]] {
    if {[dict get $f id] eq "br_cs_short"} {
	dict set faults [dict get $f id] $f
    }
}
set t0 [clock milliseconds]
set setupError ""
if {[catch {
    # wave 1: every Magic build
    Build ref [file join $vehicle ref branch.tcl]
    Build stub [file join $vehicle stub branch.tcl]
    Build drc_one [file join $cases drc_one branch.tcl]
    Build drc_antenna [file join [caseFolder [file join $cases drc_antenna]] branch.tcl]
    Build layout_ok [file join [caseFolder [file join $::T(root) tests cases layout_ok]] branch.tcl]
    Build ring_gap [file join $cases ring_gap branch.tcl]
    dict for {id f} $faults {
	::zosdlab::faults::plant [file join $vehicle ref] $f [file join $W $id src]
	Build $id [file join $W $id src branch.tcl]
    }
    foreach h $hostile {
	set name hostile_[file rootname [file tail $h]]
	file mkdir [file join $W $name]
	close [open [file join $W $name sentinel] w]
	Build $name $h
    }
    Wave

    # wave 2: DRC, ring, area and extraction of what built
    set built [dict create]
    foreach name [list ref stub drc_one drc_antenna layout_ok ring_gap {*}[dict keys $faults]] {
	dict set built $name [::zosdlab::check::build::built [Dir $name build] $top]
    }
    proc Gds {name} {dict get $::built $name gds}
    foreach name {drc_one drc_antenna} {
	Job $name.drc [::zosdlab::check::drc::job [Ctx $name] [Step $name drc]]
    }
    foreach name {ref stub ring_gap} {
	Job $name.ring [::zosdlab::check::ring::job [Ctx $name] [Step $name ring]]
    }
    Job ref.area [::zosdlab::check::area::job [Ctx ref] [Step ref area]]
    foreach name {ref stub br_cs_short} {
	Job $name.extract [::zosdlab::check::extract::job [Ctx $name] [Step $name extract]]
    }
    Wave

    # wave 3: LVS, and the extracted reference in ngspice
    set refNet [Clean [file join $vehicle ref branch.spice] [file join $W ref.spice]]
    set w5Net [Clean [file join $cases lvs_w5 branch.spice] [file join $W w5.spice]]
    foreach name {ref br_cs_short} {
	dict set extracted $name [::zosdlab::check::extract::netlists [Dir $name extract] $top $pins]
	Job $name.lvs [::zosdlab::check::lvs::pairJob [Gds $name] $top $refNet \
	    [dict get $extracted $name lvs_netlist] [Dir $name lvs]]
    }
    Job w5.lvs [::zosdlab::check::lvs::pairJob [Gds ref] $top $w5Net \
	[dict get $extracted ref lvs_netlist] [Dir w5 lvs]]
    # post-layout bench: S2 opens at 100 ns, then a 0.5 V step of in at 200 ns
    # reaches the floating ctop through Cs (about 0.5 V * Cs / (Cs + Cpar)).
    set simdir [file join $W sim]
    file mkdir $simdir
    file copy -force [::zosdlab::kit::path spiceinit] $simdir
    set f [open [file join $simdir tb.spice] w]
    puts $f [join [list "* extracted branch: ctop follows a step of in through Cs" \
	".lib cornerMOShv.lib mos_tt" ".lib cornerCAP.lib cap_typ" \
	".include [dict get $extracted ref sim_netlist]" \
	"Xb in phi1 phi1d vcm 0 cbot ctop branch" \
	"Vin in 0 pwl(0 1.0 200n 1.0 210n 1.5)" "Vcm vcm 0 1.35" \
	"Vp1 phi1 0 pwl(0 2.7 100n 2.7 105n 0)" "Vp1d phi1d 0 2.7" \
	".control" "tran 0.5n 300n" "meas tran vct find v(ctop) at=300n" \
	"meas tran vcb find v(cbot) at=300n" {echo "RESULT $&vct $&vcb"} "quit" ".endc" ".end"] \n]
    close $f
    Job sim [dict create dir $simdir cmd {ngspice -b tb.spice} env [::zosdlab::kit::env]]
    Wave
} err]} {
    set setupError $err
    puts stderr "layout.test setup failed: $::errorInfo"
}
set runtime [expr {([clock milliseconds] - $t0) / 1000.0}]
puts stderr "layout.test: tool runs took $runtime s"

# Every test checks the setup first, so a missing tool fails them all.
proc Setup {} {
    if {$::setupError ne ""} {error "setup failed: $::setupError"}
}

# ---------------------------------------------------------------------------
# argument counts and the shape of a job

test layout-1.0 {scriptJob needs three arguments} -body {
    ::zosdlab::check::build::scriptJob x y
} -returnCodes error -match glob -result {wrong # args*}

test layout-1.1 {scriptJob refuses a script outside its run folder} -body {
    ::zosdlab::check::build::scriptJob [file join $vehicle ref branch.tcl] $top [file join $W elsewhere]
} -returnCodes error -match glob -result {layout script * is not a file in the run folder *}

test layout-1.2 {a job is a dict of dir, argv and environment for the pool; the generators are the kit table's} -body {
    Setup
    set j [::zosdlab::check::build::scriptJob branch.tcl $top [Dir ref build]]
    list [lsort [dict keys $j]] [lindex [dict get $j cmd] 0] [dict get $j env PDK] \
	[dict get $j env ZOSDLAB_TOP] [dict get $j env ZOSDLAB_SCRIPT] \
	[expr {[dict get $j env ZOSDLAB_GENERATORS] eq [::zosdlab::kit::generators]}] \
	[expr {"sg13g2::via" in [dict get $j env ZOSDLAB_GENERATORS]}]
} -result {{cmd dir env} magic ihp-sg13g2 branch branch.tcl 1 1}

test layout-1.3 {a DRC folder without a report is a tool failure, never count 0} -body {
    file mkdir [file join $W empty]
    ::zosdlab::check::drc::result {} [dict create dir [file join $W empty]]
} -match glob -result {-error {drc: DRC tool failure: 0 *_full.lyrdb reports*}}

test layout-1.4 {an LVS folder without results is a tool failure} -body {
    ::zosdlab::check::lvs::result {} [dict create dir [file join $W empty]]
} -match glob -result {-error {lvs: KLayout LVS failure*}}

test layout-1.5 {a build without Magic's end marker is an error} -body {
    ::zosdlab::check::build::built [file join $W empty] $top
} -returnCodes error -match glob -result {Magic ended before the layout script finished*}

test layout-1.6 {a ring or area folder without a result is a tool failure} -body {
    list [::zosdlab::check::ring::result {} [dict create dir [file join $W empty]]] \
	[::zosdlab::check::area::result {} [dict create dir [file join $W empty]]]
} -match glob -result {{-error {ring: tool failure: no ring.txt*}} {-error {area: tool failure: no area.txt*}}}

test layout-1.7 {the CDL for KLayout: kit devices as primitives (the kit table's letters), + lines joined, .param put in} -body {
    ::zosdlab::check::lvs::Cdl [join {
	{.param wsw=6u}
	{.subckt t a b c vss}
	{* a comment}
	{XM1 a b c vss sg13_hv_nmos w=wsw}
	{+ l=0.6u ng=1 m=1}
	{XC1 a c cap_cmim w=25u l=25u m=1}
	{XR1 a b vss rppd w=0.5u l=5u m=1}
	{Xsub a b other}
	{.ends t}
    } \n]
} -result [join {
    {* CDL written by zosdlab from the student's netlist, for KLayout LVS}
    {.subckt t a b c vss}
    {MM1 a b c vss sg13_hv_nmos w=6u l=0.6u ng=1 m=1}
    {CC1 a c cap_cmim w=25u l=25u m=1}
    {RR1 a b vss rppd w=0.5u l=5u m=1}
    {Xsub a b other}
    {.ends t}
    {.end}
} \n]\n

# ---------------------------------------------------------------------------
# the reference passes every layout gate

test layout-2.1 {the reference builds; Magic's bbox is 29.7 x 27 um} -body {
    Setup
    dict get $built ref bbox_um2
} -result 801.9000

test layout-2.1.1 {a script that uses the checked commands harmlessly (2-star string match, lsearch -exact, switch, info procs) builds the reference} -body {
    Setup
    list [dict get $built layout_ok bbox_um2] [dict get $built layout_ok devices] \
	[regexp -inline -line {^built \d+$} [slurp [file join $::T(root) tests cases layout_ok expected]]]
} -result {801.9000 3 {{built 1}}}

test layout-2.3 {the reference matches in KLayout and netgen LVS} -body {
    Setup
    set r [Result lvs ref]
    list [dict get $r errors] [dict get $r klayout] [dict get $r netgen]
} -result {0 match match}

test layout-2.4 {the reference's guard ring is closed around both switches} -body {
    Setup
    Result ring ref
} -result {rings 1 -note {a closed p+ ring encloses all 2 MOS gates}}

test layout-2.5 {the reference's area stays below twice its value} -body {
    Setup
    set a [dict get [Result area ref] area_um2]
    list [expr {$a > 0.5 * $refArea}] [expr {$a < 2 * $refArea}]
} -result {1 1}

test layout-2.6 {KLayout's GDS bbox agrees with Magic's within 1 %} -body {
    Setup
    set k [dict get [Result area ref] area_um2]
    set m [dict get $built ref bbox_um2]
    expr {abs($k - $m) / $m < 0.01}
} -result 1

test layout-2.7 {the simulation netlist holds .subckt branch with the lab's pins in order} -body {
    Setup
    set t [slurp [dict get $extracted ref sim_netlist]]
    list [regexp -line -inline {^\.subckt .*$} $t] [regexp -all -line {^X\S* .* sg13_hv_nmos } $t] \
	[regexp -all -line {^X\S* .* cap_cmim } $t]
} -result {{{.subckt branch in phi1 phi1d vcm vss cbot ctop}} 2 1}

test layout-2.8 {the extracted reference simulates in ngspice; ctop follows in through Cs} -body {
    Setup
    if {![regexp {RESULT (\S+) (\S+)} [slurp [file join $W sim stdout.txt]] -> vct vcb]} {
	error "no RESULT line: [slurp [file join $W sim stderr.txt]]"
    }
    # cbot tracks in (1.5 V); ctop rises by 0.5 V * Cs/(Cs+Cpar), less S2's charge
    list [expr {abs($vcb - 1.5) < 0.01}] [expr {$vct - 1.35 > 0.45 && $vct - 1.35 < 0.5}]
} -result {1 1}

test layout-2.9 {the stub builds and misses (no ring, LVS mismatch) without a crash} -body {
    Setup
    list [dict get [Result ring stub] rings] \
	[regexp -line -inline {^\.subckt .*$} [slurp [dict get \
	    [::zosdlab::check::extract::netlists [Dir stub extract] $top $pins] sim_netlist]]]
} -result {0 {{.subckt branch in phi1 phi1d vcm vss cbot ctop}}}

# ---------------------------------------------------------------------------
# cases just past each limit

test layout-3.0 {every case folder holds an expected file and a README} -body {
    lmap d [lsort [glob -directory $cases -types d *]] {
	list [file tail $d] [expr {[llength [glob -nocomplain -directory $d expected expected.tsv]] == 1}] \
	    [file exists [file join $d README.md]]
    }
} -result [lmap d [lsort [glob -directory $cases -types d *]] {list [file tail $d] 1 1}]

test layout-3.1 {one Metal2 space 0.01 um short: DRC counts exactly 1 (misses max 0)} -body {
    Setup
    set r [Result drc drc_one]
    set e [Expected drc_one]
    list [expr {[dict get $r count] == [dict get $e count]}] [expr {[dict get $r categories] eq [dict get $e categories]}] \
	[::zosdlab::spec::verdict max 0 [dict get $r count]] [dict get $r -note]
} -result {1 1 miss {rules: M2.b 1}}

test layout-3.1.1 {the kit's antenna rules run: a Metal2 plate on a gate with no diode fails Ant.b only} -body {
    Setup
    set r [Result drc drc_antenna]
    set e [Expected drc_antenna]
    list [expr {[dict get $r count] == [dict get $e count]}] \
	[lsort -unique [lmap {k v} [dict get $r categories] {string match [dict get $e rules] $k}]] \
	[::zosdlab::spec::verdict max 0 [dict get $r count]]
} -result {1 1 miss}

test layout-3.2 {a ring with one gap gives ring check 0} -body {
    Setup
    set r [Result ring ring_gap]
    set e [Expected ring_gap]
    list [expr {[dict get $r rings] == [dict get $e rings]}] [string match [dict get $e note] [dict get $r -note]] \
	[::zosdlab::spec::verdict min 1 [dict get $r rings]]
} -result {1 1 miss}

test layout-3.3 {S2 at w=5u against the layout: both LVS tools report errors} -body {
    Setup
    set r [Result lvs w5]
    set e [Expected lvs_w5]
    list [expr {[dict get $r errors] >= [dict get $e errors_at_least]}] \
	[expr {[dict get $r klayout] eq [dict get $e klayout]}] [expr {[dict get $r netgen] eq [dict get $e netgen]}] \
	[string match [dict get $e note] [dict get $r -note]] [::zosdlab::spec::verdict max 0 [dict get $r errors]]
} -result {1 1 1 1 miss}

test layout-3.4 {KLayout and netgen agree: both match the reference, neither the w=5u case} -body {
    Setup
    lmap n {ref w5} {
	set r [Result lvs $n]
	list [expr {[dict get $r klayout] eq "match"}] [expr {[dict get $r netgen] eq "match"}]
    }
} -result {{1 1} {0 0}}

# ---------------------------------------------------------------------------
# the planted fault of the layout script

test layout-4.1 {br_cs_short (Cs top plate onto cbot) fails LVS in both tools} -body {
    Setup
    set r [Result lvs br_cs_short]
    list [expr {[dict get $r errors] > 0}] [dict get $r klayout] [dict get $r netgen]
} -result {1 mismatch mismatch}

test layout-4.2 {each planted fault of the layout script finds its text once in the reference} -body {
    set ref [slurp [file join $vehicle ref branch.tcl]]
    lmap f [::zosdlab::spec::tsv [file join $vehicle faults.tsv]] {
	if {[dict get $f file] ne "branch.tcl"} continue
	list [dict get $f id] [regexp -all -- "***=[string map {\\n \n} [dict get $f find]]" $ref]
    }
} -result {{br_cs_short 1} {br_guard_ring 1}}

# ---------------------------------------------------------------------------
# hostile scripts: a clear error with the line, nothing touched outside

set expected [dict create]
foreach c [::zosdlab::spec::tsv [file join $hostileCases expected.tsv]] {
    dict set expected [dict get $c script] [dict get $c message]
}
test layout-5.0 {every hostile script has its expected message, and no message is stale} -body {
    expr {[lsort [lmap h $hostile {file tail $h}]] eq [lsort [dict keys $expected]]}
} -result 1
foreach h $hostile {
    set name [file rootname [file tail $h]]
    set expect [dict get $expected [file tail $h]]
    test layout-5.$name "hostile script ($name): a clear error naming it, nothing outside touched" -body {
	Setup
	set d [file join $W hostile_$name]
	set code [catch {::zosdlab::check::build::built [file join $d build] $top} msg]
	list $code [string match "branch.tcl $expect" $msg] \
	    [lsort [glob -nocomplain -tails -directory $d *]] \
	    [glob -nocomplain -directory $W -join * pwned*] [glob -nocomplain -directory $W pwned*]
    } -result {1 1 {build sentinel} {} {}}
}

# The run folders (GDS, reports, netlists) stay for a look only when a test failed.
if {$::tcltest::numTests(Failed) == 0} {file delete -force [tmpdir]}
tcltest::cleanupTests
