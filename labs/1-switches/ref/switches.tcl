# Lab 1 reference layout: the three switches of switches.spice, each drawn as a cell of
# its own name (sw_plain, sw_boot, sw_comp, by `subcell`), placed side by side in the top
# cell "switches", which joins them to its pins and buses. Lab 5 places sw_comp twice:
# the grader runs this script first there, so the cells must stand on their own.
#
# The grader has created the top cell and set `units microns`; this script only draws
# (lib/flow/magic_build.tcl runs it in a safe interpreter).
#
# Floor plan (x to the right, y up, um). Each switch cell holds everything of its
# .subckt: its devices inside its own hv p+ guard ring (tied to vss), its capacitors
# right of the ring, its wiring, and its ports; its (0, 0) is the lower left corner of
# the ring's centre line.
#
#                  +--------------------+             +------------------------+ Cb1
#                  | clock pair: pmos   |             | clock pair: pmos       |
#                  |   (phib, phidd,    |             |   (the same block)     | Ck
#                  |    ten, n7) nmos   | spines      |                 nmos   |
#      +-----+     | switch pair: MC,   | (M3)   Cb   | switch pair: TQp, TGp, | Cb2
#      |plain|     |   MPT, M5 .. TGp   |             |  MP, MC1, MC2, MPT, M5 |
#      | SW  |     |   SW, M9.. TG, MBd |             |  PN.., TG, MD, M9b, SW |
#      +-----+     +--------------------+             +------------------------+
#      ports of each cell (Metal3) along its bottom edge, y -1.35 .. -0.85
#      ---------------------------- (cell edges) ---------------------------------
#      ================== vss, phi buses (Metal4), the top's ==========
#      in, out, vdd pins (Metal3) of the top at its bottom edge
#      rings: sw_plain 4.4 x 10.2, sw_boot 29.0 x 36.3, sw_comp 45.8 x 41.3; cells
#      (bounding boxes): sw_plain 5.3 x 11.9, sw_boot 51.1 x 38.1 (with Cb), sw_comp
#      79.2 x 49.6 (with Cb1, Cb2, Ck); the whole 140.8 x 52.1 um
#
# A cell's ports are Metal3 rectangles on its bottom edge, named and ordered as the
# .subckt's pins (sw_comp, sw_boot: in out phi vdd vss; sw_plain: in out phi vss): in
# and out are SW's 0.4 um straps, phi, vdd and vss the 0.2 um spines at 1.0 um pitch
# (sw_plain's vss: a stub from its ring tie). A user runs Metal3 down from them and
# turns onto Metal4 below the cell, as the top does here; the cell's own lowest Metal4
# is in's bar at y -0.6, which joins in's spine (TG, TQ) to SW's strap, so that every
# port is one net inside the cell. Where the ports of sw_comp sit (cell coordinates):
# in x 18.37, out 19.35, phi 34.04, vdd 35.04, vss 36.04; its bounding box (-0.42,
# -1.35) .. (78.74, 48.2) in the GDS (Magic's, without ThickGateOx, starts at x -0.15).
# The switches were drawn flat into "switches" before; the cells stand at the same
# places, to 5 nm. Only the vss tie moved (from the ring's left end onto the vss spine,
# which ties the ring inside the cell) and in's join (from the top's pin line into the
# cell): no row after layout moved by more than 0.4 % (README.md, section 9).
#
# The switch pairs are ordered for the parasitics that matter (issue of the first layout:
# gmin15_comp 1.4 uS, idd_boot 2.04 uA after extraction). In sw_comp the devices on the gate g
# and on y and t2 (SW, M7, M9b, MD below; MP, MC1, MC2, MPT, M5 above) stand together at the
# right, next to the spines and the capacitors, and the clock-driven devices at the left: g, y
# and t2 are what MP lifts at VDD 1.5 V, and their tracks no longer run along tenb, phib or the
# length of the channel: wiring on g 16.1 -> 12.0 fF (its 3.1 fF to tenb and 3.0 of its 3.3 fF
# to b1 gone), on y 25.6 -> 21.7 fF (3.6 fF to vdd gone); gmin15_comp at ss 506 -> 641 uS. In
# sw_boot the devices on ten, tenb and n7 (TG, MBd, M7, M9a) stand at the right, next to those
# nets' spines (idd_boot at ffh 2.068 -> 2.035 uA).
#
# How a cell is drawn (proc cell): its devices stand in pairs of rows around a
# routing channel. The bottom row faces up, the top row faces down (the kit
# generator's botc 0 / topc 0: the gate contact on the channel side), so every
# terminal leaves its device towards the channel: gates on Metal3, drain and
# source strips and well taps on Metal5 (a Via2-Via4 stack on the strip). In the
# channel each net has one horizontal Metal4 track. A logic gate's nmos and pmos
# sit across one channel, so most nets stay in it, short. A net of two channels
# (the clock block's outputs), or one that leaves the cell, also gets a vertical
# Metal3 spine right of the rows; capacitor nets leave the spine on Metal5.
#
#      top row      pmos (faces down)     S/D v M5      gate v M3
#      channel      ===== Metal4 tracks =====              | spines (M3)
#      bottom row   nmos (faces up)       S/D ^ M5      gate ^ M3
#
# An up stub and a down stub on one metal may meet in a column: the router puts
# the up stub's track below (the vertical constraint of channel routing).
# The main switch SW leaves "direct": its drain and source go down on 0.4 um
# Metal3 straps with a column of Via2 straight to the pins (its series resistance).
#
# The clock logic (20 devices: phib, phidd, ten/tenb, n7) is the same pair in
# sw_boot and sw_comp: proc clock_pair gives it to both cells.
#
# Rules that shaped the numbers (KLayout deck): M2..M5 width 0.20, space 0.21,
# area 0.144 (stack pads 0.4 x 0.4, short strips lengthened); via enclosure 0.05
# on two opposite sides; NWell 0.62 from hv p+ ties and hv n+ diffusion, 1.8
# between wells of different nets; pSD of neighbouring pmos touch or stand 0.31
# apart; the ring's own ThickGateOx band is below TGO.f (0.86) on one side, so
# the ring gets a 0.2 um p+ band inside it (proc guard_ring); TopMetal1 straps
# 1.64 wide and 1.64 apart (TM1.a, TM1.b). Track pitch 0.72 (not 0.42) and spine
# pitch 1.0 keep the coupling between neighbouring nets low: every clock net's fF
# is drawn from vdd at each edge (idd_boot), and g, y and t2's from MP (gmin15_comp);
# from 0.52 and 0.7 they took idd_boot 2.035 -> 1.987 uA at ffh.

