# Lab 5 reference layout: the first integrator of integ.spice, laid out whole into the cell "integ".
#
# The grader has created the cell, set `units microns`, and drawn lab 2's and lab 1's reference
# layouts first, so that the cells "ota" and "sw_comp" exist; this script places them and draws
# the rest flat into "integ" (lib/flow/magic_build.tcl runs it in a safe interpreter).
#
# Floor plan (um; x to the right, y up; the OTA at its own origin, so the OTA's trunk
# coordinates below are its own):
#
#   y 11.5 +------------------+------+-----------------------------------------+
#          |                  |  ch  |        d      d      d        (corners: |
#          |                  |      |   +---------------------+     the dummy |
#          |   OTA (lab 2)    | Metal5   d| Ci_n  Ci_p  Ci_p  |d    frame's ties)|
#          |   77.6 x 144.8   | trunks   d| Cs_n  Ci_n  Cs_p  |d   row 2        |
#          |                  | xn ctn   d| Cs_p  Ci_n  Cs_n  |d   row 1        |
#          |  xn, outp: Metal5| ctp xp   d| Ci_p  Ci_p  Ci_n  |d   row 0        |
#          |  over the OTA    |      |   +---------------------+               |
#          |                  |      |        d      d      d     array 99.4 x 119.4
#   -108.6 |                  +------+--------------------------------+        |
#          |                  | S2 S4 | DPp DNp | logic | DPn DNn     | strip   |
#   -133.3 +-----+------------+-------+---------+-------+-------------+---------+
#          |     | port channel: phi1d, vdd_sw, vss (Metal5)                    |
#   -136.5 |     +-----------------------------+ +-----------------------------+
#          |     | caps    sw_comp_p (180) ring| |ring (v) sw_comp_n     caps  |
#  -186.1  +-----+-----------------------------+-+-----------------------------+
#          x -40.8                          60.4 62.2                       143.8
#   bounding box 184.6 x 197.8 = 36.5k um2 (array with its ring 11.9k, OTA 11.2k, S1 7.8k)
#
# The capacitor array: Cs (ctp/cbp, ctn/cbn, 2 units a side) and Ci (xp/outp, xn/outn, 4 a
# side) as 0.5 pF cap_cmim units (18.2 x 18.2 um, pitch 20: Metal5 plates 0.6 apart, Mn.f) in
# 3 columns x 4 rows, each group's centroid at the array's centre, as many p as n units of Cs
# and of Ci on each side of both axes (the brief's 4 x 3 pattern, transposed). A ring of 14
# dummy units of the same size (corners left out) has both plates on vss (integ.spice's
# `* dummies` section). Top plates (TopMetal1) on the summing-node side, bottom plates (Metal5)
# on the driven side, as integ.spice writes them (top plate first).
#   Top plates: one TopMetal2 strap per net and row (2.0 wide, 5..7 um apart, a TopVia2 on each
#   of its units) runs left over the dummies into the channel, lands (TopVia2, a TopMetal1 pad,
#   TopVia1) on the net's Metal5 trunk; the trunks run down to S2 and S4 in the strip, xp onto
#   the OTA's inn trunk beside (Metal4), xn over the OTA to its inp trunk (Metal5). Trunk order
#   xn ctn ctp xp: each summing node beside its own Cs top plate (shorted by S4 in phi2), the
#   two summing nodes apart. In phi2 the nodes xp+ctp and xn+ctn carry 110 and 117 fF of wiring
#   (29 fF each to ground, 41 fF between them; OTA-internal wiring included).
#   Bottom plates: outp, outn on Metal4 tracks under their rows (a Via4 in each unit's side
#   rims) to Metal3 trunks in the channel, then Metal5 to the OTA's output trunks (outp over
#   the OTA); cbp, cbn on Metal3 down under columns 0 and 2 to the DAC and S1 in the strip.
# The strip: one pmos row (faces down, in an n-well on vdd_sw) over one nmos row (faces up),
# six gate tracks between (Metal3), buses over the rows (Metal3), risers (Metal4), long lines
# (Metal5), all in one hv p+ ring on vss. S2 and S4 at the left, next to the trunks; the DAC's
# halves under columns 0 and 2, where cbp and cbn come down; the DAC's logic between them.
# S1: lab 1's sw_comp twice, upside down below, ports (in, out, phi, vdd, vss on Metal3 at the
# cell's bottom edge) toward the strip; phi1d, vdd_sw and vss on Metal5 buses between.
#
# Rules that set the numbers (KLayout deck): TM1.a/b 1.64 (landing pads, the dummy frame 2.0
# from a core MIM, MIM.e 0.6), TM2.a/b 2.0, TopVia2 0.9 with 0.5 enclosure (a 2.0 um via6 box
# in Magic), TopVia1 0.42 with Metal5 0.1 and TopMetal1 0.42 around it (a 0.62 via5 box); Mn.e
# 0.24 beside lines over 0.39 wide; ThickGateOx of neighbouring devices merged or 0.86 apart
# (TGO.e: the logic's pitch 2.6); NWell 1.2 inside the p+ ring's centre line; via enclosure 0.05.

