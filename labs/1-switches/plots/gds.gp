# bench: gsweep
# caption: on-conductance against the input
#
# Lab 1, bench gsweep: the on-conductance of the three cells against the input, 0..VDD, at
# the run's supply (one plot for 2.7 V, one for 1.5 V: the seed's Fig. 8 is the model). The
# student's curves (this run's gsweep.txt) are drawn solid over the reference's (dashed,
# gsweep_ref_<vdd>.tsv in the folder `ref`, written from the reference at tt, pre layout), with
# the 40 uS floor below which a 1 pF sampling capacitor no longer settles to 0.1 % in the
# track window, and at 2.7 V the full-scale band 0.85..1.85 V over which flatness is graded.
# Run by the grader in the bench's run folder; the run's RESULT lines come in as variables
# (vdd, ...), and `ref` and `caption`. Sets no terminal or output. A missing reference file
# (a lab folder without one) leaves the dashed curves out.

reset
data = 'gsweep.txt'
cap = exists("caption") ? caption : "gsweep"
v = exists("vdd") ? vdd : 2.7
reffile = sprintf('%s/gsweep_ref_%.1f.tsv', exists("ref") ? ref : '.', v)
hasref = system(sprintf("test -r '%s' && echo 1 || echo 0", reffile)) + 0

set title sprintf("%s: VDD = %.1f V", cap, v) noenhanced
set xlabel "input (V)"
set ylabel "on-conductance (mS)"
set xrange [0:v]
set yrange [0:*]
set grid
set key top right box opaque
set style line 1 lc rgb '#444444' lw 2
set style line 2 lc rgb '#1f77b4' lw 2
set style line 3 lc rgb '#d62728' lw 2
# the 40 uS floor (Cs / 25 ns) and, at 2.7 V, the full-scale input band
set arrow 1 from 0, 0.04 to v, 0.04 nohead dt 3 lc rgb '#888888'
set label 1 "40 uS" at 0.02 * v, 0.09 tc rgb '#888888'
if (v > 2) {
    set object 1 rect from 0.85, graph 0 to 1.85, graph 1 fc rgb '#eeeeee' fs solid 0.5 noborder behind
    set label 2 "full scale" at 1.35, graph 0.04 center tc rgb '#888888'
}
if (hasref) {
    plot data u 1:($2*1e3) w lp ls 1 pt 7 ps 0.5 t 'plain', \
         data u 1:($3*1e3) w lp ls 2 pt 7 ps 0.5 t 'bootstrapped', \
         data u 1:($4*1e3) w lp ls 3 pt 7 ps 0.5 t 'compensated', \
         reffile u 1:($2*1e3) w l ls 1 dt 2 lw 1 t 'reference', \
         reffile u 1:($3*1e3) w l ls 2 dt 2 lw 1 notitle, \
         reffile u 1:($4*1e3) w l ls 3 dt 2 lw 1 notitle
} else {
    plot data u 1:($2*1e3) w lp ls 1 pt 7 ps 0.5 t 'plain', \
         data u 1:($3*1e3) w lp ls 2 pt 7 ps 0.5 t 'bootstrapped', \
         data u 1:($4*1e3) w lp ls 3 pt 7 ps 0.5 t 'compensated'
}