# ---- numbers -----------------------------------------------------------------
set T(pitch)  0.72  ;# M4 track pitch: 0.20 wide + 0.52 (M4.b 0.21; less coupling)
set T(spine)  1.00  ;# M3 spine pitch in the spine zone
set T(gate)   0.80  ;# gate via line beyond the Activ of a row's tallest device
set T(wgap)   1.82  ;# NWell to NWell of another net (NW.b1 1.80)
set T(nwn)    0.64  ;# NWell to hv n+ Activ (NW.d1 0.62)
set T(ring)   1.10  ;# ring centre line to the nearest NWell or ThickGateOx edge

# Round to the 5 nm grid and print plainly (the safe interpreter wants plain numbers).
proc q {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}

# ---- drawing primitives --------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box [q $x1] [q $y1] [q $x2] [q $y2]
    paint $layer
}

# A via is painted last (after every wire of the cell), so that no wire painted
# later covers it: vias are queued here and drawn by flush_vias.
set VIAS {}
proc via {type x y} {
    global VIAS
    lappend VIAS $type $x $y
}
proc flush_vias {} {
    global VIAS
    foreach {type x y} $VIAS {
        if {$type eq "via5"} {set h 0.31} else {set h 0.1}
        rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    set VIAS {}
}

# A square pad of metal centred on (x, y).
proc pad {layer x y {h 0.2}} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Vertical and horizontal wires, 0.2 wide, given by their centre line.
proc vwire {layer x y1 y2 {w 0.2}} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}
proc hwire {layer y x1 x2 {w 0.2}} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

# Guard ring: the kit's hv p+ ring on the centre line box, plus a 0.2 um p+ band
# inside it so that its ThickGateOx band is wider than TGO.f.
proc guard_ring {x1 y1 x2 y2} {
    box [q $x1] [q $y1] [q $x2] [q $y2]
    sg13g2::hvsubconn_guard_draw
    set a 0.15 ; set b 0.35
    rect hvpsd [expr {$x1 + $a}] [expr {$y1 + $a}] [expr {$x1 + $b}] [expr {$y2 - $a}]
    rect hvpsd [expr {$x2 - $b}] [expr {$y1 + $a}] [expr {$x2 - $a}] [expr {$y2 - $a}]
    rect hvpsd [expr {$x1 + $a}] [expr {$y1 + $a}] [expr {$x2 - $a}] [expr {$y1 + $b}]
    rect hvpsd [expr {$x1 + $a}] [expr {$y2 - $b}] [expr {$x2 - $a}] [expr {$y2 - $a}]
}

# ---- devices -------------------------------------------------------------------
# A row item is a list:
#   mos NAME n|p W L D G S WELL ?direct?    a MOS (WELL: the pmos's n-well net, - for nmos)
#   tap NET                                 an n-well tap
# "direct" (the main switch SW): its drain and source leave downwards on wide Metal3
# straps straight to the pins, not through the channel (the switch's series resistance).
#
# Rows face the channel between them: a bottom row faces up, a top row faces down
# (the generator's botc 0 or topc 0: the gate contact on the channel side). What the
# generator draws for a device with its Activ from ya (the edge away from the
# channel) over W, measured:
#   Activ x +-(L/2 + 0.34)     ThickGateOx x +-(L/2 + 0.61)     pSD x +-(L/2 + 0.52)
#   NWell x +-(L/2 + 0.96), 0.62 beyond the Activ
#   drain strip (M2) at x - (L/2 + 0.19), source strip at x + (L/2 + 0.19), ending
#   0.03 inside the Activ (0.135 for a pmos of L 0.4 and W >= 1)
#   gate pad (M2) 0.075 .. 0.365 beyond the Activ; the cell's origin W/2 + 0.095
#   from the Activ edge on the channel side, towards the inside
set CELLS [dict create]
proc device_cell {kind w l face} {
    global CELLS
    set key $kind/$w/$l/$face
    if {![dict exists $CELLS $key]} {
        set gen [expr {$kind eq "n" ? "sg13g2::sg13_hv_nmos" : "sg13g2::sg13_hv_pmos"}]
        set far [expr {$face eq "up" ? "botc" : "topc"}]
        # a pmos narrower than 1 um gets no Via1 on its gate: the generator's gate
        # pad would stand 0.19 um from the strips (M2.b); draw_item puts the via further out
        set vg [expr {$kind eq "p" && $w < 1 ? 0 : 100}]
        dict set CELLS $key [magic::gencell_makecell $gen w $w l $l nf 1 m 1 guard 0 $far 0 viagate $vg]
    }
    dict get $CELLS $key
}