# ---- drawing primitives ----------------------------------------------------------------------------
proc q {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box [q [expr {min($x1, $x2)}]] [q [expr {min($y1, $y2)}]] [q [expr {max($x1, $x2)}]] [q [expr {max($y1, $y2)}]]
    paint $layer
}
# Vias are painted last, so that no wire painted later covers them. Magic's via box sizes:
# Via1..Via4 0.2, TopVia1 0.62 (cut 0.42), TopVia2 2.0 (cut 0.9).
set VIAS {}
proc via {type x y} {lappend ::VIAS $type $x $y}
proc flush_vias {} {
    foreach {type x y} $::VIAS {
        set h [dict get {via1 0.1 via2 0.1 via3 0.1 via4 0.1 via5 0.31 via6 1.0} $type]
        rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    set ::VIAS {}
}
proc pad {layer x y {h 0.2}} {rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]}
proc vwire {layer x y1 y2 {w 0.2}} {rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2}
proc hwire {layer y x1 x2 {w 0.2}} {rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]}
proc ext3 {y x1 x2 {w 0.4}} {hwire metal3 $y [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $w}
# stacks: Metal3 -> Metal4, Metal4 -> Metal5 (h: the Metal5 pad's half side), Metal5 -> TopMetal1
proc up34 {x y} {via via3 $x $y ; pad metal4 $x $y}
proc up45 {x y {h 0.31}} {via via4 $x $y ; pad metal4 $x $y ; pad metal5 $x $y $h}
proc up35 {x y} {up34 $x $y ; up45 $x $y}
proc up56 {x y} {via via5 $x $y ; pad metal6 $x $y 0.82}

# ---- the OTA: lab 2's cell at the origin --------------------------------------------------------------
getcell ota child 0 0 parent 0 0
# its trunks (Metal4) and pads we connect to, in its coordinates (labs/2-ota/ref/ota.tcl)
set XOTA {outp -33.4 outn 33.4 xn -35.0 xp 35.0}
set OTAPAD {vcm {-40.0 -117.68} phi1 {-40.6 -111.58} phi2 {35.8 -110.78} cmg {-39.0 -92.38} cms {36.6 -116.08}}

# ---- the capacitor array -----------------------------------------------------------------------------
set A(pitch) 20.0
set A(h5)    9.7      ;# Metal5 plate half side
set A(htm)   8.9      ;# TopMetal1 plate half side
set A(xd)    44.4     ;# left edge of the left dummy column's Metal5
set A(ytop)  11.52    ;# top edge of the top dummy row's Metal5 (the OTA's top)
proc ucx {c} {expr {$::A(xd) + ($c + 1) * $::A(pitch) + $::A(h5)}}
proc ucy {r} {expr {$::A(ytop) - (4 - $r) * $::A(pitch) - $::A(h5)}}
# core units by column (0..2, left to right), each from row 0 (bottom) to row 3
set PAT {
    {Ci_p Cs_p Cs_n Ci_n}
    {Ci_p Ci_n Ci_n Ci_p}
    {Ci_n Cs_n Cs_p Ci_p}
}
set TOPNET {Ci_p xp Ci_n xn Cs_p ctp Cs_n ctn}
set BOTNET {Ci_p outp Ci_n outn Cs_p cbp Cs_n cbn}
proc unit_net {c r} {lindex $::PAT $c $r}
set UNIT [magic::gencell_makecell sg13g2::cap_cmim w 18.2 l 18.2]
proc unit_at {c r} {getcell $::UNIT child 0 0 parent [q [ucx $c]] [q [ucy $r]]}
for {set c 0} {$c < 3} {incr c} {
    for {set r 0} {$r < 4} {incr r} {unit_at $c $r}
}
# the dummies: every position next to the core, corners left out
foreach r {0 1 2 3} {unit_at -1 $r ; unit_at 3 $r}
foreach c {0 1 2} {unit_at $c -1 ; unit_at $c 4}

# The dummies' plates on vss: each side's plates joined by a rail of Metal5 (bottom plates)
# and of TopMetal1 (top plates) over its dummies, the sides by an L of each in the free corner
# positions, where a TopVia1 ties the TopMetal1 frame to the Metal5 one. The rails keep the
# core's spacing: Metal5 0.6 from a core plate (Mn.f), TopMetal1 2.0 from a core MIM (MIM.e
# 0.6) and 2.2 from a core top plate (TM1.b 1.64).
proc dummy_frame {} {
    global A
    set h $A(h5) ; set t $A(htm)
    foreach c {-1 3} {
        set x [ucx $c]
        rect metal5 [expr {$x - $h}] [expr {[ucy 0] - $h}] [expr {$x + $h}] [expr {[ucy 3] + $h}]
        rect metal6 [expr {$x - $t}] [expr {[ucy 0] - $t}] [expr {$x + $t}] [expr {[ucy 3] + $t}]
    }
    foreach r {-1 4} {
        set y [ucy $r]
        rect metal5 [expr {[ucx 0] - $h}] [expr {$y - $h}] [expr {[ucx 2] + $h}] [expr {$y + $h}]
        rect metal6 [expr {[ucx 0] - $t}] [expr {$y - $t}] [expr {[ucx 2] + $t}] [expr {$y + $t}]
    }
    # corners, (sx, sy) their direction from the core: a 3 um L along the corner position's
    # inner edges, reaching 3 um into both rails (TopMetal1 0.8 further out, the rails' inset)
    foreach {sx sy} {-1 -1 1 -1 -1 1 1 1} {
        set xc [ucx [expr {$sx < 0 ? -1 : 3}]] ; set yc [ucy [expr {$sy < 0 ? -1 : 4}]]
        set xi [expr {$xc - $sx * $h}] ; set yi [expr {$yc - $sy * $h}]
        rect metal5 [expr {$xi + $sx * 3}] [expr {$yi + $sy * 10}] $xi [expr {$yi - $sy * 3.0}]
        rect metal5 [expr {$xi + $sx * 10}] [expr {$yi + $sy * 3}] [expr {$xi - $sx * 3.0}] $yi
        set xt [expr {$xi + $sx * 0.8}] ; set yt [expr {$yi + $sy * 0.8}]
        rect metal6 [expr {$xt + $sx * 3}] [expr {$yt + $sy * 10}] $xt [expr {$yt - $sy * 3.0}]
        rect metal6 [expr {$xt + $sx * 10}] [expr {$yt + $sy * 3}] [expr {$xt - $sx * 3.0}] $yt
        via via5 [expr {$xt + $sx * 1.5}] [expr {$yt + $sy * 7}]
    }
    flush_vias
}
dummy_frame

# Top plates. STRAPS: per row, each top-plate net's strap offset from the row's centre line
# (rows 0 and 3, 1 and 2 mirror). The channel's Metal5 trunks, 0.62 wide, 1.2 apart: the right
# one's TopMetal1 pads 1.64 from the left dummies' TopMetal1 (0.8 inside their Metal5).
set STRAPS {
    0 {xn -5 xp 5}
    1 {ctn -7 xn 0 ctp 7}
    2 {ctp -7 xn 0 ctn 7}
    3 {xp -5 xn 5}
}
set TRUNK5 {}
set k 0
foreach net {xn ctn ctp xp} {
    dict set TRUNK5 $net [q [expr {$A(xd) - 1.84 - (3 - $k) * 1.2}]]
    incr k
}
set SPAN5 [dict create]          ;# the landings' y on each trunk
foreach {r straps} $STRAPS {
    foreach {net off} $straps {
        set y [expr {[ucy $r] + $off}]
        set xt [dict get $TRUNK5 $net]
        set xe $xt
        for {set c 0} {$c < 3} {incr c} {
            if {[dict get $TOPNET [unit_net $c $r]] ne $net} continue
            via via6 [ucx $c] $y
            set xe [ucx $c]
        }
        hwire metal7 $y [expr {$xt - 1.0}] [expr {$xe + 1.0}] 2.0
        # the landing: TopVia2 at the strap's end, TopVia1 1.5 below it on the trunk
        via via6 $xt $y
        rect metal6 [expr {$xt - 1.0}] [expr {$y - 2.3}] [expr {$xt + 1.0}] [expr {$y + 1.0}]
        via via5 $xt [expr {$y - 1.5}]
        dict lappend SPAN5 $net [expr {$y - 1.5}]
    }
}
flush_vias
# xn over the OTA on Metal5 to its inp trunk; xp on Metal4 to its inn trunk, beside
set y -20.0
hwire metal5 $y [dict get $XOTA xn] [dict get $TRUNK5 xn] 0.4
up45 [dict get $XOTA xn] $y
set y -28.18
via via4 [dict get $TRUNK5 xp] $y
hwire metal4 $y [expr {[dict get $XOTA xp] - 0.2}] [expr {[dict get $TRUNK5 xp] + 0.2}] 0.4

# Bottom plates. BTRACKS: per row, the Metal4 track offsets of outp and outn.
set BTRACKS {0 {outp 5 outn -5} 1 {outn 0} 2 {outn 0} 3 {outp -5 outn 5}}
set TRUNK3 {outp 37.25 outn 38.05}
set YOUT {outp -60.0 outn -62.5}             ;# where they go up to Metal5, to the OTA
set SPAN3 [dict create]
foreach {r tracks} $BTRACKS {
    foreach {net off} $tracks {
        set y [expr {[ucy $r] + $off}]
        set xe 0
        for {set c 0} {$c < 3} {incr c} {
            if {[dict get $BOTNET [unit_net $c $r]] ne $net} continue
            foreach side {-1 1} {via via4 [expr {[ucx $c] + $side * 9.4}] $y}
            set xe [expr {[ucx $c] + 9.6}]
        }
        set xt [dict get $TRUNK3 $net]
        hwire metal4 $y [expr {$xt - 0.2}] $xe 0.4
        via via3 $xt $y
        dict lappend SPAN3 $net $y
    }
}
foreach net {outp outn} {
    set x [dict get $TRUNK3 $net] ; set y [dict get $YOUT $net]
    dict lappend SPAN3 $net $y
    up34 $x $y ; up45 $x $y
    hwire metal5 $y [dict get $XOTA $net] $x 0.4
    up45 [dict get $XOTA $net] $y
    set ys [dict get $SPAN3 $net]
    vwire metal3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] 0.4
}
# cbp, cbn: Via4, Via3 in the unit's bottom rim, Metal3 down under the column, Metal4 from
# YCB on (above the strip, whose buses are Metal3)
set YCB -107.6
set XCB {}
foreach {c r net dx} {0 1 cbp -3 0 2 cbn 3 2 1 cbn 3 2 2 cbp -3} {
    set x [expr {[ucx $c] + $dx}]
    set y [expr {[ucy $r] - 9.4}]
    via via4 $x $y
    up34 $x $y
    vwire metal3 $x [expr {$YCB - 0.2}] [expr {$y + 0.2}] 0.4
    via via3 $x $YCB
    lappend XCB $net $x
}
flush_vias

