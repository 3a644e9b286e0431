# Lab 2 reference layout: the folded-cascode OTA of ota.spice, drawn flat into the cell "ota".
#
# The grader has created the cell and set `units microns`; this script only draws into it
# (lib/flow/magic_build.tcl runs it in a safe interpreter). README.md section 11 gives the
# floor plan's reasons; the numbers below are the rules that set them.
#
# Floor plan (x to the right, y up; every block centred on x = 0, so that the p half of each
# matched row mirrors the n half; trunks of the p nets on the left, of the n nets on the right):
#
#      +-- n+ ring (vdd) ----------------------------------+
#      | P1  top sources, tail, MPB1: 8/2 units, face down |   P: MPSp (tp) N: MPSn (tn)
#      |        ==== vbp ====                              |   T: MPT (cs), dummies at the ends
#      | P2  the same, mirrored P <-> N, MPB2              |
#      +---------------------------------------------------+
#                 +-- n+ ring (cs) ------+
#                 |  == inp inn ==       |
#                 | Q1 A B B A A B B A.. |   A: M1 (inp, fn)  B: M2 (inn, fp): ABBA / BAAB,
#                 | Q2 B A A B B A A B.. |   a common centroid in x and y, dummies at the ends
#                 |  == inn inp ==       |
#                 +----------------------+
#            +-- n+ ring (vdd) -------------+
#            | PK  pmos cascodes (7/1), MPB3 |
#            +-------------------------------+
#                    == vbpc vbnc ==
#              NK  nmos cascodes (7/1), MNB3
#      N1  folding sinks 8/4: fp fn alternating, dummies at the ends
#                    ==== iref ====
#      N2  the same, mirrored
#      N3  MNB1, sinks, the CMFB's sinks (cmg) and MNB0 (the reference's diode) in the middle
#                 ==== cmg iref ====
#      N4  MNB2, the same mirrored
#        +- n+ ring (vdd): S3pp XIP S3pn -+       the CMFB's switches, pmos over nmos, their
#                 == phi2b phi2 phi1 ==           buses above and below the rows
#         S4p S2p S1p S3p XIN S3n S1n S2n S4n
#      (all of the above inside one hv p+ ring tied to vss)
#         Ccp   Csp   Csn   Ccn                   the CMFB's capacitors, below the ring
#
# How a row is drawn (proc row): every device a single finger from the kit's generator, its
# gate contact on the channel side. Its drain and source strips (Metal2) run across the
# row's Metal3 buses, one bus a net, and take a Via2 where they cross their own net's bus.
# Gates leave on Metal2 stubs into the channel, to a Metal3 gate bus with a Via2. Every
# bus runs on to the trunks (Metal4, vertical, at the sides) of its net, with a Via3.
# Layers thus go one way each: Metal2 up and down, Metal3 across, Metal4 up and down,
# Metal5 and TopMetal1 for the capacitors.
#
# Rules that set the numbers (KLayout deck): ThickGateOx space 0.86 (TGO.e) and width 0.86
# (the rings get a band inside, as lab 1's), so rows facing a channel keep their ThickGateOx
# apart by more and back-to-back rows stand 1.4 apart; NWell 1.8 from a well of another
# net (NW.b1) and 0.62 from hv n+ (NW.d1); the rings' centre lines 1.4 from the nearest
# Activ inside them; M2..M4 space 0.21, area 0.144, via enclosure 0.05 on two sides.

# ---- numbers -------------------------------------------------------------------------------
set T(ring)   1.40   ;# a ring's centre line to the nearest Activ inside it
set T(b2b)    1.40   ;# Activ to Activ of two pmos rows back to back (ThickGateOx 0.86 apart)
set T(b2bn)   1.50   ;# the same for nmos rows, a p+ tap strip between (pSD 0.4 from a gate)
set T(nwgap)  3.34   ;# centre lines of two n+ rings of different nets (NW.b1 1.8 + 2 x 0.77)
set T(pring)  1.20   ;# the p+ ring's centre line to the nearest NWell
set T(tpitch) 0.80   ;# trunk pitch (Metal4 0.4 wide)
set T(x0)     30.2   ;# the first trunk's distance from x = 0

proc q {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}

