# post.test --
#
#	Lab 2's post-layout figures at tt against a hand estimate made from the extraction
#	(issue 10): the reference's layout (ref/ota.tcl) built and extracted through the
#	registry's procedures, as tests/labs/9-branch/tests/extract.test (the test vehicle) does, and benches loop
#	and dc run at tt on the schematic (pre) and on the extracted netlist (post) through
#	::zosdlab::check::ngspice::benchJob and the pool.
#
#	fc. README.md section 3: fc = gm1 beta / (2 pi C_L), beta = Ci / (Ci + Cx), Cx = Cs + Cp
#	+ Cin, C_L = cload + C_own + Ci Cx / (Ci + Cx) per side (Ci, Cs, Cp read from
#	benches/loop.spice, cload from lab.tsv; Cin 0.13 pF, C_own = Cc + Csc 0.113 + drains
#	0.06 pF from the README). The hand prediction from fc_pre measured:
#	  fu_post = fu_pre (beta_post / beta_pre) (C_L,pre / C_L,post)
#	with the folding node's pole (README, pm: f_nd = gm_nk / (2 pi C_fold), 242 uS and
#	0.155 pF) as a second-order term: |T| = 1 where T = fu / (j f (1 + j f / f_nd)), and
#	C_fold grows by the extraction's C on fp / fn. What the extraction adds, read in Tcl
#	from its simulation netlist, for a differential signal in the loop bench's phi2 state:
#	  - a switch on in phi2 (nmos gated by phi2, pmos by phi2b; phi1 low) joins its two
#	    nets: ap is outp, an is outn, bp and bn are cms (S3, S4);
#	  - a cascode's source net (fp, tp for outp; fn, tn for outn; found as the nets a MOS
#	    not gated by a clock joins to an output) conveys what a capacitor injects there to
#	    its output: C(outp, fp) is no load (it comes back), and C(outn, fp) loads both
#	    outputs by itself (outn through the cap, outp by the current fp passes on);
#	  - C(outp, outn) counts twice (the voltage across it is twice an output's);
#	  - every other net (supplies, biases, clocks, cms, cmg, cs: the pair's common source is
#	    a virtual ground for a differential signal) is AC ground; an input's C to the pair's
#	    drains or an output (Miller, < 1 fF of effect) is counted as to ground;
#	  - the devices: each finger is a device of its own in the layout, so the cascodes'
#	    drains on the outputs and the pair's drains on the folding nodes have 1.8 x the
#	    diffusion of the schematic's shared ones; their junction C from the kit's JUNCAP
#	    parameters (sg13g2_moshv_parm.lib, the tt multipliers of cornerMOShv.lib) at the hand
#	    DC levels (outputs at vcm, folding nodes 0.326 V, cs at vcm + |Vt|).
#	The check: the measured change fc_post / fc_pre - 1 within 25 % of the hand's, k =
#	measured / hand in 0.75..1.25 (and fc must fall). What the hand model leaves out,
#	measured while writing it (each part of the extraction taken out of the post netlist
#	in turn, loop at tt): the wiring R moves fc by 0.08 %; the couplings across a cascode
#	(counted as nothing) 0.09 %; the parts' effects add up to within 0.6 points of the
#	whole's; the folding pole's term (about 1 of the 10 points) rests on the README's
#	C_fold and gm_nk. 25 % of the change (2.5 points) leaves room for these and still
#	misses the prediction with the extracted C doubled (k = 0.54) or halved (k = 1.95),
#	or with the outputs' C left out (k = 2.9).
#
#	gain. At DC no capacitor matters; the wiring R acts through:
#	  - the pair's sources: R_dm, the resistance from M1's source terminals to M2's (cs's
#	    network solved in Tcl), degenerates gm1 by 1 / (1 + gm1 R_dm / 2);
#	  - the folding node's series R: the cascode's source sees (ro_sink || ro_1) + R_w, so
#	    Rout rises by R_w / (ro_sink || ro_1) (about 1e-4: nothing);
#	  - the DC currents in the folding nodes' wiring: the cascodes' 17.3 uA and the pair's
#	    17.4 uA flow to the sinks through it, so the sinks' drains sit dV below the cascodes'
#	    sources (fp's network solved with these currents), and the sinks, 0.148 V into
#	    saturation (0.326 - 0.178 V), lose ro: taken as ro ~ (Vds - Vdsat), a first-order
#	    bound, and A ~ 1 / (g_sink + g_1);
#	  - the bench's rshunt (1e12 on every node): the extraction splits each output (with
#	    ap or an) into ~30 nodes, each with its shunt across Rout (37.5 Mohm: A_pre / gm1).
#	The check: the measured post - pre within a factor 2 of the hand's, k in 0.5..2 (as
#	the test vehicle's extract-2.4), and the gain must fall. Measured while writing it: the folding
#	nodes' R move the gain by 0.0155 dB against the bound's 0.022, cs's 0.0027 (hand
#	0.0026), the shunts 0.0096 (hand 0.0095; with rshunt 1e15 the whole change is 0.0186
#	dB), the output and vss wiring +-0.001 each. A factor 2 catches a 6 dB error many times
#	over, the hand without the folding nodes' IR drop (k = 2.4), and no change at all.
#
#	Figures at tt (the reference's layout of issue 10): fc 25.197 -> 22.637 MHz (-10.16 %),
#	hand 22.660 MHz (-10.07 %): k = 1.009, margin 0.24 of 0.25; gain 81.319 -> 81.291 dB
#	(-0.028), hand -0.034 dB: k = 0.83 (window 0.5..2). 19..25 s wall on two workers
#	(ZOSDLAB_JOBS=2): build 1.5 s, extraction 3 s, then dc post 19 s beside loop post
#	11..13 s, dc pre 3..6 s and loop pre 0.5 s; the Tcl reading and network solves < 1 s.

source [file join [file dirname [file normalize [info script]]] .. .. .. tests helpers.tcl]

if {![info exists ::env(ZOSDLAB_JOBS)]} {set ::env(ZOSDLAB_JOBS) 2}

