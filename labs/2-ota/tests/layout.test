# layout.test --
#
#	Lab 2's layout (ref/ota.tcl, the folded-cascode OTA in rows of single-finger
#	devices) through the registry's procedures, without DRC, LVS or a post-layout
#	simulation (ref.test runs those on the reference): the reference builds with the
#	devices of ota.spice; KLayout's bounding box of its GDS agrees with Magic's; the
#	matching check (lib/flow/match_check.py, the match kind) agrees with a hand count of
#	the fingers' coordinates made here from ota.tcl's own numbers, for the reference and
#	for every case. Each case of tests/cases (the reference with one or two literal
#	edits, its `expected` file giving the hand-counted figures and the rows that miss)
#	is graded against spec.tsv's limits; the planted layout faults of faults.tsv are
#	planted once each, and pair_broken misses the match rows. Magic builds, then the
#	match and area checks, run in two waves through the project's pool (ZOSDLAB_JOBS,
#	2 unless set).

source [file join [file dirname [file normalize [info script]]] .. .. .. tests helpers.tcl]

if {![info exists ::env(ZOSDLAB_JOBS)]} {set ::env(ZOSDLAB_JOBS) 2}
set lab [::zosdlab::spec::lab 2]
set labDir [dict get $lab dir]
set top [dict get $lab top]
set script [dict get $lab layout]
set refScript [file join $labDir ref $script]
set cases [file join [file dirname [file normalize [info script]]] cases]
# the layout cases: the folders holding edits of the reference's Magic script
set layoutCases [lmap d [lsort [glob -directory $cases -types d *]] {
    set e [file join $d edits.tsv]
    if {![file exists $e] || $script ni [lmap l [::zosdlab::spec::tsv $e] {
	expr {[dict exists $l file] ? [dict get $l file] : ""}
    }]} continue
    file tail $d
}]
# the planted faults of the layout script
set faults [dict create]
foreach f [::zosdlab::spec::tsv [file join $labDir faults.tsv]] {
    if {[dict get $f file] eq $script} {dict set faults [dict get $f id] $f}
}
# the rows the match kind grades, by the figure each reads: {row sense limit}, from spec.tsv
set matchRows [dict create]
foreach r [::zosdlab::spec::rows $lab] {
    if {[dict get $r check] ne "match"} continue
    dict set matchRows [dict get $r result] [list [dict get $r row] [dict get $r sense] [dict get $r limit]]
}
set groups [::zosdlab::spec::tsv [file join $labDir match.tsv]]

# ---------------------------------------------------------------------------
# the hand count: every finger of the script's rows placed from the script's own
# numbers (no Magic, no KLayout), the groups of match.tsv measured on them

# The one match of a regexp in a script's text, its groups as a list; an error naming
# what could not be read when it matches no line or more than one.
proc Read {text re what} {
    set all [regexp -all -inline -line -- $re $text]
    set n [expr {[llength $all] / ([lindex [regexp -about -- $re] 0] + 1)}]
    if {$n != 1} {error "hand count: $what is on $n lines of the script, not one ($re)"}
    lrange $all 1 end
}

