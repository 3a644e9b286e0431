# layout.test --
#
#	Lab 5's layout (ref/integ.tcl: lab 2's OTA and two of lab 1's compensated switches placed
#	as cells, the capacitor array, the strip of S2, S4 and the DAC) through the registry's
#	procedures, without DRC, LVS or a post-layout simulation (ref.test runs those): the
#	reference builds with the devices of integ.spice and of the used blocks; KLayout's
#	bounding box of its GDS agrees with Magic's; the capacitor array's check (the match
#	kind, lib/flow/match_check.py, on match.tsv's groups) agrees with a hand count of the
#	units' centres made here from integ.tcl's own numbers (its pitch, its corner and its
#	pattern PAT), for the reference and for an edit of it just past cap_dummies' limit: one
#	dummy left out (cap_dummies 1). The offset and sides figures' cases just past their
#	limits are the match kind's fixtures (tests/tool/match.test: cap_offset_out, cap_heavy):
#	an edit of PAT here would also move the script's fixed bottom-plate drops and short nets. Magic builds, then the match and area checks, run in two waves
#	through the project's pool (ZOSDLAB_JOBS, 2 unless set).

source [file join [file dirname [file normalize [info script]]] .. .. .. tests helpers.tcl]

if {![info exists ::env(ZOSDLAB_JOBS)]} {set ::env(ZOSDLAB_JOBS) 2}
set lab [::zosdlab::spec::lab 5]
set labDir [dict get $lab dir]
set top [dict get $lab top]
set script [dict get $lab layout]
set refScript [file join $labDir ref $script]
set W [file join [tmpdir] layout]
# the edits just past the array's limits (faults::edit's form: one literal find, its replacement)
set edits {
    dummy_gone {id dummy_gone file integ.tcl find "foreach r \{0 1 2 3\} \{unit_at -1 \$r ; unit_at 3 \$r\}"
	replace "foreach r \{0 1 2 3\} \{if \{\$r != 1\} \{unit_at -1 \$r\} ; unit_at 3 \$r\}"}
}
# the rows the match kind grades, by the figure each reads: {row sense limit}, from spec.tsv
set matchRows [dict create]
foreach r [::zosdlab::spec::rows $lab] {
    if {[dict get $r check] ne "match"} continue
    dict set matchRows [dict get $r result] [list [dict get $r row] [dict get $r sense] [dict get $r limit]]
}

# ---------------------------------------------------------------------------
# the hand count: the array's units from the script's numbers, the groups of match.tsv on them

proc Read {text re what} {
    set all [regexp -all -inline -line -- $re $text]
    set n [expr {[llength $all] / ([lindex [regexp -about -- $re] 0] + 1)}]
    if {$n != 1} {error "hand count: $what is on $n lines of the script, not one ($re)"}
    lrange $all 1 end
}

# Units PATH --
#	The array's units: a list of {x y net} (the unit's bottom-plate net, "-" for a dummy), from
#	the script's A(pitch), A(h5), A(xd), A(ytop), the pattern PAT (columns of rows) and BOTNET,
#	the dummy positions its two loops place; ucx and ucy as the script defines them.
proc Units {path} {
    set t [slurp $path]
    foreach k {pitch h5 xd ytop} {lassign [Read $t "^set A\\($k\\)\\s+(\[-0-9.\]+)" "A($k)"] ::A($k)}
    lassign [Read $t {^set PAT \{\n((?:\s+\{[^\}]*\}\n)+)\}} PAT] pat
    set pat [string trim $pat]
    lassign [Read $t {^set BOTNET \{([^\}]*)\}} BOTNET] botnet
    set ncol [llength $pat]
    set nrow [llength [lindex $pat 0]]
    set out {}
    for {set c 0} {$c < $ncol} {incr c} {
	for {set r 0} {$r < $nrow} {incr r} {
	    lappend out [list [X $c] [Y $r] [dict get $botnet [lindex $pat $c $r]]]
	}
    }
    # the dummies: the script's own loops, read literally (a case may drop one)
    lassign [Read $t {^foreach r \{0 1 2 3\} \{(.*)\}$} "the side dummies"] side
    lassign [Read $t {^foreach c \{0 1 2\} \{(.*)\}$} "the top and bottom dummies"] ends
    foreach r {0 1 2 3} {
	if {[string match {if \{$r != 1\}*} $side] && $r == 1} {
	    lappend out [list [X 3] [Y $r] -]
	    continue
	}
	lappend out [list [X -1] [Y $r] -] [list [X 3] [Y $r] -]
    }
    foreach c {0 1 2} {lappend out [list [X $c] [Y -1] -] [list [X $c] [Y 4] -]}
    return $out
}
proc X {c} {expr {$::A(xd) + ($c + 1) * $::A(pitch) + $::A(h5)}}
proc Y {r} {expr {$::A(ytop) - (4 - $r) * $::A(pitch) - $::A(h5)}}