# Half widths of an item, by what sets its distance to a neighbour.
proc half {item what} {
    if {[lindex $item 0] eq "tap"} {return [dict get {act 0.15 psd 0.15 tgo 0.42 nw 0.77} $what]}
    expr {[lindex $item 4] / 2.0 + [dict get {act 0.34 psd 0.52 tgo 0.61 nw 0.96} $what]}
}
proc well {item} {
    switch [lindex $item 0] {
        tap {return [lindex $item 1]}
        mos {return [expr {[lindex $item 2] eq "p" ? [lindex $item 8] : ""}]}
    }
}
proc outer {item} {expr {[well $item] eq "" ? [half $item tgo] : [half $item nw]}}
proc height {item} {expr {[lindex $item 0] eq "tap" ? 0.74 : [lindex $item 3]}}
proc direct {item} {expr {[lindex $item 0] eq "mos" && [lindex $item 9] eq "direct"}}

# Centre distance of two neighbours in a row.
proc pitch {a b} {
    global T
    set wa [well $a] ; set wb [well $b]
    if {$wa eq "" && $wb eq ""} {                   ;# nmos | nmos: ThickGateOx abuts
        return [expr {[half $a tgo] + [half $b tgo]}]
    }
    if {$wa eq "" || $wb eq ""} {                   ;# nmos | well: NW.d1
        set n [expr {$wa eq "" ? $a : $b}] ; set p [expr {$wa eq "" ? $b : $a}]
        return [expr {[half $n act] + $T(nwn) + [half $p nw]}]
    }
    if {$wa ne $wb} {                               ;# two wells: NW.b1
        return [expr {[half $a nw] + $T(wgap) + [half $b nw]}]
    }
    if {[lindex $a 0] eq "tap" || [lindex $b 0] eq "tap"} {
        return [expr {[half $a psd] + 0.32 + [half $b psd]}] ;# n+ tap 0.31 from pSD
    }
    expr {[half $a psd] + [half $b psd]}           ;# pmos | pmos: pSD abuts
}

# The end of a drain/source strip on the channel side, from the Activ edge there.
proc inset {item} {
    lassign $item - - kind w l
    expr {$kind eq "p" && $l < 0.45 && $w >= 1 ? 0.135 : 0.03}
}

# The terminals of an item at x, {net x layer} each: a stub on layer (metal3 for
# gates, metal5 for strips and taps) leaves it towards the channel. A direct
# switch's strips are not in the list (draw_direct).
proc terminals {item x} {
    if {[lindex $item 0] eq "tap"} {return [list [list [lindex $item 1] $x metal5]]}
    lassign $item - - - w l d g s
    set o [expr {$l / 2.0 + 0.19}]
    set t [list [list $g $x metal3]]
    if {![direct $item]} {
        lappend t [list $d [expr {$x - $o}] metal5] [list $s [expr {$x + $o}] metal5]
    }
    return $t
}

# Draw one item at x. ya: the Activ edge away from the channel; s = +1 for a row
# facing up, -1 facing down (every y below is ya + s * distance). yg: the row's gate
# via line. Results: the item's terminals {net x layer y}, y where the stub starts.
proc draw_item {item x ya s yg} {
    set face [expr {$s > 0 ? "up" : "down"}]
    if {[lindex $item 0] eq "tap"} {
        # n+ tap 0.3 x 0.74: contacts, Metal1, then Via1..Via4 at its centre
        set yc [expr {$ya + $s * 0.37}]
        rect hvnsc [expr {$x - 0.08}] [expr {$yc - 0.3}] [expr {$x + 0.08}] [expr {$yc + 0.3}]
        rect hvnsd [expr {$x - 0.15}] [expr {$yc - 0.37}] [expr {$x + 0.15}] [expr {$yc + 0.37}]
        rect metal1 [expr {$x - 0.13}] [expr {$yc - 0.35}] [expr {$x + 0.13}] [expr {$yc + 0.35}]
        pad metal2 $x $yc
        stack $x $yc
        via via1 $x $yc
        return [lmap t [terminals $item $x] {concat $t $yc}]
    }
    lassign $item - name kind w l
    set ac [expr {$ya + $s * $w / 2.0}]             ;# Activ centre
    getcell [device_cell $kind $w $l $face] child 0 0 parent [q $x] [q [expr {$ac + $s * 0.095}]]
    set top [expr {$ya + $s * $w}]                   ;# Activ edge on the channel side
    # gate: Metal2 from the pad to the gate line, Via2 (a narrow pmos: Metal1 and Via1 first)
    if {$kind eq "p" && $w < 1} {
        vwire metal1 $x [expr {$top + $s * 0.12}] [expr {$top + $s * 0.72}] 0.26
        via via1 $x [expr {$top + $s * 0.57}]
        vwire metal2 $x [expr {$top + $s * 0.42}] [expr {$yg + $s * 0.15}]
    } else {
        vwire metal2 $x [expr {$top + $s * 0.075}] [expr {$yg + $s * 0.15}]
    }
    via via2 $x $yg
    # strips: a stack near the strip's end on the channel side; a short strip is
    # below the Metal2 area (M2.d): lengthen it away from the channel
    set ys [expr {$top - $s * ([inset $item] + 0.15)}]
    set o [expr {$l / 2.0 + 0.19}]
    foreach xs [list [expr {$x - $o}] [expr {$x + $o}]] {
        if {$w < 0.75} {vwire metal2 $xs [expr {$ya - $s * 0.3}] [expr {$ya + $s * 0.2}]}
        if {![direct $item]} {stack $xs $ys}
    }
    lmap t [terminals $item $x] {
        concat $t [expr {[lindex $t 2] eq "metal3" ? $yg : $ys}]
    }
}

