# Lab 5 check `caps.tcl`: the integrator's gain per cycle (bench ratio's `ratio`) and the sampling
# capacitance (its `cs`) predicted from a netlist's capacitors, with no simulation.
#
# Usage: tclsh caps.tcl NETLIST MODELS SECTION. NETLIST: the DUT (the schematic with its blocks, or
# the extraction's simulation netlist); MODELS: the kit's ngspice model folder; SECTION: the corner's
# cap section of cornerCAP.lib (cap_typ, cap_wcs, ...), whose cap_carea (F/um2) and the model's CJSW
# (F/um, capacitors_mod.lib) give each cap_cmim: m (CJ w l + CJSW 2 (w + l)).
# The nets, in top subcircuit integ: xp, xn, outp, outn, inp, inn (pins); the top plates of Cs (ctp,
# ctn): the nets a MOS gated by phi2 (S4) joins to xp and xn; the bottom plates (cbp, cbn): the other
# plates of the cap_cmim units on them. An extracted net's pieces (name.t3, name.n1) are one net.
# C(a, b): every capacitor between nets a and b, the cap_cmim units and the extraction's C elements.
# The relation (bench ratio's cycles 1 and 3 differ only in the input u = vin held through phi2,
# from S1's tracking to the phase's end; vdac, the same in both, cancels). Charge on the p side's
# island {xp, ctp} from one phi2's end to the next: xp holds its charge in phi1, ctp takes its
# charge at phi1's end (S2 open) and joins xp in phi2; both sit at the virtual ground at the phase
# ends. So for every other net k, xp's C to k counts k's change from phi2's end to the next, and
# ctp's C to k counts k's change from phi1's end to phi2's: the bottom plates (vin to vref: -u/2 on
# cbp, +u/2 on cbn), the inputs (+u/2 on inp over the cycle, none within it), the outputs (dvod / 2 on
# outp, both). The n side the same, mirrored; their sum (the islands' common mode drops out):
#   g = S / Co, S = C(ctp,cbp) - C(ctp,cbn) - C(xp,inp) + C(xp,inn) + (n side: p <-> n)
#               Co = C(xp,outp) + C(ctp,outp) - C(xp,outn) - C(ctp,outn) + (n side)
# Left out: the supplies, references and clocks (the same in both cycles), the other island (at the
# virtual ground), and what no capacitor of the netlist holds: the OTA's finite gain (g less by
# (1 + (Cs + Cp) / Ci) / A, ~1.3e-4), S1's turn-off feed-through, the devices' own capacitances.
# So g is compared as a change from before layout to after it (benches.test).
# Prints RESULT ratio_caps (V/V), ratio_mim (the cap_cmim units alone), cs_mim, ci_mim (F: one
# side's units, the mean of p and n), s_wire, co_wire (F: what the other capacitors add to S and Co),
# and the NOTE lines of nets not found (no RESULT then).
package require Tcl 8.6
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. .. lib]
package require zosdlab

namespace eval ::caps {}

# ::caps::base --
#	Results: an extracted net's name without its piece suffix (.t3, .n1).
proc ::caps::base {n} {regsub {\.[tn]\d+$} $n {}}

# ::caps::model --
#	Results: {CJ CJSW} of the kit's cmim_core at cap section SECTION.
proc ::caps::model {models section} {
    set corner [::zosdlab::readfile [file join $models cornerCAP.lib]]
    if {![regexp -nocase "\\.lib\\s+$section\\s*\\n(.*?)\\.endl" $corner -> body]} {
	error "no section $section in cornerCAP.lib"
    }
    if {![regexp -nocase {\.param\s+cap_carea\s*=\s*(\S+)} $body -> cj]} {error "no cap_carea in $section"}
    set mod [::zosdlab::readfile [file join $models capacitors_mod.lib]]
    if {![regexp -nocase {model\s+cmim_core\s+C\s*\([^)]*CJSW=(\S+?)\)} $mod -> cjsw]} {error "no CJSW of cmim_core"}
    list [expr [string map {E e} $cj]] [expr [string map {E e} $cjsw]]
}

