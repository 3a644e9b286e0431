# benches.test --
#
#   Lab 5: the grader's figures against independent methods before layout, at tt and, where the
#   corner matters to the comparison, at ss of labs/corners.tsv (the OTA's gain: its ends fall
#   steeply at ss; the loop), and one case after layout (tt: the reference's layout built and
#   extracted here). Each comparison as tight as its method allows, and each fed the errors it is
#   there for.
#
#   Everything runs through the grader's own code: ::zosdlab::check::netlist::Used and
#   ::zosdlab::netlist::clean write the DUT as the grader does (ref/integ.spice, then the
#   references of the blocks lab.tsv's `uses` names), ::zosdlab::check::build and ::extract build
#   and extract ref/integ.tcl, ::zosdlab::check::ngspice::benchJob fills the templates (benches/,
#   and checks/ with -from checks), ::zosdlab::pool::run runs them all in one call (the longest
#   first), ::zosdlab::check::ngspice::figures reads the RESULT lines. checks/settle.tcl (on bench
#   int's int.txt) and checks/caps.tcl (on a DUT netlist) run under tclsh in run folders of their
#   own.
#
#   What is compared, the bound, and in brackets what was measured (checks/* give each method in
#   their headers):
#     int_settle (tt): int vs settle.tcl (phi2d's edge, phi2's end and the 1 mV band found in Tcl
#       from int.txt)       abs 0.1 ns     [0.004 ns; ss 0.010 ns]: the two read the same time
#       points; 0.1 ns misses phi2's edge for phi2d's (4 ns) and the faster sign (2.8 ns)
#     i_ota (tt): int (the mean over two clocked cycles) vs supply (the operating point, clocks
#       static, phi2 high)  rel 0.5 %      [0.013 %; ss 0.006 %, post 0.20 %]: the OTA's currents
#       are set by mirrors; 0.5 % misses the bench's 5 uA reference counted (6.8 %)
#     ota_gain (tt, ss): gain (the lowest secant of vx, read at the summing nodes) vs droop (the
#       leak of two integrators held at 1.25 and 1.4 V: the chord's gain from charge alone)
#                           droop - ota_gain in -0.7 .. +3.5 dB   [+0.55 / +2.14 dB]
#       The chord 1.25..1.4 V is a mean of 1 / A up to the swing's end, where the bench's lowest
#       segment lies, and the gain falls toward the end: the chord reads at or above the lowest
#       secant (by vx itself +0.36 / +1.23 dB), and S4's turn-off charge takes a little off the
#       leak (+0.19 / +0.90 dB, droop.spice). The window holds these with 1.25 / 1.36 dB to spare,
#       and misses a factor 2 (6 dB) either way and the highest secant for the lowest (gain_mid:
#       -2.0 / -3.5 dB).
#     ratio (tt): ratio (charge transfer) vs caps.tcl (Cs / Ci from the netlist's cap_cmim units)
#                           rel 1e-3       [3.2e-4; ss 2.7e-4: the finite gain ~1.3e-4, S1's
#                           turn-off feed-through]: misses one unit more or less, Ci / Cs, a factor 2
#     cs (tt): ratio's cs vs caps.tcl's cs_mim (Cs's units at the corner's MIM): cs / cs_mim in
#       1.0 .. 1.1 (cs is Cs and what rides on its bottom plate: junctions)  [1.056; ss 1.047]
#     ratio after layout (tt): the change ratio_post / ratio_pre - 1 against caps.tcl's from the
#       extraction's capacitors (the plates' and wiring's couplings from the summing nodes and
#       top plates to the bottom plates, inputs and outputs): their quotient k in 0.7 .. 1.3  [1.10:
#       -8.2e-4 against -7.5e-4]. What caps.tcl cannot see (S1's feed-through as its extraction
#       moves it, the OTA's inner nodes) is ~0.7e-4 of ratio; k misses the extraction's wiring C
#       doubled (0.55) or halved, the outputs' wiring left out (k < 0), and no change at all.
#     pm, fc (ota_pm; tt, ss): loop vs H1b's checks/loop_tian.spice (Tian's injection at the OTA's
#       gates, its own DC)  abs 0.15 deg, rel 1e-3   [0.058 / 0.030 deg; 2.5e-4 / 7e-5]
#   Each comparison also fails, as a case of its own, fed a value just past either edge of its
#   bound (1 % of the bound's width past it), and passes just inside (1 % inside).
#   Not run here (tt proves the method; each costs 8 s a corner): int and ratio at ss.
#
#   Needs ngspice (with the kit's OSDI models), Magic, the kit under $PDK_ROOT. Nothing is
#   skipped: a missing tool or kit fails the tests. Run folders go to runs/tests/benches-<pid>/ and
#   are removed at the end unless ZOSDLAB_KEEP is set; the pool's progress goes to progress.txt
#   there. About 70 s on two workers (ZOSDLAB_JOBS=2): 140 s of tool CPU, the runs 135 s (post ratio
#   29 s; gain 23.5 + 22 s; droop 18.4 + 17 s; ratio 9 s, int 8 s; loop_tian, loop, supply 8 s
#   together), Magic's build and extraction 5 s, then < 1 s of Tcl. The bulk is the gain and its
#   check at two corners (81 s) and the post-layout ratio (34 s with the layout).