# ---- drawing primitives ----------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box [q [expr {min($x1, $x2)}]] [q [expr {min($y1, $y2)}]] [q [expr {max($x1, $x2)}]] [q [expr {max($y1, $y2)}]]
    paint $layer
}
# Vias are painted last, so that no wire painted later covers them.
set VIAS {}
proc via {type x y} {lappend ::VIAS $type $x $y}
proc flush_vias {} {
    foreach {type x y} $::VIAS {
        set h [expr {$type eq "via5" ? 0.31 : 0.1}]
        rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    set ::VIAS {}
}
proc pad {layer x y {h 0.2}} {rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]}
proc vwire {layer x y1 y2 {w 0.2}} {rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2}
proc hwire {layer y x1 x2 {w 0.2}} {rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]}

# Guard rings on a centre-line box: the kit's ring, and a 0.2 um band of the ring's
# diffusion inside it so that its ThickGateOx is wider than 0.86.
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
set RINGS {}
# A p+ substrate tap strip across the p+ ring at y (LU.b: no n+ Activ farther than 20 um
# from a tie), 0.5 wide so that its ThickGateOx merges with the rows' on both sides.
proc ptap_strip {y x1 x2} {
    box [q $x1] [q [expr {$y - 0.08}]] [q $x2] [q [expr {$y + 0.08}]]
    sg13g2::hvsubconn_draw
    rect hvpsd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}
# An n-well on the box grown by 0.77, with its n+ ring on the box, tied to net.
proc nring {net x1 y1 x2 y2} {
    box [q $x1] [q $y1] [q $x2] [q $y2]
    sg13g2::hvnwell_draw
    band hvnsd $x1 $y1 $x2 $y2
    lappend ::RINGS [list $x1 $x2 $net $y1 $y2]
}

# ---- devices -----------------------------------------------------------------------------------
# A unit is {NAME n|p W L D G S}; a NAME starting with "dum" is a dummy, its gate tied to
# its source on the spot. The generator's cell, measured: Activ centred 0.095 off the cell's
# origin, away from the gate contact; drain and source strips (Metal2, 0.2 wide) at
# x -+(L/2 + 0.19), ending 0.03 inside the Activ (0.135 for a pmos shorter than 0.45 um);
# the gate pad (Metal2) 0.075 .. 0.365 beyond the Activ; ThickGateOx L/2 + 0.61 and pSD
# L/2 + 0.52 from the centre.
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

# Every bus drawn: {net y x1 x2}; the trunks take them up at the end.
set BUSES {}