# Script PATH --
#	The rows of a layout script (its `set NAME [list $u...]` patterns): a dict of row
#	name -> its units in order, each a dict {name kind w l d g s x y} with the finger's
#	gate centre (um); y only for the pair's rows Q1 and Q2, whose Activ edge the
#	script's arithmetic gives (the other rows keep their name as their y: the
#	alternation is counted along each row).
proc Script {path} {
    set t [slurp $path]
    # units: set uXX {NAME n|p W L D G S}
    set units [dict create]
    foreach {- var name kind w l d g s} [regexp -all -inline -line \
	    {^set (u\w+)\s+\{(\S+)\s+([np])\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\}} $t] {
	dict set units $var [dict create name $name kind $kind w $w l $l d $d g $g s $s]
    }
    # a unit's half pitch: L/2 plus the kind's margin (proc half)
    lassign [Read $t {\$kind eq "n" \? ([0-9.]+) : ([0-9.]+)\)} "half's margins"] hn hp
    # where a row's gate centre is: the cell at YE - S * (W/2 - P), its Activ centred C off
    # the cell's origin, away from the gate contact (on the channel side): so the Activ's
    # centre is at YE - S * (W/2 - P) - S * C
    lassign [Read $t {\$ye - \$s \* \(\$w / 2\.0 - ([0-9.]+)\)} "the cells' placement"] p
    lassign [Read $t {Activ centred ([0-9.]+) off the cell's} \
	"the generator's Activ offset"] c
    # the pair rows' Activ edges: the P block's rows and ring, the pair's ring, Q1, Q2
    set T [dict create]
    foreach {- k v} [regexp -all -inline -line {^set T\((\w+)\)\s+([0-9.]+)} $t] {dict set T $k $v}
    lassign [Read $t {^set yP1 ([-0-9.]+)$} yP1] yP1
    lassign [Read $t {^set yP2 \[expr \{\$yP1 - ([0-9.]+)\}\]$} yP2] d12
    lassign [Read $t {\[expr \{\$yP2 - ([0-9.]+) - \$T\(ring\)\}\]} "the P ring's bottom"] wP
    Read $t {^set yRq \[expr \{\[lindex \$ringP 1\] - \$T\(nwgap\)\}\]$} yRq
    lassign [Read $t {^set yQ1 \[expr \{\$yRq - ([0-9.]+)\}\]$} yQ1] dQ1
    lassign [Read $t {^set yQ2 \[expr \{\$yQ1 - ([0-9.]+) - \$T\(b2b\) - ([0-9.]+)\}\]$} yQ2] wQ1 wQ2
    set yRq [expr {$yP1 - $d12 - $wP - [dict get $T ring] - [dict get $T nwgap]}]
    set ye [dict create Q1 [expr {$yRq - $dQ1}]]
    dict set ye Q2 [expr {[dict get $ye Q1] - $wQ1 - [dict get $T b2b] - $wQ2}]
    # the patterns: set NAME [list $u.. ...], placed by: set xsNAME [row $NAME XC $yNAME S ...]
    set rows [dict create]
    foreach {- row list} [regexp -all -inline -line {^set ([A-Z]\w*) \[list ((?:\$u\w+\s*)+)\]$} $t] {
	lassign [Read $t [format {^set xs%s \[row \$%s (\S+) \$y%s (\S+) } $row $row $row] "row $row's placement"] xc s
	set us [lmap v [regexp -all -inline {u\w+} $list] {dict get $units $v}]
	# x: each unit half its own pitch and half its neighbour's from the last, the row
	# centred on xc
	set x 0.0
	set xs {}
	set prev ""
	foreach u $us {
	    if {$prev ne ""} {set x [expr {$x + [Half $prev $hn $hp] + [Half $u $hn $hp]}]}
	    lappend xs $x
	    set prev $u
	}
	set shift [expr {$xc - $x / 2.0}]
	set placed {}
	foreach u $us x $xs {
	    dict set u x [expr {$x + $shift}]
	    dict set u y [expr {[dict exists $ye $row] ? [dict get $ye $row] - $s * ([dict get $u w] / 2.0 - $p) - $s * $c : $row}]
	    lappend placed $u
	}
	dict set rows $row $placed
    }
    return $rows
}
proc Half {u hn hp} {
    expr {[dict get $u l] / 2.0 + ([dict get $u kind] eq "n" ? $hn : $hp)}
}

# Hand ROWS --
#	The match figures of the groups of match.tsv over a script's rows (Script): offset
#	and sides over the centroid groups, run over the alternate ones, as match_check.py
#	defines them; and, for the checks on the figures' position: the pair's centroids
#	(ax ay bx by), finger counts (na nb), and long, the number of runs longer than one.
#	Results: a dict.
proc Hand {rows} {
    set out [dict create offset 0.0 sides 0 run 1 long 0]
    foreach g $::groups {
	set a [dict get $g a]
	set b [dict get $g b]
	set fa {}
	set fb {}
	set lines {}
	dict for {row units} $rows {
	    set line {}
	    foreach u $units {
		if {[dict get $g gate] ni [list - [dict get $u g]]} continue
		set nets [list [dict get $u d] [dict get $u g] [dict get $u s]]
		set ina [expr {$a in $nets}]
		set inb [expr {$b in $nets}]
		if {$ina == $inb} continue
		set side [expr {$ina ? "a" : "b"}]
		lappend f$side $u
		lappend line $side
	    }
	    if {[llength $line]} {lappend lines $line}
	}
	if {[dict get $g kind] eq "centroid"} {
	    foreach f [concat $fa $fb] {
		if {![string is double -strict [dict get $f y]]} {error "hand count: a finger of [dict get $g group] outside rows Q1, Q2"}
	    }
	    lassign [Mean $fa] ax ay
	    lassign [Mean $fb] bx by
	    lassign [Mean [concat $fa $fb]] cx cy
	    set sides 0
	    foreach k {x y} c [list $cx $cy] {
		foreach sign {-1 1} {
		    set na 0
		    set nb 0
		    foreach f $fa {if {$sign * ([dict get $f $k] - $c) > 1e-6} {incr na}}
		    foreach f $fb {if {$sign * ([dict get $f $k] - $c) > 1e-6} {incr nb}}
		    set sides [expr {max($sides, abs($na - $nb))}]
		}
	    }
	    dict set out offset [expr {max([dict get $out offset], hypot($ax - $bx, $ay - $by))}]
	    dict set out sides [expr {max([dict get $out sides], $sides)}]
	    dict set out [dict get $g group] [dict create ax $ax ay $ay bx $bx by $by na [llength $fa] nb [llength $fb]]
	} else {
	    foreach line $lines {
		set n 0
		set prev ""
		foreach s [concat $line end] {
		    if {$s eq $prev} {incr n; continue}
		    if {$n > 1} {dict incr out long}
		    dict set out run [expr {max([dict get $out run], $n)}]
		    set n 1
		    set prev $s
		}
	    }
	}
    }
    return $out
}
# the gate-area weighted centre of fingers
proc Mean {fs} {
    set sx 0.0
    set sy 0.0
    set sw 0.0
    foreach f $fs {
	set w [expr {[dict get $f w] * [dict get $f l]}]
	set sx [expr {$sx + $w * [dict get $f x]}]
	set sy [expr {$sy + $w * [dict get $f y]}]
	set sw [expr {$sw + $w}]
    }
    list [expr {$sx / $sw}] [expr {$sy / $sw}]
}

# The match rows a set of figures misses, by spec.tsv's limits.
proc Misses {figures} {
    set out {}
    dict for {key r} $::matchRows {
	lassign $r row sense limit
	if {[::zosdlab::spec::verdict $sense $limit [dict get $figures $key]] eq "miss"} {lappend out $row}
    }
    lsort $out
}
# The pair's centroids as match_check.py's note gives them: {na ax ay nb bx by}.
proc NotePair {note} {
    foreach g $::groups {if {[dict get $g kind] eq "centroid"} break}
    set n {(-?[0-9.]+)}
    if {![regexp "[dict get $g group]: (\\d+) [dict get $g a] fingers centred at \\($n, $n\\), (\\d+) [dict get $g b] at \\($n, $n\\)" \
	    $note -> na ax ay nb bx by]} {
	error "no centroids of group [dict get $g group] in the note: $note"
    }
    list $na $ax $ay $nb $bx $by
}
proc Near {a b tol} {expr {abs($a - $b) <= $tol}}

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
proc Dir {name step} {file join $::W $name $step}
# A build folder holding the script under the lab's name for it (the grader copies it so).
proc Build {name path} {
    set d [Dir $name build]
    file mkdir $d
    file copy -force $path [file join $d $::script]
    Job $name.build [::zosdlab::check::build::scriptJob $::script $::top $d]
}
# The context and step the registry's procedures take, for one build's run folders.
proc Ctx {name} {
    dict create lab [dict create top $::top dir $::labDir] have [dict create layout [dict get $::built $name]]
}
proc Step {name step} {dict create dir [Dir $name $step]}
proc Result {step name} {
    ::zosdlab::check::${step}::result [Ctx $name] [Step $name $step]
}
# A case's expected lines: "key value".
proc Expected {name} {
    set out {}
    foreach l [split [slurp [file join $::cases $name expected]] \n] {
	if {[regexp {^(\w+)\s+(.*)$} $l -> k v]} {dict set out $k $v}
    }
    return $out
}
# The layout script of a build: the reference's, a case's or a planted fault's.
proc ScriptOf {name} {
    if {$name eq "ref"} {return $::refScript}
    if {$name in $::layoutCases} {return [file join [caseFolder [file join $::cases $name] 2] $::script]}
    file join $::W $name src $::script
}

set names [list ref {*}$layoutCases {*}[dict keys $faults]]
set t0 [clock milliseconds]
set setupError ""
if {[catch {
    # wave 1: every Magic build
    dict for {id f} $faults {::zosdlab::faults::plant [file join $labDir ref] $f [file join $W $id src]}
    foreach name $names {Build $name [ScriptOf $name]}
    Wave

    # wave 2: the match check of each, and KLayout's area of the reference
    set built [dict create]
    foreach name $names {
	dict set built $name [::zosdlab::check::build::built [Dir $name build] $top]
	Job $name.match [::zosdlab::check::match::job [Ctx $name] [Step $name match]]
    }
    Job ref.area [::zosdlab::check::area::job [Ctx ref] [Step ref area]]
    Wave
} err]} {
    set setupError $err
    puts stderr "layout.test setup failed: $::errorInfo"
}
puts stderr "layout.test: tool runs took [expr {([clock milliseconds] - $t0) / 1000.0}] s"

proc Setup {} {
    if {$::setupError ne ""} {error "setup failed: $::setupError"}
}

# ---------------------------------------------------------------------------
# the cases and faults themselves

test layout-1.0 {every layout case holds a README, edits.tsv of one or two edits and an expected file} -body {
    lmap c $layoutCases {
	list $c [file exists [file join $cases $c README.md]] [file exists [file join $cases $c expected]] \
	    [expr {[llength [::zosdlab::spec::tsv [file join $cases $c edits.tsv]]] in {1 2}}]
    }
} -result {{mirror_grouped 1 1 1} {mirror_run2 1 1 1} {pair_side 1 1 1}}

test layout-1.1 {each case keeps all but one or two of the reference script's lines} -body {
    set ref [split [slurp $refScript] \n]
    lmap c $layoutCases {
	set lines [split [slurp [ScriptOf $c]] \n]
	set gone [llength [lmap l $ref {if {$l in $lines} continue; set l}]]
	list $c [expr {$gone in {1 2} && [llength $lines] == [llength $ref]}]
    }
} -result {{mirror_grouped 1} {mirror_run2 1} {pair_side 1}}

test layout-1.2 {mirror_run2 is the smallest edit: two neighbouring units of one row swapped, nothing else} -body {
    set a [Script $refScript]
    set b [Script [ScriptOf mirror_run2]]
    set diff {}
    dict for {row units} $a {
	set i 0
	foreach u $units v [dict get $b $row] {
	    if {[dict get $u name] ne [dict get $v name]} {lappend diff [list $row $i [dict get $u name] [dict get $v name]]}
	    incr i
	}
    }
    # one row, two neighbours, each the other's unit
    lassign $diff p q
    list [llength $diff] [expr {[lindex $p 0] eq [lindex $q 0] && [lindex $q 1] == [lindex $p 1] + 1
	&& [lindex $p 2] eq [lindex $q 3] && [lindex $p 3] eq [lindex $q 2]}]
} -result {2 1}

test layout-1.3 {each planted fault of the layout script finds its text exactly once in the reference} -body {
    set ref [slurp $refScript]
    dict for {id f} $faults {
	lappend out $id [regexp -all -- "***=[string map {\\n \n \\t \t} [dict get $f find]]" $ref]
    }
    set out
} -result {pair_broken 1 cascode_bridge 1 cmfb_tap_open 1}

# ---------------------------------------------------------------------------
# the reference: its build, its area, and its matching against the hand count

test layout-2.1 {the reference builds with every device of ota.spice: a MOS a finger, a capacitor each} -body {
    Setup
    set n 0
    foreach l [split [slurp [file join $labDir ref [dict get $lab netlist]]] \n] {
	if {[regexp {^X\S+ .* sg13_hv_[np]mos .*\mng=(\d+) m=(\d+)} $l -> ng m]} {incr n [expr {$ng * $m}]}
	if {[regexp {^X\S+ .* cap_cmim .*\mm=(\d+)} $l -> m]} {incr n $m}
    }
    list [expr {[dict get $built ref devices] == $n}] [expr {$n > 100}]
} -result {1 1}

test layout-2.2 {Magic's bounding box: its sides at the outermost trunks (the script's x0, pitch and nets a side, 0.4 um wide)} -body {
    Setup
    set t [slurp $refScript]
    lassign [Read $t {^set T\(x0\)\s+([0-9.]+)} x0] x0
    lassign [Read $t {^set T\(tpitch\)\s+([0-9.]+)} tpitch] pitch
    lassign [Read $t {^set LEFT\s+\{([^\}]*)\}} LEFT] left
    lassign [Read $t {^set RIGHT\s+\{([^\}]*)\}} RIGHT] right
    lassign [Read $t {vwire metal4 \$x \$lo \$hi ([0-9.]+)} "the trunks' width"] w
    set marker [::zosdlab::checks::marker [file join [Dir ref build] stdout.txt] ZOSDLAB_BUILD_]
    lassign [lrange $marker 2 5] x1 y1 x2 y2
    list [Near $x1 [expr {-($x0 + ([llength $left] - 1) * $pitch) - $w / 2}] 1e-6] \
	[Near $x2 [expr {$x0 + ([llength $right] - 1) * $pitch + $w / 2}] 1e-6] \
	[Near [dict get $built ref bbox_um2] [expr {($x2 - $x1) * ($y2 - $y1)}] 1e-3]
} -result {1 1 1}