proc Mean {us} {
    set sx 0.0
    set sy 0.0
    foreach u $us {
	set sx [expr {$sx + [lindex $u 0]}]
	set sy [expr {$sy + [lindex $u 1]}]
    }
    list [expr {$sx / [llength $us]}] [expr {$sy / [llength $us]}]
}
# Hand UNITS: offset (the largest centroid distance of cs, ci and Cs against Ci), sides (cs,
# ci) and dummies (active units missing a unit one pitch away on any side) by match.tsv's rules.
proc Hand {units} {
    set on {}
    foreach n {cbp cbn outp outn} {dict set on $n [lmap u $units {if {[lindex $u 2] ne $n} continue; set u}]}
    set offset 0.0
    set sides 0
    foreach {a b} [list [dict get $on cbp] [dict get $on cbn] [dict get $on outp] [dict get $on outn] \
	    [concat [dict get $on cbp] [dict get $on cbn]] [concat [dict get $on outp] [dict get $on outn]]] \
	    kind {centroid centroid ratio} {
	lassign [Mean $a] ax ay
	lassign [Mean $b] bx by
	set offset [expr {max($offset, hypot($ax - $bx, $ay - $by))}]
	if {$kind ne "centroid"} continue
	lassign [Mean [concat $a $b]] cx cy
	foreach i {0 1} c [list $cx $cy] {
	    foreach sign {-1 1} {
		set na [llength [lmap u $a {if {$sign * ([lindex $u $i] - $c) <= 1e-9} continue; set u}]]
		set nb [llength [lmap u $b {if {$sign * ([lindex $u $i] - $c) <= 1e-9} continue; set u}]]
		set sides [expr {max($sides, abs($na - $nb))}]
	    }
	}
    }
    set p $::A(pitch)
    set dummies 0
    foreach u $units {
	if {[lindex $u 2] eq "-"} continue
	lassign $u x y
	foreach {dx dy} [list $p 0 -$p 0 0 $p 0 -$p] {
	    set there [lmap v $units {
		if {abs([lindex $v 0] - $x - $dx) > 0.01 || abs([lindex $v 1] - $y - $dy) > 0.01} continue
		set v
	    }]
	    if {![llength $there]} {incr dummies; break}
	}
    }
    dict create offset $offset sides $sides dummies $dummies
}

# ---------------------------------------------------------------------------
# runs (a missing tool errors here, so every test below fails: never a skip)

set ::jobs {}
proc Job {id job} {lappend ::jobs [dict merge $job [dict create id $id label $id]]}
proc Wave {} {::zosdlab::pool::run $::jobs; set ::jobs {}}
proc Dir {name step} {file join $::W $name $step}
proc Ctx {name} {
    dict create lab [dict create top $::top dir $::labDir] have [dict create layout [dict get $::built $name]]
}
proc Step {name step} {dict create dir [Dir $name $step]}
proc Result {step name} {::zosdlab::check::${step}::result [Ctx $name] [Step $name $step]}
proc ScriptOf {name} {
    if {$name eq "ref"} {return $::refScript}
    file join $::W $name src $::script
}
proc Misses {r} {
    set out {}
    dict for {fig spec} $::matchRows {
	lassign $spec row sense limit
	if {![dict exists $r $fig] || [::zosdlab::spec::verdict $sense $limit [dict get $r $fig]] ne "pass"} {lappend out $row}
    }
    lsort $out
}