# Metal2 -> Metal5 stack on a strip: Via2, Via3, Via4 with 0.4 x 0.4 pads (M3.d, M4.d).
proc stack {x y} {
    pad metal3 $x $y
    pad metal4 $x $y
    via via2 $x $y
    via via3 $x $y
    via via4 $x $y
}

# The direct straps of a switch: a Via2 column on each strip, Metal3 0.4 wide from
# the strip down to ybot. Results: {net x} of each strap.
proc draw_direct {item x yb ybot} {
    lassign $item - - - w l d - s
    set o [expr {$l / 2.0 + 0.19}]
    set out {}
    foreach net [list $d $s] xs [list [expr {$x - $o}] [expr {$x + $o}]] {
        vwire metal3 $xs [expr {$ybot - 0.15}] [expr {$yb + $w - 0.03}] 0.4
        for {set y [expr {$yb + 0.2}]} {$y < $yb + $w - 0.18} {set y [expr {$y + 0.42}]} {
            via via2 $xs $y
        }
        lappend out $net $xs
    }
    return $out
}

# ---- one cell: pairs of rows around a channel, spines, exits ----------------------
# name:   the cell's name (for errors); its internal nets are labelled as in switches.spice
# pairs:  {bottom-row top-row} of each pair, bottom pair first; a row is a list of items
# leave:  {net y ...}: nets that leave the cell downwards (spine order), each down to y;
#         a direct switch's straps run down to the lowest of them
# exits:  {net pair slot ...}: nets that leave to the right on Metal5 (capacitor
#         plates), at a slot in the bottom row's band of a pair; their spines come last
# x0 y0:  lower left corner of the ring's centre line
# Results: a dict: ring {x1 y1 x2 y2}, spine {net x}, exit {net {x y}}, direct {net x}
proc cell {name pairs leave exits x0 y0} {
    global T
    # 1. x of every item; every row starts at the same distance from the ring
    set xright 0
    set xs {}
    foreach pair $pairs {
        set pxs {}
        foreach row $pair {
            set rx {}
            if {[llength $row]} {
                set x [expr {$x0 + $T(ring) + [outer [lindex $row 0]]}]
                set prev ""
                foreach item $row {
                    if {$prev ne ""} {set x [expr {$x + [pitch $prev $item]}]}
                    lappend rx [q $x]
                    set prev $item
                }
                set xright [expr {max($xright, $x + [outer [lindex $row end]])}]
            }
            lappend pxs $rx
        }
        lappend xs $pxs
    }
    # 2. the tallest item and whether there are n-wells, per row
    set np [llength $pairs]
    for {set p 0} {$p < $np} {incr p} {
        foreach row [lindex $pairs $p] r {0 1} {
            set wmax($p,$r) 0 ; set wells($p,$r) 0
            foreach item $row {
                set wmax($p,$r) [expr {max($wmax($p,$r), [height $item])}]
                if {[well $item] ne ""} {set wells($p,$r) 1}
            }
        }
    }
    # 3. channel of each pair: tracks by a left-edge packing; an up stub and a down
    #    stub of two nets on one metal within 0.45 um of each other put the up net's
    #    track below the down net's (the vertical constraint of channel routing).
    #    A stub's x does not depend on y: the terminals are listed here, drawn in 5.
    for {set p 0} {$p < $np} {incr p} {
        set up($p) {} ; set dn($p) {}
        foreach row [lindex $pairs $p] rx [lindex $xs $p] r {0 1} {
            foreach item $row x $rx {
                set t [terminals $item $x]
                if {$r == 0} {lappend up($p) {*}$t} else {lappend dn($p) {*}$t}
            }
        }
    }
    # spines: nets of two channels or more, nets that leave; exit nets last
    set where [dict create]
    for {set p 0} {$p < $np} {incr p} {
        foreach t [concat $up($p) $dn($p)] {dict set where [lindex $t 0] $p 1}
    }
    set exitnets [lsort -unique [lmap {n p_ s_} $exits {set n}]]
    set spines [lmap net [dict keys $leave] {
        if {![dict exists $where $net]} continue
        set net
    }]
    foreach net [lsort [dict keys $where]] {
        if {[dict size [dict get $where $net]] > 1 && ![dict exists $leave $net] && $net ni $exitnets} {
            lappend spines $net
        }
    }
    lappend spines {*}$exitnets
    set sx [dict create]
    set x [expr {$xright + 0.7}]
    foreach net $spines {dict set sx $net [q $x] ; set x [expr {$x + $T(spine)}]}
    set x1 [expr {$x - $T(spine) + 0.8}]            ;# ring's right centre line
    for {set p 0} {$p < $np} {incr p} {
        set span [dict create]
        foreach t [concat $up($p) $dn($p)] {
            lassign $t net tx
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] a b
                dict set span $net [list [expr {min($a, $tx)}] [expr {max($b, $tx)}]]
            } else {
                dict set span $net [list $tx $tx]
            }
        }
        foreach net [dict keys $span] {
            if {[dict exists $sx $net]} {
                lassign [dict get $span $net] a b
                dict set span $net [list $a [expr {max($b, [dict get $sx $net])}]]
            }
        }
        # below: for each net, the nets that must lie on lower tracks
        set below [dict create]
        foreach net [dict keys $span] {dict set below $net {}}
        foreach u $up($p) {
            foreach d $dn($p) {
                lassign $u un ux ul ; lassign $d dn_ dx dl
                if {$un ne $dn_ && $ul eq $dl && abs($ux - $dx) < 0.45} {
                    dict lappend below $dn_ $un
                }
            }
        }
        set order [lsort -real -index 1 [lmap net [dict keys $span] {
            list $net [lindex [dict get $span $net] 0]}]]
        set todo [lmap o $order {lindex $o 0}]
        set tr [dict create]
        set k 0
        while {[llength $todo]} {
            set end -1e9 ; set left {}
            foreach net $todo {
                lassign [dict get $span $net] a b
                set ready 1
                foreach n [dict get $below $net] {
                    if {![dict exists $tr $n] || [dict get $tr $n] >= $k} {set ready 0}
                }
                if {$ready && $a > $end + 0.6} {
                    dict set tr $net $k
                    set end $b
                } else {
                    lappend left $net
                }
            }
            if {[llength $left] == [llength $todo]} {
                error "cell $name, channel $p: cyclic track constraints among $left"
            }
            set todo $left
            incr k
        }
        set track($p) $tr
        set ntrack($p) $k
        set tspan($p) $span
    }
    # 4. y of rows and tracks, bottom up
    set edge [expr {$y0 + $T(ring)}]     ;# lowest y the next row's wells or Activ may reach
    set prevwells -1
    for {set p 0} {$p < $np} {incr p} {
        set kb [expr {$wells($p,0) ? 0.62 : 0.27}]
        set gap [expr {$prevwells < 0 ? 0 : ($prevwells && $wells($p,0) ? $T(wgap) : $T(nwn))}]
        set yb($p) [q [expr {$edge + $gap + $kb}]]
        set ygb($p) [q [expr {$yb($p) + $wmax($p,0) + $T(gate)}]]
        set y [expr {$ygb($p) + 0.6}]
        for {set k 0} {$k < $ntrack($p)} {incr k} {
            set ytr($p,$k) [q [expr {$y + $k * $T(pitch)}]]
        }
        set ylast [expr {$y + max(0, $ntrack($p) - 1) * $T(pitch)}]
        if {[llength [lindex $pairs $p 1]]} {
            set ygt($p) [q [expr {$ylast + 0.6}]]
            set yt($p) [q [expr {$ygt($p) + $wmax($p,1) + $T(gate)}]]
            set kt [expr {$wells($p,1) ? 0.62 : 0.27}]
            set edge [expr {$yt($p) + $kt}]
            set prevwells $wells($p,1)
        } else {
            set edge [expr {$ylast + 0.3}]
            set prevwells 0
        }
    }
    set y1 [expr {$edge + $T(ring)}]
    # 5. draw: devices, their stubs to the tracks, n-wells per well group
    set direct [dict create]
    for {set p 0} {$p < $np} {incr p} {
        foreach row [lindex $pairs $p] rx [lindex $xs $p] r {0 1} {
            if {![llength $row]} continue
            if {$r == 0} {set ya $yb($p) ; set s 1 ; set yg $ygb($p)} else {set ya $yt($p) ; set s -1 ; set yg $ygt($p)}
            set group "" ; set gx1 0 ; set gx2 0 ; set gh 0
            foreach item [concat $row [list {end}]] x [concat $rx 0] {
                set w [expr {[lindex $item 0] eq "end" ? "" : [well $item]}]
                if {$w ne $group && $group ne ""} {
                    set ya2 [expr {$ya + $s * $gh}]
                    rect nwell $gx1 [expr {min($ya, $ya2) - 0.62}] $gx2 [expr {max($ya, $ya2) + 0.62}]
                    set group ""
                }
                if {[lindex $item 0] eq "end"} break
                if {$w ne ""} {
                    if {$group eq ""} {set group $w ; set gx1 [expr {$x - [half $item nw]}] ; set gh 0}
                    set gx2 [expr {$x + [half $item nw]}]
                    set gh [expr {max($gh, [height $item])}]
                }
                foreach t [draw_item $item $x $ya $s $yg] {
                    lassign $t net tx layer ty
                    set yk $ytr($p,[dict get $track($p) $net])
                    vwire $layer $tx [expr {$ty - $s * 0.15}] [expr {$yk + $s * 0.145}]
                    # one via where two stubs of the net meet the track side by side
                    set near 0
                    foreach vx [expr {[info exists vias($p,$net,$layer)] ? $vias($p,$net,$layer) : {}}] {
                        if {abs($vx - $tx) < 0.45} {set near 1}
                    }
                    if {!$near} {
                        via [expr {$layer eq "metal3" ? "via3" : "via4"}] $tx $yk
                        lappend vias($p,$net,$layer) $tx
                    }
                }
                if {[direct $item]} {
                    set direct [dict merge $direct [draw_direct $item $x $ya [tcl::mathfunc::min {*}[dict values $leave]]]]
                }
            }
        }
        # two stubs of one net on one metal closer than its spacing: join them on the track
        foreach a [concat $up($p) $dn($p)] {
            foreach b [concat $up($p) $dn($p)] {
                lassign $a an ax al ; lassign $b bn bx bl
                if {$an eq $bn && $al eq $bl && $ax < $bx && $bx - $ax < 0.45} {
                    set yk $ytr($p,[dict get $track($p) $an])
                    rect $al [expr {$ax - 0.1}] [expr {$yk - 0.145}] [expr {$bx + 0.1}] [expr {$yk + 0.145}]
                }
            }
        }
        # the channel's tracks, each net named where its track starts
        foreach net [dict keys $tspan($p)] {
            lassign [dict get $tspan($p) $net] a b
            set yk $ytr($p,[dict get $track($p) $net])
            hwire metal4 $yk [expr {$a - 0.15}] [expr {$b + 0.15}]
            if {![dict exists $leave $net] && ![info exists named($net)]} {
                set named($net) 1
                box [q $a] [q $yk] [q $a] [q $yk]
                label $net c metal4
            }
        }
    }
    # 6. exits (Via3, Via4 onto a Metal4 pad on the spine) and spines
    set ext [dict create]
    foreach {net p slot} $exits {
        set xe [dict get $sx $net]
        set ye [q [expr {$ygb($p) - $slot * 0.9}]]
        dict set ext $net [list $xe $ye]
        pad metal4 $xe $ye
        via via3 $xe $ye
        via via4 $xe $ye
        lappend yspan($net) $ye
    }
    foreach {net yl} $leave {lappend yspan($net) $yl}
    foreach net $spines {
        set xn [dict get $sx $net]
        for {set p 0} {$p < $np} {incr p} {
            if {[dict exists $track($p) $net]} {
                set yk $ytr($p,[dict get $track($p) $net])
                lappend yspan($net) $yk
                via via3 $xn $yk
            }
        }
        set lo [tcl::mathfunc::min {*}$yspan($net)]
        set hi [tcl::mathfunc::max {*}$yspan($net)]
        vwire metal3 $xn [expr {$lo - 0.145}] [expr {$hi + 0.145}]
    }
    flush_vias
    dict create ring [list $x0 $y0 $x1 $y1] spine $sx exit $ext direct $direct
}

