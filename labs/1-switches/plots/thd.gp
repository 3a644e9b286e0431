# bench: thd
# caption: spectrum of the held samples
#
# Lab 1, bench thd: the spectrum of each cell's held samples in dBc (bins 0..N/2 of the
# N-sample FFT, the fundamental in bin M at 0 dBc), the three cells side by side in each
# bin, each cell's THD in the key. The plain switch's third harmonic stands out of the
# floor; the bootstrapped and compensated cells sit at the floor of the samples' rounding
# (README.md, "Independent checks").
# Run by the grader in the bench's run folder; the run's RESULT lines come in as variables
# (thd_plain, thd_boot, thd_comp, thd_n, thd_m) with `caption`. Reads thd_spectrum.txt
# (thd.py: '#' lines, then "bin plain boot comp" in dBc, floored at -200). Sets no terminal
# or output. Without the data file an empty frame says so.

reset
data = 'thd_spectrum.txt'
cap = exists("caption") ? caption : "spectrum"
havedata = system("test -r " . data . " && echo 1 || echo 0") + 0
n = exists("thd_n") ? int(thd_n) : 32
fmt(v) = sprintf("%.1f dBc", v)
tp = exists("thd_plain") ? "plain, THD " . fmt(thd_plain) : "plain"
tb = exists("thd_boot") ? "bootstrapped, THD " . fmt(thd_boot) : "bootstrapped"
tc = exists("thd_comp") ? "compensated, THD " . fmt(thd_comp) : "compensated"

set title sprintf("%s (N = %d)", cap, n) noenhanced
set xlabel "FFT bin"
set ylabel "dBc"
set xrange [-0.5:n / 2 + 0.5]
set yrange [-200:10]
set grid ytics
set key top right box opaque noenhanced
set style line 1 lc rgb '#444444' lw 3
set style line 2 lc rgb '#1f77b4' lw 3
set style line 3 lc rgb '#d62728' lw 3
# each bin's three bars: from the floor up to the cell's level
if (havedata) {
    plot data u ($1 - 0.2):(-200):(0):($2 + 200) w vectors nohead ls 1 t tp, \
         data u 1:(-200):(0):($3 + 200) w vectors nohead ls 2 t tb, \
         data u ($1 + 0.2):(-200):(0):($4 + 200) w vectors nohead ls 3 t tc
} else {
    set label 1 "no thd_spectrum.txt: the bench gave no samples" at graph 0.5, graph 0.5 center
    plot NaN notitle
}
