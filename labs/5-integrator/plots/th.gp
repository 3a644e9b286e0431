# bench: th
# caption: spectrum
#
# Lab 5, bench th: the spectrum of the integrator's held samples in dBc, a stem a bin 0..N/2
# (x -0.5..N/2 + 0.5), y from a round number below the floor (not below -200) to 20 dBc.
# The bins th.py counts in the THD (every one but DC, the fundamental and N/2) blue; DC
# and the fundamental grey; the Nyquist bin N/2 red, a square on it and its alt_offset
# (th.spice's sign pattern turns an offset of the charge transfer into a tone there; left
# out of the THD). The harmonics 2..9 (h M folded into 0..N/2, none on DC, the
# fundamental or N/2) ringed and named. th.spice's header: an error that changes sign
# with the cycle's sign (an even-order error of the sampling path) lands at N/2 - h M
# instead; not marked, counted all the same. The bench's THD in the title.
# Run by the grader in the bench's run folder, the run's RESULT lines given as variables:
# thd (dBc), alt_offset (V), thd_n (N held samples), thd_m (the fundamental's bin M); and
# caption. Reads th_spectrum.txt (th.py: '#' header "N n M m", then rows "bin dBc").
# Sets no terminal or output; safe to run twice in one session. Without thd_n and thd_m
# N is taken from the row count (N even) and M as the bin at 0 dBc; a missing figure
# leaves its part out; without the data file an empty frame says so.

reset
data = 'th_spectrum.txt'
cap = exists("caption") ? caption : "spectrum"

# a tick step of 1, 2 or 5 x 10^k, about five intervals over lo..hi
tickstep(lo, hi) = (r = (hi - lo) / 5.0, p = 10.0 ** floor(log10(r)), \
    p >= 0.999 * r ? p : 2 * p >= 0.999 * r ? 2 * p : 5 * p >= 0.999 * r ? 5 * p : 10 * p)
sig3(x) = x >= 99.95 ? sprintf("%.0f", x) : x >= 9.995 ? sprintf("%.1f", x) : sprintf("%.2f", x)
volts(v) = v >= 0.9995 ? sig3(v) . " V" : v >= 0.9995e-3 ? sig3(v * 1e3) . " mV" : \
    v >= 0.9995e-6 ? sig3(v * 1e6) . " uV" : sig3(v * 1e9) . " nV"

havedata = system("test -s " . data . " && echo 1 || echo 0") + 0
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
clip(y) = y < lo ? lo : y > 20 ? 20 : y
# a bin's class: 0 counted in the THD, 1 DC or the fundamental, 2 the Nyquist bin
kind(b) = b == hb ? 2 : (b == 0 || b == m) ? 1 : 0

# the plot area, px of the 640 x 400 picture (left top right bottom margins 70 36 20 54)
set lmargin at screen 70.0 / 640
set rmargin at screen 620.0 / 640
set tmargin at screen 364.0 / 400
set bmargin at screen 54.0 / 400
pxof(b) = 70.0 + (b + 0.5) * 550.0 / (hb + 1)

# marks: DC and the fundamental named; H2..H9 folded into 0..N/2 ringed and named (none
# on DC, the fundamental or N/2), a label left out where it would overprint the last one
# (within 16 px of it); the Nyquist bin a square and its figure
set print $thdmarks
if (havedata) {
    last = -1e9
    do for [h = 0:9] {
        b = h == 0 ? 0 : h == 1 ? m : (h * m) % n
        b = b > hb ? n - b : b
        if (h < 2 || kind(b) == 0) {
            y = clip(Y[b + 1])
            if (h >= 2) { print sprintf("%d %.4f", b, y) }
            if (abs(pxof(b) - last) >= 16) {
                set label (h + 1) (h == 0 ? "DC" : h == 1 ? "fund" : sprintf("H%d", h)) \
                    at first b, first y offset 0, character 0.9 center front noenhanced
                last = pxof(b)
            }
        }
    }
}
unset print
if (havedata) {
    set print $nyqmark
    print sprintf("%d %.4f", hb, clip(Y[hb + 1]))
    unset print
    set label 20 "N/2" . (exists("alt_offset") ? ": alt_offset " . volts(abs(alt_offset)) : "") . ", not in THD" \
        at first hb, first clip(Y[hb + 1]) offset character -1, character 0.9 right tc rgb "#c0392b" \
        front noenhanced
}

title = "bench th, " . cap . ": " . (exists("thd") ? sprintf("THD %.1f dBc", thd) : "no thd")
if (!havedata) {
    set label 30 "no " . data . " in this run" at graph 0.5, graph 0.5 center front noenhanced
}

set title title font (strlen(title) > 64 ? ",11" : ",13") offset 0, -0.5 noenhanced
set xlabel sprintf("FFT bin (N = %d held samples, fundamental in bin %d)", n, m) offset 0, 0.3 noenhanced
set ylabel "dBc" noenhanced
set xrange [-0.5:hb + 0.5]
set yrange [lo:20]
set xtics 0, tickstep(0, hb), hb out nomirror scale 0.5
set ytics tickstep(lo, 20) out nomirror scale 0.5
set style line 101 lc rgb "#e4e4e4" lw 1 dt solid
set grid xtics ytics ls 101, ls 101 back
set border 15 lc rgb "black" front
set key at graph 0.99, graph 0.97 right top reverse Left box lc rgb "#bbbbbb" opaque \
    samplen 2 spacing 1.1 noenhanced

# a stem a bin from the foot of the frame to its dBc, one series a class
stem(b, y, k) = kind(b) == k ? clip(y) - lo : NaN
if (havedata) {
    plot data using 1:(lo):(0):(stem($1, $2, 0)) with vectors nohead lw 2 lc rgb "#1f5fbf" \
            title "in THD (th.py)", \
        data using 1:(lo):(0):(stem($1, $2, 1)) with vectors nohead lw 2 lc rgb "#7f7f7f" \
            title "DC, fundamental", \
        data using 1:(lo):(0):(stem($1, $2, 2)) with vectors nohead lw 2 lc rgb "#c0392b" \
            title "N/2 (alternating offset)", \
        $thdmarks using 1:2 with points pt 6 ps 1.2 lc rgb "black" title "harmonics 2..9", \
        $nyqmark using 1:2 with points pt 5 ps 0.9 lc rgb "#c0392b" notitle
} else {
    unset key
    plot NaN notitle
}