# ---- capacitor connections ------------------------------------------------------
# cap_cmim of side s centred at (xc, yc): Metal5 bottom plate +-(s/2 + 0.6), MIM
# +-s/2, TopMetal1 top plate +-(s/2 - 0.2).
proc capacitor {s xc yc} {
    getcell [magic::gencell_makecell sg13g2::cap_cmim w $s l $s] child 0 0 parent [q $xc] [q $yc]
}

# A bottom plate net: Metal5 from the exit point (x, y) to the plate at xp.
proc to_bottom {x y xp} {
    hwire metal5 $y [expr {$x - 0.2}] [expr {$xp + 0.5}] 0.4
}

# A top plate net: Metal5 from the exit point (x, y) to an island at xi, TopVia1,
# and a TopMetal1 strap (TM1.a 1.64 wide) to the top plate at xt.
proc to_top {x y xi xt} {
    if {$x != $xi} {hwire metal5 $y [expr {$x - 0.2}] $xi 0.4}
    via via5 $xi $y
    hwire metal6 $y [expr {$xi - 0.82}] [expr {$xt + 0.8}] 1.64
    flush_vias
}

# ---- the circuits ----------------------------------------------------------------
# Items as in switches.spice: mos NAME n|p W L D G S WELL (drain left, source right;
# where a device is written with its drain and source swapped, it is so that the
# channel's vertical constraints have no cycle, or that y comes to MP's right end;
# LVS takes a MOS's drain and source as interchangeable).
# The clock block of sw_boot and sw_comp, one pair: nmos below, pmos (well vdd) above.
proc clock_pair {} {
    list {
        {mos I1n n 1 1 phib phi vss -}      {mos I2n n 0.5 1 x2 phib vss -}
        {mos I3n n 0.5 1 x3 x2 vss -}       {mos I4n n 1 0.45 phidd x3 vss -}
        {mos NA1 n 2 0.45 tenb phi na -}    {mos NA2 n 2 0.45 na phidd vss -}
        {mos IEn n 1 0.45 ten tenb vss -}   {mos OR1 n 1 0.45 n7b phi vss -}
        {mos OR2 n 1 0.45 n7b phidd vss -}  {mos I7n n 2 0.45 n7 n7b vss -}
    } {
        {tap vdd}
        {mos I1p p 2 1 phib phi vdd vdd}    {mos I2p p 1 1 x2 phib vdd vdd}
        {mos I3p p 1 1 x3 x2 vdd vdd}       {mos I4p p 2 0.4 phidd x3 vdd vdd}
        {mos NP1 p 1 0.4 tenb phi vdd vdd}  {mos NP2 p 1 0.4 tenb phidd vdd vdd}
        {mos IEp p 2 0.4 ten tenb vdd vdd}  {mos OP1 p 4 0.4 no phi vdd vdd}
        {mos OP2 p 4 0.4 n7b phidd no vdd}  {mos I7p p 4 0.4 n7 n7b vdd vdd}
    }
}

