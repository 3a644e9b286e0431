# bench: step
# caption: settling
#
# Lab 9 (test vehicle), bench step: each 0.5 V step's tracking from its phi1d rising edge, x the time
# from that edge (-10..200 ns), y V(cbot,ctop) minus its target at the end of tracking
# in % of the step (-1..1), the +-0.1 % settling band, phi1 and phi1d as logic traces in
# the foot (from the first step's window), and the bench's settle.
# Run by the grader in the bench's run folder, the run's RESULT lines given as
# variables: e2 s2 f2 (the rising step of cycle 2: phi1d edge in s, V(cbot,ctop) at it,
# target V(in)-V(vcm) at the end of tracking), e3 s3 f3 (the falling step, cycle 3),
# settle; and caption. Reads step.txt (wrdata: time vd, time phi1, time phi1d, time tgt).
# Sets no terminal or output; safe to run twice in one session. A missing figure (a
# failed run) leaves its part out.

reset
data = 'step.txt'
cap = exists("caption") ? caption : "step"
fmt1(x) = sprintf("%.1f", x)

# a tick step of 1, 2 or 5 x 10^k, about five intervals over lo..hi
tickstep(lo, hi) = (r = (hi - lo) / 5.0, p = 10.0 ** floor(log10(r)), \
    p >= 0.999 * r ? p : 2 * p >= 0.999 * r ? 2 * p : 5 * p >= 0.999 * r ? 5 * p : 10 * p)

# the steps this run measured: edge E, start S, target F; cycle 0 (Cs charging from
# the op point) is no 0.5 V step, so a step under 0.25 V is left out
array E[2]
array S[2]
array F[2]
nsteps = 0
do for [c in "2 3"] {
    if (exists("e".c) && exists("s".c) && exists("f".c)) {
        if (abs(value("f".c) - value("s".c)) >= 0.25) {
            nsteps = nsteps + 1
            E[nsteps] = value("e".c)
            S[nsteps] = value("s".c)
            F[nsteps] = value("f".c)
        }
    }
}
havedata = system("test -r " . data . " && echo 1 || echo 0") + 0
if (!havedata) { nsteps = 0 }

# the rows from 10 ns before an edge to 200 ns after it; the clocks' high level
inwin(t, e) = t >= e - 10e-9 && t <= e + 200e-9
xof(t, e) = inwin(t, e) ? (t - e) * 1e9 : NaN
hi = 1.0
if (nsteps > 0) {
    stats data using 6 nooutput
    hi = STATS_max > 0 ? STATS_max : 1.0
}
array colour[4] = ["#1f5fbf", "#c0392b", "#7f7f7f", "#e08a1e"]
steptitle(k) = sprintf("%s step at %.0f ns", F[k] > S[k] ? "rising" : "falling", E[k] * 1e9)

title = "bench step, " . cap
if (exists("settle")) {
    title = title . ": settle " . fmt1(settle * 1e9) . " ns"
    set arrow 1 from first settle * 1e9, graph 0 to first settle * 1e9, graph 1 \
        nohead dt (10, 6) lc rgb "black" lw 1 front
    set label 1 "settle " . fmt1(settle * 1e9) . " ns" at first settle * 1e9, graph 0 \
        offset character 0.4, character 0.7 left front noenhanced
}
if (nsteps == 0) {
    set label 2 (havedata ? "no 0.5 V step in this run" : "no " . data . " in this run") \
        at graph 0.5, graph 0.5 center front noenhanced
}

set lmargin at screen 70.0 / 640
set rmargin at screen 620.0 / 640
set tmargin at screen 364.0 / 400
set bmargin at screen 54.0 / 400
set title title font ",13" offset 0, -0.5 noenhanced
set xlabel "time from the phi1d rising edge, ns" offset 0, 0.3 noenhanced
set ylabel "V(cbot,ctop) - final value, % of step" noenhanced
set xrange [-10:200]
set yrange [-1:1]
set xtics tickstep(-10, 200) out nomirror scale 0.5
set ytics tickstep(-1, 1) out nomirror scale 0.5
set style line 101 lc rgb "#e4e4e4" lw 1 dt solid
set grid xtics ytics ls 101, ls 101 back
set border 15 lc rgb "black" front
set object 1 rect from graph 0, first -0.1 to graph 1, first 0.1 behind \
    fc rgb "#2e8b57" fs transparent solid 0.18 noborder
set key at graph 0.8, graph 0.98 right top reverse Left box lc rgb "#bbbbbb" opaque \
    samplen 2 spacing 1.1 noenhanced

if (nsteps == 0) {
    plot NaN notitle, \
        keyentry with boxes fc rgb "#2e8b57" fs transparent solid 0.18 noborder title "±0.1 % band"
} else {
    plot for [k = 1:nsteps] data using (xof($1, E[k])):(100.0 * ($2 - F[k]) / abs(F[k] - S[k])) \
            with lines lw 1.5 lc rgb colour[k] title steptitle(k), \
        data using (xof($1, E[1])):(-0.95 + 0.2 * $4 / hi) with lines lw 1.5 lc rgb colour[3] \
            title "phi1 (logic)", \
        data using (xof($1, E[1])):(-0.7 + 0.2 * $6 / hi) with lines lw 1.5 lc rgb colour[4] \
            title "phi1d (logic)", \
        keyentry with boxes fc rgb "#2e8b57" fs transparent solid 0.18 noborder title "±0.1 % band"
}
