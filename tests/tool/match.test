# match.test --
#
#	The match kind (lib/zosdlab/checks/match.tcl, lib/flow/match_check.py) on the small
#	layouts of tests/cases/match, called through the registry's procedures as ring.test
#	calls them. A MOS case is a layout.tcl of `finger` lines that fingers.tcl draws (the
#	two made one script, run by the grader's build) and a match.tsv with the group it
#	measures (a line of labs/2-ota/match.tsv); a capacitor case (cap_*) a layout.tcl of
#	`cap` lines that caps.tcl draws (or an edits.tsv: cap_array's layout.tcl with one
#	thing changed, LayoutPath) and a match.tsv of lines of cap_array/match.tsv (lab 5's
#	groups, as labs/5-integrator/match.tsv writes them). Each has a README with the hand
#	arithmetic and an `expected` file: the figures, the ones that miss the limits (lab
#	2's, or the capacitor limits below), and the note. Each figure is held three ways:
#	the expected file, a hand count here from the layout.tcl's own numbers (no KLayout),
#	and match_check.py. The result proc is held on made-up run folders (a figure left
#	out, no file, no number).
#	Magic builds, then the checks, run in two waves through the project's pool
#	(ZOSDLAB_JOBS, 2 unless set).

source [file join [file dirname [file normalize [info script]]] .. helpers.tcl]

if {![info exists ::env(ZOSDLAB_JOBS)]} {set ::env(ZOSDLAB_JOBS) 2}
set cases [file join $::T(root) tests cases match]
set names [lmap d [lsort [glob -directory $cases -types d *]] {file tail $d}]
set top cell
# the limits of lab 2's rows pair_centroid, pair_sides and mirror_alt (match-1.3)
set limits {offset 0.005 sides 0 run 1}
# the limits the capacitor cases are just past: lab 5's Cs/Ci rows are to take them (no
# lab holds a cap_cmim group yet)
set capLimits {offset 0.005 sides 0 dummies 0}
proc IsCap {name} {string match cap_* $name}
proc Limits {name} {expr {[IsCap $name] ? $::capLimits : $::limits}}

# ---------------------------------------------------------------------------
# runs (a missing tool errors here, so every test below fails: never a skip)

set W [file join [tmpdir] match]
file mkdir $W
set ::jobs {}
proc Job {id job} {
    lappend ::jobs [dict merge $job [dict create id $id label $id]]
}
proc Wave {} {
    ::zosdlab::pool::run $::jobs
    set ::jobs {}
}
proc Dir {name step} {file join $::W $name $step}
# A case's layout.tcl: its own, or (a case of edits.tsv) its base case's with the literal edits
# applied as faults::edit applies a planted fault, written once into the run folder.
proc LayoutPath {name} {
    set own [file join $::cases $name layout.tcl]
    if {[file exists $own]} {return $own}
    set d [file join $::W $name layout]
    set path [file join $d layout.tcl]
    if {![file exists $path]} {
	file mkdir $d
	set edits [::zosdlab::spec::tsv [file join $::cases $name edits.tsv]]
	file copy [file join $::cases [dict get [lindex $edits 0] base] layout.tcl] $path
	foreach e $edits {::zosdlab::faults::edit $d $e}
    }
    return $path
}
# The context the kind takes: the case folder stands for the lab's (its match.tsv).
proc Ctx {name {lab ""}} {
    if {$lab eq ""} {set lab [file join $::cases $name]}
    dict create lab [dict create top $::top dir $lab] have [dict create layout [dict get $::built $name]]
}
proc Step {name} {dict create dir [Dir $name match]}
proc Result {name} {::zosdlab::check::match::result [Ctx $name] [Step $name]}
# A case's expected lines: "key value".
proc Expected {name} {
    set out {}
    foreach l [split [slurp [file join $::cases $name expected]] \n] {
	if {[regexp {^(\w+)\s+(.*)$} $l -> k v]} {dict set out $k $v}
    }
    return $out
}
proc Figures {d} {dict filter $d key offset sides run dummies}
proc Near {a b} {expr {abs($a - $b) < 1e-6}}

