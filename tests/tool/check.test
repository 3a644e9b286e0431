# check.test --
#
#	`zosdlab check` as a teacher types it, with the tools: the untouched stub through
#	check, and bad input (a hostile netlist, a missing file, a link, a hostile layout
#	script) that must give a clear error, run nothing of the student's and leave the
#	student's folder as it was.

source [file join [file dirname [file normalize [info script]]] .. helpers.tcl]

# A fingerprint of a folder: every file (but the grader's own .zosdlab) with its content.
proc fingerprint {dir} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir -types {f l} *]] {
	lappend out [file tail $f] [slurp $f]
    }
    return $out
}

test cli-2.3 {a shell that names another kit (PDK=nokit): the commands run as typed, with one note on stderr} -body {
    set d [file join [tmpdir] typed]
    set e {PDK nokit}
    lassign [zosdlab -typed -env $e list] rc1 out1 err1
    lassign [zosdlab -typed -env $e fetch 9 $d] rc2 out2 err2
    lassign [zosdlab -typed -env $e check 9 $d --corners tt,ss,ff] rc3 out3 err3
    set note "note: the shell names PDK=nokit; zosdlab runs every tool with PDK=ihp-sg13g2"
    list $rc1 $rc2 $rc3 [lmap err [list $err1 $err2 $err3] {llength [lsearch -all -exact [split $err \n] $note]}] \
	[llength [lmap l [tablelines $out3] {if {[dict get $l stage] ne "pre"} continue; set l}]] [regexp -all {nokit} $out3]
} -result [list 0 0 1 {1 1 1} [expr {3 * [llength [lmap r [::zosdlab::spec::rows [::zosdlab::spec::lab 9]] {
    if {[dict get $r check] ne "ngspice"} continue; set r}]]}] 0]

# the untouched stub: a block with no device gives no points, at every corner, and
# nothing is simulated
set simrows [llength [lmap r [::zosdlab::spec::rows [::zosdlab::spec::lab 9]] {if {[dict get $r check] ne "ngspice"} continue; set r}]]
set ncorners [dict size [::zosdlab::spec::corners]]
test cli-3.0 {the fetched, untouched stub: every corner by default, every line a miss that says the netlist is empty, score 0} -body {
    set d [file join [tmpdir] stub]
    zosdlab fetch 9 $d
    set before [fingerprint $d]
    lassign [zosdlab check 9 $d] rc out err
    set lines [tablelines $out]
    set sim [lmap l $lines {if {[dict get $l stage] ne "pre"} continue; dict get $l status}]
    list $rc [expr {[llength $sim] == $simrows * $ncorners}] [lsort -unique $sim] \
	[regexp {places no device: nothing to measure} $out] [regexp {total: 0 of \d+ lines pass, 0 of \d+ rows met, score 0.0 %} $out] \
	[regexp {runs: 0,} $err] [expr {[fingerprint $d] eq $before}] [regexp -line {^every corner, pre and post layout$|^not a sign-off: no layout} $out]
} -result {1 1 miss 1 1 1 1 1}

test cli-3.1 {the stub's layout holds no device: every layout row misses (an empty layout passes no DRC, area or ring)} -body {
    set d [file join [tmpdir] stub]
    lassign [zosdlab check 9 $d --post --corners tt] rc out err
    set st {}
    foreach l [tablelines $out] {
	if {[dict get $l stage] eq "post" && [dict get $l corner] eq "-"} {lappend st [dict get $l row] [dict get $l status]}
    }
    list $rc $st [regexp {the layout holds no device} $out]
} -result {1 {branch_area miss drc miss lvs miss ring miss} 1}

test cli-3.2 {fewer corners than the spec's: the heading and the total say it is not a sign-off; --corners in the spec's order, once} -body {
    set d [file join [tmpdir] stub]
    lassign [zosdlab check 9 $d --corners ss,tt,ss] rc out err
    list [regexp -line {^corners tt,ss; } $out] [regexp -line {^not a sign-off: 2 of the spec's 7 corners, no layout \(--post\)$} $out] \
	[regexp -line {^total: .*; not a sign-off: 2 of the spec's 7 corners, no layout \(--post\)$} $out]
} -result {1 1 1}

