load "plots/style.gp"

set multiplot layout 2, 1 title "Closed-loop gain and phase, OUT over INP" margins 0.11, 0.97, 0.16, 0.9 spacing 0, 0.06
set logscale x
set xrange [100:1e9]
set mxtics 10

set format x ""
set ylabel "Gain (dB)"
set key bottom left
plot for [i = 1:words(corners)] table("ac", i) using 1:2 with lines lt i title key(i)

unset label 100
set format x "%.0s%c"
set xlabel "Frequency (Hz)"
set ylabel "Phase (°)"
set ytics 90
unset key
plot for [i = 1:words(corners)] table("ac", i) using 1:3 with lines lt i notitle

unset multiplot