# ---------------------------------------------------------------------------
# the hand count: the case's fingers from its layout.tcl's numbers, every finger of
# the same gate area (fingers.tcl draws one size), the group from its match.tsv

proc Hand {name} {
    if {[IsCap $name]} {return [HandCaps $name]}
    set g [lindex [::zosdlab::spec::tsv [file join $::cases $name match.tsv]] 0]
    set unlabelled {}
    set fa {}
    set fb {}
    set lines [split [slurp [LayoutPath $name]] \n]
    foreach l $lines {regexp {^finish\s*(.*)$} $l -> unlabelled}
    foreach l $lines {
	if {![regexp {^finger(90)?\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $l -> turned x y gate left right]} continue
	set nets [lmap n [list $gate $left $right] {if {$n in $unlabelled} continue; set n}]
	if {[dict get $g gate] ni [list - $gate] || [dict get $g gate] in $unlabelled} continue
	set ina [expr {[dict get $g a] in $nets}]
	set inb [expr {[dict get $g b] in $nets}]
	# a row: the same rounded y, along x; a quarter-turned finger's: the same x, along y
	set f [expr {$turned eq "" ? [list $x $y [expr {round($y)}] $x] : [list $x $y $x $y]}]
	if {$ina && !$inb} {lappend fa $f}
	if {$inb && !$ina} {lappend fb $f}
    }
    if {![llength $fa] || ![llength $fb]} {return {}}
    if {[dict get $g kind] eq "centroid"} {
	lassign [Mean $fa] ax ay
	lassign [Mean $fb] bx by
	lassign [Mean [concat $fa $fb]] cx cy
	set sides 0
	foreach i {0 1} c [list $cx $cy] {
	    foreach sign {-1 1} {
		set na [llength [lmap f $fa {if {$sign * ([lindex $f $i] - $c) <= 1e-9} continue; set f}]]
		set nb [llength [lmap f $fb {if {$sign * ([lindex $f $i] - $c) <= 1e-9} continue; set f}]]
		set sides [expr {max($sides, abs($na - $nb))}]
	    }
	}
	return [dict create offset [expr {hypot($ax - $bx, $ay - $by)}] sides $sides]
    }
    set all [concat [lmap f $fa {linsert $f end a}] [lmap f $fb {linsert $f end b}]]
    set run 0
    foreach line [lsort -unique [lmap f $all {lindex $f 2}]] {
	set prev ""
	foreach f [lsort -real -index 3 [lmap f $all {if {[lindex $f 2] != $line} continue; set f}]] {
	    set n [expr {[lindex $f 4] eq $prev ? $n + 1 : 1}]
	    set prev [lindex $f 4]
	    set run [expr {max($run, $n)}]
	}
    }
    dict create run $run
}
proc Mean {fs} {
    set sx 0.0
    set sy 0.0
    foreach f $fs {
	set sx [expr {$sx + [lindex $f 0]}]
	set sy [expr {$sy + [lindex $f 1]}]
    }
    list [expr {$sx / [llength $fs]}] [expr {$sy / [llength $fs]}]
}

# the capacitor cases: units from the layout.tcl's `cap X Y TOP BOTTOM ?SIDE?` lines (a
# unit weighs SIDE^2), every group of the match.tsv measured on them, each figure the
# worst over the groups of its kinds and left out when one of those cannot be measured

proc HandCaps {name} {
    set lines [split [slurp [LayoutPath $name]] \n]
    set unlabelled {}
    foreach l $lines {regexp {^cap(?:finish|plates)\s*(.*)$} $l -> unlabelled}
    set units {}
    foreach l $lines {
	if {![regexp {^cap\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*(\S*)} $l -> x y top bottom side]} continue
	if {$side eq ""} {set side 5}
	set nets [lmap n [list $top $bottom] {if {$n eq "-" || $n in $unlabelled} continue; set n}]
	lappend units [list $x $y $side $nets]
    }
    set worst {}
    set unmeasured {}
    foreach g [::zosdlab::spec::tsv [file join $::cases $name match.tsv]] {
	set kind [dict get $g kind]
	set a [split [dict get $g a] ,]
	set b [split [dict get $g b] ,]
	set ua {}
	set ub {}
	set reached {}
	foreach u $units {
	    set nets [lindex $u 3]
	    lappend reached {*}$nets
	    set ina [llength [lmap n $nets {if {$n ni $a} continue; set n}]]
	    set inb [llength [lmap n $nets {if {$n ni $b} continue; set n}]]
	    # an array's unit on any of its nets is active; else on one side only
	    if {$ina && ($kind eq "array" || !$inb)} {lappend ua $u} elseif {$inb && !$ina} {lappend ub $u}
	}
	# the group's unit size: the one most of its units have (ties: the smaller)
	set count {}
	foreach u [concat $ua $ub] {dict incr count [lindex $u 2]}
	set unit [lindex [lsort -real -index 0 [lmap {k v} $count {list $k $v}]] 0 0]
	foreach {k v} $count {if {$v > [dict get $count $unit]} {set unit $k}}
	set ua [lmap u $ua {if {[lindex $u 2] != $unit} continue; set u}]
	set ub [lmap u $ub {if {[lindex $u 2] != $unit} continue; set u}]
	if {![llength $ua] || ![llength $ub] || [llength [lmap n [concat $a $b] {if {$n in $reached} continue; set n}]]} {
	    lappend unmeasured $kind
	    continue
	}
	set got {}
	if {$kind in {centroid ratio}} {
	    lassign [CapMean $ua] ax ay
	    lassign [CapMean $ub] bx by
	    lappend got offset [expr {hypot($ax - $bx, $ay - $by)}]
	}
	if {$kind eq "centroid"} {
	    lassign [CapMean [concat $ua $ub]] cx cy
	    set sides 0
	    foreach i {0 1} c [list $cx $cy] {
		foreach sign {-1 1} {
		    set na [llength [lmap u $ua {if {$sign * ([lindex $u $i] - $c) <= 1e-9} continue; set u}]]
		    set nb [llength [lmap u $ub {if {$sign * ([lindex $u $i] - $c) <= 1e-9} continue; set u}]]
		    set sides [expr {max($sides, abs($na - $nb))}]
		}
	    }
	    lappend got sides $sides
	}
	if {$kind eq "array"} {lappend got dummies [Lacking $units [concat $ua $ub]]}
	foreach {k v} $got {
	    if {![dict exists $worst $k] || $v > [dict get $worst $k]} {dict set worst $k $v}
	}
    }
    set out {}
    foreach {k kinds} {offset {centroid ratio} sides centroid dummies array} {
	if {![dict exists $worst $k]} continue
	if {[llength [lmap kind $kinds {if {$kind ni $unmeasured} continue; set kind}]]} continue
	dict set out $k [dict get $worst $k]
    }
    return $out
}
proc CapMean {us} {
    set sx 0.0
    set sy 0.0
    set w 0.0
    foreach u $us {
	lassign $u x y side
	set a [expr {$side * $side}]
	set sx [expr {$sx + $x * $a}]
	set sy [expr {$sy + $y * $a}]
	set w [expr {$w + $a}]
    }
    list [expr {$sx / $w}] [expr {$sy / $w}]
}
# The active units with no unit of their own side one pitch away on a side: the pitch of
# a side the least distance from an active unit to another of that side in its row (its
# column), the other axis's where there is none; 10 nm the tolerance of every "at".
proc Lacking {units active} {
    set tol [expr {0.01 + 1e-9}]
    set n 0
    foreach u $active {
	lassign $u ux uy us
	set same [lmap v $units {if {[lindex $v 2] != $us || $v eq $u} continue; set v}]
	set pitch {}
	foreach i {0 1} j {1 0} {
	    set ds {}
	    foreach w $active {
		if {[lindex $w 2] != $us} continue
		foreach v $units {
		    if {[lindex $v 2] != $us || $v eq $w} continue
		    set d [expr {abs([lindex $v $i] - [lindex $w $i])}]
		    if {abs([lindex $v $j] - [lindex $w $j]) <= $tol && $d > $tol} {lappend ds $d}
		}
	    }
	    lappend pitch [expr {[llength $ds] ? [::tcl::mathfunc::min {*}$ds] : ""}]
	}
	lassign $pitch px py
	if {$px eq ""} {set px $py}
	if {$py eq ""} {set py $px}
	# a lone unit: no pitch, no side has its neighbour
	if {$px eq ""} {incr n; continue}
	set lack 0
	foreach {dx dy} [list [expr {-$px}] 0 $px 0 0 [expr {-$py}] 0 $py] {
	    set there [lmap v $same {
		if {abs([lindex $v 0] - $ux - $dx) > $tol || abs([lindex $v 1] - $uy - $dy) > $tol} continue
		set v
	    }]
	    if {![llength $there]} {set lack 1}
	}
	incr n $lack
    }
    return $n
}

# capacitor lines match_check.py refuses (match-2.5), each with the start of its reason
set refused [list \
    refused_array "ring\tarray\t-\tcbp\toutp\tx" \
    refused_alternate "cs\talternate\tcap_cmim\tcbp\tcbn\tx" \
    refused_twice "ratio\tratio\tcap_cmim\tcbp,cbn\tcbn,outp\tx" \
    refused_empty "ratio\tratio\tcap_cmim\tcbp,\toutp\tx"]
set t0 [clock milliseconds]
set setupError ""
if {[catch {
    # wave 1: every Magic build, fingers.tcl and the case's layout.tcl as one script
    foreach c $names {
	set d [Dir $c build]
	file mkdir $d
	set draw [expr {[IsCap $c] ? "caps.tcl" : "fingers.tcl"}]
	::zosdlab::writefile [file join $d $top.tcl] \
	    "[slurp [file join $cases $draw]]\n[slurp [LayoutPath $c]]"
	Job $c.build [::zosdlab::check::build::scriptJob $top.tcl $top $d]
    }
    Wave

    # wave 2: the match check of each; pair_abba's once more with a broken match.tsv, and
    # cap_array's with capacitor lines the script refuses
    set built [dict create]
    foreach c $names {
	dict set built $c [::zosdlab::check::build::built [Dir $c build] $top]
	Job $c.match [::zosdlab::check::match::job [Ctx $c] [Step $c]]
    }
    set broken [file join $W broken_tsv lab]
    file mkdir $broken
    ::zosdlab::writefile [file join $broken match.tsv] "group\tkind\tgate\ta\tb\tnote\npair\tcentroids\t-\tinp\tinn\tx\n"
    dict set built broken_tsv [dict get $built pair_abba]
    Job broken_tsv.match [::zosdlab::check::match::job [Ctx broken_tsv $broken] [Step broken_tsv]]
    foreach {b line} $refused {
	file mkdir [file join $W $b lab]
	::zosdlab::writefile [file join $W $b lab match.tsv] "group\tkind\tgate\ta\tb\tnote\n$line\n"
	dict set built $b [dict get $built cap_array]
	Job $b.match [::zosdlab::check::match::job [Ctx $b [file join $W $b lab]] [Step $b]]
    }
    Wave
} err]} {
    set setupError $err
    puts stderr "match.test setup failed: $::errorInfo"
}
puts stderr "match.test: tool runs took [expr {([clock milliseconds] - $t0) / 1000.0}] s"

proc Setup {} {
    if {$::setupError ne ""} {error "setup failed: $::setupError"}
}

# ---------------------------------------------------------------------------
# the cases themselves

test match-1.1 {each case has README, a layout (its own, or edits.tsv of another case's), match.tsv and expected figures, misses and note} -body {
    lmap c $names {
	set e [Expected $c]
	set files [lmap f {README.md layout.tcl match.tsv} {
	    if {[file exists [file join $cases $c $f]] || ($f eq "layout.tcl" && [file exists [file join $cases $c edits.tsv]])} continue
	    set f
	}]
	# a MOS case: offset and sides, or run; a capacitor case any of its four groups' figures
	set most [expr {[IsCap $c] ? 3 : 2}]
	list $c $files [expr {[dict exists $e miss] && [dict exists $e note] && [dict size [Figures $e]] <= $most}]
    }
} -result [lmap c $names {list $c {} 1}]

proc Own {name} {
    lmap l [split [slurp [file join $::cases $name match.tsv]] \n] {
	if {$l eq "" || [string match #* $l] || [string match group\t* $l]} continue
	set l
    }
}
test match-1.2 {a MOS case measures a group of lab 2 as lab 2 writes it, a capacitor case groups of cap_array} -body {
    set lab [split [slurp [file join $::T(root) labs 2-ota match.tsv]] \n]
    lmap c $names {
	set own [Own $c]
	if {[IsCap $c]} {
	    list $c [expr {[llength $own] > 0 && [llength [lmap l $own {if {$l in [Own cap_array]} continue; set l}]] == 0}]
	} else {
	    list $c [expr {[llength $own] == 1 && [lindex $own 0] in $lab}]
	}
    }
} -result [lmap c $names {list $c 1}]

test match-1.5 {cap_array holds lab 5's groups: Cs and Ci pairs, their ratio and the dummy ring, with comma sides} -body {
    lmap g [::zosdlab::spec::tsv [file join $cases cap_array match.tsv]] {dict with g {list $group $kind $gate $a $b}}
} -result {{cs centroid cap_cmim cbp cbn} {ci centroid cap_cmim outp outn} {ratio ratio cap_cmim cbp,cbn outp,outn} {ring array cap_cmim cbp,cbn outp,outn}}

test match-1.3 {lab 2's match rows hold the limits these cases are just past} -body {
    set out {}
    foreach r [::zosdlab::spec::rows [::zosdlab::spec::lab 2]] {
	if {[dict get $r check] ne "match"} continue
	lappend out [list [dict get $r row] [dict get $r result] [dict get $r sense] [dict get $r limit] [dict get $r stages]]
    }
    lsort -index 0 $out
} -result [list [list mirror_alt run max [dict get $limits run] post] \
    [list pair_centroid offset max [dict get $limits offset] post] [list pair_sides sides max [dict get $limits sides] post]]

test match-1.4 {the hand count of the cases: the figures of the expected files} -body {
    lmap c $names {
	set h [Hand $c]
	set e [Figures [Expected $c]]
	list $c [lsort [dict keys $h]] [expr {[lsort [dict keys $h]] eq [lsort [dict keys $e]]
	    && [llength [lmap k [dict keys $e] {if {[Near [dict get $h $k] [dict get $e $k]]} continue; set k}]] == 0}]
    }
} -result [lmap c $names {list $c [lsort [dict keys [Figures [Expected $c]]]] 1}]

foreach c $names {
    set e [Expected $c]
    test match-2.$c "case $c: [string trim [lindex [split [slurp [file join $cases $c README.md]] \n] 0]]" -body {
	Setup
	set r [Result $c]
	set h [Hand $c]
	set figs [Figures $r]
	# the figures there, each as expected and as counted by hand
	set same [expr {[lsort [dict keys $figs]] eq [lsort [dict keys [Figures $e]]]}]
	set off {}
	dict for {k v} $figs {
	    if {![Near $v [dict get $e $k]] || ![Near $v [dict get $h $k]]} {lappend off "$k $v"}
	}
	# the limits (lab 2's, or the capacitor ones): the figures that miss
	set miss [lmap k [lsort [dict keys $figs]] {
	    if {[::zosdlab::spec::verdict max [dict get [Limits $c] $k] [dict get $figs $k]] eq "pass"} continue
	    set k
	}]
	if {![llength $miss]} {set miss -}
	list $same $off $miss [string match [dict get $e note] [dict get $r -note]] $r
    } -match glob -result [list 1 {} [dict get $e miss] 1 *]
}

test match-2.1 {the unlabelled case's row misses with the note: no figure, never a made-up one} -body {
    Setup
    set row [dict create result run hint h unit count]
    lassign [::zosdlab::check::Value $row [dict create what match dir D] [Result sinks_unlabelled]] value msg
    list $value [::zosdlab::spec::verdict max 1 $value] $msg
} -match glob -result {{} miss {no run from match (group sinks *: label the nets fp and fn (label NAME c metalN*; see D). Needs: h}}

test match-2.2 {the job copies the lab's match.tsv into the run folder and names it, with the GDS, relatively} -body {
    Setup
    set job [::zosdlab::check::match::job [Ctx pair_abba] [dict create dir [Dir pair_abba job]]]
    list [lrange [dict get $job cmd] end-3 end] \
	[expr {[slurp [file join [Dir pair_abba job] match.tsv]] eq [slurp [file join $cases pair_abba match.tsv]]}]
} -result {{../build/cell.gds cell match.txt match.tsv} 1}

test match-2.3 {a malformed match.tsv is the grader's failure: an error with the script's reason, no figure} -body {
    Setup
    Result broken_tsv
} -match glob -result {-error {match: tool failure: no match.txt in *broken_tsv/match; stderr.txt: match_check: match.tsv:2: need group, kind (centroid, alternate, ratio or array)*}}

test match-2.5 {capacitor lines the script refuses: an array of MOS fingers, alternating units, a net on both sides, an empty net} -body {
    Setup
    lmap {b line} $refused {
	regexp {match_check: match.tsv:2: ([^:]*):} [dict get [Result $b] -error] -> why
	set why
    }
} -result {{kind array measures capacitor units} {kind alternate measures MOS fingers, not cap_cmim} {a and b are nets joined by commas, each named once} {a and b are nets joined by commas, each named once}}

test match-2.6 {the unlabelled capacitor case's rows miss with the note, each group that names cbn said} -body {
    Setup
    set row [dict create result dummies hint h unit count]
    lassign [::zosdlab::check::Value $row [dict create what match dir D] [Result cap_unlabelled]] value msg
    list $value [::zosdlab::spec::verdict max 0 $value] [regexp -all {no cap_cmim unit has a plate on a net labelled cbn} $msg]
} -result {{} miss 3}

test match-2.4 {a lab without match.tsv: the step cannot start} -body {
    ::zosdlab::check::match::job [dict create lab [dict create top $top dir [file join $W nolab]]] [Step nolab]
} -match glob -result {-error {match: the lab has no match.tsv (its matched groups) in *nolab}}

# ---------------------------------------------------------------------------
# the result proc on made-up run folders

proc Made {name text} {
    set d [file join $::W made $name]
    file mkdir $d
    if {$text ne ""} {::zosdlab::writefile [file join $d match.txt] $text}
    ::zosdlab::check::match::result {} [dict create dir $d]
}

test match-3.1 {every figure there with the note; a figure left out stays out} -body {
    list [Made all "offset 0.000100\nsides 0\nrun 1\ndummies 0\nnote fine\n"] \
	[Made norun "offset 0.000100\nsides 0\nnote group sinks: label fn\n"] \
	[Made none "note group pair: label inn\n"]
} -result {{offset 0.000100 sides 0 run 1 dummies 0 -note fine} {offset 0.000100 sides 0 -note {group sinks: label fn}} {-note {group pair: label inn}}}

test match-3.2 {no match.txt, no note, or a figure that is no number: a tool failure, never a figure} -body {
    list [Made nofile ""] [Made nonote "offset 0.1\n"] [Made nan "offset nan\nnote x\n"] [Made real "sides 1.5\nnote x\n"] \
	[Made realdummies "dummies 0.5\nnote x\n"]
} -match glob -result {{-error {match: tool failure: no match.txt in *nofile; no stderr.txt}} {-error {match: tool failure: no "note" in *nonote/match.txt; no stderr.txt}} {-error {match: bad result "nan" for offset in *}} {-error {match: bad result "1.5" for sides in *}} {-error {match: bad result "0.5" for dummies in *}}}

# The run folders (GDS, match.txt) stay for a look only when a test failed.
if {$::tcltest::numTests(Failed) == 0} {file delete -force [tmpdir]}
tcltest::cleanupTests
