# bench: step
# caption: settling
#
# Lab 2, bench step: the closed-loop 1.0 V differential step of the OTA in the integrator's
# phi2 network, rising and falling, x the time from each step's source edge (the 50 % point
# of the bottom plates' edge, -10..290 ns). Top panel: vod = v(outp) - v(outn) in V with the
# ideal step, the bottom plates' drive times Cs/Ci = 1/2 (dashed). Bottom panel: vod minus
# its final value in % of the step (-1..1 %), the +-0.1 % settling band. The bench's settle
# (the slower sign, from the source edge) marked in both; slew and settle in the title.
# As the bench measures them: the source edges are where the drive v(bp) - v(bn) crosses 0
# after 50 ns (100.5 and 400.5 ns), a step's start and final values vod 1.5 ns before its
# edge and 298.5 ns after it (99 and 399 ns, 399 and 699 ns), each linear between rows.
# Run by the grader in the bench's run folder, the run's RESULT lines given as variables:
# slew (V/s), settle (s); and caption. Reads step.txt (wrdata: time vod, time drive).
# Sets no terminal or output; safe to run twice in one session. A missing figure leaves
# its part out; a step under 0.1 V (an OTA that does not follow) gets no bottom trace;
# without the data file empty panels say so.

reset
data = 'step.txt'
cap = exists("caption") ? caption : "settling"
havedata = system("test -s " . data . " && echo 1 || echo 0") + 0
fmt1(x) = sprintf("%.1f", x)

# the source edges: the drive's crossings of 0 after 50 ns, rising (1) and falling (2)
array E[2]
array EOK[2]
array S[2]
array F[2]
array SOK[2]
EOK[1] = 0
EOK[2] = 0
SOK[1] = 0
SOK[2] = 0
nsteps = 0
cross(t0, d0, t1, d1) = t0 + (0 - d0) * (t1 - t0) / (d1 - d0)
if (havedata) {
    pt = -1.0
    pd = 0.0
    stats data using ( \
        (!EOK[1] && $3 > 50e-9 && pd < 0 && $4 >= 0) ? (E[1] = cross(pt, pd, $3, $4), EOK[1] = 1) : 0, \
        (!EOK[2] && $3 > 50e-9 && pd > 0 && $4 <= 0) ? (E[2] = cross(pt, pd, $3, $4), EOK[2] = 1) : 0, \
        pt = $3, pd = $4, 0) nooutput
    # vod at four times, each linear between the rows about it
    array TT[4]
    array VV[4]
    array VOK[4] = [0, 0, 0, 0]
    do for [k = 1:2] {
        TT[2 * k - 1] = EOK[k] ? E[k] - 1.5e-9 : -1
        TT[2 * k] = EOK[k] ? E[k] + 298.5e-9 : -1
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
            SOK[k] = abs(F[k] - S[k]) >= 0.1
        }
    }
    stats data using 2 nooutput
    vlo = STATS_min
    vhi = STATS_max
}
# the top panel's range: -0.6..0.6 V, or wider in steps of 0.2 V to hold the data
ylo = -0.6
yhi = 0.6
if (havedata) {
    ylo = vlo < ylo ? 0.2 * floor(vlo / 0.2) : ylo
    yhi = vhi > yhi ? 0.2 * ceil(vhi / 0.2) : yhi
}
ystep = yhi - ylo <= 1.2 ? 0.2 : yhi - ylo <= 2.4 ? 0.5 : 1.0

# the rows from 10 ns before an edge to 290 ns after it; x in ns from the edge
inwin(t, e) = t >= e - 10e-9 && t <= e + 290e-9
xof(t, e) = inwin(t, e) ? (t - e) * 1e9 : NaN
array colour[3] = ["#1f5fbf", "#c0392b", "#7f7f7f"]
array sname[2] = ["rising", "falling"]

