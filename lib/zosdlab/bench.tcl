# bench.tcl --
#
#	ngspice benches. A bench is a template labs/<lab>/benches/NAME.spice with
#	placeholders the grader fills:
#	  @LIBS@  the corner's .lib lines (the _mismatch sections and .options seed=N for MC)
#	  @TEMP@  temperature, C          @VDD@   supply, V
#	  @DUT@   the DUT netlist's file name in the run folder
#	  @LONG@  0 for the short form (check, CI), 1 for the long form (make bench)
#	It prints `RESULT name value` lines (SI units). A NAME.py beside it runs after
#	ngspice in the same folder (numpy FFTs) and prints more RESULT lines.

namespace eval ::zosdlab::bench {}

# ::zosdlab::bench::deck --
#	Arguments: template text, a corner dict (corners.tsv), the DUT file name, and
#	options -seed N (Monte Carlo: _mismatch sections) and -long 0|1.
#	Results: the deck's text.
proc ::zosdlab::bench::deck {template corner dut args} {
    set o [dict merge {-seed "" -long 0} $args]
    set mm [expr {[dict get $o -seed] eq "" ? "" : "_mismatch"}]
    set libs [join [list \
	".lib cornerMOShv.lib [dict get $corner mos]$mm" \
	".lib cornerCAP.lib [dict get $corner cap]$mm" \
	".lib cornerRES.lib [dict get $corner res]$mm"] \n]
    if {$mm ne ""} {append libs "\n.options seed=[dict get $o -seed]"}
    string map [list @LIBS@ $libs @TEMP@ [dict get $corner temp_c] @VDD@ [dict get $corner vdd_v] \
	@DUT@ $dut @LONG@ [dict get $o -long]] $template
}

# ::zosdlab::bench::job --
#	Arguments: the lab dict, bench name, corner dict, path of the (clean) DUT netlist,
#	run folder, the deck options of ::zosdlab::bench::deck, and -from FOLDER: the
#	lab's folder that holds the template (default benches; the tests run checks).
#	Results: a pool job; the run folder holds the deck, the DUT, the kit's .spiceinit.
proc ::zosdlab::bench::job {lab bench corner dutpath rundir args} {
    set from benches
    if {[dict exists $args -from]} {
	set from [dict get $args -from]
	dict unset args -from
    }
    set src [file join [dict get $lab dir] $from $bench.spice]
    file mkdir $rundir
    file copy -force [::zosdlab::kit::path libs.tech ngspice .spiceinit] $rundir
    file copy -force $dutpath [file join $rundir dut.spice]
    ::zosdlab::writefile [file join $rundir $bench.spice] [deck [::zosdlab::readfile $src] $corner dut.spice {*}$args]
    set script "ngspice -b $bench.spice"
    set py [file join [dict get $lab dir] $from $bench.py]
    if {[file exists $py]} {
	file copy -force $py $rundir
	append script " && [::zosdlab::kit::python] $bench.py"
    }
    dict create dir $rundir cmd [list sh -c $script] env [::zosdlab::kit::env]
}

# ::zosdlab::bench::result --
#	Results: a dict name -> SI value from the run's RESULT lines, plus the key
#	-error with ngspice's first error line when it reported one.
proc ::zosdlab::bench::result {rundir} {
    set out [dict create]
    set text ""
    foreach f {stdout.txt stderr.txt} {
	if {[file exists [file join $rundir $f]]} {append text [::zosdlab::readfile [file join $rundir $f]] \n}
    }
    foreach line [split $text \n] {
	if {[regexp {^RESULT\s+(\S+)\s+(\S+)\s*$} $line -> k v] && [string is double -strict $v]} {
	    dict set out $k $v
	} elseif {![dict exists $out -error] && [regexp -nocase {^\s*(error|fatal)\b.*} $line m]} {
	    dict set out -error [string trim $m]
	}
    }
    return $out
}