source [file join [file dirname [file normalize [info script]]] .. .. .. tests helpers.tcl]

namespace eval ::bt {
    variable lab [::zosdlab::spec::lab 5]
    variable dir [dict get $lab dir]
    variable top [dict get $lab top]
    variable pins [dict get $lab pins]
    # the runs: folder, template, conditions, corners, stage (post: on the extraction)
    variable runs {
	{benches ratio	-		{tt}	post}
	{benches gain	-		{tt ss}	pre}
	{checks  droop	-		{tt ss}	pre}
	{benches int	cload=0.25	{tt}	pre}
	{benches ratio	-		{tt}	pre}
	{benches loop	cload=0.25	{tt ss}	pre}
	{checks  loop_tian cload=0.25	{tt ss}	pre}
	{checks  supply	-		{tt}	pre}
    }
    # the Tcl checks: script, and what it reads: a run's folder (int) or the DUT netlist (dut)
    variable tclchecks {
	{settle.tcl int	{tt}	pre}
	{caps.tcl   dut	{tt}	pre}
	{caps.tcl   dut	{tt}	post}
    }
    # name, bench figure, check figure, mode, bound, stage, corners. Modes (m: what is bounded):
    #   abs: m = bench - check in -bound..bound    rel: m = bench / check - 1 in -bound..bound
    #   diff: m = check - bench in lo..hi         quot: m = bench / check in lo..hi
    #   change: m = (bench_post / bench_pre - 1) / (check_post / check_pre - 1) in lo..hi
    variable pairs {
	int_settle	int_settle@cload=0.25	settle_wave	abs	0.1e-9		pre	{tt}
	i_ota		i_ota@cload=0.25	i_ota_op	rel	0.005		pre	{tt}
	ota_gain	ota_gain		gain_droop	diff	{-0.7 3.5}	pre	{tt ss}
	ratio		ratio			ratio_caps	rel	1e-3		pre	{tt}
	cs		cs			cs_mim		quot	{1.0 1.1}	pre	{tt}
	ratio_post	ratio			ratio_caps	change	{0.7 1.3}	post	{tt}
	ota_pm		pm@cload=0.25		pm_tian@cload=0.25 abs	0.15	pre	{tt ss}
	ota_fc		fc@cload=0.25		fc_tian@cload=0.25 rel	1e-3	pre	{tt ss}
    }
    variable dirs	;# array: stage-corner -> dict of run key -> run folder
    array set dirs {}
    variable memo	;# array: stage-corner -> dict of figure -> value, plus -errors
    array set memo {}
    variable nets	;# dict: stage -> the DUT netlist there
}
set ::zosdlab::err [open [file join [tmpdir] progress.txt] w]

# ---------------------------------------------------------------------------------
# ::bt::Dut --
#   Writes the DUT as the grader's netlist step does: ref/integ.spice cleaned, then the
#   references of the blocks the lab uses. Results: its path.
proc ::bt::Dut {} {
    variable lab
    set used [::zosdlab::check::netlist::Used $lab [dict get $lab uses]]
    set clean [::zosdlab::netlist::clean [slurp [file join $::bt::dir ref [dict get $lab netlist]]] \
	[dict get $lab netlist] $::bt::top $::bt::pins [dict get $used names]]
    set path [file join [tmpdir] dut.spice]
    ::zosdlab::writefile $path [join [list $clean {*}[dict get $used texts]] ""]
    return $path
}

