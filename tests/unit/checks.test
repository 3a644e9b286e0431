# checks.test --
#
#	The registry of kinds of check and the check that runs them, with no tool: every
#	kind supplies the header's procedures; a check plans the producers its rows need,
#	in the flow's order; steps run in waves by what they need; a failed product blocks
#	what needs it and is said once above the table. Two kinds made here for the test
#	(a producer `toymake` and a measuring kind `toy`, both done inside the grader) run
#	through ::zosdlab::check::run on a throw-away lab folder, with nothing changed in lib/.

source [file join [file dirname [file normalize [info script]]] .. helpers.tcl]

set header [slurp [file join $::T(root) lib zosdlab checks.tcl]]

test checks-1.0 {every kind supplies gives, family, needs, steps, job and result, with the header's arguments} -body {
    set bad {}
    foreach k [::zosdlab::checks::kinds] {
	set ns ::zosdlab::check::$k
	foreach v {gives family} {
	    if {![info exists ${ns}::$v]} {lappend bad "$k: no variable $v"}
	}
	foreach {p args} {needs stage steps {ctx rows} job {ctx step} result {ctx step}} {
	    if {[info procs ${ns}::$p] eq ""} {lappend bad "$k: no proc $p"; continue}
	    if {[info args ${ns}::$p] ne $args} {lappend bad "$k: $p takes [info args ${ns}::$p], not $args"}
	}
    }
    set bad
} -result {}

test checks-1.1 {the registry is the files of checks/, and the header lists each kind} -body {
    set files [lsort [lmap f [glob -directory [file join $::T(root) lib zosdlab checks] *.tcl] {file rootname [file tail $f]}]]
    list [expr {$files eq [::zosdlab::checks::kinds]}] \
	[lmap k $files {if {[regexp -line "^#\\s+$k\\s" $header]} continue; set k}]
} -result {1 {}}

test checks-1.2 {each product has one producer; every product a kind needs is given by a kind} -body {
    set gives [lmap k [::zosdlab::checks::kinds] {
	set g [set ::zosdlab::check::${k}::gives]
	if {$g eq ""} continue
	set g
    }]
    set needed {}
    foreach k [::zosdlab::checks::kinds] {
	foreach s {pre post} {lappend needed {*}[::zosdlab::check::${k}::needs $s]}
    }
    list [lsort $gives] [expr {[llength $gives] == [llength [lsort -unique $gives]]}] \
	[lmap p [lsort -unique $needed] {if {$p in $gives} continue; set p}] \
	[catch {::zosdlab::checks::producer nothing} msg] $msg
} -result {{extracted layout netlist} 1 {} 1 {no kind of check gives 'nothing'}}

# A context for planning: the test vehicle's (lab 9) settings with rows made here.
proc row {name check bench {stages pre,post} {conditions -}} {
    dict create row $name check $check bench $bench stages $stages conditions $conditions result x \
	sense max limit 1 unit V kind lab brief - hint h quantity q
}
proc plan {rows opts} {
    set lab [dict merge [::zosdlab::spec::lab 9] [dict create rows $rows]]
    set ctx [dict create lab $lab corners [::zosdlab::spec::corners] src . root /R have {} \
	opts [dict merge {corners tt mc 0 post 0 long 0} $opts]]
    lmap s [::zosdlab::check::Plan $ctx $rows] {list [dict get $s id] [dict get $s needs]}
}

test checks-2.0 {pre-layout only: the netlist first, then a bench a corner; no layout step} -body {
    plan [list [row a ngspice dc] [row b ngspice dc] [row c drc -]] {corners {tt ss}}
} -result {{netlist {}} {pre-dc-tt netlist} {pre-dc-ss netlist}}

test checks-2.1 {post layout: producers in the flow's order (netlist, build, extract), the post corners added, layout kinds once} -body {
    plan [list [row a ngspice dc] [row c drc - post] [row d lvs - post]] {corners tt post 1}
} -result {{netlist {}} {build {}} {extract layout} {drc layout} {lvs {layout extracted netlist}} {pre-dc-tt netlist} {post-dc-tt extracted} {post-dc-ss extracted}}