set plain_pairs {
    {{{mos SW n 6 0.6 in phi out - direct}} {}}
}
set boot_pairs [list {
    {
        {mos SW n 6 0.6 in g out - direct}  {mos M9b n 1 0.45 b g p -}
        {mos M9a n 0.5 0.45 b n7 p -}       {mos M7 n 2 0.45 n7 vdd g -}
        {mos TGn n 2 0.45 b ten in -}       {mos MBd n 1 0.45 vss tenb b -}
    } {
        {tap t}                             {mos MC p 1 0.4 vdd g t t}
        {mos MPT p 2 0.4 g p t t}           {mos M5 p 2 0.4 p g vdd t}
        {tap vdd}                           {mos TGp p 4 0.4 b tenb in vdd}
    }
} [clock_pair]]
set comp_pairs [list {
    {
        {mos PN1 n 1 0.45 pls phib vss -}   {mos PN2 n 1 0.45 pls phidd vss -}
        {mos M9a n 2 0.45 n9c pls vss -}    {mos M9c n 2 0.45 p vdd n9c -}
        {mos TQn n 0.5 0.45 in phidd q -}   {mos MBd1 n 2 0.45 b1 tenb vss -}
        {mos TGn n 2 0.45 in ten b1 -}      {mos MD n 2 0.6 b1 y y -}
        {mos M9b n 1 0.45 q g p -}          {mos M7 n 1 0.45 n7 vdd g -}
        {mos SW n 6 0.6 in g out - direct}
    } {
        {mos PP1 p 4 0.4 pno phib vdd vdd}  {mos PP2 p 4 0.4 pls phidd pno vdd}
        {mos TQp p 2 0.4 in pls q vdd}       {mos TGp p 4 0.4 in tenb b1 vdd}
        {tap vdd}
        {tap t1}                            {mos MP p 1 10 t1 b1 y t1}
        {mos MC1 p 1 0.4 t1 g vdd t1}
        {tap t2}                            {mos MC2 p 0.5 0.4 vdd g t2 t2}
        {mos MPT p 1 0.4 t2 p g t2}         {mos M5 p 0.5 0.4 vdd g p t2}
    }
} [clock_pair]]

