# spec.test --
#
#	The project's spec data against the written specification in ../shared/spec:
#	corners and their RC pairs, planted faults, binding limits (a limit may differ by a
#	factor of 2 at most, with the brief's figure kept beside it), and UNMET.md. The labs
#	are the project's (labs/, projectLabs): the test vehicle under tests/labs is no lab of
#	the course, and neither the written spec nor docs/spec.md knows it.

source [file join [file dirname [file normalize [info script]]] .. helpers.tcl]

set shared [file join [file dirname $::T(root)] shared spec]

test spec-1.0 {the written spec is beside the project} -body {
    lmap f {rows.tsv corners.tsv faults.tsv} {file exists [file join $shared $f]}
} -result {1 1 1}

test spec-1.1 {corners and their RC pairs are the written spec's, in order} -body {
    set ours [::zosdlab::spec::tsv [file join $::T(root) labs corners.tsv]]
    set theirs [::zosdlab::spec::tsv [file join $shared corners.tsv]]
    expr {$ours eq $theirs ? "same" : "ours: $ours\ntheirs: $theirs"}
} -result same

test spec-1.2 {every corner names a section the kit has, in each corner library of the kit table} -body {
    set lib [::zosdlab::kit::path models]
    set missing {}
    foreach c [::zosdlab::spec::tsv [file join $::T(root) labs corners.tsv]] {
	foreach l [::zosdlab::spec::tsv [file join $::T(root) kit ihp-sg13g2 libs.tsv]] {
	    set file [dict get $l file]
	    set key [dict get $l section]
	    set text [slurp [file join $lib $file]]
	    foreach s [list [dict get $c $key] [dict get $c $key]_mismatch] {
		if {![regexp -nocase "\\.lib\\s+$s\\s" $text]} {lappend missing $file:$s}
	    }
	}
    }
    set missing
} -result {}

# The written spec calls the family of check that catches a fault its `stage`; here
# stage is pre or post only, and the faults' column is `check`.
proc written {f} {
    set out {}
    dict for {k v} $f {dict set out [expr {$k eq "stage" ? "check" : $k}] $v}
    return $out
}

test spec-1.3 {planted faults are the written spec's (its column stage is our check)} -body {
    set ours [::zosdlab::spec::tsv [file join $::T(root) labs faults.tsv]]
    set theirs [lmap f [::zosdlab::spec::tsv [file join $shared faults.tsv]] {written $f}]
    expr {$ours eq $theirs ? "same" : "differ"}
} -result same

test spec-1.3.1 {a fault's check is a family that some kind of check catches, or pattern (room for lab 7)} -body {
    set families [lmap k [::zosdlab::checks::kinds] {set ::zosdlab::check::${k}::family}]
    lsort -unique [lmap f [::zosdlab::spec::tsv [file join $::T(root) labs faults.tsv]] {
	if {[dict get $f check] in $families} continue
	dict get $f check
    }]
} -result pattern

test spec-1.4 {a lab fault that shares an id with the written spec keeps its lab and check} -body {
    set theirs [dict create]
    foreach f [::zosdlab::spec::tsv [file join $shared faults.tsv]] {dict set theirs [dict get $f id] [written $f]}
    set bad {}
    foreach l [projectLabs] {
	set p [file join [dict get $l path] faults.tsv]
	if {![file exists $p]} continue
	foreach f [::zosdlab::spec::tsv $p] {
	    set id [dict get $f id]
	    if {![dict exists $theirs $id]} continue
	    if {[dict get $theirs $id lab] ne [dict get $l n] || [dict get $theirs $id check] ne [dict get $f check]} {
		lappend bad $id
	    }
	}
    }
    set bad
} -result {}

# A limit may differ from the written one by a factor of 2 at most on the linear quantity:
# 6.02 dB on an amplitude, 3.01 dB on a power (SNDR, THD, dynamic range), 10 degrees of
# phase margin as the mission allows.
proc allowed {unit quantity} {
    switch -- $unit {
	dB - dBc {
	    foreach p {*SNDR* *SNR* *THD* {*dynamic range*}} {
		if {[string match -nocase $p $quantity]} {return 3.01}
	    }
	    return 6.02
	}
	deg {return 10}
	default {return 2.0}
    }
}