namespace eval ::post {
    variable lab [::zosdlab::spec::lab 2]
    variable dir [dict get $lab dir]
    variable top [dict get $lab top]
    variable pins [dict get $lab pins]
    variable outs {outp outn}
    variable ins {inp inn}
    # the hand analysis's figures at tt (README.md: section 2 the currents, section 3 the
    # coefficients, section 1 the folding node, section 4 the pair's Vt)
    variable hand [dict create \
	gm1 310e-6	cin 0.13e-12	cown [expr {0.113e-12 + 0.06e-12}] \
	gm_nk 242e-6	cfold 0.155e-12 \
	g_sink 2.52e-6	g_1 1.11e-6	vfold 0.326	vdsat_sink 0.178	vt_pair 0.629 \
	i_casc 17.3e-6	i_pair 17.4e-6	vcm 1.35]
    # the loop bench's phi2 state (phi2 high, phi1 low, phi2b low through XIP / XIN): the
    # gates that turn a MOS on, and the clocks (a MOS gated by one is a switch, no cascode)
    variable on {sg13_hv_nmos phi2 sg13_hv_pmos phi2b}
    variable clocks {phi1 phi2 phi2b}
    variable tolFc 0.25		;# the measured fc change within 25 % of the hand's
    variable gainBand {0.5 2.0}	;# the measured gain change within a factor 2 of the hand's
}
set ::zosdlab::err [open [file join [tmpdir] progress.txt] w]

# ---------------------------------------------------------------------------------
# reading a netlist

# a node's net: the name without extresist's .tN / .nN / .rN
proc ::post::Base {n} {regsub {\.[tnr]\d+$} $n {}}