title = "bench step, " . cap . ": "
title = title . (exists("slew") ? "slew " . fmt1(slew * 1e-6) . " V/us" : "no slew") . ", " . \
    (exists("settle") ? "settle " . fmt1(settle * 1e9) . " ns" : "no settle")

set multiplot
set lmargin at screen 70.0 / 640
set rmargin at screen 620.0 / 640
set xrange [-10:290]
set xtics 50 out nomirror scale 0.5
set mxtics 5
set style line 101 lc rgb "#e4e4e4" lw 1 dt solid
set grid xtics ytics ls 101, ls 101 back
set border 15 lc rgb "black" front
set style textbox opaque noborder margins 1, 1
set key at graph 0.99, graph 0.96 right top reverse Left box lc rgb "#bbbbbb" opaque \
    samplen 2 spacing 1.1 noenhanced
if (exists("settle")) {
    set arrow 1 from first settle * 1e9, graph 0 to first settle * 1e9, graph 1 \
        nohead dt (10, 6) lc rgb "black" lw 1 front
}

# top panel: vod and the ideal step
set tmargin at screen 364.0 / 400
set bmargin at screen 212.0 / 400
set title title font ",13" offset 0, -0.5 noenhanced
set format x ""
set ylabel "vod, V" noenhanced
set key horizontal maxrows 1 width -1
set yrange [ylo:yhi]
set ytics ystep out nomirror scale 0.5
if (!havedata) {
    set label 10 "no " . data . " in this run" at graph 0.5, graph 0.5 center front noenhanced
}
if (!EOK[1] && !EOK[2]) {
    if (havedata) {
        set label 10 "no drive edge in " . data at graph 0.5, graph 0.5 center front noenhanced
    }
    unset key
    plot NaN notitle
} else {
    # the plot command for the edges found: the ideal steps, then vod
    cmd = "plot "
    do for [k = 1:2] {
        if (EOK[k]) {
            cmd = cmd . sprintf("data using (xof($3, E[%d])):($4 / 2) with lines lw 1 dt (6, 4) " . \
                "lc rgb colour[3] title '%s', ", k, k == 1 || !EOK[1] ? "drive × Cs/Ci" : "")
        }
    }
    do for [k = 1:2] {
        if (EOK[k]) {
            cmd = cmd . sprintf("data using (xof($1, E[%d])):2 with lines lw 1.5 lc rgb colour[%d] " . \
                "title '%s step', ", k, k, sname[k])
        }
    }
    eval cmd[1:strlen(cmd) - 2]
}

# bottom panel: the distance from the final value, % of the step, and the band
unset title
unset label
set key vertical maxrows auto width 0
set tmargin at screen 194.0 / 400
set bmargin at screen 54.0 / 400
set format x "%g"
set xlabel "time from the source edge, ns" offset 0, 0.3 noenhanced
set ylabel "vod - final, % of step" noenhanced
set yrange [-1:1]
set ytics 0.5
set object 1 rect from graph 0, first -0.1 to graph 1, first 0.1 behind \
    fc rgb "#2e8b57" fs transparent solid 0.18 noborder
if (exists("settle")) {
    set label 1 "settle " . fmt1(settle * 1e9) . " ns" at first settle * 1e9, graph 0.12 \
        offset character 0.5, 0 left boxed front noenhanced
}
if (havedata && !SOK[1] && !SOK[2]) {
    set label 10 "no step of 0.1 V or more in this run" at graph 0.5, graph 0.75 center \
        boxed front noenhanced
}
cmd = "plot "
do for [k = 1:2] {
    if (SOK[k]) {
        cmd = cmd . sprintf("data using (xof($1, E[%d])):(100.0 * ($2 - F[%d]) / abs(F[%d] - S[%d])) " . \
            "with lines lw 1.5 lc rgb colour[%d] title '%s, %% of step', ", k, k, k, k, k, sname[k])
    }
}
eval cmd . "NaN notitle, keyentry with boxes fc rgb '#2e8b57' fs transparent solid 0.18 noborder title '±0.1 % band'"
unset multiplot