test checks-2.2 {Monte Carlo samples at tt, pre; a row's conditions give their own runs and folders} -body {
    plan [list [row a ngspice dc pre] [row b ngspice dc pre vdd=1.5] [row m ngspice dc pre mc=2]] {corners tt mc 1}
} -result {{netlist {}} {pre-dc-tt netlist} {pre-dc-tt-mc1 netlist} {pre-dc-tt-vdd1.5 netlist} {pre-dc-tt-mc1-vdd1.5 netlist} {pre-dc-tt-mc2 netlist} {pre-dc-tt-mc1-mc2 netlist} {pre-dc-tt-mc2-mc2 netlist}}

test checks-2.3 {a post-only row of a layout kind adds nothing before layout} -body {
    plan [list [row c ring - post]] {corners tt}
} -result {}

test checks-2.4 {a row graded by a statistic of the samples runs in the samples only, beside its bench's other rows} -body {
    set s [row s ngspice vos pre mc=2]
    dict set s result sigma(vos)
    set a [row a ngspice vos pre mc=2]
    set lab [dict merge [::zosdlab::spec::lab 9] [dict create rows [list $s $a]]]
    set ctx [dict create lab $lab corners [::zosdlab::spec::corners] src . root /R have {} \
	opts {corners {tt ss} mc 0 post 0}]
    set out [lmap st [::zosdlab::check::Plan $ctx [list $s $a]] {
	if {[dict get $st kind] ne "ngspice"} continue
	list [dict get $st id] [dict get $st rows]
    }]
    # with no row of the bench graded line by line, no corner runs at all
    dict set ctx lab rows [list $s]
    lappend out [lmap st [::zosdlab::check::Plan $ctx [list $s]] {
	if {[dict get $st kind] ne "ngspice"} continue
	dict get $st id
    }]
} -result {{pre-vos-tt-mc2 a} {pre-vos-ss-mc2 a} {pre-vos-tt-mc1-mc2 {s a}} {pre-vos-tt-mc2-mc2 {s a}} {pre-vos-tt-mc1-mc2 pre-vos-tt-mc2-mc2}}

test checks-2.4.1 {after layout, --mc samples nothing; a row with its own mc condition is sampled at each of its stages} -body {
    set s [row s ngspice vos pre,post mc=2]
    dict set s result sigma(vos)
    set lab [dict merge [::zosdlab::spec::lab 9] [dict create rows [list $s [row a ngspice dc]] post_corners {}]]
    set ctx [dict create lab $lab corners [::zosdlab::spec::corners] src . root /R have {} \
	opts {corners tt mc 1 post 1}]
    lmap st [::zosdlab::check::Plan $ctx [dict get $lab rows]] {
	if {[dict get $st kind] ne "ngspice"} continue
	list [dict get $st id] [dict get $st needs]
    }
} -result {{pre-vos-tt-mc1-mc2 netlist} {pre-vos-tt-mc2-mc2 netlist} {pre-dc-tt netlist} {pre-dc-tt-mc1 netlist} {post-vos-tt-mc1-mc2 extracted} {post-vos-tt-mc2-mc2 extracted} {post-dc-tt extracted}}

# The lines of a row from sample results made here (values in the row's unit: mV).
proc mclines {result sense limit values} {
    set r [dict create row v result $result sense $sense limit $limit unit mV kind lab brief - hint h quantity q]
    set steps {}
    set results {}
    set k 0
    foreach v $values {
	incr k
	lappend steps [dict create id s$k stage pre corner tt sample $k rows v what w dir d]
	dict set results s$k [expr {$v eq "" ? {} : [dict create vos [expr {$v * 1e-3}]]}]
    }
    lmap l [::zosdlab::check::Lines $r $steps $results] {
	list [dict get $l corner] [expr {[dict get $l measured] eq "-" ? "-" : [format %.4g [dict get $l measured]]}] [dict get $l status] [dict get $l message]
    }
}

