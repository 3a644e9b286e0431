# ngspice.tcl --
#
#	Kind ngspice: a lab's bench, a template labs/<lab>/benches/NAME.spice, run at a
#	stage, a corner, a Monte Carlo sample and a set of conditions. The grader fills its
#	placeholders:
#	  @LIBS@     the corner's .lib lines (with _mismatch and .options seed=N for a sample)
#	  @TEMP@     temperature, C: the row's `temp` condition, else the corner's
#	  @VDD@      supply, V: the row's `vdd` condition, else the corner's
#	  @DUT@      the DUT netlist's file name in the run folder
#	  @DUTLINE@  the DUT's instance: XDUT with the lab's pins as nodes, then its top
#	  @STRESS@   control lines that set `vstress`, the largest |Vgs|, |Vgd| or |Vds| of
#	             any MOS of the DUT over the analysis so far (netlist::mosfets), and
#	             echo a `NOTE` line naming the device and its pair; the run folder
#	             gets stress.tsv, the devices and nodes compared (path d g s)
#	  @KEY@      any other condition of labs/conditions.tsv (upper case), from the row's
#	             conditions, else the lab's `conditions` setting; a sweep from:to:step
#	             is written "from to step"
#	A placeholder left unfilled is an error that names the setting to add. The bench
#	prints `RESULT name value` lines (SI units) and may print `NOTE text` lines, shown
#	under a row that misses; a NAME.py beside it runs after ngspice in the same folder
#	(numpy FFTs) and prints more.

namespace eval ::zosdlab::check::ngspice {
    variable gives ""
    variable family sim
    variable seed0 1000	;# Monte Carlo sample k uses .options seed=seed0+k
}

proc ::zosdlab::check::ngspice::needs {stage} {
    expr {$stage eq "pre" ? "netlist" : "extracted"}
}

# Steps: for each bench and set of conditions its rows name, every requested corner at
# each stage the rows hold at (post: with the lab's own post corners), and the Monte
# Carlo samples at tt: before layout the check's --mc, and at each of its stages a row's
# own `mc` condition. A row graded by a statistic of the samples (spec::statistic) runs
# in the samples only.
proc ::zosdlab::check::ngspice::steps {ctx rows} {
    set o [dict get $ctx opts]
    set pre [dict get $o corners]
    set post $pre
    foreach c [dict get $ctx lab post_corners] {if {$c ni $post} {lappend post $c}}
    set groups [dict create]
    foreach r $rows {
	dict lappend groups [list [dict get $r bench] [dict get $r conditions]] $r
    }
    set out {}
    foreach stage {pre post} {
	if {$stage eq "post" && ![dict get $o post]} continue
	dict for {key rs} $groups {
	    lassign $key bench cell
	    set rs [lmap r $rs {if {$stage ni [split [dict get $r stages] ,]} continue; set r}]
	    if {![llength $rs]} continue
	    set names [lmap r $rs {dict get $r row}]
	    # a statistic over the samples (mean, sigma) has no line of its own at a corner
	    set lined [lmap r $rs {
		if {[lindex [::zosdlab::spec::statistic [dict get $r result]] 0] ne ""} continue
		dict get $r row
	    }]
	    set conds [::zosdlab::spec::conditions $cell]
	    if {[llength $lined]} {
		foreach c [expr {$stage eq "pre" ? $pre : $post}] {
		    lappend out [Step $ctx $stage $bench $c "" $cell $lined]
		}
	    }
	    # --mc samples the benches before layout; a row that sets its own count (a statistic
	    # of the samples: an offset's mean and sigma) is sampled at each of its stages
	    set mc [expr {$stage eq "pre" ? [dict get $o mc] : 0}]
	    if {[dict exists $conds mc]} {set mc [expr {max($mc, int([dict get $conds mc]))}]}
	    for {set k 1} {$k <= $mc} {incr k} {
		lappend out [Step $ctx $stage $bench tt $k $cell $names]
	    }
	}
    }
    return $out
}

proc ::zosdlab::check::ngspice::Step {ctx stage bench corner k cell names} {
    set id [folder $stage $bench $corner $k $cell]
    dict create id $id kind ngspice stage $stage corner $corner sample $k rows $names \
	needs [needs $stage] bench $bench conditions $cell what "bench $bench" \
	label "$stage $bench $corner[expr {$k eq "" ? "" : " mc$k"}][expr {$cell eq "-" ? "" : " $cell"}]"
}