test layout-2.3 {KLayout's bounding box of the GDS agrees with Magic's within 1 %} -body {
    Setup
    set k [dict get [Result area ref] area_um2]
    set m [dict get $built ref bbox_um2]
    expr {abs($k - $m) / $m < 0.01}
} -result 1

test layout-2.4 {the reference passes every match row: offset, sides and run within spec.tsv's limits} -body {
    Setup
    set r [Result match ref]
    list [lsort [dict keys $matchRows]] [Misses $r] [dict get $r run]
} -result {{offset run sides} {} 1}

test layout-2.5 {the pair's centroids by hand (ota.tcl's patterns, pitch and row arithmetic) are match_check's: offset within 1e-4 um, sides equal} -body {
    Setup
    set h [Hand [Script $refScript]]
    set r [Result match ref]
    list [Near [dict get $h offset] [dict get $r offset] 1e-4] [expr {[dict get $h sides] == [dict get $r sides]}] \
	[Misses $h]
} -result {1 1 {}}

test layout-2.6 {the centroids' position by hand is the one match_check's note gives, within 1e-3 um, with 12 fingers a side} -body {
    Setup
    set h [dict get [Hand [Script $refScript]] pair]
    lassign [NotePair [dict get [Result match ref] -note]] na ax ay nb bx by
    list [dict get $h na] [dict get $h nb] [expr {$na == [dict get $h na] && $nb == [dict get $h nb]}] \
	[Near $ax [dict get $h ax] 1e-3] [Near $ay [dict get $h ay] 1e-3] \
	[Near $bx [dict get $h bx] 1e-3] [Near $by [dict get $h by] 1e-3]
} -result {12 12 1 1 1 1 1}

