# benches.test --
#
#   Lab 1: each figure of the benches against an independent method, at ss of
#   labs/corners.tsv (the corner where ron, flatness and the dead band are worst; tt before
#   and after layout is ref.test's check, which would run the same benches again here), in
#   the rows' own conditions (spec.tsv: thd at fft=32). Then the reference against
#   labs/1-switches/spec.tsv's limits at ss (the planted fault md_open is
#   tests/tool/faults.test's, with every lab's faults).
#
#   Everything runs through the grader's own code: ::zosdlab::check::ngspice::benchJob fills
#   the templates (benches/, and checks/ with -from checks), ::zosdlab::pool::run runs every
#   bench and check of both corners in one call (the longest first),
#   ::zosdlab::check::ngspice::figures reads the RESULT lines, ::zosdlab::spec::toUnit and
#   ::zosdlab::spec::verdict judge the rows.
#   tests/checks/vstress.tcl and checks/ton.tcl are run by tclsh on check wave's waveforms, their
#   output kept in run folders of their own; check thd_stair runs on bench thd's samples.
#
#   What is compared, the tolerance, and in brackets the agreement measured at tt / ss (tt when
#   this test ran both corners; ss is its corner now)
#   (README.md, "Independent checks", gives each method):
#     ron_plain, ron_boot, ron_comp: gsweep (1/g, g = I / 10 mV with the output held by an
#       ideal source, the 1.3 and 1.4 V points interpolated) vs gtau (the time constant of a
#       20 mV step into 2 and 4 pF at 1.35 V, the node's own Cp removed)
#                                      rel 1 %      [0.03 0.05 0.17 % / 0.04 0.06 0.22 %]
#     flat_boot, flat_comp: gsweep vs gtau at 0.85, 1.35, 1.85 V
#                                      abs 0.5 pt   [0.07 0.16 / 0.07 0.09 points]
#     gmin15_boot, gmin15_comp: gsweep at VDD 1.5 V vs gtau15 (vin = VDD, 1 pF, four steps
#       across gsweep's window: the comp cell is still turning on there)
#                                      rel 1.5 %, 3 %  [0.42 0.36 % / 0.05 0.78 %]
#     dead_plain: gsweep at 1.5 V vs gtau15 (g at 0.6 and 0.7 V, 40 uS crossing interpolated)
#                                      abs 2 mV     [0.35 / 0.41 mV]
#     thd_plain: thd (numpy FFT of the samples) vs thd_fourier (the plain cell's track-and-hold
#       run again, ngspice fourier of a held-sample staircase)
#                                      abs 1 dB     [0.12 / 0.27 dB]
#     fund_gain_plain vs thd_fourier's fundamental      rel 1e-4   [2.7e-5 / 2.5e-5]
#     thd_plain, thd_boot, thd_comp: thd vs thd_stair (ngspice fourier of the bench's own
#       samples as staircases)         abs 0.01 dB  [< 0.0005 dB]; fundamentals rel 1e-4 [< 4e-6]
#     ton_boot, ton_comp: cycle (meas when, from 1214.5 ns) vs ton.tcl (wave.raw read in Tcl,
#       phi's rising edge found in the waveform)
#                                      rel 0.1 %    [0.002 0.0015 % / 0.009 0.001 %]; a
#                                      swapped edge is 179 ns off
#     idd_boot, idd_comp: cycle (mean of i(vdd) over the 1.35 V cycle) vs idd_droop (1 nF
#       supplying the cell alone over that cycle)
#                                      rel 1 %      [0.13 0.19 % / 0.14 0.17 %]
#     vstress: cycle (the grader's @STRESS@ lines) vs vstress.tcl (wave.raw and ngspice's own
#       expanded netlist, read in Tcl)  abs 0.1 mV   [3e-6 / 1e-6 V: the bench prints 6 digits];
#       the worst device and pair the same; the device list (stress.tsv) the same, every MOS
#     the output node's own capacitance from gtau's two capacitances: -5..20 fF [-2.3..8.7 fF]
#   Each comparison also fails, as a case of its own, when fed a value just past its
#   tolerance (1.01 x), and passes just inside it (0.99 x).
#
#   Needs ngspice (with XSPICE), python3 with numpy, the kit under $PDK_ROOT. Nothing is
#   skipped: a missing tool or kit fails the tests. Run folders go to runs/tests/benches-<pid>/
#   and are removed at the end unless ZOSDLAB_KEEP is set; the pool's progress goes to
#   progress.txt there. About 105 s on two cores (CI's), half of what both corners took: at
#   tt and ss, 280 s of tool CPU, the benches 147 s (thd 81 s, cycle 34 s), the checks 135 s
#   (gtau 45 s, wave 35 s, gtau15 27 s, idd_droop 24 s), plus 5 s of Tcl reading wave.raw.