# ::post::Read --
#	Arguments: a netlist's text. Results: a dict {mos LIST r LIST c LIST}: mos of
#	{name d g s b model params-dict} (Si values), r and c of {a b value}.
proc ::post::Read {text} {
    variable top
    set mos {}
    foreach i [::zosdlab::netlist::instances $text $top] {
	if {![string match sg13_hv_?mos [dict get $i model]]} continue
	set p [dict create ng 1 m 1]
	foreach kv [dict get $i params] {
	    lassign [split $kv =] k v
	    dict set p $k [::zosdlab::netlist::Si $v]
	}
	lappend mos [list [dict get $i name] {*}[dict get $i nodes] [dict get $i model] $p]
    }
    set r {}
    set c {}
    foreach l [split $text \n] {
	if {[regexp {^([RC])\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $l -> t a b v]} {
	    lappend [string tolower $t] [list $a $b [::zosdlab::netlist::Si $v]]
	}
    }
    dict create mos $mos r $r c $c
}

# ::post::Roles --
#	Arguments: the MOS of a netlist (Read). Results: a dict
#	  rep   net -> the net it is joined to by a switch on in phi2 (S3: ap -> outp, ...)
#	  conv  net -> the output whose cascode (a MOS not gated by a clock) has its source
#	        there (fp -> outp, ...)
#	  fold  the conveying nets that are also the input pair's drains (fp fn)
#	  other each output, input and folding net -> its other side's
proc ::post::Roles {mos} {
    variable on
    variable clocks
    variable outs
    variable ins
    variable pins
    set parent [dict create]
    set find {{parent n} {
	while {[dict exists $parent $n]} {set n [dict get $parent $n]}
	return $n
    }}
    foreach m $mos {
	lassign $m name d g s b model
	if {[dict exists $on $model] && [Base $g] eq [dict get $on $model]} {
	    set a [apply $find $parent [Base $d]]
	    set c [apply $find $parent [Base $s]]
	    if {$a eq $c} continue
	    # a pin keeps its name; else the name first in sorted order
	    if {$c in $pins || ($a ni $pins && [string compare $c $a] < 0)} {
		dict set parent $a $c
	    } else {
		dict set parent $c $a
	    }
	}
    }
    set rep [dict create]
    foreach n [dict keys $parent] {dict set rep $n [apply $find $parent $n]}
    set R {{rep n} {expr {[dict exists $rep $n] ? [dict get $rep $n] : $n}}}
    set conv [dict create]
    set gated [dict create]
    foreach m $mos {
	lassign $m name d g s b model
	set g [apply $R $rep [Base $g]]
	set d [apply $R $rep [Base $d]]
	set s [apply $R $rep [Base $s]]
	if {$g in $ins} {dict set gated $d 1; dict set gated $s 1}
	if {$g in $clocks} continue
	foreach {x y} [list $d $s $s $d] {
	    if {$x in $outs && $y ni $outs} {dict set conv $y $x}
	}
    }
    set fold [lsort [lmap n [dict keys $conv] {if {![dict exists $gated $n]} continue; set n}]]
    set other [dict create {*}$outs {*}[lreverse $outs] {*}$ins {*}[lreverse $ins]]
    foreach f $fold {
	set o [dict get $other [dict get $conv $f]]
	foreach g $fold {if {[dict get $conv $g] eq $o} {dict set other $f $g}}
    }
    dict create rep $rep conv $conv fold $fold other $other
}

# a node's net after the phi2 switches' joins
proc ::post::Net {roles n} {
    set n [Base $n]
    if {[dict exists $roles rep $n]} {return [dict get $roles rep $n]}
    return $n
}

# ---------------------------------------------------------------------------------
# the extracted capacitance

# ::post::AddedC --
#	Arguments: the extraction's C (Read), its roles. Results: a dict of figures (F):
#	  outp outn: {gnd pn cross own total} the added load (total = gnd + 2 pn + cross;
#	             own, C to its own cascode's source, is no load)
#	  inp inn:   {gnd pn total} (total = gnd + 2 pn)
#	  fp fn:     {gnd pn bridge total} (total = gnd + 2 pn; bridge, C to an output or an
#	             input, is left out of the folding node's pole)
#	  out in fold: the mean of the two sides' totals
proc ::post::AddedC {cs roles} {
    variable outs
    variable ins
    set conv [dict get $roles conv]
    set other [dict get $roles other]
    set folds [dict get $roles fold]
    set z [dict create]
    foreach n [concat $outs $ins $folds] {
	foreach k {gnd pn cross own bridge} {dict set z $n $k 0.0}
    }
    set add {{z n k v} {dict set z $n $k [expr {[dict get $z $n $k] + $v}]; set z}}
    set cross 0.0
    foreach c $cs {
	lassign $c a b v
	set a [Net $roles $a]
	set b [Net $roles $b]
	if {$a eq $b} continue
	foreach {x y} [list $a $b $b $a] {
	    if {$x in $outs} {
		if {$y eq [dict get $other $x]} {
		    set z [apply $add $z $x pn $v]
		} elseif {[dict exists $conv $y] && [dict get $conv $y] eq $x} {
		    set z [apply $add $z $x own $v]
		} elseif {[dict exists $conv $y]} {
		    set cross [expr {$cross + $v}]
		} else {
		    set z [apply $add $z $x gnd $v]
		}
	    } elseif {$x in $ins} {
		if {$y eq [dict get $other $x]} {
		    set z [apply $add $z $x pn $v]
		} else {
		    set z [apply $add $z $x gnd $v]
		}
	    } elseif {$x in $folds} {
		if {[dict exists $other $x] && $y eq [dict get $other $x]} {
		    set z [apply $add $z $x pn $v]
		} elseif {$y in [concat $outs $ins]} {
		    set z [apply $add $z $x bridge $v]
		} else {
		    set z [apply $add $z $x gnd $v]
		}
	    }
	}
    }
    foreach n $outs {
	dict set z $n cross $cross
	dict set z $n total [expr {[dict get $z $n gnd] + 2 * [dict get $z $n pn] + $cross}]
    }
    foreach n [concat $ins $folds] {
	dict set z $n total [expr {[dict get $z $n gnd] + 2 * [dict get $z $n pn]}]
    }
    foreach {k ns} [list out $outs in $ins fold $folds] {
	dict set z $k [expr {([dict get $z [lindex $ns 0] total] + [dict get $z [lindex $ns 1] total]) / 2.0}]
    }
    return $z
}

# ---------------------------------------------------------------------------------
# the devices' junctions (the kit's JUNCAP2 parameters)

# ::post::Junction --
#	Arguments: model (sg13_hv_nmos|pmos). Results: a dict of the tt junction parameters
#	{cjorbot vbirbot pbot cjorsti vbirsti psti cjorgat vbirgat pgat} (F/m2, F/m, V),
#	read from sg13g2_moshv_parm.lib and the tt multipliers of cornerMOShv.lib.
proc ::post::Junction {model} {
    variable J
    if {[info exists J($model)]} {return $J($model)}
    set models [::zosdlab::kit::path models]
    set kind [string range $model end-3 end]
    set parm [slurp [file join $models sg13g2_moshv_parm.lib]]
    if {![regexp -indices "\\.model sg13g2_hv_${kind}_psp\\s" $parm at]} {error "no sg13g2_hv_${kind}_psp in the kit"}
    # the model's block: up to the next .model
    set block [string range $parm [lindex $at 1] end]
    set next [string first .model $block]
    if {$next > 0} {set block [string range $block 0 $next-1]}
    # the tt section of the corner library: its multipliers
    set corner [slurp [file join $models cornerMOShv.lib]]
    if {![regexp -nocase -lineanchor -indices {^\s*\.lib\s+mos_tt\s*$} $corner at]} {
	error "no section mos_tt in cornerMOShv.lib"
    }
    set corner [string range $corner [lindex $at 1] end]
    if {[regexp -nocase -indices {\.endl} $corner end]} {set corner [string range $corner 0 [lindex $end 0]]}
    set out [dict create]
    foreach k {cjorbot vbirbot pbot cjorsti vbirsti psti cjorgat vbirgat pgat} {
	if {![regexp -nocase "\\m$k\\s*=\\s*('\[^'\]*'|\\S+)" $block -> v]} {error "no $k for $model in the kit"}
	set v [string trim $v ']
	if {[regexp {^([-+0-9.eE]+)\*(\w+)$} $v -> num mul]} {
	    if {![regexp -nocase "\\.param\\s+$mul\\s*=\\s*(\\S+)" $corner -> f]} {error "no $mul in mos_tt"}
	    set v [expr {$num * $f}]
	}
	dict set out $k [expr {double($v)}]
    }
    set J($model) $out
}

# ::post::Geometry --
#	Arguments: model. Results: a dict {z1 z2 wmin} (m): the diffusion lengths the kit's
#	subcircuit of that model (sg13g2_moshv_mod.lib) computes as, ad, ps, pd from when
#	the netlist gives none (z1 an outer strip, z2 one shared between two fingers).
proc ::post::Geometry {model} {
    variable G
    if {[info exists G($model)]} {return $G($model)}
    set t [slurp [file join [::zosdlab::kit::path models] sg13g2_moshv_mod.lib]]
    if {![regexp "\\.subckt $model d g s b\\s*\n\\+(\[^\n\]*)" $t -> line]} {error "no subcircuit $model in the kit"}
    set out [dict create]
    foreach k {z1 z2 wmin} {
	if {![regexp "\\m$k=(\\S+)" $line -> v]} {error "no $k in the kit's $model"}
	dict set out $k [::zosdlab::netlist::Si $v]
    }
    set G($model) $out
}

# ::post::Diffusion --
#	Arguments: one MOS (Read) and which terminal (d|s). Results: {AB P NF Wf} of that
#	terminal (m2, m): as given, else as the kit's sg13_hv_*mos subcircuit computes them
#	from w and ng (its formulas, with Geometry's z1, z2, wmin), times m.
proc ::post::Diffusion {m which} {
    lassign $m name d g s b model p
    set geo [Geometry $model]
    dict with geo {}
    set ng [expr {int([dict get $p ng])}]
    set wf [expr {max([dict get $p w] / $ng, $wmin)}]
    set mult [dict get $p m]
    set a [expr {$which eq "d" ? "ad" : "as"}]
    set pp [expr {$which eq "d" ? "pd" : "ps"}]
    if {[dict exists $p as] && [dict get $p as] > 1e-50} {
	return [list [expr {[dict get $p $a] * $mult}] [expr {[dict get $p $pp] * $mult}] [expr {$ng * $mult}] $wf]
    }
    if {$ng % 2} {
	set ab [expr {$wf * ($z1 + ($ng - 1) / 2.0 * $z2)}]
	set pe [expr {2 * ($wf * (($ng - 1) / 2.0 + 1) + $z1 + ($ng - 1) / 2.0 * $z2)}]
	set abd $ab
	set ped $pe
    } else {
	set ab [expr {$wf * (2 * $z1 + max(0, ($ng - 2) / 2.0) * $z2)}]
	set pe [expr {2 * ($wf * (2 + max($ng - 2, 0) / 2.0) + 2 * $z1 + max($ng - 2, 0) / 2.0 * $z2)}]
	set abd [expr {$wf * $z2 / 2.0 * $ng}]
	set ped [expr {($wf + $z2) * $ng}]
    }
    if {$which eq "d"} {return [list [expr {$abd * $mult}] [expr {$ped * $mult}] [expr {$ng * $mult}] $wf]}
    list [expr {$ab * $mult}] [expr {$pe * $mult}] [expr {$ng * $mult}] $wf
}

# ::post::JunctionC --
#	Arguments: the MOS of a netlist, its roles, a net, a dict net -> DC voltage (the net
#	and the bodies). Results: the junction C (F) of every drain and source on the net:
#	bottom AB, STI edge P - NF Wf, gate edge NF Wf, each C0 (1 + Vr / Vbi)^-p.
proc ::post::JunctionC {mos roles net dc} {
    set sum 0.0
    foreach m $mos {
	lassign $m name d g s b model
	set k [Junction $model]
	foreach which {d s} node [list $d $s] {
	    if {[Net $roles $node] ne $net} continue
	    lassign [Diffusion $m $which] ab pe nf wf
	    set vr [expr {abs([dict get $dc $net] - [dict get $dc [Base $b]])}]
	    set f {{c0 vbi p vr} {expr {$c0 * pow(1 + $vr / $vbi, -$p)}}}
	    set sum [expr {$sum + $ab * [apply $f [dict get $k cjorbot] [dict get $k vbirbot] [dict get $k pbot] $vr]
		+ ($pe - $nf * $wf) * [apply $f [dict get $k cjorsti] [dict get $k vbirsti] [dict get $k psti] $vr]
		+ $nf * $wf * [apply $f [dict get $k cjorgat] [dict get $k vbirgat] [dict get $k pgat] $vr]}]
	}
    }
    return $sum
}

# ---------------------------------------------------------------------------------
# resistor networks

# ::post::Solve --
#	Arguments: resistors {a b ohm}, injected currents (dict node -> A, into the node),
#	the node held at 0 V. Results: a dict node -> V. Dense Gaussian elimination (a net
#	of the reference has < 100 nodes).
proc ::post::Solve {rs inj ref} {
    set idx [dict create]
    foreach r $rs {
	foreach n [lrange $r 0 1] {
	    if {$n ne $ref && ![dict exists $idx $n]} {dict set idx $n [dict size $idx]}
	}
    }
    set N [dict size $idx]
    set M [lrepeat $N [lrepeat [expr {$N + 1}] 0.0]]
    foreach r $rs {
	lassign $r a b ohm
	set g [expr {1.0 / $ohm}]
	foreach {x y} [list $a $b $b $a] {
	    if {$x eq $ref} continue
	    set i [dict get $idx $x]
	    lset M $i $i [expr {[lindex $M $i $i] + $g}]
	    if {$y ne $ref} {
		set j [dict get $idx $y]
		lset M $i $j [expr {[lindex $M $i $j] - $g}]
	    }
	}
    }
    dict for {n a} $inj {
	if {$n eq $ref} continue
	if {![dict exists $idx $n]} {error "node $n is on no resistor of the net"}
	set i [dict get $idx $n]
	lset M $i $N [expr {[lindex $M $i $N] + $a}]
    }
    for {set k 0} {$k < $N} {incr k} {
	set p $k
	for {set i [expr {$k + 1}]} {$i < $N} {incr i} {
	    if {abs([lindex $M $i $k]) > abs([lindex $M $p $k])} {set p $i}
	}
	if {$p != $k} {
	    set t [lindex $M $k]
	    lset M $k [lindex $M $p]
	    lset M $p $t
	}
	set rk [lindex $M $k]
	set piv [lindex $rk $k]
	for {set i [expr {$k + 1}]} {$i < $N} {incr i} {
	    set ri [lindex $M $i]
	    set f [expr {[lindex $ri $k] / $piv}]
	    if {$f == 0} continue
	    for {set j $k} {$j <= $N} {incr j} {lset ri $j [expr {[lindex $ri $j] - $f * [lindex $rk $j]}]}
	    lset M $i $ri
	}
    }
    set x [lrepeat $N 0.0]
    for {set k [expr {$N - 1}]} {$k >= 0} {incr k -1} {
	set s [lindex $M $k $N]
	for {set j [expr {$k + 1}]} {$j < $N} {incr j} {set s [expr {$s - [lindex $M $k $j] * [lindex $x $j]}]}
	lset x $k [expr {$s / [lindex $M $k $k]}]
    }
    set V [dict create $ref 0.0]
    dict for {n i} $idx {dict set V $n [lindex $x $i]}
    return $V
}

# the wiring resistors of one net
proc ::post::NetR {post net} {
    lmap r [dict get $post r] {
	if {[Base [lindex $r 0]] ne $net} continue
	set r
    }
}
proc ::post::Mean {V nodes} {
    set s 0.0
    foreach n $nodes {set s [expr {$s + [dict get $V $n]}]}
    expr {$s / [llength $nodes]}
}

# ::post::PathR --
#	Arguments: the post netlist, a net, the device terminals a current enters by (split
#	evenly), the node it leaves by. Results: the mean voltage of the terminals per ampere.
proc ::post::PathR {post net terms out} {
    set inj [dict create]
    foreach t $terms {dict set inj $t [expr {([dict exists $inj $t] ? [dict get $inj $t] : 0.0) + 1.0 / [llength $terms]}]}
    Mean [Solve [NetR $post $net] $inj $out] $terms
}

# ::post::Terminals --
#	Arguments: the post netlist, a net, and which terminals: ds (drains and sources) or
#	gate. Results: the nodes of that net (its own, not a joined net's) where a MOS has
#	such a terminal.
proc ::post::Terminals {post net {which ds}} {
    set out {}
    foreach m [dict get $post mos] {
	lassign $m name d g s b model
	foreach t [expr {$which eq "gate" ? [list $g] : [list $d $s]}] {
	    if {[Base $t] eq $net} {lappend out $t}
	}
    }
    return $out
}

# ::post::FoldTerminals --
#	Arguments: the post netlist, its roles, a folding net. Results: a dict {casc pair
#	sink}: the nodes of the net at the cascode's source (the MOS that joins it to an
#	output), the input pair's drains (a MOS gated by an input), the sinks' drains (the
#	other MOS on the net).
proc ::post::FoldTerminals {post roles net} {
    variable outs
    variable ins
    set out [dict create casc {} pair {} sink {}]
    foreach m [dict get $post mos] {
	lassign $m name d g s b model
	foreach {t u} [list $d $s $s $d] {
	    if {[Base $t] ne $net} continue
	    if {[Net $roles $g] in $ins} {
		dict lappend out pair $t
	    } elseif {[Net $roles $u] in $outs} {
		dict lappend out casc $t
	    } else {
		dict lappend out sink $t
	    }
	}
    }
    return $out
}

# ---------------------------------------------------------------------------------
# the hand model

# ::post::Bench --
#	Results: the phi2 network of benches/loop.spice (Ci, Cs, Cp, F, at tt where kc = 1)
#	and the lab's cload, and rshunt of benches/dc.spice.
proc ::post::Bench {} {
    variable dir
    variable lab
    set t [slurp [file join $dir benches loop.spice]]
    set out [dict create]
    foreach {k re} {ci {^Cip\s+\S+\s+\S+\s+\{(\S+)\*kc\}} cs {^Csp\s+\S+\s+\S+\s+\{(\S+)\*kc\}} cp {^Cpp\s+\S+\s+\S+\s+(\S+)\s*$}} {
	if {![regexp -line $re $t -> v]} {error "benches/loop.spice: no $k"}
	dict set out $k [::zosdlab::netlist::Si $v]
    }
    dict set out cload [expr {[dict get [::zosdlab::spec::conditions [dict get $lab conditions]] cload] * 1e-12}]
    if {![regexp {rshunt=(\S+)} [slurp [file join $dir benches dc.spice]] -> rs]} {error "benches/dc.spice: no rshunt"}
    dict set out rshunt [::zosdlab::netlist::Si $rs]
    return $out
}

# the loop's crossover with the folding pole: |fu / (f (1 + j f / fnd))| = 1
proc ::post::Cross {fu fnd} {
    set x2 [expr {($fu / $fnd) ** 2}]
    expr {$fu * sqrt((sqrt(1 + 4 * $x2) - 1) / (2 * $x2))}
}

# ::post::FcHand --
#	Arguments: fc pre (Hz, measured), the added C (F): on each output, each input, each
#	folding node (means of the two sides). Results: a dict {fc beta0 beta1 cl0 cl1 fnd0
#	fnd1}: fc post by hand.
proc ::post::FcHand {fcpre dout din dfold} {
    variable hand
    set b [Bench]
    dict with b {}
    dict with hand {}
    set cx0 [expr {$cs + $cp + $cin}]
    set cx1 [expr {$cx0 + $din}]
    set beta0 [expr {$ci / ($ci + $cx0)}]
    set beta1 [expr {$ci / ($ci + $cx1)}]
    set cl0 [expr {$cload + $cown + $ci * $cx0 / ($ci + $cx0)}]
    set cl1 [expr {$cload + $cown + $dout + $ci * $cx1 / ($ci + $cx1)}]
    set pi [expr {acos(-1)}]
    set fnd0 [expr {$gm_nk / (2 * $pi * $cfold)}]
    set fnd1 [expr {$gm_nk / (2 * $pi * ($cfold + $dfold))}]
    set fu0 [expr {$fcpre * sqrt(1 + ($fcpre / $fnd0) ** 2)}]
    set fu1 [expr {$fu0 * $beta1 / $beta0 * $cl0 / $cl1}]
    dict create fc [Cross $fu1 $fnd1] beta0 $beta0 beta1 $beta1 cl0 $cl0 cl1 $cl1 fnd0 $fnd0 fnd1 $fnd1
}

# ::post::GainHand --
#	Arguments: the post netlist and its roles, the pre gain (dB, measured). Results: a
#	dict of the parts (dB) and their sum `total`, with the figures behind them: r_dm
#	(ohm), dv (V, the folding nodes' mean IR drop), r_w (ohm), nodes (extra nodes a side).
proc ::post::GainHand {post roles gainpre {parts {degen ir rw shunt}}} {
    variable hand
    variable ins
    variable outs
    dict with hand {}
    set out [dict create]
    # the pair's sources: M1's (gate inp) to M2's (gate inn) on their common net (cs)
    set t1 {}
    set t2 {}
    foreach m [dict get $post mos] {
	lassign $m name d g s b model
	set k [lsearch $ins [Net $roles $g]]
	if {$k < 0} continue
	foreach t [list $d $s] {
	    if {[Net $roles $t] ni [dict get $roles fold]} {lappend t[expr {$k + 1}] $t; set csnet [Net $roles $t]}
	}
    }
    set inj [dict create]
    foreach t $t1 {dict set inj $t [expr {1.0 / [llength $t1]}]}
    foreach t $t2 {dict set inj $t [expr {-1.0 / [llength $t2]}]}
    set V [Solve [NetR $post $csnet] $inj [lindex $t2 0]]
    dict set out r_dm [expr {[Mean $V $t1] - [Mean $V $t2]}]
    dict set out degen [expr {-20 * log10(1 + $gm1 * [dict get $out r_dm] / 2)}]
    # the folding nodes: the cascodes' and the pair's DC currents to the sinks
    set dv 0.0
    set rw 0.0
    foreach f [dict get $roles fold] {
	set ft [FoldTerminals $post $roles $f]
	dict with ft {}
	set inj [dict create]
	foreach {ts a} [list $casc [expr {$i_casc / [llength $casc]}] $pair [expr {$i_pair / [llength $pair]}] \
		$sink [expr {-($i_casc + $i_pair) / [llength $sink]}]] {
	    foreach t $ts {dict set inj $t [expr {([dict exists $inj $t] ? [dict get $inj $t] : 0.0) + $a}]}
	}
	set V [Solve [NetR $post $f] $inj [lindex $sink 0]]
	set dv [expr {$dv + ([Mean $V $casc] - [Mean $V $sink]) / 2.0}]
	set rw [expr {$rw + ([Mean $V $casc] - [Mean $V $sink]) / ($i_casc + $i_pair) / 2.0}]
    }
    dict set out dv $dv
    dict set out r_w $rw
    set share [expr {$g_sink / ($g_sink + $g_1)}]
    dict set out ir [expr {20 * log10(1 - $share * $dv / ($vfold - $vdsat_sink))}]
    dict set out rw [expr {20 * log10(1 + $rw * ($g_sink + $g_1))}]
    # the bench's shunts on the outputs' extra nodes (an output with what S3 joins to it)
    set rout [expr {10 ** ($gainpre / 20.0) / $gm1}]
    set n 0.0
    foreach o $outs {
	set nodes [dict create]
	set nets [dict create]
	foreach e [concat [dict get $post r] [dict get $post c] [lmap m [dict get $post mos] {lrange $m 1 4}]] {
	    foreach x [lrange $e 0 end] {
		if {[Net $roles $x] eq $o && ![string is double -strict $x]} {dict set nodes $x 1; dict set nets [Base $x] 1}
	    }
	}
	set n [expr {$n + ([dict size $nodes] - [dict size $nets]) / 2.0}]
    }
    dict set out nodes $n
    dict set out shunt [expr {-20 * log10(1 + $n * $rout / [dict get [Bench] rshunt])}]
    dict set out total [tcl::mathop::+ {*}[lmap p $parts {dict get $out $p}]]
    return $out
}

# The checks. fc: k = measured change / hand change within 1 +- tolFc; gain: k within
# gainBand (a change of the wrong sign, or none, misses both).
proc ::post::FcCheck {pre post hand} {
    set k [expr {($post / $pre - 1) / ($hand / $pre - 1)}]
    expr {abs($k - 1) <= $::post::tolFc ? "pass" : "miss"}
}
proc ::post::GainCheck {pre post hand} {
    set k [expr {($post - $pre) / double($hand)}]
    lassign $::post::gainBand lo hi
    expr {$k >= $lo && $k <= $hi ? "pass" : "miss"}
}

# ---------------------------------------------------------------------------------
# runs (a missing tool errors here, so every test below fails: never a skip)

proc ::post::Dir {name} {file join [tmpdir] $name}
proc ::post::Job {id job} {dict merge $job [dict create id $id label $id]}

set ::post::setupError ""
if {[catch {
    namespace eval ::post {
	set t0 [clock milliseconds]
	# wave 1: Magic builds the reference's layout
	set d [Dir build]
	file mkdir $d
	file copy -force [file join $dir ref ota.tcl] [file join $d ota.tcl]
	::zosdlab::pool::run [list [Job build [::zosdlab::check::build::scriptJob ota.tcl $top $d]]]
	set built [::zosdlab::check::build::built $d $top]
	# wave 2: the extraction, as the grader runs it (wiring R on)
	set ctx [dict create lab [dict create top $top pins $pins] have [dict create layout $built]]
	::zosdlab::pool::run [list [Job extract [::zosdlab::check::extract::job $ctx [dict create dir [Dir extract]]]]]
	set net [::zosdlab::check::extract::netlists [Dir extract] $top $pins]
	# wave 3: loop and dc at tt, pre and post, the longest first
	set corner [dict get [::zosdlab::spec::corners tt] tt]
	set jobs {}
	foreach {name bench dut} [list dc-post dc [dict get $net sim_netlist] loop-post loop [dict get $net sim_netlist] \
		dc-pre dc [file join $dir ref ota.spice] loop-pre loop [file join $dir ref ota.spice]] {
	    lappend jobs [Job $name [::zosdlab::check::ngspice::benchJob $lab $bench $corner $dut [Dir $name]]]
	}
	::zosdlab::pool::run $jobs
	set fig [dict create]
	foreach name {dc-post loop-post dc-pre loop-pre} {
	    dict set fig $name [::zosdlab::check::ngspice::figures [Dir $name]]
	}
	set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
	set post [Read [slurp [dict get $net sim_netlist]]]
	set pre [Read [slurp [file join $dir ref ota.spice]]]
	set roles [Roles [dict get $post mos]]
    }
} err]} {
    set ::post::setupError $err
    puts stderr "post.test setup failed: $::errorInfo"
}
proc ::post::Setup {} {
    if {$::post::setupError ne ""} {error "setup failed: $::post::setupError"}
}
proc ::post::Fig {run name} {
    if {![dict exists $::post::fig $run $name]} {error "$run gave no $name: [dict get $::post::fig $run]"}
    dict get $::post::fig $run $name
}

# ::post::Model --
#	Arguments: a scale on every C the extraction adds, and 0 to leave the outputs' out.
#	Results: the hand's added C (AddedC, with the junctions: jout, jfold) and fc post.
proc ::post::Model {{scale 1.0} {outputs 1}} {
    variable hand
    variable outs
    variable roles
    variable post
    variable pre
    set z [AddedC [dict get $post c] $roles]
    # the junctions: post (each finger its own diffusion) less pre (the schematic's
    # shared diffusions), at the hand DC levels
    set vcm [dict get $hand vcm]
    set dc [dict create vss 0.0 vdd [dict get [dict get [::zosdlab::spec::corners tt] tt] vdd_v] \
	cs [expr {$vcm + [dict get $hand vt_pair]}]]
    foreach o $outs {dict set dc $o $vcm}
    foreach f [dict get $roles fold] {dict set dc $f [dict get $hand vfold]}
    set preRoles [Roles [dict get $pre mos]]
    foreach {k nets} [list jout $outs jfold [dict get $roles fold]] {
	set s 0.0
	foreach n $nets {
	    set s [expr {$s + ([JunctionC [dict get $post mos] $roles $n $dc] \
		- [JunctionC [dict get $pre mos] $preRoles $n $dc]) / 2.0}]
	}
	dict set z $k $s
    }
    set dout [expr {$outputs ? $scale * ([dict get $z out] + [dict get $z jout]) : 0.0}]
    set din [expr {$scale * [dict get $z in]}]
    set dfold [expr {$scale * ([dict get $z fold] + [dict get $z jfold])}]
    dict merge $z [FcHand [Fig loop-pre fc] $dout $din $dfold] [dict create dout $dout din $din dfold $dfold]
}

# ---------------------------------------------------------------------------------
# the runs and the extraction's nets

test post-1.1 {the runs: the extraction carries wiring R, and loop and dc gave fc and gain pre and post} -body {
    ::post::Setup
    list [dict get $::post::net wiring_r] \
	[string is double -strict [::post::Fig loop-pre fc]] [string is double -strict [::post::Fig loop-post fc]] \
	[string is double -strict [::post::Fig dc-pre gain]] [string is double -strict [::post::Fig dc-post gain]]
} -result {1 1 1 1 1}

test post-1.2 {the extraction's nets for a differential signal in phi2: S3 and S4 join ap, an, bp, bn to outp, outn and cms (phi2b to vss: XIN); the cascodes' sources convey to their outputs; the folding nodes are fp and fn} -body {
    ::post::Setup
    set r $::post::roles
    list [lsort -stride 2 [dict get $r rep]] [lsort -stride 2 [dict get $r conv]] [dict get $r fold] \
	[dict get $r other fp]
} -result {{an outn ap outp bn cms bp cms phi2b vss} {fn outn fp outp tn outn tp outp} {fn fp} fn}

test post-1.3 {the hand's C: every capacitor on an output, an input or a folding node is counted once, in one class (the classes add up to the extraction's sums)} -body {
    ::post::Setup
    set z [::post::AddedC [dict get $::post::post c] $::post::roles]
    # each net's C from the netlist directly (after the joins), against the classes
    set ok 1
    foreach n {outp outn inp inn fp fn} {
	set s 0.0
	foreach c [dict get $::post::post c] {
	    lassign $c a b v
	    set a [::post::Net $::post::roles $a]
	    set b [::post::Net $::post::roles $b]
	    if {$a ne $b && $n in [list $a $b]} {set s [expr {$s + $v}]}
	}
	set k [expr {[dict get $z $n gnd] + [dict get $z $n pn]}]
	if {$n in {outp outn}} {
	    # its couplings to the other side's cascode sources (both outputs carry their sum)
	    set across 0.0
	    foreach c [dict get $::post::post c] {
		lassign $c a b v
		set a [::post::Net $::post::roles $a]
		set b [::post::Net $::post::roles $b]
		foreach {x y} [list $a $b $b $a] {
		    if {$x eq $n && [dict exists $::post::roles conv $y] && [dict get $::post::roles conv $y] ne $n} {
			set across [expr {$across + $v}]
		    }
		}
	    }
	    set k [expr {$k + $across + [dict get $z $n own]}]
	}
	if {$n in {fp fn}} {set k [expr {$k + [dict get $z $n bridge]}]}
	if {abs($k - $s) > 1e-9 * $s} {set ok 0}
    }
    list $ok [expr {[dict get $z out] > 0}] [expr {[dict get $z in] > 0}] [expr {[dict get $z fold] > 0}]
} -result {1 1 1 1}

# ---------------------------------------------------------------------------------
# fc

test post-2.1 {fc falls with the layout, and the hand model says it falls} -body {
    ::post::Setup
    set m [::post::Model]
    list [expr {[::post::Fig loop-post fc] < [::post::Fig loop-pre fc]}] \
	[expr {[dict get $m fc] < [::post::Fig loop-pre fc]}]
} -result {1 1}

test post-2.2 {fc post at tt: the measured change from pre within 25 % of the hand prediction from the extracted C} -body {
    ::post::Setup
    set m [::post::Model]
    set pre [::post::Fig loop-pre fc]
    set post [::post::Fig loop-post fc]
    set k [expr {($post / $pre - 1) / ([dict get $m fc] / $pre - 1)}]
    set z $m
    puts stderr [format "post.test: fc pre %.4f, post %.4f MHz (%+.2f %%); hand %.4f MHz (%+.2f %%): k = %.3f\
	(tolerance %.2f, margin %.3f). Added C a side (fF): outputs %.2f wiring (to ground %.2f/%.2f, outp-outn %.2f\
	x 2, across the cascodes %.2f; to their own cascode %.2f/%.2f, no load) + %.2f junction; inputs %.2f\
	(%.2f/%.2f, inp-inn %.2f x 2); folding nodes %.2f wiring + %.2f junction. beta %.4f -> %.4f, C_L %.4f -> %.4f pF,\
	f_nd %.1f -> %.1f MHz; wall %.1f s" \
	[expr {$pre / 1e6}] [expr {$post / 1e6}] [expr {100 * ($post / $pre - 1)}] \
	[expr {[dict get $m fc] / 1e6}] [expr {100 * ([dict get $m fc] / $pre - 1)}] $k $::post::tolFc \
	[expr {$::post::tolFc - abs($k - 1)}] \
	[expr {[dict get $z out] * 1e15}] [expr {[dict get $z outp gnd] * 1e15}] [expr {[dict get $z outn gnd] * 1e15}] \
	[expr {[dict get $z outp pn] * 1e15}] [expr {[dict get $z outp cross] * 1e15}] \
	[expr {[dict get $z outp own] * 1e15}] [expr {[dict get $z outn own] * 1e15}] [expr {[dict get $z jout] * 1e15}] \
	[expr {[dict get $z in] * 1e15}] [expr {[dict get $z inp total] * 1e15}] [expr {[dict get $z inn total] * 1e15}] \
	[expr {[dict get $z inp pn] * 1e15}] [expr {[dict get $z fold] * 1e15}] [expr {[dict get $z jfold] * 1e15}] \
	[dict get $m beta0] [dict get $m beta1] [expr {[dict get $m cl0] * 1e12}] [expr {[dict get $m cl1] * 1e12}] \
	[expr {[dict get $m fnd0] / 1e6}] [expr {[dict get $m fnd1] / 1e6}] $::post::wall]
    ::post::FcCheck $pre $post [dict get $m fc]
} -result pass

test post-2.3 {would it fail: the hand prediction with the extracted C doubled, halved, or with the outputs' C left out misses; a measured change just past the tolerance misses, just inside passes} -body {
    ::post::Setup
    set pre [::post::Fig loop-pre fc]
    set post [::post::Fig loop-post fc]
    set h [dict get [::post::Model] fc]
    set out {}
    set ks {}
    foreach {scale outputs} {2.0 1 0.5 1 1.0 0} {
	set hx [dict get [::post::Model $scale $outputs] fc]
	lappend out [::post::FcCheck $pre $post $hx]
	lappend ks [format %.3f [expr {($post / $pre - 1) / ($hx / $pre - 1)}]]
    }
    puts stderr "post.test: fc, k with the extracted C doubled, halved, the outputs' left out: [join $ks {, }]"
    # the measured change at (1 +- 1.01 tol) and (1 +- 0.99 tol) times the hand's
    foreach f {1.01 0.99} {
	foreach sign {1 -1} {
	    lappend out [::post::FcCheck $pre [expr {$pre * (1 + (1 + $sign * $f * $::post::tolFc) * ($h / $pre - 1))}] $h]
	}
    }
    # no change at all, and a rise as large as the hand's fall
    lappend out [::post::FcCheck $pre $pre $h] [::post::FcCheck $pre [expr {2 * $pre - $h}] $h]
} -result {miss miss miss miss miss pass pass miss miss}

test post-2.4 {the hand model leaves out the series R: the outputs' and the inputs' paths put their R C poles above 100 x fc} -body {
    ::post::Setup
    set m [::post::Model]
    set fc [::post::Fig loop-post fc]
    set out {}
    set cin [expr {[dict get [::post::Bench] cs] + [dict get [::post::Bench] cp] + [dict get $::post::hand cin]}]
    foreach {net which c} [list outp ds [dict get $m cl1] outn ds [dict get $m cl1] inp gate $cin inn gate $cin] {
	set terms [::post::Terminals $::post::post $net $which]
	set r [::post::PathR $::post::post $net $terms $net]
	dict set ::post::pathR $net $r
	lappend out [expr {1 / (2 * acos(-1) * $r * $c) > 100 * $fc}]
    }
    puts stderr [format "post.test: series R from the pin to the devices (ohm): outp %.2f, outn %.2f, inp %.2f, inn %.2f" \
	{*}[lmap n {outp outn inp inn} {dict get $::post::pathR $n}]]
    set out
} -result {1 1 1 1}

# ---------------------------------------------------------------------------------
# the DC gain

test post-3.1 {the gain falls with the layout, and the hand model says it falls} -body {
    ::post::Setup
    set h [::post::GainHand $::post::post $::post::roles [::post::Fig dc-pre gain]]
    list [expr {[::post::Fig dc-post gain] < [::post::Fig dc-pre gain]}] [expr {[dict get $h total] < 0}]
} -result {1 1}

test post-3.2 {gain post - pre at tt within a factor 2 of the hand expectation from the wiring R (gm1 degenerated by cs, the sinks' Vds lowered by the folding nodes' IR drop, the bench's shunts)} -body {
    ::post::Setup
    set pre [::post::Fig dc-pre gain]
    set post [::post::Fig dc-post gain]
    set h [::post::GainHand $::post::post $::post::roles $pre]
    puts stderr [format "post.test: gain pre %.4f, post %.4f dB (%+.4f); hand %+.4f dB: k = %.3f (window %s):\
	cs R_dm %.3f ohm %+.4f, folding IR drop %.3f mV %+.4f, folding series R %.2f ohm %+.5f, %.1f extra nodes a\
	side on rshunt %+.4f" $pre $post [expr {$post - $pre}] [dict get $h total] \
	[expr {($post - $pre) / [dict get $h total]}] $::post::gainBand [dict get $h r_dm] [dict get $h degen] \
	[expr {[dict get $h dv] * 1e3}] [dict get $h ir] [dict get $h r_w] [dict get $h rw] [dict get $h nodes] \
	[dict get $h shunt]]
    ::post::GainCheck $pre $post [dict get $h total]
} -result pass

test post-3.3 {would it fail: the hand without the folding nodes' IR drop misses; no change, a change of the other sign, and 6 dB less gain miss; the window's edges} -body {
    ::post::Setup
    set pre [::post::Fig dc-pre gain]
    set post [::post::Fig dc-post gain]
    set h [dict get [::post::GainHand $::post::post $::post::roles $pre] total]
    set noir [dict get [::post::GainHand $::post::post $::post::roles $pre {degen rw shunt}] total]
    puts stderr [format "post.test: gain, k without the folding nodes' IR drop: %.3f" [expr {($post - $pre) / $noir}]]
    lassign $::post::gainBand lo hi
    list [::post::GainCheck $pre $post $noir] [::post::GainCheck $pre $pre $h] \
	[::post::GainCheck $pre [expr {$pre - ($post - $pre)}] $h] [::post::GainCheck $pre [expr {$pre - 6}] $h] \
	[::post::GainCheck $pre [expr {$pre + $hi * 1.01 * $h}] $h] [::post::GainCheck $pre [expr {$pre + $hi * 0.99 * $h}] $h] \
	[::post::GainCheck $pre [expr {$pre + $lo * 0.99 * $h}] $h] [::post::GainCheck $pre [expr {$pre + $lo * 1.01 * $h}] $h]
} -result {miss miss miss miss miss pass miss pass}

close $::zosdlab::err
# The run folders stay for a look only when a test failed.
if {$::tcltest::numTests(Failed) == 0} {file delete -force [tmpdir]}
tcltest::cleanupTests