# ---- rings ---------------------------------------------------------------------------------------------
# The kit's ring on a centre-line box, and a 0.2 um band of its diffusion inside, so that its
# ThickGateOx is wider than 0.86 (TGO.f), as in labs 1 and 2.
proc band {layer x1 y1 x2 y2} {
    set a 0.15 ; set b 0.35
    rect $layer [expr {$x1 + $a}] [expr {$y1 + $a}] [expr {$x1 + $b}] [expr {$y2 - $a}]
    rect $layer [expr {$x2 - $b}] [expr {$y1 + $a}] [expr {$x2 - $a}] [expr {$y2 - $a}]
    rect $layer [expr {$x1 + $a}] [expr {$y1 + $a}] [expr {$x2 - $a}] [expr {$y1 + $b}]
    rect $layer [expr {$x1 + $a}] [expr {$y2 - $b}] [expr {$x2 - $a}] [expr {$y2 - $a}]
}
proc pring {x1 y1 x2 y2} {
    box [q $x1] [q $y1] [q $x2] [q $y2]
    sg13g2::hvsubconn_guard_draw
    band hvpsd $x1 $y1 $x2 $y2
}
proc nring {x1 y1 x2 y2} {
    box [q $x1] [q $y1] [q $x2] [q $y2]
    sg13g2::hvnwell_draw
    band hvnsd $x1 $y1 $x2 $y2
}
# a ring tied at (x, y) on one of its sides: Metal1 .. Metal3 pads, Via1, Via2
proc ring_tie {x y} {
    pad metal1 $x $y ; pad metal2 $x $y ; pad metal3 $x $y
    via via1 $x $y ; via via2 $x $y
}