# ---------------------------------------------------------------------------------
# ::bt::Extract --
#   Builds ref/integ.tcl (the blocks it uses drawn first, as the grader does) and extracts it,
#   wiring R on. Results: the simulation netlist's path.
proc ::bt::Extract {} {
    variable lab
    variable top
    set d [file join [tmpdir] build]
    file mkdir $d
    file copy -force [file join $::bt::dir ref [dict get $lab layout]] [file join $d [dict get $lab layout]]
    set uses [::zosdlab::check::build::Uses $lab $d]
    set job [::zosdlab::check::build::scriptJob [dict get $lab layout] $top $d $uses]
    ::zosdlab::pool::run [list [dict merge $job [dict create id $d label "build $top"]]]
    set built [::zosdlab::check::build::built $d $top]
    set e [file join [tmpdir] extract]
    set ctx [dict create lab [dict create top $top pins $::bt::pins] have [dict create layout $built]]
    set job [::zosdlab::check::extract::job $ctx [dict create dir $e]]
    ::zosdlab::pool::run [list [dict merge $job [dict create id $e label "extract $top"]]]
    dict get [::zosdlab::check::extract::netlists $e $top $::bt::pins] sim_netlist
}

# ---------------------------------------------------------------------------------
# ::bt::Job --
#   Arguments: folder, template, conditions ("-" or a row's), corner, stage.
#   Results: {key job}; key: the template's name, name@conditions with conditions.
proc ::bt::Job {from name cond cname stage} {
    variable lab
    variable nets
    set corner [dict get [::zosdlab::spec::corners $cname] $cname]
    set key [expr {$cond eq "-" ? $name : "$name@$cond"}]
    set d [file join [tmpdir] $stage-$cname-$from-[string map {@ - = "" , _} $key]]
    set conds [dict merge [::zosdlab::spec::conditions [dict get $lab conditions]] \
	[::zosdlab::spec::conditions $cond]]
    set j [::zosdlab::check::ngspice::benchJob $lab $name $corner [dict get $nets $stage] $d \
	-from $from -conditions $conds]
    list $key [dict merge $j [dict create id $d label "$stage $cname $from/$key"]]
}

# ---------------------------------------------------------------------------------
# ::bt::RunAll --
#   The DUT, the layout and its extraction, then every run at its corners in one pool call (the
#   longest first: the order of ::bt::runs), then the Tcl checks. Fills ::bt::dirs. Once.
proc ::bt::RunAll {} {
    variable dirs
    variable nets
    if {[info exists dirs(done)]} return
    set dirs(done) 1
    set nets [dict create pre [Dut] post [Extract]]
    set jobs {}
    foreach r $::bt::runs {
	lassign $r from name cond cs stage
	foreach c $cs {
	    if {![info exists dirs($stage-$c)]} {set dirs($stage-$c) [dict create]}
	    lassign [Job $from $name $cond $c $stage] key job
	    dict set dirs($stage-$c) $key [dict get $job dir]
	    lappend jobs $job
	}
    }
    ::zosdlab::pool::run $jobs
    set models [::zosdlab::kit::path models]
    foreach t $::bt::tclchecks {
	lassign $t script from cs stage
	foreach c $cs {
	    set d [file join [tmpdir] $stage-$c-tcl-[file rootname $script]]
	    file mkdir $d
	    if {$from eq "dut"} {
		set args [list [dict get $nets $stage] $models \
		    [dict get [::zosdlab::spec::corners $c] $c cap]]
	    } else {
		set args [list [lindex [dict filter $dirs($stage-$c) key $from@*] 1]]
	    }
	    catch {exec [info nameofexecutable] [file join $::bt::dir checks $script] {*}$args \
		>[file join $d stdout.txt] 2>[file join $d stderr.txt]}
	    dict set dirs($stage-$c) $script $d
	}
    }
}