test layout-2.7 {the mirrors by hand: every row alternates, as match_check's run} -body {
    Setup
    set h [Hand [Script $refScript]]
    list [dict get $h run] [dict get $h long] [expr {[dict get $h run] == [dict get [Result match ref] run]}]
} -result {1 0 1}

# ---------------------------------------------------------------------------
# each case: match_check's figures are the hand count's and the expected file's, and
# the rows that miss by spec.tsv's limits are the ones it names

foreach c $layoutCases {
    test layout-3.$c "case $c: [string trim [lindex [split [slurp [file join $cases $c README.md]] \n] 0]]" -body {
	Setup
	set r [Result match $c]
	set h [Hand [Script [ScriptOf $c]]]
	set e [Expected $c]
	set same {}
	foreach {k tol} {offset 1e-4 sides 0 run 0} {
	    lappend same [expr {[Near [dict get $r $k] [dict get $e $k] $tol] && [Near [dict get $h $k] [dict get $e $k] $tol]}]
	}
	list $same [expr {[Misses $r] eq [lsort [dict get $e miss]] && [Misses $h] eq [Misses $r]}] \
	    [string match [dict get $e note] [dict get $r -note]]
    } -result {{1 1 1} 1 1}
}

test layout-3.1 {pair_side: the pair misses both its rows, the mirrors still pass} -body {
    Setup
    Misses [Result match pair_side]
} -result [lsort [lmap k {offset sides} {lindex [dict get $matchRows $k] 0}]]