test checks-2.5 {a statistic row: sigma (n - 1) or mean of the samples graded, the samples' span beside it} -body {
    list [mclines sigma(vos) max 2.58 {1 -1 3 -3}] [mclines sigma(vos) max 2.59 {1 -1 3 -3}] \
	[mclines mean(vos) range -1..1 {1 2 3}] [mclines mean(vos) range -1..1 {-1 0 2}] [mclines vos max 2.5 {1 -1 3 -3}]
} -result {{{tt-mc4 2.582 miss {sigma of 4 samples; mean 0, sigma 2.582 mV; samples -3 .. 3}}} {{tt-mc4 2.582 pass {sigma of 4 samples; mean 0, sigma 2.582 mV; samples -3 .. 3}}} {{tt-mc3 2 miss {mean of 3 samples; mean 2, sigma 1 mV; samples 1 .. 3}}} {{tt-mc3 0.3333 pass {mean of 3 samples; mean 0.3333, sigma 1.528 mV; samples -1 .. 2}}} {{tt-mc4 3 miss {worst of 4 samples; mean 0, sigma 2.582 mV}}}}

test checks-2.6 {a statistic row with one sample or a sample with no figure misses, saying why} -body {
    list [lrange [lindex [mclines sigma(vos) max 2.0 {1}] 0] 2 3] [lindex [mclines sigma(vos) max 2.0 {1 {}}] 0 2] \
	[::zosdlab::spec::statistic sigma(vos)] [::zosdlab::spec::statistic mean(x_1)] [::zosdlab::spec::statistic ron] [::zosdlab::spec::statistic max(x)]
} -result {{miss {a sigma needs 2 samples or more, not 1}} miss {sigma vos} {mean x_1} {{} ron} {{} max(x)}}

# === the whole check on a throw-away lab, with two kinds made for the test ============

namespace eval ::zosdlab::check::toymake {
    variable gives toyproduct
    variable family -
    proc needs {stage} {return {}}
    proc steps {ctx rows} {
	list [dict create id toymake kind toymake stage pre corner - sample "" rows {} needs {} label toymake what "the toy input"]
    }
    proc job {ctx step} {return ""}
    # the student's file says the figure, or is missing: the product fails
    proc result {ctx step} {
	set f [file join [dict get $ctx src] toy.txt]
	if {![file exists $f]} {return [dict create -error "no toy.txt in [dict get $ctx src]"]}
	dict create value [string trim [::zosdlab::readfile $f]]
    }
}
namespace eval ::zosdlab::check::toy {
    variable gives ""
    variable family sim
    proc needs {stage} {return toyproduct}
    proc steps {ctx rows} {
	lmap c [dict get $ctx opts corners] {
	    dict create id toy-$c kind toy stage pre corner $c sample "" rows [lmap r $rows {dict get $r row}] \
		needs toyproduct label "toy $c" what "the toy check"
	}
    }
    proc job {ctx step} {return ""}
    # a figure per corner: the product's value, 10 % more at ss
    proc result {ctx step} {
	set v [dict get $ctx have toyproduct value]
	if {$v eq "none"} {return [dict create -note "the toy saw nothing"]}
	dict create toyfig [expr {$v * ([dict get $step corner] eq "ss" ? 1.1 : 1.0)}]
    }
}

set labs [file join [tmpdir] labs]
file mkdir [file join $labs 42-toy]
::zosdlab::writefile [file join $labs 42-toy lab.tsv] \
    "key\tvalue\ntitle\tA toy\nstate\tbuilt\ntop\ttoy\npins\ta b\nnetlist\ttoy.spice\n"
::zosdlab::writefile [file join $labs 42-toy spec.tsv] [join [list \
    [join {row quantity sense limit unit check bench result stages kind conditions brief hint} \t] \
    [join {fig {the toy figure} range 1..2 V toy - toyfig pre lab - - {toy.txt holds a number}} \t] \
    [join {fig2 {the toy figure, at most} max 1.5 V toy - toyfig pre lab - - {toy.txt holds a number}} \t] \
    [join {later {not built} min 1 V - - - pre lab - - {later}} \t]] \n]\n