# row UNITS XC YE S BUSES GBUSES
#   A row centred on x = XC. YE: the y of the Activ edge on the channel side; S = +1 when the
#   channel is above the row (the row faces up), -1 below. BUSES: {net offset width ...}, each
#   a Metal3 bus at YE - S * offset (into the row, or past it). GBUSES: {net offset ...}, the
#   gate buses at YE + S * offset in the channel. Results: the units' x.
proc row {units xc ye s buses gbuses} {
    set xs {}
    set x 0
    set prev ""
    foreach u $units {
        if {$prev ne ""} {set x [expr {$x + [half $prev] + [half $u]}]}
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
    foreach u $units x $xs {
        lassign $u name kind w l d g src
        set far [expr {$ye - $s * $w}]
        getcell [device_cell $kind $w $l $s] child 0 0 parent $x [q [expr {$ye - $s * ($w / 2.0 - 0.095)}]]
        set o [expr {$l / 2.0 + 0.19}]
        set in [expr {$kind eq "p" && $l < 0.45 ? 0.135 : 0.03}]
        set dummy [string match dum* $name]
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
        set pad1 [expr {$ye + $s * 0.075}]
        set pad2 [expr {$ye + $s * 0.365}]
        if {$dummy} {
            # gate onto the source strip beside the pad
            vwire metal2 [expr {$x + $o}] [expr {$ye - $s * 0.2}] $pad2
            rect metal2 $x $pad1 [expr {$x + $o}] $pad2
        } else {
            if {![dict exists $gy $g]} {error "row: no gate bus for $g of $name"}
            set yg [dict get $gy $g]
            vwire metal2 $x $pad1 [expr {$yg + $s * 0.15}]
            via via2 $x $yg
            set xl [expr {min($xl, $x)}] ; set xr [expr {max($xr, $x)}]
        }
    }
    foreach {net off w} $buses {
        set y [lindex [dict get $by $net] 0]
        hwire metal3 $y [expr {$xl - 0.3}] [expr {$xr + 0.3}] $w
        lappend ::BUSES [list $net $y [expr {$xl - 0.3}] [expr {$xr + 0.3}] $w]
    }
    foreach {net off} $gbuses {
        set y [dict get $gy $net]
        hwire metal3 $y [expr {$xl - 0.3}] [expr {$xr + 0.3}] 0.4
        lappend ::BUSES [list $net $y [expr {$xl - 0.3}] [expr {$xr + 0.3}] 0.4]
    }
    return $xs
}
# The Activ extent of a row in x: {left right}.
proc extent {units xs} {
    set a [lindex $xs 0] ; set b [lindex $xs end]
    list [expr {$a - [half [lindex $units 0]] + 0.27}] [expr {$b + [half [lindex $units end]] - 0.27}]
}

# ---- the rows ------------------------------------------------------------------------------------
# units of the top current sources (8/2), the tail, the bias diodes, the dummies
set uT  {MPT  p 8 2 cs vbp vdd}
set uP  {MPSp p 8 2 tp vbp vdd}
set uN  {MPSn p 8 2 tn vbp vdd}
set uB1 {MPB1 p 4 2 vbp vbp vdd}
set uB2 {MPB2 p 4 2 vbnc vbp vdd}
set uDT {dumT p 8 2 vdd vdd vdd}
# the input pair (10/0.5) and its dummies (cs: the pair's well and common source)
set uA  {M1   p 10 0.5 fn inp cs}
set uB  {M2   p 10 0.5 fp inn cs}
set uDQ {dumQ p 10 0.5 cs cs cs}
# cascodes (7/1) and their bias diodes
set uKP {MPKp p 7 1 outp vbpc tp}
set uKN {MPKn p 7 1 outn vbpc tn}
set uB3 {MPB3 p 1 4 vbpc vbpc vdd}
set uCP {MNKp n 7 1 outp vbnc fp}
set uCN {MNKn n 7 1 outn vbnc fn}
set uN3 {MNB3 n 0.5 5 vbnc vbnc vss}
# folding sinks (8/4): on vbn (iref), on the CMFB's cmg, the reference's diode, MNB1, MNB2
set uSP {MNBp n 8 4 fp iref vss}
set uSN {MNBn n 8 4 fn iref vss}
set uMP {MNCp n 8 4 fp cmg vss}
set uMN {MNCn n 8 4 fn cmg vss}
set uB0 {MNB0 n 8 4 iref iref vss}
set uNB1 {MNB1 n 4 4 vbp iref vss}
set uNB2 {MNB2 n 4 4 vbpc iref vss}
set uDN {dumN n 8 4 vss vss vss}

# The patterns (README.md section 11): the pair ABBA / BAAB; the mirrors alternate.
set P1 [list $uDT $uP $uT $uN $uT $uP $uT $uN $uB1 $uT $uP $uT $uN $uT $uP $uT $uDT]
set P2 [list $uDT $uN $uT $uP $uT $uN $uT $uP $uB2 $uT $uN $uT $uP $uT $uN $uT $uDT]
set Q1 [list $uDQ $uA $uB $uB $uA $uA $uB $uB $uA $uA $uB $uB $uA $uDQ]
set Q2 [list $uDQ $uB $uA $uA $uB $uB $uA $uA $uB $uB $uA $uA $uB $uDQ]
set PK [list $uKP $uKN $uKP $uKN $uKP $uKN $uKP $uKN $uKN $uKP $uKN $uKP $uKN $uKP $uKN $uKP $uB3]
set NK [list $uCP $uCN $uCP $uCN $uCN $uCP $uCN $uCP $uN3]
set N1 [list $uDN $uSP $uSN $uSP $uSN $uSP $uSN $uSP $uSN $uDN]
set N2 [list $uDN $uSN $uSP $uSN $uSP $uSN $uSP $uSN $uSP $uDN]
set N3 [list $uDN $uNB1 $uSP $uSN $uMP $uB0 $uMN $uSP $uSN $uDN]
set N4 [list $uDN $uNB2 $uSN $uSP $uMN $uB0 $uMP $uSN $uSP $uDN]

# The CMFB's switches (README.md section 2): nmos below, pmos above, their gate buses between.
set SWN {
    {XS4p n 0.5 0.45 bp phi2 cms}  {XS2p n 1 0.45 bp phi1 iref}  {XS1p n 1 0.45 ap phi1 vcm}
    {XS3p n 1 0.45 ap phi2 outp}   {XIN n 0.5 0.45 phi2b phi2 vss}
    {XS3n n 1 0.45 an phi2 outn}   {XS1n n 1 0.45 an phi1 vcm}   {XS2n n 1 0.45 bn phi1 iref}
    {XS4n n 0.5 0.45 bn phi2 cms}
}
set SWP {
    {XS3pp p 1 0.4 ap phi2b outp}  {XIP p 1 0.4 phi2b phi2 vdd}  {XS3pn p 1 0.4 an phi2b outn}
}

# ---- placement, top down ------------------------------------------------------------------------
# Buses: {net offset width}. Where a p net and its n twin share rows, the second row takes
# them in the other order, so that each twin lies as often next to the same neighbours (the
# halves' wiring capacitance alike); a row alone takes the twins p n n p.
set busP1 {vbp 0.6 0.5 vdd 1.6 0.6 cs 2.6 0.5 tp 3.6 0.5 tn 4.6 0.5}
set busP2 {vbnc 0.6 0.5 vdd 1.6 0.6 cs 2.6 0.5 tn 3.6 0.5 tp 4.6 0.5}
set busQ1 {cs 1.4 0.6 fn 4.6 0.6 fp 6.6 0.6}
set busQ2 {cs 1.4 0.6 fp 4.6 0.6 fn 6.6 0.6}
set busPK {vbpc 0.5 0.4 vdd 1.3 0.4 outp 2.3 0.5 outn 3.3 0.5 tn 4.3 0.5 tp 5.3 0.5}
set busNK {vbnc 0.5 0.4 vss 1.3 0.4 outp 2.3 0.5 outn 3.3 0.5 fn 4.3 0.5 fp 5.3 0.5}
set busN1 {vss 1.0 0.6 fp 3.0 0.6 fn 5.0 0.6}
set busN2 {vss 1.0 0.6 fn 3.0 0.6 fp 5.0 0.6}

# P block: P1 faces down onto the vbp channel, P2 faces up
set yP1 0.0
set xsP1 [row $P1 0 $yP1 -1 $busP1 {vbp 0.9}]
set yP2 [expr {$yP1 - 1.8}]
set xsP2 [row $P2 0 $yP2 1 $busP2 {vbp 0.9}]
lassign [extent $P1 $xsP1] xa xb
set ringP [list [expr {$xa - $T(ring)}] [expr {$yP2 - 8 - $T(ring)}] [expr {$xb + $T(ring)}] [expr {$yP1 + 8 + $T(ring)}]]
nring vdd {*}$ringP
set xo [expr {[lindex $ringP 2] + 0.77 + $T(pring)}]   ;# the p+ ring's sides

# the pair: its ring's top T(nwgap) below the P ring's bottom; Q1 faces up, Q2 down, back to back
set yRq [expr {[lindex $ringP 1] - $T(nwgap)}]
set yQ1 [expr {$yRq - 2.4}]
set xsQ1 [row $Q1 0 $yQ1 1 $busQ1 {inp 0.9 inn 1.7}]
set yQ2 [expr {$yQ1 - 10 - $T(b2b) - 10}]
set xsQ2 [row $Q2 0 $yQ2 -1 $busQ2 {inn 0.9 inp 1.7}]
lassign [extent $Q1 $xsQ1] xa xb
set ringQ [list [expr {$xa - $T(ring)}] [expr {$yQ2 - 2.4}] [expr {$xb + $T(ring)}] $yRq]
nring cs {*}$ringQ

# cascodes: PK faces down, NK faces up across one channel (vbpc above vbnc)
set yRk [expr {[lindex $ringQ 1] - $T(nwgap)}]
set yPK [expr {$yRk - $T(ring) - 7}]
set xsPK [row $PK 0 $yPK -1 $busPK {vbpc 0.9}]
lassign [extent $PK $xsPK] xa xb
set ringK [list [expr {$xa - $T(ring)}] [expr {$yPK - $T(ring)}] [expr {$xb + $T(ring)}] $yRk]
nring vdd {*}$ringK
set yNK [expr {$yPK - 3.2}]
set xsNK [row $NK 0 $yNK 1 $busNK {vbnc 0.9}]

# folding sinks: N1 (down) and N2 (up) share the iref channel; N3 (down) and N4 (up) the
# cmg and iref channel
set yN1 [expr {$yNK - 7 - $T(b2bn) - 8}]
ptap_strip [expr {$yNK - 7 - $T(b2bn) / 2.0}] [expr {-$xo}] $xo
set xsN1 [row $N1 0 $yN1 -1 $busN1 {iref 0.9}]
set yN2 [expr {$yN1 - 1.8}]
set xsN2 [row $N2 0 $yN2 1 $busN2 {iref 0.9}]
set yN3 [expr {$yN2 - 8 - $T(b2bn) - 8}]
ptap_strip [expr {$yN2 - 8 - $T(b2bn) / 2.0}] [expr {-$xo}] $xo
set xsN3 [row $N3 0 $yN3 -1 {vbp 0.6 0.4 vss 1.6 0.6 iref 2.6 0.4 fp 3.6 0.6 fn 4.8 0.6} {cmg 0.9 iref 1.7}]
set yN4 [expr {$yN3 - 2.6}]
set xsN4 [row $N4 0 $yN4 1 {vbpc 0.6 0.4 vss 1.6 0.6 iref 2.6 0.4 fn 3.6 0.6 fp 4.8 0.6} {iref 0.9 cmg 1.7}]

# the CMFB's switches: the pmos row's ring 4.6 um below N4 (its buses reach 3.9 above the
# ring), the nmos row across the channel
set yRs [expr {$yN4 - 8 - 4.6}]
set ySP [expr {$yRs - $T(ring) - 1}]
set busSP {vdd 1.5 0.4 phi2b 3.0 0.4 ap 3.8 0.4 an 4.6 0.4 outp 5.4 0.4 outn 6.2 0.4}
set xsSP [row $SWP 0 $ySP -1 $busSP {phi2b 0.9 phi2 1.7}]
lassign [extent $SWP $xsSP] xa xb
set ringS [list [expr {$xa - $T(ring)}] [expr {$ySP - $T(ring)}] [expr {$xb + $T(ring)}] $yRs]
nring vdd {*}$ringS
set ySN [expr {$ySP - 3.4}]
set busSN {}
set off 2.0
foreach net {vss phi2b cms iref vcm ap an bp bn outp outn} {
    lappend busSN $net $off 0.4
    set off [expr {$off + 0.8}]
}
set xsSN [row $SWN 0 $ySN 1 $busSN {phi1 0.9 phi2 1.7}]
set ySNlow [expr {$ySN - $off - 0.2}]

# ---- the CMFB's capacitors, below the ring --------------------------------------------------
# cap_cmim of side s at (xc, yc): Metal5 bottom plate +-(s/2 + 0.6), MIM +-s/2, TopMetal1
# top plate +-(s/2 - 0.2). Top plates: the outputs and ap, an; bottom plates: cms and bp, bn,
# as ota.spice writes them (top plate first). The kit's model has its 55 mOhm series resistor
# at the top plate: on cms and bp, beside their gigaohm bias paths, it left check loop_break's
# operating point unsolved at ss. The Metal5 plate's capacitance to the substrate is under
# 1 fF here, so the choice costs nothing.
set yCt [expr {$ySNlow - 1.6}]           ;# the plates' top edge
proc capacitor {s xc} {
    global yCt
    set yc [expr {$yCt - $s / 2.0 - 0.6}]
    getcell [magic::gencell_makecell sg13g2::cap_cmim w $s l $s] child 0 0 parent [q $xc] [q $yc]
}
# A bottom plate's net: Via4 in the plate's rim above the MIM, a local trunk from there.
proc bottom_tap {net x} {
    global yCt
    set y [expr {$yCt - 0.3}]
    pad metal4 $x $y
    via via4 $x $y
    lappend ::LOCAL [list $net $x $y [expr {$::ySP + 7}]]
}
# A top plate's net: a TopMetal1 strap (1.64 wide) up from the top plate to an island of
# Metal5 above the bottom plate's edge, TopVia1 and Via4 on it, a local trunk from there.
proc top_tap {net x} {
    global yCt
    set y [expr {$yCt + 0.95}]
    rect metal6 [expr {$x - 0.82}] [expr {$yCt - 1.6}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    pad metal5 $x $y 0.41
    pad metal4 $x $y
    via via5 $x $y
    via via4 $x $y
    lappend ::LOCAL [list $net $x $y [expr {$::ySP + 7}]]
}
set LOCAL {}
foreach side {-1 1} p {p n} {
    capacitor 7 [expr {$side * 13.2}]
    capacitor 5 [expr {$side * 4.5}]
    top_tap out$p [expr {$side * 15.6}]
    bottom_tap cms [expr {$side * 11.0}]
    top_tap a$p [expr {$side * 5.8}]
    bottom_tap b$p [expr {$side * 3.0}]
}
# phi2b: the inverter's output bus, the pmos switches' gate bus and the bus above them
lappend LOCAL [list phi2b 9.4 $ySNlow [expr {$ySP + 7}]]

# ---- trunks: every bus taken up by its net's trunks --------------------------------------------
# Global trunks (Metal4, the whole height) at the sides, the p half's nets mirrored by the
# n half's; local trunks from the capacitors up into the CMFB's bus field.
set LEFT  {vss vdd cs tp outp fp inp vbp vbnc vbpc iref cmg vcm phi1}
set RIGHT {vss vdd cs tn outn fn inn phi2 cms}
set TRUNK {}
foreach side {-1 1} names [list $LEFT $RIGHT] {
    set k 0
    foreach net $names {
        lappend TRUNK [list $net [q [expr {$side * ($T(x0) + $k * $T(tpitch))}]] -1e9 1e9]
        incr k
    }
}
set TRUNK [concat $TRUNK $LOCAL]
set SPAN [dict create]
set TSPAN [dict create]
foreach b $BUSES {
    lassign $b net y x1 x2 w
    set hit 0
    foreach t $TRUNK {
        lassign $t tn tx ylo yhi
        if {$tn ne $net || $y < $ylo || $y > $yhi} continue
        set hit 1
        if {$tx < $x1} {hwire metal3 $y [expr {$tx - 0.2}] $x1 $w}
        if {$tx > $x2} {hwire metal3 $y $x2 [expr {$tx + 0.2}] $w}
        via via3 $tx $y
        dict lappend SPAN $tx $y
    }
    if {!$hit} {error "bus $net at y $y reaches no trunk"}
}
foreach t $TRUNK {
    lassign $t net x ylo
    if {![dict exists $SPAN $x]} {error "trunk $net at $x takes no bus"}
    set ys [dict get $SPAN $x]
    if {$ylo > -1e8} {lappend ys $ylo}   ;# a local trunk starts at its capacitor
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    vwire metal4 $x $lo $hi 0.4
    dict set TSPAN $x [list $lo $hi]
}

# ---- ties: each ring to the bus of its net where the bus crosses its left or right side ------
foreach r $RINGS {
    lassign $r x1 x2 net y1 y2
    foreach b $BUSES {
        lassign $b bn y
        if {$bn ne $net || $y < $y1 + 0.6 || $y > $y2 - 0.6} continue
        foreach x [list $x1 $x2] {
            pad metal1 $x $y
            pad metal2 $x $y
            via via1 $x $y
            via via2 $x $y
        }
    }
}

# the p+ ring round every MOS, tied to vss where the vss buses cross its sides
set ringO [list [expr {-$xo}] [expr {$ySN - 1 - $T(ring)}] $xo [expr {[lindex $ringP 3] + 0.77 + $T(pring)}]]
pring {*}$ringO
foreach b $BUSES {
    lassign $b bn y
    if {$bn ne "vss" || $y < [lindex $ringO 1] + 0.6 || $y > [lindex $ringO 3] - 0.6} continue
    foreach x [list [expr {-$xo}] $xo] {
        pad metal1 $x $y
        pad metal2 $x $y
        via via1 $x $y
        via via2 $x $y
    }
}
flush_vias

# ---- pins and net names ----------------------------------------------------------------------------
# Pins: a rectangle label on the bottom end of the net's first trunk, made a port. The
# internal nets the matching check reads are named by a label on their trunk.
set named {}
foreach t $TRUNK {
    lassign $t net x
    if {$net in $named} continue
    lappend named $net
    lassign [dict get $TSPAN $x] lo hi
    box [q [expr {$x - 0.2}]] [q $lo] [q [expr {$x + 0.2}]] [q [expr {$lo + 0.4}]]
    label $net c metal4
    if {$net in {inp inn outp outn vcm iref phi1 phi2 cms cmg vdd vss}} {port make}
}