# ---- devices (lab 2's row, its gate buses spanning their own gates only) -------------------------------
# A unit is {NAME n|p W L D G S}. The generator's cell, measured: Activ centred 0.095 off the
# cell's origin, away from the gate contact; drain and source strips (Metal2, 0.2 wide) at
# x -+(L/2 + 0.19), ending 0.03 inside the Activ (0.135 for a pmos shorter than 0.45 um); the
# gate pad (Metal2) 0.075 .. 0.365 beyond the Activ; ThickGateOx L/2 + 0.61 and pSD L/2 + 0.52
# from the centre.
set CELLS [dict create]
proc device_cell {kind w l face} {
    global CELLS
    set key $kind/$w/$l/$face
    if {![dict exists $CELLS $key]} {
        set gen [expr {$kind eq "n" ? "sg13g2::sg13_hv_nmos" : "sg13g2::sg13_hv_pmos"}]
        set far [expr {$face > 0 ? "botc" : "topc"}]
        dict set CELLS $key [magic::gencell_makecell $gen w $w l $l nf 1 m 1 guard 0 $far 0 viagate 100]
    }
    dict get $CELLS $key
}
proc half {u} {
    lassign $u - kind w l
    expr {$l / 2.0 + ($kind eq "n" ? 0.61 : 0.52)}
}
# row UNITS XC YE S BUSES GBUSES ?PITCH?
#   A row centred on x = XC. YE: the y of the Activ edge on the channel side; S = +1 when the
#   channel is above the row (the row faces up), -1 below. BUSES: {net offset width ...}, each
#   a Metal3 bus at YE - S * offset (into the row, or past it), across the row. GBUSES: {net
#   offset ...}, the gate buses at YE + S * offset in the channel, each across its own gates
#   (two nets may share a track). PITCH: the units' pitch, else their ThickGateOx or pSD
#   abutting. Results: the units' x.
proc row {units xc ye s buses gbuses {pitch 0}} {
    set xs {}
    set x 0
    set prev ""
    foreach u $units {
        if {$prev ne ""} {set x [expr {$x + ($pitch > 0 ? $pitch : [half $prev] + [half $u])}]}
        lappend xs $x
        set prev $u
    }
    set shift [expr {$xc - $x / 2.0}]
    set xs [lmap x $xs {q [expr {$x + $shift}]}]
    set by [dict create]
    foreach {net off w} $buses {dict set by $net [list [expr {$ye - $s * $off}] $w]}
    set gy [dict create]
    foreach {net off} $gbuses {dict set gy $net [expr {$ye + $s * $off}]}
    set xl 1e9 ; set xr -1e9
    set gx [dict create]
    foreach u $units x $xs {
        lassign $u name kind w l d g src
        set far [expr {$ye - $s * $w}]
        getcell [device_cell $kind $w $l $s] child 0 0 parent $x [q [expr {$ye - $s * ($w / 2.0 - 0.095)}]]
        set o [expr {$l / 2.0 + 0.19}]
        set in [expr {$kind eq "p" && $l < 0.45 ? 0.135 : 0.03}]
        foreach net [list $d $src] xs_ [list [expr {$x - $o}] [expr {$x + $o}]] {
            set xl [expr {min($xl, $xs_)}] ; set xr [expr {max($xr, $xs_)}]
            if {![dict exists $by $net]} {error "row: no bus for $net of $name"}
            # the strip runs on to its bus, and is at least 0.8 long (Metal2 area)
            lassign [dict get $by $net] yb
            set lo [expr {min($ye - $s * $in, $yb + 0.25, $yb - 0.25, $far + $s * $in)}]
            set hi [expr {max($ye - $s * $in, $yb + 0.25, $yb - 0.25, $far + $s * $in)}]
            if {$hi - $lo < 0.8} {
                if {$s > 0} {set lo [expr {$hi - 0.8}]} else {set hi [expr {$lo + 0.8}]}
            }
            vwire metal2 $xs_ $lo $hi
            via via2 $xs_ $yb
        }
        if {![dict exists $gy $g]} {error "row: no gate bus for $g of $name"}
        set yg [dict get $gy $g]
        vwire metal2 $x [expr {$ye + $s * 0.075}] [expr {$yg + $s * 0.15}]
        via via2 $x $yg
        dict lappend gx $g $x
    }
    foreach {net off w} $buses {
        hwire metal3 [lindex [dict get $by $net] 0] [expr {$xl - 0.3}] [expr {$xr + 0.3}] $w
    }
    foreach {net off} $gbuses {
        set g1 [expr {[tcl::mathfunc::min {*}[dict get $gx $net]] - 0.3}]
        set g2 [expr {[tcl::mathfunc::max {*}[dict get $gx $net]] + 0.3}]
        hwire metal3 [dict get $gy $net] $g1 $g2 0.4
    }
    return $xs
}
# The Activ extent of a row in x: {left right}.
proc extent {units xs} {
    set a [lindex $xs 0] ; set b [lindex $xs end]
    list [expr {$a - [half [lindex $units 0]] + 0.27}] [expr {$b + [half [lindex $units end]] - 0.27}]
}

