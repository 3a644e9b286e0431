# magic_extract.tcl -- extract a built layout for LVS and for simulation.
#
# Run by Magic (magic -dnull -noconsole -rcfile <kit magicrc> magic_extract.tcl)
# in a run folder that holds TOP.mag and its generated cells (copied there, so
# the .ext files land in the run folder too). Environment: ZOSDLAB_TOP;
# ZOSDLAB_EXTRACT_STAGE, the stages to run ("c", "r" or "c r", the default);
# ZOSDLAB_EXTRACT_R=off skips the wiring R (stage r writes nothing; the tests use
# it to show that the check of the wiring R can fail).
#
# The grader runs the two stages as two Magic processes in one job (checks/
# extract.tcl), so that Magic dying inside extresist (it does on some layouts, e.g.
# two pins shorted) still leaves stage c's netlists.
#   stage c, the layout as built (hierarchical):
#     TOP_lvs.spice       ext2spice lvs: devices only, for netgen
#     TOP_sim_c_raw.spice ngspice, flat: devices and every coupling and ground
#                         capacitance (cthresh 0); the fallback simulation netlist
#     stdout: ZOSDLAB_EXTRACT_OK or ZOSDLAB_EXTRACT_ERROR <message>
#   stage r, wiring R:
#     TOP_sim_raw.spice   ngspice, flat: the same devices and capacitances, and the
#                         wiring resistance from extresist
#     stdout: ZOSDLAB_WIRING_R_OK, ZOSDLAB_WIRING_R_OFF or ZOSDLAB_WIRING_R_ERROR
#     <message>; none when Magic died
# The grader rewrites the simulation netlist in a canonical order (checks/
# extract.tcl, Reorder). Magic exits 0 either way.
#
# Wiring R: Magic 8.3's extresist flow (extract all; ext2sim; extresist all;
# ext2spice extresist on), with these choices and reasons:
#   - The generated cells (devices, via stacks) are flattened into the top cell in
#     place and without their labels first. extresist is unreliable on a hierarchy,
#     and a flattened cell's label (S1's "D", "S", the plate's "C2") aliases the
#     net's name onto that point: ext2spice then merges the resistor's two ends and
#     drops it (the 27 ohm via stack from S1 to the Metal5 plate vanished so). The
#     top cell's own labels (the lab's pins) stay: they are the ports.
#   - extresist all: every net, whatever its lumped R. extresist picks nets, and
#     prunes small resistors, against the driving device's resistance / tolerance;
#     here every net is driven from its port, whose resistance Magic takes as 0, so
#     nothing is pruned by it: tolerance 10 is set explicitly, and 1, 10, 100 and
#     1000 give the same netlist on the reference.
#   - extresist simplify on (the default; off gives the same here): series pieces
#     merge into one resistor from a port to each device terminal, so the netlist
#     stays small (the reference: 9 R for its 7 nets, 31 elements in all against 22
#     with C only) and keeps every resistance that matters: S1's and S2's contact and
#     Via1 rows and via stacks (28.7 and 30.9 ohm from cbot and ctop, 1.9 ohm from in
#     and vcm), the gates (24 ohm), the plates' connections (0.1 and 0.02 ohm).
#   - ext2spice rthresh 0: no resistor dropped (the plate connections are below any
#     round threshold, and there are few resistors anyway).
#   - Capacitance stays that of the C-only extraction: `extract do resistance` is
#     not used (it changes the extracted node capacitances, ctop's to ground by
#     +7 %), and the capacitance extresist puts on its nodes (the rnode lines of
#     TOP.res.ext) is set to 0 for every net whose named node it keeps: this Magic
#     adds that share on top of the node's own capacitance (a net's ground C came
#     out 1.4-1.8 x the C-only value). So each net keeps its C-only ground and
#     coupling C, at its named node. A net with no label would lose its node
#     (killnode) and its capacitance with it, so every net gets a label first
#     (::zosdlab_name_nets).