# ---------------------------------------------------------------------------------
# ::bt::Figures --
#   Arguments: stage, corner. Results: every RESULT of the runs there in one dict, a run's with
#   conditions named figure@conditions; the runs' error lines under -errors.
proc ::bt::Figures {stage cname} {
    variable memo
    set k $stage-$cname
    if {[info exists memo($k)]} {return $memo($k)}
    RunAll
    set all [dict create -errors {}]
    dict for {key d} $::bt::dirs($k) {
	set r [::zosdlab::check::ngspice::figures $d]
	if {[dict exists $r -error]} {
	    dict lappend all -errors "[file tail $d]: [dict get $r -error]"
	    dict unset r -error
	}
	if {[dict exists $r -notes]} {
	    dict set all -notes,$key [dict get $r -notes]
	    dict unset r -notes
	}
	set at [expr {[regexp {@(.*)$} $key -> c] ? "@$c" : ""}]
	dict for {f v} $r {dict set all $f$at $v}
    }
    set memo($k) $all
}

# ---------------------------------------------------------------------------------
# ::bt::Fig --
#   Arguments: figures dict, name. Results: the value; an error naming it if absent.
proc ::bt::Fig {figs name} {
    if {![dict exists $figs $name]} {
	error "no result for $name[expr {[llength [dict get $figs -errors]] ? " ([join [dict get $figs -errors] {; }])" : ""}]"
    }
    return [dict get $figs $name]
}

# ---------------------------------------------------------------------------------
# ::bt::Pair --
#   Arguments: a comparison's name. Results: {bench check mode bound stage corners}.
proc ::bt::Pair {name} {
    foreach {n b c m t s cs} $::bt::pairs {
	if {$n eq $name} {return [list $b $c $m $t $s $cs]}
    }
    error "no comparison $name"
}

# ---------------------------------------------------------------------------------
# ::bt::Range --
#   Arguments: mode, bound. Results: {lo hi} of what the mode bounds.
proc ::bt::Range {mode bound} {
    expr {$mode in {abs rel} ? [list [expr {-$bound}] $bound] : $bound}
}

# ---------------------------------------------------------------------------------
# ::bt::Measure --
#   Arguments: mode, bench value, check value (change: {pre post} pairs of each).
#   Results: the bounded quantity m.
proc ::bt::Measure {mode b c} {
    switch -- $mode {
	abs {expr {$b - $c}}
	rel {expr {$b / double($c) - 1.0}}
	diff {expr {$c - $b}}
	quot {expr {$b / double($c)}}
	change {
	    lassign $b b0 b1
	    lassign $c c0 c1
	    expr {($b1 / double($b0) - 1.0) / ($c1 / double($c0) - 1.0)}
	}
    }
}

# ---------------------------------------------------------------------------------
# ::bt::Bench --
#   Arguments: mode, the check's value, a wanted m (the inverse of Measure; change: the bench's
#   pre value first). Results: the bench value that gives m.
proc ::bt::Bench {mode c m {b0 ""}} {
    switch -- $mode {
	abs {expr {$c + $m}}
	rel {expr {$c * (1.0 + $m)}}
	diff {expr {$c - $m}}
	quot {expr {$c * $m}}
	change {
	    lassign $c c0 c1
	    list $b0 [expr {$b0 * (1.0 + $m * ($c1 / double($c0) - 1.0))}]
	}
    }
}

# ---------------------------------------------------------------------------------
# ::bt::Judge --
#   Arguments: mode, bound, bench value, check value. Results: "ok", or a line that says how far
#   apart they are.
proc ::bt::Judge {mode bound b c} {
    lassign [Range $mode $bound] lo hi
    set m [Measure $mode $b $c]
    if {$m >= $lo && $m <= $hi} {return ok}
    return "$b vs $c: $mode $m outside $lo .. $hi"
}

# ---------------------------------------------------------------------------------
# ::bt::Values --
#   Arguments: a comparison's name, its corner. Results: {bench check}: for mode change, each a
#   {pre post} pair.
proc ::bt::Values {name cname} {
    lassign [Pair $name] b c mode bound stage
    if {$mode eq "change"} {
	set f0 [Figures pre $cname]
	set f1 [Figures post $cname]
	return [list [list [Fig $f0 $b] [Fig $f1 $b]] [list [Fig $f0 $c] [Fig $f1 $c]]]
    }
    set f [Figures $stage $cname]
    list [Fig $f $b] [Fig $f $c]
}

# === tools ========================================================================