# Problems of one of our rows against the written row: sense, unit, a limit past the
# allowed revision, a revised limit without the written figure in brief, the kind.
proc against {r s} {
    set name [dict get $s row]
    set bad {}
    foreach k {sense unit kind} {
	if {[dict get $r $k] ne [dict get $s $k]} {lappend bad "$name: $k [dict get $r $k], written [dict get $s $k]"}
    }
    set a [dict get $r limit]
    set b [dict get $s limit]
    if {![string is double -strict $a]} {return [lappend bad "$name: limit '$a' is not a number"]}
    if {![string is double -strict $b]} {return $bad}
    if {$a != $b} {
	set tol [allowed [dict get $s unit] [dict get $s quantity]]
	set off [expr {$tol == 2.0 ? max(double($a)/$b, double($b)/$a) : abs($a - $b)}]
	if {$off > $tol + 1e-9} {lappend bad "$name: limit $a is past the allowed revision of $b"}
    }
    if {[dict get $r brief] ne "-" && [dict get $r brief] != $b} {
	lappend bad "$name: brief [dict get $r brief], written $b"
    }
    if {$a != $b && [dict get $r brief] eq "-"} {lappend bad "$name: revised, but the brief column does not hold $b"}
    return $bad
}

# Every lab's rows, as {lab-number row-dict} pairs.
proc allrows {} {
    set out {}
    foreach l [projectLabs] {
	foreach r [::zosdlab::spec::rows [::zosdlab::spec::lab [dict get $l n]]] {
	    lappend out [dict get $l n] $r
	}
    }
    return $out
}

# The lab names the written spec's "settle" int_settle: its own settle row is the sampler's.
proc ourname {name} {expr {$name eq "settle" ? "int_settle" : $name}}

test spec-1.5 {every binding and stretch row of the written spec is in its lab's spec, within its allowed revision} -body {
    set bad {}
    foreach s [::zosdlab::spec::tsv [file join $shared rows.tsv]] {
	set ours {}
	foreach {n r} [allrows] {
	    if {$n == [dict get $s lab] && [dict get $r row] eq [ourname [dict get $s row]]} {set ours $r}
	}
	if {$ours eq ""} {lappend bad "[dict get $s lab]/[dict get $s row]: missing"; continue}
	lappend bad {*}[against $ours $s]
    }
    set bad
} -result {}

test spec-1.5.1 {a binding or stretch row of any lab is one of the written spec's, held to it} -body {
    set written [dict create]
    foreach s [::zosdlab::spec::tsv [file join $shared rows.tsv]] {dict set written [ourname [dict get $s row]] $s}
    set bad {}
    foreach {n r} [allrows] {
	if {[dict get $r kind] eq "lab"} continue
	if {![dict exists $written [dict get $r row]]} {lappend bad "$n/[dict get $r row]: kind [dict get $r kind], not a row of rows.tsv"; continue}
	lappend bad {*}[against $r [dict get $written [dict get $r row]]]
    }
    set bad
} -result {}

test spec-1.5.2 {the allowed revision: a factor of 2, 6.02 dB on an amplitude, 3.01 dB on a power, 10 degrees} -body {
    set g {row g quantity {OTA DC gain} sense min limit 65 unit dB kind binding brief 65}
    set d {row dr quantity {modulator dynamic range} sense min limit 90 unit dB kind stretch brief 90}
    set p {row pm quantity {phase margin} sense min limit 60 unit deg kind binding brief 60}
    set i {row i quantity {current} sense max limit 60 unit uA kind binding brief 60}
    list [against [dict replace $g limit 58.98] $g] [llength [against [dict replace $g limit 58.97] $g]] \
	[against [dict replace $d limit 87] $d] [llength [against [dict replace $d limit 86.98] $d]] \
	[against [dict replace $p limit 50] $p] [llength [against [dict replace $p limit 49.9] $p]] \
	[against [dict replace $i limit 120] $i] [llength [against [dict replace $i limit 121] $i]] \
	[llength [against [dict replace $i limit 59 brief -] $i]] [llength [against [dict replace $i sense min] $i]]
} -result {{} 1 {} 1 {} 1 {} 1 1 1}