source [file join [file dirname [file normalize [info script]]] .. .. .. tests helpers.tcl]

namespace eval ::bt {
    variable lab [::zosdlab::spec::lab 1]
    variable ref [file join [dict get $lab dir] ref switches.spice]
    variable corners {ss}
    variable memo	;# array: corner -> dict of figure -> value, plus -errors
    array set memo {}
    variable dirs	;# array: corner -> dict of run key -> run folder
    array set dirs {}
    # the bench thd rows' conditions (all thd rows share them): checks thd_fourier and
    # thd_stair run in the same
    variable thdcond ""
    foreach r [dict get $lab rows] {
	if {[dict get $r bench] eq "thd"} {set thdcond [dict get $r conditions]}
    }
    # the checks run at each corner: folder, template, conditions
    variable checks [list {checks gtau cload=2} {checks gtau cload=4} {checks gtau15 vdd=1.5,cload=1} \
	{checks wave -} {checks idd_droop -} [list checks thd_fourier $thdcond]]
    # bench figure, check figure, rel|abs, tolerance; @THD stands for the thd rows' conditions
    variable pairs [string map [list @THD @$thdcond] {
	ron_plain		ron_plain		ron_gtau_plain		rel 0.01
	ron_boot		ron_boot		ron_gtau_boot		rel 0.01
	ron_comp		ron_comp		ron_gtau_comp		rel 0.01
	flat_boot		flat_boot		flat_gtau_boot		abs 0.5
	flat_comp		flat_comp		flat_gtau_comp		abs 0.5
	gmin15_boot		gmin_boot@vdd=1.5	gmin_gtau_boot		rel 0.015
	gmin15_comp		gmin_comp@vdd=1.5	gmin_gtau_comp		rel 0.03
	dead_plain		dead_plain@vdd=1.5	dead_gtau		abs 0.002
	thd_plain		thd_plain@THD		thd_fourier_plain@THD	abs 1.0
	fund_plain		fund_gain_plain@THD	fund_fourier_plain@THD	rel 1e-4
	thd_plain_stair		thd_plain@THD		thd_stair_plain@THD	abs 0.01
	thd_boot_stair		thd_boot@THD		thd_stair_boot@THD	abs 0.01
	thd_comp_stair		thd_comp@THD		thd_stair_comp@THD	abs 0.01
	fund_boot_stair		fund_gain_boot@THD	fund_stair_boot@THD	rel 1e-4
	fund_comp_stair		fund_gain_comp@THD	fund_stair_comp@THD	rel 1e-4
	ton_boot		ton_boot		ton_boot_wave		rel 0.001
	ton_comp		ton_comp		ton_comp_wave		rel 0.001
	idd_boot		idd_boot		idd_boot_droop		rel 0.01
	idd_comp		idd_comp		idd_comp_droop		rel 0.01
	vstress			vstress			vstress_wave		abs 1e-4
    }]
    # the MOS of the reference, counted from its text (each cell is placed once): the
    # device list the two readings of vstress must both hold
    variable mos [llength [regexp -all -inline -line {^X\S+\s.*\ssg13_hv_[np]mos\s} \
        [::zosdlab::readfile [file join [dict get [::zosdlab::spec::lab 1] dir] ref switches.spice]]]]
}
set ::zosdlab::err [open [file join [tmpdir] progress.txt] w]