# ---- the switch cells: each a cell of its own ---------------------------------------
# Each switch is drawn into a cell of its own name (subcell), its ring's lower left
# centre line corner at the cell's (0, 0): devices, ring, vss tie, capacitors and ports.
# The ports are Metal3 rectangles at the cell's bottom edge (centre line yport), named
# and ordered as the .subckt's pins: SW's straps (in, out) 0.4 um wide, the spines (phi,
# vdd, vss) 0.2 um; a user runs Metal3 down from them (or abuts) and turns onto Metal4
# below the cell. Inside the cell, in's spine (the TG and TQ devices) joins SW's strap on
# a Metal4 bar at ybar, and the ring is tied to the vss spine there (Via1, Via2), so each
# port is one net in the cell itself.
set yport -1.2                ;# ports: Metal3 rectangles yport-0.145 .. yport+0.355
set ybar  -0.6                ;# in's Metal4 bar; the vss tie's vias
set PORTS [dict create]       ;# cell -> net -> {x half-width}, cell coordinates

# A cell's nets that leave downwards: in to the bar (it goes on through SW's strap),
# the others to the port line.
proc leaving {nets} {
    global yport ybar
    set l {}
    foreach n $nets {lappend l $n [expr {$n eq "in" ? $ybar : $yport}]}
    return $l
}

# A port: a Metal3 rectangle label at the bottom edge, remembered for the top.
proc port_label {cell net x h} {
    global yport PORTS
    box [q [expr {$x - $h}]] [q [expr {$yport - 0.145}]] [q [expr {$x + $h}]] [q [expr {$yport + 0.355}]]
    label $net c metal3
    port make
    dict set PORTS $cell $net [list $x $h]
}

# The ports of a cell, in the .subckt's order: a strap where the switch has one (in
# and out), else the spine; in's spine joins the strap on a Metal4 bar.
proc ports {cell geo nets} {
    global ybar
    set sp [dict get $geo spine]
    set st [dict get $geo direct]
    foreach net $nets {
        if {[dict exists $st $net]} {
            set x [dict get $st $net] ; set h 0.2
            if {[dict exists $sp $net]} {
                set xs [dict get $sp $net]
                hwire metal4 $ybar [expr {$x - 0.2}] [expr {$xs + 0.15}]
                via via3 $x $ybar
                via via3 $xs $ybar
            }
        } elseif {[dict exists $sp $net]} {
            set x [dict get $sp $net] ; set h 0.1
        } else {
            error "cell $cell: no spine or strap for port $net"
        }
        port_label $cell $net $x $h
    }
    flush_vias
}

# vss tie: a p+ tap hanging below the ring, Via1 and Via2 at ybar onto the vss spine
# (sw_boot, sw_comp), so that the ring is tied through metal and vss stays the
# substrate's net even without the ring. sw_plain has no vss spine: its tie gets a
# Metal3 stub down to the port line, the cell's vss port.
proc vss_tie {cell x {port 0}} {
    global ybar yport
    box [q [expr {$x - 0.15}]] [q [expr {$ybar - 0.25}]] [q [expr {$x + 0.15}]] 0
    sg13g2::hvsubconn_draw
    pad metal2 $x $ybar
    via via1 $x $ybar
    via via2 $x $ybar
    if {$port} {
        pad metal3 $x $ybar
        vwire metal3 $x [expr {$yport - 0.145}] $ybar
        port_label $cell vss $x 0.1
    }
    flush_vias
}

