# benches.test --
#
#   Lab 2: each figure of the benches against an independent method, at tt and ss of
#   labs/corners.tsv, in the lab's conditions (cload=0.27). Then the reference against
#   labs/2-ota/spec.tsv's limits at those corners, every row graded line by line (vos_mean and
#   vos_sigma are statistics of 30 Monte Carlo samples: ref.test's; here bench vos meets its
#   check in two samples at tt, seeds 1001 and 1002, the grader's first two).
#
#   Everything runs through the grader's own code: ::zosdlab::check::ngspice::benchJob fills
#   the templates (benches/, and checks/ with -from checks; -seed for the Monte Carlo samples),
#   ::zosdlab::pool::run runs every bench and check of both corners in one call (the longest
#   first), ::zosdlab::check::ngspice::figures reads the RESULT lines, ::zosdlab::spec::toUnit
#   and ::zosdlab::spec::verdict judge the rows.
#   checks/step.tcl, checks/cm_err.tcl and tests/checks/vstress.tcl are run by tclsh on the
#   waveforms of checks step_wave and cm_wave (benches step and cm rendered, their control
#   blocks replaced by the checks', which write the waveforms), their output kept in run folders
#   of their own.
#
#   What is compared, the tolerance, and in brackets the agreement measured at tt / ss
#   (checks/*.spice and *.tcl give each method in their headers):
#     gain: dc (vod / vx at 1 Hz, the DC servo holding vod = 0) vs gain_ac (open loop, DC feedback
#       through a buffer, 1 Gohm and 1 F; vod / vid at 1 Hz)
#                                      abs 0.01 dB   [0.0014 / 0.0018 dB]
#     gain (again): dc vs gain_dc (the slope of an open-loop DC transfer, vid swept +-20 uV in
#       0.5 uV steps, read where vod crosses 0)
#                                      abs 0.01 dB   [0.0001 / 0.0002 dB]
#     gain_swing: dc (the derivative of a 2 mV-step DC sweep of the servo, at +-1.4 V) vs gain_ac
#       (AC at vod set to +-1.4 V by a corrected offset)
#                                      abs 0.01 dB   [0.0010 / 0.0008 dB]
#     swing: dc (the sweep's 70 dB crossing) vs gain_ac (regula falsi on AC gains at offsets)
#                                      abs 0.3 mV    [0.01 / 0.02 mV]
#     pm, fc: loop (Tian's probes at the inputs) vs loop_break (the loop cut at the inputs, the
#       feedback nodes loaded by a replica OTA's inputs)
#                                      abs 0.01 deg, rel 2e-4  [0.0002 / 0.0003 deg; 2.4e-5 / 1.6e-5]
#     cm_pm, cm_fc: loop (Tian between cms and cmg) vs loop_break (cut there, cms loaded by a
#       replica's cmg pin)             abs 0.05 deg, rel 0.5 %  [0.015 / 0.014 deg; 0.21 / 0.19 %]
#     i_total: cm (mean i(vdd) over the last clocked pattern) vs buffer (the operating point, clocks
#       static, the CM held by a servo)
#                                      rel 0.5 %     [0.076 / 0.064 %]
#     i_op: dc's operating point vs buffer's
#                                      rel 5e-4      [1e-5 / 1e-5]
#     cm_err: cm (meas at 389 and 589 ns of the last +1 V and -1 V periods) vs cm_err.tcl (the
#       phases' ends found from the clocks, the signs from the drive)
#                                      abs 5 uV      [0.7 / 0.2 uV: the bench prints 5 digits]
#     slew, settle: step (meas) vs step.tcl (edges from the drive, the 30 / 70 % crossings and
#       the 0.1 % band's last exit found in Tcl)
#                                      rel 1e-4, abs 0.03 ns  [3.5e-6 / 4.5e-6; 0.008 / 0.010 ns]
#     noise, noise_1k, noise_th: noise (open loop, ngspice's input-referred noise) vs noise_cl
#       (the unity-gain buffer's output noise over its closed-loop gain, integrated here)
#                                      rel 0.5 %, 0.1 %, 0.5 %  [0.08 / 0.08 %; < 1e-5 / < 1e-5;
#                                      0.09 / 0.12 %]
#     noise_th_hand: noise_th vs the hand floor 2 x 8kT / (3 gm1) x (1 + gm_sink / gm1 + gm_top /
#       gm1), gm from noise_cl's operating point
#                                      rel 30 %      [14.0 / 15.7 %: the kit's PSP is noisier
#                                      than the long-channel 2/3]
#     vstress: cm (the grader's @STRESS@ lines) vs tests/checks/vstress.tcl (check cm_wave's wave.raw
#       and ngspice's own expanded netlist, read in Tcl)
#                                      abs 0.1 mV    [3.6 uV / 0: the bench prints 6 digits]; the
#                                      worst device and pair the same; the device list (stress.tsv)
#                                      the same, every MOS
#     vos, Monte Carlo samples 1001 and 1002 at tt (-18.7 and -509.8 uV): vos (the servo) vs
#       buffer (-vod of the unity-gain buffer)
#                                      abs 0.2 uV    [0.006 / 0.046 uV; 1 / A of the buffer is
#                                      1e-4 of vos]
#   Each comparison also fails, as a case of its own, when fed a value just past its
#   tolerance (1.01 x), and passes just inside it (0.99 x).
#
#   Needs ngspice (with the kit's OSDI models), the kit under $PDK_ROOT. Nothing is skipped: a
#   missing tool or kit fails the tests. Run folders go to runs/tests/benches-<pid>/ and are
#   removed at the end unless ZOSDLAB_KEEP is set; the pool's progress goes to progress.txt
#   there.
#   About 21 s on three workers (ZOSDLAB_JOBS=3), 28 s on two: 51 s of tool CPU at tt and
#   ss together, the benches 24 s (cm 7.4 + 7.9 s, dc 1.8 + 1.7, step 1.7 + 1.6), the checks 27 s
#   (cm_wave 7.9 + 7.2 s, gain_ac 3.0 + 2.6, step_wave 1.8 + 1.6, the rest < 1 s each), plus
#   1 s of Tcl reading the waveforms.