test tools-1 {ngspice and magic are on PATH} -body {
    list [expr {[auto_execok ngspice] ne ""}] [expr {[auto_execok magic] ne ""}]
} -result {1 1}

test tools-2 {the kit is there (PDK_ROOT, the .spiceinit and the corner libs)} -body {
    file exists [::zosdlab::kit::path spiceinit]
} -result 1

test tools-3 {the grader's deck leaves no placeholder unfilled in any run of this file, in its conditions} -body {
    set corner [dict get [::zosdlab::spec::corners ss] ss]
    set left {}
    foreach r $::bt::runs {
	lassign $r from name cond
	set conds [dict merge [::zosdlab::spec::conditions [dict get $::bt::lab conditions]] \
	    [::zosdlab::spec::conditions $cond]]
	set text [slurp [file join $::bt::dir $from $name.spice]]
	if {[catch {::zosdlab::check::ngspice::deck $text $corner dut.spice -conditions $conds \
		-dutline "XDUT $::bt::pins $::bt::top" -stress "* stress"} msg]} {
	    lappend left "$from/$name: $msg"
	}
    }
    set left
} -result {}

test tools-4 {every check of checks/ is run by this file} -body {
    set run [concat [lmap r $::bt::runs {if {[lindex $r 0] ne "checks"} continue; lindex $r 1}] \
	[lmap t $::bt::tclchecks {file rootname [lindex $t 0]}]]
    set missing {}
    foreach f [glob -directory [file join $::bt::dir checks] *.spice *.tcl] {
	set n [file rootname [file tail $f]]
	if {$n ni $run} {lappend missing [file tail $f]}
    }
    set missing
} -result {}

test tools-5 {check droop's second integrator is the grader's DUT line on nodes of its own: the lab's pins
	in lab.tsv's order, each either shared with XDUT (clocks, supplies, references) or its own} -body {
    set text [slurp [file join $::bt::dir checks droop.spice]]
    regexp -line {^XDUTB\s+(.*)$} $text -> line
    set w [regexp -all -inline {\S+} $line]
    set shared {vcm vrefp vrefn phi1 phi1d phi2 phi2d vdd vdd_sw vss}
    set bad {}
    foreach p $::bt::pins n [lrange $w 0 end-1] {
	if {$n ne ($p in $shared ? $p : "${p}b")} {lappend bad "$p: $n"}
    }
    list [llength $w] [lindex $w end] $bad
} -result [list [expr {[llength $::bt::pins] + 1}] $::bt::top {}]

test tools-6 {the extraction carries wiring R, and caps.tcl finds Cs and Ci there as in the schematic:
	2 and 4 units a side} -body {
    set f0 [::bt::Figures pre tt]
    set f1 [::bt::Figures post tt]
    set sim [slurp [dict get $::bt::nets post]]
    list [regexp -line {^R\S*\s} $sim] \
	[expr {abs([::bt::Fig $f1 cs_mim] / [::bt::Fig $f0 cs_mim] - 1) < 1e-9}] \
	[expr {abs([::bt::Fig $f1 ci_mim] / [::bt::Fig $f0 ci_mim] - 1) < 1e-9}] \
	[expr {round([::bt::Fig $f0 ci_mim] / [::bt::Fig $f0 cs_mim])}]
} -result {1 1 1 2}

# === each figure against its independent check =====================================

foreach {name bench check mode bound stage cs} $::bt::pairs {
    foreach corner $cs {
	test $name-$corner "$bench vs $check, $stage $corner, $mode [::bt::Range $mode $bound]" -body {
	    lassign [::bt::Values $name $corner] b c
	    ::bt::Judge $mode $bound $b $c
	} -result ok
    }
}

test settle-steps {settle.tcl found both phases of bench int, their steps within 3 % of the ideal -1, +1 V
	(so the band was searched, not the whole phase taken), and phi2d 4 ns after phi2 (tt)} -body {
    set f [::bt::Figures pre tt]
    list [::bt::Fig $f steps] \
	[expr {abs([::bt::Fig $f step_1] + 1) < 0.03 && abs([::bt::Fig $f step_2] - 1) < 0.03}] \
	[expr {abs([::bt::Fig $f lead_1] - 4e-9) < 0.1e-9}]
} -result {2 1 1}