proc ::caps::main {netlist models section} {
    lassign [model $models $section] cj cjsw
    set text [::zosdlab::readfile $netlist]
    # C between base nets (both orders), from cap_cmim units and C elements of the top subcircuit
    set C [dict create]
    set mim [dict create]
    set add {{C a b v} {
	foreach {x y} [list $a $b $b $a] {dict set C $x,$y [expr {([dict exists $C $x,$y] ? [dict get $C $x,$y] : 0.0) + $v}]}
	return $C
    }}
    set mos {}
    foreach i [::zosdlab::netlist::instances $text integ] {
	set nodes [lmap n [dict get $i nodes] {base $n}]
	set p [dict create m 1]
	foreach kv [dict get $i params] {
	    lassign [split $kv =] k v
	    dict set p [string tolower $k] [::zosdlab::netlist::Si $v]
	}
	switch -glob -- [dict get $i model] {
	    cap_cmim {
		lassign $nodes a b
		set w [expr {[dict get $p w] * 1e6}]
		set l [expr {[dict get $p l] * 1e6}]
		set v [expr {[dict get $p m] * ($cj * $w * $l + $cjsw * 2.0 * ($w + $l))}]
		set C [apply $add $C $a $b $v]
		set mim [apply $add $mim $a $b $v]
	    }
	    sg13_hv_?mos {lappend mos $nodes}
	}
    }
    set in 0
    foreach line [split $text \n] {
	set w [regexp -all -inline {\S+} $line]
	switch -glob -- [string tolower [lindex $w 0]] {
	    .subckt {set in [expr {[string tolower [lindex $w 1]] eq "integ"}]}
	    .ends {set in 0}
	    c* {
		if {$in && [llength $w] == 4} {
		    set C [apply $add $C [base [lindex $w 1]] [base [lindex $w 2]] [::zosdlab::netlist::Si [lindex $w 3]]]
		}
	    }
	}
    }
    # the top plates: what S4 (gate phi2) joins to each summing node; the bottom plates: the
    # other plate of the cap_cmim units there
    set nets [dict create]
    foreach {x t b} {xp ctp cbp xn ctn cbn} {
	foreach m $mos {
	    lassign $m d g s
	    if {$g ne "phi2"} continue
	    if {$d eq $x && $s ne $x} {dict set nets $t $s}
	    if {$s eq $x && $d ne $x} {dict set nets $t $d}
	}
	if {![dict exists $nets $t]} {puts "NOTE caps.tcl: no MOS gated by phi2 on $x (S4)"; return 0}
	set top [dict get $nets $t]
	set bot [lsort -unique [lmap k [dict keys $mim] {
	    lassign [split $k ,] a o
	    if {$a ne $top} continue
	    set o
	}]]
	if {[llength $bot] != 1} {puts "NOTE caps.tcl: [llength $bot] nets of cap_cmim units on Cs's top plate $top, one expected"; return 0}
	dict set nets $b [lindex $bot 0]
    }
    set get {{D a b} {expr {[dict exists $D $a,$b] ? [dict get $D $a,$b] : 0.0}}}
    set S 0.0; set Co 0.0; set Sm 0.0; set Cm 0.0; set cs 0.0; set ci 0.0
    # each side: its summing node, output, input, top and bottom plate; the other side's output,
    # input and bottom plate
    foreach {x o i t b oo io bo} {xp outp inp ctp cbp outn inn cbn  xn outn inn ctn cbn outp inp cbp} {
	set t [dict get $nets $t]; set b [dict get $nets $b]; set bo [dict get $nets $bo]
	set S [expr {$S + [apply $get $C $t $b] - [apply $get $C $t $bo] - [apply $get $C $x $i] + [apply $get $C $x $io]}]
	set Co [expr {$Co + [apply $get $C $x $o] + [apply $get $C $t $o] - [apply $get $C $x $oo] - [apply $get $C $t $oo]}]
	set Sm [expr {$Sm + [apply $get $mim $t $b]}]
	set Cm [expr {$Cm + [apply $get $mim $x $o]}]
    }
    if {$Co <= 0 || $Cm <= 0} {puts "NOTE caps.tcl: no capacitance from the outputs to the summing nodes (Ci)"; return 0}
    puts "RESULT ratio_caps [expr {$S / $Co}]"
    puts "RESULT ratio_mim [expr {$Sm / $Cm}]"
    puts "RESULT cs_mim [expr {$Sm / 2.0}]"
    puts "RESULT ci_mim [expr {$Cm / 2.0}]"
    puts "RESULT s_wire [expr {$S - $Sm}]"
    puts "RESULT co_wire [expr {$Co - $Cm}]"
    return 0
}

exit [::caps::main {*}$argv]
