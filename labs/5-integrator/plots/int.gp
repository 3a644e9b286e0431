# bench: int
# caption: settling
#
# Lab 5, bench int: the integrator's two largest steps, vod = v(outp) - v(outn) from 0 to
# -1.0 V in the first phi2 (falling) and back to 0 in the second (rising), x the time from
# each step's phi2d edge (-10..180 ns). Top panel: vod in V with each step's ideal level
# (dashed: its start plus g1 (vin - vdac) = -1.0 then +1.0 V). Bottom panel: vod minus its
# value at the end of phi2 in % of the ideal step (1.0 V; -1..1 %), the +-0.1 % band (the
# bench's 1 mV). Dotted: phi2's fall (the phase's end). The bench's settle of each sign
# (settle_f, settle_r, from its own edge) dashed across both panels in the step's colour;
# int_settle and i_ota in the title.
# As the bench measures them: the edges are phi2d's rising crossings of half its high level
# (214.5 and 614.5 ns); a step's start and end values are vod 1.5 ns before phi2's rising
# and falling half-level crossings about the edge (209 and 388 ns, 609 and 788 ns), each
# linear between rows.
# Run by the grader in the bench's run folder, the run's RESULT lines given as variables:
# int_settle, settle_f, settle_r (s), i_ota (A); and caption. Reads int.txt (wrdata: time
# vod, time v(phi2d), time v(phi2)).
# Sets no terminal or output; safe to run twice in one session. A missing figure leaves
# its part out; a settle of the whole phase (a step more than 3 % off its ideal, or the CM
# lost) says so; without the data file empty panels say so.

reset
data = 'int.txt'
cap = exists("caption") ? caption : "settling"
havedata = system("test -s " . data . " && echo 1 || echo 0") + 0
fmt1(x) = sprintf("%.1f", x)

# per step k (1 falling, 2 rising): the phi2d edge E, phi2's rise R before it and fall P
# after it; vod's start S and end F; the ideal change of vod IDL
array E[2]
array EOK[2] = [0, 0]
array R[2]
array P[2]
array POK[2] = [0, 0]
array S[2]
array F[2]
array SOK[2] = [0, 0]
array IDL[2] = [-1.0, 1.0]
cross(t0, y0, t1, y1, lv) = t0 + (lv - y0) * (t1 - t0) / (y1 - y0)
if (havedata) {
    stats data using 4 nooutput
    half = STATS_max / 2.0
    # phi2d's rising crossings (it is high from t = 0: no edge there)
    pt = -1.0
    pd = half
    nedge = 0
    stats data using ( \
        (nedge < 2 && pd < half && $4 >= half) ? (nedge = nedge + 1, E[nedge] = cross(pt, pd, $3, $4, half), \
            EOK[nedge] = 1) : 0, \
        pt = $3, pd = $4, 0) nooutput
    # phi2's last rising crossing before each edge and its first falling one after it
    pt = -1.0
    pd = half
    stats data using ( \
        (pd < half && $6 >= half && EOK[1] && $5 <= E[1]) ? R[1] = cross(pt, pd, $5, $6, half) : 0, \
        (pd < half && $6 >= half && EOK[2] && $5 <= E[2]) ? R[2] = cross(pt, pd, $5, $6, half) : 0, \
        (pd >= half && $6 < half && EOK[1] && !POK[1] && pt >= E[1]) ? (P[1] = cross(pt, pd, $5, $6, half), POK[1] = 1) : 0, \
        (pd >= half && $6 < half && EOK[2] && !POK[2] && pt >= E[2]) ? (P[2] = cross(pt, pd, $5, $6, half), POK[2] = 1) : 0, \
        pt = $5, pd = $6, 0) nooutput
    # vod 1.5 ns before phi2's rise and before its fall, each linear between the rows about it
    array TT[4]
    array VV[4]
    array VOK[4] = [0, 0, 0, 0]
    do for [k = 1:2] {
        TT[2 * k - 1] = EOK[k] && POK[k] ? R[k] - 1.5e-9 : -1
        TT[2 * k] = EOK[k] && POK[k] ? P[k] - 1.5e-9 : -1
    }
    pt = -1.0
    pv = 0.0
    lin(i, t, v) = (!VOK[i] && TT[i] > 0 && pt < TT[i] && t >= TT[i]) ? \
        (VV[i] = pv + (TT[i] - pt) * (v - pv) / (t - pt), VOK[i] = 1) : 0
    stats data using (lin(1, $1, $2), lin(2, $1, $2), lin(3, $1, $2), lin(4, $1, $2), \
        pt = $1, pv = $2, 0) nooutput
    do for [k = 1:2] {
        if (VOK[2 * k - 1] && VOK[2 * k]) {
            S[k] = VV[2 * k - 1]
            F[k] = VV[2 * k]
            SOK[k] = 1
        }
    }
}