# the toy's folder beside the ones the tests already name (the test vehicle's)
set labs0 $::env(ZOSDLAB_LABS)
set ::env(ZOSDLAB_LABS) $labs0:$labs
set lib0 [exec sh -c "cd [file join $::T(root) lib] && find . -type f | sort | xargs cksum"]

proc toycheck {value corners} {
    set src [file join [tmpdir] src-[incr ::T(k)]]
    file mkdir $src
    if {$value ne ""} {::zosdlab::writefile [file join $src toy.txt] $value}
    set ::zosdlab::err [open /dev/null w]
    set r [::zosdlab::check::run 42 $src [file join [tmpdir] run-$::T(k)] [dict create corners $corners]]
    close $::zosdlab::err
    set ::zosdlab::err stderr
    list [lmap l [dict get $r lines] {list [dict get $l row] [dict get $l corner] [dict get $l measured] [dict get $l status]}] \
	[dict get $r notes]
}
set ::T(k) 0

test checks-3.0 {the toy lab is found by folder, with its rows, beside the project's labs} -body {
    list [lsearch -inline -index 1 [lmap l [::zosdlab::spec::labs] {list x [dict get $l n] [dict get $l title]}] 42] \
	[llength [::zosdlab::spec::rows [::zosdlab::spec::lab 42]]]
} -result {{x 42 {A toy}} 3}

test checks-3.1 {graded at two corners: a range row and a max row, each line its verdict; the unbuilt row closes the table} -body {
    toycheck 1.4 {tt ss}
} -result {{{fig tt 1.4 pass} {fig ss 1.54 pass} {fig2 tt 1.4 pass} {fig2 ss 1.54 miss} {later - - miss}} {}}

test checks-3.2 {just past the range's upper bound misses; at it passes} -body {
    list [lindex [toycheck 2.0 tt] 0 0] [lindex [toycheck 2.0001 tt] 0 0]
} -result {{fig tt 2.0 pass} {fig tt 2.0001 miss}}

test checks-3.3 {a product that fails: said once above the table, every line that needs it an error} -body {
    toycheck "" {tt ss}
} -match glob -result {{{fig tt - error} {fig ss - error} {fig2 tt - error} {fig2 ss - error} {later - - miss}} {{no toy.txt in *}}}

test checks-3.4 {a step without the figure: the row misses, with the kind's note in its message} -body {
    set src [file join [tmpdir] src-none]
    file mkdir $src
    ::zosdlab::writefile [file join $src toy.txt] none
    set r [::zosdlab::check::run 42 $src [file join [tmpdir] run-none] {corners tt}]
    set l [lindex [dict get $r lines] 0]
    list [dict get $l status] [string match "no toyfig from the toy check (the toy saw nothing; see *). Needs: toy.txt holds a number" [dict get $l message]]
} -result {miss 1}

test checks-3.4.1 {only a family: the rows of other families are left out of the table, the unbuilt rows too} -body {
    set src [file join [tmpdir] src-only]
    file mkdir $src
    ::zosdlab::writefile [file join $src toy.txt] 1.4
    set a [::zosdlab::check::run 42 $src [file join [tmpdir] run-only-sim] {corners tt only sim}]
    set b [::zosdlab::check::run 42 $src [file join [tmpdir] run-only-drc] {corners tt only drc}]
    list [lmap l [dict get $a lines] {dict get $l row}] [llength [dict get $b lines]] [llength [dict get $b steps]]
} -result {{fig fig2} 0 0}

test checks-3.5 {nothing in lib/ changed: the toy lab and its kinds plugged in from outside} -body {
    expr {[exec sh -c "cd [file join $::T(root) lib] && find . -type f | sort | xargs cksum"] eq $lib0}
} -result 1

set ::env(ZOSDLAB_LABS) $labs0
namespace delete ::zosdlab::check::toy ::zosdlab::check::toymake

