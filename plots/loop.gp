load "plots/style.gp"

set multiplot layout 2, 1 title "Loop gain and phase, Tian double injection at OUT" margins 0.11, 0.97, 0.16, 0.9 spacing 0, 0.06
set logscale x
set xrange [1e5:2e9]
set mxtics 10

set format x ""
set ylabel "Loop gain (dB)"
set yrange [-100:60]
set key bottom left
plot for [i = 1:words(corners)] table("loop", i) using 1:2 with lines lt i \
        title sprintf("%s, PM %s°", key(i), value("margin_" . corner(i)))

unset label 100
set format x "%.0s%c"
set xlabel "Frequency (Hz)"
set ylabel "Phase (°)"
set ytics 90
set yrange [*:*]
unset key
set arrow 1 from graph 0, first -180 to graph 1, first -180 nohead dt 2 lc "gray40"
plot for [i = 1:words(corners)] table("loop", i) using 1:3 with lines lt i notitle

unset multiplot