# ---- the strip: S2, S4, the DAC and its logic, under the array ---------------------------------------
set S(rt) -108.6                          ;# the p+ ring's top side
set S(pt) [expr {$S(rt) - 3.37}]          ;# pmos Activ, far edge (ring 1.2, well 0.77, n+ ring 1.4)
set S(pb) [expr {$S(pt) - 8}]             ;# pmos Activ, channel edge
set S(nt) [expr {$S(pb) - 5.6}]           ;# nmos Activ, channel edge
set S(rb) [expr {$S(nt) - 6 - 1.4}]       ;# the p+ ring's bottom side
# gate tracks T0..T5 in the channel, from the pmos side down, 0.76 apart; tp, tn: a pmos or
# nmos row's gate bus offset for track k; ty: its y
proc tp {k} {expr {0.9 + 0.76 * $k}}
proc tn {k} {expr {4.7 - 0.76 * $k}}
proc ty {k} {expr {$::S(pb) - [tp $k]}}
proc bus_y {kind off} {expr {$kind eq "n" ? $::S(nt) - $off : $::S(pb) + $off}}
set XS 50.0                                         ;# S2, S4
set XP [ucx 0] ; set XL [ucx 1] ; set XN [ucx 2]    ;# the DAC's p half, the logic, the n half
# S2, S4 (each half's drain and source written so that the halves mirror)
set GS {
    {XS2p n 6 0.6 ctp phi1 vcm} {XS4p n 6 0.6 ctp phi2 xp} {XS4p n 6 0.6 ctp phi2 xp}
    {XS4n n 6 0.6 xn phi2 ctn}  {XS4n n 6 0.6 xn phi2 ctn} {XS2n n 6 0.6 vcm phi1 ctn}
}
set xsGS [row $GS $XS $S(nt) 1 {ctp 0.6 0.4 xp 1.6 0.4 vcm 2.6 0.4 xn 3.6 0.4 ctn 4.6 0.4} \
    [list phi1 [tn 5] phi2 [tn 4]]]