test spec-1.6 {UNMET.md lists exactly the rows that no check measures yet} -body {
    set notbuilt {}
    foreach {n r} [allrows] {
	if {[dict get $r check] eq "-"} {lappend notbuilt $n/[dict get $r row]}
    }
    set unmet [::zosdlab::spec::unmet]
    list [lmap x $notbuilt {if {$x in $unmet} continue; set x}] [lmap x $unmet {if {$x in $notbuilt} continue; set x}]
} -result {{} {}}

test spec-1.7 {every row: a sense and its limit, a unit the grader scales, a kind, stages, a check that is registered, known conditions} -body {
    set bad {}
    set kinds [::zosdlab::checks::kinds]
    foreach {n r} [allrows] {
	set name $n/[dict get $r row]
	if {[catch {::zosdlab::spec::bounds [dict get $r sense] [dict get $r limit]} e]} {lappend bad "$name: $e"}
	if {[catch {::zosdlab::spec::toUnit 1 [dict get $r unit]}]} {lappend bad "$name: unit [dict get $r unit]"}
	if {[dict get $r kind] ni {lab binding stretch}} {lappend bad "$name: kind"}
	if {[dict get $r stages] ni {pre post pre,post}} {lappend bad "$name: stages"}
	if {[dict get $r check] ni [list - {*}$kinds]} {lappend bad "$name: check [dict get $r check] is no kind of check"}
	if {([dict get $r check] eq "-") != ([dict get $r result] eq "-")} {lappend bad "$name: check and result"}
	if {([dict get $r check] eq "ngspice") != ([dict get $r bench] ne "-")} {lappend bad "$name: a bench is an ngspice row's, and only its"}
	if {[dict get $r check] in $kinds && [set ::zosdlab::check::[dict get $r check]::gives] ne ""} {lappend bad "$name: [dict get $r check] measures no row"}
	if {[catch {::zosdlab::spec::conditions [dict get $r conditions]} e]} {lappend bad "$name: $e"; continue}
	# a statistic of the Monte Carlo samples (mean(x), sigma(x)) needs samples of its own
	set c [::zosdlab::spec::conditions [dict get $r conditions]]
	if {[lindex [::zosdlab::spec::statistic [dict get $r result]] 0] ne ""
		&& (![dict exists $c mc] || [dict get $c mc] < 2)} {lappend bad "$name: a statistic row sets mc=2 or more"}
    }
    set bad
} -result {}

test spec-1.8 {a row name is unique in its lab} -body {
    set seen {}
    set bad {}
    foreach {n r} [allrows] {
	if {"$n/[dict get $r row]" in $seen} {lappend bad $n/[dict get $r row]}
	lappend seen $n/[dict get $r row]
    }
    set bad
} -result {}

test spec-2.0 {every lab folder has lab.tsv, spec.tsv and a README whose hand analysis names every row} -body {
    set bad {}
    foreach l [projectLabs] {
	set dir [dict get $l path]
	foreach f {lab.tsv spec.tsv README.md} {
	    if {![file exists [file join $dir $f]]} {lappend bad "[dict get $l dir]/$f"}
	}
	if {![file exists [file join $dir README.md]]} continue
	set readme [slurp [file join $dir README.md]]
	foreach r [::zosdlab::spec::rows [::zosdlab::spec::lab [dict get $l n]]] {
	    if {[string first "**[dict get $r row]**" $readme] < 0} {lappend bad "[dict get $l dir]: README says nothing of **[dict get $r row]**"}
	}
    }
    set bad
} -result {}