# === each comparison can fail ======================================================
# fed a bench value that puts the bounded quantity 1 % of the bound's width past either edge,
# the comparison fails; 1 % inside either edge, it passes (tt's figures).

foreach {name bench check mode bound stage cs} $::bt::pairs {
    test past-$name "$name: a bench figure just past either edge of the bound fails, just inside passes" -body {
	lassign [::bt::Values $name tt] b c
	lassign [::bt::Range $mode $bound] lo hi
	set w [expr {$hi - $lo}]
	lmap m [list [expr {$lo - 0.01 * $w}] [expr {$hi + 0.01 * $w}] [expr {$lo + 0.01 * $w}] [expr {$hi - 0.01 * $w}]] {
	    set v [::bt::Bench $mode $c $m [lindex $b 0]]
	    expr {[::bt::Judge $mode $bound $v $c] eq "ok" ? "ok" : "miss"}
	}
    } -result {miss miss ok ok}
}

test past-errors {the errors the bounds are there for, each caught at each corner its comparison runs at:
	int_settle from phi2's edge
	(4 ns), as the faster sign, doubled; i_ota doubled, halved, with the bench's 5 uA reference counted;
	ota_gain as +-6 dB (a factor 2), as the highest secant (gain_mid); ratio doubled, inverted (Ci / Cs),
	of the wrong sign; cs doubled (both sides summed), halved; pm as the phase lag, fc doubled} -body {
    set out {}
    foreach corner {tt ss} {
	set f [::bt::Figures pre $corner]
	foreach {name wrong} {
	    int_settle {$x + [dict get $f lead_1]}
	    int_settle {min([dict get $f settle_wave_1], [dict get $f settle_wave_2])}
	    int_settle {2.0 * $x}
	    i_ota {2.0 * $x}	i_ota {0.5 * $x}	i_ota {$x + 5e-6}
	    ota_gain {$x + 6.02}	ota_gain {$x - 6.02}	ota_gain {[dict get $f gain_mid]}
	    ratio {2.0 * $x}	ratio {1.0 / $x}	ratio {-$x}
	    cs {2.0 * $x}	cs {0.5 * $x}
	    ota_pm {180.0 - $x}	ota_fc {2.0 * $x}
	} {
	    lassign [::bt::Pair $name] bench check mode bound stage cs
	    if {$corner ni $cs} continue
	    set x [::bt::Fig $f $bench]
	    if {[::bt::Judge $mode $bound [expr $wrong] [::bt::Fig $f $check]] eq "ok"} {
		lappend out "$corner $name: $wrong"
	    }
	}
    }
    set out
} -result {}

test past-errors-post {ratio after layout: the bench's figure unchanged by the layout (k = 0), or its change
	doubled; the hand with the extraction's wiring C doubled or halved, with the outputs' wiring left out,
	each misses} -body {
    lassign [::bt::Values ratio_post tt] b c
    lassign $b b0 b1
    lassign $c c0 c1
    set f [::bt::Figures post tt]
    set cs [::bt::Fig $f cs_mim]; set ci [::bt::Fig $f ci_mim]
    set sw [::bt::Fig $f s_wire]; set cw [::bt::Fig $f co_wire]
    set out {}
    foreach {what bw cw1} [list \
	"no change" [list $b0 $b0] $c1 \
	"change doubled" [list $b0 [expr {$b0 + 2 * ($b1 - $b0)}]] $c1 \
	"wiring doubled" $b [expr {(2 * $cs + 2 * $sw) / (2 * $ci + 2 * $cw)}] \
	"wiring halved" $b [expr {(2 * $cs + $sw / 2) / (2 * $ci + $cw / 2)}] \
	"outputs' wiring left out" $b [expr {(2 * $cs + $sw) / (2 * $ci)}]] {
	if {[::bt::Judge change {0.7 1.3} $bw [list $c0 $cw1]] eq "ok"} {lappend out $what}
    }
    set out
} -result {}

# === cleanup ========================================================================

puts $::zosdlab::err "benches: tool CPU [format %.1f [dict get $::zosdlab::pool::stats cpu]] s in [dict get $::zosdlab::pool::stats runs] runs"
close $::zosdlab::err
set ::zosdlab::err stderr
if {![info exists ::env(ZOSDLAB_KEEP)]} {
    file delete -force [tmpdir]
}
cleanupTests