# ::zosdlab::check::ngspice::folder --
#	Results: the run folder's name of a bench run: stage-bench-corner, then -mcK for a
#	Monte Carlo sample and the conditions (vdd=1.5 -> -vdd1.5) when a row sets any.
proc ::zosdlab::check::ngspice::folder {stage bench corner k cell} {
    set id $stage-$bench-$corner
    if {$k ne ""} {append id -mc$k}
    if {$cell ne "-"} {append id -[string map {= "" , - : _} $cell]}
    return $id
}

proc ::zosdlab::check::ngspice::job {ctx step} {
    variable seed0
    set lab [dict get $ctx lab]
    set dut [dict get [::zosdlab::checks::have $ctx [dict get $step needs]] path]
    set opts [list -conditions [dict merge [::zosdlab::spec::conditions [dict get $lab conditions]] \
	    [::zosdlab::spec::conditions [dict get $step conditions]]]]
    if {[dict get $step sample] ne ""} {lappend opts -seed [expr {$seed0 + [dict get $step sample]}]}
    set corner [dict get $ctx corners [dict get $step corner]]
    if {[catch {benchJob $lab [dict get $step bench] $corner $dut [dict get $step dir] {*}$opts} job]} {
	return [dict create -error $job]
    }
    return $job
}

# Figures of the run; an ngspice error line is a note (the student's circuit may cause
# it), not a tool failure: the rows it leaves without a figure miss.
proc ::zosdlab::check::ngspice::result {ctx step} {
    set r [figures [dict get $step dir]]
    set notes {}
    if {[dict exists $r -notes]} {
	set notes [dict get $r -notes]
	dict unset r -notes
    }
    if {[dict exists $r -error]} {
	set notes [linsert $notes 0 "ngspice: [dict get $r -error]"]
	dict unset r -error
    }
    if {[llength $notes]} {dict set r -note [join $notes \n]}
    return $r
}

# ::zosdlab::check::ngspice::deck --
#	Arguments: template text, a corner dict (corners.tsv), the DUT file name, and
#	options -seed N (Monte Carlo), -conditions DICT (spec::conditions) and -dutline
#	TEXT and -stress TEXT (@STRESS@'s lines). Results: the deck's text. Errors on a
#	placeholder left unfilled.
proc ::zosdlab::check::ngspice::deck {template corner dut args} {
    set o [dict merge {-seed "" -conditions {} -dutline "" -stress ""} $args]
    set libs [::zosdlab::kit::libs $corner [expr {[dict get $o -seed] ne ""}]]
    if {[dict get $o -seed] ne ""} {append libs "\n.options seed=[dict get $o -seed]"}
    set map [list @LIBS@ $libs @TEMP@ [dict get $corner temp_c] @VDD@ [dict get $corner vdd_v] \
	@DUT@ $dut]
    foreach k {dutline stress} {
	if {[dict get $o -$k] ne ""} {lappend map @[string toupper $k]@ [dict get $o -$k]}
    }
    # a row's conditions come first: string map takes the first match
    dict for {k v} [dict get $o -conditions] {
	set map [linsert $map 0 @[string toupper $k]@ [join $v " "]]
    }
    set text [string map $map $template]
    set left [lsort -unique [regexp -all -inline {@[A-Z][A-Z_0-9]*@} $text]]
    if {[llength $left]} {
	return -code error "the bench uses [join $left {, }], which neither the row's conditions nor\
	    the lab's `conditions` setting gives (labs/conditions.tsv names them)"
    }
    return $text
}