# bad input
foreach c [::zosdlab::spec::tsv [file join $::T(root) tests cases netlist expected.tsv]] {
    set f [dict get $c file]
    test cli-4.$f "a refused netlist ($f): exit 2, the message in the table, nothing run, nothing lost" -body {
	set d [file join [tmpdir] bad-[file rootname $f]]
	file mkdir $d
	file copy [file join $::T(root) tests cases netlist $f] [file join $d branch.spice]
	file copy [file join $::T(vehicle) ref branch.tcl] $d
	set before [fingerprint $d]
	lassign [zosdlab check 9 $d] rc out err
	set runs [glob -nocomplain -directory $d .zosdlab/*/pre-*]
	# the case is copied in as branch.spice, so its messages name that file
	set want [string map [list $f branch.spice] [dict get $c message]]
	list $rc [expr {[string first $want $out] >= 0}] [llength $runs] \
	    [expr {[fingerprint $d] eq $before}] [file exists [file join [tmpdir] escaped-control]]
    } -result {2 1 0 1 0}
}

test cli-4.missing {a missing netlist: exit 2 and a message naming the file} -body {
    set d [file join [tmpdir] empty]
    file mkdir $d
    lassign [zosdlab check 9 $d] rc out err
    list $rc [regexp {no branch.spice in .*empty: the simulated rows need the netlist} $out]
} -result {2 1}

test cli-4.link {student files that are links are refused: they could reach outside the folder} -body {
    set d [file join [tmpdir] links]
    file mkdir $d
    exec ln -s /etc/passwd [file join $d branch.spice]
    exec ln -s /etc/hostname [file join $d branch.tcl]
    lassign [zosdlab check 9 $d --post] rc out err
    list $rc [regexp {branch.spice is a link} $out] [regexp {branch.tcl is a link} $out] [regexp {root:} $out]
} -result {2 1 1 0}

test cli-4.script {a hostile layout script: exit 2, a clear error, nothing written outside its run folder} -body {
    set d [file join [tmpdir] hostile]
    file mkdir $d
    file copy [file join $::T(vehicle) ref branch.spice] $d
    set canary [file join [tmpdir] canary-script]
    set f [open [file join $d branch.tcl] w]
    puts $f "box 0 0 1 1\nexec touch $canary\n"
    close $f
    lassign [zosdlab check 9 $d --post] rc out err
    list $rc [regexp {layout script: .*exec} $out] [file exists $canary]
} -result {2 1 0}

# S1 at w=4.4u settles in time at tt but not at ssc (about 103 ns against 100): a check
# that grades that corner misses there (the default check grades every corner: cli-3.0).
test cli-3.3 {a design that misses only at the worst corner misses in a check that grades it} -body {
    set d [file join [tmpdir] s1narrow]
    file mkdir $d
    ::zosdlab::writefile [file join $d branch.spice] [string map {"XS1 in phi1d cbot vss sg13_hv_nmos w=6u" \
	"XS1 in phi1d cbot vss sg13_hv_nmos w=4.4u"} [slurp [file join $::T(vehicle) ref branch.spice]]]
    lassign [zosdlab check 9 $d --corners tt,ssc] rc out err
    set settle [lmap l [tablelines $out] {if {[dict get $l row] ne "settle"} continue; list [dict get $l corner] [dict get $l status]}]
    list $rc [lsearch -inline -index 0 $settle tt] [lsearch -inline -index 0 $settle ssc]
} -result {1 {tt pass} {ssc miss}}

# === bounds by count, hostile paths, Ctrl-C, run folders kept ===========================

test cli-5.0 {a run that writes past its output bound is stopped, and the line says so} -body {
    set d [file join [tmpdir] bound-out]
    file mkdir $d
    file copy [file join $::T(vehicle) ref branch.spice] $d
    lassign [zosdlab -env {ZOSDLAB_OUT_MB 1} check 9 $d --corners tt] rc out err
    set l [lsearch -inline -index 0 [lmap l [tablelines $out] {list [dict get $l row] [dict get $l status]}] settle]
    list $rc $l [regexp {wrote a file past 1 MB and was stopped \(ZOSDLAB_OUT_MB\)} $out] \
	[lsearch -inline -index 0 [lmap l [tablelines $out] {list [dict get $l row] [dict get $l status]}] ron]
} -result {2 {settle error} 1 {ron pass}}

test cli-5.1 {a run past its memory bound is stopped, and the line says so} -body {
    set d [file join [tmpdir] bound-mem]
    file mkdir $d
    file copy [file join $::T(vehicle) ref branch.spice] $d
    lassign [zosdlab -env {ZOSDLAB_MEM_MB 30} check 9 $d --corners tt] rc out err
    list $rc [regexp {needed more than 30 MB of memory and was stopped \(ZOSDLAB_MEM_MB\)} $out]
} -result {2 1}

test cli-5.2 {a netlist past the lab's device bound is refused before anything runs; at the bound it is read} -body {
    set most [dict get [::zosdlab::spec::lab 9] max_devices]
    proc devices {n} {
	set lines [list ".subckt branch in phi1 phi1d vcm vss cbot ctop"]
	for {set k 0} {$k < $n} {incr k} {lappend lines "XM$k cbot phi1d in vss sg13_hv_nmos w=0.3u l=0.45u"}
	lappend lines ".ends branch"
	join $lines \n
    }
    set d [file join [tmpdir] bound-dev]
    file mkdir $d
    ::zosdlab::writefile [file join $d branch.spice] [devices [expr {$most + 1}]]\n
    lassign [zosdlab check 9 $d --corners tt] rc o err
    # at the bound: the netlist kind reads it (in this process; nothing is simulated)
    set at [file join [tmpdir] bound-at]
    file mkdir $at
    ::zosdlab::writefile [file join $at branch.spice] [devices $most]\n
    set r [::zosdlab::check::netlist::result [dict create lab [::zosdlab::spec::lab 9] src $at root $at] {}]
    list $rc [regexp "places [expr {$most + 1}] devices, more than lab 9's bound of $most" $o] \
	[llength [glob -nocomplain -directory $d .zosdlab/*/pre-*]] [dict get $r devices] [dict exists $r -error]
} -result [list 2 1 0 [dict get [::zosdlab::spec::lab 9] max_devices] 0]