# the DAC: pmos to vrefp on ab (p) and bb (n), nmos to vrefn on b (p) and a (n)
set DP {p 8 0.6} ; set DN {n 6 0.6}
set xsDPp [row [lrepeat 3 [list XDPp {*}$DP cbp ab vrefp]] $XP $S(pb) -1 {cbp 1.5 0.6 vrefp 4.5 0.6} [list ab [tp 0]]]
set xsDNp [row [lrepeat 2 [list XDNp {*}$DN cbp b vrefn]] $XP $S(nt) 1 {cbp 1.0 0.6 vrefn 3.0 0.6} [list b [tn 1]]]
set xsDPn [row [lrepeat 3 [list XDPn {*}$DP cbn bb vrefp]] $XN $S(pb) -1 {cbn 1.5 0.6 vrefp 4.5 0.6} [list bb [tp 0]]]
set xsDNn [row [lrepeat 2 [list XDNn {*}$DN cbn a vrefn]] $XN $S(nt) 1 {cbn 1.0 0.6 vrefn 3.0 0.6} [list a [tn 2]]]
# The logic: the A half (db, ab, a) left, the B half (bb, b) right. Both rows at one pitch, so
# that an nmos and the pmos above it, on one gate net, meet their track at one x; 2.6 keeps
# the ThickGateOx of neighbours 0.86 apart (TGO.e) in both rows.
set LPITCH 2.6
set GLn {
    {XLDn n 1 0.45 db d vss}   {XLA1 n 2 0.45 ab d na}     {XLA2 n 2 0.45 na phi2d vss}
    {XLAn n 1 0.45 a ab vss}   {XLBn n 1 0.45 b bb vss}    {XLB2 n 2 0.45 vss phi2d nb}
    {XLB1 n 2 0.45 nb db bb}
}
set GLp {
    {XLDp p 2 0.4 db d vdd_sw} {XLA3 p 2 0.4 ab d vdd_sw}  {XLA4 p 2 0.4 vdd_sw phi2d ab}
    {XLAp p 2 0.4 a ab vdd_sw} {XLBp p 2 0.4 vdd_sw bb b}  {XLB4 p 2 0.4 bb phi2d vdd_sw}
    {XLB3 p 2 0.4 vdd_sw db bb}
}
set PBUS {vdd_sw 0.6 ab 1.3 a 2.0 b 2.7 bb 3.4 db 4.1}
set NBUS {vss 0.6 na 1.3 nb 2.0 ab 2.7 a 3.4 b 4.1 bb 4.8 db 5.5}
set TRK {ab 0 bb 0 b 1 a 2 d 3 phi2d 4 db 5}
set gn {} ; set gp {}
foreach net {ab bb d phi2d db} {
    lappend gn $net [tn [dict get $TRK $net]] ; lappend gp $net [tp [dict get $TRK $net]]
}
set xsLn [row $GLn $XL $S(nt) 1 [concat {*}[lmap {n o} $NBUS {list $n $o [expr {$n eq "vss" ? 0.4 : 0.3}]}]] $gn $LPITCH]
set xsLp [row $GLp $XL $S(pb) -1 [concat {*}[lmap {n o} $PBUS {list $n $o [expr {$n eq "vdd_sw" ? 0.4 : 0.3}]}]] $gp $LPITCH]
flush_vias

# rings: both rows in one p+ ring (vss), the pmos row in an n-well ring (vdd_sw)
lassign [extent $GS $xsGS] xa
lassign [extent [list [list u {*}$DP]] [lrange $xsDPp 0 0]] xpa
lassign [extent [list [list u {*}$DP]] [lrange $xsDPn end end]] - xpb
set S(nl) [expr {$xpa - 1.4}] ; set S(nr) [expr {$xpb + 1.4}]
set S(ntop) [expr {$S(pt) + 1.4}] ; set S(nbot) [expr {$S(pb) - 1.4}]
nring $S(nl) $S(nbot) $S(nr) $S(ntop)
set S(rl) [expr {$xa - 1.4}] ; set S(rr) [expr {$S(nr) + 0.77 + 1.2}]
pring $S(rl) $S(rb) $S(rr) $S(rt)

# S2, S4: the top-plate trunks come down onto their buses; vcm, phi1 from the OTA's left edge
# over it on Metal5 and down on Metal4 at x 37.2, 37.8; phi2 from its right edge on Metal4
foreach {net off} {ctp 0.6 xp 1.6 xn 3.6 ctn 4.6} {
    set x [dict get $TRUNK5 $net] ; set y [bus_y n $off]
    ext3 $y [expr {$x - 0.2}] $xa
    up35 $x $y
    vwire metal5 $x [expr {$y - 0.31}] [expr {[tcl::mathfunc::max {*}[dict get $SPAN5 $net]] + 0.31}] 0.62
}
foreach {net xd yb} [list vcm 37.21 [bus_y n 2.6] phi1 37.83 [ty 5]] {
    lassign [dict get $OTAPAD $net] xo yo
    up45 $xo $yo 0.2
    hwire metal5 $yo $xo $xd 0.4
    up45 $xd $yo
    vwire metal4 $xd $yb $yo 0.4
    up34 $xd $yb
    ext3 $yb [expr {$xd - 0.2}] [lindex $xsGS 0]
}
lassign [dict get $OTAPAD phi2] xo yo
set xd 44.4
hwire metal4 $yo [expr {$xo - 0.2}] [expr {$xd + 0.2}] 0.4
vwire metal4 $xd [ty 4] $yo 0.4
up34 $xd [ty 4]
ext3 [ty 4] [expr {$xd - 0.2}] [lindex $xsGS 1]
# cms and cmg tied (the net cm): TopMetal1 over the OTA, whose Metal4 and Metal5 are taken there
foreach net {cmg cms} {lassign [dict get $OTAPAD $net] x y ; up45 $x $y 0.2 ; via via5 $x $y ; pad metal5 $x $y 0.31 ; pad metal6 $x $y 0.82}
lassign [dict get $OTAPAD cmg] x1 y1 ; lassign [dict get $OTAPAD cms] x2 y2
hwire metal6 $y1 [expr {$x1 - 0.82}] [expr {$x2 + 0.82}] 1.64
vwire metal6 $x2 [expr {$y2 - 0.82}] $y1 1.64