source [file join [file dirname [file normalize [info script]]] .. .. .. tests helpers.tcl]

namespace eval ::bt {
    variable lab [::zosdlab::spec::lab 2]
    variable ref [file join [dict get $lab dir] ref ota.spice]
    variable corners {tt ss}
    variable seeds {1001 1002}	;# Monte Carlo samples at tt: the grader's seed0 + 1, + 2
    variable memo	;# array: corner -> dict of figure -> value, plus -errors
    array set memo {}
    variable dirs	;# array: corner -> dict of run key -> run folder
    array set dirs {}
    # the checks run at each corner (folder, template, conditions), and at tt in each sample
    variable checks {{checks gain_ac -} {checks gain_dc -} {checks loop_break -} {checks noise_cl -}
	{checks buffer -} {checks step_wave -} {checks cm_wave -}}
    variable mcchecks {{checks buffer -}}
    # the wave checks (a control block only) and the bench whose circuit each runs again
    variable waves {step_wave step cm_wave cm}
    variable mcbenches {{benches vos -}}
    # the Tcl checks: script (labs/<n>/checks/NAME, from the lab's folder), the check run it reads
    variable tclchecks [list \
	[list step.tcl [file join [dict get $lab dir] checks step.tcl] step_wave] \
	[list cm_err.tcl [file join [dict get $lab dir] checks cm_err.tcl] cm_wave] \
	[list vstress.tcl [file join $::T(root) tests checks vstress.tcl] cm_wave]]
    # name, bench figure, check figure, rel|abs, tolerance; @S stands for each seed
    variable pairs {
	gain		gain		gain_ac		abs 0.01
	gain_slope	gain		gain_dc		abs 0.01
	gain_swing	gain_swing	gain_swing_ac	abs 0.01
	swing		swing		swing_ac	abs 0.3e-3
	pm		pm		pm_break	abs 0.01
	fc		fc		fc_break	rel 2e-4
	cm_pm		cm_pm		cm_pm_break	abs 0.05
	cm_fc		cm_fc		cm_fc_break	rel 0.005
	i_total		i_total		i_total_op	rel 0.005
	i_op		i_op		i_total_op	rel 5e-4
	cm_err		cm_err		cm_err_wave	abs 5e-6
	slew		slew		slew_wave	rel 1e-4
	settle		settle		settle_wave	abs 0.03e-9
	noise		noise		noise_cl	rel 0.005
	noise_1k	noise_1k	noise_1k_cl	rel 1e-3
	noise_th	noise_th	noise_th_cl	rel 0.005
	noise_th_hand	noise_th	noise_th_hand	rel 0.30
	vstress		vstress		vstress_wave	abs 1e-4
    }
    variable mcpairs {
	vos@S		vos@S		vos_buf@S	abs 0.2e-6
    }
    # the MOS of the reference, counted from its text: the device list the two readings of
    # vstress must both hold
    variable mos [llength [regexp -all -inline -line {^X\S+\s.*\ssg13_hv_[np]mos\s} \
	[::zosdlab::readfile [file join [dict get $lab dir] ref ota.spice]]]]
}
set ::zosdlab::err [open [file join [tmpdir] progress.txt] w]

