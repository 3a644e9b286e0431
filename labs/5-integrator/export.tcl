# export.tcl -- lab 5's figures for lab 6's behavioural loop, from a reference run.
#
#	tclsh export.tcl RESULTS.json > extracted.tsv
#
# RESULTS.json: the results file of `zosdlab ref 5` (docs/results.md; `make datasheet LAB=5` runs
# this on it). Writes, for each corner graded after layout, the extracted integrator's figures
# that lab 6's loop takes (labs/6-modulator/analysis/mash.tcl):
#   adc     the OTA's DC gain, V/V (the row ota_gain: the lowest over the swing)
#   g1      the integrator's gain per cycle Cs/Ci (the row ratio); e1 = g1 / 0.5 - 1
#   settle  the largest step's 0.1 % settling time, s (the row int_settle)
#   pm      the phase margin, deg (the row ota_pm)
# and a last line per figure, corner `worst`: the worst of the corners (the lowest gain and
# pm, the largest |e1| and settle). Every figure is the grader's, after layout; nothing is
# measured here. A figure with no passing post-layout line is an error (exit 1): the loop must
# not run on a guess.
package require json

# The worst of a figure's values: the lowest gain and phase margin, the longest settle, the g1
# farthest from 0.5 and the e1 farthest from 0.
proc worst {name vals} {
    switch -- $name {
	adc - pm {return [tcl::mathfunc::min {*}$vals]}
	settle {return [tcl::mathfunc::max {*}$vals]}
    }
    set ref [expr {$name eq "g1" ? 0.5 : 0.0}]
    set w [lindex $vals 0]
    foreach v $vals {if {abs($v - $ref) > abs($w - $ref)} {set w $v}}
    return $w
}

proc main {path} {
    set f [open $path r]
    set d [::json::json2dict [read $f]]
    close $f
    if {[dict get $d lab] != 5} {error "$path is lab [dict get $d lab]'s results, not lab 5's"}
    set lines [dict get [lindex [dict get $d checks] 0] lines]
    # row -> {scale-to-SI name}
    set want {ota_gain {adc db} ratio {g1 1} int_settle {settle 1e-9} ota_pm {pm 1}}
    set got [dict create]
    foreach l $lines {
	set row [dict get $l row]
	if {![dict exists $want $row] || [dict get $l stage] ne "post"} continue
	if {[dict get $l status] ne "pass" || [dict get $l measured] eq "null"} {
	    error "$row at [dict get $l corner] after layout: [dict get $l status], no figure to export"
	}
	lassign [dict get $want $row] name scale
	set v [dict get $l measured]
	set v [expr {$scale eq "db" ? pow(10.0, $v / 20.0) : $v * $scale}]
	dict set got $name [dict get $l corner] $v
    }
    foreach {row spec} $want {
	if {![dict exists $got [lindex $spec 0]]} {error "no post-layout line of $row in $path"}
    }
    puts "# lab 5's extracted integrator for lab 6's loop (labs/5-integrator/export.tcl; SI units)"
    puts "figure\tcorner\tvalue"
    foreach name {adc g1 e1 settle pm} {
	set src [expr {$name eq "e1" ? "g1" : $name}]
	set vals {}
	dict for {corner v} [dict get $got $src] {
	    if {$name eq "e1"} {set v [expr {$v / 0.5 - 1.0}]}
	    puts [format "%s\t%s\t%.6g" $name $corner $v]
	    lappend vals $v
	}
	set worst [worst $name $vals]
	puts [format "%s\tworst\t%.6g" $name $worst]
    }
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh export.tcl RESULTS.json > extracted.tsv"
    exit 2
}
if {[catch {main [lindex $argv 0]} err]} {
    puts stderr "export.tcl: $err"
    exit 1
}