# the DAC: the Metal4 of cbp and cbn from the array takes the buses of its own half; cbp,
# cbn, vrefp, vrefn run across on Metal5
set Y5 {vrefp -115.47 cbp -113.0 vrefn -128.57 cbn -131.0}
foreach {net x} $XCB {
    set ys [list [dict get $Y5 $net]]
    if {($x < $XL ? "cbp" : "cbn") eq $net} {
        foreach {kind off} {p 1.5 n 1.0} {
            set y [bus_y $kind $off]
            lappend ys $y
            up34 $x $y
            ext3 $y [expr {$x < $XL ? $x - 0.2 : $x + 0.2}] [expr {$x < $XL ? $XP : $XN}] 0.6
        }
    }
    up45 $x [dict get $Y5 $net]
    vwire metal4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$YCB + 0.2}] 0.4
}
foreach {net kind off x1 x2} [list vrefp p 4.5 [expr {$XP + 2.0}] [expr {$XN - 2.0}] \
        vrefn n 3.0 [expr {$XP - 1.3}] [expr {$XN + 1.3}]] {
    set y [bus_y $kind $off]
    up35 $x1 $y ; up35 $x2 $y
    hwire metal5 $y $x1 $x2 0.4
}
# the logic: a Metal4 riser joins each output's pmos bus, its gate track and its nmos bus; the
# tracks run on to the DAC's gates (ab, b left; a, bb right) and db to XLB1, XLB3
set RISE {}
foreach {net dx} {vdd_sw -7.4 db -6.6 ab -4.4 a -3.6 b 3.0 bb 3.8 vss 6.1} {dict set RISE $net [expr {$XL + $dx}]}
foreach net {db ab a b bb} {
    set x [dict get $RISE $net]
    set y1 [bus_y p [dict get $PBUS $net]] ; set y2 [bus_y n [dict get $NBUS $net]]
    up34 $x $y1 ; up34 $x [ty [dict get $TRK $net]] ; up34 $x $y2
    vwire metal4 $x [expr {$y2 - 0.2}] [expr {$y1 + 0.2}] 0.4
}
ext3 [ty 0] [expr {[lindex $xsDPp 0] - 0.3}] [expr {[lindex $xsLn 3] + 0.3}]
ext3 [ty 0] [expr {[lindex $xsLn 4] - 0.3}] [expr {[lindex $xsDPn end] + 0.3}]
ext3 [ty 1] [expr {[lindex $xsDNp 0] - 0.3}] [expr {[dict get $RISE b] + 0.2}]
ext3 [ty 2] [expr {[dict get $RISE a] - 0.2}] [expr {[lindex $xsDNn end] + 0.3}]
ext3 [ty 5] [expr {[dict get $RISE db] - 0.2}] [lindex $xsLn end]
# vss: the nmos logic's sources down to the p+ ring's bottom side
set x [dict get $RISE vss]
up34 $x [bus_y n 0.6] ; ring_tie $x $S(rb) ; up34 $x $S(rb)
vwire metal4 $x [expr {$S(rb) - 0.2}] [expr {[bus_y n 0.6] + 0.2}] 0.4
# vdd_sw: the n-well ring's top side and the pmos logic's sources, down to the port channel
set YPC {phi1d -134.2 vdd_sw -135.0 vss -135.8}     ;# the port channel's Metal5 buses
set x [dict get $RISE vdd_sw]
ring_tie $x $S(ntop) ; up34 $x $S(ntop) ; up34 $x [bus_y p 0.6]
up45 $x [dict get $YPC vdd_sw]
vwire metal4 $x [dict get $YPC vdd_sw] [expr {$S(ntop) + 0.2}] 0.4
flush_vias