# the rows from 10 ns before an edge to 180 ns after it; x in ns from the edge
inwin(t, k) = EOK[k] && t >= E[k] - 10e-9 && t <= E[k] + 180e-9
xof(t, k) = inwin(t, k) ? (t - E[k]) * 1e9 : NaN
# the top panel's range: vod in the windows and the ideal levels, in steps of 0.2 V with
# at least 0.1 V to spare
vlo = 0.0
vhi = 0.0
if (havedata && (EOK[1] || EOK[2])) {
    stats data using (inwin($1, 1) || inwin($1, 2) ? $2 : NaN) nooutput
    vlo = STATS_min
    vhi = STATS_max
}
do for [k = 1:2] {
    if (SOK[k]) {
        vlo = S[k] + IDL[k] < vlo ? S[k] + IDL[k] : vlo
        vhi = S[k] + IDL[k] > vhi ? S[k] + IDL[k] : vhi
    }
}
ylo = 0.2 * floor((vlo - 0.1) / 0.2)
yhi = 0.2 * ceil((vhi + 0.1) / 0.2)
ystep = yhi - ylo <= 1.6 ? 0.2 : yhi - ylo <= 4 ? 0.5 : 1.0

array colour[3] = ["#c0392b", "#1f5fbf", "#7f7f7f"]
array sname[2] = ["falling", "rising"]
array sfig[2] = ["settle_f", "settle_r"]
array ST[2]
array STOK[2] = [0, 0]
if (exists("settle_f")) { ST[1] = settle_f * 1e9; STOK[1] = 1 }
if (exists("settle_r")) { ST[2] = settle_r * 1e9; STOK[2] = 1 }

title = "bench int, " . cap . ": "
title = title . (exists("int_settle") ? "int_settle " . fmt1(int_settle * 1e9) . " ns" : "no int_settle") . ", " . \
    (exists("i_ota") ? "i_ota " . fmt1(i_ota * 1e6) . " uA" : "no i_ota")

set multiplot
set lmargin at screen 70.0 / 640
set rmargin at screen 620.0 / 640
set xrange [-10:180]
set xtics 20 out nomirror scale 0.5
set mxtics 2
set style line 101 lc rgb "#e4e4e4" lw 1 dt solid
set grid xtics ytics ls 101, ls 101 back
set border 15 lc rgb "black" front
set style textbox opaque noborder margins 1, 1
set key at graph 0.99, graph 0.96 right top reverse Left box lc rgb "#bbbbbb" opaque \
    samplen 2 spacing 1.1 noenhanced
# the marks, in both panels: phi2's fall (dotted, the first step's), each settle (dashed)
if (POK[1]) {
    set arrow 3 from first (P[1] - E[1]) * 1e9, graph 0 to first (P[1] - E[1]) * 1e9, graph 1 \
        nohead dt (2, 3) lc rgb colour[3] lw 1 back
}
do for [k = 1:2] {
    if (STOK[k]) {
        set arrow k from first ST[k], graph 0 to first ST[k], graph 1 \
            nohead dt (10, 6) lc rgb colour[k] lw 1 front
    }
}