# ---------------------------------------------------------------------------------
# ::bt::SimRows --
#   Results: the spec.tsv rows simulated before layout (check ngspice, stage pre) and graded
#   line by line (not a statistic of the Monte Carlo samples).
proc ::bt::SimRows {} {
    lmap r [dict get $::bt::lab rows] {
	if {[dict get $r check] ne "ngspice" || "pre" ni [split [dict get $r stages] ,]} continue
	if {[lindex [::zosdlab::spec::statistic [dict get $r result]] 0] ne ""} continue
	set r
    }
}

# ---------------------------------------------------------------------------------
# ::bt::Job --
#   Arguments: folder (benches|checks), template, conditions ("-" or the row's), corner name,
#   DUT netlist, run root, Monte Carlo seed ("" for none). Results: {key job}: key is name,
#   name@conditions or name@seed.
proc ::bt::Job {from name cond cname dut root {seed ""}} {
    variable lab
    set corner [dict get [::zosdlab::spec::corners $cname] $cname]
    set key [expr {$cond eq "-" ? $name : "$name@$cond"}]
    if {$seed ne ""} {set key $name@$seed}
    set d [file join $root $cname-$from-[string map {@ - = "" , _} $key]]
    set conds [dict merge [::zosdlab::spec::conditions [dict get $lab conditions]] \
	[::zosdlab::spec::conditions $cond]]
    set o [list -conditions $conds]
    if {$seed ne ""} {lappend o -seed $seed}
    if {$from eq "checks" && [dict exists $::bt::waves $name]} {
	# a wave check is its bench's circuit with the check's control block in place of the
	# bench's own: rendered as the bench, then spliced
	set bench [dict get $::bt::waves $name]
	set j [::zosdlab::check::ngspice::benchJob $lab $bench $corner $dut $d {*}$o]
	set deck [file join $d $bench.spice]
	set text [slurp $deck]
	set ctl [slurp [file join [dict get $lab dir] checks $name.spice]]
	::zosdlab::writefile $deck [string range $text 0 [::bt::Control $text]-1][string range $ctl [::bt::Control $ctl] end]
    } else {
	set j [::zosdlab::check::ngspice::benchJob $lab $name $corner $dut $d -from $from {*}$o]
    }
    list $key [dict merge $j [dict create id $d label "$cname $from/$key"]]
}

# ---------------------------------------------------------------------------------
# ::bt::Control --
#   Results: where a deck's control block starts: its line `.control` (a comment may name it).
proc ::bt::Control {text} {
    if {![regexp -indices -line {^\.control\s*$} $text at]} {error "no .control line"}
    lindex $at 0
}

# ---------------------------------------------------------------------------------
# ::bt::BenchRuns --
#   Results: the {benches name conditions} runs that the simulated rows need.
proc ::bt::BenchRuns {} {
    lsort -unique [lmap r [SimRows] {list benches [dict get $r bench] [dict get $r conditions]}]
}

# ---------------------------------------------------------------------------------
# ::bt::RunAll --
#   Runs every bench and check at every corner of ::bt::corners, and bench vos and check
#   buffer in each Monte Carlo sample at tt, in one pool call, the clocked runs (bench cm,
#   check cm_wave) first. Then the Tcl checks, each in a folder of its own. Fills ::bt::dirs.
#   Once.
proc ::bt::RunAll {} {
    variable corners
    variable checks
    variable dirs
    variable seeds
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
    foreach s $seeds {
	foreach t [concat $::bt::mcbenches $::bt::mcchecks] {
	    lassign [Job {*}$t tt $::bt::ref [file join [tmpdir] tt] $s] key job
	    dict set dirs(tt) $key [dict get $job dir]
	    lappend jobs $job
	}
    }
    # the longest first: the clocked runs, then the steps, then the rest in their order
    set first {}; set second {}; set rest {}
    foreach j $jobs {
	switch -regexp -- [dict get $j label] {
	    { (benches/cm|checks/cm_wave)$} {lappend first $j}
	    { (benches/step|checks/step_wave)$} {lappend second $j}
	    default {lappend rest $j}
	}
    }
    ::zosdlab::pool::run [concat $first $second $rest]
    foreach c $corners {
	foreach tc $::bt::tclchecks {
	    lassign $tc name script from
	    set d [file join [tmpdir] $c $c-tcl-[file rootname $name]]
	    file mkdir $d
	    set cwd [pwd]
	    cd $d
	    catch {exec [info nameofexecutable] $script [dict get $dirs($c) $from] \
		>stdout.txt 2>stderr.txt}
	    cd $cwd
	    dict set dirs($c) $name $d
	}
    }
}