test cli-5.3 {subcircuits that instantiate each other in a loop are refused} -body {
    set d [file join [tmpdir] loop]
    file mkdir $d
    ::zosdlab::writefile [file join $d branch.spice] [join {
	{.subckt a x y}
	{Xb x y b}
	{.ends a}
	{.subckt b x y}
	{Xa x y a}
	{.ends b}
	{.subckt branch in phi1 phi1d vcm vss cbot ctop}
	{Xa in cbot a}
	{.ends branch}
    } \n]\n
    lassign [zosdlab check 9 $d --corners tt] rc out err
    list $rc [regexp {subcircuits instantiate each other in a loop: branch -> a -> b -> a} $out]
} -result {2 1}

test cli-5.4 {a binary netlist: refused, and no raw byte of it reaches the terminal} -body {
    set d [file join [tmpdir] binary]
    file mkdir $d
    set f [open [file join $d branch.spice] wb]
    puts -nonewline $f "\x1b\[2J\x07garbage\x00\x01\x9b\xff\n.subckt branch in phi1 phi1d vcm vss cbot ctop\n\x1b]0;title\x07\n.ends branch\n"
    close $f
    lassign [zosdlab check 9 $d --corners tt] rc out err
    set raw [regexp {[\x00-\x08\x0b-\x1f\x7f-\xff]} $out]
    list $rc $raw [regexp {netlist refused} $out] [regexp {\\x1b} $out]
} -result {2 0 1 1}

# A folder whose path a shell would read: a space, quotes, $( ) and backquotes.
test cli-5.5 {a student folder whose path holds a space, quotes and $( ): the reference passes, nothing is run} -body {
    set d [file join [tmpdir] {a b'c"d$(touch PWNED1)`touch PWNED2`}]
    file mkdir $d
    foreach f {branch.spice branch.tcl} {file copy [file join $::T(vehicle) ref $f] $d}
    lassign [zosdlab check 9 $d --post --corners tt] rc out err
    set pwned [concat [glob -nocomplain -directory [tmpdir] PWNED*] [glob -nocomplain -directory $::T(root) PWNED*] \
	[glob -nocomplain -directory [pwd] PWNED*] [exec find [tmpdir] [file join $::T(root) runs checks] -name PWNED*]]
    regexp {runs go to (\S+)} $err -> base
    list $rc [regexp {total: (\d+) of \1 lines pass} $out] $pwned [file exists [file join $d .zosdlab]] \
	[string match [file join $::T(root) runs checks]/* $base]
} -result {0 1 {} 0 1}

test cli-5.6 {run folders: the last 3 kept by default, --keep N keeps N, --keep all every one} -body {
    set d [file join [tmpdir] keep]
    zosdlab fetch 9 $d
    proc runs {d} {llength [glob -nocomplain -types d -directory [file join $d .zosdlab] *]}
    set got {}
    # the stub runs nothing: each check is quick; one a second, as run roots are named by time
    foreach k {1 2 3 4} {zosdlab check 9 $d --corners tt; after 1100}
    lappend got [runs $d]
    zosdlab check 9 $d --corners tt --keep 1
    lappend got [runs $d]
    after 1100
    zosdlab check 9 $d --corners tt --keep all
    lappend got [runs $d]
    lassign [zosdlab check 9 $d --keep 0] rc out err
    lappend got $rc [string match "*--keep needs a count*" $err]
} -result {3 1 2 2 1}

test cli-5.7 {Ctrl-C during DRC ends the whole run: no tool is left running} -body {
    set d [file join [tmpdir] interrupt]
    file mkdir $d
    foreach f {branch.spice branch.tcl} {file copy [file join $::T(vehicle) ref $f] $d}
    set pid [exec env PDK=ihp-sg13g2 [file join $::T(root) bin zosdlab] check 9 $d --post --corners tt >/dev/null 2>/dev/null &]
    # wait, by count of polls, until DRC has started (its run folder has a log)
    for {set i 0} {$i < 600 && ![llength [glob -nocomplain [file join $d .zosdlab * drc *.log]]]} {incr i} {after 100}
    set started [llength [glob -nocomplain [file join $d .zosdlab * drc *.log]]]
    exec kill -INT $pid
    for {set i 0} {$i < 100 && [file exists /proc/$pid]} {incr i} {after 100}
    after 500
    # every process whose working folder lies in the run
    set left {}
    foreach p [glob -nocomplain -directory /proc {[0-9]*}] {
	if {![catch {file readlink $p/cwd} cwd] && [string first [file normalize $d] $cwd] == 0} {lappend left [file tail $p]}
    }
    # the launcher itself may stay a zombie of this test's process until reaped
    set state [expr {[catch {exec awk {{print $3}} /proc/$pid/stat} st] ? "gone" : $st}]
    list $started [expr {$state in {gone Z}}] $left
} -result {1 1 {}}

cleanupTests