# top panel: vod and the ideal levels
set tmargin at screen 364.0 / 400
set bmargin at screen 212.0 / 400
set title title font (strlen(title) > 64 ? ",11" : ",13") offset 0, -0.5 noenhanced
set format x ""
set ylabel "vod, V" noenhanced
# the key in the foot, right: both steps have settled there, far from it
set key at graph 0.99, graph 0.04 right bottom vertical maxrows 2 width -1
set yrange [ylo:yhi]
set ytics ystep out nomirror scale 0.5
if (!havedata) {
    set label 10 "no " . data . " in this run" at graph 0.5, graph 0.5 center front noenhanced
}
if (POK[1]) {
    set label 3 "phi2 falls" at first (P[1] - E[1]) * 1e9, graph 0.94 offset character -0.5, 0 \
        right tc rgb colour[3] front noenhanced
}
if (!EOK[1] && !EOK[2]) {
    if (havedata) {
        set label 10 "no phi2d edge in " . data at graph 0.5, graph 0.5 center front noenhanced
    }
    unset key
    plot NaN notitle
} else {
    # each ideal: the start before the edge, start + IDL after it
    set print $ideal
    do for [k = 1:2] {
        print sprintf("-10 %.9g", SOK[k] ? S[k] : NaN)
        print sprintf("0 %.9g", SOK[k] ? S[k] : NaN)
        print sprintf("0 %.9g", SOK[k] ? S[k] + IDL[k] : NaN)
        print sprintf("180 %.9g", SOK[k] ? S[k] + IDL[k] : NaN)
        print ""
        print ""
    }
    unset print
    cmd = "plot "
    do for [k = 1:2] {
        if (SOK[k]) {
            cmd = cmd . sprintf("$ideal index %d using 1:2 with lines lw 1.2 dt (8, 4) lc rgb colour[%d] " . \
                "title 'ideal %+.1f V', ", k - 1, k, IDL[k])
        }
    }
    do for [k = 1:2] {
        if (EOK[k]) {
            cmd = cmd . sprintf("data using (xof($1, %d)):2 with lines lw 1.5 lc rgb colour[%d] " . \
                "title '%s step', ", k, k, sname[k])
        }
    }
    eval cmd[1:strlen(cmd) - 2]
}

# bottom panel: vod minus its end value, % of the ideal step, and the band
unset title
unset label
set key at graph 0.99, graph 0.96 right top vertical maxrows auto width 0
set tmargin at screen 194.0 / 400
set bmargin at screen 54.0 / 400
set format x "%g"
set xlabel "time from the phi2d edge, ns" offset 0, 0.3 noenhanced
set ylabel "vod - end, % of 1.0 V" noenhanced
set yrange [-1:1]
set ytics 0.5
set object 1 rect from graph 0, first -0.1 to graph 1, first 0.1 behind \
    fc rgb "#2e8b57" fs transparent solid 0.18 noborder
# each settle's label beside its line (a settle of the whole phase, from the edge to
# phi2's fall, says so): the later one to the right of its line, the earlier to the left,
# each on the other side where it would leave the frame (about 6.6 px a character, 2.9 px
# a ns); the earlier one a line higher where the two would overlap
array TXT[2]
array LA[2]
array LB[2]
array RIGHT[2]
do for [k = 1:2] {
    if (STOK[k]) {
        o = 3 - k
        whole = POK[k] && ST[k] >= (P[k] - E[k]) * 1e9 - 0.05
        TXT[k] = sfig[k] . " " . fmt1(ST[k]) . " ns" . (whole ? " (whole phase)" : "")
        wid = (strlen(TXT[k]) * 6.6 + 8) * 190.0 / 550.0
        RIGHT[k] = !STOK[o] || ST[k] > ST[o] || (ST[k] == ST[o] && k == 2)
        RIGHT[k] = RIGHT[k] ? ST[k] + wid <= 180 : ST[k] - wid < -10
        LA[k] = RIGHT[k] ? ST[k] : ST[k] - wid
        LB[k] = RIGHT[k] ? ST[k] + wid : ST[k]
    }
}
array LY[2] = [0.12, 0.12]
if (STOK[1] && STOK[2] && LA[1] < LB[2] && LA[2] < LB[1]) {
    LY[ST[1] <= ST[2] ? 1 : 2] = 0.3
}
do for [k = 1:2] {
    if (STOK[k]) {
        if (RIGHT[k]) {
            set label k TXT[k] at first ST[k], graph LY[k] offset character 0.5, 0 \
                tc rgb colour[k] left boxed front noenhanced
        } else {
            set label k TXT[k] at first ST[k], graph LY[k] offset character -0.5, 0 \
                tc rgb colour[k] right boxed front noenhanced
        }
    }
}
if (havedata && !SOK[1] && !SOK[2]) {
    set label 10 "no step with phi2's edges about it in this run" at graph 0.5, graph 0.75 center \
        boxed front noenhanced
}
cmd = "plot "
do for [k = 1:2] {
    if (SOK[k]) {
        cmd = cmd . sprintf("data using (xof($1, %d)):(100.0 * ($2 - F[%d]) / abs(IDL[%d])) " . \
            "with lines lw 1.5 lc rgb colour[%d] title '%s, %% of step', ", k, k, k, k, sname[k])
    }
}
eval cmd . "NaN notitle, keyentry with boxes fc rgb '#2e8b57' fs transparent solid 0.18 noborder title '±0.1 % band'"
unset multiplot