# ---- S1: lab 1's compensated switch, twice, below --------------------------------------------------
# Upside down, so that their ports (the cell's bottom edge) face the strip; sw_comp_p also
# sideways, so that the two mirror about the gap between them. PORT: the ports' x in the cell
# (labs/1-switches/ref/switches.tcl), Metal3 at y -1.345 .. -0.845.
set SW(y0) -137.85 ; set SW(xp) 60.0 ; set SW(xn) 62.6
getcell sw_comp 180 child 0 0 parent $SW(xp) $SW(y0)
getcell sw_comp v child 0 0 parent $SW(xn) $SW(y0)
set PORT {in 18.37 out 19.35 phi 34.04 vdd 35.04 vss 36.04}
proc swport {side net} {
    set x [dict get $::PORT $net]
    expr {$side eq "p" ? $::SW(xp) - $x : $::SW(xn) + $x}
}
set ytop [expr {$SW(y0) + 1.345}]                   ;# the ports' outer edge
foreach side {p n} {
    foreach {net bus} {phi phi1d vdd vdd_sw vss vss} {
        set x [swport $side $net] ; set y [dict get $YPC $bus]
        vwire metal3 $x [expr {$ytop - 0.2}] [expr {$y + 0.2}] 0.2
        pad metal3 $x $y ; up35 $x $y
    }
}
foreach {bus net} {phi1d phi vdd_sw vdd vss vss} {
    hwire metal5 [dict get $YPC $bus] [swport p $net] [swport n $net] 0.4
}
# S1's outputs: cbp over to x 57 on Metal4 and up to its Metal5 line, cbn straight up to its
set ycp -136.0
foreach side {p n} {
    set x [swport $side out]
    vwire metal3 $x [expr {$ytop - 0.2}] [expr {$ycp + 0.2}] 0.4
    up34 $x $ycp
}
set xr 57.0
hwire metal4 $ycp [expr {[swport p out] - 0.2}] [expr {$xr + 0.2}] 0.4
vwire metal4 $xr [expr {$ycp - 0.2}] [dict get $Y5 cbp] 0.4
up45 $xr [dict get $Y5 cbp]
set x [swport n out]
vwire metal4 $x $ycp [dict get $Y5 cbn] 0.4
up45 $x [dict get $Y5 cbn]
foreach {net xo} [list cbp $xr cbn [swport n out]] {
    set xs [lmap {n x} $XCB {if {$n ne $net} continue ; set x}]
    hwire metal5 [dict get $Y5 $net] [tcl::mathfunc::min {*}$xs $xo] [tcl::mathfunc::max {*}$xs] 0.4
}
# vss: the strip's ring down to the port channel's bus; the OTA's vss trunk over to the ring's
# left side; the dummy frame's bottom left corner down to the ring's top side
set x 60.0
ring_tie $x $S(rb) ; up34 $x $S(rb)
vwire metal4 $x [dict get $YPC vss] [expr {$S(rb) + 0.2}] 0.4
up45 $x [dict get $YPC vss]
set y -109.5
up45 30.2 $y ; hwire metal5 $y 30.2 38.0 0.4 ; up45 38.0 $y
hwire metal4 $y 38.0 $S(rl) 0.4 ; ring_tie $S(rl) $y ; up34 $S(rl) $y
set x 61.7
rect metal5 [expr {$x - 0.7}] [expr {$S(rt) - 0.31}] [expr {$x + 0.7}] [expr {[ucy -1] + 0.7}]
up45 $x $S(rt) ; ring_tie $x $S(rt) ; up34 $x $S(rt)
flush_vias

# ---- pins and net names ------------------------------------------------------------------------------
# A pin: a rectangle label on top-cell metal, made a port; a name: the same without the port.
# Every net drawn here is named (the capacitor check reads the plates' nets by name).
proc name {net layer x1 y1 x2 y2 {port 0}} {
    box [q $x1] [q $y1] [q $x2] [q $y2]
    paint $layer
    label $net c $layer
    if {$port} {port make}
}
proc pin {net layer x1 y1 x2 y2} {name $net $layer $x1 $y1 $x2 $y2 1}
foreach {side net} {p inp n inn} {
    set x [swport $side in]
    pin $net metal3 [expr {$x - 0.2}] [expr {$ytop - 0.6}] [expr {$x + 0.2}] [expr {$ytop + 0.3}]
}
foreach net {outp outn} {
    set x [dict get $TRUNK3 $net]
    pin $net metal3 [expr {$x - 0.2}] -45.0 [expr {$x + 0.2}] -44.0
}
foreach net {xp xn ctp ctn} {
    set x [dict get $TRUNK5 $net]
    name $net metal5 [expr {$x - 0.31}] -100.0 [expr {$x + 0.31}] -99.0 [expr {$net in {xp xn}}]
}
pin vcm metal5 -39.0 -117.88 -38.0 -117.48
pin phi1 metal5 -39.0 -111.78 -38.0 -111.38
pin phi2 metal4 38.6 -110.98 39.6 -110.58
pin iref metal4 -38.4 -117.08 -38.0 -116.68
pin vdd metal4 30.8 -107.78 31.2 -107.38
foreach {net y} $YPC {pin $net metal5 44.0 [expr {$y - 0.2}] 45.0 [expr {$y + 0.2}]}
foreach {net kind off} {vrefp p 4.5 vrefn n 3.0} {
    set y [bus_y $kind $off]
    pin $net metal5 80.0 [expr {$y - 0.2}] 81.0 [expr {$y + 0.2}]
}
set x [lindex $xsLn 0]
pin d metal3 [expr {$x - 0.3}] [expr {[ty 3] - 0.2}] [expr {$x + 0.1}] [expr {[ty 3] + 0.2}]
set x [lindex $xsLn 3]
pin phi2d metal3 [expr {$x - 0.3}] [expr {[ty 4] - 0.2}] [expr {$x + 0.3}] [expr {[ty 4] + 0.2}]
foreach net {cbp cbn} {
    set y [dict get $Y5 $net]
    name $net metal5 78.0 [expr {$y - 0.2}] 79.0 [expr {$y + 0.2}]
}
foreach net {db ab a b bb} {
    set x [dict get $RISE $net]
    name $net metal4 [expr {$x - 0.2}] [expr {[ty 3] - 0.2}] [expr {$x + 0.2}] [expr {[ty 3] + 0.2}]
}
foreach {net off} {na 1.3 nb 2.0} {
    set y [bus_y n $off] ; set x [lindex $xsLn 0]
    name $net metal3 [expr {$x - 0.6}] [expr {$y - 0.15}] [expr {$x - 0.2}] [expr {$y + 0.15}]
}
lassign [dict get $OTAPAD cmg] x y
name cm metal6 [expr {$x + 2}] [expr {$y - 0.82}] [expr {$x + 3}] [expr {$y + 0.82}]
