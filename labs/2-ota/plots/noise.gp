# bench: noise
# caption: input noise
#
# Lab 2, bench noise: the OTA's input-referred differential noise density in nV/rtHz against
# frequency, 150 Hz..10 MHz, log-log; lab 6's band 150 Hz..10 kHz shaded, over which the
# bench integrates noise (uV rms, %.2f, in the title and in the band); the density at 1 kHz
# (noise_1k) and at 10 MHz (noise_th, the thermal floor) marked with rings and labels, the
# floor also as a dashed line across.
# Run by the grader in the bench's run folder, the run's RESULT lines given as variables:
# noise (V rms), noise_1k, noise_th (V/rtHz); and caption. Reads noise.txt (wrdata:
# frequency, density in V/rtHz; 150 Hz..10.6 MHz, 20 points a decade).
# Sets no terminal or output; safe to run twice in one session. A missing figure leaves its
# mark out; without the data file an empty frame says so.

reset
data = 'noise.txt'
cap = exists("caption") ? caption : "input noise"
havedata = system("test -s " . data . " && echo 1 || echo 0") + 0
# a density in nV/rtHz to 3 significant digits
fmtn(v) = sprintf(v >= 99.95 ? "%.0f" : v >= 9.995 ? "%.1f" : "%.2f", v)

# y: whole decades of nV/rtHz around the data and the marks
ylo = 1.0
yhi = 1000.0
if (havedata) {
    stats data using 1:($1 >= 150 && $1 <= 1e7 ? $2 * 1e9 : NaN) nooutput
    lo = STATS_min_y
    hi = STATS_max_y
    if (exists("noise_1k")) { lo = lo < noise_1k * 1e9 ? lo : noise_1k * 1e9; hi = hi > noise_1k * 1e9 ? hi : noise_1k * 1e9 }
    if (exists("noise_th")) { lo = lo < noise_th * 1e9 ? lo : noise_th * 1e9; hi = hi > noise_th * 1e9 ? hi : noise_th * 1e9 }
    if (lo > 0 && hi > 0) {
        ylo = 10.0 ** floor(log10(lo) - 0.05)
        yhi = 10.0 ** ceil(log10(hi) + 0.05)
    }
}

title = "bench noise, " . cap . ": "
title = title . (exists("noise") ? sprintf("noise %.2f uV rms", noise * 1e6) : "no noise")

set lmargin at screen 70.0 / 640
set rmargin at screen 620.0 / 640
set tmargin at screen 364.0 / 400
set bmargin at screen 54.0 / 400
set title title font ",13" offset 0, -0.5 noenhanced
set xlabel "frequency, Hz" offset 0, 0.3 noenhanced
set ylabel "input-referred noise, nV/√Hz" noenhanced
set logscale xy
set xrange [150:1e7]
set yrange [ylo:yhi]
set format x "10^{%T}"
set format y "%g"
set xtics out nomirror scale 0.5, 0.25
set ytics out nomirror scale 0.5, 0.25
set mxtics 10
set mytics 10
set style line 101 lc rgb "#e4e4e4" lw 1 dt solid
set grid xtics mxtics ytics mytics ls 101, ls 101 back
set border 15 lc rgb "black" front
set style textbox opaque noborder margins 1, 1
set key at graph 0.99, graph 0.97 right top reverse Left box lc rgb "#bbbbbb" opaque \
    samplen 2 spacing 1.1 noenhanced

# the band, its integral in it
set object 1 rect from first 150, graph 0 to first 1e4, graph 1 behind \
    fc rgb "#2e8b57" fs transparent solid 0.15 noborder
set label 1 (exists("noise") ? sprintf("150 Hz..10 kHz: %.2f uV rms", noise * 1e6) : "band 150 Hz..10 kHz") \
    at first sqrt(150 * 1e4), graph 0.06 center boxed front noenhanced
# the marks: rings at 1 kHz and 10 MHz, labels beside them; the floor across
$marks << EOD
EOD
set print $marks
if (exists("noise_1k")) { print sprintf("1e3 %.6g", noise_1k * 1e9) }
if (exists("noise_th")) { print sprintf("1e7 %.6g", noise_th * 1e9) }
unset print
if (exists("noise_1k")) {
    set label 2 "noise_1k " . fmtn(noise_1k * 1e9) . " nV/√Hz" at first 1e3, first noise_1k * 1e9 \
        offset character 1.2, character 0.6 left boxed front noenhanced
}
if (exists("noise_th")) {
    set arrow 1 from graph 0, first noise_th * 1e9 to graph 1, first noise_th * 1e9 nohead \
        dt (10, 6) lc rgb "#7f7f7f" lw 1 back
    set label 3 "noise_th " . fmtn(noise_th * 1e9) . " nV/√Hz" at first 1e7, first noise_th * 1e9 \
        offset character -1.2, character 0.8 right boxed front noenhanced
}
if (!havedata) {
    set label 10 "no " . data . " in this run" at graph 0.5, graph 0.5 center front noenhanced
}
nmarks = exists("noise_1k") + exists("noise_th")

if (havedata && nmarks > 0) {
    plot data using 1:($2 * 1e9) with lines lw 1.5 lc rgb "#1f5fbf" title "input-referred density", \
        $marks using 1:2 with points pt 6 ps 1.2 lw 1.5 lc rgb "black" title "noise_1k, noise_th", \
        keyentry with boxes fc rgb "#2e8b57" fs transparent solid 0.15 noborder title "band 150 Hz..10 kHz"
} else {
    if (havedata) {
        plot data using 1:($2 * 1e9) with lines lw 1.5 lc rgb "#1f5fbf" title "input-referred density", \
            keyentry with boxes fc rgb "#2e8b57" fs transparent solid 0.15 noborder title "band 150 Hz..10 kHz"
    } else {
        unset key
        plot NaN notitle
    }
}