test layout-3.2 {mirror_grouped: mirror_alt misses with a run of 2 or more, the pair still passes} -body {
    Setup
    set r [Result match mirror_grouped]
    list [Misses $r] [expr {[dict get $r run] >= 2}]
} -result [list [lindex [dict get $matchRows run] 0] 1]

test layout-3.3 {mirror_run2: just past the limit, one run one longer than max, the only run longer than one} -body {
    Setup
    set r [Result match mirror_run2]
    set h [Hand [Script [ScriptOf mirror_run2]]]
    list [Misses $r] [expr {[dict get $r run] == [lindex [dict get $matchRows run] 2] + 1}] [dict get $h long]
} -result [list [lindex [dict get $matchRows run] 0] 1 1]

test layout-3.4 {the cases keep the reference's devices and its pair centroid where they do not touch it} -body {
    Setup
    set p [dict get [Hand [Script $refScript]] pair]
    lmap c $layoutCases {
	lassign [NotePair [dict get [Result match $c] -note]] na ax ay nb bx by
	list $c [expr {[dict get $built $c devices] == [dict get $built ref devices]}] \
	    [expr {[Near $ay [dict get $p ay] 1e-3] && [Near $by [dict get $p by] 1e-3]}]
    }
} -result {{mirror_grouped 1 1} {mirror_run2 1 1} {pair_side 1 1}}