# ::zosdlab::check::ngspice::benchJob --
#	Arguments: the lab dict, bench name, corner dict, path of the (clean) DUT netlist,
#	run folder, the options of deck (-conditions: the lab's `conditions` setting when not
#	given), and -from FOLDER: the lab's folder that holds the template (default benches;
#	the tests run checks/ the same way).
#	Results: a pool job; the run folder holds the deck, the DUT, the kit's .spiceinit.
proc ::zosdlab::check::ngspice::benchJob {lab bench corner dutpath rundir args} {
    set from benches
    if {[dict exists $args -from]} {
	set from [dict get $args -from]
	dict unset args -from
    }
    if {![dict exists $args -conditions]} {
	dict set args -conditions [::zosdlab::spec::conditions [dict get $lab conditions]]
    }
    set src [file join [dict get $lab dir] $from $bench.spice]
    if {![file isfile $src]} {return -code error "lab [dict get $lab n] has no bench $from/$bench.spice"}
    set template [::zosdlab::readfile $src]
    file mkdir $rundir
    if {[string match *@STRESS@* $template]} {
	set mos [::zosdlab::netlist::mosfets [::zosdlab::readfile $dutpath] [dict get $lab top] \
	    XDUT [dict get $lab pins]]
	::zosdlab::writefile [file join $rundir stress.tsv] \
	    "path\td\tg\ts\n[join [lmap m $mos {join $m \t}] \n]\n"
	dict set args -stress [Stress $mos]
    }
    set text [deck $template $corner dut.spice \
	-dutline "XDUT [dict get $lab pins] [dict get $lab top]" {*}$args]
    file copy -force [::zosdlab::kit::path spiceinit] $rundir
    file copy -force $dutpath [file join $rundir dut.spice]
    ::zosdlab::writefile [file join $rundir $bench.spice] $text
    set script "ngspice -b $bench.spice"
    set py [file join [dict get $lab dir] $from $bench.py]
    if {[file exists $py]} {
	file copy -force $py $rundir
	append script " && [::zosdlab::kit::python] $bench.py"
    }
    dict create dir $rundir cmd [list sh -c $script] env [::zosdlab::kit::env]
}

# ::zosdlab::check::ngspice::Stress --
#	Arguments: the DUT's MOS devices (netlist::mosfets). Results: ngspice control lines
#	that set vstress to the largest |V| between two terminals (gs, gd, ds) of one device
#	over the analysis, and print a NOTE naming where it is (a pair of terminals on one
#	node, or the same two nodes twice, is read once; no device at all leaves vstress 0).
#	Nodes are quoted: Magic's names hold # and /.
proc ::zosdlab::check::ngspice::Stress {mos} {
    set out [list "let vstress = 0" "set vworst = \"no MOS device\""]
    foreach m $mos {
	lassign $m path d g s
	set seen {}
	foreach {pair a b} [list gs $g $s gd $g $d ds $d $s] {
	    if {$a eq $b || [lsort [list $a $b]] in $seen} continue
	    lappend seen [lsort [list $a $b]]
	    lappend out "let vs = vecmax(abs([V $a] - [V $b]))" "if vs > vstress" \
		"let vstress = vs" "set vworst = \"|V$pair| of $path\"" end
	}
    }
    lappend out {echo "NOTE vstress: worst $vworst"}
    join $out \n
}

proc ::zosdlab::check::ngspice::V {node} {
    expr {$node eq "0" ? 0 : "v(\"$node\")"}
}

# ::zosdlab::check::ngspice::figures --
#	Results: a dict name -> SI value from a run's RESULT lines (NaN or Inf: a note
#	instead), the key -notes with its NOTE lines when it printed any, and the key -error
#	with ngspice's first error line when it reported one.
proc ::zosdlab::check::ngspice::figures {rundir} {
    set out [dict create]
    set text ""
    foreach f {stdout.txt stderr.txt} {
	if {[file exists [file join $rundir $f]]} {append text [::zosdlab::readfile [file join $rundir $f]] \n}
    }
    foreach line [split $text \n] {
	if {[regexp {^RESULT\s+(\S+)\s+(\S+)\s*$} $line -> k v] && [string is double -strict $v]} {
	    # NaN and Inf are doubles to Tcl but no figure: a note, never a value to grade
	    if {[regexp -nocase {nan|inf} $v]} {
		dict lappend out -notes "$k: the bench computed $v, not a number"
	    } else {
		dict set out $k $v
	    }
	} elseif {[regexp {^NOTE\s+(.*\S)\s*$} $line -> n]} {
	    dict lappend out -notes $n
	} elseif {![dict exists $out -error] && [regexp -nocase {^\s*(error|fatal)\y.*} $line m]} {
	    dict set out -error [string trim $m]
	}
    }
    return $out
}