# ---------------------------------------------------------------------------------
# ::bt::Results --
#   Arguments: a dict of run key -> run folder. Results: their RESULT lines merged into one
#   dict, each figure of a run with conditions or a seed named figure@conditions or
#   figure@seed; the NOTE lines of each run under -notes,<key>, the runs' error lines under
#   -errors.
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
#   Arguments: a corner name. Results: the dict of every bench and check figure there.
proc ::bt::Figures {cname} {
    variable memo
    variable dirs
    if {[info exists memo($cname)]} {return $memo($cname)}
    RunAll
    set memo($cname) [Results $dirs($cname)]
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
# ::bt::Pairs --
#   Results: every comparison {name bench check mode tol corners}: ::bt::pairs at each corner,
#   ::bt::mcpairs at tt for each seed.
proc ::bt::Pairs {} {
    set out {}
    foreach {n b c m t} $::bt::pairs {lappend out [list $n $b $c $m $t $::bt::corners]}
    foreach s $::bt::seeds {
	foreach {n b c m t} $::bt::mcpairs {
	    lappend out [list [string map [list @S @$s] $n] [string map [list @S @$s] $b] \
		[string map [list @S @$s] $c] $m $t tt]
	}
    }
    return $out
}

# ---------------------------------------------------------------------------------
# ::bt::Pair --
#   Arguments: a comparison's name. Results: {bench check mode tol}.
proc ::bt::Pair {name} {
    foreach p [Pairs] {
	if {[lindex $p 0] eq $name} {return [lrange $p 1 4]}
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

test tools-3 {the grader's deck leaves no placeholder unfilled in any bench or check, in the lab's conditions} -body {
    set corner [dict get [::zosdlab::spec::corners ss] ss]
    set left {}
    foreach t [concat [::bt::BenchRuns] $::bt::mcbenches $::bt::checks] {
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

test tools-4 {checks step_wave and cm_wave run benches step and cm: the same rendered circuit, the same tran line
	(slew, settle, cm_err and vstress are read again from the same run)} -body {
    ::bt::RunAll
    set out {}
    foreach {c b} $::bt::waves {
	set decks [lmap k [list $b $c] {
	    set text [slurp [file join [dict get $::bt::dirs(tt) $k] $b.spice]]
	    list [string range $text 0 [::bt::Control $text]-1] \
		[lsearch -inline -regexp [split [string range $text [::bt::Control $text] end] \n] {^tran\s}]
	}]
	lassign $decks bd cd
	lappend out $c [expr {[lindex $bd 0] eq [lindex $cd 0] ? "same" : "circuit differs"}] \
	    [expr {[lindex $bd 1] ne "" && [lindex $bd 1] eq [lindex $cd 1] ? "same" : "tran [lindex $cd 1], bench [lindex $bd 1]"}] \
	    [regexp {RESULT (step|wave)_points} [slurp [file join [dict get $::bt::dirs(tt) $c] stdout.txt]]]
    }
    set out
} -result {step_wave same same 1 cm_wave same same 1}

test tools-5 {every check of checks/ is run by this file} -body {
    set run [concat [lmap t [concat $::bt::checks $::bt::mcchecks] {lindex $t 1}] \
	[lmap t $::bt::tclchecks {file rootname [lindex $t 0]}]]
    set missing {}
    foreach f [glob -directory [file join [dict get $::bt::lab dir] checks] *.spice *.tcl] {
	set n [file rootname [file tail $f]]
	if {$n ni $run} {lappend missing [file tail $f]}
    }
    set missing
} -result {}

# === each figure against its independent check =====================================

foreach p [::bt::Pairs] {
    lassign $p name bench check mode tol cs
    foreach corner $cs {
	test $name-$corner "$bench vs $check, $corner, $mode $tol" -body {
	    set f [::bt::Figures $corner]
	    ::bt::Agree [::bt::Fig $f $bench] [::bt::Fig $f $check] $mode $tol
	} -result ok
    }
}

foreach corner $::bt::corners {
    test vstress-worst-$corner "vstress: the grader's worst device and pair is the one vstress.tcl finds, $corner" -body {
	set f [::bt::Figures $corner]
	set nb [lsearch -inline [dict get $f -notes,cm] {vstress*}]
	set nw [lsearch -inline [dict get $f -notes,vstress.tcl] {vstress_wave*}]
	regexp -nocase {(xdut\.\S+)} $nb -> db
	regexp -nocase {\|?(v[gd][sd])\|?} $nb -> pb
	regexp -nocase {worst (\S+) (v[gd][sd])} $nw -> dw pw
	list [expr {$db eq $dw}] [string equal -nocase $pb $pw] $db $pw
    } -match glob -result {1 1 xdut.* [vV]*}

    test vstress-devices-$corner "vstress: the grader's device list (stress.tsv) is ngspice's own expansion, device by device, nodes and all, $corner" -body {
	::bt::Figures $corner
	set g [lsort [::bt::Tsv [file join [dict get $::bt::dirs($corner) cm] stress.tsv]]]
	set w [lsort [lmap l [::bt::Tsv [file join [dict get $::bt::dirs($corner) vstress.tcl] vstress_wave.tsv]] {lrange $l 0 3}]]
	list [llength $g] [expr {$g eq $w}]
    } -result [list $::bt::mos 1]

    test spec-$corner "the reference meets every simulated row of spec.tsv at $corner (the Monte Carlo statistics aside)" -body {
	set f [::bt::Figures $corner]
	set rows [::bt::SimRows]
	set miss {}
	foreach r $rows {
	    set m [::bt::Misses $r $f]
	    if {$m ne ""} {lappend miss $m}
	}
	list [llength $rows] $miss
    } -result {12 {}}
}

# === each comparison can fail ======================================================
# fed the check's own value moved just past the tolerance (1.01 x), the comparison fails;
# just inside (0.99 x), it passes. Both sides of the tolerance, with tt's figures.

foreach p [::bt::Pairs] {
    lassign $p name bench check mode tol
    test past-$name "$name: a bench figure 1.01 x the tolerance off its check fails, 0.99 x passes" -body {
	set f [::bt::Figures tt]
	set x [::bt::Fig $f $check]
	list [::bt::Agree [::bt::Past $x $mode $tol 1.01] $x $mode $tol] \
	    [::bt::Agree [::bt::Past $x $mode $tol -1.01] $x $mode $tol] \
	    [::bt::Agree [::bt::Past $x $mode $tol 0.99] $x $mode $tol] \
	    [::bt::Agree [::bt::Past $x $mode $tol -0.99] $x $mode $tol]
    } -match regexp -result {^\{[^o].*\} \{[^o].*\} ok ok$}
}

test past-errors {the errors the tolerances are there for: a factor of 2 (fc, cm_fc, slew, i_total,
	noise, the gain as +6 dB), a missing sqrt 2 (one side's noise for the differential), a swapped
	edge or sense (settle from the 30 % crossing instead of the drive's edge; cm_err at the starts of
	the phases instead of their ends; the sign of vos; pm as the phase lag), min for max (cm_err as the
	smallest of its four samples, slew as the faster sign, settle as the faster sign, vstress as the
	supply) each fail their comparison at tt} -body {
    set f [::bt::Figures tt]
    set out {}
    foreach {name wrong} {
	fc {2.0 * $x}	cm_fc {2.0 * $x}	slew {0.5 * $x}	i_total {2.0 * $x}	noise {0.5 * $x}
	gain {$x + 6.02}	noise_1k {$x / sqrt(2)}
	settle {$x - [dict get $f t30_2]}	cm_err {[dict get $f cm_err_start]}
	vos@1002 {-$x}	pm {180.0 - $x}
	cm_err {min(abs([dict get $f cm_p_phi1]), abs([dict get $f cm_p_phi2]), abs([dict get $f cm_n_phi1]), abs([dict get $f cm_n_phi2]))}
	slew {max([dict get $f slew_wave_1], [dict get $f slew_wave_2])}
	settle {min([dict get $f settle_wave_1], [dict get $f settle_wave_2])}
	vstress {2.7}
    } {
	lassign [::bt::Pair $name] bench check mode tol
	set x [::bt::Fig $f $check]
	if {[::bt::Agree [expr $wrong] $x $mode $tol] eq "ok"} {lappend out "$name: $wrong"}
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