# ---------------------------------------------------------------------------------
# ::bt::SimRows --
#   Results: the spec.tsv rows simulated before layout (check ngspice, stage pre).
proc ::bt::SimRows {} {
    lmap r [dict get $::bt::lab rows] {
	if {[dict get $r check] ne "ngspice" || "pre" ni [split [dict get $r stages] ,]} continue
	set r
    }
}

# ---------------------------------------------------------------------------------
# ::bt::Job --
#   Arguments: folder (benches|checks), template, conditions ("-" or the row's), corner name,
#   DUT netlist, run root. Results: {key job}: key is name or name@conditions.
proc ::bt::Job {from name cond cname dut root} {
    variable lab
    set corner [dict get [::zosdlab::spec::corners $cname] $cname]
    set key [expr {$cond eq "-" ? $name : "$name@$cond"}]
    set d [file join $root $cname-$from-[string map {@ - = "" , _} $key]]
    set conds [dict merge [::zosdlab::spec::conditions [dict get $lab conditions]] \
	[::zosdlab::spec::conditions $cond]]
    set j [::zosdlab::check::ngspice::benchJob $lab $name $corner $dut $d -from $from -conditions $conds]
    list $key [dict merge $j [dict create id $d label "$cname $from/$key"]]
}

# ---------------------------------------------------------------------------------
# ::bt::BenchRuns --
#   Results: the {benches name conditions} runs that the simulated rows need.
proc ::bt::BenchRuns {} {
    lsort -unique [lmap r [SimRows] {list benches [dict get $r bench] [dict get $r conditions]}]
}

# ---------------------------------------------------------------------------------
# ::bt::RunAll --
#   Runs every bench and check at every corner of ::bt::corners in one pool call, bench
#   thd first (the longest). Then the Tcl checks on check wave's folder and check thd_stair on bench thd's
#   samples. Fills ::bt::dirs. Once.
proc ::bt::RunAll {} {
    variable corners
    variable checks
    variable dirs
    variable lab
    variable thdcond
    if {[info exists dirs(done)]} return
    set dirs(done) 1
    set jobs {}
    foreach c $corners {
	set dirs($c) [dict create]
	foreach t [concat [BenchRuns] $checks] {
	    lassign [Job {*}$t $c $::bt::ref [file join [tmpdir] $c]] key job
	    dict set dirs($c) $key [dict get $job dir]
	    lappend jobs $job
	}
    }
    # the longest first: bench thd, then the rest in their order
    set first [lsearch -all -inline -glob $jobs "*thd@*"]
    set rest [lsearch -all -inline -not -glob $jobs "*thd@*"]
    ::zosdlab::pool::run [concat $first $rest]
    foreach c $corners {
	# the Tcl checks on check wave's waveforms, each in a folder of its own
	set wave [dict get $dirs($c) wave]
	foreach s {vstress ton} {
	    set d [file join [tmpdir] $c $c-tcl-$s]
	    file mkdir $d
	    set cwd [pwd]
	    cd $d
	    set tcl [expr {$s eq "vstress" ? [file join $::T(root) tests checks vstress.tcl] : [file join [dict get $lab dir] checks $s.tcl]}]
	    catch {exec [info nameofexecutable] $tcl $wave \
		>stdout.txt 2>stderr.txt}
	    cd $cwd
	    dict set dirs($c) $s.tcl $d
	}
    }
    # check thd_stair on each corner's bench thd samples
    set jobs {}
    foreach c $corners {
	lassign [Job checks thd_stair $thdcond $c $::bt::ref [file join [tmpdir] $c]] key job
	Stair [file join [dict get $dirs($c) thd@$thdcond] thd_samples.txt] [file join [dict get $job dir] stair.txt]
	dict set dirs($c) $key [dict get $job dir]
	lappend jobs $job
    }
    ::zosdlab::pool::run $jobs
}

