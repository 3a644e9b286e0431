# bench: loop
# caption: loop gain
#
# Lab 2, bench loop: a Bode plot of the two loop gains of the OTA in the integrator's phi2
# network, the DM loop (Tian's probe at the inputs) and the CM loop (broken between cms and
# cmg), 1 kHz..1 GHz on a log axis. Top panel: |T| in dB with the 0 dB line; bottom panel:
# the phase of T in degrees as the bench counts it (pm = 180 + the phase at the last 0 dB
# crossing) with the -180 deg line. fc and cm_fc are marked through both panels; at each
# a bar from -180 deg up to the phase shows the phase margin, pm and cm_pm (%.1f deg) in
# the title and by the bars.
# Run by the grader in the bench's run folder, the run's RESULT lines given as variables:
# pm, fc, cm_pm, cm_fc (SI: deg, Hz); and caption. Reads loop.txt (wrdata: freq DM_dB,
# freq DM_phase, freq CM_dB, freq CM_phase; the phases unwrapped from 1 kHz).
# Sets no terminal or output; safe to run twice in one session. A missing figure (a loop
# that never crosses 0 dB) leaves its marks out; without the data file (the bench found
# no operating point to probe) empty panels say so.

reset
data = 'loop.txt'
cap = exists("caption") ? caption : "loop gain"
havedata = system("test -s " . data . " && echo 1 || echo 0") + 0

# a frequency to 3 significant digits with its SI prefix: 25.2 MHz, 2.59 MHz, 850 kHz
fsc(f) = f >= 1e9 ? 1e9 : f >= 1e6 ? 1e6 : f >= 1e3 ? 1e3 : 1
fun(f) = f >= 1e9 ? "GHz" : f >= 1e6 ? "MHz" : f >= 1e3 ? "kHz" : "Hz"
fmtf(f) = (m = f / fsc(f), sprintf(m >= 99.95 ? "%.0f %s" : m >= 9.995 ? "%.1f %s" : "%.2f %s", m, fun(f)))
fmt1(x) = sprintf("%.1f", x)

# the marks this run measured: the DM loop (1) and the CM loop (2)
array MF[2]
array MP[2]
array MOK[2]
MOK[1] = exists("fc") && exists("pm")
MOK[2] = exists("cm_fc") && exists("cm_pm")
if (MOK[1]) { MF[1] = fc; MP[1] = pm }
if (MOK[2]) { MF[2] = cm_fc; MP[2] = cm_pm }
array colour[2] = ["#1f5fbf", "#e08a1e"]
array mname[2] = ["fc", "cm_fc"]
array pname[2] = ["pm", "cm_pm"]

# the ranges: dB in steps of 20 around the data, the phase in steps of 45 with -180 and 0 in
dblo = -60
dbhi = 80
phlo = -270
phhi = 45
if (havedata) {
    stats data using 2 nooutput
    lo1 = STATS_min
    hi1 = STATS_max
    stats data using 6 nooutput
    dblo = 20 * floor((lo1 < STATS_min ? lo1 : STATS_min) / 20.0)
    dbhi = 20 * ceil((hi1 > STATS_max ? hi1 : STATS_max) / 20.0)
    dbhi = dbhi < 20 ? 20 : dbhi
    dblo = dblo > -20 ? -20 : dblo
    stats data using 4 nooutput
    lo1 = STATS_min
    hi1 = STATS_max
    stats data using 8 nooutput
    phlo = 45 * floor((lo1 < STATS_min ? lo1 : STATS_min) / 45.0)
    phhi = 45 * ceil((hi1 > STATS_max ? hi1 : STATS_max) / 45.0)
    phlo = phlo > -225 ? -225 : phlo
    phhi = phhi < 45 ? 45 : phhi
}
dbstep = dbhi - dblo <= 100 ? 20 : dbhi - dblo <= 200 ? 40 : 80
phstep = phhi - phlo <= 180 ? 45 : phhi - phlo <= 540 ? 90 : 180

title = "bench loop, " . cap . ": "
title = title . (MOK[1] ? "pm " . fmt1(pm) . " deg" : "no pm") . ", " . \
    (MOK[2] ? "cm_pm " . fmt1(cm_pm) . " deg" : "no cm_pm")

