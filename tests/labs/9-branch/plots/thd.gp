# bench: thd
# caption: spectrum
#
# Lab 9 (test vehicle), bench thd: the spectrum of the held samples in dBc (bins 0..N/2), DC, the
# fundamental and the harmonics 2..9 (folded into 0..N/2) marked, y from a round number
# below the floor (not below -200) to 10 dBc, the bench's THD in the title.
# Run by the grader in the bench's run folder, the run's RESULT lines given as
# variables: thd, thd_n (N held samples), thd_m (the fundamental's bin M); and caption.
# Reads thd_spectrum.txt (thd.py: '#' header "N n M m", then rows "bin dBc").
# Sets no terminal or output; safe to run twice in one session. Without thd_n and thd_m
# N is taken from the row count (N even) and M as the bin at 0 dBc; without thd the
# title has no THD; without the data file an empty frame says so.

reset
data = 'thd_spectrum.txt'
cap = exists("caption") ? caption : "spectrum"

# a tick step of 1, 2 or 5 x 10^k, about five intervals over lo..hi
tickstep(lo, hi) = (r = (hi - lo) / 5.0, p = 10.0 ** floor(log10(r)), \
    p >= 0.999 * r ? p : 2 * p >= 0.999 * r ? 2 * p : 5 * p >= 0.999 * r ? 5 * p : 10 * p)

havedata = system("test -r " . data . " && echo 1 || echo 0") + 0
n = exists("thd_n") ? int(thd_n) : 32
m = exists("thd_m") ? int(thd_m) : 1
lo = -160
if (havedata) {
    stats data using 1:2 nooutput
    if (!exists("thd_n")) { n = 2 * (STATS_records - 1) }
    if (!exists("thd_m")) { m = int(STATS_pos_max_y) }
    lo = 20 * floor((STATS_min_y - 5) / 20.0)
    lo = lo < -200 ? -200 : lo
    # the dBc of each bin, Y[bin + 1]
    array Y[STATS_records]
    stats data using (Y[int($1) + 1] = $2) nooutput
}
hb = n / 2

# the plot area, px of the 640 x 400 picture (left top right bottom margins 70 36 20 54)
set lmargin at screen 70.0 / 640
set rmargin at screen 620.0 / 640
set tmargin at screen 364.0 / 400
set bmargin at screen 54.0 / 400
pxof(b) = 70.0 + b * 550.0 / hb

# marks: DC, the fundamental, H2..H9 folded into 0..N/2 (none on DC or the
# fundamental); a ring each, a label left out where it would overprint the last one
# (within 16 px of it)
set print $thdmarks
if (havedata) {
    last = -1e9
    do for [h = 0:9] {
        b = h == 0 ? 0 : h == 1 ? m : (h * m) % n
        b = b > hb ? n - b : b
        if (h < 2 || (b != 0 && b != m)) {
            y = Y[b + 1]
            y = y < lo ? lo : y > 10 ? 10 : y
            print sprintf("%d %.4f", b, y)
            if (abs(pxof(b) - last) >= 16) {
                set label (h + 1) (h == 0 ? "DC" : h == 1 ? "fund" : sprintf("H%d", h)) \
                    at first b, first y offset 0, character 0.8 center front noenhanced
                last = pxof(b)
            }
        }
    }
}
unset print

title = "bench thd, " . cap
if (exists("thd")) { title = title . sprintf(": THD %.1f dBc", thd) }
if (!havedata) {
    set label 20 "no " . data . " in this run" at graph 0.5, graph 0.5 center front noenhanced
}

set title title font ",13" offset 0, -0.5 noenhanced
set xlabel sprintf("FFT bin (N = %d held samples, fundamental in bin %d)", n, m) offset 0, 0.3 noenhanced
set ylabel "dBc" noenhanced
set xrange [0:hb]
set yrange [lo:10]
set xtics tickstep(0, hb) out nomirror scale 0.5
set ytics tickstep(lo, 10) out nomirror scale 0.5
set style line 101 lc rgb "#e4e4e4" lw 1 dt solid
set grid xtics ytics ls 101, ls 101 back
set border 15 lc rgb "black" front
set key at graph 0.99, graph 0.97 right top reverse Left box lc rgb "#bbbbbb" opaque \
    samplen 2 spacing 1.1 noenhanced

if (havedata) {
    plot data using 1:2 with lines lw 1.5 lc rgb "#1f5fbf" title "held samples", \
        $thdmarks using 1:2 with points pt 6 ps 1 lc rgb "black" notitle
} else {
    unset key
    plot NaN notitle
}