# Rewrites TOP.res.ext: the capacitance of the rnodes of every net that keeps its
# original node (no killnode line) is set to 0. A net's lines are one block:
# [killnode] rnode... resist...
proc ::zosdlab_res_caps {path} {
    set f [open $path r]
    set lines [split [read $f] \n]
    close $f
    set blocks {}
    set block {}
    set prev ""
    foreach l $lines {
        set kw [lindex [regexp -inline {^\S+} $l] 0]
        if {$kw eq "killnode" || ($kw eq "rnode" && $prev ni {rnode killnode})} {
            if {[llength $block]} {lappend blocks $block}
            set block {}
        }
        lappend block $l
        set prev $kw
    }
    lappend blocks $block
    set out {}
    foreach b $blocks {
        set killed [expr {[lsearch -regexp $b {^killnode }] >= 0}]
        foreach l $b {
            if {!$killed && [regexp {^rnode (\"[^\"]*\") (\S+) \S+ (.*)$} $l -> name r rest]} {
                set l "rnode $name $r 0 $rest"
            }
            lappend out $l
        }
    }
    set f [open $path w]
    puts -nonewline $f [join $out \n]
    close $f
}

# Gives every net of the flattened top that has no label one of its own (zosdlab_nN), at
# the lower-left corner of one of its tiles, from a first extraction. extresist removes the
# node of a net without a label (killnode), and then its capacitance comes out wrong: the
# ground C dropped and each coupling C turned into C to vss on both sides (lab 1's switch
# cells, their labels dropped by the flattening: comp_y 21.7 -> 14.6 fF, boot_b 19.6 ->
# 11.2 fF). Labelled, each keeps its C-only ground and coupling C as a pin does.
proc ::zosdlab_name_nets {top} {
    select top cell
    extract all
    set f [open $top.ext r]
    set lines [split [read $f] \n]
    close $f
    units internal
    set i 0
    foreach l $lines {
        if {![regexp {^node "([^"]*)" \S+ \S+ (-?\d+) (-?\d+) (\S+)} $l -> name x y type]} continue
        if {[string index $name end] ne "#"} continue
        box $x $y [expr {$x + 1}] [expr {$y + 1}]
        label zosdlab_n[incr i] c $type
    }
    units microns
    return $i
}

# The options every simulation netlist is written with (`ext2spice lvs` changes them).
proc ::zosdlab_sim_options {} {
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice blackbox off
    ext2spice renumber on
    ext2spice global on
}

proc ::zosdlab_top {} {
    set top $::env(ZOSDLAB_TOP)
    if {![regexp {^\w+$} $top]} {error "bad top cell name \"$top\""}
    if {![file exists $top.mag]} {error "no $top.mag in [pwd]"}
    return $top
}

# Stage c: the layout as built, hierarchical: the LVS netlist (devices only) and the
# capacitance-only simulation netlist.
proc ::zosdlab_stage_c {} {
    set top [::zosdlab_top]
    foreach f [glob -nocomplain *.ext *.sim *.nodes ${top}_*.spice] {file delete $f}
    load $top
    select top cell
    extract all
    ext2spice lvs
    ext2spice -o ${top}_lvs.spice
    ::zosdlab_sim_options
    ext2spice extresist off
    ext2spice -o ${top}_sim_c_raw.spice
    foreach f [list ${top}_lvs.spice ${top}_sim_c_raw.spice] {
        if {![file exists $f]} {error "ext2spice wrote no $f"}
    }
}

# Stage r: the generated cells flattened in place without their labels, extresist, the
# simulation netlist with wiring R and C.
proc ::zosdlab_stage_r {} {
    set top [::zosdlab_top]
    foreach f [list $top.res.ext $top.sim $top.nodes ${top}_sim_raw.spice] {file delete $f}
    load $top
    for {set i 0} {$i < 10} {incr i} {
        set uses [cellname list childinst $top]
        if {![llength $uses]} break
        foreach u $uses {
            select cell $u
            flatten -doinplace -nolabels
        }
        select clear
    }
    if {[llength [cellname list childinst $top]]} {error "cannot flatten $top"}
    ::zosdlab_name_nets $top
    select top cell
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist simplify on
    extresist all
    if {![file exists $top.res.ext]} {error "extresist wrote no $top.res.ext"}
    ::zosdlab_res_caps $top.res.ext
    ::zosdlab_sim_options
    ext2spice extresist on
    ext2spice -o ${top}_sim_raw.spice
    if {![file exists ${top}_sim_raw.spice]} {error "ext2spice wrote no ${top}_sim_raw.spice"}
}

set stage [expr {[info exists ::env(ZOSDLAB_EXTRACT_STAGE)] ? $::env(ZOSDLAB_EXTRACT_STAGE) : "c r"}]
if {"c" in $stage} {
    if {[catch {::zosdlab_stage_c} err]} {
        puts stdout "ZOSDLAB_EXTRACT_ERROR [string map {\n " "} $err]"
    } else {
        puts stdout ZOSDLAB_EXTRACT_OK
    }
    flush stdout
}
if {"r" in $stage} {
    if {[info exists ::env(ZOSDLAB_EXTRACT_R)] && $::env(ZOSDLAB_EXTRACT_R) eq "off"} {
        puts stdout "ZOSDLAB_WIRING_R_OFF"
    } elseif {[catch {::zosdlab_stage_r} err]} {
        puts stdout "ZOSDLAB_WIRING_R_ERROR [string map {\n " "} $err]"
    } else {
        puts stdout ZOSDLAB_WIRING_R_OK
    }
    flush stdout
}
quit -noprompt