test spec-2.1 {a built lab has its reference, stub and benches; a lab not built has no stub to fetch} -body {
    lmap l [projectLabs] {
	set dir [dict get $l path]
	list [dict get $l n] [expr {[dict get $l state] ne $::zosdlab::spec::notbuilt}] \
	    [file isdirectory [file join $dir ref]] [file isdirectory [file join $dir stub]]
    }
} -result {{1 1 1 1} {2 1 1 1} {3 0 0 0} {4 0 0 0} {5 1 1 1} {6 0 0 0} {7 0 0 0}}

test spec-2.1.1 {every lab.tsv names title, state, top, pins, netlist; a built lab uses only blocks of other built labs' references} -body {
    set bad {}
    foreach l [projectLabs] {
	set lab [::zosdlab::spec::lab [dict get $l n]]
	foreach k {title state top pins netlist layout post_corners uses conditions} {
	    if {![dict exists $lab $k]} {lappend bad "[dict get $l n]: no $k"}
	}
	if {[dict get $lab state] ni [list $::zosdlab::spec::notbuilt spine built]} {lappend bad "[dict get $l n]: state [dict get $lab state]"}
	if {[dict get $lab state] eq $::zosdlab::spec::notbuilt || [dict get $lab uses] eq "-"} continue
	foreach u [dict get $lab uses] {
	    if {[catch {::zosdlab::check::netlist::provider $u [dict get $l n]} other]} {
		lappend bad "[dict get $l n]: uses $u: $other"
	    } elseif {[dict get $other n] ni [lmap p [projectLabs] {dict get $p n}]} {
		lappend bad "[dict get $l n]: uses $u of lab [dict get $other n], not a lab of labs/"
	    }
	}
    }
    set bad
} -result {}

test spec-2.2 {conditions: key=value pairs of labs/conditions.tsv, a number or a sweep} -body {
    list [::zosdlab::spec::conditions -] [::zosdlab::spec::conditions vdd=1.5] \
	[::zosdlab::spec::conditions level=-120:0:5,fin=3.9] \
	[catch {::zosdlab::spec::conditions volts=1}] [catch {::zosdlab::spec::conditions vdd=low}] \
	[catch {::zosdlab::spec::conditions vdd=1:2}] [catch {::zosdlab::spec::conditions vdd}]
} -result {{} {vdd 1.5} {level {-120 0 5} fin 3.9} 1 1 1 1}

test spec-2.3 {docs/spec.md's summary holds every row with its sense, limit and unit, and nothing else} -body {
    set table {}
    foreach line [split [slurp [file join $::T(root) docs spec.md]] \n] {
	# a range row's limit reads "in lo..hi"
	if {[regexp {^\|\s*(\d)\s*\|\s*`([a-z_0-9]+)`\s*\|\s*(\S+)\s*\|\s*(>=|<=|in)\s*(\S+)\s+(\S+)\s*\|} $line -> n row kind s lim unit]} {
	    lappend table $n/$row [list $kind [dict get {>= min <= max in range} $s] $lim $unit]
	}
    }
    set bad {}
    foreach {n r} [allrows] {
	set k $n/[dict get $r row]
	set want [list [dict get $r kind] [dict get $r sense] [dict get $r limit] [dict get $r unit]]
	if {![dict exists $table $k]} {lappend bad "$k: not in docs/spec.md"; continue}
	set got [dict get $table $k]
	set same [expr {[lindex $got 1] eq "range" ? [lindex $got 2] eq [lindex $want 2] : [lindex $got 2] == [lindex $want 2]}]
	if {[lrange $got 0 1] ne [lrange $want 0 1] || !$same || [lindex $got 3] ne [lindex $want 3]} {
	    lappend bad "$k: docs/spec.md $got, spec.tsv $want"
	}
	dict unset table $k
    }
    concat $bad [lmap k [dict keys $table] {set x "$k: in docs/spec.md only"}]
} -result {}

cleanupTests