set names [list ref {*}[dict keys $edits]]
set setupError ""
if {[catch {
    dict for {id e} $edits {
	file mkdir [file join $W $id src]
	file copy $refScript [file join $W $id src]
	::zosdlab::faults::edit [file join $W $id src] $e
    }
    foreach name $names {
	set d [Dir $name build]
	file mkdir $d
	file copy -force [ScriptOf $name] [file join $d $script]
	Job $name.build [::zosdlab::check::build::scriptJob $script $top $d [::zosdlab::check::build::Uses $lab $d]]
    }
    Wave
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
proc Setup {} {
    if {$::setupError ne ""} {error "setup failed: $::setupError"}
}

test layout-1.1 {the reference builds with every device of integ.spice and of the used blocks' subcircuits} -body {
    Setup
    set u [::zosdlab::check::netlist::Used $lab {ota sw_comp}]
    set own [::zosdlab::netlist::clean [slurp [file join $labDir ref integ.spice]] integ.spice integ \
	[dict get $lab pins] [dict get $u names]]
    set all [join [list $own {*}[dict get $u texts]] ""]
    # a MOS counts each finger (the layouts draw single fingers), a capacitor each unit
    set n [::zosdlab::netlist::count $all integ]
    list [expr {[dict get $built ref devices] >= $n}] [expr {[dict get $built ref devices] > 250}]
} -result {1 1}

test layout-1.2 {KLayout's bounding box of the GDS agrees with Magic's within 1 %} -body {
    Setup
    set k [dict get [Result area ref] area_um2]
    set m [dict get $built ref bbox_um2]
    list [expr {abs($k - $m) / $m < 0.01}] [expr {$m > 28000}]
} -result {1 1}

test layout-2.1 {the reference's array by hand: 12 active units, every group on the array's centre, each with its dummies} -body {
    Setup
    set units [Units $refScript]
    set h [Hand $units]
    list [llength [lmap u $units {if {[lindex $u 2] eq "-"} continue; set u}]] \
	[llength [lmap u $units {if {[lindex $u 2] ne "-"} continue; set u}]] \
	[expr {[dict get $h offset] < 1e-9}] [dict get $h sides] [dict get $h dummies]
} -result {12 14 1 0 0}

test layout-2.2 {match_check agrees with the hand count on the reference and on each edit; the edits miss just past the limits} -body {
    Setup
    lmap name $names {
	set r [Result match $name]
	set h [Hand [Units [ScriptOf $name]]]
	set same [expr {abs([dict get $r offset] - [dict get $h offset]) < 1e-4
	    && [dict get $r sides] == [dict get $h sides] && [dict get $r dummies] == [dict get $h dummies]}]
	list $name $same [Misses $r]
    }
} -result {{ref 1 {}} {dummy_gone 1 cap_dummies}}

test layout-2.3 {the edit is just past the limit: one dummy gone gives 1, the centroids and sides untouched} -body {
    Setup
    set d [Result match dummy_gone]
    list [dict get $d dummies] [expr {[dict get $d offset] == 0}] [dict get $d sides]
} -result {1 1 0}

test layout-2.4 {the hand count fails for a reason: a group's units read from the wrong net give a centroid off} -body {
    Setup
    set units [lmap u [Units $refScript] {
	if {[lindex $u 2] eq "cbp"} {lset u 2 outp} elseif {[lindex $u 2] eq "outp"} {lset u 2 cbp}
	set u
    }]
    # Cs p now holds four units and Ci p two: the ratio's centroids stay, cs's and ci's sides move
    expr {[dict get [Hand $units] sides] > 0}
} -result 1

if {![info exists ::env(ZOSDLAB_KEEP)]} {file delete -force [tmpdir]}
cleanupTests
