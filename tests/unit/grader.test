# grader.test --
#
#	The grader's own arithmetic: units, the verdict at and just past every row's limit
#	(each lab's tests/limits.tsv, each side and kind), the worst of Monte Carlo samples
#	per sense, the score and exit code at their boundaries, and the pool's progress and
#	tally.

source [file join [file dirname [file normalize [info script]]] .. helpers.tcl]

# every row of every lab, built or not: a limit cannot move without its case
set rows {}
foreach l [::zosdlab::spec::labs] {
    foreach r [::zosdlab::spec::rows [::zosdlab::spec::lab [dict get $l n]]] {
	lappend rows [dict set r lab [dict get $l n]]
    }
}
# each lab's cases, found by name beside its spec
set cases {}
foreach l [::zosdlab::spec::labs] {
    foreach c [::zosdlab::spec::tsv [file join [dict get $l path] tests limits.tsv]] {
	lappend cases [dict set c lab [dict get $l n]]
    }
}

test grader-1.0 {units scale SI values} -body {
    list [::zosdlab::spec::toUnit 2500 kohm] [::zosdlab::spec::toUnit 1.5e-12 pF] \
	[::zosdlab::spec::toUnit 3e-8 ns] [::zosdlab::spec::toUnit -71 dBc]
} -result {2.5 1.5 30.0 -71.0}

test grader-1.1 {an unknown unit is an error} -body {
    ::zosdlab::spec::toUnit 1 furlong
} -returnCodes error -result {unknown unit 'furlong'}

test grader-1.2 {no result, text or NaN never passes} -body {
    lmap v {"" - abc NaN nan} {::zosdlab::spec::verdict max 1 $v}
} -result {miss miss miss miss miss}

test grader-1.3 {the worst sample: the largest of a max row, the smallest of a min row, the nearest a bound of a range row} -body {
    list [::zosdlab::spec::worst max 2 {3 1 2}] [::zosdlab::spec::worst min 2 {3 1 2}] \
	[::zosdlab::spec::worst range 0..10 {3 9.5 1}] [::zosdlab::spec::worst range 0..10 {3 0.2 9.7}]
} -result {3 1 9.5 0.2}

test grader-1.4 {a range row: both bounds pass, just past either misses; a bad range is an error} -body {
    list [lmap v {0.85 1.16 0.8499 1.1601 1.0} {::zosdlab::spec::verdict range 0.85..1.16 $v}] \
	[::zosdlab::table::limit range 0.85..1.16] [::zosdlab::table::limit min 0.85 ] [::zosdlab::table::limit max 3] \
	[catch {::zosdlab::spec::verdict range 2..1 1.5}] [catch {::zosdlab::spec::verdict range 1 1}] \
	[catch {::zosdlab::spec::verdict between 1 1}]
} -result {{pass pass miss miss pass} {in 0.8500..1.160} {>= 0.8500} {<= 3} 1 1 1}

# The bounds a row's cases must test: a min and a max row one each, a range row both.
proc sides {sense} {expr {$sense eq "range" ? {min max} : $sense}}

test grader-2.0 {every row of every lab has a case at each of its bounds and one just past it, and no case is stale} -body {
    set bad {}
    set byname [dict create]
    foreach c $cases {dict set byname [dict get $c lab]/[dict get $c row]/[dict get $c side] $c}
    foreach r $rows {
	foreach side [sides [dict get $r sense]] {
	    set k [dict get $r lab]/[dict get $r row]/$side
	    if {![dict exists $byname $k]} {lappend bad "$k: no case"; continue}
	    set c [dict get $byname $k]
	    foreach f {sense limit unit} {
		if {[dict get $c $f] != [dict get $r $f] && [dict get $c $f] ne [dict get $r $f]} {
		    lappend bad "$k: case $f [dict get $c $f], spec [dict get $r $f]"
		}
	    }
	    dict unset byname $k
	}
    }
    concat $bad [lmap k [dict keys $byname] {set x "$k: a case of no row"}]
} -result {}