# ---------------------------------------------------------------------------
# planted faults of the layout script: built and matched (no DRC, no LVS here;
# tests/tool/faults.test runs `zosdlab faults`, which runs LVS on the lvs ones)

test layout-4.1 {pair_broken misses the pair's match rows, as the hand count of its script, and keeps the mirrors} -body {
    Setup
    set r [Result match pair_broken]
    set h [Hand [Script [file join $W pair_broken src $script]]]
    list [Misses $r] [expr {[Misses $h] eq [Misses $r]}] [Near [dict get $h offset] [dict get $r offset] 1e-4] \
	[expr {[dict get $h sides] == [dict get $r sides]}] [dict get $r run]
} -result [list [lsort [lmap k {offset sides} {lindex [dict get $matchRows $k] 0}]] 1 1 1 1]

test layout-4.2 {the LVS faults build with every device and leave the match rows passing: only LVS can catch them} -body {
    Setup
    lmap id {cascode_bridge cmfb_tap_open} {
	list $id [expr {[dict get $built $id devices] == [dict get $built ref devices]}] [Misses [Result match $id]]
    }
} -result {{cascode_bridge 1 {}} {cmfb_tap_open 1 {}}}

# The run folders (GDS, match.txt) stay for a look only when a test failed.
if {$::tcltest::numTests(Failed) == 0} {file delete -force [tmpdir]}
tcltest::cleanupTests
