# Check `vstress` (labs 1 and 2): the largest |Vgs|, |Vgd| or |Vds| of any MOS, read outside ngspice.
#
# Usage: tclsh vstress.tcl RUNDIR, where RUNDIR is a check's run folder: wave.raw (every
# node voltage over a transient bench's run, ngspice binary raw) and listing.txt (ngspice's own
# flattened netlist, `listing expand`). Independent of the grader's @STRESS@ lines
# (netlist::mosfets): the devices and their d g s nodes come from ngspice's expansion, every
# MOS instance line (`n.<path>.nsg13_hv_{n,p}mos d g s b model ...`), and the maxima are
# taken here point by point over the raw file's time points.
# Prints:
#   RESULT vstress_wave <V>   the largest |V| between two of d, g, s of one device
#   RESULT devices <count>    how many MOS devices were found
#   NOTE vstress_wave: worst <path> <Vgs|Vgd|Vds>
# and writes vstress_wave.tsv in the current folder: path d g s and each device's three
# maxima (gs gd ds), for the test to hold the device list against the grader's stress.tsv.
# Prints no RESULT when a file is missing, no device is found or a node has no waveform.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] raw.tcl]

namespace eval ::vstress {}

# ::vstress::devices --
#	Arguments: path of listing.txt. Results: a list of {path d g s} (lower case, ngspice's
#	node names), one a MOS instance of the expanded netlist.
proc ::vstress::devices {path} {
    set f [open $path r]
    set out {}
    while {[gets $f line] >= 0} {
	# "  217 : n.xdut.xboot.xsw.nsg13_hv_nmos d g s b model w=..."
	if {![regexp {^\s*\d+\s*:\s*(n\S+)\s+(.*)$} $line -> inst rest]} continue
	set inst [string tolower $inst]
	set w [regexp -all -inline {\S+} [string tolower $rest]]
	if {[llength $w] < 5} continue
	lassign $w d g s b model
	# only MOS models (psp); an OSDI device of another kind is not a MOS
	if {![string match *psp* $model] && ![string match *mos* $model]} continue
	# the kit's wrapper: n.<path>.n<devicename>; the device is <path>
	set p [expr {[regexp {^n\.(.*)\.n[^.]*$} $inst -> p] ? $p : $inst}]
	lappend out [list $p $d $g $s]
    }
    close $f
    return $out
}

proc ::vstress::main {{dir .}} {
    set lst [file join $dir listing.txt]
    set raw [file join $dir wave.raw]
    if {![file exists $lst] || ![file exists $raw]} {return 0}
    set devs [devices $lst]
    if {![llength $devs]} {return 0}
    set r [::rawfile::read $raw]
    # the column of every node (ground: -1, always 0 V)
    set col [dict create 0 -1 gnd -1]
    foreach dv $devs {
	foreach node [lrange $dv 1 3] {
	    if {[dict exists $col $node]} continue
	    set i [::rawfile::index $r v($node)]
	    if {$i < 0} {
		puts "NOTE vstress_wave: node $node of [lindex $dv 0] has no waveform in wave.raw"
		return 0
	    }
	    dict set col $node $i
	}
    }
    # pairs to compare: device index, pair name, column a, column b
    set pairs {}
    set k 0
    foreach dv $devs {
	lassign $dv p d g s
	foreach {name a b} [list gs $g $s gd $g $d ds $d $s] {
	    lappend pairs $k $name [dict get $col $a] [dict get $col $b]
	}
	incr k
    }
    set n [llength $pairs]
    set max [lrepeat [expr {$n / 4}] 0.0]
    set np [dict get $r points]
    for {set t 0} {$t < $np} {incr t} {
	set v [::rawfile::row $r $t]
	lappend v 0.0	;# column -1 (lindex end) is ground
	set j 0
	foreach {k name a b} $pairs {
	    set x [expr {abs([lindex $v $a] - [lindex $v $b])}]
	    if {$x > [lindex $max $j]} {lset max $j $x}
	    incr j
	}
    }
    set worst -1.0
    set where ""
    set tsv "path\td\tg\ts\tgs\tgd\tds\n"
    set j 0
    foreach dv $devs {
	set m {}
	foreach name {gs gd ds} {
	    set x [lindex $max $j]
	    lappend m [format %.6f $x]
	    if {$x > $worst} {set worst $x; set where "[lindex $dv 0] V$name"}
	    incr j
	}
	append tsv [join [concat $dv $m] \t] \n
    }
    set f [open vstress_wave.tsv w]
    puts -nonewline $f $tsv
    close $f
    puts "RESULT vstress_wave [format %.9g $worst]"
    puts "RESULT devices [llength $devs]"
    puts "NOTE vstress_wave: worst $where"
    return 0
}

exit [::vstress::main {*}$argv]