test checks-3.6 {an ngspice run's figures and its first error line; a figure named like an error is no error} -body {
    set d [file join [tmpdir] figures]
    file mkdir $d
    ::zosdlab::writefile [file join $d stdout.txt] "RESULT gainerror 1.5\nRESULT ron 1580\nRESULT bad x\n"
    ::zosdlab::writefile [file join $d stderr.txt] "Warning: gmin stepping\n  Error: singular matrix:  check node cbot\nError: second\n"
    set f [::zosdlab::check::ngspice::figures $d]
    ::zosdlab::writefile [file join $d stderr.txt] "errors are fine in a word: fatalism\n"
    list $f [::zosdlab::check::ngspice::figures $d]
} -result {{gainerror 1.5 ron 1580 -error {Error: singular matrix:  check node cbot}} {gainerror 1.5 ron 1580}}

test checks-3.6.1 {a RESULT of NaN or Inf is no figure but a note, so that no row grades it} -body {
    set d [file join [tmpdir] nan]
    file mkdir $d
    ::zosdlab::writefile [file join $d stdout.txt] "RESULT noise -NAN\nRESULT pm inf\nRESULT fc 2.5e7\n"
    ::zosdlab::check::ngspice::figures $d
} -result {-notes {{noise: the bench computed -NAN, not a number} {pm: the bench computed inf, not a number}} fc 2.5e7}

test checks-3.7 {NOTE lines are notes: under a row that misses, after ngspice's error line} -body {
    set d [file join [tmpdir] notes]
    file mkdir $d
    ::zosdlab::writefile [file join $d stdout.txt] "RESULT vstress 3.4\nNOTE vstress: worst |Vgd| of xdut.xm1\nNOTE second\nNOTEnot\n"
    set a [::zosdlab::check::ngspice::figures $d]
    set b [::zosdlab::check::ngspice::result {} [dict create dir $d]]
    ::zosdlab::writefile [file join $d stderr.txt] "Error: no such vector\n"
    list $a $b [::zosdlab::check::ngspice::result {} [dict create dir $d]]
} -result {{vstress 3.4 -notes {{vstress: worst |Vgd| of xdut.xm1} second}} {vstress 3.4 -note {vstress: worst |Vgd| of xdut.xm1
second}} {vstress 3.4 -note {ngspice: Error: no such vector
vstress: worst |Vgd| of xdut.xm1
second}}}

test checks-3.8 {@STRESS@'s lines: each MOS's gs, gd and ds, nodes quoted, ground as 0, a tied pair and a repeated one left out} -body {
    ::zosdlab::check::ngspice::Stress {{xdut.xa xdut.n#1 g 0} {xdut.xb d d s}}
} -result {let vstress = 0
set vworst = "no MOS device"
let vs = vecmax(abs(v("g") - 0))
if vs > vstress
let vstress = vs
set vworst = "|Vgs| of xdut.xa"
end
let vs = vecmax(abs(v("g") - v("xdut.n#1")))
if vs > vstress
let vstress = vs
set vworst = "|Vgd| of xdut.xa"
end
let vs = vecmax(abs(v("xdut.n#1") - 0))
if vs > vstress
let vstress = vs
set vworst = "|Vds| of xdut.xa"
end
let vs = vecmax(abs(v("d") - v("s")))
if vs > vstress
let vstress = vs
set vworst = "|Vgs| of xdut.xb"
end
echo "NOTE vstress: worst $vworst"}

test checks-4.0 {the faults' families: read from the kinds of the rows that missed} -body {
    set rows [::zosdlab::spec::rows [::zosdlab::spec::lab 9]]
    set l {row ron kind lab status miss}
    set d {row drc kind lab status miss}
    set g {row ring kind lab status error}
    set s {row ron kind stretch status miss}
    list [::zosdlab::checks::caught $rows [list $l $d $g]] [::zosdlab::checks::caught $rows [list $s]]
} -result {{sim drc layout} {}}

if {![info exists ::env(ZOSDLAB_KEEP)]} {file delete -force [tmpdir]}
cleanupTests