foreach c $cases {
    set row [dict get $c lab]/[dict get $c row]/[dict get $c side]
    test grader-2.$row "$row: its bound passes and scores 1, just past it misses and scores 0" -body {
	set s [dict get $c sense]
	set lim [dict get $c limit]
	set bound [lindex [::zosdlab::spec::bounds $s $lim] [expr {[dict get $c side] eq "max"}]]
	set at [dict get $c at]
	set past [dict get $c past]
	# "just past": on the failing side, and close (1 % of the bound, or one count)
	set gap [expr {[dict get $c side] eq "max" ? $past - $bound : $bound - $past}]
	set near [expr {[dict get $c unit] eq "count" ? $gap <= 1 : $gap <= 0.01 * max(abs($bound), 1e-9)}]
	set va [::zosdlab::spec::verdict $s $lim $at]
	set vp [::zosdlab::spec::verdict $s $lim $past]
	list [expr {$at == $bound}] [expr {$gap > 0}] $near $va [::zosdlab::table::score $va] $vp [::zosdlab::table::score $vp]
    } -result {1 1 1 pass 1.0 miss 0.0}
}

test grader-2.0.1 {a case just past on the passing side, or too far past, is caught by the checks above} -body {
    # a range row's case whose `past` lies inside the range: not past at all
    set c {sense range limit 1..2 side max at 2 past 1.99 unit V}
    set bound [lindex [::zosdlab::spec::bounds range 1..2] 1]
    list [expr {[dict get $c past] - $bound > 0}] [::zosdlab::spec::verdict range 1..2 [dict get $c past]] \
	[expr {(2.1 - $bound) <= 0.01 * $bound}]
} -result {0 pass 0}

test grader-2.1 {a row with no check prints unmet only when UNMET.md lists it, else it misses} -body {
    set r {row sndr_peak quantity q sense min limit 80 unit dB kind binding brief 80 hint h check - bench - result -}
    lmap l [::zosdlab::check::unbuilt 5 [list $r [dict replace $r row not_listed]]] {
	list [dict get $l row] [dict get $l status] [dict get $l message]
    }
} -result {{sndr_peak unmet {q: h}} {not_listed miss {q: h}}}

# the table: every gating row weighs the same, its score shared among its lines
proc line {row sense limit measured {kind lab} {status ""} {corner tt}} {
    if {$status eq ""} {set status [::zosdlab::spec::verdict $sense $limit $measured]}
    dict create row $row stage pre corner $corner measured $measured unit V/V limit $limit sense $sense \
	kind $kind status $status message ""
}

proc printed {lines {caveat ""}} {
    set ::zosdlab::out [open [file join [tmpdir] table.txt] w]
    set t [::zosdlab::table::print heading {} $lines $caveat]
    close $::zosdlab::out
    set ::zosdlab::out stdout
    list $t [slurp [file join [tmpdir] table.txt]]
}

# The score rules, case by case (tests/cases/score/expected.tsv): lines as row:status
# (a row's lines at corners c1, c2, ...), the rows' scores and the total score.
set scoreCases [::zosdlab::spec::tsv [file join $::T(root) tests cases score expected.tsv]]
foreach c $scoreCases {
    test grader-3.[dict get $c case] "score rule: [dict get $c why]" -body {
	set ls {}
	set k 0
	foreach item [dict get $c lines] {
	    lassign [split $item :] r st kind
	    if {$kind eq ""} {set kind lab}
	    lappend ls [line $r min 1 [expr {$st eq "pass" ? 1 : ($st eq "miss" ? 0.5 : "-")}] $kind $st c[incr k]]
	}
	set t [::zosdlab::table::tally $ls]
	set rows [lmap {r d} [dict get $t rows] {
	    if {[dict get $d lines] == 0} continue
	    list $r [format %.4g [dict get $d score]]
	}]
	list [join $rows] [format %.2f [dict get $t total score]]
    } -result [list [dict get $c rows] [format %.2f [dict get $c total]]]
}

test grader-3.0 {every score case file line is used; a row's line shares add up to its score} -body {
    set ls [list [line a min 1 1] [line a min 1 0.5] [line a min 1 1] [line b max 2 1]]
    set t [::zosdlab::table::tally $ls]
    set shares [lmap l [dict get $t lines] {dict get $l score}]
    list [llength $scoreCases] [format %.4f [::tcl::mathop::+ {*}[lrange $shares 0 2]]] [lindex $shares 3]
} -result [list [llength $scoreCases] 0.6667 1.0]

test grader-3.10 {the summary gives each row at its worst line with its margin; the total counts rows met} -body {
    lassign [printed [list [line a min 0.99 1.2] [line a min 0.99 1.0 lab "" ss] [line b max 2 2.5]]] t txt
    list [regexp -line {^a\s+lab\s+pre ss\s+1\s+V/V\s+>= 0.9900\s+0.01000\s+2/2\s+1.000$} $txt] \
	[regexp -line {^b\s+lab\s+pre tt\s+2.500\s+V/V\s+<= 2\s+-0.5000\s+0/1\s+0.000$} $txt] \
	[regexp {total: 2 of 3 lines pass, 1 of 2 rows met, score 50.0 %} $txt] [dict get $t missed]
} -result {1 1 1 1}