# ---------------------------------------------------------------------------------
# ::bt::Stair --
#   Writes check thd_stair's stair.txt from bench thd's thd_samples.txt: the N lines
#   (index, then the plain, boot and comp samples), then samples 0 and 1 again as lines N
#   and N + 1. Writes nothing when the samples are missing.
proc ::bt::Stair {from to} {
    if {![file exists $from]} return
    set rows {}
    foreach line [split [slurp $from] \n] {
	set w [regexp -all -inline {\S+} $line]
	if {[llength $w] == 4} {lappend rows [lrange $w 1 3]}
    }
    set n [llength $rows]
    if {$n < 2} return
    set f [open $to w]
    set k 0
    foreach r [concat $rows [lrange $rows 0 1]] {
	puts $f "$k [join $r { }]"
	incr k
    }
    close $f
}

# ---------------------------------------------------------------------------------
# ::bt::Results --
#   Arguments: a dict of run key -> run folder. Results: their RESULT lines merged into one
#   dict, each figure of a run with conditions named figure@conditions; the NOTE lines of
#   each run under -notes,<key>, the runs' error lines under -errors.
proc ::bt::Results {dirs} {
    set all [dict create -errors {}]
    dict for {key d} $dirs {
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
	dict for {k v} $r {dict set all $k$at $v}
    }
    return $all
}

# ---------------------------------------------------------------------------------
# ::bt::Figures --
#   Arguments: a corner name. Results: the dict of every bench and check figure
#   there, with the figures derived from the checks' time constants:
#     ron_gtau_<cell>, flat_gtau_boot|comp (%), cp_<cell>_<vin> (F: the output node's own
#     capacitance, from gtau's two capacitances), g_<cell>_<vin> (S, VDD 1.5 V),
#     gmin_gtau_boot|comp, dead_gtau (V).
proc ::bt::Figures {cname} {
    variable memo
    variable dirs
    if {[info exists memo($cname)]} {return $memo($cname)}
    RunAll
    set memo($cname) [Derive [Results $dirs($cname)]]
}

# ---------------------------------------------------------------------------------
# ::bt::G --
#   Arguments: figures, tau name, the two capacitance conditions. Results: {g cp}: the
#   conductance (C2 - C1) / (tau2 - tau1) and the node's own capacitance g tau1 - C1, or {}
#   when a figure is missing.
proc ::bt::G {f tau c1 c2} {
    foreach k [list $tau@$c1 $tau@$c2 cload@$c1 cload@$c2] {
	if {![dict exists $f $k]} {return {}}
    }
    set t1 [dict get $f $tau@$c1]; set t2 [dict get $f $tau@$c2]
    set C1 [dict get $f cload@$c1]; set C2 [dict get $f cload@$c2]
    if {$t2 <= $t1} {return {}}
    set g [expr {($C2 - $C1) / ($t2 - $t1)}]
    list $g [expr {$g * $t1 - $C1}]
}