# each mark's label beside its line: the lower frequency's to the left, the higher's to
# the right (the two may sit close together)
array side[2] = [1, 1]
if (MOK[1] && MOK[2]) {
    side[1] = MF[1] >= MF[2] ? 1 : -1
    side[2] = -side[1]
}

set multiplot
set lmargin at screen 70.0 / 640
set rmargin at screen 620.0 / 640
set logscale x
set xrange [1e3:1e9]
set format x "10^{%T}"
set style line 101 lc rgb "#e4e4e4" lw 1 dt solid
set grid xtics mxtics ytics ls 101, ls 101 back
set mxtics 10
set border 15 lc rgb "black" front
set style textbox opaque noborder margins 1, 1
set key at graph 0.99, graph 0.96 right top reverse Left box lc rgb "#bbbbbb" opaque \
    samplen 2 spacing 1.1 noenhanced

# top panel: |T| in dB
set tmargin at screen 364.0 / 400
set bmargin at screen 212.0 / 400
set title title font ",13" offset 0, -0.5 noenhanced
set xtics out nomirror scale 0.5, 0.25 format ""
set ylabel "|T|, dB" noenhanced
set yrange [dblo:dbhi]
set ytics dbstep out nomirror scale 0.5
set arrow 1 from graph 0, first 0 to graph 1, first 0 nohead lc rgb "black" lw 1 back
do for [k = 1:2] {
    if (MOK[k]) {
        set arrow (k + 1) from first MF[k], graph 0 to first MF[k], graph 1 nohead \
            dt (10, 6) lc rgb colour[k] lw 1.2 front
        if (side[k] > 0) {
            set label (k + 1) mname[k] . " " . fmtf(MF[k]) at first MF[k], graph 0.08 \
                offset character 0.5, 0 left tc rgb colour[k] boxed front noenhanced
        } else {
            set label (k + 1) mname[k] . " " . fmtf(MF[k]) at first MF[k], graph 0.08 \
                offset character -0.5, 0 right tc rgb colour[k] boxed front noenhanced
        }
    }
}
if (!havedata) {
    set label 10 "no " . data . " in this run" at graph 0.5, graph 0.5 center front noenhanced
    unset key
    plot NaN notitle
} else {
    plot data using 1:2 with lines lw 1.5 lc rgb colour[1] title "DM loop", \
        data using 5:6 with lines lw 1.5 lc rgb colour[2] title "CM loop"
}

# bottom panel: the phase, with the margins as bars up from -180 deg
unset title
unset label
unset arrow
set tmargin at screen 194.0 / 400
set bmargin at screen 54.0 / 400
set xtics format "10^{%T}"
set xlabel "frequency, Hz" offset 0, 0.3
set ylabel "phase of T, deg" noenhanced
set yrange [phlo:phhi]
set ytics phstep
set arrow 1 from graph 0, first -180 to graph 1, first -180 nohead lc rgb "black" lw 1 back
do for [k = 1:2] {
    if (MOK[k]) {
        set arrow (k + 1) from first MF[k], graph 0 to first MF[k], graph 1 nohead \
            dt (10, 6) lc rgb colour[k] lw 1.2 front
        set arrow (k + 3) from first MF[k], first -180 to first MF[k], first -180 + MP[k] \
            heads size screen 0.008, 90 lc rgb colour[k] lw 3 front
        if (side[k] > 0) {
            set label (k + 1) pname[k] . " " . fmt1(MP[k]) . " deg" at first MF[k], \
                first -180 + MP[k] / 2 offset character 0.6, 0 left tc rgb colour[k] boxed front noenhanced
        } else {
            set label (k + 1) pname[k] . " " . fmt1(MP[k]) . " deg" at first MF[k], \
                first -180 + MP[k] / 2 offset character -0.6, 0 right tc rgb colour[k] boxed front noenhanced
        }
    }
}
if (!havedata) {
    unset key
    plot NaN notitle
} else {
    plot data using 3:4 with lines lw 1.5 lc rgb colour[1] title "DM phase", \
        data using 7:8 with lines lw 1.5 lc rgb colour[2] title "CM phase"
}
unset multiplot