test grader-3.11 {stretch and unmet lines gate nothing; an unmet binding row says the total is not a sign-off} -body {
    lassign [printed [list [line a min 1 0 stretch] [line b min 1 - binding unmet] [line c max 2 1]]] t txt
    list [dict get $t rows] [dict get $t missed] [dict get $t unmet] \
	[regexp {total: 1 of 1 lines pass, 1 of 1 rows met, score 100.0 %; 1 row not built yet \(UNMET.md\); not a sign-off: 1 binding row unmet} $txt]
} -result {1 0 1 1}

test grader-3.11.1 {the caller's caveat (fewer corners, no layout) and unmet binding rows: one "not a sign-off" with both} -body {
    lassign [printed [list [line b min 1 - binding unmet] [line c max 2 1]] "not a sign-off: 2 of the spec's 7 corners, no layout (--post)"] t txt
    regexp -line {^total: 1 of 1 lines pass, 1 of 1 rows met, score 100.0 %; 1 row not built yet \(UNMET.md\); not a sign-off: 2 of the spec's 7 corners, no layout \(--post\), 1 binding row unmet$} $txt
} -result 1

test grader-3.12 {an error line is counted as an error and scores nothing} -body {
    lassign [printed [list [line a max 2 - lab error]]] t txt
    list [dict get $t errors] [dict get $t passed] [format %.1f [dict get $t score]]
} -result {1 0 0.0}

test grader-3.13 {a limit revised from the brief prints the brief's figure beside it} -body {
    set l [dict merge [line a min 60 61] {brief 65}]
    lassign [printed [list $l [dict merge [line b max 2 1] {brief 2}]]] t txt
    list [regexp -line {^a .* >= 60 \(brief 65\)\s+pass} $txt] [regexp {brief 2} $txt] \
	[lmap x [tablelines $txt] {dict get $x limit}]
} -result {1 0 {60 2}}

test grader-4.0 {the pool runs jobs in parallel folders and sums their CPU time} -body {
    set jobs {}
    foreach i {1 2 3} {
	lappend jobs [dict create id j$i dir [file join [tmpdir] pool j$i] label "job $i" \
	    cmd [list sh -c "echo \$X > out; i=0; while \[ \$i -lt 20000 \]; do i=\$((i+1)); done; exit $i"] env {X 7}]
    }
    set r [::zosdlab::pool::run $jobs]
    list [lmap {k v} $r {dict get $v rc}] [slurp [file join [tmpdir] pool j2 out]] \
	[expr {[dict get $r j1 cpu] > 0}] [dict get $::zosdlab::pool::stats runs]
} -result {{1 2 3} {7
} 1 3}

# A check's steps start as what they need is made: after each job the pool asks -done for the
# jobs that may start now. Each such job runs once, after the job that let it; its result comes
# with the others'; an error of -done comes out of run once the running jobs end (no hang).
proc poolJob {id {rc 0}} {
    dict create id $id dir [file join [tmpdir] pool2 $id] cmd [list sh -c "date +%s%N > t; exit $rc"]
}
proc poolNext {id rc} {
    lappend ::poolSeen $id
    switch -- $id {
	a {list [poolJob c] [poolJob d 4]}
	c {list [poolJob e]}
	default {list}
    }
}
test grader-4.1 {the pool starts the jobs -done gives after the job that let them, and returns every result} -body {
    set ::poolSeen {}
    set r [::zosdlab::pool::run [list [poolJob a] [poolJob b 2]] -done poolNext]
    set t [lmap id {a c e} {slurp [file join [tmpdir] pool2 $id t]}]
    list [dict keys $r] [lmap {k v} $r {dict get $v rc}] [lsort $::poolSeen] \
	[expr {[lindex $t 0] <= [lindex $t 1] && [lindex $t 1] <= [lindex $t 2]}]
} -result {{a b c d e} {0 2 0 4 0} {a b c d e} 1}

test grader-4.2 {an error of -done comes out of the pool's run after the running jobs end} -body {
    set n [dict get $::zosdlab::pool::stats runs]
    list [catch {::zosdlab::pool::run [list [poolJob x] [poolJob y]] -done {apply {{id rc} {error "no next for $id"}}}} msg] \
	[string match {no next for [xy]} $msg] [expr {[dict get $::zosdlab::pool::stats runs] - $n}]
} -result {1 1 2}

cleanupTests