# -- sw_plain
subcell sw_plain {
    set plain [cell plain $plain_pairs [leaving {in out phi}] {} 0 0]
    lassign [dict get $plain ring] x1 y1 x2 y2
    guard_ring $x1 $y1 $x2 $y2 ;# sw_plain's ring
    ports sw_plain $plain {in out phi}
    vss_tie sw_plain [expr {$x1 + 0.8}] 1
}
set bx [expr {[lindex [dict get $plain ring] 2] + 3}]      ;# sw_boot's x in the top

# -- sw_boot: Cb right of the ring
subcell sw_boot {
    set boot [cell boot $boot_pairs [leaving {in out phi vdd vss}] {b 0 0 t 0 2} 0 0]
    lassign [dict get $boot ring] x1 y1 x2 y2
    guard_ring $x1 $y1 $x2 $y2 ;# sw_boot's ring
    ports sw_boot $boot {in out phi vdd vss}
    vss_tie sw_boot [dict get $boot spine vss]
    set X [expr {$x2 + 2.5}]                        ;# left edge of Cb's plate
    capacitor 18 [expr {$X + 9.6}] 9.6              ;# Cb: plate y 0 .. 19.2
    set ex [dict get $boot exit]
    to_bottom {*}[dict get $ex b] $X
    to_top {*}[dict get $ex t] [expr {$x2 + 1.0}] [expr {$X + 0.8}]
}
set cx [expr {$bx + $X + 19.2 + 3}]                 ;# sw_comp's x in the top

# -- sw_comp: Cb2 below, Cb1 above, right of the ring; Ck under Cb1's right end,
#    its bottom plate joined to Cb1's (both b1), its top plate fed from Cb2's
#    bottom plate (both y) by a Metal5 tab, TopVia1 and a TopMetal1 strap
subcell sw_comp {
    set comp [cell comp $comp_pairs [leaving {in out phi vdd vss}] {y 0 0 t2 0 2 b1 1 0 t1 1 2} 0 0]
    lassign [dict get $comp ring] x1 y1 x2 y2
    guard_ring $x1 $y1 $x2 $y2 ;# sw_comp's ring
    ports sw_comp $comp {in out phi vdd vss}
    vss_tie sw_comp [dict get $comp spine vss]
    set X [expr {$x2 + 2.5}]                        ;# left edge of Cb2's and Cb1's plates
    capacitor 18 [expr {$X + 9.6}] 9.6              ;# Cb2: plate y 0 .. 19.2
    capacitor 25.8 [expr {$X + 13.5}] 34.7          ;# Cb1: plate y 21.2 .. 48.2
    capacitor 7 [expr {$X + 26.3}] 17.0             ;# Ck: plate y 12.9 .. 21.1, x X+22.2 ..
    # b1: Ck's plate to Cb1's (touching plates would put their top plates 1.6 apart, TM1.b 1.64)
    rect metal5 [expr {$X + 22.2}] 21.0 [expr {$X + 27.0}] 21.3
    set ex [dict get $comp exit]
    to_bottom {*}[dict get $ex y] $X
    to_top {*}[dict get $ex t2] [expr {$x2 + 1.0}] [expr {$X + 0.8}]
    to_bottom {*}[dict get $ex b1] $X
    to_top {*}[dict get $ex t1] [expr {$x2 + 1.0}] [expr {$X + 0.8}]
    hwire metal5 16.0 [expr {$X + 18.7}] [expr {$X + 21.2}] 0.4   ;# y: a tab on Cb2's plate
    to_top [expr {$X + 21.2}] 16.0 [expr {$X + 21.2}] [expr {$X + 23.0}]
}

# ---- top level: the three cells on one baseline, buses and pins below ----------------
set bus {vss -1.6 phi -2.4}   ;# Metal4 bus centre lines
set ypin -3.8                 ;# in, out, vdd pins: Metal3 ends at the bottom edge

# A placed cell's ports, on at its x: Metal3 down from the port, onto its bus (Via3) or
# to the pin line, where it is the top's pin NET_suffix.
proc hook_up {cell xo suffix} {
    global bus ypin yport PORTS
    getcell $cell child 0 0 parent [q $xo] 0
    dict for {net p} [dict get $PORTS $cell] {
        lassign $p x h
        set x [expr {$xo + $x}]
        if {[dict exists $bus $net]} {
            set yb [dict get $bus $net]
            vwire metal3 $x [expr {$yb - 0.145}] $yport [expr {2 * $h}]
            via via3 $x $yb
            continue
        }
        vwire metal3 $x [expr {$ypin - 0.145}] $yport [expr {2 * $h}]
        box [q [expr {$x - $h}]] [q [expr {$ypin - 0.145}]] [q [expr {$x + $h}]] [q [expr {$ypin + 0.355}]]
        label ${net}_$suffix c metal3
        port make
    }
    flush_vias
}

hook_up sw_plain 0 plain
hook_up sw_boot $bx boot
hook_up sw_comp $cx comp

# ---- buses and their pins ------------------------------------------------------------
set xe [expr {$cx + [lindex [dict get $comp ring] 2] + 1.0}]
dict for {net y} $bus {
    hwire metal4 $y -1.0 $xe 0.4
    box -1.0 [q [expr {$y - 0.2}]] -0.5 [q [expr {$y + 0.2}]]
    label $net c metal4
    port make
}