# ---------------------------------------------------------------------------------
# ::bt::Derive --
#   Arguments: a corner's figures. Results: the same with the figures the checks' time
#   constants give (listed under ::bt::Figures). The 1.5 V conductances at VDD stand for
#   gsweep's lowest over 0..VDD: the reference's lowest is at VDD at tt and ss.
proc ::bt::Derive {f} {
    set g {}
    foreach cell {plain boot comp} {
	foreach v {085 135 185} {
	    set r [G $f tau_${cell}_$v cload=2 cload=4]
	    if {![llength $r]} continue
	    dict set g $cell$v [lindex $r 0]
	    dict set f cp_${cell}_$v [lindex $r 1]
	}
	if {[dict exists $g ${cell}135]} {dict set f ron_gtau_$cell [expr {1.0 / [dict get $g ${cell}135]}]}
    }
    foreach cell {boot comp} {
	set gs [lmap v {085 135 185} {
	    if {![dict exists $g $cell$v]} continue
	    dict get $g $cell$v
	}]
	if {[llength $gs] == 3} {
	    dict set f flat_gtau_$cell [expr {100.0 * (1.0 - [tcl::mathfunc::min {*}$gs] / [tcl::mathfunc::max {*}$gs])}]
	}
    }
    # VDD 1.5 V, one capacitance: g = (C + Cp) / tau, Cp the cell's mean at 2.7 V
    set c15 vdd=1.5,cload=1
    foreach cell {plain boot comp} {
	set cps [lmap k [dict keys $f cp_${cell}_*] {dict get $f $k}]
	if {![llength $cps] || ![dict exists $f cload@$c15]} continue
	set cp [expr {max(0.0, [tcl::mathop::+ {*}$cps] / double([llength $cps]))}]
	set C [expr {[dict get $f cload@$c15] + $cp}]
	foreach v {060 070} {
	    if {[dict exists $f tau_${cell}_$v@$c15]} {
		dict set f g_${cell}_$v [expr {$C / [dict get $f tau_${cell}_$v@$c15]}]
	    }
	}
	# at VDD: the mean of the four steps across gsweep's window (the midpoint rule)
	set gs {}
	foreach k {1 2 3 4} {
	    if {[dict exists $f tau_${cell}_top$k@$c15]} {lappend gs [expr {$C / [dict get $f tau_${cell}_top$k@$c15]}]}
	}
	if {[llength $gs] == 4} {dict set f g_${cell}_top [expr {[tcl::mathop::+ {*}$gs] / 4.0}]}
    }
    foreach cell {boot comp} {
	if {[dict exists $f g_${cell}_top]} {dict set f gmin_gtau_$cell [dict get $f g_${cell}_top]}
    }
    # dead zone at 1.5 V: g_plain crosses 40 uS between 0.6 and 0.7 V (interpolated as bench
    # gsweep does between its points); dead = VDD - the crossing
    if {[dict exists $f g_plain_060] && [dict exists $f g_plain_070]} {
	set a [dict get $f g_plain_060]; set b [dict get $f g_plain_070]
	if {$a >= 40e-6 && $b < 40e-6} {
	    dict set f dead_gtau [expr {1.5 - (0.6 + 0.1 * ($a - 40e-6) / ($a - $b))}]
	}
    }
    return $f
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
# ::bt::Agree --
#   Arguments: a, b, mode (rel|abs), tolerance.
#   Results: "ok", or a line that says how far apart a and b are.
proc ::bt::Agree {a b mode tol} {
    set d [expr {$mode eq "rel" ? abs($a / double($b) - 1.0) : abs($a - $b)}]
    if {$d <= $tol} {return ok}
    return "$a vs $b: $mode difference $d > $tol"
}

# ---------------------------------------------------------------------------------
# ::bt::Pair --
#   Arguments: a comparison's name. Results: {bench check mode tol} from ::bt::pairs.
proc ::bt::Pair {name} {
    foreach {n b c m t} $::bt::pairs {
	if {$n eq $name} {return [list $b $c $m $t]}
    }
    error "no comparison $name"
}

# ---------------------------------------------------------------------------------
# ::bt::Past --
#   Arguments: the check's value, mode, tolerance, factor (1.01: just past the tolerance,
#   0.99: just inside). Results: the value a bench figure would have at factor x tolerance
#   above the check's.
proc ::bt::Past {x mode tol k} {
    expr {$mode eq "rel" ? $x * (1.0 + $k * $tol) : $x + $k * $tol}
}

# ---------------------------------------------------------------------------------
# ::bt::Misses --
#   Arguments: spec row dict, figures dict.
#   Results: "" when the grader's verdict on the row's result is pass, else a reason.
proc ::bt::Misses {row figs} {
    set res [dict get $row result][expr {[dict get $row conditions] eq "-" ? "" : "@[dict get $row conditions]"}]
    if {![dict exists $figs $res]} {return "[dict get $row row]: no result"}
    set v [::zosdlab::spec::toUnit [dict get $figs $res] [dict get $row unit]]
    if {[::zosdlab::spec::verdict [dict get $row sense] [dict get $row limit] $v] eq "pass"} {return ""}
    return "[dict get $row row]: $v [dict get $row unit] vs [dict get $row sense] [dict get $row limit]"
}

# ---------------------------------------------------------------------------------
# ::bt::Tsv --
#   Results: the lines of a tab-separated file with a header, as lists, header dropped.
proc ::bt::Tsv {path} {
    lrange [lmap l [split [string trim [slurp $path]] \n] {split $l \t}] 1 end
}

# === tools ========================================================================

test tools-1 {ngspice is on PATH} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1

test tools-2 {the kit is there (PDK_ROOT, the .spiceinit and the corner libs)} -body {
    file exists [::zosdlab::kit::path spiceinit]
} -result 1

test tools-3 {python3 with numpy runs} -body {
    exec [::zosdlab::kit::python] -c {import numpy; print("ok")}
} -result ok

test tools-4 {the grader's deck leaves no placeholder unfilled in any bench or check, in each run's conditions} -body {
    set corner [dict get [::zosdlab::spec::corners ss] ss]
    set left {}
    foreach t [concat [::bt::BenchRuns] $::bt::checks [list [list checks thd_stair $::bt::thdcond]]] {
	lassign $t from name cond
	set conds [dict merge [::zosdlab::spec::conditions [dict get $::bt::lab conditions]] \
	    [::zosdlab::spec::conditions $cond]]
	set text [slurp [file join [dict get $::bt::lab dir] $from $name.spice]]
	if {[catch {::zosdlab::check::ngspice::deck $text $corner dut.spice -conditions $conds \
		-dutline "XDUT [dict get $::bt::lab pins] [dict get $::bt::lab top]" -stress "* stress"} msg]} {
	    lappend left "$from/$name: $msg"
	}
    }
    set left
} -result {}

test tools-4.1 {check wave's circuit and analysis are bench cycle's, line for line (vstress and ton are
	read again from the same run)} -body {
    set lines {}
    foreach f {benches/cycle.spice checks/wave.spice} {
	set keep {}
	foreach l [split [slurp [file join [dict get $::bt::lab dir] $f]] \n] {
	    set l [string trim $l]
	    if {$l eq "" || [string index $l 0] eq "*"} continue
	    if {[regexp {^(\.endc|echo|meas|let|if|end|write|listing|set filetype|@STRESS@)} $l]} continue
	    lappend keep $l
	}
	lappend lines $keep
    }
    expr {[lindex $lines 0] eq [lindex $lines 1] ? "same" : [list [lindex $lines 0] [lindex $lines 1]]}
} -result same

test tools-5 {every check of checks/ is run by this file} -body {
    set run [lmap t $::bt::checks {lindex $t 1}]
    lappend run thd_stair
    set missing {}
    foreach f [glob -directory [file join [dict get $::bt::lab dir] checks] *.spice *.tcl] {
	set n [file rootname [file tail $f]]
	if {[file extension $f] eq ".tcl" && $n eq "ton"} continue
	if {$n ni $run} {lappend missing [file tail $f]}
    }
    set missing
} -result {}

# === each figure against its independent check =====================================

foreach corner $::bt::corners {
    foreach {name bench check mode tol} $::bt::pairs {
	test $name-$corner "$bench vs $check, $corner, $mode $tol" -body {
	    set f [::bt::Figures $corner]
	    ::bt::Agree [::bt::Fig $f $bench] [::bt::Fig $f $check] $mode $tol
	} -result ok
    }

    test cp-$corner "gtau: the output node's own capacitance is a few fF (under 1 % of the 2 pF the tau is read on; -5 fF is the noise of the two taus), $corner" -body {
	set f [::bt::Figures $corner]
	set bad {}
	foreach k [dict keys $f cp_*] {
	    set cp [dict get $f $k]
	    if {$cp < -5e-15 || $cp > 20e-15} {lappend bad "$k [format %.3g $cp]"}
	}
	list [llength [dict keys $f cp_*]] $bad
    } -result {8 {}}

    test vstress-worst-$corner "vstress: the grader's worst device and pair is the one vstress.tcl finds, $corner" -body {
	set f [::bt::Figures $corner]
	set nb [lsearch -inline [dict get $f -notes,cycle] {vstress*}]
	set nw [lsearch -inline [dict get $f -notes,vstress.tcl] {vstress_wave*}]
	regexp -nocase {(xdut\.\S+)} $nb -> db
	regexp -nocase {\|?(v[gd][sd])\|?} $nb -> pb
	regexp -nocase {worst (\S+) (v[gd][sd])} $nw -> dw pw
	list [expr {$db eq $dw}] [string equal -nocase $pb $pw] $db $pw
    } -match glob -result {1 1 xdut.* [vV]*}

    test vstress-devices-$corner "vstress: the grader's device list (stress.tsv) is ngspice's own expansion, device by device, nodes and all, $corner" -body {
	::bt::Figures $corner
	set g [lsort [::bt::Tsv [file join [dict get $::bt::dirs($corner) cycle] stress.tsv]]]
	set w [lsort [lmap l [::bt::Tsv [file join [dict get $::bt::dirs($corner) vstress.tcl] vstress_wave.tsv]] {lrange $l 0 3}]]
	list [llength $g] [expr {$g eq $w}]
    } -result [list $::bt::mos 1]

    test spec-$corner "the reference meets every simulated row of spec.tsv at $corner" -body {
	set f [::bt::Figures $corner]
	set rows [::bt::SimRows]
	set miss {}
	foreach r $rows {
	    set m [::bt::Misses $r $f]
	    if {$m ne ""} {lappend miss $m}
	}
	list [llength $rows] $miss
    } -result {16 {}}
}

# === each comparison can fail ======================================================
# fed the check's own value moved just past the tolerance (1.01 x), the comparison fails;
# just inside (0.99 x), it passes. Both sides of the tolerance, with ss's figures.

foreach {name bench check mode tol} $::bt::pairs {
    test past-$name "$name: a bench figure 1.01 x the tolerance off its check fails, 0.99 x passes" -body {
	set f [::bt::Figures ss]
	set x [::bt::Fig $f $check]
	list [::bt::Agree [::bt::Past $x $mode $tol 1.01] $x $mode $tol] \
	    [::bt::Agree [::bt::Past $x $mode $tol -1.01] $x $mode $tol] \
	    [::bt::Agree [::bt::Past $x $mode $tol 0.99] $x $mode $tol] \
	    [::bt::Agree [::bt::Past $x $mode $tol -0.99] $x $mode $tol]
    } -match regexp -result {^\{[^o].*\} \{[^o].*\} ok ok$}
}

test past-errors {the errors the tolerances are there for: a factor of 2 (ron, idd, gmin), a swapped
	clock edge (ton from phi's falling edge: 179 ns earlier), min for max (flatness as 1 - gmax/gmin,
	vstress as the smallest maximum), the sense of a dB (thd +85 dBc) each fail their comparison} -body {
    set f [::bt::Figures ss]
    set out {}
    foreach {name wrong} {
	ron_boot {2.0 * $x}	ron_plain {0.5 * $x}	idd_comp {2.0 * $x}	idd_boot {0.5 * $x}
	gmin15_comp {0.5 * $x}	ton_boot {$x - 179e-9}	ton_comp {$x + 179e-9}
	flat_boot {-$x / (1.0 - $x / 100.0)}	thd_plain {-$x}	thd_boot_stair {-$x}
	vstress {2.7}
    } {
	lassign [::bt::Pair $name] bench check mode tol
	set x [::bt::Fig $f $check]
	if {[::bt::Agree [expr $wrong] $x $mode $tol] eq "ok"} {lappend out $name}
    }
    set out
} -result {}

# === cleanup ========================================================================

close $::zosdlab::err
set ::zosdlab::err stderr
if {![info exists ::env(ZOSDLAB_KEEP)]} {
    file delete -force [tmpdir]
}
cleanupTests
